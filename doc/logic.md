# Control logic

The control logic is synthesisable SystemVerilog in `rtl/`. It powers the loop up, searches the
sixteen ring bands, counts the taps of the chosen band, sets the pump code that holds the loop
bandwidth at 9 MHz, changes the divider ratio on request and follows temperature in lock. Almost
all of it runs on the rising edge of ref_clk. fb clocks only its own Gray counter, and the count
crosses into the ref_clk domain through two flops on the falling edge of ref_clk, so every count
window is cut on a falling edge, 2 ns from any fb edge in lock. rst_n resets the fb counter
directly and reaches every ref_clk flop through a two-flop synchroniser, so it is asserted at once
and released on a rising edge of ref_clk.

| module | clock | contents |
|---|---|---|
| `zaptile_fbcount` | fb, ref_clk | 13-bit Gray counter of fb edges with asynchronous reset, two synchronising flops on the falling edge of ref_clk, binary count on the rising edge |
| `zaptile_lock` | ref_clk | fb edges in the last four 32-cycle windows against 128 |
| `zaptile_log2` | none | fixed-point log2 of a count |
| `zaptile_cal` | ref_clk | count windows, band table, band choice, trim arithmetic, drift shift |
| `zaptile_seq` | ref_clk | sequencer; p and s are registered on the falling edge |
| `zaptile_serial` | ref_clk | serial port: two-flop synchronisers on sclk, sdata and sle, edge finding, shift register and bit count |
| `zaptile_regs` | ref_clk | DIV, CTRL, BAND and PUMP registers, frame checks, `refused`, the request strobe, test multiplexer |
| `zaptile_ctrl` | both | top of the logic, reset synchroniser, band and pump overrides |
| `zaptile_cosim` | both | d_cosim wrapper with one input and one output vector, `timescale 1ps/1ps` |

## Ports

| port | dir | width | function |
|---|---|---|---|
| ref_clk | in | 1 | 250 MHz reference |
| fb | in | 1 | divider output |
| rst_n | in | 1 | asynchronous reset, active low |
| lo_n, hi | in | 1 | window comparators, sampled through two flops |
| sclk, sdata, sle | in | 1 | serial port, sampled through two flops (`doc/serial-port.md`) |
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
| refused | out | 1 | the last frame was refused; cleared by the next accepted frame |
| test_out | out | 1 | ref_clk, fb, lock, fail or refused as CTRL test_sel selects |

The request fields of the sequencer (a request strobe with P and S, pd, auto, the band limit and the
overrides) come from the registers of `doc/serial-port.md`.

The wrapper's vectors are `din[0]` ref_clk, `din[1]` fb, `din[2]` rst_n, `din[3]` lo_n, `din[4]` hi,
`din[5]` sclk, `din[6]` sdata, `din[7]` sle, and `dout[0]` pd_n, `dout[4:1]` band, `dout[11:5]` pc,
`dout[14:12]` p, `dout[16:15]` s, `dout[17]` ld, `dout[18]` pre_en, `dout[21:19]` sel,
`dout[23:22]` wsel, `dout[24]` lock, `dout[25]` fail, `dout[26]` busy, `dout[27]` refused,
`dout[28]` test_out. Note that d_cosim with Icarus maps the first node of an instance's list to the
top bit of a vector, so a deck lists `din[7]` (sle) first and ref_clk last.

## Timing parameters

All times are in ref_clk cycles of 4 ns.

| parameter | value | use |
|---|---|---|
| search window | 64 | band search count at the middle tap |
| calibration window | 512 | count at each tap, divider at K = 12 |
| lock window | 32 | lock judged at every window end on the last 4 windows |
| power-up wait | 65 | pd_n to the first divider load, with the preset on the middle tap |
| preset wait | 33 | after pre_en, sel or band change, before a count |
| load | 18 | ld high for 17 cycles after p and s change, then low |
| lock timeout | 513 (2.05 us) | every wait for lock |
| window end hold | 129 | a window end flag while unlocked counts after this |
| band step settle | 161 | after a band step in lock, before lock is accepted again |
| blanking | 6 | after wsel changes, while the comparators settle |
| search tries | 2 | searches for one request before fail |
| reset release | 2 | rst_n rising to the release of the ref_clk flops |

## Lock detector

At every window end the detector takes the fb edges counted over the last four windows (128 ref_clk
cycles). Lock is high when that total is within one count of 128 and low when it is two or more
away, so a loop off by less than 0.8% always reads lock and one off by 1.6% or more never does.
Between those the reading depends on where the edges fall. Loss of lock is therefore seen within
three windows of a 2.5% error.

