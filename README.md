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
offset.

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
commit 54481f9), which ended SIGNOFF OPEN. No block is laid out. "Schematic" figures come from transistors with ideal R and C and
estimated wire loads; "model" figures come from the behavioural loop with the logic's own RTL
through d_cosim and the band table, Iu, reset pulse, regulator pole and filter that the model bench
fits on transistors at the same corner; jitter is an estimate. `lock_typical` and `lock_corners`
come from the loop bench's settling run (PFD, pump, biases, filter, preset and window on
transistors, oscillator and divider as the model fitted at the corner), the other loop rows from
one whole-top run on transistors started in lock. Every unmet row and every part not built yet is
listed with its reason in `signoff/pending`.

| row | limit | tt | ss | ff | bench, view |
|---|---|---|---|---|---|
| range_low | <= 3.0 GHz | 1.94 | 1.82 | 2.24 | osc, schematic |
| range_high | >= 6.0 GHz | 9.01 | 7.14 | 10.90 | osc, schematic |
| band_overlap | >= 3 % | 130 | 93.2 | 144 | osc, schematic |
| ring_reach | <= 12 GHz | 9.77 | 7.61 | 11.74 | osc, schematic |
| ring_floor | >= 1.0 GHz | 1.49 | 1.33 | 1.80 | osc, schematic |
| osc_duty (project) | 45 to 55 % | 45.7 | 54.2 | 45.9 | osc, schematic |
| osc_vreg_offset (project) | <= 10 mV | 3.41 | 6.92 | 2.64 | osc, schematic |
| osc_vreg_ringing (project) | <= 2 mV | 0.087 | 0.158 | 0.037 | osc, schematic |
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
| bandwidth | 6 to 14 MHz | 6.80 to 9.04 | 7.44 to 9.65 | 8.69 to 10.37 | model |
| phase_margin | >= 50 deg | 60.8 | 59.0 | 59.1 | model |
| relock | <= 400 ns | 289 | 344 | 236 | model |
| cold_start, cold_start_cases | 0 failures, 13 cases | 0 of 13 | 0 of 13 | 0 of 13 | model |
| drift, drift_cases | 0 failures, 2 cases | 0 of 2 | 0 of 2 | 0 of 2 | model |
| jitter (estimate) | <= 5 ps | 4.03 | 4.04 | 3.32 | model, noise budget |
| jitter_stretch (estimate) | <= 4 ps | 4.03 (unmet) | 4.04 (unmet) | 3.32 | model, noise budget |
| hop (stretch) | <= 2 us | 35.5 | 24.5 | 35.4 | model |
| power | <= 13 mW | 0.56 | (0.51) | (0.68) | model, from block runs on the schematic |
| lock_typical | <= 40 ps | -4.43 | | | loop, settling run (schematic and fitted model) |
| lock_corners | <= 40 ps | -4.43 | 10.58 | -2.24 | loop, settling run (schematic and fitted model) |
| lock_count | 0 | 0 | 0 | 0 | loop, whole top (schematic) |
| lock_correction | 1 | 1 | 1 | 1 | loop, whole top (schematic) |
| lock_walk (project) | <= 10 ps | 2.22 | 2.65 | 5.29 | loop, whole top (schematic) |
| ref_spur | <= -33 dBc | -59.6 | -71.8 | -75.8 | loop, whole top (schematic) |
| model_agreement | <= 20 % | 3.60 | 5.04 | 3.08 | loop, whole top (schematic) and model |
| logic_bench, logic_cases | 0 failures, >= 8 cases | 0 of 13 | | | logic, model with the stated band table |
| logic_reset, logic_reset_width | 0 unknown, >= 16 bits | 0 of 27 | | | logic, Icarus |

Bandwidth and phase margin are printed for every ratio 12 to 24 after a walk up and down the range,
with the band and code that the logic holds at each. Power leaves out the logic, whose power waits
for the flow, and the reference driver; the oscillator chain draws 288 uW (its regulator's
follower runs at 160 uA for noise) and the charge pump 227 uW of the 0.56 mW at tt. The jitter is
split by source in `doc/noise_budget.md`: the ring gives 3.4, 3.6 and 2.8 ps at tt, ss and ff and
the regulator 1.2 to 1.4 ps. The ring's share rests on seven kicks a node, and between CI runs whose
band laws differed by up to 3% it moved by about 1 ps (tt 2.89 ps in all in the CI run on commit
b874e7a; see the caveats there).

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
  bench does not finish (a simulation error or a missing waveform). It takes about 40 to 45 CPU minutes,
  one ngspice process at a time.
