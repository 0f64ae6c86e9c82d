# Zaptile datasheet

Zaptile is a per-tile clock generator for a many-core accelerator: an integer-N, supply-regulated
ring PLL on the ASAP7 predictive FinFET kit. It multiplies a 250 MHz reference by K = 4P + S, from
12 to 24, and so gives 3.0 to 6.0 GHz in 250 MHz steps at 0.70 V +-5% and -40 to 125 C. A
regulator sets the supply of a three-stage inverter ring from the loop's control voltage, and
sixteen switched-width bands keep that control inside a window of 0.42 to 0.74 vdd at every corner.
The divider is a pulse-swallow divider whose dynamic 4/5 prescaler merges the mode gate into a NOR
flip-flop, so the precharged node discharges through two NMOS devices in parallel. Control logic
in SystemVerilog searches the bands, sets the pump code for a 9 MHz crossover at every band and
ratio, changes the ratio on request and follows temperature in lock. A
three-wire serial port sets the ratio, power-down, overrides and a test multiplexer.

This is a pre-layout design. No block is drawn, resistors and capacitors are ideal with +-20% and
+-10% spread over the corners, every local net carries a 0.15 fF wire load (the prescaler's own nets
twice that), and mismatch is a stated threshold offset. Every figure below says whether it comes
from the schematic (transistors), from the behavioural model fitted to transistor runs at the same
corner, or from the logic's RTL.

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 0.665 to 0.735 V (0.70 V nominal) |
| temperature | -40 to 125 C |
| reference ref_clk | 250 MHz, full swing, duty cycle near 50% (both edges are used) |
| output clk_out | K x 250 MHz, K = 12 to 24, full swing on vdd, 10 fF load |
| sign-off corners | tt (0.70 V, 25 C, nominal R and C), ss (0.665 V, 125 C, R +20%, C +10%), ff (0.735 V, -40 C, R -20%, C -10%) |

## Block diagram

```
                 +-----+ up/dn  +-------------+ vctrl      R2   vtune +-----------+ vreg +--------------+
     ref_clk --->| PFD |------->| charge pump |----+------/\/\--+---->| regulator |----->| 3-stage ring |
             +-->|     |        | 7-bit code  |    |             =C3   | OTA, PMOS |      | 16 bands     |
             |   +-----+        +-------------+    R1  =C2             +-----------+      +------+-------+
             | fb                     ^ iu         |                        ^ nbias              |
             |               +-----------+        vc1 =C1 <-- preset (taps 0.42..0.74 vdd)     v
             |               | pump_bias |         +--> window (lo_n, hi)    cgm_bias   +----------------+
             |               +-----------+                                              | level shifter, |--> clk_out
      +------+---------+  mc  +--------------------+            ck6                     | output buffer  |
      | P, S counters  |<---->| 4/5 prescaler,     |<-----------------------------------+----------------+
      | K = 4P + S     |      | NOR flip-flops     |
      +----------------+      +--------------------+

      +--------------------------------------------------------------------------+
      | logic (rtl/): serial port and registers, sequencer, band search, table,  |<-- rst_n, sclk, sdata, sle
      | trim, lock detector, fb Gray counter, test multiplexer                   |--> lock, fail, refused, busy, test_out
      +--------------------------------------------------------------------------+
        reads ref_clk, fb, lo_n, hi; drives pd_n, band, pc, p, s, ld, pre_en, sel, wsel
```

