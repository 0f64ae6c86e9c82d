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
- **Timestep too small** with every step above 5 ps (tt: 20 ps stops at 0.23 ns, 12 and 8 ps at
  0.33 ns, 6 ps at 0.96 ns, while 5 ps ran 8 ns; ff: 4 ps stops at 0.8 to 8.6 ns in three decks and
  3 ps at 2.8 and 8.3 ns). The step is cut to about 1e-23 s and never recovers. Trapezoidal or gear
  integration, `rshunt=1e12`, and plain inverters in place of the kit cell stop as well, and the
  node named is only the first in the matrix. Cause not found. Fix: a 4 ps cap with a rerun at
  2.5 ps that later runs reuse.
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

- **No clock at ss, -40 C, with vtune at 0 V** (crossing run). With vreg at its 0.231 V floor the
  ring still ran (0.72 GHz in band 0), but the level shifter's pull-downs, driven with 0.23 V, no
  longer overcame its PMOS loads, so clk_out stayed at one rail. Cause: a floor at a fixed 0.34 vdd
  is too low for a cold, slow ring and shifter. Fix: the floor is one slvt PMOS threshold (about
  0.28 V cold, 0.24 V hot), which gives 1.28 GHz and full-swing edges in band 0 at ss, -40 C. The
  shifter is unchanged; it stops between 0.24 and 0.26 V there. The osc bench keeps the case as
  the rows osc_floor_cold and osc_floor_cold_clock.
- **vreg 41 to 73 mV above vtune with low resistors**, and duty 55.57% at ss with rspread 0.8
  (crossing run). Cause: the bias current, not the ladder. At rspread 0.8 the follower's tail,
  which follows the cgm bias, is 1.56 times larger, the lvt mirror diode then needed 0.41 V and put
  the feedback device in triode at the window top, and at light loads the pass gate sat within
  0.1 V of vdd, so the mirror's output device left saturation. The parallel floor input and the
  stacked top device were also soft by several thermal voltages when hot. Fix: a 48-fin slvt
  mirror, a 32-fin pass device, a floor input switched in by a comparator on vtune and the top as a
  comparator on vreg. The offset is now at most 8.04 mV (osc_vreg_offset row).
- **First floor clamp pulled the pass gate directly.** vreg kicked to 0.5 V at power-up, because
  the comparator's output floated high, and a sawtooth of up to 60 mV appeared at the floor when
  cold, which took duty to 44.89% at ff. Cause: a bang-bang fight with the follower's tail, with
  only the ring to pull vreg down. Fix: the comparator switches a floor input into the follower,
  and its output is held low in power-down.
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
  that `.ic` can't reach. Fix: the whole top starts from its operating point, with the oscillator
  chain and divider held at a snapshot of a pre-run (closed-loop entries below).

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
  pump stays, and static_phase_error_mismatch is pending. The pump was later rebuilt (below).

## Window on vc1

- **Window latches metastable at the operating point.** Both SR latches solved at mid-supply and
  the transient stopped with "timestep too small". Fix: the threshold run holds the latch nodes
  with `.ic`.
- **High-side hysteresis of 16 to 28 mV** against 5 mV on the low side. Cause: each strongarm drove
  its latch's gates directly, and their capacitance follows the stored state, an offset of about
  8 mV that followed the last decision. Fix: inverters between comparator and latch; hysteresis is
  3.0 to 4.5 mV at tt.
- **Threshold run stopped with "timestep too small"** at 5 ps and above. Fix: a 4 ps step. The run
  then costs about 490 CPU s, so it is a make target (`window-thresholds`).

## Pump, rebuilt

- **Replica amplifier inputs in triode at the window top.** With its tail raised to 32 Iu, UP was
  20% high at 0.74 vdd at ss and 10% at ff. Cause: its 2-fin lvt loads dropped 0.45 V. Fix: slvt
  loads at 0.5 uA a fin.
- **UP 10% low at the window top at ss** with lvt 4-fin, l = 800n sources. Cause: pb had to go
  below the amplifier's output floor, which follows vctrl. Fix: slvt 8-fin sources.
- **Pump bias 5.4% high at ss.** Cause: an 11 mV systematic offset in its amplifier. Fix: 8-fin
  loads.
- **Apparent 48% UP/DN error in the code step run.** Cause: trap rang +-5.8 uA from step to step in
  the holding source's current. Fix: currents are means over 1 ns.
- **Code step run stopped at ff** at pd_n's 100 ps edge. Fix: pd_n rises over 400 ps.
- **A cycle measured straight from the operating point was off by up to 0.1 fC.** Fix: each run's
  first cycle settles.
- **Singular matrix in the PFD's reset chain at ff** for one threshold-offset seed, under every
  solver option. Fix: the reset state is held by `.ic` while the operating point is found.
- **Slow power-up of the pump.** After pd_n rises, UP is within 5% of DN only after 20 to 40 ns,
  not 10 ns. Cause: pb carries about 4 pF of source gates and the replica amplifier slews it at 6
  to 10 mV/ns. Pulling vrep low in power-down made it slower and was reverted. Not yet mended;
  code changes settle within 10 ns (0.05 to 0.6%).

## Oscillator and divider benches

- **"2 rising edges, need 3" in band 0's first step** of the band-stepping osc run. Cause: vreg
  overshoots at start-up and falls only as fast as the ring drains it. Fix: the heaviest band
  takes the start-up, and the floor comes last.
- **Divider steps of 6 ps and more stop ngspice within the first nanosecond**, even at 0.5 GHz, so
  a run of every ratio at the low bound is out of the CPU budget. The bench checks the screen ratio
  K = 13 there.
- **ld rises bunched after fb edges.** With each ratio change following the capture of the one
  before, 8 of the 12 ld rises fell within 7 input cycles of an fb edge (tt). Fix: each change waits
  0 to 7 cycles more, in turn, so the rises fall 0.9 to 23.9 cycles after an fb edge.
- **Some ratios never showed a correct period with 4 settle cycles.** Cause: a change takes effect
  up to two old periods after ld rises. Fix: 24 settle cycles.

## Logic

- **A refused ratio dropped lock.** The lock detector was restarted before the request was
  checked, so a refused K = 25 led to a loss of lock and a search. Fix: the detector restarts only
  for a legal request.
- **Lock landed in a segment with a stale code.** After a slowdown with no band step the table's
  entry was out of date and the code 40% off (55 against 96). Fix: if lock lands in a segment other
  than the trimmed one, that segment's code is loaded.
- **Band steps dropped the lock output.** The drift step restarted the lock detector, so lock fell
  at every step. Fix: the detector keeps running, and lock is judged again after 128 cycles.
- **Preset on an end tap.** Presetting on tap 0 or 4 put vc1 outside the window's end thresholds at
  release, so the end flag dropped good entries. Fix: preset on taps 1 to 3, and an end flag while
  unlocked counts only after holding 128 cycles.
- **Trim arithmetic too large.** 40-bit multipliers gave 21.7k cells and 87 s of Yosys. Fix: 13-bit
  saturated operands, one shared squarer and a single table write port (12.9k cells).
- **Targets near a band's top refused on a concave law.** K = 19 from cold and the hop 18 to 19
  ended in fail with the stated table: band 9 reaches 4.773 GHz at 0.72 vdd, but the chord between
  the 0.66 and 0.74 vdd taps read 4.748 GHz, under the 4.75 GHz target. Fix: both window ends are
  read from the quadratic in ln(count) through the three end taps, the fit that the trim uses.
- **Pump code kept at a drift band step.** The step from band 7 to band 8 kept band 7's code 107,
  because band 8 had no counts and the copy path loaded no code, and the sequencer left
  `code_segment` stale. Fix: a band without counts gets a stale copy of the old band's entry,
  shifted by one band's spacing, the code and segment are trimmed from it, and both bands of a step
  are shifted.

## Behavioural model

- **Slow runs from OpenMP threads.** Command benches start ngspice without signoff's start-up file,
  so device loading ran on several threads and cost 2 to 4 times more CPU. Fix: each run folder
  gets a `.spiceinit` with `set num_threads=1`.
- **Restarts at fb edges.** A `$bound_step` landing fell just short of its edge, so the next bound
  was under a picosecond and the step restarted at every edge. Fix: an edge less than 2 ps ahead
  counts as reached.
