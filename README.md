# Zaptile

Zaptile is the per-tile clock generator of a many-core accelerator: an integer-N,
supply-regulated ring PLL on the ASAP7 predictive FinFET kit. From a 250 MHz reference it makes
3.0 to 6.0 GHz in 250 MHz steps (K = 4P + S from 12 to 24) at 0.70 V +-5% and -40 to 125 C. The
ring runs on a rail that a regulator sets from the loop's control voltage, and sixteen
switched-width bands keep that control inside a 0.32 vdd window at every corner. The divider is a
pulse-swallow divider whose dynamic 4/5 prescaler merges the mode gate into a NOR flip-flop, so the
precharged node discharges through two NMOS devices in parallel rather than in series.

This is a pre-layout design. Resistors and capacitors are ideal with +-20% and +-10% spread over
the corners, every local net carries a 0.15 fF wire load, and mismatch is a stated threshold
offset. Every bench sees the prescaler with its own wire loads doubled (`wload=2`, the default of
its subcircuit in `spice/prescaler.sp`), as a drawn block's extraction would load it; the study of
both factors is in `doc/prescaler-wire-load.md`, and `DIVIDER_WLOAD=1` gives the bare schematic in
the divider bench.

```
            +-----+ up/dn  +-------------+ vctrl       R2   vtune +-----------+ vreg +--------------+
 ref_clk -->| PFD |------->| charge pump |----+-------/\/\--+---->| regulator |----->| 3-stage ring |
      fb -->|     |        | 7-bit code  |    |              =C3   | OTA, PMOS |      | 16 bands     |
            +-----+        +-------------+    R1  =C2              +-----------+      +------+-------+
               ^                 ^ iu         |                        ^ nbias              | vreg swing
               |           +-----------+     vc1 =C1 <-- preset       |                    v
               |           | pump_bias |      |  (taps 0.42..0.74 vdd) cgm_bias    +----------------+
               |           +-----------+      +--> window (lo_n, hi)              | level shifter, |--> clk_out
        +------+---------+  mc  +--------------------+          ck6               | output buffer  |
        | P, S counters  |<---->| 4/5 prescaler,     |<---------------------------+----------------+
        | K = 4P + S     |      | NOR flip-flops     |
        +----------------+      +--------------------+
  logic (rtl/): serial port and registers, fb Gray counter, lock detector, band search and table,
  trim, sequencer, test mux; drives band, pump code, P, S, ld, preset, window segment and pd_n,
  reads ref_clk, fb, lo_n and hi, and has the pins rst_n, sclk, sdata, sle, lock, fail, refused
  and test_out
```

The control logic (`rtl/`, described in `doc/logic.md`) calibrates the loop by itself. After reset
it searches the bands with the divider at K = 12, counts the taps of the chosen band and its
neighbours, and sets the pump code from the slope of ln(count) at the target, so that the loop
bandwidth stays within about 7 to 10 MHz whatever the band, ratio and corner. A hop changes P and S on the
falling edge of ref_clk, raises `ld` and loads the new target's code with the loop closed. In lock
the window's two comparators on vc1 track the tap segment that vc1 sits in; at each crossing the
logic loads that segment's code, and at the window's ends it steps the band with the loop closed.

The loop is set through a three-wire serial port (sclk, sdata, sle) that runs in the ref_clk
domain. 16-bit frames, MSB first, write four registers (DIV, CTRL, BAND and PUMP), described in
`doc/serial-port.md`. A frame of the wrong length, an unknown address or an illegal ratio is
refused: the registers keep their values and `refused` rises, apart from `fail`. A test
multiplexer brings ref_clk, fb, lock, fail or refused to `test_out`. The bring-up code in `sw/`
(C++, `doc/bringup.md`) is what a tile's firmware runs: it drives frames into the model through
libngspice and reads the status pins back. The IP's reference manual is `doc/datasheet.md`.

## Results

