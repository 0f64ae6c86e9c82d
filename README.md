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
commit e7ac0c2), which ended SIGNOFF OPEN. No block is laid out. "Schematic" figures come from
transistors with ideal R and C and estimated wire loads; "model" figures come from the behavioural
loop with the logic's own RTL through d_cosim and the band table, Iu, reset pulse, regulator pole
and filter that the model bench fits on transistors at the same corner; jitter is an estimate.
`lock_typical` and `lock_corners` come from the loop bench's settling run (PFD, pump, biases,
filter, preset and window on transistors, oscillator and divider as the model fitted at the
corner), the other loop rows from one whole-top run of twelve reference cycles on transistors
started in lock. Every unmet row and every part not built yet is listed with its reason in
`signoff/pending`.

| row | limit | tt | ss | ff | bench, view |
|---|---|---|---|---|---|
| range_low | <= 3.0 GHz | 1.94 | 1.82 | 2.24 | osc, schematic |
| range_high | >= 6.0 GHz | 9.01 | 7.14 | 10.90 | osc, schematic |
| band_overlap | >= 3 % | 130 | 93.2 | 144 | osc, schematic |
| ring_reach | <= 12 GHz | 9.77 | 7.61 | 11.74 | osc, schematic |
| ring_floor | >= 1.0 GHz | 1.48 | 1.32 | 1.80 | osc, schematic |
| osc_duty (project) | 45 to 55 % | 45.7 | 54.2 | 45.9 | osc, schematic |
| osc_vreg_offset (project) | <= 10 mV | 3.41 | 6.92 | 2.64 | osc, schematic |
| osc_vreg_ringing (project) | <= 2 mV | 0.087 | 0.158 | 0.037 | osc, schematic |
| osc_vreg_ringing_ff (project) | <= 2 mV | | | 0.037 | osc, schematic |
| osc_floor_cold (project) | >= 1.0 GHz, >= 4 edges | | 1.27, 6 (at -40 C) | | osc, schematic |
| divider_speed, divider_margin | >= 12, 13.2 GHz | >= 13.2 | >= 13.2 | >= 13.2 | divider, schematic |
| divider_low | <= 1.0 GHz | <= 0.5 | <= 0.5 | <= 0.5 | divider, schematic |
| divider_reload (project) | 0 torn counts in 12 changes | 0 | 0 | 0 | divider, schematic |
| static_phase_error | <= 40 ps | 7.14 | 11.7 | 6.21 | pfdcp, schematic |
| pump_mismatch (project) | <= 5 % | 0.29 | 1.15 | 0.12 | pfdcp, schematic |
| pump_step_mismatch (project) | <= 5 % | 0.17 | 0.59 | 0.05 | pfdcp, schematic |
| pump_powerup_mismatch (project) | <= 5 % | 17.9 (unmet) | 15.9 (unmet) | 8.72 (unmet) | pfdcp, schematic |
| static_phase_error_mismatch | <= 40 ps | 10.6 | 13.5 | 7.19 | pfdcp_mismatch, schematic (6 seeds) |
| preset_settle (project) | <= 100 ns | | 49.5 | | preset, schematic |
| bandwidth | 6 to 14 MHz | 6.98 to 9.77 | 7.44 to 9.65 | 8.68 to 10.37 | model |
| phase_margin | >= 50 deg | 60.1 | 59.0 | 59.1 | model |
| phase_margin_slow (project) | >= 50 deg | | 59.0 | | model |
| relock | <= 400 ns | 289 | 344 | 237 | model |
| cold_start, cold_start_cases | 0 failures, 13 cases | 0 of 13 | 0 of 13 | 0 of 13 | model |
| drift, drift_cases | 0 failures, 2 cases | 0 of 2 | 0 of 2 | 0 of 2 | model |
| jitter (estimate) | <= 5 ps | 3.90 | 4.04 | 3.32 | model, noise budget |
| jitter_stretch (estimate) | <= 4 ps | 3.90 | 4.04 (unmet) | 3.32 | model, noise budget |
| hop (stretch) | <= 2 us | 35.3 (unmet) | 24.5 (unmet) | 35.4 (unmet) | model |
| power | <= 13 mW | 0.56 | | | model, from block runs on the schematic |
| lock_typical | <= 40 ps | -5.01 | | | loop, settling run (schematic and fitted model) |
| lock_corners | <= 40 ps | -5.01 | 10.58 | 2.08 | loop, settling run (schematic and fitted model) |
| lock_count | 0 | 0 | 0 | 0 | loop, whole top (schematic) |
| lock_correction | 1 | 1 | 1 | 1 | loop, whole top (schematic) |
| lock_walk (project) | <= 10 ps | 1.79 | 1.77 | 3.82 | loop, whole top (schematic) |
| ref_spur | <= -33 dBc | -58.7 | -70.8 | -65.6 | loop, whole top (schematic) |
| model_agreement | <= 20 % | 4.07 (step late) | 10.6 (step early) | 7.23 (step late) | loop, whole top (schematic) and model |
| logic_bench, logic_cases | 0 failures, >= 8 cases | 0 of 17 | | | logic, model with the stated band table |
| logic_reset, logic_reset_width | 0 unknown, >= 16 outputs | 0 of 27 | | | logic, Icarus |
| logic_reset_state, logic_reset_state_width (project) | 0 unknown, >= 500 flops | 0 of 521 | | | logic, Icarus |