- **d_cosim hung** with an Icarus output port of 40 bits; ports of up to 32 bits work. Fix: the
  request sequencer's own signals leave on a second port.
- **Program ended at time 0.** A clock edge at time 0 came before the `$readmemh` words reached the
  decoder. Fix: declaration initializers, and unknown operations wait.
- **Finished runs looked aborted.** `stop when` ends a run with "tran simulation interrupted", which
  the log check rejects, and `linearize` pads the waveforms to the stop time. Fix: that exact pause
  is removed before the check, and the waveforms are cut at the printed end time.
- **Comparator chatter.** Preset taps sit exactly on segment thresholds, so ideal comparators
  chattered and doubled the Newton iterations. Fix: 2 mV of hysteresis.
- **A crash hid the planted fault.** A logic bench check crashed on a run with no requests, which
  would have made the fault a crash rather than a catch. Fix: a check that cannot run fails its
  own case.
- **About 10 time points on each fb edge, and fb's falling edges reached the logic up to 0.5 ns
  late.** Cause: points were placed exactly on fb's crossing, where fb equals the bridge's
  threshold. Fix: points 2 ps past each edge and a 1 ns maximum step; a cold start at K = 18 went
  from 39.6 to 14.1 CPU s with the same lock time, band and code.
- **The model changed the ratio mid-count, 25 ps after ld.** Fix: a shadow stage on fb falling and
  a count stage on fb rising, as the counters do.

## Noise budget

- **Kick shifts buried in an alternating period.** Fitting one period and a step to the kicked run
  alone gave shifts of +-10 ps where the true shift is about 1 ps. Cause: the ring's period
  alternated between about 157 and 170 ps at tt with no kick, because vreg oscillated (earlier
  regulator). Fix: every edge is compared with the same edge of an unkicked twin run.
- **Each node's kicks landed near one phase.** A golden-ratio phase step per kick nearly cancelled
  against the third of a cycle between the nodes' edges. Fix: each node steps through its own cycle.
- **Ripple leaking into the kick figures.** Kicks of one sign let the shift accumulate to 5 to 7
  ps, and the shared ripple then moved kicked edges against the twin. Fix: kicks alternate in sign.
- **Unpaired edges at ss.** A kick on n1's own transition added a runt crossing pair. Fix: crossing
  pairs closer than T/8 are dropped.
- **n1 and n2 paired with noise a third of a cycle away.** The stages' bias points were taken over
  ph's last cycle while each node's kick phases ran from its own rising edge. On the kick runs of
  the model bench at tt (commit 4b19243, schematic, estimate) this read n1's and n2's products of
  sensitivity and noise 35% and 77% above those on their own origins, and the ring's share 3.70 ps
  against 3.19 ps. Fix: each stage's bias points over its own node's last cycle.
- **Kick shifts read about 11% low near an edge** in a stated ring whose shifts are known: an edge
  that crossed just before a kick was pulled back across by it, and the runt filter kept its later
  crossing, which then counted in the stretches on both sides of the kick. Fix: edges within T/8
  before a kick are left out of both.
- **Regulator oscillation near 3.3 GHz** with the ring's load at tt and ff, seen on the earlier
  regulator (a 10 mV step on vtune grows to +-25 mV with a 6.3 kOhm load). The osc bench averages
  over segments and hides it. Not yet checked on the current regulator.

## Closed loop, continued

- **Timestep too small at ff in the settling run.** The operating point leaves the window latches
  and the PFD halfway, and they resolve 20 to 90 ps into the run; a 5 ps step failed there on the
  reference driver's input, and with the window on vc1 a 20 ps source edge failed at the first
  reference edge. Fix: a 4 ps step and 60 ps source edges in the bench.
- **No operating point at ff with the rebuilt pump.** With the preset's bypass on, `.ic` on both
  vc1 and vctrl made gmin and source stepping fail. Fix: `.ic` on vc1 only. With the preset off the
  bias point also failed. Fix: a nodeset of the PFD into reset and `rshunt=1e12 itl1=500`.
- **Behavioural settling time read 1434 ns at tt** after the source edges were slowed: the ideal
  source's 60 ps edge left `adc_bridge` edges a step apart at the 80 ps model step. Fix: the model's
  reference keeps a 20 ps edge.
- **The step response's model run stalled at ss** at a 2 ps step: ngspice made no time point past
  19.1 ns and ran until it was stopped, while 1, 3 and 4 ps finished in 1 to 5 CPU s. A 1 ps step
  then stalled the same way at tt at 15.09 ns (0.5 ps as well), while 2, 3 and 4 ps finished. Fix:
  each step (1, 3, then 4 ps) is tried with `stop after` twice its time points, and a run that
  stops short moves on to the next step.
- **Tuning fit read two edges at the lowest tap** after its read start moved to 1.0 ns for the
  compensated regulator (tt and ff). Fix: 3 ns a tap.
- **Edge errors still walk in the ten cycles in lock** (12.0 ps at tt, 11.0 ps at ff).
  - The restart's first edge came about 20 ps late at tt, because the reference edges were placed
    at the source and the 1 kOhm, 1 fF and kit-inverter driver delays ref_clk by 19 to 23 ps. Fix:
    the source edges are placed earlier by the driver's delay measured in the settling run (walk
    9.60 ps at tt, 9.19 ps at ff).
  - The lock voltage handed to the transistor run was 0.11 mV low at tt, because the pre-run's
    frequency was read over 38 oscillator cycles while the divider modulates the period in an
    18-cycle pattern. Fix: the frequency over whole divider cycles (walk 6.07 ps at tt, 4.51 ps at
    ss).
  - At ff the ten errors moved in a four-cycle pattern of about 7 ps (19.1 ps with both fixes).
    Cause: vreg oscillated at 3.43 GHz with 52 mV peak to peak under the ring's load in the
    whole-top run, before the regulator was compensated (see Regulator and jitter).
- **Tuning fit slow with the divider attached** (120 against 26 CPU s at tt, law within 3 ppm).
  Fix: a capacitor stands in for the prescaler's input; the whole-top run's count_error still
  covers the divider.
- **Settling run at a larger maximum step.** Steps of 8, 10 and 20 ps stop with "timestep too
  small" within 4 ns at tt whichever block is removed, with trap or gear, `xmu=0.4` or
  `rshunt=1e12`, and 6 ps stops at ff. Not mended, so the run keeps its 4 ps step.

## Model bench

- **Band sweep about four times slower with the counters attached** (8.3 against 2.4 CPU s a
  simulated ns), though the counters do not load the ring. Fix: the sweeps load the prescaler's
  output with 1 fF as the osc bench does; only the power run at K = 24 carries the counters.
- **Segment frequencies off by up to 3%** with 0.2 ns of settling and one period of each edge. Fix:
  0.3 ns of settling and two whole periods of rising and falling edges.
- **Regulator pole run.** Too few edges in the first 3 GHz segment (fix: the segment is sized from
  its frequency), the two loads' poles trading places between runs (fix: 40 mV steps), and the fit
  refusing the last step (fix: 50 ps of run after it).
- **Timestep too small on the reference driver at ff** in the run of the phase detector and pump at
  lock, at 5 and 4 ps. Fix: the pump runs retry at 2 ps.
- **Power rejected as lacking its unit's prefix**: 0.25 mW read as a figure in the wrong unit. Fix:
  the bench's entry lists `power_mw` as printed, because the blocks draw well under a milliwatt.
- **Both band sweeps ran twice at ss and -40 C.** A segment with too few edges made the whole
  sweep run again with every segment twice as long; there the low taps run up to 40% below the tt
  guesses, so both sweeps did, for 272 of the bench's 597 CPU s (commit 4b19243, schematic). At tt
  one segment of the high bands' sweep was read from a single cycle. Fix: only the segments that
  hold fewer than two whole cycles of both edges run again, in a run of their own, and the high
  bands' segments are lengthened at each tap by as much as the highest low band ran below its
  guess there. At ss and -40 C 22 of the low bands' 40 segments and 1 of the high bands' 40 ran
  again, and the bench took 498 CPU s with 171 in the sweeps (commit 395d82b). The laws moved by
  0.4% at most, the bandwidth to 7.15 to 8.52 MHz from 7.16 to 8.47, the jitter to 4.66 from
  4.73 ps (estimate), the phase margin to 60.5 to 62.2 deg from 60.6 to 62.2, relock stayed at
  349 ns, and no cold start or drift case failed. At ss (125 C) 33 of the low bands' 40 segments
  held a single cycle and had been read from it; they now run again, so the bench took 475 CPU s
  against 417 on commit 4b19243 (sweeps 165 against 101), the tap frequencies moved by 0.25% at
  most and the bandwidth to 8.39 to 8.62 MHz from 8.47 to 8.60.