The detector restarts whenever the sequencer disables it, which it does at every hop, search and
wait for lock, and then lock is low until four windows after the restart. At a band step in lock
the detector also restarts, but lock keeps its value until the first total of four windows taken
after the step, because the loop stays closed through the step and the windows that span it would
hide or exaggerate the error.

## Operation

After reset, and after pd falls, the logic raises pd_n, holds the pump code at 0 and presets vc1 to
the middle tap (0.58 vdd). It loads K = 12 into the divider and searches the bands by bisection with
a 64-cycle count at the middle tap, finding the lowest band whose count reaches the target. That band
and its two neighbours are then counted at every tap for 512 cycles each. A count of 64 cycles only
chooses a band and never enters the table. A cold start takes about 36 us (closed-loop testbench
below, K = 18).

The band table holds log2 of the 512-cycle count at each of the five taps, in 13 bits above
8 octaves (a count of 256) with 10 fraction bits. Each band's five taps circulate through
flip-flops past one write point and one registered read port, so a tap is written as it comes
round, within five cycles, and an entry is read a tap at a time into a copy of one entry (six
cycles). The table's flip-flops have no reset: the reset clears each band's complete bit, and the
read port gives zeros for a band whose entry is not complete, so no unknown tap leaves the table
(a reset flip-flop is the kit's set-and-reset cell with a tie cell of its own). The two window ends
of the copy then take 30 cycles on the trim's shift-add multiplier. The
copy stays until another band is read or its band is written, so a hop finds in_band at once;
when the copy holds another band, the sequencer waits for the read (up to 48 cycles). A band brackets a target
when the target lies between its counts at 0.44 and 0.72 vdd, a quarter segment inside the end taps,
so that a locked band keeps room for drift. Each end is read from the quadratic in log2 of the count
through the three taps at that end, the same fit that the trim uses, because the chord of the end
segment under-reads a concave law by about 0.5% at 0.72 vdd and would refuse targets that the band
reaches. Among the bands at or below band_limit that bracket the target, the one with the most room
to the nearer end is chosen. The preset moves vc1 to the tap nearest the target (tap 1 to 3), p and s
are changed on a falling edge, ld is raised, and then the preset is released with the trimmed pump
code.

A wait for lock tests the window end flags before lock. A loop that locks with vc1 beyond 0.44 or
0.72 vdd (lo_n low in segment 0, hi high in segment 3) is never stored as the last good state. Once
the flag has held for 129 cycles its entry is dropped and the bands are searched again.

A request that the current band brackets is made with the loop closed: p and s change on the next
falling edge, ld rises half a cycle later, and the code computed for the new target is loaded
when the trim is done, 23 to 43 cycles after that on the trim test's cases. P and S change about 8 cycles after sle rises on the DIV
frame.
Otherwise the table chooses the band, reading every usable entry in turn (37 cycles a band), and
the preset moves vc1. When no entry brackets the target, a
search runs and rewrites the entries. A request for the ratio already held, made in lock with fail
low and the band inside band_limit, is taken without a relock, so lock stays high. In every other
state the same request is handled as a hop, so that a request after a failure searches again.

In lock with CTRL auto 1, wsel follows vc1. When vc1 crosses into the next segment, wsel moves one segment and the
code for the middle of that segment is loaded with the loop closed. When vc1 reaches the window's end
(hi in segment 3 or lo_n in segment 0), the band is stepped one toward the centre at once with the loop
closed. The new band's entry is shifted by the offset that the old band showed at that end, and the
code and window segment for the target are loaded from the shifted entry when its trim is done,
77 to 123 cycles after the step on the trim test's cases. The old code holds meanwhile, because a fast drift reaches the
next window end before a step that waited for the trim. The old band's entry is shifted by the same offset, and every entry but the new band's is marked
stale. The lock detector restarts at the step and keeps lock until its first verdict on whole
windows after it. A stale entry is not used to choose a band. A new band without stored counts gets a stale copy
of the old band's entry, shifted by the target minus the far neighbour's count at the same end, which
adds one band's spacing to the offset. Because both bands of every step are shifted together, the
spacing still holds after several steps. With no far neighbour the copy takes the old band's own
offset, and so it does when the far neighbour lies a band's span or more away, because overlapping
bands are closer than that and such a neighbour lies beyond a gap in the table.

With CTRL auto 0 the logic makes neither segment loads nor band steps in lock, so the band, code and
segment stay as they were while lock holds. A loss of lock still drops the entry and searches.

## Trim

The code is round(G / s), where s is the slope of ln c per tap at the target and G = 12.67 sets a
crossover of 9 MHz. The logic fits ln c as a quadratic in the tap index through the three taps
around the tap nearest the target (centre tap 1 to 3). With a and b the fitted slope and curvature
at the centre tap, the slope where the quadratic reaches the target is

    s = sqrt(a^2 + 4 b (ln c_target - ln c_centre))

so no division or square root is needed. The code is found bit by bit as the largest n with
(2n - 1)^2 s^2 <= 4 G^2. One shift-add multiplier forms a^2 and then b (ln c_target - ln c_centre). It
takes a cycle to load and then a cycle for each bit of the second factor up to its sign bits,
adding the first factor into the sum, and the search needs only adders: setting bit k of n adds 4 (2n - 1) s^2 2^k + 4^(k+1) s^2 to
the left side, so the room under the limit and the two terms are kept, and the terms are halved and
quartered at each bit. A trim of an entry already read takes 23 to 43 cycles. When the quadratic has no rising solution, the chord
of the target's segment is used. The code is clamped to 12..127. Counts go through a fixed-point log2 with 10 fraction bits:
the leading one gives the integer part, and a 33-entry table of log2(1 + i/32), stepped linearly,
gives the fraction. Its error stays within 6.3e-4 (0.04% of a count) from 1 to 8191.

## Failures and limits

A wait for lock ends after 2.05 us. A timeout, or a window end flag held for 129 cycles while
unlocked, drops the band's entry and searches again. A loss of lock in the locked state does the
same. A drop also marks every other entry stale, because the failure shows that the table has aged
(at another temperature, say), so the search that follows chooses only from the three bands that
it counts. After two searches without lock, or when no band brackets the target (band_limit included),
fail rises and the last state that locked (P, S, band, code) is restored through the preset and
locks again with fail high. With no lock since reset the logic falls back to K = 12 in the band
that brackets 3.0 GHz, with fail high. If that cannot be reached either, the preset holds vc1 on the
middle tap with the pump off. A DIV frame with P outside 3..6, S outside 0..3 or K above 24 is
refused by the registers and never reaches the sequencer, so fail does not move. fail falls when a later request locks. Reset at any point returns to the start. pd powers
down, clears the table and cancels every pending load, request and wait, so that the divider load
of the search after power-up is made.

## Verification

These were run with Icarus 13, Verilator 5.046 and Yosys 0.69, from `python3 -m pytest` unless
stated otherwise:

| testbench | checks |
|---|---|
| `tb/zaptile_reset_tb.sv` (`benches/logic_reset.py`) | all 29 outputs of the wrapper and 792 flops of the serial port, registers, fb counter, reset synchroniser, lock detector, sequencer and calibration (all but the table's counts) known in and after reset: at start, with reset asserted during calibration and in the middle of a frame, and with reset asserted while both clocks are stopped, checked before the next edge |
| `tb/zaptile_fbcount_tb.sv` (`make fbcount-check`) | the count against the fb edges at 1.67 GHz over 20,000 edges, through both wraps of the top bit |
| `tb/zaptile_lock_tb.sv` | Gray count crossing at 84 MHz to 1.67 GHz; lock with fb at fref on and 20 ps either side of the cutting edge; fb 0.5% off locks and holds, 1% off locks, 2%, 3% and 5% or more off never lock (slow and fast); loss within two windows of a 10% step and within four of a 2.5% step; a restart holds lock at fref, and after a 10% step at the restart lock falls exactly at the first verdict four windows later |
| `tb/zaptile_log2_tb.sv` | log2 of every count from 0 to 8191 |
| `tb/zaptile_cal_tb.sv` | band choice, bracketing, trim code, segment and tap, segment codes and band steps against a floating-point reference for a curved law, a straight law, a band that does not rise and a concave band that reaches its target 0.3% under 0.72 vdd (`tests/cases/logic_trim.txt`); band steps into counted bands and into bands without counts, with and without a far neighbour, and with one beyond a gap; in_band low one cycle after the band presented moves and equal to the trim's bracketing once the entry is read |
| `tb/zaptile_ctrl_tb.sv` | the whole logic with a behavioural ring, divider and pump, driven by frames on the serial port off the ref_clk edges: cold start, hop inside a band, a table entry that no longer reaches its target, drift across the segments and three band steps, each followed by a new code, hop across the range, a refused ratio (refused high, fail low, nothing moves) and the next frame clearing it, band limit with restore, loss of lock, power down, the ratio written in power-down, auto 0 while the ring slows past a segment end, fallback at K = 12 |
| `make rtl-lint` | `verilator --lint-only -Wall`, Yosys `read_slang` and `synth -top zaptile_ctrl` with no latch |

The behavioural testbench is not the model: its ring law, pump and filter are simplified, and its
trimmed codes agree with the ideal code of its own law within 10%. Yosys `synth` gives 10,506
generic cells, 1,850 of them flip-flops (the band table holds 1,040, without reset).

The logic bench (`benches/logic.py`, `make logic-bench`) runs the logic's own RTL in Icarus through
d_cosim around the behavioural loop, with the stated band table of `tests/cases/logic_table.json`
at nominal supply and spreads. Its cases and their expected outcomes are:

| case | run | expected outcome |
|---|---|---|
| cold start, K = 12 and K = 24 | start_k12, start_k24 | lock at the target within the lock wait |
| fb 20 ps late, 20 ps early, at fref | start_k12, start_k24, reset_in_calibration | lock holds from the first lock to the first request, no chatter |
| hop inside a band, K 24 to 23 | start_k24 | same band, lock at K = 23 |
| hop across bands, K 23 to 16 | start_k24 | a band that brackets K = 16 |
| held ratio, K = 16 requested in lock | start_k24 | lock stays high, no ld, band, code, P and S unchanged |
| request in the gap (K = 20) | start_k12 | fail, relock at K = 12 |
| request in the gap right after reset | gap_after_reset | fallback to K = 12 with fail high |
| reset during calibration | reset_in_calibration | outputs cleared in reset, lock at K = 18 |
| pd during a hop's load, K 18 to 20 | reset_in_calibration | the CTRL frame with pd 1 is taken while the load that restores K = 18 after the failed search for K = 20 is pending (a frame lasts longer than a hop that the table serves takes to load), and K = 17 is written in power-down: pd_n falls while ld is high, the search loads K = 12 within 100 cycles of power-up, lock at K = 17 |
| drift -40 to 125 C at K = 14 | drift_up | vc1 crosses 0.72 vdd, at least one band step up, lock never falls |
| drift 125 to -40 C at K = 14 | drift_down | vc1 crosses 0.44 vdd, at least one band step down, lock never falls |
| hop after warming past a stale entry, K 14 to 15 | drift_up | a band that brackets K = 15 at 125 C |
| parked beyond the high end after a hop, K 14 to 15 at 92 C | parked | lock is reached in band 7 at about 0.74 vdd but not stored, a search runs, lock at K = 15 in a band that brackets it |
| K = 12 after a failed cold start | retry_after_fail | with band_limit 0 the logic idles at K = 12 with lock low and fail high; the request with the limit lifted searches and locks with fail low |
| refused frames in lock at K = 12 | start_k12 | a short (15-bit) and a long (17-bit) frame, addresses 5 and 13, P = 2, P = 11, S = 4 and K = 25 each raise refused within 4 ref_clk periods of sle and keep it until the next frame, a good CTRL frame after each clears it, fail stays low, lock holds, and no output moves. Each refused frame would move an output if it were taken (pd 1, or a hop) |
| test_out on refused, then on fail | start_k12 | test_out equals refused through the refused frames and fail through the request in the gap |
| test_out on fb and ref_clk | start_k24 | while the search runs at K = 12 (fb off fref by 8 rises or more in the window), the pin gives fb's rises within 2 and then ref_clk's |
| test_out on lock | start_k24 | test_out equals lock from before the first lock through both hops |
| reset in the middle of a frame | reset_in_calibration | the second reset cuts a CTRL frame after 8 bits; the first frame after reset (CTRL, pd 1) is taken whole and powers down |
| CTRL auto 0 in lock, K = 14, warmed from -40 to 92 C | parked | band, code and segment do not move while a window comparator fires and lock holds; with auto 1 again a segment or band step follows |

In both drift cases, while lock is high, vc1 may lie beyond 0.44 or 0.72 vdd by more than 3 mV only
for at most 1 us, and only across a band step. The stated laws move by 41% over temperature, which
moves vc1 by about 0.14 vdd, so no bracketed start at 125 C can cool past 0.44 vdd. The drift_down
case therefore raises the cold f0 of every band that moves with temperature by 1.4 times, which
makes those bands 1.98 times faster at -40 C than at 125 C.

The reset test's figure `unknown_outputs` counts the unknown bits of the outputs and of the flops
together. `fbcount_gray_top_bit` is the logic's planted fault, and `make fbcount-check` catches it.
Two more deliberate test bugs are kept in `tests/faults/` and can be applied to a copy by hand.
`seq_no_band_step.patch` removes the band step in lock and must fail both drift cases.
`fbcount_no_reset.patch` removes the fb counter's reset and must fail the reset test.
