Design review
=============

The plan was reviewed before any circuit existed, in two rounds (R1 to R13, then S1 to S3). The
first transistor loop was then reviewed as built (T1 to T8), and the plan's new parts (the logic,
the control sequences, the model and the CI budget) were reviewed once more (U1 to U5). The design
as built was reviewed a third time (V1 to V16), and the plan's fixes of that review once more (W1 to
W5); a first pass of the logic through the stock flow gave X1. The built design was reviewed once
more (Y1 to Y17), and the plan's fixes of that review again (Z1 to Z5). Each finding stays open until the
test or run in its fifth column exists and shows the fix. Open items are also listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

   * - finding
     - failing case
     - severity
     - fix
     - shown by
     - state
   * - R1
     - band search at K = 18: ref-clocked logic sees only the 2.5 MHz beat of fb, and an equal-count lock rule chatters
     - high
     - fb clocks its own Gray counter, read through two flops; windows cut on ref's falling edge; lock at a difference of 1 or less for 4 windows, loss at 2
     - logic bench cases with fb at fref and at +-20 ps; reset test over fb-domain flops; flow timing both clocks
     - shown in the model: the logic bench (stated band table) locks with fb exactly at fref and 20 ps off, no chatter, and the reset test covers the fb-domain flops (one CI run); shown in the flow: ref_clk at 4 ns and fb at 1 ns are timed routed at the slow and fast corners with a 5% derate, the Gray bits read through two ref flops within a 1 ns bound with 17.8 ps of spread at slow, 0.731 ns of fb setup slack and 0.905 ns on the bound (flow bench in the CI run on commit 6cb4821, extracted layout)
   * - R2
     - trim holding Kvco/K only gives 40 to 45 deg at ss and 5.3 to 16.8 MHz over the crossings
     - high
     - ``pump_bias`` makes Iu = Vr/Rb with Rb of R1's kind; filter reshaped (fc/fz about 5, C1/C2 about 50, R2-C3 pole >= 20 fc, regulator >= 25 fc)
     - bandwidth and phase_margin rows at every ratio and corner; crossings run
     - shown at the corners by the model bench (CI run on commit 19b6314): bandwidth 8.53 to 8.73, 8.47 to 8.60 and 6.66 to 8.90 MHz and phase margin at least 61.0, 60.5 and 58.7 deg at tt, ss and ff over every ratio; at the four crossings (``make crossings``, commits c217125 and 52d8462) bandwidth 7.16 to 9.02 MHz and phase margin at least 59.3 deg (doc/crossings.md)
   * - R3
     - Kvco of a ring on its supply is 26 to 43 GHz/V, so the first-cut filter gives 11 ps
     - high
     - Kvco taken from the osc bench; R1, R2 about 1 kOhm, C1 about 90 pF; regulator noise <= 5 nV/rtHz
     - jitter row (estimate) split by source
     - shown in the model (CI run on commit 19b6314): jitter estimate 4.26, 4.48 and 3.93 ps at tt, ss and ff against 5 ps, split by source; the ring's share rests on 84 kicks, which doubling moves by 1.1% at tt and 0.3% at ss (``make isf-kicks``, doc/noise_budget.md); at ss and -40 C, a crossing outside CI, the estimate is 5.24 ps against 5 ps (``crossing_jitter_ss_cold`` in signoff/pending)
   * - R4
     - calibration drives the ring past the divider's fmax, so a dynamic divider drops pulses and the loop locks up at a rail
     - high
     - regulator floor and top bound the ring to 1.0 to 12 GHz; the divider counts over the same span
     - ring_reach, ring_floor (osc bench) and divider_speed, divider_low (divider bench) at every corner
     - shown on the schematic (one CI run): reach 9.81, 7.84, 11.65 GHz and floor 1.51, 1.41, 1.81 GHz at tt, ss, ff; the divider counts every ratio at 13.2 GHz and K = 13 at 0.5 GHz; band 0 at the cold floor runs at 1.28 GHz (osc_floor_cold)
   * - R5
     - a preset on vctrl moves C1 only 27 to 34% in 50 ns and the pump drags the tap
     - high
     - the filter exposes vc1; the preset drives vc1 and bypasses R1; code 0 while pre_en is high; leakage budget split
     - preset bench from both window ends at ss (preset_settle row); pfdcp bench with preset and window as loads
     - shown on the schematic (one CI run): vc1 within 2 mV in 49.5 ns at ss; static phase error 7.1, 11.6 and 6.2 ps with the preset off
   * - R6
     - a hop changes P and S on the ref edge where the counters reload, tearing the load
     - high
     - P and S change on ref's falling edge; the counters take them into shadow latches mid-count
     - divider bench sweeping the P, S change across the reload (divider_reload row)
     - shown on the schematic (divider bench, one CI run): 12 P and S changes under the ld protocol, no torn count at tt, ss and ff
   * - R7
     - nothing follows temperature after calibration, so a warm-up loses lock and a stale band is picked again
     - medium
     - window comparators on vtune; the logic steps a band toward the centre; loss of lock drops the entry
     - drift rows (model); drift case in the logic bench
     - shown in the model (one CI run): drift -40 to 125 C and back at K = 12 and 24, 0 failures of 2 at tt, ss and ff with frequency checked; logic bench drift cases in both directions pass
   * - R8
     - count resolution of the trim and the pump's code range do not add up
     - medium
     - calibration at K = 12 with W = 512, search at W = 64; 7-bit code with the smallest code in use >= 12
     - bandwidth row at K = 12 and 24; trim case in the logic bench
     - shown in the model (one CI run): bandwidth rows met at K = 12 and 24 at every corner; trim testbench against a floating-point reference
   * - R9
     - an unreachable request can't be made on purpose, and a refusal leaves the clock free-running
     - medium
     - frame check refuses K > 24 and illegal P, S (``refused``); a band limit makes a request unreachable; on ``fail`` the last good setting relocks
     - bringup_refusal row; logic cases for both refusals
     - shown in the model: the logic bench's request that no band reaches raises fail and relocks at the old frequency, and eight refused frames in lock (short, long, two unknown addresses, P low and high, S high, K above 24) raise refused apart from fail and move no output (logic bench on commit a0ffc62); the bring-up code reports bringup_refusal 3 (K = 20 in the stated table's gap, up and down, and 6.0 GHz with band limit 0, each with fail and a relock at the last good ratio), and its frames with K = 25, P = 2, S = 5, address 7, 15 and 17 bits are refused and cleared by the next frame with lock held (bring-up bench on commit 6162048, stated table)
   * - R10
     - the transistor loop at 1 ps steps and repeated fits could push CI near its limit
     - medium
     - time the whole loop first and take the two-run form past 30 minutes a corner; short fits
     - per-bench times in the README
     - shown (README): CPU time of each bench from a clean run; the loop bench keeps the two-run form
   * - R11
     - the hop row measured no band search and 256-cycle windows could not meet 2 us
     - low
     - the hop row clears the table; searches at W = 64 and K = 12
     - hop row (stretch)
     - open: the hop (stretch) takes 24 to 35 us with the table cleared (one CI run), because a search with 512-cycle counts of three bands takes about 35 us
   * - R12
     - the regulator's pole moves with the ring's current, so one fitted pole flatters phase margin at low K
     - medium
     - the model fits the regulator's response at each ratio's load
     - model_agreement; phase_margin rows with per-ratio fits
     - shown in the model and on the schematic (one CI run): the model fits the regulator's pole at the loads of K = 12 and 24 and interpolates it per ratio; the step response of model and whole top agrees within 5.1% (CI run on commit 54481f9) at tt, 5.0% at ss (its model deck rerun alone at 1 ps) and 6.8% at ff (model_agreement)
   * - R13
     - a slope averaged over the window misstates Kvco by up to 2x at the lock point
     - high
     - taps no more than 0.1 V apart; code = round(G / ln(c_b / c_a)) from the two taps that bracket the target
     - bandwidth row at both ends of each band in use; trim case with a curved tuning law
     - shown in the model (one CI run): bandwidth rows over every ratio with the codes that the logic trims from three taps; the logic bench's curved-law cases pass
   * - S1
     - P and S change at the moment the shadow latches capture them (4.0 GHz to 3.75 GHz hop, P 100 to 011), so P = 7 or 0 can be loaded
     - high
     - the counters capture only on a request ``ld``, synchronised to their own clock, raised after P and S are stable
     - divider bench sweeping the rise of ``ld`` across the capture instant (divider_reload row)
     - shown on the schematic (divider bench, one CI run): no torn count at tt, ss and ff
   * - S2
     - a hop inside one band keeps the old pump code, so fc walks from 9 to 5.1 or 15.8 MHz
     - high
     - every hop, inside a band too, loads the code computed from the taps that bracket the new target
     - bandwidth row evaluated with the codes the logic holds after a walk up and down the range
     - shown in the model (one CI run): bandwidth and phase margin computed with the band and code that the logic holds at every ratio after a walk up and down
   * - S3
     - re-trimming after drift opens the loop and moves a running tile's clock to 4.2 to 8.5 GHz for up to 4 us
     - high
     - drift steps the band with the loop closed and sets the code from stored tap counts; the next search re-measures
     - drift row checking output frequency as well as lock
     - shown in the model (one CI run): drift rows check the output frequency, 0 failures at tt, ss and ff
   * - T1
     - the pump's replica and dump-node loops slew at 2 to 8 mV/ns, so after a code change UP stays unequal to DN for tens to hundreds of ns
     - high
     - internal loops settle within 10 ns of a code change or power-up (more bias current); the model's pump takes the fitted settling
     - pfdcp code step 12 to 127 and back, UP against DN 10 ns after the change (pump_step row)
     - partly shown on the schematic (one CI run): UP against DN 10 ns after a code step 12 to 127 and back is within 0.17, 0.59 and 0.05% at tt, ss and ff (pump_step_mismatch); open at power-up, where UP is 17.9, 15.9 and 8.7% short of DN 10 ns after pd_n rises (pump_powerup_mismatch row; nine start-up circuits tried, doc/failures.md)
   * - T2
     - both window comparators fire on every ref edge with vtune (1 pF behind R2) on their gates, a spur source at fref
     - medium
     - the window senses vc1, whose 90 pF takes the kick
     - spur split by source in the loop bench's log
     - shown on the schematic (loop bench, one CI run): the window senses vc1, and its share of the spur is -128, -133 and -115 dBc at tt, ss and ff against a total of -62.9, -68.2 and -55.5 dBc
   * - T3
     - the ten-cycle transistor run is not in lock: its edge error walks from 7 to about 270 ps, so spur_dbc measures start-up drift
     - high
     - the ten cycles start after a closed-loop stretch on transistors; the edge deviation's trend is removed before its fref component is taken
     - loop bench: walk of the edge error over the ten cycles (lock_walk row)
     - shown on the schematic (CI run on commit 54481f9): the whole top starts from its operating point with the reference placed for its driver's delay and the lock voltage from whole divider cycles; count 0, correction 1, spur -60 to -76 dBc and the walk of the ten edge errors 2.2, 2.6 and 5.3 ps at tt, ss and ff (lock_walk)
   * - T4
     - unit sources in weak inversion and a single-unit replica: threshold offsets move UP against DN by about half (90.8 ps at tt); the bias amplifier's offset moves Iu by about 30%
     - high
     - a larger-area pump that converges at ff through its start, a replica scaled with the legs in use, a bias reference well above its amplifier's offset
     - pfdcp_mismatch at tt, ss and ff with the Iu spread printed
     - shown on the schematic (one CI run): static phase error with threshold offsets 10.5, 13.4 and 7.2 ps at tt, ss and ff over six seeds, Iu spread over the seeds 5.7, 7.8 and 4.5%; Vr raised to 2 vdd/7
   * - T5
     - one clean run takes about four CPU hours, over 120 minutes on a 2-core machine
     - high
     - a CPU budget of about 200 minutes, band sweeps in one run, full sweeps as make targets
     - CPU time of each bench in the README, from a clean run
     - shown by runs: the whole run took 287 CPU minutes on commit 54481f9 (three attempts in doc/attempts/ci_cpu.md), then 85.9 on commit e7ac0c2 and 100.4 on commit 19b6314 against the 180 of architecture.md; the README gives each bench's CPU time from the last
   * - T6
     - the loop bench's settling run stops with a timestep failure at ff
     - high
     - the driver's source edge and the step are fixed in the bench, never in the design
     - loop rows at ff
     - shown on the schematic (one CI run): the settling run runs at ff with a 4 ps step and 60 ps source edges; every loop row has a value at ff
   * - T7
     - at ss and -40 C the level shifter stops at the regulator's floor and band 0 runs at 0.72 GHz
     - medium
     - a shifter that works at the floor at every temperature and a floor that keeps band 0 at or above 1.0 GHz cold
     - osc bench at ss with the cold floor run (project rows)
     - shown on the schematic (one CI run): at ss and -40 C band 0 at the control's floor runs at 1.28 GHz with 6 full-swing clk_out edges (osc_floor_cold rows); the level shifter itself is unchanged
   * - T8
     - with low resistors vreg stands 41 to 73 mV above vtune at the window top at ss, and duty reaches 55.57%
     - medium
     - find what sets the offset and hold vreg within 10 mV of vtune over the window
     - osc bench's largest vreg minus vtune at every corner and the passives crossing
     - shown on the schematic (one CI run): largest vreg minus vtune 4.7, 8.0 and 5.5 mV at tt, ss and ff (osc_vreg_offset row); 7.7 mV at ss with low resistors (a target of its own then, run once); after the regulator changes 2.53, 4.15 and 2.15 mV (CI run on commit 19b6314) and 5.70 mV at ss with low resistors (``make crossings``)
   * - U1
     - the CI budget left out the fault reruns and the phase-step run, and cold starts that count a full table at W = 512 simulate 2.1 ms
     - high
     - one whole-top run for the ten cycles, the correction and the step; faults aimed at one-corner rows or short benches; a cold start that searches at W = 64 and counts only the chosen band and its neighbours at W = 512
     - CPU time per bench in the README
     - shown by runs: one whole-top run serves the ten cycles, the correction and the step, the cold starts search at W = 64 and the circuit faults are aimed at short benches or one-corner rows; the CI run on commit 19b6314 took 100.4 CPU minutes with the fault reruns (546 s of them) against 180
   * - U2
     - a hop after drift targets a band that no longer reaches it; vctrl rails, lock never comes and fail stays low
     - high
     - a band brackets only between 0.44 and 0.72 vdd; every wait for lock has a timeout that drops the entry and searches; stale entries after a drift step
     - logic bench case: warm, then hop near the top of a band
     - shown in the model: the logic bench's hop after warming to a band whose stale entry no longer reaches the target searches and locks
   * - U3
     - the code stays fixed while vc1 drifts across the window, so fc moves from 10.3 to 5.2 MHz
     - high
     - the window's references follow the segment that the logic selects and the logic loads that segment's code at each crossing
     - drift cases printing fc and phase margin at every state
     - shown in the model (one CI run): the window follows the segment that the logic selects, and the drift cases print fc and phase margin at every state they pass through
   * - U4
     - a chord trim misses its +-15% residual and a W = 64 count sets codes off by +10 to -8%
     - medium
     - slope at the target from three neighbouring taps; W = 64 counts only choose a band
     - bandwidth rows at both ends of each band; the logic bench's curved-law case
     - shown in the model: W = 64 counts only choose a band; the trim takes the slope from three taps, and the trim testbench and curved-law cases pass
   * - U5
     - a calibration failure at cold start has no last good state to restore
     - medium
     - with no lock since reset the fallback is K = 12 in the band that brackets 3.0 GHz, fail high
     - logic bench's calibration-failure case after reset, every output checked
     - shown in the model: the logic bench's case with an unreachable request right after reset falls back to K = 12 in the band that brackets 3.0 GHz with fail high, every output checked
   * - V1
     - a clean ``.ci/run`` takes 287 CPU minutes, about 145 minutes on a 2-core machine against CI's 120
     - high
     - CI budget of 180 CPU minutes: one whole-top run of about 12 cycles holding the phase step, faults aimed at rows judged at one corner or at short checks, the model bench fitting only what its rows use, a shorter settling tail
     - the README's CPU table from a clean run
     - shown by a run: the whole ``.ci/run`` in a fresh clone with an empty HOME (commit e7ac0c2, 8 cores) took 85.9 CPU minutes by ``time`` and 24 minutes of wall time, and on commit 19b6314, with 84 kicks and the repairs of V11 to V16, 100.4 CPU minutes and 27 minutes, SIGNOFF OPEN with every row measured at each of its corners both times; the README's CPU table and ``doc/attempts/ci_cpu.md`` give it bench by bench. The settling run's tail is not shortened: the preset's taps and the logic's law cannot land vc1 within the millivolt that would pay (``doc/failures.md``)
   * - V2
     - the model agreement scores a pump at half or 1.5 times its current at 14.5% and 13.2%, inside 20%
     - high
     - the agreement compares the loop's correction after the step (edge error less the step), model against transistors, as a share of the transistors' correction
     - the loop bench's test with the linear model at 0.5 to 1.5 times the pump current
     - shown by test: ``model_agreement`` compares the correction (edge error less the step) over the five edges after the step; fed the linear loop's edge errors at tt (K = 18, code 64), a pump at 0.7 and 1.3 times its current scores 26.0% and 23.0%, and 0.5 and 1.5 times score more (``tests/test_loopmeas.py``)
   * - V3
     - the behavioural loops take Iu from a formula and the noise budget a typed filter, so a pump-bias or filter slip never reaches relock or jitter
     - high
     - every model run takes Iu, the filter and the reset pulse from its own bench's fit; the logic bench from its stated table
     - tests that fail when a deck's value differs from the values it was given
     - shown by test: the band table carries Iu, the reset pulse and the filter as fitted at the model bench's corner, and the loop bench fits its own at its code; tests fail when a behavioural deck, the loop bench's model decks or the noise budget's shaping hold another value than the one given (``tests/test_behavioural.py``, ``tests/test_loop_bench.py``, ``tests/test_noise_budget.py``)
   * - V4
     - ``np.angle`` folds the phase, so a filter with C1 at 9 pF and C2 at 18 pF reads 359.5 deg instead of -0.5 deg and passes
     - high
     - the phase is the sum of the factors' phases, and a margin outside 0 to 180 deg fails
     - a test on that unstable filter
     - shown by test: the phase is summed factor by factor; C1 at 9 pF with C2 at 18 pF now raises instead of reading 359.5 deg (``tests/test_linear.py``); the planted C2 slip fails ``phase_margin_slow`` at ss
   * - V5
     - the drift cases pass with the band step removed
     - high
     - each drift case must step at least one band with vc1 inside 0.44 to 0.72 vdd while locked; drift_down crosses the low end
     - the logic bench on a copy with the band step removed
     - shown in the model: each drift case must cross the window end it moves toward and step the band with vc1 inside 0.44 to 0.72 vdd while lock is high outside the blanking; on a copy with the band step removed (``tests/faults/seq_no_band_step.patch`` on commit e5377a1, the logic bench run once) both drift cases fail, 2 of 17 cases (no band step, vc1 beyond the window's end with lock high); drift_down runs on the stated table with the moving bands' cold f0 1.4 times higher, as the stated laws move vc1 only 0.14 vdd over the range
   * - V6
     - the reset test cannot see the fb-domain flops: with their reset removed it still counts 27 known bits
     - medium
     - the test counts unknown bits of the internal state and asserts one reset with both clocks stopped
     - the reset test on a copy without the fb counter's reset
     - shown in Icarus: the reset test counts 521 flops of the fb counter, the sequencer, the calibration and the lock detector, with one reset while both clocks are stopped; on a copy without the fb counter's reset (``tests/faults/fbcount_no_reset.patch`` on commit e5377a1, the logic bench run once) 104 of 521 are unknown, and all 17 logic cases fail; rows ``logic_reset_state`` and ``logic_reset_state_width``
   * - V7
     - lock rises with fb 2.7% slow, and a loop parked at the window's end is stored as good
     - high
     - lock when the four windows' total is within one count of 4W; the window-end flags are tested before lock
     - lock testbench at 1%, 2% and 3% off; a logic case parked at a band end
     - shown in the model and in Icarus: lock rises when the four windows' total is within one count of 4W; the lock testbench locks at 0.5% and 1% off and never at 2%, 3% or 5% (``tests/test_logic_lock.py``); the wait for lock tests the window-end flags first, and the logic case parked beyond the high end after a hop is searched, not stored
   * - V8
     - a power-down during a divider load leaves it pending, and the next table is read at 12/19 of its counts
     - medium
     - power-down clears every pending load
     - a logic case with pd during a hop
     - shown in the model: power-down clears every pending load; the logic case takes the power-down frame in the load that restores K = 18 after the search for K = 20 fails, K = 17 is written in power-down, and the loop searches and locks at K = 17 (logic bench on commit a0ffc62)
   * - V9
     - rst_n is released straight into every flop, so a release in a recovery window can strand the sequencer
     - medium
     - a two-flop reset synchroniser on ref_clk for the ref domain
     - the reset test; the flow's recovery and removal checks
     - shown in Icarus: the ref domain's reset passes a two-flop synchroniser on ref_clk, and the reset test covers it with both clocks stopped; shown in the flow: recovery slack 1805 ps and removal 47.6 ps at slow, 1898 and 25.8 ps at fast (CI run on commit 6cb4821, extracted layout)
   * - V10
     - a request for the held ratio drops lock for 640 ns
     - low
     - a request equal to the held ratio, with nothing else changed, is taken without a relock
     - a logic case
     - shown in the model: a request for the held ratio in lock with fail low keeps lock high (logic case)
   * - V11
     - the regulator's clamp and floor devices carry 14 and 32 mV of threshold sigma, enough to push ring_reach over 12 GHz at ff or band 0 under 1.0 GHz at ss cold
     - medium
     - clamp and floor devices sized for a few mV of sigma, seeded osc runs at ff and at ss cold
     - seeded osc runs at those points
     - shown on the schematic: the floor diode (8 fins, l = 200 nm) and the clamp and floor comparators (32 fins, l = 200 nm) carry about 3.6 mV of sigma each; over ten seeds on every regulator device (``make osc-mismatch``, commit 5ee3e5a) the worst reach at ff is 11.67 GHz (sigma 0.065 GHz) and the worst floor at ss and -40 C 1.14 GHz (sigma 0.054 GHz), doc/crossings.md
   * - V12
     - the duty cycle of the cold run at ss is simulated but not judged (43.4% in band 15 at 0.42 vdd in a crossing run)
     - medium
     - the cold run's steps are judged by the duty rows
     - the osc bench's cold rows
     - shown on the schematic: duty_pct is the worst over every step the osc bench simulates, the cold run at ss included; the level shifter's true side was matched to its complement and its outputs coupled, which took the cold duty from 42.7% to 53.3% at worst on the osc grid (commit 5ee3e5a)
   * - V13
     - the pump's replica and dump amplifiers lack common-mode room at ss and -40 C
     - medium
     - run pfdcp there and give the amplifiers the room they lack
     - the pfdcp crossing rows
     - shown on the schematic: the amplifier tails sit on a short diode of their own and the dump follower's inputs were doubled; pfdcp prints vds - vdsat of each amplifier device at both window ends, and every pfdcp row but pump_powerup_mismatch (pending) is met at tt, ss, ff and at ss and -40 C (commit bff14e2); the replica's tail stays 10.5 mV short at the window's low end at ss and -40 C (174 mV before) and about 14 mV at ss with low passives, where the mismatch is 2.19% against 5% (doc/crossings.md)
   * - V14
     - the divider bench prints 13.2 GHz at every corner whatever the prescaler can do
     - low
     - a search for the highest passing frequency at K = 13 from 13.2 GHz up, as a make target
     - the prescaler wire-load study's table
     - shown on the schematic: ``make divider-fmax`` brackets the highest frequency at which K = 13 divides right to 0.1 GHz; with the prescaler's doubled wire loads 25.8, 17.9 and 33.0 GHz at tt, ss and ff (34.2, 25.2 and 47.0 GHz with the factor at 1), doc/prescaler-wire-load.md
   * - V15
     - a cold segment of 2.0 ns holds too few edges of band 0, so the osc bench cannot measure cold
     - medium
     - segments last a set number of the band's periods; the osc grid of both temperature and supply ends at each process as a make target
     - that grid
     - shown on the schematic: each osc step lasts four periods of a stated lower bound for its band and control level; the 12 cases of ``make -k osc-grid`` (both temperature ends and both supply ends at each process, commit 5ee3e5a) meet every osc row, and no step ran under its bound (doc/crossings.md)
   * - V16
     - the PFD's reset pulse (52 ps at ff, 98 ps at ss) has no row against its 50 to 100 ps budget
     - low
     - a project row on the reset pulse at every corner
     - that row
     - shown on the schematic: rows reset_pulse_min and reset_pulse_max on the time for which both vctrl switches of each code's largest leg conduct, the figure that the model and loop fits now take as well; the reset chain was rebuilt around one slow fall: 51.0 to 53.6 ps at ff, 66.0 to 69.6 at tt and 91.1 to 96.8 at ss (pfdcp, commit bff14e2), 53.8 to 91.0 ps at the four crossings
   * - W1
     - ten whole-top cycles cannot hold a step of each sign, and three edges after a step score 21% where five score 9%
     - medium
     - one step a whole-top run after at least four cycles in lock with five edges after it; late at tt and ff, early at ss; both signs at every corner as a make target
     - the loop bench's rows and ``make loop-signs``
     - shown by runs: CI's loop bench (commit 19b6314) steps late at tt and ff and early at ss after four cycles in lock, with five edges after the step, and ``make -j3 loop-signs`` (same commit) the other sign at each corner: ``model_agreement`` 6.15% late and 10.6% early at tt, 4.60% late and 6.65% early at ss, 11.3% late and 12.2% early at ff, ``correction_ok`` 1 in all six runs
   * - W2
     - the loop and fault lines of the budget could not be reached (settling at least 574 CPU s, faults about 1050 s at one corner each)
     - high
     - loop 1500 CPU s a corner; the logic fault on a short command check; 180 CPU minutes in all
     - the README's CPU table from a clean run
     - shown by a run: in that CI run the loop bench took 882, 1004 and 760 CPU s at tt, ss and ff (line 1500), the model bench 349, 279 and 320 (line 550), and the fault reruns about 6 CPU minutes (line 15): the filter fault reruns the model bench once at ss, the regulator fault the osc bench once at ff, and the logic fault runs ``make fbcount-check``
   * - W3
     - loss of lock needs more than 3.1% in one window, so a loop 2.5% off never loses lock
     - medium
     - loss when the four windows' total is two or more from 4W; the detector restarts at every hop and drift step
     - lock testbench at 1%, 2% and 3% off; a logic case parked at a band end
     - shown in Icarus and the model: loss when the four windows' total is two or more from 4W; a 2.5% step drops lock, and the detector restarts at every hop and drift step, judging only windows after the restart (``tests/test_logic_lock.py``; the drift and hop cases of the logic bench)
   * - W4
     - the logic bench has no fit to take Iu, the filter and the reset pulse from
     - low
     - its stated table in ``tests/cases/`` states them, and the bench says it runs on stated values
     - the parameter test of V3 on the logic bench's decks
     - shown by test: ``tests/cases/logic_table.json`` states Iu, the reset pulse and the filter, the logic bench says it runs on stated values, and a test fails when its decks hold other values (``tests/test_behavioural.py``)
   * - W5
     - the held-ratio shortcut would swallow a retry for K = 12 after a failed cold start
     - medium
     - the shortcut is taken only in lock with ``fail`` low
     - a logic case requesting K = 12 after a failed cold start
     - shown in the model: the held-ratio shortcut is taken only in lock with fail low; the logic case requesting K = 12 after a failed cold start searches again
   * - X1
     - taken through the kit's stock flow, the logic is 14,904 cells and 1,619 flip-flops, the calibration table 11,976 of the cells, and detailed route had not finished a first pass after about 14 minutes on two threads
     - high
     - the table read through one port, an entry at a time, its entries as narrow as the trim needs, so that the logic is about 4,000 cells or fewer
     - the flow bench's log (cells, flip-flops, area, CPU time) and the logic bench's cases unchanged
     - partly fixed: the table's taps circulate in flip-flops past one write point and one registered read port in 13-bit entries, the trim uses a shift-add multiplier, and the band steps ahead of its code; the flow's synthesis gives 10,205 cells, 1,850 flip-flops and 1,502 um2 (15,670 before), the routed logic meets every flow row, and the logic bench passes its 23 cases (CI run on commit 6cb4821). About 4,000 cells is not met and the flow takes 3,525 CPU s against its 600 (``logic_cells`` and ``flow_cpu`` in ``signoff/pending``, three attempts in ``doc/attempts/logic_cells.md``)
   * - Y1
     - at ss and -40 C in lock near a band's bottom, the window comparators' input pairs (4 fins at 40 nm) give about 16 mV sigma against 13 mV of room, so about one part in five reaches the floor before lo_n fires
     - high
     - inputs and latch sized for about 3 mV sigma; the end thresholds judged over the mismatch seeds at every corner
     - pfdcp_mismatch (or a bench of its own) at every corner with project rows on the lowest low-end and highest high-end thresholds
     - open
   * - Y2
     - over the mismatch seeds the reset pulse spans 50.4 to 99.9 ps, about 45 and 109 ps at 3 sigma, and its PVT spread alone is 1.9x
     - high
     - a delay that tracks PVT less (starved from the pump bias) and pulse-setting devices of several fins at longer length
     - reset pulse rows over the mismatch seeds at every corner
     - open
   * - Y3
     - at ss, 0.42 vdd, code 127 and 1.5 ns UP pulses the dump follower sits 118 mV under vctrl and the pump delivers 89 to 92% of the ideal charge
     - high
     - a follower that slews at least code x Iu with a larger dump capacitor
     - a pfdcp case of 1.5 ns UP pulses at code 127 compared with the model's pump, within 3%
     - open
   * - Y4
     - at ff and 125 C with pd_n low and ck6 held high the divider's floating dynamic nodes draw 145 uA
     - medium
     - ck6 held low while pd_n is low; power-down current printed
     - power-down current rows of the osc and divider benches
     - open
   * - Y5
     - the pump's replica tail is 10.5 mV short of saturation at ss and -40 C and 14.6 mV at ss with R -20%
     - medium
     - a lower-vdsat tail or an input stage that reaches the window's low end
     - pfdcp's smallest vds - vdsat margin as a project row at every corner, ss_cold included
     - open
   * - Y6
     - at ff the trim reaches code 127 in band 0 at K = 22, and a target at 0.72 vdd would need about 177
     - medium
     - the band choice avoids a state whose code would pass 127, or the pump's range is widened
     - the linear model prints the largest code any state needs
     - open
   * - Y7
     - the ring's bias points are taken over ph's last cycle and each node's kicks from its own edge, so n1 and n2 pair their sensitivity with noise two thirds and one third of a cycle away (2 to 7% low on a square-law ring)
     - medium
     - each node's bias points over that node's own cycle
     - a test in which sensitivity and noise peak at each node's own edge; the model bench's jitter
     - shown by test and in the model: each node's bias points are taken over its own cycle, and edges within an eighth of a cycle before a kick are left out of its windows; ``test_ring_pairs_sensitivity_and_noise_on_each_node_own_edge`` in ``tests/test_noise_budget.py`` read kicks on an edge 12.9% low on the old code and 0.598 of the answer with the edge guard alone, and passes within 0.5% with both; on the earlier ring at tt the ring's share went from 3.70 to 3.19 ps (model bench on commit 4b19243), so the old pairing read it about 16% high there, not low
   * - Y8
     - the results tables do not mark the jitter miss at ss and -40 C, the noise page gives two kick counts, and the kick study was never run at ff
     - low
     - rows missed at a crossing marked with their figure; one kick count; the kick study at ff and the run-to-run spread stated
     - doc/rows.py, doc/noise_budget.md, make isf-kicks at ff
     - open
   * - Y9
     - at K = 24 the closed-loop -3 dB bandwidth is 14.3 to 14.9 MHz with 1.1 to 1.8 dB of peaking while the bandwidth row is the open-loop crossover
     - low
     - the row named as the crossover; closed-loop bandwidth and peaking beside it
     - the model bench's print and the datasheet
     - open
   * - Y10
     - the agreement measure removes the mean of the lock edges but not their trend, so a walk of 4.6 ps alone scores 6.6%
     - medium
     - a line through the lock edges removed and the fitted gain ratio printed
     - the loop bench's print beside model_agreement
     - open
   * - Y11
     - after drift steps, a one-ratio hop finds every entry but a copy stale, opens the loop and searches for about 36 us
     - high
     - the band in use serves a hop with the loop closed even when its entry is stale
     - the logic bench's drift case timing the hop that follows
     - open
   * - Y12
     - a DIV request whose strobe lands in the HOP cycle or the held-ratio cycle is lost
     - medium
     - a new strobe always wins over the clearing of the pending request
     - a directed Icarus test
     - open
   * - Y13
     - the bring-up code does not check refused after the frames of a step, reports a timeout with fail high as no lock, and goes on after a failed hop
     - medium
     - one checked write for every frame, each outcome reported as itself, a reset after a timeout
     - the bring-up bench with a refused setup frame and a lock that never comes
     - open
   * - Y14
     - the test multiplexer's ref_clk and fb legs are neither matched nor timed
     - low
     - matched legs, each bounded by a delay constraint
     - the flow bench's print of both delays and their difference
     - open
   * - Y15
     - a restore or an upward drift step takes the band above the band limit
     - medium
     - the drift step and the restore hold the limit
     - logic bench cases
     - open
   * - Y16
     - the table's flip-flops give 848 hold violations before repair and 1,008 hold buffers, and every table flop has a reset and a tie cell
     - medium
     - a table without reset written in place; output loads from the gates they drive
     - the flow bench's cells, hold slack and CPU
     - partly fixed: the table has no reset, so its 1,040 bits are plain flip-flops without tie cells, and a band whose entry is not complete reads as zeros; beside the former logic on the same machine its detailed route took 1,647 CPU s against 1,947, and the flow bench 2,268 CPU s in the CI run on commit 16c2657 against 2,565 on c400f8a (``doc/attempts/ci_cpu.md``). Written in place it took 2,860 cells more in synthesis, so its taps still circulate and the hold buffers on their links stay; the output loads are not set
   * - Y17
     - the jitter estimate is 4.26, 4.48 and 3.93 ps at tt, ss and ff and 5.24 ps at ss and -40 C, a point no CI corner judged
     - high
     - a fourth corner ss_cold judged by every row; the ring, regulator and filter sized for at most 3 ps (3.5 ps at ss_cold)
     - every bench at ss_cold in CI; the model bench's jitter at four corners
     - shown in the model and on the schematic: every bench runs at ss_cold and every row is measured there; the ring at four times its widths, the regulator's follower at 640 uA with a filtered tail bias, Rz 1 kOhm and 400 fF on vreg, and R2 at 400 Ohm give 2.14, 2.16, 1.90 and 2.83 ps at tt, ss, ff and ss_cold (estimates; CI run on commit 6bb25ed, SIGNOFF OPEN, 52 of 53 items), and every osc, loop and model row holds at the four corners
   * - Z1
     - in fractional mode P and S would change 1.3 to 2.7 ns before the fb edge, as the counters latch them
     - high
     - the modulator's output register clocked from fb
     - the divider bench's per-cycle ratio sequence (fractional mode not built)
     - open, the fractional mode is not built
   * - Z2
     - a MASH 1-1-1 on one-ring-cycle steps adds 6 to 8 ps, not 0.9
     - high
     - a MASH 1-1 on sixth-of-a-cycle steps from the ring's six phases, or a cancelling pump
     - the fractional rows (fractional mode not built)
     - open, the fractional mode is not built
   * - Z3
     - a drift step shifts an entry's counts but keeps its slope, so the trim after drift misses the crossover by up to 2x
     - high
     - a drift step scales each entry's slope as well, or the target's taps are counted again
     - drift cases judged by crossover and margin rows
     - open
   * - Z4
     - the hop row clears the table, so the search runs and takes 33 to 37 us
     - high
     - a fast search for the stretch row and a project row for the table-served full-range hop
     - model bench hop rows
     - open
   * - Z5
     - the four-corner CI budget had 100 s of headroom and no line for what the plan adds
     - medium
     - the hop takes the option that fits the model bench's line; the fractional rows run inside existing runs
     - the README's CPU table from a clean four-corner run
     - partly fixed: the loop bench lands vc1 at its lock voltage for the settling run and holds every node through the whole top's operating point (692 to 706 CPU s a corner against 984 to 1363), and the model bench's band sweeps rerun only their short segments; the clean four-corner CI runs took 167.8 (6bb25ed) to 195.9 CPU minutes against 180, 188.7 on commit 16c2657, the same decks' CPU moving by up to about 30% between runs; the flow (2,268 CPU s there) is still over its line of 1,200 (``flow_cpu``), and the hop and fractional rows are not built
