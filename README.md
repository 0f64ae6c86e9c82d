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
               |           | pump_bias |      (taps 0.42..0.74 vdd)   cgm_bias     +----------------+
               |           +-----------+                                          | level shifter, |--> clk_out
        +------+---------+  mc  +--------------------+          ck6               | output buffer  |
        | P, S counters  |<---->| 4/5 prescaler,     |<---------------------------+----------------+
        | K = 4P + S     |      | NOR flip-flops     |
        +----------------+      +--------------------+
  window: two clocked comparators on vtune (lo_n, hi), sampled on ref_clk
```

## Results

Figures of one clean `.ci/run` (`signoff run signoff/zaptile.toml`, SIGNOFF OPEN). Every figure
comes from the schematic (transistors with ideal R and C and estimated wire loads); no block is
laid out. The loop rows come from the loop bench's two runs: `lock_typical` and `lock_corners`
from the settling run (PFD, pump, biases, filter, preset and window on transistors, oscillator and
divider as the model fitted at the corner), the others from ten reference cycles of the whole top
on transistors. Rows judged by the model, the logic, the flow and the bring-up code have no bench
yet; they and every unmet row are listed with their reasons in `signoff/pending`.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| range_low | <= 3.0 GHz | 2.10 | 2.18 | 2.34 | osc |
| range_high | >= 6.0 GHz | 8.82 | 7.19 | 10.73 | osc |
| band_overlap | >= 3 % | 109 | 68.7 | 128 | osc |
| ring_reach | <= 12 GHz | 9.76 | 8.17 | 11.50 | osc |
| ring_floor | >= 1.0 GHz | 1.25 | 1.61 | 1.20 | osc |
| osc_duty (project) | 45 to 55 % | 45.9 | 54.3 | 45.8 | osc |
| divider_speed, divider_margin | >= 12, 13.2 GHz | >= 20 | >= 20 | >= 20 | divider |
| divider_low | <= 1.0 GHz | <= 0.5 | <= 0.5 | <= 0.5 | divider |
| divider_reload (project) | 0 torn counts in 10 changes | 0 | 0 | 0 | divider |
| static_phase_error | <= 40 ps | 13.1 | 11.1 | 11.0 | pfdcp |
| pump_mismatch (project) | <= 5 % | 1.0 | 2.0 | 0.6 | pfdcp |
| static_phase_error_mismatch | <= 40 ps | 90.8 (unmet) | 96.7 (unmet) | no value | pfdcp_mismatch |
| preset_settle (project) | <= 100 ns | | 49.5 | | preset |
| lock_typical | <= 40 ps | 2.2 | | | loop, settling run |
| lock_corners | <= 40 ps | 2.2 | -15.8 | no value | loop, settling run |
| lock_count | 0 | 0 | 0 | no value | loop, whole transistors |
| lock_correction | 1 | 1 | 1 | no value | loop, whole transistors |
| ref_spur | <= -33 dBc | -27.9 (unmet) | -27.3 (unmet) | no value | loop, whole transistors |

The divider's 20 and 0.5 GHz are the ends of its search. Measured Kvco at the band that reaches
4.5 GHz nearest mid-window is 14.7, 12.7 and 17.5 GHz/V (osc bench, tt, ss, ff), so the pump code
for a 9 MHz bandwidth at 4.5 GHz is about 64. The crossings (ss at -40 C, ff at 125 C and 0.665 V,
passives against transistors) were run once outside CI for the osc and divider benches; their
results and two misses are in `doc/crossings.md`.

![tuning curves](doc/plots/tuning.png)

![lock transient](doc/plots/lock.png)

## Use

`signoff` is a tool the project needs: it runs the benches at the corners of the specification and
judges each figure against the specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, which CI prints.

- `make` runs the closed loop at the typical corner (`signoff sim signoff/zaptile.toml loop
  --corner tt`) and plots its lock transient to `doc/plots/lock.png`.
- `make check` is what CI runs (`.ci/run` installs what it needs and calls it): the tests of the
  project's own measurement code, then `signoff run signoff/zaptile.toml` whole, then the
  pending list.

ngspice with OSDI, OpenVAF and `signoff` are taken from the machine; Python needs numpy, scipy,
matplotlib and pytest.

## Benches and run times

Every bench is a command bench: a Python script that writes ngspice decks around the corner's
models and the blocks' netlists that `signoff` hands it, runs them and prints its figures. The
whole transistor loop costs about 18 CPU seconds per simulated nanosecond, so settling it would
take about an hour a corner. The `loop` bench therefore takes the specification's two-run form:
a settling run with the phase detector, pump, biases, filter, preset and window on transistors and
the oscillator and divider as the Verilog-A model fitted at that corner, then ten reference cycles
of the whole top on transistors alone, started from the settled state.

Times of one `.ci/run` on this 8-core machine (`signoff run -j 8`, all benches and corners at
once, so each run shares the cores), wall time in seconds:

| bench | what it runs | tt | ss | ff |
|---|---|---|---|---|
| loop | fit, model, settling run, whole top for ten cycles (transistors and model) | about 1800 | 1536 (CPU) | aborts at the settling run |
| osc | every band at seven control levels (transistors) | 983 | 903 | 1094 |
| divider | every ratio, 0.5 to 20 GHz, P and S change sweep (transistors) | 1001 | 983 | 1216 |
| pfdcp | static phase error at codes 12, 41, 127 over the window (transistors) | 677 | 647 | 499 |
| pfdcp_mismatch | the same at code 12, six threshold-offset seeds (transistors) | 329 | 246 | aborts at seed 1 |
| preset | vc1 from both window ends (transistors) | | about 150 | |

The whole `.ci/run` took about an hour. On a 2-core machine it would take about three times as
long, above CI's two hours, so the loop bench's stages are the first place to save time.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits, and the top netlist `zaptile.sp` |
| `benches/` | the command benches (Python driving ngspice), their measurement code and plots |
| `model/` | the behavioural loop: Verilog-A oscillator with folded divider, behavioural blocks |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code (`cases/` holds their inputs, `faults/` the planted bugs) |
| `doc/` | design review table, design failures, plots |