The logic runs on ref_clk, except the Gray counter of fb edges, which fb clocks and whose count
crosses into the ref_clk domain through two flops on the falling edge of ref_clk. The block and
logic sources are `spice/` (one block a file, the top in `spice/zaptile.sp`) and `rtl/` (top
`zaptile_ctrl`).

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vdd | supply | | 0.70 V supply of every block and of the logic |
| vss | ground | | |
| ref_clk | in | ref_clk | 250 MHz reference; the rising edge feeds the PFD and clocks the logic, the falling edge cuts the count windows and changes P and S |
| clk_out | out | ring, full swing on vdd | output clock, K x 250 MHz |
| rst_n | in | asynchronous | reset, active low; asserted at once, released on ref_clk through two flops |
| sclk | in | asynchronous, sampled on ref_clk | serial port clock |
| sdata | in | asynchronous, sampled on ref_clk | serial port data, MSB first |
| sle | in | asynchronous, sampled on ref_clk | serial port latch enable; low during a frame, a rising edge takes the frame |
| lock | out | ref_clk | the loop is locked at the held ratio |
| fail | out | ref_clk | the last request could not be met and the loop holds the last good state |
| refused | out | ref_clk | the last frame was refused; cleared by the next accepted frame |
| busy | out | ref_clk | calibrating, hopping or stepping the band |
| test_out | out | ref_clk, or the clock it carries | ref_clk, fb, lock, fail or refused, as CTRL test_sel selects |

The analog controls between the logic and the blocks (pd_n, band, pc, p, s, ld, pre_en, sel,
wsel, lo_n, hi, fb) are internal. Their functions are listed in `doc/logic.md`.

## Registers and frames

A frame is 16 bits, sent MSB first, each bit taken on a rising edge of sclk while sle is low. The
frame is taken when sle rises. Bits [15:12] are the address and bits [11:0] the data. Every
register is written as a whole, and data bits that the table does not name are ignored. The port,
its checks and the test multiplexer are described in `doc/serial-port.md`.

| addr | register | bits | field | reset | function |
|---|---|---|---|---|---|
| 0 | DIV | [7:4] | P | 3 | prescaler count, 3 to 6 |
| | | [3:0] | S | 0 | swallow count, 0 to 3; K = 4P + S must be 24 or less |
| 1 | CTRL | [0] | pd | 0 | 1 powers the loop down |
| | | [1] | auto | 1 | 1: calibration tracks drift in lock; 0: in lock the band, code and window segment are held |
| | | [4:2] | test_sel | 0 | test_out source (table below) |
| 2 | BAND | [3:0] | value | 0 | band while override is set |
| | | [4] | override | 0 | 1 drives the band from value |
| | | [11:8] | limit | 15 | highest band that the logic may use |
| 3 | PUMP | [6:0] | code | 0 | pump code while override is set |
| | | [7] | override | 0 | 1 drives the pump code from code |

| test_sel | test_out |
|---|---|
| 0 | low |
| 1 | ref_clk |
| 2 | fb |
| 3 | lock |
| 4 | fail |
| 5 | refused |
| 6, 7 | low |

A frame is refused when it has other than 16 bits, an address of 4 to 15, P outside 3 to 6, S
outside 0 to 3, or K above 24. A refused frame changes no register and requests nothing. It raises
`refused`, which stays high until the next accepted frame or reset and never moves `fail`. The
overrides act on the logic's outputs only, and the sequencer goes on as if they were not set. A
BAND limit below the band that a target needs makes the request unreachable, which is how the
`fail` path is tested.

Examples of frames, as the bring-up program encodes them:

| frame | word |
|---|---|
| DIV with P 5, S 2 (K = 22, 5.5 GHz) | 0x0052 |
| DIV for 4.25 GHz (K = 17, P 4, S 1) | 0x0041 |
| CTRL with pd 0, auto 1, test_sel 3 (lock) | 0x100e |
| BAND with limit 15 and no override | 0x2f00 |
| PUMP with code 64 and override | 0x30c0 |

## Port timing

Each port pin is read every ref_clk period (4 ns) through two flops, and an edge must be seen on
two reads apart from any other edge. sclk must therefore stay below about 40 MHz.