The table below holds the figures of one `.ci/run` in a fresh clone with an empty HOME, which
ended SIGNOFF OPEN (`signoff run signoff/zaptile.toml`, commit 16c2657, four corners: tt, ss, ff and
ss_cold). No block is laid out. "Schematic" figures come from
transistors with ideal R and C and estimated wire loads (the prescaler's doubled); "model" figures
come from the behavioural loop with the logic's own RTL through d_cosim and the band table, Iu,
reset pulse, regulator pole and filter that the model bench fits on transistors at the same corner;
jitter is an estimate. `lock_typical` and `lock_corners` come from the loop bench's settling run
(PFD, pump, biases, filter, preset and window on transistors, oscillator and divider as the model
fitted at the corner), the other loop rows from one whole-top run of twelve reference cycles on
transistors started in lock. Every unmet row and every part not built yet is listed with its
reason in `signoff/pending`; the runs outside the sign-off corners are in `doc/crossings.md`. 52 of 53 items of the specification passed (pump_powerup_mismatch open on its three recorded attempts), the faults 4 of 4, and every row was measured at each of its corners, ss_cold included.
Only SIGNOFF PASS is signed off.

The release check, `signoff run signoff/zaptile.toml --release`, was last run on commit d45e16b,
with three corners, and ended SIGNOFF OPEN (pump_powerup_mismatch open on its three recorded
attempts in `doc/attempts/pump_powerup_mismatch/`); it was not run on the four-corner design.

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

Bandwidth and phase margin are printed for every ratio 12 to 24 after a walk up and down the range,
with the band and code that the logic holds at each. The walk's top state in its lowest band holds
pump code 127, the end of the pump's range, at tt (band 0, K = 18) and at ss (band 2, K = 16),
where the ring's gain per volt is lowest; the bandwidth there is still 8.5 to 8.7 MHz
(`doc/failures.md`). Power at tt is 3.67 mW: the blocks on the schematic and the logic's 2.48 mW, a
stated figure from the flow bench (routed and extracted, typical corner, in lock, super-low
threshold cells; 1.49 mW before the band table lost its reset). Both rest on OpenSTA's propagated
activity, which does not follow the logic in lock (`doc/flow.md`). The ring runs at four times its former widths for noise and its regulator's
follower at 640 uA. The jitter estimate is 2.14, 2.16, 1.90 and 2.83 ps at tt, ss, ff and ss_cold,
split by source in `doc/noise_budget.md` (ring 1.36 to 1.74 ps, regulator 0.60 to 1.08 ps, R1 0.95
to 1.62 ps). The ring's share rests on 84 kicks (28 a node), each ring node's sensitivity paired
with its noise on that node's own time origin; `make isf-kicks` at ff and ss_cold on the scaled
ring moved the share by 0.7% and 1.1% on doubling the kicks and by 0.5% and 0.9% with where the
kicks landed, and the CI run's separate fit gave the ring within 4% of the study at ff and 0.3% at
ss_cold.

The loop bench's reference step is late at tt and ff and early at ss and ss_cold, so that one CI
run compares the model with the transistors on both sides of the pump; `model_agreement` is the RMS difference
of the correction (each edge error less the step) over the five edges from the step, as a share
of the transistors' correction. The other sign at each corner comes from `make -j4 loop-signs`
(below). `lock_walk` is the largest departure of edges 4 to 7 of the whole-top run from the
settling run's static error.

![tuning curves](doc/plots/tuning.png)

![lock transient](doc/plots/lock.png)

![phase noise by source at 6.0 GHz, tt (estimate)](doc/plots/phase_noise.png)

The tuning curves come from `make tuning` on commit 2b15842 (every band at seven control levels at
tt, ss, ff and ss_cold, schematic). Its steps arrive from the one below, so at ss_cold band 0 reads
1.18 GHz at the low tap where the osc bench, which starts there, reads 1.28 (`doc/failures.md`).
The lock transient, the step response (`doc/plots/step.png`, both from the loop bench at tt, schematic and
fitted model) and the phase noise (the model bench at tt, an estimate) come from the CI run on
commit 6bb25ed.

## Use

`signoff` is a tool the project needs: it runs the benches at the corners of the specification and
judges each figure against the specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, which CI prints.

- `make` runs the closed loop at the typical corner (`signoff sim signoff/zaptile.toml loop
  --corner tt`), prints its rows and plots the lock transient and the step response to
  `doc/plots/lock.png` and `doc/plots/step.png`, whatever the rows say. It fails only when the
  bench does not finish (a simulation error or a missing waveform). It takes about 15 CPU
  minutes (952 s at tt in the CI run named above), mostly one ngspice process at a time. Like `make check`, it first installs the Python packages of
  `requirements.txt` (numpy, scipy, matplotlib and pytest) that the benches and tests import.
- `make check` is what CI runs (`.ci/run` installs what it needs and calls it): the tests of the
  project's own measurement code, the logic's lint and testbenches, then `signoff run
  signoff/zaptile.toml` whole, then the pending list.
- `make rtl-lint` reads the logic in Verilator's lint and synthesises it in Yosys with
  `read_slang`; `make logic-bench` runs the logic bench alone; `make fbcount-check` runs the fb
  counter against the fb edges across both wraps of its top bit (a few CPU seconds, the check that
  the planted logic fault aims at).
- Longer sweeps are make targets whose results are recorded, all on the schematic:
  - `make -j4 tuning`: every band at seven control levels at tt, ss, ff and ss_cold and the tuning
    plot (855, 702, 1110 and 836 CPU s, 9.6 minutes of wall time on 8 cores, commit 2b15842).
  - `make -k osc-grid`: the osc bench at -40 and 125 C and 0.665 and 0.735 V at each process (12
    runs of 108 to 127 CPU s, every row met on commit 5ee3e5a), and `make osc-mismatch`, the reach at
    ff and the floor at ss and -40 C over ten seeds of threshold offsets on the regulator (worst
    11.67 and 1.14 GHz), both in `doc/crossings.md`.
  - `make -j8 -k crossings`: every bench once at each crossing outside the sign-off corners (ff at
    125 C and 0.665 V, and the passives against the transistors at ss and ff), a run a target; the
    results are in `doc/crossings.md`. Slow and cold is the ss_cold corner of CI.
  - `make -j3 divider-fmax`: the highest frequency at which K = 13 divides right, from 13.2 GHz up
    to a failing point, to 0.1 GHz (`WLOAD=1` for the bare prescaler; 86 to 110 CPU s a corner). K =
    13 divides right up to 25.8, 17.9 and 33.0 GHz at tt, ss and ff on commit 9e74c6f, 2.35 to 2.81
    times the oscillator's reach (`doc/prescaler-wire-load.md`). `make divider-search` runs the
    older whole search at tt (12 to 20 GHz and 0.5 to 1.0 GHz; its 847 CPU s run, where every ratio
    counted from 0.5 to 20 GHz, was made before the prescaler's wire loads were doubled).
  - `make isf-kicks`: the ring's share of the jitter from 21, 42, 84 and 168 kicks at one model
    bench fit at each corner (`ISF_CORNERS`, `KICK_COUNTS` and `KICK_OFFSETS` narrow it). Its run at
    ff and ss_cold with 42, 84 and 168 kicks at two kick phases took 2,509 CPU s beside two model
    bench runs (`doc/noise_budget.md`).
  - `make window-thresholds`: the window's thresholds for every segment at tt (every centre within
    3 mV of its nominal, 3.0 to 4.5 mV of hysteresis); `make phase-noise`, the model bench at tt and
    its phase-noise plot.
  - `make -j4 loop-signs`: the loop bench at every corner with the reference step of the sign that
    CI does not run there (early at tt and ff, late at ss and ss_cold). Its run on commit 19b6314 (schematic
    and fitted model, 20 minutes of wall time, 967, 1081 and 874 CPU s) scored `model_agreement` at
    10.6% (early), 4.60% (late) and 12.2% (early) at tt, ss and ff, with `correction_ok` 1 at each
    corner; with CI's run, every sign at every corner scores 12.2% or less.

- `make flow` runs the flow bench alone: the logic through the kit's stock OpenROAD flow for
  asap7, timed routed at the slow and fast corners (`doc/flow.md`). `make sw` builds the bring-up
  program and `make bringup` runs its bench against the model (`doc/bringup.md`).
- `python3 doc/rows.py --run build/signoff/zaptile/spec/values.csv --commit HASH` rewrites the
  results table here and in `doc/datasheet.md` from a sign-off run; a row is marked unmet where
  `signoff/pending` holds it open.
- `tests/faults/` holds the four planted bugs that `signoff run` applies, and two more that are
  applied by hand to a copy, not in CI: `seq_no_band_step.patch` (the logic bench fails both drift
  cases; last run on the logic of commit a6b13d3, rebased for its band step) and
  `fbcount_no_reset.patch` (the reset test finds 104 flops unknown, of 732 on commit 600ee87);
  `doc/design_review.rst` records the first runs (V5, V6).

ngspice with OSDI and its shared library, OpenVAF, Icarus Verilog, Verilator, Yosys, OpenROAD with
OpenROAD-flow-scripts (`$FLOW_HOME`), g++ and `signoff` are taken from the machine; the Python
packages are installed by `make` and `make check` themselves.

## Benches and run times

Every bench is a command bench: a Python script that writes ngspice decks around the corner's
models and the blocks' netlists that `signoff` hands it, runs them and prints its figures. The
whole transistor loop costs about 14 to 16 CPU seconds per simulated nanosecond at its 3 ps step,
so the `loop` bench takes the specification's two-run form: a settling run with the phase
detector, pump, biases, filter, preset and window on transistors and the oscillator and divider
as the Verilog-A model fitted at that corner, then one run of the whole top on transistors, started from
a 10.5 ns pre-run's snapshot of the regulator, oscillator chain and divider, with the blocks at
their own operating point and every node held through the run's operating point, for twelve
reference cycles: three that take up the first edge's error, four in lock, and five edges from a
100 ps reference step, late at tt and ff and early at ss and ss_cold, so that each CI run compares
both sides of the pump. The whole top's lock voltage is moved from the pre-run's frequency by the
slope of the tuning points, and the step comparison's model runs with that slope through the
pre-run's frequency. The model runs of the loop bench take Iu at the loop's code, the reset pulse (the
time both switches of the code's largest pump leg conduct, as the pfdcp bench reads it) and the
filter from the blocks on transistors at the same corner. The settling run lands vc1 on the
fitted lock voltage with the preset off and starts from the blocks' operating point; where
ngspice finds no operating point from it, it tries a guess of the PFD's reset state, the PFD held
reset with 1 TOhm shunts and then the guess with 10 GOhm shunts. The blocks' operating point
takes 100 GOhm and then 10 GOhm shunts where 1 TOhm finds none (ss_cold), and no run keeps them.

CPU seconds of each bench (the count that each bench prints; for pfdcp and pfdcp_mismatch their
ngspice CPU), from the CI run named above: `.ci/run` in a fresh clone with an empty HOME on commit
16c2657, `signoff run -j 8` on this machine's 8 cores, 42 minutes 36 s of wall time, and 188.7 CPU
minutes (184.2 user, 4.5 system) for the whole `.ci/run` as `time` reports it, against the budget
of 180 in architecture.md: over it (`ci_cpu` in `signoff/pending`).

| bench | what it runs | tt | ss | ff | ss_cold | budget a corner |
|---|---|---|---|---|---|---|
| loop | fit, blocks, model, settling run from vc1 landed at the lock voltage, pre-run, whole top of twelve cycles, model step | 935 | 952 | 892 | 894 | 1100 |
| model | bands the cases reach, pump, pole, drift bands, power chain (tt), behavioural cases with the logic in Verilator, noise budget with 84 kicks | 583 | 486 | 560 | 556 | 500 |
| osc | every band at both window ends and the control's extremes, band 0's and band 15's ringing steps, and at ss the cold run | 142 | 151 | 155 | 140 | 150 |
| divider | every ratio at 13.2 GHz with twelve P and S changes, K = 13 at 0.5 GHz, prescaler wire loads doubled | 117 | 106 | 113 | 112 | 130 |
| pfdcp | static phase error at codes 12, 41, 127 over the window, currents, switch overlap, amplifier saturation margins, code step, power-up | 92 | 101 | 99 | 120 | 120 |
| pfdcp_mismatch | the same at code 12 over six threshold-offset seeds | 94 | 92 | 109 | 154 | 100 |
| preset | vc1 from both window ends | | 24 | | | 50 |
| logic | twenty-three cases around the behavioural loop, reset test (once) | 189 | | | | 200 |
| bringup | the bring-up program through libngspice, 299 us of model time (once) | 92 | | | | 1300 with flow |
| flow | the stock OpenROAD flow on two threads, layout and timing sessions (once) | 2268 | | | | 1300 with bringup |

The benches' own counts sum to 10,328 CPU s; the fault reruns (`filter_c2_decimal`, the model bench
at ss, caught by `phase_margin_slow`; `regulator_no_miller`, the osc bench at ff, caught by
`osc_vreg_ringing_ff`; `fbcount_gray_top_bit` and `prescaler_wire_load`, short command checks) took
500 s of wall time, and pytest (485 tests, 48 s wall), the builds and the rest make up the 11,322
CPU s that `time` reports. Against the run on c400f8a (185.0 CPU minutes) the flow bench took 297
CPU s less, because its band table has no reset and its detailed route uses the global route's
pin access (`doc/attempts/ci_cpu.md`), while the loop bench took 599 s more on the same decks (its
whole top 375 against 290 CPU s at tt) and the osc, divider, pfdcp and pfdcp_mismatch benches 12 to 31% less: the
machine's speed and the overlap of the benches move every bench's count by up to about 30% from run to
run. The earlier runs of the four-corner design took 167.8, 185.4, 195.9 and 185.0 CPU minutes
(6bb25ed, cf3f817, f4e1c42, c400f8a). The flow bench is still over its line (`flow_cpu`), because
the logic is 10,241 cells and not about 6,000 (`logic_cells`); the loop and model benches, whose
decks did not change, took more than in the run on c400f8a.

Each bench sizes its pool of ngspice processes by the cores it may run on, and `make check` gives
`signoff run` the same count, so a 2-core machine runs two benches at a time, each with a pool of
at most two ngspice processes, and the flow on its two threads. At about 168 CPU minutes it
should take about 85 to 95 minutes there (an estimate: no 2-core run was made). On 8 cores the
flow bench sets the wall time (detailed route on two threads, about 24 minutes), then the three
corners' loop runs. The same decks take more CPU when run beside other simulations: the loop
bench at ss took 1565 CPU s on commit 0eacad0 with two model benches beside it, against 1004 in the
CI run on commit e7ac0c2, and the flow took 3,480 CPU s on eight threads in the CI run on commit
6cb4821 (which went over the budget at 185.2 CPU minutes, `doc/failures.md`) against 2,770 on two
here. `doc/attempts/ci_cpu.md` compares earlier CI runs bench by bench.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits, and the top netlist `zaptile.sp` |
| `rtl/` | the control logic, synthesisable SystemVerilog, one module a file |
| `flow/` | the logic's OpenROAD flow: design configuration, constraints and its Tcl steps |
| `sw/` | the bring-up code in C++ and its transport into the model through libngspice |
| `tb/` | the logic's testbenches in Icarus and the request sequencer of the logic bench |
| `benches/` | the command benches (Python driving ngspice), their measurement code and plots |
| `model/` | the behavioural loop (Verilog-A oscillators, behavioural blocks, deck writer), the fit, the linear model and the noise budget |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code (`cases/` holds their inputs, `faults/` the planted bugs) |
| `doc/` | the datasheet and the script that writes its results table (`rows.py`), design review table, design failures, logic, serial port, flow, bring-up, noise budget and crossings notes, the attempts at unmet figures (`attempts/`), plots |