- `make check` is what CI runs (`.ci/run` installs what it needs and calls it): the tests of the
  project's own measurement code, the logic's lint and testbenches, then `signoff run
  signoff/zaptile.toml` whole, then the pending list.
- `make rtl-lint` reads the logic in Verilator's lint and synthesises it in Yosys with
  `read_slang`; `make logic-bench` runs the logic bench alone.
- Longer sweeps are make targets whose results are recorded: `make tuning` (every band at seven
  control levels at tt, 975 CPU s, and the tuning plot), `make divider-search` (the divider's whole
  search at tt, 847 CPU s: every ratio counts from 0.5 to 20 GHz, the ends of the search),
  `make osc-passives` (osc at ss with the resistors and capacitors low, 166 CPU s: every row met,
  vreg offset 7.72 mV), `make window-thresholds` (the window's thresholds for every segment at
  tt: every centre within 3 mV of its nominal, 3.0 to 4.5 mV of hysteresis) and `make phase-noise`.

ngspice with OSDI, OpenVAF, Icarus Verilog, Verilator, Yosys and `signoff` are taken from the
machine; Python needs numpy, scipy, matplotlib and pytest.

## Benches and run times

Every bench is a command bench: a Python script that writes ngspice decks around the corner's
models and the blocks' netlists that `signoff` hands it, runs them and prints its figures. The
whole transistor loop costs about 14 to 16 CPU seconds per simulated nanosecond at its 3 ps step,
so the `loop` bench takes the specification's two-run form: a settling run with the phase
detector, pump, biases, filter, preset and window on transistors and the oscillator and divider
as the Verilog-A model fitted at that corner, then one run of the whole top on transistors, started from its operating
point with the oscillator chain and divider held at a snapshot of a short pre-run, for three
cycles of settling, ten cycles in lock and five after a 100 ps reference step.

CPU seconds of each bench (ngspice's own count, as each bench prints it), from the CI run named
above: `signoff run -j 8` on 8 cores, 80 minutes of wall time, and 287 CPU minutes of user and
system time for the whole `.ci/run` as `time` reports it.

| bench | what it runs | tt | ss | ff |
|---|---|---|---|---|
| loop | fit, model, settling run, pre-run, whole top, model step | 2507 | 2960 | 2348 |
| model | band table, pump, pole, power and drift runs on transistors, behavioural cases with the logic in Verilator, noise budget | 984 | 818 | 1104 |
| osc | bands stepped at both window ends and the control's extremes, two regulator steps, the cold floor at ss | 199 | 216 | 218 |
| divider | every ratio at 13.2 GHz with twelve P and S changes, K = 13 at 0.5 GHz | 371 | 345 | 526 |
| pfdcp | static phase error at codes 12, 41, 127 over the window, currents, code step, power-up | 214 | 214 | 236 |
| pfdcp_mismatch | the same at code 12 over six threshold-offset seeds | 202 | 199 | 210 |
| preset | vc1 from both window ends | | 190 | |
| logic | thirteen cases around the behavioural loop, reset test | 259 | | |

The benches' own counts sum to about 14,300 CPU s (239 minutes). The whole run took 287 CPU
minutes by `time`; the rest is mostly the fault reruns (the model-row fault reruns the model bench
at three corners, the regulator fault the osc bench at three, the logic fault the logic bench
once) and pytest (about one minute). That is over the budget of about 200; on a 2-core machine CI
would take about 145 minutes, over its 120. Run outside CI with fewer processes beside them
(`signoff sim` on this round's code, schematic), the benches took less CPU: the model bench took 817, 699 and 902 s at tt, ss and ff (with its segments
after a tap step read from 1.5 ns at tt and ss and 0.9 ns at ff, rather than 2.0 ns), and the loop
bench 2195 s at ff. The attempts to bring the run within the budget are in
`doc/attempts/ci_cpu.md`.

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