| parameter | min | max | unit |
|---|---|---|---|
| sclk high | 12 | | ns |
| sclk low | 12 | | ns |
| sdata setup before sclk rises | 8 | | ns |
| sdata hold after sclk rises | 8 | | ns |
| sle low before the first sclk rise | 12 | | ns |
| last sclk rise to sle rise | 12 | | ns |
| sle high between frames | 12 | | ns |
| sle rise to the frame taking effect | | 4 | ref_clk periods |

The status outputs change on a rising edge of ref_clk. test_out passes ref_clk and fb through a
multiplexer without resynchronisation, and a change of test_sel can leave one short pulse on it.

## Operation

### Power-up and calibration

After reset, and after CTRL pd falls, the logic raises pd_n, holds the pump code at 0 and presets
vc1 to the middle tap (0.58 vdd) with the loop open. After 65 ref_clk cycles it loads K = 12 into
the divider and searches the bands by bisection with a 64-cycle count at the middle tap. The band
it finds and its two neighbours are then counted at each of the five taps (0.42, 0.50, 0.58, 0.66
and 0.74 vdd) for 512 cycles each, and the logarithms of those counts form the band table. Among the
bands at or below the BAND limit whose counts bracket the target between 0.44 and 0.72 vdd, the one
with most room to the nearer end is chosen. The preset moves vc1 to the tap nearest the target, P
and S change on a falling edge of ref_clk, `ld` rises, and the preset is released with the trimmed
pump code. After reset the loop starts at K = 12. To start at another ratio, write CTRL with pd 1,
then DIV, then CTRL with pd 0.

The trim sets the pump code to round(G / s), where s is the slope of ln(count) per tap at the
target, fitted as a quadratic through three taps, and G = 12.67 sets a crossover of 9 MHz. Because
a ring on its own supply has a gain proportional to its frequency, that code holds the bandwidth
whatever the band and ratio. The code is clamped to 12..127.

### Lock detection

At every 32-cycle window end the detector takes the fb edges counted over the last four windows
(128 ref_clk cycles). lock is high when that total is within one count of 128 and low when it is
two or more away, so a loop off by less than 0.8% always reads lock and one off by 1.6% or more
never does. The detector restarts at every hop, search and wait for lock, after which lock is low
for at least four windows (512 ns).

### Hop

An accepted DIV frame requests a hop to K = 4P + S. When the held band brackets the new target, the
hop is made with the loop closed. P and S change on a falling edge of ref_clk about 8 cycles after
sle rises on the DIV frame, `ld` rises half a cycle later, and the code for the new target is loaded
when the trim is done, a few cycles later (`doc/logic.md` gives the count). Otherwise the table
chooses the band and the preset moves vc1, and when no entry brackets the target a search runs and
rewrites the entries. A request for the ratio already held, made in lock with fail low and the band
inside the BAND limit, is taken without a relock, so lock stays high. A DIV frame written while pd
is 1 sets the ratio without a hop.

### Drift

In lock with CTRL auto 1, the window's two comparators on vc1 follow the tap segment that vc1 is
in. When vc1 crosses into the next segment, the code for that segment is loaded with the loop
closed. When vc1 reaches an end of the window (above 0.72 vdd in the top segment or below 0.44 vdd
in the bottom one), the band is stepped one toward the centre with the loop closed, and the new
band's entry is shifted by the offset that the old band showed there. lock keeps its value through
the step until the detector's first verdict on whole windows after it. With auto 0 the band, code
and segment are held while lock holds.

### Failure

Every wait for lock ends after 2.05 us. A timeout, a window end flag held for 129 cycles while
unlocked, or a loss of lock in the locked state drops the band's entry, marks the others stale and
searches again. After two searches without lock, or when no band at or below the BAND limit
brackets the target, `fail` rises and the logic restores the last state that locked (P, S, band and
code) and relocks there with fail high. With no lock since reset it falls back to K = 12 in the
band that brackets 3.0 GHz, and if that cannot be reached either, the preset holds vc1 on the
middle tap with the pump off. fail falls when a later request locks. Reset at any point returns to
the start.

### Power-down

