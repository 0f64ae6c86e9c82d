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