## Pump power-up

- **UP short of DN 10 ns after pd_n rises** (-17.9% at tt, -15.9% at ss, -8.7% at ff, pfdcp
  bench, schematic). Three parts are slow: the iu line (4 Iu into about 1.2 pF of sink gates, a
  time constant of about 12 ns), pb with about 4 pF of source gates, and the replica loop, whose
  vrep is a high-impedance node that rails on any imbalance while the Miller capacitor couples pb's
  slew into it. Tried, none adopted: a tail eight times larger (-9.8%), the bias at 16 Iu (-21%),
  16 Iu with vrep and vdump held at vctrl in power-down (-15%, +65% with a larger tail), a timed
  clamp on pb (-5.3% at 10 ns but +32% at 20 ns), 64 Iu with a scaled clamp (-3.8% at tt, +34% at
  ss), a three-phase start with every replica and idle unit as one diode (-1.0% tt, +0.2% ss, 0.0% ff
  at 0.58 vdd, but -86.5% at 0.42 vdd and +22.6% at 0.74 vdd at ss) and its variants (-16 to +12%
  at ss), and a diode through the dump node alone (+12.4% tt, +12.9% ss, pb landing 12 to 15 mV low
  after release). Every hand-over left pb 10 to 30 mV off, which the replica loop removes with
  about 5 ns at ss. Open: a replica loop with a finite-impedance vrep or a buffered pb driver is
  the likely repair. The start-up sequence holds pump code 0 with the preset on for the band search,
  tens of microseconds after pd_n rises, so the slow start does not reach vctrl in normal use; the
  row stays pending.
- **Operating point of the pfdcp phase decks took about 18 CPU s each**: after the plain Newton
  start, gmin stepping failed at tt and ss and source stepping found the point. `gminsteps=0` failed
  at ff. Fix: `noopiter` first, where dynamic gmin converges at every corner to the same point.

## Regulator and jitter

- **Regulator noise of 12.6 nV/rtHz at vreg** (tt), which made the regulator the largest source of
  jitter (3.86 ps of 5.57 ps, estimate). Cause: white noise of the follower's input pair and pmos
  mirror, about 6 nV/rtHz each, at 10 uA a side; the constant-gm bias gave under 0.6 nV/rtHz. Fix:
  the follower at eight times its current and widths (160 uA tail), now 4.35 nV/rtHz at tt, 5.58 at
  ss and 3.42 at ff.
- **Regulator rang near 3 GHz under the ring's load.** The ring's periods alternated between 161.5
  and 173.3 ps at tt, and a closed-loop ac run with 6.4 kOhm and 100 fF peaked +26 dB at 2.67 GHz
  (+34 dB at 3.56 GHz with the follower scaled). Cause: no compensation, so the pass gate's pole and
  vreg's sat close together. Fix: 0.3 pF with 2 kOhm from the pass gate to vreg and a 50 uA bleed
  at vreg, which keeps the pass device's gm in the lowest band. The osc bench's `osc_vreg_ringing`
  row holds it. The fault `regulator_no_miller` removes the capacitor and is aimed at the project row
  `osc_vreg_ringing_ff`, judged at ff only: 25.6 mV there against 2 mV (8.0 mV at tt), osc bench on
  a patched copy of the block-bench changes, schematic.
- **vreg 16 mV under vtune at ss under heavy load** with the first compensation (0.5 pF, 1 kOhm).
  Cause: the bleed added to the pass current. Fix: the pass device at 48 fins and the mirror at 256.
- **The noise budget's own fit failed** after compensation ("frequency must rise with vtune"),
  because its segments were too short for the slower regulator. Fix: a longer dwell.
- **Two-cycle kick spacing in the noise budget** failed at tt with too few edges and moved the ISF
  at ss. It was not kept; the kick runs take 140 trap steps a cycle instead of 200, which moved the
  estimate by under 1% at tt and ss.