CTRL pd 1 lowers pd_n, which turns off the biases, the pump and the regulator's pass device, so the
ring stops. It also clears the band table and cancels every pending load, request and wait. CTRL
pd 0 starts a full calibration at the ratio held in DIV. The supply current in power-down was not
simulated.

### Sequence times

| sequence | time | run |
|---|---|---|
| power-up to lock, K = 12 | 35.6 us after the CTRL frame | bring-up bench, model with the stated band table |
| relock after a 250 MHz step inside a band, to 0.1% | 240 to 352 ns | model bench (relock row) |
| hop inside a band, frame to lock held | 0.8 us | bring-up bench |
| hop across bands from the table, frame to lock held | 0.8 to 2.2 us | bring-up bench |
| hop 3.0 to 6.0 GHz with the table cleared (band search) | 25.9 to 36.6 us | model bench (hop row) |
| request that no band reaches, frame to fail | 36.9 us, relocked at the last good ratio after 37.7 us | bring-up bench |

Every figure comes from the CI run on commit 6925d1e, whose folders are
`build/signoff/zaptile/spec/BENCH/CORNER`. The bring-up bench counts a lock once it has held for
1 us, which its times include. Times from the bring-up bench are those of the stated band table at 25 C, not of a
corner's fitted bands.

## Results

Each row below is a limit of the specification or a row of the project (marked), at the three
sign-off corners. "Schematic" figures come from transistors with ideal R and C and estimated wire
loads. "Model" figures come from the behavioural loop with the logic's own RTL through d_cosim, and
with the band laws, Iu, reset pulse, regulator pole and filter that the model bench fits on
transistors at the same corner. `lock_typical` and `lock_corners` come from the loop bench's
settling run (PFD, pump, biases, filter, preset and window on transistors, oscillator and divider
as the model fitted at the corner), and the other loop rows from one run of the whole top on
transistors, started in lock, for twelve reference cycles. Stretch rows gate nothing. Every unmet
row and every part not built is listed with its reason in `signoff/pending`.

<!-- results table: generated by doc/rows.py, edit the script or the configuration -->
Figures of `signoff run signoff/zaptile.toml` on commit 16c2657, written into this
table from the run's `values.csv` by `doc/rows.py`.

