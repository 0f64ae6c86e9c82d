# Design review

The plan was reviewed before any circuit existed, in two rounds. The first round found R1 to R13,
the second S1 to S3. Each finding below stays open until the test or run in its last column exists
and passes. Open items are also listed in `signoff/pending`.

| finding | failing case | severity | fix | shown by | state |
|---|---|---|---|---|---|
| R1 | band search at K = 18: ref-clocked logic sees only the 2.5 MHz beat of fb, and an equal-count lock rule chatters | high | fb clocks its own Gray counter, read through two flops; windows cut on ref's falling edge; lock at a difference of 1 or less for 4 windows, loss at 2 | logic bench cases with fb at fref and at +-20 ps; reset test over fb-domain flops; flow timing both clocks | open: logic not built |
| R2 | trim holding Kvco/K only gives 40 to 45 deg at ss and 5.3 to 16.8 MHz over the crossings | high | `pump_bias` makes Iu = Vr/Rb with Rb of R1's kind; filter reshaped (fc/fz about 5, C1/C2 about 50, R2-C3 pole >= 20 fc, regulator >= 25 fc) | bandwidth and phase_margin rows at every ratio and corner; crossings run | open: `pump_bias` built, model rows not built |
| R3 | Kvco of a ring on its supply is 26 to 43 GHz/V, so the first-cut filter gives 11 ps | high | Kvco taken from the osc bench; R1, R2 about 1 kOhm, C1 about 90 pF; regulator noise <= 5 nV/rtHz | jitter row (estimate) split by source | open: noise budget not built |
| R4 | calibration drives the ring past the divider's fmax, so a dynamic divider drops pulses and the loop locks up at a rail | high | regulator floor and top bound the ring to 1.0 to 12 GHz; the divider counts over the same span | ring_reach, ring_floor (osc bench) and divider_speed, divider_low (divider bench) at every corner | shown on the schematic (osc and divider benches, one clean CI run) at tt, ss and ff (reach 9.8, 8.2, 11.5 GHz; floor 1.25, 1.61, 1.20 GHz; divider counts 12 to 24 from 0.5 to 20 GHz); open at the ss, -40 C crossing, where band 0 runs at 0.72 GHz at the floor and the level shifter stops (`doc/crossings.md`) |
| R5 | a preset on vctrl moves C1 only 27 to 34% in 50 ns and the pump drags the tap | high | the filter exposes vc1; the preset drives vc1 and bypasses R1; code 0 while pre_en is high; leakage budget split | preset bench from both window ends at ss (preset_settle row); pfdcp bench with preset and window as loads | shown on the schematic (preset and pfdcp benches, one clean CI run): vc1 within 2 mV in 49.5 ns at ss; static phase error 11 to 13 ps with the preset off, the window and the regulator's input on vtune |
| R6 | a hop changes P and S on the ref edge where the counters reload, tearing the load | high | P and S change on ref's falling edge; the counters take them into shadow latches mid-count | divider bench sweeping the P, S change across the reload (divider_reload row) | shown on the schematic (divider bench, one clean CI run): K 16 to 15 and back at 12 GHz, 10 change instants, no torn count at tt, ss and ff |
| R7 | nothing follows temperature after calibration, so a warm-up loses lock and a stale band is picked again | medium | window comparators on vtune; the logic steps a band toward the centre; loss of lock drops the entry | drift rows (model); drift case in the logic bench | open: `window` built, logic and model not built |
| R8 | count resolution of the trim and the pump's code range do not add up | medium | calibration at K = 12 with W = 512, search at W = 64; 7-bit code with the smallest code in use >= 12 | bandwidth row at K = 12 and 24; trim case in the logic bench | open: logic and model not built |
| R9 | an unreachable request can't be made on purpose, and a refusal leaves the clock free-running | medium | frame check refuses K > 24 and illegal P, S (`refused`); a band limit makes a request unreachable; on `fail` the last good setting relocks | bringup_refusal row; logic cases for both refusals | open: logic and bring-up not built |
| R10 | the transistor loop at 1 ps steps and repeated fits could push CI near its limit | medium | time the whole loop first and take the two-run form past 30 minutes a corner; short fits | per-bench times in the README | shown (README): the whole transistor loop costs about 18 CPU s per simulated ns, so the loop bench takes the two-run form |
| R11 | the hop row measured no band search and 256-cycle windows could not meet 2 us | low | the hop row clears the table; searches at W = 64 and K = 12 | hop row (stretch) | open: model not built |
| R12 | the regulator's pole moves with the ring's current, so one fitted pole flatters phase margin at low K | medium | the model fits the regulator's response at each ratio's load | model_agreement; phase_margin rows with per-ratio fits | open: model not built |
| R13 | a slope averaged over the window misstates Kvco by up to 2x at the lock point | high | taps no more than 0.1 V apart; code = round(G / ln(c_b / c_a)) from the two taps that bracket the target | bandwidth row at both ends of each band in use; trim case with a curved tuning law | open: logic and model not built |
| S1 | P and S change at the moment the shadow latches capture them (4.0 GHz to 3.75 GHz hop, P 100 to 011), so P = 7 or 0 can be loaded | high | the counters capture only on a request `ld`, synchronised to their own clock, raised after P and S are stable | divider bench sweeping the rise of `ld` across the capture instant (divider_reload row) | shown on the schematic (divider bench, one clean CI run): `ld` rising 0.4 to 14.7 input cycles after an fb edge, across the reload and the capture, no torn count at tt, ss and ff |
| S2 | a hop inside one band keeps the old pump code, so fc walks from 9 to 5.1 or 15.8 MHz | high | every hop, inside a band too, loads the code computed from the taps that bracket the new target | bandwidth row evaluated with the codes the logic holds after a walk up and down the range | open: logic and model not built |
| S3 | re-trimming after drift opens the loop and moves a running tile's clock to 4.2 to 8.5 GHz for up to 4 us | high | drift steps the band with the loop closed and sets the code from stored tap counts; the next search re-measures | drift row checking output frequency as well as lock | open: logic and model not built |