- **A band-sweep tap read up to 3% differently between runs** (ff band 9 at 0.66 vdd: 8.043, then
  7.793 GHz). Cause: after a step the ring's period alternated by 4 to 7% from cycle to cycle for
  about 1 ns (the regulator's ringing, since compensated), and an odd number of cycles was read.
  Fix: an even count of whole cycles where two or more fit, and the single whole cycle where only
  one does (the pole run's K = 12 check segment).
- **The ff pole and power runs stopped** with "timestep too small" at the band drivers near 1.5 ns
  with a 3.6 to 4 ps step. Fix: such a run is repeated at 2 ps.
- **A 42-bit Verilator output port gave wrong bits**, so the logic reported lock at 1 ns and timed
  out. Cause: ngspice's Verilator shim reads bits with a 32-bit integer shift. Fix: the request
  program's two ports stay under 32 bits, and the build refuses wider ports.
- **Drift fits missed the logic's band at ff**: the fits covered bands 5 to 7 while the search took
  band 8, so that case proved nothing. Fix: the fits reach two bands above the band with most room,
  and the bench fails when a drift case holds a band with no temperature law.
- **Band laws out of order after the regulator was compensated** (tt: band 5's f0 above band 6's,
  laws walked downward bending 20 to 30% more than those walked upward, the law off by -5.1% at the
  K = 24 lock point). Cause: vreg was still 10 to 29 mV off 0.3 ns after a tap step, where the
  segments were read from. Fix: segments are read from 0.9 ns on (within about 2 mV), which puts
  f0 in order and the law within 1.6% at both lock points; the loop bench's tuning fit reads from
  1.0 ns.

## CI time

- **Band laws carried a ±1% error that followed the direction of the last tap step.** The band
  sweep walked each band through the taps, even bands upward and odd bands downward, and read
  each segment 0.9 ns after a tap step, while vreg was still about 2 mV behind vtune. Against the
  same sweep walked tap by tap, every band read 0.3 to 2.9% off, alternating in sign from band to
  band (schematic: the model bench in the CI run on commit b874e7a at ss and ff and in a run at tt
  on commit f232662's code, against `signoff sim` model runs at tt, ss and ff on this round's code
  with the tap step read at 0.9 ns). Fix: at each tap the bands are walked up or down in turn, so a
  tap step happens in one band, and a band change, which moves vreg by about a millivolt, is read
  from 0.5 ns on. Read at 0.9 ns, the segments after a tap step still came out 0.6 to 0.9% under
  their neighbours in the fastest band of each run at tt and ss, and 0.3 to 0.5% read at 1.5 ns
  (`signoff sim` model runs at tt and ss), so they are read from 2.0 ns on. The worst fit residual
  at tt fell from 1.70 to 1.43% (the run read at 1.5 ns), and the band sweep's CPU fell by about
  35% in those runs outside CI. In the CI run on commit 54481f9 the bandwidth over the held
  states at tt is 6.80 to 9.04 MHz against 7.08 to 9.88 before.
- **No step over 4 ps in the settling run** (transistor PFD, pump, biases, filter, preset and
  window around the fitted oscillator; its deck from the loop bench at tt on commit bd0b189,
  schematic, run by hand over 40 ns a try). With a largest step of 10, 20, 30, 50 or 100 ps ngspice
  stops with "timestep too small" at the first switching event: the PFD leaving its operating
  point half-way, a driver's input edge, fb's falling edge. It does so with the kit inverter or an
  inverter of the same devices without its extracted network, with gear, xmu, trtol, chgtol,
  gmin, rshunt, reltol or itl4 changed, and with the drivers removed. With no largest step the
  run finishes but costs 11 CPU s a simulated ns against 2.9 at a fixed 4 ps (2.25 Newton
  iterations a point), and breakpoints that hold 4 ps from 0.5 ns before to 0.7 ns after each
  reference edge with 20 ps between cost 8 s a ns and stopped at fb's falling edge. KLU and bypass
  moved the transient time by under 10%. Not fixed: the run stays at 4 ps (doc/attempts/ci_cpu.md).

## Logic, third review

- **A search after a drop chose an entry from another temperature.** In the parked case (calibrated
  at -40 C, warmed to 92 C, then K = 15 requested in band 7) the logic dropped band 7 and searched,
  but the choice went to band 6, whose entry from -40 C still bracketed 3.75 GHz; at 92 C band 6
  needs about 0.95 vdd, so the loop railed, dropped and searched again until the run ended (logic
  bench run on this round's code before the fix, model with the stated table). Fix: a drop marks
  every entry stale, so the search that follows chooses from the bands that it counts afresh.
- **The lock testbench locked 3% fast at its first verdict.** The detector was enabled with reset,
  before fb had started and before the count had passed its three flops, so the first four windows
  held about three cycles' fewer edges and a loop 3.1% fast read 129. Fix: the testbench enables
  the detector 16 cycles after reset, as the sequencer does long after reset in the logic.
- **The fb counter testbench never reset the counter.** rst_n started low at time zero with no fb
  edge before its release, so the asynchronous reset saw no falling edge and the count stayed
  unknown. Fix: rst_n starts high and falls at 1 ns.
- **drift_down cannot reach the low end with the stated table.** Its laws move by 41% between -40
  and 125 C, about 0.14 vdd of vc1, so a loop calibrated at 125 C anywhere between 0.44 and 0.72
  vdd cools to 0.48 to 0.58 vdd (computed from the table's laws at K = 12 to 15). Fix: the
  drift_down case raises the cold f0 of every band that moves by 1.4 times; it then steps from
  band 9 to 8 and 7 as vc1 reaches 0.44 vdd.
- **A band step down across the table's gap loaded code 125 for 0.6 us.** In drift_down the step
  from band 9 to band 8 (and later to 7) found no counts for the new band and copied band 9's
  entry shifted by band 10's offset, as a band's spacing. Band 10 lies beyond the stated table's
  gap, several spacings above band 9, so the copy put the target in segment 3 of band 8 and the trim
  gave 125; the sequencer walked the window down to segment 0 and loaded 48 when lock was accepted
  0.6 us later, with lock high throughout (logic bench, drift_down, this round's code; by
  model/linear.py the loop ran at 23 MHz and 39 degrees meanwhile). Fix: the far neighbour gives
  the spacing only when it lies less than the old band's span away, as overlapping bands do;
  otherwise the copy takes the old band's own offset. The calibration testbench has a step across
  such a gap.

## Block benches, CPU

- **Breakpoints of the divider's input clock took about a third of its 13.2 GHz run.** The clock
  came from a pwl source, whose four corners a cycle are breakpoints, and after each one ngspice
  cuts its step to a tenth. Over the run's first 10 ns at a 4 ps largest step that gave 4233 time
  points and 34 CPU s, against 2558 points and 31 s with the same ramps as the pwl function of a
  behavioural source, and fb's edges moved by under 0.5 ps (deck of the divider bench at tt on
  commit 735293f, schematic, run by hand). Over the whole run the CPU fell from 138 to 76 s with
  every count and every ld phase unchanged (`signoff sim` divider at tt on commit 735293f and on
  this round's code, each with other simulations beside it). Fix: the input clock is a
  behavioural source.
- **The counters lost count when P, S and ld came from behavioural sources as well.** After two
  periods of 15 the 13.2 GHz run counted 131, 31 and 28 at the change to 21, at a 4 ps and at a
  2.5 ps largest step (tt, schematic), where the same ramps from pwl sources count every ratio
  right. The controls keep their pwl sources; the cause, found later, was the behavioural pwl
  itself (see Divider speed search below).
- **No step over 4 ps in the divider bench either.** Largest steps of 6, 8, 12 and 16 ps stop with
  "timestep too small" at the first input edges (node ck_a, or the kit inverter's drain when the
  source drives its input without the source resistance), with trap or gear, with the clock from
  a pwl or a behavioural source, and from power-up at 0.5 GHz as well as at 13.2 GHz (decks of the
  divider bench at tt, run by hand). The low-bound run's 26 ns at 0.5 GHz therefore run at 4 ps.

## Model bench, fitted values

- **The behavioural loop ran on a formula and typed copies, not on its fit.** The pump took
  Iu = vdd / (700 kOhm x rspread), the deck included `spice/loop_filter.sp` at the corner's
  spreads, the PFD's reset gate had a typed 60 ps, the linear model in the drift log used the same
  formula with `linear.filter_values`, and the noise budget shaped with that typed filter. A
  slipped C2 therefore moved the phase margin but not the behavioural loop or the jitter's
  peaking. Fix: the band table carries Iu, the reset pulse and the filter, as fitted by the model
  bench at its corner or stated in `tests/cases/logic_table.json` for the logic bench, and every
  deck, the linear model and the noise budget take them from there. With C2 at 18 pF the model
  bench at ss (schematic, patched copy) now reads 19.8 pF from the filter's ac response, and the
  jitter estimate there moves from 4.04 to 6.43 ps.
- **The phase margin wrapped.** `np.angle` of the open-loop product folds a phase below -180 deg,
  so C1 at 9 pF with C2 at 18 pF (crossover 7.27 MHz) read 359.5 deg, a pass, instead of
  -0.5 deg. Fix: the phase is summed factor by factor, and a margin outside 0 to 180 deg raises.
- **At tt the cases at 25 C ran on interpolated laws.** The drift bands carry laws fitted at -40
  and 125 C, and the oscillator interpolates linearly between them, so at 25 C bands 0, 1 and 11
  to 14 ran 1.9 to 2.3% fast at the middle and top taps and 2.1% slow at the low tap against the
  law fitted at 25 C (model bench at tt, schematic). Fix: the walk and the cold starts take a
  table of the corner's own laws, and only the drift cases take the table with both ends.
- **Laws through three taps broke the walk at ff.** Sweeping every band at 0.42, 0.58 and 0.74 vdd
  only (the law has three terms) cut the band sweep from 149 to 93 CPU s at tt, and tt and ss
  passed. At ff the law through three taps put 6.0 GHz just inside band 1's window top, so the hop
  from K = 12 to 24 took band 1 from the cold start's entries at code 127, locked near 0.72 vdd and
  stepped to band 2; the next five requests came while lock stayed high and were not taken, and
  relock and hop had no value (`signoff sim` model runs at tt, ss and ff, schematic). With the
  least-squares law through all five taps the same corner searched, took band 8 and passed. Fix:
  the bands keep five taps; the sweep leaves out instead the high bands that no case reaches,
  and a case that sets a band left out fails the bench.

## Loop bench

- **The model agreement could not see a pump off by a third.** The figure was the RMS difference
  of the five edge errors after the step as a share of the step, and the first of them holds the
  step in both runs. Fed the linear loop's sampled edge errors at tt (K = 18, code 64, Kvco
  15.9 GHz/V, `linear.edge_response`), a pump at 0.7 and 1.3 times its current scored 10.6% and
  9.4%. Fix: the figure compares the correction (each edge error less the step) as a share of the
  transistors' correction, which scores the same pumps 26.0% and 23.0%, and the step is late at
  tt and ff and early at ss, so that both sides of the pump are compared.
- **The loop bench's model ran on typed blocks.** The behavioural pump took Iu as vdd / (700 kOhm x
  rspread), the PFD a typed 60 ps reset delay and the filter the circuit's own subcircuit. At tt the
  pump's operating points give 0.979 uA a unit at code 56 and the PFD and pump at lock a reset pulse
  of 81.9 ps, against 1.000 uA and about 76 ps typed. Fix: the bench fits Iu at its code, the reset
  pulse and the filter at its corner with the model bench's block runs, and the model decks, the
  expected correction and the settling time use only those values.
- **A short count passed the count row.** The bench printed the worst count less 18 with its sign,
  so a window of 17 cycles printed -1 against a maximum of 0. Fix: the figure is the magnitude.
- **The settling run's tail could not be cut at the preset.** At tt the preset's nearest tap
  (0.4060 V) lies 2.9 mV above the lock voltage (0.4031 V), and the behavioural loop of the settling
  run's start (its deck from the loop bench at tt on commit 735293f, model) comes within 10 ps at
  250 ns. From the lock voltage it does so at 174 ns, from 1 mV above it at 146 ns and from 1 mV
  below at 234 ns, about 30 ns a millivolt. The preset reaches only its five taps, and the
  logic's law through three tap counts is off by up to 1.2% (about 3 mV), so neither the circuit
  nor the logic can land vc1 within the millivolt that would pay. Not fixed: a preset that
  lands vc1 that close needs a finer DAC and a finer estimate of the lock voltage.

## Pump amplifiers and the PFD's reset pulse

- **The pump's amplifier tails left saturation at the window's low end.** The replica amplifier
  and the dump follower took their tails from the iu line, 800 nm unit sinks that need about
  230 mV to saturate. With the inputs at the window's low end (0.279 V at ss) the tail node sat at
  56 mV at ss and -40 C, 174 mV short of saturation, and the tails carried 58% of their current;
  at tt, ss and ff the same node was 123 to 204 mV short (72 to 73% of the current at tt and ss).
  The input devices kept 100 mV or more at both ends, so the comments were right about them and
  wrong about the tail. No row saw it, because the remaining loop gain held the mismatch at 0.14%
  (pfdcp at ss and -40 C, commit bfce741, schematic; margins from the operating points of the
  bench's dc deck). Fix: the tails sit on a short, wide diode of their own (4 fins an Iu at 20 nm,
  about 60 mV of vdsat), and the dump follower's inputs went from 8 to 16 fins. The replica
  amplifier's inputs stay at 16 fins, because its second input drains into pb, which at the
  window's top leaves it 6 to 11 mV when hot; more fins would raise the tail node and push that
  device into triode. At ss and -40 C its tail is still 10.5 mV short at the window's low end
  (75% of its current).
- **pfdcp measured the reset pulse at a node that the pump does not see.** The bench read the
  width of rst (52.2, 69.2 and 97.8 ps at ff, tt and ss), while the loop bench's fit read the up
  and dn pulses at the PFD's outputs at lock (117 ps at ss). The flip-flop outputs stay high for
  the chain's rising path and rst for its falling path, and the two differ by the rise and fall
  delays of each stage: at ss the nand fell in 9.6 ps and rose in 4.3 ps, and the first long
  inverter rose in 20.6 ps and fell in 11.9 ps, 17.8 ps in all (7.2 ps at ff). The output drivers
  then cut the heaviest code's pulse by up to 7 ps. Fix: the bench reads the time for which the
  vctrl switches of each code's largest leg are both on (gates at vdd/2), the figure that the
  dead zone rests on, and the rows reset_pulse_min and reset_pulse_max hold it. On the old PFD it
  read 52.7 to 59.6 ps at ff and 108.1 to 116.7 ps at ss (commit 4d100e9).
- **Three long inverters could not hold 50 to 100 ps.** Every delay of the old chain that was read
  from the previous stage's slow ramp spread 1.9 to 2.0 times from ff to ss, and with the output
  drivers the overlap spread 2.21 times, more than the band's 2. Chains of three long rvt, sram or
  slvt inverters spread 2.0 to 2.6 times, long pmos or long nmos alone 2.4, and a resistor and
  capacitor after each fast inverter 2.4 (the bench's phase deck at 0.58 vdd on the netlist of
  commit 4d100e9 with the chain edited, schematic). With one long slvt nmos (240 nm) driven by a
  sharp edge and read early by a skewed inverter, and the output drivers doubled, which cut the
  spread between codes from 7 to 4 ps at ss, the overlap spreads 1.9 times. Fix: that chain, which gives 51.0 to 53.6 ps at
  ff and 91.1 to 96.8 ps at ss (commit bff14e2).
- **pfdcp_mismatch found no operating point at ss and -40 C.** With the new pump, seed 1 went to
  NaN at every node under each of the bench's five solver settings, and the bench stopped with no
  figure (commit bff14e2). Seeds 2 to 5 ran, and the old pump ran all six seeds there. Not fixed:
  the case stands in signoff/pending (doc/crossings.md).

## Divider speed search

- **The upward search stopped at its own top.** With a top of 40 GHz, K = 13 still divided right
  at 40 GHz at ff with the prescaler's wire-load factor at 1, and the search ended without a
  failing point. The pass at 38 GHz held with a 0.5 ps largest step in place of 2.5 ps (same
  counts, fb edges within 1.6 ps, deck of that run rerun by hand). Fix: the search reaches 80 GHz,
  and a pass at its top still fails the run.
- **`--at wload=1` cannot set the prescaler's factor.** signoff writes a parameter given with
  `--at` as a global `.param` in the corner header, and in ngspice a subcircuit's own default
  hides a global parameter of the same name (checked with a two-level deck). Fix: the divider
  bench takes the factor from DIVIDER_WLOAD and passes it on the prescaler's instance; the loop
  bench's runs at factor 1 were made from a copy of the tree whose subcircuit default is 1.
- **A screen far above the bound stopped the search.** At 63.6 GHz (ff, factor 1) the divider gave
  a single fb edge, the edge count raised an error, and the bench exited without a figure. Fix: in
  the upward search a run whose fb edges cannot be counted is a fail at that frequency, while a
  failed simulation still stops the bench.
- **The counters' lost count was the control sources, not the counters.** The deck of the
  13.2 GHz run (tt, factor 1) with P, S and ld from behavioural sources again counted 131, 31 and
  28 after the periods of 15. Probed, p2_src and p1_src ran off along their last ramp at 35 V/ns
  (to -11.7 and +12.4 V within 340 ps) once the change to 21 had passed their last pwl point,
  because a behavioural pwl goes on along its last segment where a pwl source holds its last
  value (checked with a two-source deck). The shadow latches then captured those levels, and en
  fell to -3.9 V. No hazard of the counters took part. Fix: the behavioural input clock, whose
  last segment was also a ramp, now ends with a flat segment at the end time; the controls keep
  their pwl sources. The divider bench at tt with that change (`build/runs/divider-w2-tt-hold`,
  commit 3849b0f, 90 CPU s) printed the same periods, ld phases and figures as before it.

## Kick count

- **21 kicks read the ring's share about a tenth low.** With seven kicks a node, interpolated
  linearly around the cycle, the kicks missed the peaks of the ring's ISF. At one fitted operating
  point a corner (`make isf-kicks`, schematic) the ring's share rose from 3.33 to 3.76 ps at tt and
  from 3.58 to 4.09 ps at ss between 21 and 84 kicks, and 168 kicks moved it by a further 1.1% and
  0.3%. Fix: 84 kicks (28 a node) in the budget's one kick transient.
- **A ring 3% slow failed the kick run at 84 kicks.** The run refused a ring with fewer rising edges
  than the kicks' nominal span (three cycles a kick), which a ring 3% below 6.0 GHz does not reach
  at 84 kicks (250 edges against 252), so a band law 3% off would have stopped the model bench.
  Fix: only a ring under half the edges is refused as stopped, and the frequency check (within 10%
  of 6.0 GHz) holds the rest.

## Oscillator, regulator offsets and cold duty

- **The top clamp stayed soft after its pair was enlarged.** With the clamp's pair and mirror at 32
  fins and l = 200n for 1.8 mV of sigma a device, vreg at the reach stood 20 mV above vtop at ff and
  ring_reach rose from 11.74 to 11.81 GHz. Cause: the 32-fin Npc needed its gate cb well below vdd to
  outdrive the follower's 160 uA, which took cb down to the comparator's tail node, so vreg itself
  had to rise to make room. Fix: Npc at 96 fins and vtop at 0.77 vdd (from 0.78), which give 11.59
  GHz at ff with 14 mV between vreg and vtop.
- **Duty 42.7% at ss and -40 C** in band 15 at the window's low end, once the cold run's steps were
  judged (osc bench at ss, the regulator change on top of commit bfce741). Cause: the shifter's
  complement inverter runs on vreg and delayed only the edge of out that follows a falling input,
  and at a low, cold vreg that inverter is several times slower than at the window's top. Coupling
  the shifter's two restored outputs alone took the high end from 55.2 to 47.5% and left the cold
  low end at 40.7%. Fix: the true side is delayed by two inverters that match the complement's one,
  the complement's pull-up is strong enough to hold the duty flat over vreg, and the two restored
  outputs are coupled. The duty over 39 steps at ss is now 50.0 to 51.6%.
- **The osc bench stopped at its last step** ("waveform does not cover the step") once the step
  lengths followed the bands' periods. Cause: the stop time was written with six digits and fell
  short of the last step's end. Fix: lengths rounded up to 10 ps and the stop time written in full.
- **vreg 22 mV above vtune at the window's low end at tt, -40 C and 0.665 V** (osc grid, commit
  1e834ef), with 3.1 mV of cycle-mean ringing after band 0's vtune step. Cause: the floor, one
  slvt threshold, lies at the window's low end (0.279 V) when cold, and the comparator switched the
  floor input in beside vtune's, so with both inputs on vreg stood near vfl plus n kT/q ln 2. The
  same floor level was in the design before the floor diode was enlarged. Fix: the comparator
  hands the follower's input over (a switch in each input's source, and a matching one under the
  feedback device), so vreg follows vtune or vfl alone, and the floor is set 5 mV under the
  window's low end at ss and -40 C (170 kOhm into the diode). Note that the hand-over from the floor
  to vtune takes a few ns, because the comparator's 4 uA drives the 128-fin switches' gates.