| row | limit | tt | ss | ff | ss_cold | bench, view |
|---|---|---|---|---|---|---|
| range_low | <= 3.0 GHz | 1.96 | 1.86 | 2.26 | 1.28 | osc, schematic |
| range_high | >= 6.0 GHz | 8.92 | 7.01 | 10.8 | 8.64 | osc, schematic |
| band_overlap | >= 3.0 % | 124 | 85.2 | 134 | 229 | osc, schematic |
| ring_reach | <= 12.0 GHz | 9.29 | 7.41 | 11.1 | 9.05 | osc, schematic |
| ring_floor | >= 1.0 GHz | 1.46 | 1.29 | 1.78 | 1.27 | osc, schematic |
| osc_duty_low (project) | >= 45 % | 52.1 | 53.3 | 52.8 | 53.3 | osc, schematic |
| osc_duty_high (project) | <= 55 % | 52.1 | 53.3 | 52.8 | 53.3 | osc, schematic |
| osc_vreg_offset (project) | <= 10 mV | 3.86 | 8.94 | 2.77 | 2.57 | osc, schematic |
| osc_floor_cold (project) | >= 1.0 GHz |  | 1.26 |  |  | osc, schematic, at -40 C |
| osc_floor_cold_clock (project) | >= 4 |  | 7 |  |  | osc, schematic, at -40 C |
| osc_vreg_ringing (project) | <= 2 mV | 0.00207 | 0.00925 | 0.0136 | 0.00831 | osc, schematic |
| osc_vreg_ringing_ff (project) | <= 2 mV |  |  | 0.0136 |  | osc, schematic |
| divider_speed | >= 12.0 GHz | >= 13.2 | >= 13.2 | >= 13.2 | >= 13.2 | divider, schematic |
| divider_low | <= 1.0 GHz | <= 0.5 | <= 0.5 | <= 0.5 | <= 0.5 | divider, schematic |
| divider_margin (stretch) | >= 13.2 GHz | >= 13.2 | >= 13.2 | >= 13.2 | >= 13.2 | divider, schematic |
| divider_reload (project) | 0 | 0 | 0 | 0 | 0 | divider, schematic |
| divider_reload_cases (project) | >= 8 | 12 | 12 | 12 | 12 | divider, schematic |
| static_phase_error | <= 40 ps | 4.82 | 11.5 | 3.85 | 7.04 | pfdcp, schematic |
| pump_mismatch (project) | <= 5 % | 0.279 | 1.09 | 0.120 | 0.143 | pfdcp, schematic |
| pump_step_mismatch (project) | <= 5 % | 0.0858 | 0.388 | 0.0907 | 0.604 | pfdcp, schematic |
| pump_powerup_mismatch (project) | <= 5 % | 18.7 | 18.8 | 10.9 | 12.6 | pfdcp, schematic, unmet, in signoff/pending |
| reset_pulse_min (project) | >= 50 ps | 66.0 | 91.1 | 51.0 | 75.4 | pfdcp, schematic |
| reset_pulse_max (project) | <= 100 ps | 69.6 | 96.8 | 53.6 | 79.5 | pfdcp, schematic |
| static_phase_error_mismatch | <= 40 ps | 3.15 | 4.38 | 2.60 | 6.35 | pfdcp_mismatch, schematic, 6 seeds |
| preset_settle (project) | <= 100 ns |  | 49.5 |  |  | preset, schematic |
| power | <= 13 mW | 3.67 |  |  |  | model, schematic, block runs summed, the logic's from the flow bench |
| bandwidth | 6 to 14 MHz | 8.54 to 8.71 | 8.47 to 8.61 | 8.76 to 8.90 | 8.28 to 8.52 | model |
| phase_margin | >= 50 deg | 62.3 to 62.5 | 62.1 to 62.3 | 60.7 to 60.9 | 62.1 to 62.6 | model |
| relock | <= 400 ns | 297 | 352 | 240 | 349 | model |
| cold_start | 0 | 0 | 0 | 0 | 0 | model |
| cold_start_cases | >= 13 | 13 | 13 | 13 | 13 | model |
| drift | 0 | 0 | 0 | 0 | 0 | model |
| drift_cases | >= 2 | 2 | 2 | 2 | 2 | model |
| jitter (estimate) | <= 5 ps | 2.14 | 2.16 | 1.90 | 2.84 | model, noise budget |
| jitter_stretch (stretch, estimate) | <= 4 ps | 2.14 | 2.16 | 1.90 | 2.84 | model, noise budget |
| hop (stretch) | <= 2 us | 36.6 | 25.9 | 36.5 | 25.5 | model, unmet, in signoff/pending |
| phase_margin_slow (project) | >= 50 deg |  | 62.1 to 62.3 |  |  | model |
| lock_typical | <= 40 ps | 9.89 |  |  |  | loop, schematic, settling run, oscillator and divider as the fitted model |
| lock_corners | <= 40 ps | 9.89 | 10.7 | 8.06 | 13.1 | loop, schematic, settling run, oscillator and divider as the fitted model |
| lock_count | 0 | 0 | 0 | 0 | 0 | loop, schematic, whole top |
| lock_correction | >= 1 | 1 | 1 | 1 | 1 | loop, schematic, whole top |
| ref_spur | <= -33 dBc | -60.8 | -60.0 | -57.0 | -58.4 | loop, schematic, whole top |
| model_agreement | <= 20 % | 4.85 | 7.79 | 2.27 | 9.02 | loop, schematic and model, whole top against the model, step late at tt and ff, early at ss and ss_cold |
| lock_walk (project) | <= 10 ps | 1.44 | 2.25 | 2.59 | 2.94 | loop, schematic, whole top |
| logic_bench | 0 | 0 |  |  |  | logic, RTL, around the model with the stated band table |
| logic_cases | >= 8 | 23 |  |  |  | logic, RTL, around the model with the stated band table |
| logic_reset | 0 | 0 |  |  |  | logic, RTL, Icarus |
| logic_reset_width | >= 16 | 29 |  |  |  | logic, RTL, Icarus |
| logic_reset_state (project) | 0 | 0 |  |  |  | logic, RTL, Icarus |
| logic_reset_state_width (project) | >= 500 | 792 |  |  |  | logic, RTL, Icarus |
| flow_violations | 0 | 0 |  |  |  | flow, extracted layout of the logic |
| flow_setup | >= 0 ns | 0.493 |  |  |  | flow, extracted layout of the logic |
| flow_hold | >= 0 ns | 0.0166 |  |  |  | flow, extracted layout of the logic |
| bringup | 0 | 0 |  |  |  | bringup, model, stated band table |
| bringup_steps | >= 13 | 23 |  |  |  | bringup, model, stated band table |
| bringup_refusal | >= 1 | 3 |  |  |  | bringup, model, stated band table |
<!-- end of the results table -->

