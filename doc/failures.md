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

## Phase detector and pump, continued

- **Static phase error of -70 ps at code 12.** Idle legs' switches toggled every cycle and carried
  charge from the dump node into vctrl, +1.08 fC a cycle even at code 0. Fix: each leg's switch
  drives are gated by its code bit, and an idle leg is parked with its vctrl side open.
- **upb and dnb led the inverter path by 8 ps** through a 6-fin pass gate. Fix: 3 fins, within 2 ps
  of the inverter at both edges.
- **PFD reset pulse of 38 ps at ff**, under the 50 ps floor. Fix: the reset-delay inverters at
  l = 74n. The pulse is 51.5 ps at ff and 97.8 ps at ss, so the 50 to 100 ps window holds with 1 to
  3% margin at each end.
- **"Timestep too small" in the pfdcp bench**, first blamed on pd_n. Cause: gear at a 20 ps maximum
  step with kit-inverter drivers. Fix: trap at 4 ps.
- **No operating point with three pumps in one deck**, and a gmin-stepping "singular matrix" at ss.
  Fix: one pump a deck, a nodeset on the PFD's state, itl1 = 500 and a fixed order of retries.
- **Preset amplifier offset** (23 to 33 mV at ss, above). Fix: the amplifier was replaced by a
  240 Ohm switched ladder, on only while pre_en is high, with a one-hot tap decoder and wide tap
  gates and R1 bypass; vc1 settles in 49.5 ns at ss.
- **Inverted NMOS tap-gate drive** in the first switched ladder left the NMOS gates off. Fixed.
- **Idle preset leaked 4 uA into vc1 at ss** through slvt rail switches and gates: -1660 ps of phase
  error at code 12. Fix: sram rail switches, rvt PMOS gates and an idle divider holding the ladder
  at 0.6 vdd; leakage is now 10 nA or less.
- **Preset .ic on both ends of the R1 bypass** gave a singular matrix. Fix: .ic on vc1 only.
- **Static phase error of 90.8 ps over threshold-offset seeds.** The pump's unit mirrors carry 1 uA
  through 2 rvt fins at l = 60n, in weak inversion, where a 13 mV offset moves the current by about
  half.

## Closed loop

- **"Timestep too small" on the oscillator chain** once the maximum step passed about 3 ps (the
  output buffer alone fails at 4 ps), and around the PFD at 10 ps or more. Fix: the loop bench
  runs the chain at 2 ps and the PFD's surroundings at 5 ps.
- **No operating point for the ring, the level shifter and the dynamic flip-flops.** Fix: fit runs
  ramp vdd with `uic`; the whole top starts from a constant vdd with `uic` and `.ic`.
- **Misleading timestep failure from two instances of one name** (the pre_en driver and the
  preset). Fix: bench drivers are named `xdrv_*`.
- **Settling run slipped cycles and rang at +-100 to 230 ps** when started from a dead circuit:
  the pump's internal loops took over 150 ns to settle. Fix: the settling run starts from the
  operating point; it then settles to -3.7 ps at tt.
- **Tuning plateaus measured early**: vtune took about 0.9 ns to settle through 800 Ohm. Fix: the
  fit drives vtune through 100 Ohm.
- **Regulator pole fit failed** on the 10 to 30 mV ring ripple on vreg. Fix: an area method; vreg
  overshoots about 25% and rings near 2 GHz with a net lag under 5 ps, so the model takes 5 ps.
- **Too few edges in the slowest band at ss** in the band sweep. Fix: a longer dwell and a minimum
  of one period.
- **No regular fb period in a 9 ns pre-run**: the counters' first period after start-up is 7.1 ns.
  Fix: a 13.5 ns pre-run.
- **Staircase in the behavioural loop's lock transient**: `adc_bridge` quantises edges to the time
  step. Fix: a small maximum step near edges.

## Crossings

- **No clock at ss, -40 C, with vtune at 0 V** (crossing run, not a CI corner). With vreg at its
  0.231 V floor the ring still runs (0.72 GHz in band 0, 1.0 GHz in band 15), but the level
  shifter's slvt pull-downs, driven with 0.23 V, no longer overcome its PMOS loads, so clk_out
  stays at one rail. Band 0 at the floor is also below the 1.0 GHz ring_floor bound there. Not yet
  mended: the shifter needs more pull-down strength at the floor or the floor must rise at the cold
  end; the case is listed in `signoff/pending`.
- **Duty 55.57% at ss with rspread 0.8 and cspread 0.9** (crossing run), against 55%. With low
  resistors the regulator holds vreg 41 to 73 mV above vtune at the window top, and the shifter's
  slow edge moves duty up with vreg. Not yet mended; listed in `signoff/pending`.
- **Reference edges dropped at the start of the whole-transistor run.** The divider gives two
  start-up edges on fb (near 1 ps and 0.5 ns) and the bench's reference waveform lost the edges
  meant to answer them, so the PFD's down output stayed set for about 7 ns and the pump sank its
  full current (vctrl fell 50 mV in 2 ns at ss). Fix: the reference waveform shortens a high time
  when the next rise comes sooner, and the start-up edges get reference edges no earlier than
  20 ps.
- **Pre-run read its frequency too early**, while vtune was still recovering from the cold start,
  and moved the filter by vc1. Fix: frequency from 5 ns on against the mean vtune, and the filter
  set to the vtune the loop locks at.
- **Edge error walks off in the ten-cycle whole-transistor run** (+24 ps growing by about 50 ps a
  cycle at tt). The pump sinks on average while the PFD asks for up current: a 150 ps reset pulse
  with both switches on pulled vctrl down by about 84 uA net at ss, so the up side is missing after
  the `.ic` and `uic` start, while the same pump is balanced in the settling run that starts from
  its operating point. Suspects are the replica loop's node pb on its 1 pF and OSDI internal nodes
  that `.ic` can't reach. Not yet mended; lock_count, lock_correction and ref_spur are pending.

## Pump under mismatch

- **Dump node at a rail after a one-sided start**: with threshold offsets the bench can start with
  only UP or only DN on; the dump amplifier (4 Iu into 500 fF) then sits at 0.05 or 0.62 V and
  recovers at about 6 mV/ns, slower than the measurement. Fix tried: k = 16 into 250 fF.
- **Iu spread of +-30% over seeds**: the pump_bias amplifier's offset (sigma about 28 mV) against a
  Vr of 95 mV. Fix tried: Vr at 1.5 vdd/7 and a larger input pair.
- **UP 6.5% low at the window top at ss** with a 2-fin, l = 400n slvt leg PMOS, whose gate needs
  more drive than the replica amplifier's output reaches. Fix tried: 4 fins.
- **The larger-area pump did not converge at ff** in the pfdcp bench (code 127, window top). The
  candidate met the mismatch row at tt and ss (5.9 and 6.2 ps) but was not adopted; the committed
  pump stays, and static_phase_error_mismatch is pending.