- **The osc bench stopped at ss, -40 C and 0.665 V** ("2 clock cycles ..., need 3", osc grid on
  commit 61f2263). Cause: band 0's ringing step was read over a fixed 2.5 ns, which holds three
  cycles only above 1.2 GHz. Fix: the ringing steps last long enough for four periods at the band's
  stated lower bound.
- **Duty 55.1% and vreg 11.8 mV under vtune in the first step at ss, -40 C and 0.665 V** (osc grid
  on commit f04c09c). Cause: at power-up vreg overshoots to 0.36 V, undershoots to 0.257 V and is back
  within 1 mV of vtune only after 5 ns, and the first step was read from 2.5 ns. Fix: the first step
  of the low and the cold runs settles 5 ns.

## Model and loop benches at the crossings

- **The model and loop fits read the reset pulse at the PFD's outputs.** They averaged the up and
  dn pulses, which follow the flip-flops' rising path, while the pump's turn-on rests on the time
  both switches conduct; at ss the loop's fit read 117 ps where the pfdcp bench's overlap read
  91 to 97 ps after the PFD change. Fix: the fits take the overlap of both switches of the code's
  largest leg at lock, as the pfdcp bench does (96.7 ps at ss in the model bench on commit 6887ef1).
- **No operating point at ff with R +20% and C +10%.** The loop bench's settling run stopped
  before its first step (gmin and source stepping failed, the transient's operating point too),
  because it held only vc1. Fix: the settling run holds the PFD reset down its whole chain (qu,
  qd, rn, d1 to d3, rst, rstb), shared with the pfdcp and model decks, and shunts every node by
  1 TOhm as the loop's other decks do.
- **No operating point for the pump at lock at ss and -40 C.** With the PFD held reset, the model
  and loop fits still found no operating point (singular matrix at the flip-flops' q nodes) with
  1 TOhm shunts or none. A deck of that run found one with 10 GOhm shunts, which is now the second
  choice of the block runs' retries, after 1 TOhm.
- **The held start found no operating point at the ff corner itself.** With the PFD held reset
  by .ic and 1 TOhm shunts, the settling run that had fixed ff against the passives failed at ff
  (loop-signs on commit 52d8462), and the .nodeset guess of the whole reset chain that then passed a
  3 ns check at ff and every crossing failed on the CI run's own ff deck (commit d790667, so that
  CI run ended SIGNOFF FAIL with the loop rows unmeasured at ff). Of the starts tried on that deck
  only 10 GOhm shunts found one. Fix: the settling run tries the guess, the held start and the guess
  with 10 GOhm shunts in turn (commit 19b6314, where ff took the third). The cause was not
  isolated: ngspice names the reference driver's input node when gmin and source stepping fail.
- **A retry ran the log as its deck.** The retry loop of the block runs read the failed run's log
  into the variable that held the deck, so every later attempt ran the lowercased log and failed
  with unknown models. Fix: the log has a name of its own.

## Serial port

- **Frames checked before they took effect.** The first run of `tb/zaptile_ctrl_tb.sv` on frames
  failed 13 of 25 checks: the send task returned 16 ns after sle rose, before the registers had
  taken the frame, so each wait for lock saw the lock of the old ratio and returned at once. Fix:
  the task waits 40 ns after sle rises (4 ref_clk periods for the frame, 2 more for the hop to raise
  busy).
- **pd could not land in a hop's load.** The logic bench's pd case sent pd 1 after a hop and waited
  for ld, but a hop that the table serves loads the divider about 75 cycles after sle rises, while
  the next frame takes 136 cycles to shift, so the wait outlasted the run (logic bench runs
  serial-logic-1 and -2 on commit afc450d, hops to K = 24 and then K = 18). Every reachable ratio
  lies in the entries counted at K = 18 and at K = 24 in the stated table. Fix: the case hops into
  the gap (K = 20), and pd is taken in the load that restores K = 18 after the search fails; K = 17
  is then written in power-down.

## Calibration table size

- **The logic was too large for the stock flow** (design review X1). Synthesis in the flow (yosys
  through read_slang and abc on the kit's slow Liberty corner) gave 15,670 cells, 1,676 flip-flops
  and 1,980 um2 on commit 97715f9, 13,218 of the cells in `zaptile_cal` (without its log2). Cause:
  the table held 16 bands x 5 taps x 14 bits in flip-flops with a write enable on every bit, every
  tap of an entry was read at once through 16-way multiplexers, and the trim used four multipliers.
  Fix: every band's five taps circulate past one write point and one registered read port, so the
  table needs one multiplexer a band and one 16-way multiplexer on the read side. An entry holds
  log2 of its long count above 8 octaves in 13 bits, and the trim works on a copy of one entry that
  is read a tap at a time. One multiplier serves the window ends and the slope squared, and the
  code search runs on adders. On commit 600ee87 the logic takes 11,098 cells, 1,765 flip-flops and
  1,565 um2, and synthesis 26 CPU s against 55. The trim test gives the former table's codes on
  every line (302 of 302), and the logic bench passes its 17 cases with the former drift states.
- **About 4,000 cells is not met.** The table's 1,040 bits take about 1,800 cells, the
  sequencer, lock detector and fb counter 1,770, the log2 626 and the multiplier 1,150 (each from
  the flow's hierarchical synthesis), and the trim, drift and code-search datapath most of the
  rest. Each kit flip-flop has only an inverted output, so a register costs an inverter as well
  unless its value is held inverted, as the table's odd taps are.
- **A serial datapath lost a drift case.** With one adder for the products, a division and a square
  root (9,403 cells), a trim took 60 reference cycles instead of 10. The logic bench's
  drift-down case then stepped the band 310 ns late, colder, and the loop stayed below the window
  until the lock wait gave up. The sequencer testbench's stale-entry case, whose request came
  during a segment trim, found `busy` low. Fix: the multiplier and the search on adders bring the
  trim back to 14 cycles, and the drift and hop sequences are as before.
- **With 9 fraction bits an out-of-band code moved by 16.** Storing log2 with 9 fraction bits
  changed a code extrapolated outside its band (K = 18 on band 2 of the trim test) from 127 to
  111, so the entries keep all ten.

## Logic size, second attempt

- **A shift-add multiplier lost the drift-down case.** With the trim's products on a shift-add
  unit (a cycle for each bit of the second factor) and the room in 30 bits, the logic took 10,238
  cells in the flow's synthesis against 11,189, with the trim test's codes unchanged. A drift step
  then took about 120 cycles, and in the logic bench's drift_down run the step from band 8 to 7 did
  not come before lock fell at 64.10 us, at -30 C with vc1 at the window's low end (run
  `build/runs/cells-logic-v2`). Cause: the band was stepped on the edge that loaded the new code,
  so the step waited for the shifted entry's trim. Fix: the band steps at the window end and the
  code and segment follow when the trim is done. The case passes with the step to band 7 at
  64.61 us (10,205 cells, commit a6b13d3).
- **The hop's read wait ran out.** The read of an entry with its window ends takes about 40 cycles
  on the shift-add multiplier, longer than the sequencer's wait of 20, which would send an in-band
  hop to a band choice. Fix: the wait is 48 cycles, and the trim testbench checks in_band 48
  cycles after the band is presented.
- **A ROM of steps made the log2 larger.** Reading the step between table entries from a second
  ROM instead of subtracting two reads of one table gave 647 cells against 626, so the log2 keeps
  its two reads.
- **The reset test counted a combinational word.** Its flop list held the multiplier's product
  (28 bits, never a flop) and left out `measured` and `with_ends`. The list now holds the
  multiplier's registers and both flags, 792 flops in all.

## Logic through the stock flow

- **The trim's multiply and accumulate misses 4 ns at the slow corner.** In one ref_clk cycle
  `zaptile_cal` reads the entry's tap, picks the factor to square, multiplies 14 by 14 bits and
  adds the product into the 37-bit total. With regular-threshold cells that path is about 6.7 ns at
  the slow Liberty corner (SS, 0.63 V, 100 C) after the post-tree repair (worst setup slack
  -2756 ps at `cal.total[35]`, -3026 ps after the global route's repair, run `build/runs/flow1`
  on commit e43eabd). Letting the repair swap cells to super-low threshold left -617 ps after
  the tree, and super-low-threshold cells throughout left -52.5 ps. Fix: the flow maps to
  super-low-threshold cells (ASAP7_USE_VT = SLVT) and runs the repair's last gasp. A register
  between the multiplier and the accumulator in `zaptile_cal` would let regular cells meet it.
  The shift-add multiplier of the logic's second size attempt removed that path: the flow on the
  merge of the flow scripts with commit d41a1b1 met setup by 0.487 ns at the slow corner with
  super-low-threshold cells (run `build/runs/flow-slvt`), while regular-threshold cells still
  missed it by 452 ps after the global route's repair at `cal.multiplicand` (a run stopped in
  detailed route).
- **The CI run went over its CPU budget.** `.ci/run` on commit 6cb4821 ended SIGNOFF OPEN with
  every flow row met, but took 185.2 CPU minutes (181.1 user, 4.2 system) against 180. The flow
  bench ran OpenROAD on eight threads beside the other benches and spent 3,480 CPU s, against
  2,596 on three threads run alone: global placement took 464 CPU s against 38, and detailed
  route 2,466 against 2,217. Fix: the flow takes at most two threads.
- **The release check could not read the attempt records.** `signoff run signoff/zaptile.toml
  --release` on commit 28f1d13 ended SIGNOFF FAIL: every row but pump_powerup_mismatch passed and
  the faults 4 of 4, but pump_powerup_mismatch's `out_of_reach` named its three attempts as
  anchors in one file (`...md#attempt-1-...`), and sign-off reads each entry as a file of its own.
  Fix: each attempt is a file of its own in `doc/attempts/pump_powerup_mismatch/`, beside its
  analysis.

## Ring and regulator for noise

- **vreg 41 mV under vtune at the window top at ss** once every ring width was four times larger
  (band 15, 6.76 GHz against 7.43 GHz, about 310 uA from vreg). Cause: the 48-fin pass device could
  not carry the ring's new current within the follower's gate range. Fix: a 192-fin pass device,
  sized for the 1.1 mA that the ring draws at the reach at ff.
- **Regulator noise of 7.7 nV/rtHz at vreg at ss** with the scaled ring. Cause: the follower's
  pmos mirror and input pair, and the constant-gm bias's noise, which reached vreg through the
  tail: the tail's current is hundreds of times the bias branch, and the pair is skewed on purpose,
  so the tail's noise does not cancel at the pass gate. Fix: the follower at four times its
  current and widths (640 uA), and the tail biased from a local 64 uA copy of nbias through a
  40 MOhm and 0.2 pF low-pass (about 20 kHz), 3.87 nV/rtHz at ss.
- **The filtered bias started in 20 ns or more.** The first filters on nbias (500 kOhm with 4 pF,
  then 4 MOhm with 1 pF, each with a bypass switch) left the constant-gm bias, at 2 uA a branch, to
  charge the filter and the tail's gate. The osc bench stopped at ff (vreg did not follow a 10 mV
  step), and at ss it read vreg 111 mV off and a reach of 5.78 GHz. Fix: the local
  64 uA copy charges them, the filter's capacitor is 0.2 pF, and the bypass switch is held on by
  pd_n's rising edge through 100 fF and 1 MOhm; vreg follows within about 2 ns of pd_n.