The bandwidth and phase margin are printed for every ratio after a walk up and down the range, with
the band and code that the logic holds at each. The divider bench tries 13.2 GHz and 0.5 GHz only,
so its figures are bounds. A separate search (`make -j3 divider-fmax`, schematic, commit 9e74c6f)
finds that K = 13 divides right up to 25.8, 17.9 and 33.0 GHz at tt, ss and ff, 2.35 to 2.81 times
the oscillator's reach.

## Plots

![tuning curves](plots/tuning.png)

Every band at seven control levels at tt, ss, ff and ss_cold (`make tuning`, schematic, commit
2b15842). The grey band is 3.0 to 6.0 GHz, each curve is solid inside the control window, and the
red lines are ring_reach's 12 GHz and ring_floor's 1.0 GHz. Each step arrives from the one below;
at ss_cold the floor sits at the low tap, and band 0 reads 1.18 GHz there against the osc bench's
1.28 GHz from a start at the tap.

![lock transient](plots/lock.png)

Lock at 4.5 GHz from preset tap 2 with the reference 200 ps behind the first feedback edge (loop
bench at tt, settling run, CI run on commit 19b6314; PFD, pump, biases, filter, preset and window
on transistors, oscillator and divider as the model fitted at tt).

![step response](plots/step.png)

Response to a 100 ps late reference step, whole top on transistors against the fitted model (loop
bench at tt, CI run on commit 19b6314).

![phase noise by source at 6.0 GHz, tt (estimate)](plots/phase_noise.png)

Phase noise at 6.0 GHz by source at tt (model bench, noise budget, CI run on commit 19b6314). It is
an estimate, split by source in `doc/noise_budget.md`.

The prescaler's wire loads are doubled in every bench, as a drawn block's extraction would load it.
`doc/prescaler-wire-load.md` compares both factors. Doubling lowers the divider's highest working
frequency by 25 to 30% at every corner, and every loop row stays met with both factors.

## Power

Power at 6.0 GHz at tt, from the model bench's block runs on the schematic (commit 63ab3ea,
`signoff sim signoff/zaptile.toml model --corner tt`, run folder `build/runs/model-tt-2`) and the
flow bench's figure for the logic (CI run on commit 16c2657; 1490 uW before the band table lost
its reset). The logic's figure is OpenSTA's estimate from propagated activity, which does not
follow the logic in lock (`doc/flow.md`); it was not estimated from the logic's simulated
activity. The oscillator chain ran at 5.992 GHz in band 12 with vtune at
0.4030 V and clk_out loaded with 10 fF, and the pump at code 59 in lock.

