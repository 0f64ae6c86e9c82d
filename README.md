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
  logic (rtl/): fb Gray counter, lock detector, band search and table, trim, sequencer; drives band,
  pump code, P, S, ld, preset, window segment and pd_n, and reads ref_clk, fb, lo_n and hi
```

The control logic (`rtl/`, described in `doc/logic.md`) calibrates the loop by itself. After reset
it searches the bands with the divider at K = 12, counts the taps of the chosen band and its
neighbours, and sets the pump code from the slope of ln(count) at the target, so that the loop
bandwidth stays within about 7 to 10 MHz whatever the band, ratio and corner. A hop changes P and S on the
falling edge of ref_clk, raises `ld` and loads the new target's code with the loop closed. In lock
the window's two comparators on vc1 track the tap segment that vc1 sits in; at each crossing the
logic loads that segment's code, and at the window's ends it steps the band with the loop closed.

## Results

Figures of one `.ci/run` in a fresh clone with an empty HOME (`signoff run signoff/zaptile.toml`,
commit 19b6314), which ended SIGNOFF OPEN. No block is laid out. "Schematic" figures come from
transistors with ideal R and C and estimated wire loads (the prescaler's doubled); "model" figures
come from the behavioural loop with the logic's own RTL through d_cosim and the band table, Iu,
reset pulse, regulator pole and filter that the model bench fits on transistors at the same corner;
jitter is an estimate. `lock_typical` and `lock_corners` come from the loop bench's settling run
(PFD, pump, biases, filter, preset and window on transistors, oscillator and divider as the model
fitted at the corner), the other loop rows from one whole-top run of twelve reference cycles on
transistors started in lock. Every unmet row and every part not built yet is listed with its
reason in `signoff/pending`; the runs outside the sign-off corners are in `doc/crossings.md`.

| row | limit | tt | ss | ff | bench, view |
|---|---|---|---|---|---|
| range_low | <= 3.0 GHz | 1.98 | 1.84 | 2.29 | osc, schematic |
| range_high | >= 6.0 GHz | 8.99 | 7.09 | 10.87 | osc, schematic |
| band_overlap | >= 3 % | 126 | 91.1 | 139 | osc, schematic |
| ring_reach | <= 12 GHz | 9.61 | 7.38 | 11.63 | osc, schematic |
| ring_floor | >= 1.0 GHz | 1.44 | 1.24 | 1.77 | osc, schematic |
| osc_duty (project) | 45 to 55 % | 52.0 | 53.3 | 52.5 | osc, schematic |
| osc_vreg_offset (project) | <= 10 mV | 2.53 | 4.15 | 2.15 | osc, schematic |
| osc_vreg_ringing (project) | <= 2 mV | 0.121 | 0.156 | 0.051 | osc, schematic |
| osc_vreg_ringing_ff (project) | <= 2 mV | | | 0.051 | osc, schematic |
| osc_floor_cold (project) | >= 1.0 GHz, >= 4 edges | | 1.22, 6 (at -40 C) | | osc, schematic |
| divider_speed, divider_margin | >= 12, 13.2 GHz | >= 13.2 | >= 13.2 | >= 13.2 | divider, schematic |
| divider_low | <= 1.0 GHz | <= 0.5 | <= 0.5 | <= 0.5 | divider, schematic |
| divider_reload (project) | 0 torn counts in 12 changes | 0 | 0 | 0 | divider, schematic |
| static_phase_error | <= 40 ps | 4.83 | 11.4 | 3.89 | pfdcp, schematic |
| pump_mismatch (project) | <= 5 % | 0.28 | 1.09 | 0.12 | pfdcp, schematic |
| pump_step_mismatch (project) | <= 5 % | 0.09 | 0.39 | 0.09 | pfdcp, schematic |
| pump_powerup_mismatch (project) | <= 5 % | 18.7 (unmet) | 18.8 (unmet) | 10.9 (unmet) | pfdcp, schematic |
| reset_pulse_min, reset_pulse_max (project) | 50 to 100 ps | 66.0 to 69.6 | 91.1 to 96.8 | 51.0 to 53.6 | pfdcp, schematic |
| static_phase_error_mismatch | <= 40 ps | 3.15 | 4.38 | 2.62 | pfdcp_mismatch, schematic (6 seeds) |
| preset_settle (project) | <= 100 ns | | 49.5 | | preset, schematic |
| bandwidth | 6 to 14 MHz | 8.53 to 8.73 | 8.47 to 8.60 | 6.66 to 8.90 | model |
| phase_margin | >= 50 deg | 61.0 | 60.5 | 58.7 | model |
| phase_margin_slow (project) | >= 50 deg | | 60.5 | | model |
| relock | <= 400 ns | 290 | 345 | 233 | model |
| cold_start, cold_start_cases | 0 failures, 13 cases | 0 of 13 | 0 of 13 | 0 of 13 | model |
| drift, drift_cases | 0 failures, 2 cases | 0 of 2 | 0 of 2 | 0 of 2 | model |
| jitter (estimate) | <= 5 ps | 4.26 | 4.48 | 3.93 | model, noise budget |
| jitter_stretch (estimate) | <= 4 ps | 4.26 (unmet) | 4.48 (unmet) | 3.93 | model, noise budget |
| hop (stretch) | <= 2 us | 35.3 (unmet) | 24.5 (unmet) | 35.4 (unmet) | model |
| power | <= 13 mW | 0.58 | | | model, from block runs on the schematic |
| lock_typical | <= 40 ps | 7.70 | | | loop, settling run (schematic and fitted model) |
| lock_corners | <= 40 ps | 7.70 | 9.43 | -2.82 | loop, settling run (schematic and fitted model) |
| lock_count | 0 | 0 | 0 | 0 | loop, whole top (schematic) |
| lock_correction | 1 | 1 | 1 | 1 | loop, whole top (schematic) |
| lock_walk (project) | <= 10 ps | 4.61 | 3.03 | 4.15 | loop, whole top (schematic) |
| ref_spur | <= -33 dBc | -61.9 | -67.9 | -64.1 | loop, whole top (schematic) |
| model_agreement | <= 20 % | 6.15 (step late) | 6.65 (step early) | 11.3 (step late) | loop, whole top (schematic) and model |
| logic_bench, logic_cases | 0 failures, >= 8 cases | 0 of 17 | | | logic, model with the stated band table |
| logic_reset, logic_reset_width | 0 unknown, >= 16 outputs | 0 of 27 | | | logic, Icarus |
| logic_reset_state, logic_reset_state_width (project) | 0 unknown, >= 500 flops | 0 of 521 | | | logic, Icarus |

Bandwidth and phase margin are printed for every ratio 12 to 24 after a walk up and down the range,
with the band and code that the logic holds at each. The narrowest bandwidth, 6.66 MHz at ff, is
the walk's state at K = 21 in band 0 near the window's top (vtune 0.487 V), where that band's gain
falls to 11.9 GHz/V and the segment's pump code does not make up for it; every other state lies
between 8.4 and 8.9 MHz. Power leaves out the logic, whose power waits for the flow, and the
reference driver; the oscillator chain draws 300 uW (its regulator's follower runs at 160 uA for
noise) and the charge pump 235 uW of the 0.58 mW at tt. The jitter is split by source in
`doc/noise_budget.md`: the ring gives 3.7, 4.0 and 3.4 ps at tt, ss and ff and the regulator 1.3
to 1.5 ps. The ring's share rests on 84 kicks (28 a node), the count that `make isf-kicks` shows to
be enough: doubling it to 168 moved the share by 1.1% at tt and 0.3% at ss, while 21 kicks read it
up to 12% low and moved by up to 14% with where the kicks landed. A band law 3% off still moves the
ring's share by up to 5%.

The loop bench's reference step is late at tt and ff and early at ss, so that one CI run compares
the model with the transistors on both sides of the pump; `model_agreement` is the RMS difference
of the correction (each edge error less the step) over the five edges from the step, as a share
of the transistors' correction. The other sign at each corner comes from `make -j3 loop-signs`
(below). `lock_walk` is the largest departure of edges 4 to 7 of the whole-top run from the
settling run's static error.

![tuning curves](doc/plots/tuning.png)

![lock transient](doc/plots/lock.png)

![phase noise by source at 6.0 GHz, tt (estimate)](doc/plots/phase_noise.png)

The tuning curves come from `make tuning` (every band at seven control levels at tt, schematic);
the lock transient, the step response (`doc/plots/step.png`, both from the loop bench at tt) and
the phase noise (the model bench at tt, an estimate) come from the CI run named above.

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
  - `make tuning`: every band at seven control levels at tt and the tuning plot (554 CPU s on
    commit c217125).
  - `make -k osc-grid`: the osc bench at -40 and 125 C and 0.665 and 0.735 V at each process (12
    runs of 108 to 127 CPU s, every row met on commit 5ee3e5a), and `make osc-mismatch`, the reach at
    ff and the floor at ss and -40 C over ten seeds of threshold offsets on the regulator (worst
    11.67 and 1.14 GHz), both in `doc/crossings.md`.
  - `make -j8 -k crossings`: every bench once at each crossing outside the sign-off corners (ss at
    -40 C, ff at 125 C and 0.665 V, and the passives against the transistors at ss and ff), a run a
    target; the results are in `doc/crossings.md`.
  - `make -j3 divider-fmax`: the highest frequency at which K = 13 divides right, from 13.2 GHz up
    to a failing point, to 0.1 GHz (`WLOAD=1` for the bare prescaler; 86 to 110 CPU s a corner). K =
    13 divides right up to 25.8, 17.9 and 33.0 GHz at tt, ss and ff on commit 9e74c6f, 2.35 to 2.81
    times the oscillator's reach (`doc/prescaler-wire-load.md`). `make divider-search` runs the
    older whole search at tt (12 to 20 GHz and 0.5 to 1.0 GHz; its 847 CPU s run, where every ratio
    counted from 0.5 to 20 GHz, was made before the prescaler's wire loads were doubled).
  - `make isf-kicks`: the ring's share of the jitter from 21, 42, 84 and 168 kicks at one model
    bench fit at tt and at ss (989 CPU s beside two model bench runs, `doc/noise_budget.md`).
  - `make window-thresholds`: the window's thresholds for every segment at tt (every centre within
    3 mV of its nominal, 3.0 to 4.5 mV of hysteresis); `make phase-noise`, the model bench at tt and
    its phase-noise plot.
  - `make -j3 loop-signs`: the loop bench at every corner with the reference step of the sign that
    CI does not run there (early at tt and ff, late at ss). Its run on commit 19b6314 (schematic
    and fitted model, 20 minutes of wall time, 967, 1081 and 874 CPU s) scored `model_agreement` at
    10.6% (early), 4.60% (late) and 12.2% (early) at tt, ss and ff, with `correction_ok` 1 at each
    corner; with CI's run, every sign at every corner scores 12.2% or less.

- `tests/faults/` holds the four planted bugs that `signoff run` applies, and two more that were
  applied once to a copy of commit e5377a1, not in CI: `seq_no_band_step.patch` (the logic bench
  fails both drift cases, 2 of 17) and `fbcount_no_reset.patch` (the reset test finds 104 of 521
  flops unknown, and all 17 cases fail);
  `doc/design_review.rst` records both runs (V5, V6).

ngspice with OSDI, OpenVAF, Icarus Verilog, Verilator, Yosys and `signoff` are taken from the
machine; the Python packages are installed by `make` and `make check` themselves.

## Benches and run times

Every bench is a command bench: a Python script that writes ngspice decks around the corner's
models and the blocks' netlists that `signoff` hands it, runs them and prints its figures. The
whole transistor loop costs about 14 to 16 CPU seconds per simulated nanosecond at its 3 ps step,
so the `loop` bench takes the specification's two-run form: a settling run with the phase
detector, pump, biases, filter, preset and window on transistors and the oscillator and divider
as the Verilog-A model fitted at that corner, then one run of the whole top on transistors, started from its operating
point with the oscillator chain and divider held at a snapshot of a 10.5 ns pre-run, for twelve
reference cycles: three that take up the first edge's error, four in lock, and five edges from a
100 ps reference step, late at tt and ff and early at ss, so that each CI run compares both sides
of the pump. The model runs of the loop bench take Iu at the loop's code, the reset pulse (the
time both switches of the code's largest pump leg conduct, as the pfdcp bench reads it) and the
filter from the blocks on transistors at the same corner. The settling run starts from vc1 on its
tap with a guess of the PFD's reset state; where ngspice finds no operating point from it, it
tries the PFD held reset with 1 TOhm shunts and then the guess with 10 GOhm shunts (ff, in the run
below).

CPU seconds of each bench (the count that each bench prints, ngspice's own), from the CI run named
above: `.ci/run` in a fresh clone with an empty HOME, `signoff run -j 8` on this machine's 8
cores, 26 minutes 50 s of wall time, and 100.4 CPU minutes (98.8 user, 1.6 system) for the whole
`.ci/run` as `time` reports it, against the budget of 180 in architecture.md.

| bench | what it runs | tt | ss | ff | budget a corner |
|---|---|---|---|---|---|
| loop | fit, blocks, model, settling run, pre-run, whole top of twelve cycles, model step | 952 | 1030 | 845 | 1500 |
| model | bands the cases reach, pump, pole, drift bands, power chain (tt), behavioural cases with the logic in Verilator, noise budget with 84 kicks | 481 | 402 | 436 | 550 |
| osc | every band at both window ends and the control's extremes, each step a set number of its band's periods, band 0's and band 15's ringing steps, and at ss the cold run (band 15 at the window's low end, band 0 at the floor) | 116 | 122 | 125 | 200 |
| divider | every ratio at 13.2 GHz with twelve P and S changes, K = 13 at 0.5 GHz, prescaler wire loads doubled | 97 | 90 | 102 | 200 |
| pfdcp | static phase error at codes 12, 41, 127 over the window, currents, switch overlap, amplifier saturation margins, code step, power-up | 88 | 86 | 83 | 200 |
| pfdcp_mismatch | the same at code 12 over six threshold-offset seeds | 75 | 71 | 87 | 200 |
| preset | vc1 from both window ends | | 18 | | 200 |
| logic | seventeen cases around the behavioural loop, reset test (once) | 134 | | | 300 |

| part of the run | CPU s |
|---|---|
| the benches above | 5440 |
| fault reruns: `filter_c2_decimal` (model bench at ss, caught by `phase_margin_slow` at 32.7 deg), `regulator_no_miller` (osc bench at ff, caught by `osc_vreg_ringing_ff` at 31.8 mV), `fbcount_gray_top_bit` (`make fbcount-check`), `prescaler_wire_load` (netlist check, no wire load on xpsc.xf2.y and xpsc.xf3.y) | 417 + 129 + under 1 + under 1 |
| pytest (366 tests, 25 s wall), the oscillator model's build, the loop's two failed starts at ff and the rest (the `time` figure less the counts above) | about 40 |
| whole `.ci/run` by `time` | 6025 (100.4 minutes) |

Each bench sizes its pool of ngspice processes by the cores it may run on, and `make check` gives
`signoff run` the same count, so a 2-core machine runs two benches at a time, each with a pool of
at most two ngspice processes; at about 100 CPU minutes it should take about 55 minutes there (an
estimate: no 2-core run was made). The loop bench is mostly one ngspice
process at a time (its settling run and its whole top), so on 8 cores the three corners' loop
runs set the wall time. The same decks took more CPU when run beside other simulations: the loop
bench at ss took 1565 CPU s (settling run 898, whole top 508; `signoff sim` on commit 0eacad0,
schematic and fitted model) run with two model benches beside it, against 1004 in the CI run on
commit e7ac0c2. `doc/attempts/ci_cpu.md` compares the CI runs on commits 54481f9 and e7ac0c2 bench
by bench. Against the run on e7ac0c2 this one spends 14.5 CPU minutes more: the model bench's 84
kicks (371 s over the three corners and 138 s more in the filter fault's rerun), the osc bench's
steps of a set number of periods (128 s, and 53 s in its fault's rerun) and the loop bench (181 s),
less 43 s in the divider.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits, and the top netlist `zaptile.sp` |
| `rtl/` | the control logic, synthesisable SystemVerilog, one module a file |
| `tb/` | the logic's testbenches in Icarus and the request sequencer of the logic bench |
| `benches/` | the command benches (Python driving ngspice), their measurement code and plots |
| `model/` | the behavioural loop (Verilog-A oscillators, behavioural blocks, deck writer), the fit, the linear model and the noise budget |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code (`cases/` holds their inputs, `faults/` the planted bugs) |
| `doc/` | design review table, design failures, logic, noise budget and crossings notes, the attempts at unmet figures (`attempts/`), plots |