- **Reach of 11.89 GHz at ff** with the larger follower, against 12 GHz. Cause: the top clamp's
  pull-up was sized against the old follower, so the follower held vreg 11 mV above vtop. Fix: the
  clamp's pull-up at 768 fins and its comparator at 16 uA (reach 11.11 GHz at ff).
- **Reach read during start-up.** The osc bench read the reach 1.3 ns after the start of the high
  run, while vreg still overshot to 0.615 V at ff (12.5 GHz for about 0.5 ns) and had not yet risen
  at ss and -40 C (5.45 GHz). The larger regulator takes about 2 ns to start from pd_n, and its
  clamp settles in about 1 ns more. Fix: the high run's first step settles 5 ns, as the low run's
  already did; the overshoot at power-up remains and is not judged by any row.
- **The walk's top state reaches pump code 127.** With the scaled ring the walk up from K = 12
  holds band 0 at tt up to K = 18 (vtune 0.501 V, 8.05 GHz/V) and band 2 at ss up to K = 16 (0.474
  V, 7.41 GHz/V), where the ring's gain is lowest, and the trim sets code 127 there; the bandwidth
  is 8.66 and 8.46 MHz, so the code is not clipped far, but it sits at the end of the pump's range
  (model bench on commit 63ab3ea). The earlier ring held code 109 in the same state at tt (vtune
  0.486 V, model bench on commit 37b2832). A fixed load of 76 fins, which runs band 0 about 2%
  faster, took tt's highest code to 112 but put ff's at 127, and left ss_cold's K = 24 state at 7.18
  MHz after the trim, which raised the jitter estimate there from 3.02 to 3.35 ps (model bench on
  commit 4c88a67). Not fixed: the load stays at 80 fins for the jitter margin. Raising Iu R1 by a
  few percent and lowering the trim's constant G in the logic by as much would move every code
  down at the same bandwidth.

