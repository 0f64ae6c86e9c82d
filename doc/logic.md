# Control logic

The control logic is synthesisable SystemVerilog in `rtl/`. It powers the loop up, searches the
sixteen ring bands, counts the taps of the chosen band, sets the pump code that holds the loop
bandwidth at 9 MHz, changes the divider ratio on request and follows temperature in lock. Almost
all of it runs on the rising edge of ref_clk. fb clocks only its own Gray counter, and the count
crosses into the ref_clk domain through two flops on the falling edge of ref_clk, so every count
window is cut on a falling edge, 2 ns from any fb edge in lock.

| module | clock | contents |
|---|---|---|
| `zaptile_fbcount` | fb, ref_clk | 13-bit Gray counter of fb edges with asynchronous reset, two synchronising flops on the falling edge of ref_clk, binary count on the rising edge |
| `zaptile_lock` | ref_clk | fb edges per 32-cycle window against 32 |
| `zaptile_log2` | none | fixed-point log2 of a count |
| `zaptile_cal` | ref_clk | count windows, band table, band choice, trim arithmetic, drift shift |
| `zaptile_seq` | ref_clk | sequencer; p and s are registered on the falling edge |
| `zaptile_ctrl` | both | top of the logic, band and pump overrides |
| `zaptile_cosim` | both | d_cosim wrapper with one input and one output vector, `timescale 1ps/1ps` |

## Ports

| port | dir | width | function |
|---|---|---|---|
| ref_clk | in | 1 | 250 MHz reference |
| fb | in | 1 | divider output |
| rst_n | in | 1 | asynchronous reset, active low |
| lo_n, hi | in | 1 | window comparators, sampled through two flops |
| req | in | 1 | a rising edge requests a hop to req_p, req_s |
| req_p, req_s | in | 3, 2 | requested P and S (K = 4P + S); also the first target after reset |
| pd | in | 1 | power down |
| band_ovr, band_val | in | 1, 4 | band override |
| band_limit | in | 4 | bands above it are never used (15 = no limit) |
| pump_ovr, pump_val | in | 1, 7 | pump code override |
| pd_n | out | 1 | power up of the analog blocks |
| band | out | 4 | ring band |
| pc | out | 7 | pump code |
| p, s | out | 3, 2 | divider P and S, changed on the falling edge of ref_clk |
| ld | out | 1 | raised after p and s change, held 17 cycles |
| pre_en, sel | out | 1, 3 | preset enable and tap |
| wsel | out | 2 | window segment |
| lock | out | 1 | lock detector |
| fail | out | 1 | the last request could not be met |
| busy | out | 1 | calibrating, hopping or stepping the band |

The wrapper's vectors are `din[0]` ref_clk, `din[1]` fb, `din[2]` rst_n, `din[3]` lo_n, `din[4]` hi,
`din[5]` req, `din[8:6]` req_p, `din[10:9]` req_s, `din[11]` pd, `din[12]` band_ovr,
`din[16:13]` band_val, `din[20:17]` band_limit, `din[21]` pump_ovr, `din[28:22]` pump_val, and
`dout[0]` pd_n, `dout[4:1]` band, `dout[11:5]` pc, `dout[14:12]` p, `dout[16:15]` s, `dout[17]` ld,
`dout[18]` pre_en, `dout[21:19]` sel, `dout[23:22]` wsel, `dout[24]` lock, `dout[25]` fail,
`dout[26]` busy. Note that d_cosim with Icarus maps the first node of an instance's list to the top
bit of a vector, so a deck lists `din[28]` first and ref_clk last.

## Timing parameters

All times are in ref_clk cycles of 4 ns.

| parameter | value | use |
|---|---|---|
| search window | 64 | band search count at the middle tap |
| calibration window | 512 | count at each tap, divider at K = 12 |
| lock window | 32 | lock at a count within 1 of 32 for 4 windows in a row, loss at 2 or more |
| power-up wait | 65 | pd_n to the first divider load, with the preset on the middle tap |
| preset wait | 33 | after pre_en, sel or band change, before a count |
| load | 18 | ld high for 17 cycles after p and s change, then low |
| lock timeout | 513 (2.05 us) | every wait for lock |
| window end hold | 129 | a window end flag while unlocked counts after this |
| band step settle | 129 | after a band step in lock, before lock is judged again |
| blanking | 6 | after wsel changes, while the comparators settle |
| search tries | 2 | searches for one request before fail |

## Operation

After reset, and after pd falls, the logic raises pd_n, holds the pump code at 0 and presets vc1 to
the middle tap (0.58 vdd). It loads K = 12 into the divider and searches the bands by bisection with
a 64-cycle count at the middle tap, finding the lowest band whose count reaches the target. That band
and its two neighbours are then counted at every tap for 512 cycles each. A count of 64 cycles only
chooses a band and never enters the table. A cold start takes about 36 us (closed-loop testbench
below, K = 18).

