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

RESULTS

## Use

`signoff` is a tool the project needs: it runs the benches at the corners of the specification and
judges each figure against the specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, which CI prints.

- `make` runs the closed loop at the typical corner (`signoff sim signoff/zaptile.toml loop
  --corner tt`) and plots its lock transient to `docs/plots/lock.png`.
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

TIMES

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits, and the top netlist `zaptile.sp` |
| `benches/` | the command benches (Python driving ngspice), their measurement code and plots |
| `model/` | the behavioural loop: Verilog-A oscillator with folded divider, behavioural blocks |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code (`cases/` holds their inputs, `faults/` the planted bugs) |
| `docs/` | design review table, design failures, plots |