## Loop bench at ss_cold

- **No operating point for the whole top at ss_cold** (loop bench on commit 37b2832). The run
  held the ring, level shifter, buffer and divider at the pre-run's snapshot and left the
  regulator and the blocks to the operating point, the blocks with nodesets from their own. The
  first Newton solve met a singular matrix (named at the internal and thermal nodes of the ring's
  gate-load devices), and gmin and source stepping failed. Each try cost about 146 CPU s, and the bench repeated it at 2 ps because the
  failed operating point also reads "timestep too small". On that deck, run by hand, nodesets for
  the regulator from the snapshot, vreg or the whole regulator held, KLU, and nodesets of every
  node from an operating point found with 10 GOhm shunts all failed. With every node held at
  the 10 GOhm solution the operating point was found. The cause was not isolated further; the
  nodes that the shunts move are those that only leakage defines at -40 C on slow devices (below). Fix: every node is held through the top's
  operating point, which then solves only the devices' internal nodes and the drivers around the
  top. The regulator, chain and divider are held at the pre-run's snapshot, and the blocks at
  their own operating point taken at the top's vc1. The run itself keeps the 1 TOhm shunts of the
  loop's other decks. A failed operating point is no longer repeated at a smaller step.
- **The blocks' operating point at ss_cold depends on vc1.** With 1 TOhm shunts it was found at
  vc1 0.3813 V and not at 0.3812 V. The nodes that move with the shunt are those that leakage
  alone defines: the window comparators' stack nodes (xwin.xs2.m at 0.576 V with 1 TOhm, 0.115 V
  with 100 GOhm and 0.013 V with 10 GOhm) and the stacks of the preset's decoders. Fix: the bias
  point tries 1 TOhm, then 100 GOhm, then 10 GOhm. No run keeps the larger shunts: they set only
  the start of those nodes.