| block | power (uW) |
|---|---|
| logic (flow bench: routed and extracted, typical corner, in lock) | 2480 |
| oscillator chain: regulator with the ring on vreg, level shifter, output buffer | 907.3 |
| charge pump | 234.8 |
| prescaler | 15.4 |
| pump bias | 9.8 |
| counters | 6.8 |
| phase detector | 4.6 |
| constant-gm bias | 3.7 |
| preset, off | 2.5 |
| window | 2.0 |
| total | 3667 |

The logic's figure is the flow bench's (CI run on commit 6925d1e), with ref_clk and fb at 250 MHz
and every data input toggling once in ten ref_clk cycles; its clock tree draws 696 uW and the
leakage of its super-low-threshold cells 149 uW. The oscillator chain is the largest share of the
analog blocks, because it is sized for jitter rather than power. Its ring is four times the width
that speed needs and draws about 270 uA from vreg at 6.0 GHz, and the regulator's follower runs
at 640 uA, which holds the regulator's noise at vreg to 2.55 nV/rtHz at 1 MHz at tt. The power of
the reference driver is left out.

The logic takes 1,688 um2 of cells (12,902 cells, 1,850 of them flip-flops) in the flow bench's
routed layout at 57% utilisation (`doc/flow.md`).

## Loop filter

R1 and C1 form the zero, C2 is the shunt capacitor on vctrl, and R2 with C3 is the pole before the
regulator. vc1 is brought out for the preset and the window comparators. The values below are those
of `spice/loop_filter.sp` at each corner's spread, as the model bench read them back from the
filter's AC response (commit 63ab3ea, model bench at each corner).

| element | tt | ss | ff |
|---|---|---|---|
| R1 | 1000 Ohm | 1200 Ohm | 800 Ohm |
| C1 | 90 pF | 99 pF | 81 pF |
| C2 | 1.8 pF | 1.98 pF | 1.62 pF |
| R2 | 400 Ohm | 480 Ohm | 320 Ohm |
| C3 | 1.0 pF | 1.1 pF | 0.9 pF |
| total capacitance | 92.8 pF | 102.1 pF | 83.5 pF |
| zero, 1 / (2 pi R1 C1) | 1.77 MHz | 1.34 MHz | 2.46 MHz |
| pole, 1 / (2 pi R2 C3) | 398 MHz | 302 MHz | 553 MHz |

The filter's drawn capacitance is 92.8 pF. At an assumed density of 15 fF/um2 it takes about
6,190 um2. The other capacitors of the IP (pump, pump bias, regulator and window) add 2.1 pF, or
about 140 um2 more, 0.3 pF of it the filter and start-up bypass of the regulator's tail bias. Every
resistor and capacitor is an ideal element with the corner's spread, because the kit has no passive
corners, and the density is assumed rather than taken from the kit. The tail bias filter's
resistor is 40 MOhm, which a drawn block would make as a long high-resistance or pseudo-resistor
device rather than a plain resistor.

Loop parameters at 6.0 GHz (K = 24) in the state that the noise budget takes, from the same run
(model bench, fits on transistors, linear model):

| parameter | tt | ss | ff |
|---|---|---|---|
| pump unit current Iu | 0.980 uA | 0.782 uA | 1.284 uA |
| pump code | 63 | 93 | 51 |
| ring gain at the lock point | 21.7 GHz/V | 15.3 GHz/V | 25.0 GHz/V |
| crossover | 8.68 MHz | 8.53 MHz | 8.71 MHz |
| phase margin | 62.5 deg | 62.4 deg | 61.0 deg |
| PFD reset pulse at lock | 70.7 ps | 96.8 ps | 52.8 ps |

## Integration

Supply. One vdd at 0.70 V +-5% feeds every block and the logic, and the ring runs from vreg, which
the regulator makes from it. Every bench drives vdd from an ideal source, so supply noise, IR drop
and the regulator's rejection of vdd ripple were not simulated.