Bandwidth and phase margin are printed for every ratio 12 to 24 after a walk up and down the range,
with the band and code that the logic holds at each. Power leaves out the logic, whose power waits
for the flow, and the reference driver; the oscillator chain draws 288 uW (its regulator's
follower runs at 160 uA for noise) and the charge pump 227 uW of the 0.56 mW at tt. The jitter is
split by source in `doc/noise_budget.md`: the ring gives 3.3, 3.6 and 2.7 ps at tt, ss and ff and
the regulator 1.2 to 1.3 ps. The ring's share rests on seven kicks a node, and between CI runs whose
band laws differed by up to 3% it moved by about 1 ps (tt 2.89 ps in all in the CI run on commit
b874e7a; see the caveats there).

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
  minutes (882 s at tt in the CI run named above), mostly one ngspice process at a time. Like `make check`, it first installs the Python packages of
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
    CI does not run there (early at tt and ff, late at ss). LOOP_SIGNS_RESULT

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
of the pump. The model runs of the loop bench take Iu at the loop's code, the reset pulse and the
filter from the blocks on transistors at the same corner.

CPU seconds of each bench (the count that each bench prints, ngspice's own), from the CI run named
above: `.ci/run` in a fresh clone with an empty HOME, `signoff run -j 8` on this machine's 8
cores, 23 minutes 40 s of wall time, and 85.9 CPU minutes (84.3 user, 1.6 system) for the whole
`.ci/run` as `time` reports it, against the budget of 180 in architecture.md.

| bench | what it runs | tt | ss | ff | budget a corner |
|---|---|---|---|---|---|
| loop | fit, blocks, model, settling run, pre-run, whole top of twelve cycles, model step | 882 | 1004 | 760 | 1500 |
| model | bands the cases reach, pump, pole, drift bands, power chain (tt), behavioural cases with the logic in Verilator, noise budget | 349 | 279 | 320 | 550 |
| osc | bands stepped at both window ends and the control's extremes with band 0's ringing step, two regulator steps, the cold floor at ss | 76 | 79 | 80 | 200 |
| divider | every ratio at 13.2 GHz with twelve P and S changes, K = 13 at 0.5 GHz | 96 | 90 | 146 | 200 |
| pfdcp | static phase error at codes 12, 41, 127 over the window, currents, code step, power-up | 82 | 79 | 79 | 200 |
| pfdcp_mismatch | the same at code 12 over six threshold-offset seeds | 68 | 68 | 72 | 200 |
| preset | vc1 from both window ends | | 20 | | 200 |
| logic | seventeen cases around the behavioural loop, reset test (once) | 141 | | | 300 |

| part of the run | CPU s |
|---|---|
| the benches above | 4770 |
| fault reruns: `filter_c2_decimal` (model bench at ss, caught by `phase_margin_slow` at 30.8 deg), `regulator_no_miller` (osc bench at ff, caught by `osc_vreg_ringing_ff` at 25.6 mV), `fbcount_gray_top_bit` (`make fbcount-check`), `prescaler_wire_load` (netlist check) | 279 + 76 + under 1 + under 1 |
| pytest (319 tests, 25 s wall), the oscillator model's build and the rest (the `time` figure less the counts above) | about 30 |
| whole `.ci/run` by `time` | 5154 (85.9 minutes) |

Each bench sizes its pool of ngspice processes by the cores it may run on, and `make check` gives
`signoff run` the same count, so a 2-core machine runs two benches at a time, each with a pool of
at most two ngspice processes; at about 86 CPU minutes it should take about 45 minutes there (an
estimate: no 2-core run was made). The loop bench is mostly one ngspice
process at a time (its settling run and its whole top), so on 8 cores the three corners' loop
runs set the wall time. The same decks took more CPU when run beside other simulations: the loop
bench at ss took 1565 CPU s (settling run 898, whole top 508; `signoff sim` on commit 0eacad0,
schematic and fitted model) run with two model benches beside it, against 1004 in the CI run. The comparison with the CI run before this one, bench by bench
and figure by figure, is in `doc/attempts/ci_cpu.md`.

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