- **The settling run found no operating point at ss_cold with the preset off.** The PFD's reset
  as a nodeset and the PFD held reset with 1 TOhm shunts both failed. Fix: the settling run holds
  every node of the blocks at their own operating point with vc1 landed, as the whole top does.
- **The whole top's edges walked 1.4 ps a cycle at ss_cold** (commit 8bc2a82: lock_walk 11.3 ps,
  model_agreement 20.25%). The band's fitted law has a worst residual of 5.24% there, and its
  slope at the lock point, 6.71 /V in ln f, is 24% steeper than the 5.43 /V between the pre-run's
  point and the whole top's own lock. The lock voltage moved from the pre-run's frequency by the
  law's slope came out 0.05 mV high (0.033% in frequency), and the step comparison's model ran
  with that slope, so its correction was faster than the transistors'. Fix: the lock voltage is
  moved by the slope of a monotone cubic through the tuning points (5.48 /V at ss_cold, 3.49 /V
  at tt against the law's 3.76 /V), and the step comparison's model is an exponential law through
  the pre-run's frequency with that slope.
- **The settling run's tail set the loop bench's CPU** (see Loop bench: the preset's nearest tap
  lies a few millivolts from the lock voltage, about 30 ns a millivolt). Fix: the settling run
  lands vc1 on the fitted lock voltage itself, with the preset off, and the preset's own settling
  stays the preset bench's row. The model comes within 10 ps at 178 ns at tt and 210 ns at
  ss_cold instead of 326 and 442 ns, so the settling run ends at 226 and 258 ns instead of 374
  and 490 ns. The settled test is unchanged: twelve reference cycles after the model is within
  10 ps, never before 150 ns, and the worst of the last ten edges within 40 ps. By the bench's
  own count (`signoff sim` loop, schematic and fitted model), the bench at tt took
  1122 CPU s on commit 37b2832 (settling run 614, pre-run 69, whole top 352) beside a second loop
  run, and 702 CPU s on commit 92847db run alone on three cores (settling run 291, pre-run 54,
  whole top 294). At ss_cold it spent about 1200 CPU s on commit 37b2832 before it stopped without
  a figure (settling run 762, two failed whole-top operating points 146 and 153), and 758 CPU s on
  commit 92847db (settling run 312, pre-run 57, whole top 328). The pre-run was not shortened: it
  must hold the divider's first fb edge after the cold start, which came at 5.9 ns at tt and
  8.0 ns at ss_cold, and the next one at tt at 9.9 ns.

## Fourth corner, block benches

- **The regulator oscillated at ss_cold under threshold offsets.** In `pfdcp_mismatch` at ss_cold
  (schematic, commit 784a587), seed 1 gave a charge slope of 33.6 uA at code 12 and seed 4 a net
  charge of the wrong sign, and seed 1 found no operating point on the bench's other solver
  settings. A rerun of seed 4 with vreg recorded showed the follower oscillating from about 4 ns
  on, 75 mV peak to peak at vreg and 196 mV at the pass gate, under the bench's 500 Ohm and 100 fF
  stand-in load (0.77 mA at vtune 0.386 V), and the oscillation reached vtune through the input
  pair's gate (1.6 mV peak to peak), where it read as pump charge. With the same seed, a Miller
  capacitor of 0.6 pF still oscillated, while Rz at 1 kOhm, a 1.5 kOhm load or 400 fF on vreg each
  left 0.11 mV. The pass device had grown to 192 fins for the ring's new current, with the
  compensation kept from the 48-fin design. A first fix of 400 fF on vreg (commit 5a44bae) let
  every seed run on the first solver setting at ss_cold, but `.ci/run` on that commit (stopped
  once the bench had failed) failed the pfdcp bench and `pfdcp_mismatch` at ff: at 0.58 vdd code
  41 gave a charge slope of 84.6 uA and code 12 of 22.6 uA, about 1.6 times their pump currents,
  under the same load at 0.85 mA. Fix: Rz at 1 kOhm with the 400 fF kept (commit 6bb25ed). The
  pfdcp bench at ff then read 3.85 ps with every slope a pump current, `pfdcp_mismatch` at ff 2.60
  ps, and the osc bench at ff 0.014 mV of ringing, while the regulator_no_miller fault still rang
  11.7 mV there. At ss_cold seed 1 then found no operating point through 1 TOhm shunts on any
  solver setting (the loop bench's blocks showed the same at ss_cold, with stack nodes set by
  leakage alone), so the pfdcp decks' last try takes 10 GOhm, which leaks under 40 pA from vctrl.
- **The settling run stalled at ff.** With R2 at 400 Ohm the loop bench's settling run at ff
  stopped at 2.16 ns with "timestep too small" at the reference driver's input (ref_a) at its 4 ps
  step (commit 784a587). Fix: a settling run that stalls is run again at 3 ps from the same start
  (856 CPU s for the whole bench at ff, the settling run 371 s of it).
- **`make tuning` stopped on the scaled ring.** The full sweep (`OSC_SWEEP=full`, every band at
  seven control levels at tt, commit 9827eb9) stopped with "3 rising edges after 8.8e-09 s, need 4":
  the step that leaves the 0 V control (band 0 at 0.42 vdd) read vreg at the floor, 0.26 V, for
  its whole 3 ns. Cause: the floor's comparator hands the follower's input back to vtune in about
  4 ns at tt (a run with its outputs saved: fo falls from 0.44 V to 0.02 V between 8 and 12 ns, as
  its 4 uA tail drives the 512-fin input switches), and the step settled for 0.8 ns. The first fix
  (6 ns for that step, commit e9948dc) then failed at ss_cold, where band 0 at the low tap runs at
  1.19 GHz and 3 ns held three edges, and at ff, where band 1 stopped with "timestep too small" at
  the top clamp's step at a 3.0 ps cap; the next (commit a6d17b5) read the 0 V step at
  ss_cold before vreg had settled (1.01 GHz) and the 0.50 vdd step during the handover, which
  comes there because the floor sits at the low tap cold (vreg 22.8 mV under vtune). Fix (commit
  2b15842): the first two steps run 10 ns and settle 6, the others run 5 and settle 2.5, and a band
  that stalls is run again at two thirds of its step; the sweep runs at tt, ss, ff and ss_cold, and
  the tuning plot comes from it. At ss_cold the sweep reads band 0 at the low tap at 1.18 GHz with
  vreg 0.2759 V, 3.4 mV under vtune and 4 mV under the floor, against 1.28 GHz and 0.2819 V in the
  CI osc bench, whose run starts at the tap: arriving from the floor, the two inputs' switches are
  both partly on there. Both figures meet range_low and ring_floor; the window's low end and the
  floor at ss_cold are design review Y1's matter.
- **The model bench ran most of its band sweep twice at ss and ss_cold.** In the CI run on commit
  cf3f817 the low sweep read two edges where it needs three in 34 of its 40 segments at ss and 23
  at ss_cold, and ran them again (63 and 55 CPU s, and 11 and 14 in the high sweep). Cause: a
  segment held 2.4 periods of its guessed frequency after its settling, and the first edge of each
  kind can come up to a period late, so two whole cycles need three periods at the worst phase.
  Fix: the dwell holds periods + 1 of them (commit 76f4071); the model bench alone at ss then ran
  no segment twice, its band sweep took 140 CPU s and every figure matched the CI run's. The
  drift sweeps, whose margins already covered the phase, grew with it (tt 91 to 147 CPU s in the
  CI run on commit f4e1c42); their margins are scaled by 2.4 / 3 (commit c400f8a), which gives
  their segments the lengths they had before.
- **The band table's bits mapped to the largest flip-flop with an inverter each.** With the table's
  reset removed, the flow's synthesis gave 10,988 cells against 10,157: dfflibmap took the x4
  flip-flop with a true output (0.36 um2) for all 1,040 bits instead of the x1 with an inverted
  output (0.29 um2), and added an inverter on each bit that the table holds inverted so that the
  kit's inverted output needs none. Cause: the mapper prefers a cell whose output matches the
  flip-flop's. Fix: the flow's list of cells not to use names the true-output x4 flip-flops
  (`flow/config.mk`), which gives 10,241 cells with 1,040 x1 flip-flops.