The band table holds log2 of the 512-cycle count at each of the five taps. A band brackets a target
when the target lies between its counts interpolated at 0.44 and 0.72 vdd, a quarter segment inside
the end taps, so that a locked band keeps room for drift. Among the bands at or below band_limit that
bracket the target, the one with the most room to the nearer end is chosen. The preset moves vc1 to
the tap nearest the target (tap 1 to 3), p and s are changed on a falling edge, ld is raised, and
then the preset is released with the trimmed pump code.

A request that the current band brackets is made with the loop closed: p and s change on the next
falling edge, ld rises half a cycle later, and the code computed for the new target is loaded 11
cycles after that, when the trim is done. P and S change about 8 cycles after the req edge.
Otherwise the table chooses the band and the preset moves vc1. When no entry brackets the target, a
search runs and rewrites the entries.

In lock, wsel follows vc1. When vc1 crosses into the next segment, wsel moves one segment and the
code for the middle of that segment is loaded with the loop closed. When vc1 reaches the window's end
(hi in segment 3 or lo_n in segment 0), the band is stepped one toward the centre with the loop
closed. The new band's entry is shifted by the offset that the old band showed at that end, the code
is computed from the shifted entry, and every other entry is marked stale. The lock detector keeps
running through the step, so lock falls only if a window is actually upset. A stale entry is not used
to choose a band. A new band without stored counts keeps the code and starts one segment in from the
end it left. It gets a stale copy of the old band's shifted entry, whose slopes give its segment
codes.

## Trim

The code is round(G / s), where s is the slope of ln c per tap at the target and G = 12.67 sets a
crossover of 9 MHz. The logic fits ln c as a quadratic in the tap index through the three taps
around the tap nearest the target (centre tap 1 to 3). With a and b the fitted slope and curvature
at the centre tap, the slope where the quadratic reaches the target is

    s = sqrt(a^2 + 4 b (ln c_target - ln c_centre))

so no division or square root is needed. The code is found bit by bit as the largest n with
(2n - 1)^2 s^2 <= 4 G^2. When the quadratic has no rising solution, the chord of the target's segment
is used. The code is clamped to 12..127. Counts go through a fixed-point log2 with 10 fraction bits:
the leading one gives the integer part, and a 33-entry table of log2(1 + i/32), stepped linearly,
gives the fraction. Its error stays within 6.3e-4 (0.04% of a count) from 1 to 8191.

## Failures and limits

A wait for lock ends after 2.05 us. A timeout, or a window end flag held for 129 cycles while
unlocked, drops the band's entry and searches again. A loss of lock in the locked state does the
same. After two searches without lock, or when no band brackets the target (band_limit included),
fail rises and the last state that locked (P, S, band, code) is restored through the preset and
locks again with fail high. With no lock since reset the logic falls back to K = 12 in the band
that brackets 3.0 GHz, with fail high. If that cannot be reached either, the preset holds vc1 on the
middle tap with the pump off. A request for P outside 3..6 or K above 24 raises fail and changes
nothing. fail falls when a later request locks. Reset at any point returns to the start, and pd
powers down and clears the table.

## Verification

These were run with Icarus 13, Verilator 5.046 and Yosys 0.69 from `python3 -m pytest`:

| testbench | checks |
|---|---|
| `tb/zaptile_reset_tb.sv` (`benches/logic_reset.py`) | all 27 outputs of the wrapper known during and after reset, at start and with reset asserted during calibration |
| `tb/zaptile_lock_tb.sv` | Gray count crossing at 84 MHz to 1.67 GHz, lock with fb at fref on and 20 ps either side of the cutting edge, no lock 5% off, loss within two windows of a frequency step |
| `tb/zaptile_log2_tb.sv` | log2 of every count from 0 to 8191 |
| `tb/zaptile_cal_tb.sv` | band choice, trim code, segment and tap, segment codes and band steps against a floating-point reference for a curved law, a straight law and a band that does not rise (`tests/cases/logic_trim.txt`) |
| `tb/zaptile_ctrl_tb.sv` | the whole logic with a behavioural ring, divider and pump: cold start, hop inside a band, a table entry that no longer reaches its target, drift across the segments and a band step, hop across the range, refused ratio, band limit with restore, loss of lock, power down, fallback at K = 12 |
| `make rtl-lint` | `verilator --lint-only -Wall`, Yosys `read_slang` and `synth -top zaptile_ctrl` with no latch |

The behavioural testbench is not the model: its ring law, pump and filter are simplified, and its
trimmed codes agree with the ideal code of its own law within 10%. Yosys `synth` gives about 12,900
generic cells, 1,602 of them flip-flops (the band table holds 1,120).