Reference. ref_clk must run at 250 MHz with a duty cycle near 50%. Its rising edge feeds the PFD,
and its falling edge cuts the count windows and changes P and S, 2 ns from any fb edge in lock. The
benches drive it from a kit inverter (INVx1_ASAP7_75t_R) fed through 1 kOhm and 1 fF. The jitter
estimate takes the reference as ideal. ref_clk must be running while rst_n is released, because the
release passes two ref_clk flops.

clk_out. The output buffer is sized for 10 fF at 12 GHz, and every bench and the power figure load
clk_out with 10 fF (scaled by the corner's capacitor spread). A larger load was not simulated.

Pins to tie. With the port unused, tie sle high (its idle level) and sclk and sdata low. The loop
then starts at K = 12 (3.0 GHz) after every reset and tracks drift with auto 1. test_out and busy
may be left open. rst_n must be driven.

Port. Frames must meet the timing of the port table above. A frame of any length other than 16
bits is refused, and a reset in the middle of a frame drops the bits shifted so far.

Firmware. A tile's firmware brings Zaptile up as the bring-up code in `sw/` does
(`doc/bringup.md`):

1. Hold rst_n low for 200 ns with ref_clk running, with sle high.
2. Write CTRL with pd 0, auto 1 and test_sel 3 (test_out follows lock), and wait for lock, for up
   to 120 us.
3. For each change of frequency, write DIV with the P and S of the new ratio (frequency / 250 MHz =
   4P + S), wait 200 ns, then poll lock until it has stayed high for 1 us, for up to 100 us.
4. Then read fail. fail low means the loop holds the requested ratio. fail high means that no band
   reaches it and the loop has relocked at the last good ratio.
5. After any frame, refused high means the frame was refused and nothing changed. The next
   accepted frame clears it.
6. To power down, write CTRL with pd 1. To power up again, write CTRL with pd 0 and wait for lock
   as in step 2. The loop calibrates at the ratio held in DIV.

The status pins are logic levels on vdd. The bring-up program treats a level between 0.3 and 0.7
vdd as an error and stops.

## Estimates and limits of this data

- The jitter is an estimate, not a measurement of a noisy run, because ngspice has no periodic
  noise analysis and its devices are silent in transient. It is built from `.noise` of the pump,
  filter resistors and regulator on transistors and from the ring's impulse sensitivity (84 charge
  kicks), shaped by the linear loop model. The reference is ideal, the divider and PFD are a
  stated floor of -150 dBc/Hz, and the level shifter and output buffer are not included
  (`doc/noise_budget.md`).
- Every figure is pre-layout. Wire loads are an estimate of 0.15 fF a local net (doubled on the
  prescaler), resistors and capacitors are ideal, and no block has been drawn or extracted. The
  filter's area above rests on an assumed capacitor density.
- The logic's power comes from the flow bench's activity assumption (ref_clk and fb at 250 MHz,
  every data input toggling once in ten ref_clk cycles), not from a simulation of the logic's
  sequences.
- Mismatch is a stated threshold offset over fixed seeds (six for the static phase error).
- Model figures rest on block runs on transistors at the same corner, and the model's agreement
  with the transistors is judged by the `model_agreement` row on one phase step a corner.

The following are open and listed in `signoff/pending`:

- pump_powerup_mismatch is not met: up against down 10 ns after pd_n rises is 18.7%, 18.8% and
  10.9% at tt, ss and ff against 5%.
- The full-range hop with a band search takes 25.9 to 36.6 us against the 2 us stretch row.
- The logic is 10,205 cells after synthesis against about 4,000 in the plan, and the flow bench
  takes 2,801 CPU s against the 600 s that it shares with the bring-up bench.
- At ss and -40 C the whole top on transistors finds no operating point. At ff with R +20% and C +10% the loop bench
  misses lock_walk and model_agreement. `doc/crossings.md` gives every run at the crossings.
- The divider's low bound is checked at K = 13 only.
