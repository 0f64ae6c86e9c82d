# Design failures

Each entry names what failed, its cause and its fix. Runs are schematic (transistor) runs unless
an entry says otherwise.

## Phase detector, pump and preset

- **Instances that would not load.** Devices named with a leading P failed to bind to the kit's
  models. Cause: the kit's BSIM-CMG models load through OSDI, whose instances must start with N.
  Fix: every device instance is named N....
- **NaN operating point in the preset.** The transmission-gate subcircuit kept its bulk nodes
  local, so they floated. Fix: bulks are ports tied to vdd and vss.
- **Starved preset amplifier.** The preset's slew current was 0.3 mA against the 1 mA or more that
  C1 needs. Cause: a bias diode too small for the tail. Fix: larger diode and tail.
- **NMOS input pair off at the low taps.** At ss the lowest tap is 0.28 V, below what an NMOS pair
  with a tail needs. Fix: a PMOS-input half in parallel, outputs tied.
- **Timestep too small at the preset's enable edge**, under both trap and gear. Cause: the wide
  switches' edge is faster than the default step control follows. Fix: benches that reach that
  edge set a 5 ps maximum step.
- **3.5% UP/DN mismatch at ss, code 12.** Cause: leakage of the disabled lvt legs. Fix: the legs'
  current sources are rvt.
- **Preset amplifier offset.** An amplified preset left vc1 23 to 33 mV off the top tap at ss,
  against 2 mV. Cause: too little gain in a single short-channel stage. See the preset entry
  below for the fix.

## Oscillator path

- **First ring 2.2 times too fast.** The self-loaded estimate left out the band devices' own
  loading. Fix: a 7-fin base, switched segments at l = 80n and an 18-fin l = 80n gate load.
- **vreg 25 to 48 mV under vtune at the window top at ss.** The first top clamp, a separate pair
  on the pass gate, leaked into that gate 75 mV below its threshold, and the OTA had too little
  gain at l = 40n. Fix: the top device is stacked on the input side, and the OTA pair and mirror
  are at l = 100n.
- **OTA input in triode at the window top.** The pass gate must sit above the OTA's tail node,
  which a small pass device does not allow. Fix: a 48-fin pass device.
- **clk_out stuck at ff, -40 C, with vreg at its 0.25 V floor.** The shifter's pull-downs, driven
  with 0.25 V, lost to full-vdd PMOS loads. Fix: series PMOS gated by the shifter's own input and
  12-fin slvt pull-downs.
- **Reach of 12.37 GHz at ff**, over the 12 GHz bound. Fix: the regulator's top moved from 0.80 to
  0.78 vdd and the fixed load grew by 12%.
- **Duty 42 to 60%.** The shifter's slow edge changes side with vreg. A skewed restoring inverter
  brings it to 45.8 to 54.3%; a shifter with matched edges would give margin.
- **"3 rising edges, need 4" in the osc bench** after its steps were shortened to save time. Fix:
  8 ns for the first step and 3 ns for the others.

## Divider

- **No DC operating point** with dynamic nodes, and with slvt devices at ff, -40 C. Fix: lvt
  devices, and the divider benches start from a supply ramp with `uic`.
- **Timestep too small** with steps above about 4 ps. Fix: the divider bench caps the step at
  4 ps and retries at 2.5 ps.
- **Stale waveform files gave false passes** in early runs. Fix: every run checks its end time,
  and old files are removed first.
- **A mixed ratio after a change of S.** The prescaler takes mc one pre cycle late, so with fb
  straight off the reload flop the first period after a change counted neither K (17 going from
  15 to 16). Fix: fb comes from one more flop.
- **Power-up deadlock.** A shadow P of 1 reloaded the counter at 1 forever and never reached the
  capture. Fix: a shadow of 0 or 1 reloads 2 or 3.
- **False fb edge** from a TSPC output that dips while held high. Fix: fb comes from a flop that is
  high for one cycle at a time.
- **Miscount at 0.5 GHz at ff, 125 C, 0.665 V** (13, 8, 13, 12 against 13). An lvt input pair let
  a low node leak up during the 6 ns high phase of pre. Fix: the two clocked-latch PMOS are rvt.
- **Bench stopped short at ss, -40 C, 12 GHz:** fb lagged the last input edge. Fix: six more
  input cycles at the end of each run, and fb edges after the last input edge are dropped.
