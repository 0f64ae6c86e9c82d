# CI within 180 CPU minutes

The whole `.ci/run` is held to 180 CPU minutes by `time`, fault reruns included, so that a 2-core
machine finishes well within CI's 120 minutes (architecture.md, CI budget; the budget was about
200 CPU minutes before the third review). Attempts 1 to 3 missed it; attempt 4 meets it with 85.9
CPU minutes, and `ci_cpu` has left `signoff/pending`.

## Attempt 1: one run a sweep, shorter searches (commit b874e7a)

Bands stepped in one run at each window end in the osc bench; the loop bench's tuning fit without
the divider (80 against about 220 CPU s); the divider's searches cut to the screen ratio at each
bound (367 to 499 against 531 to 802 CPU s a corner); the model bench's behavioural cases with the
logic in Verilator instead of Icarus. Result, CI run on 8 cores: 81 minutes of wall time; the
benches' own counts summed to about 236 CPU minutes and the fault reruns to about 58, about 295 in
all.

## Attempt 2: a longer time step in the loop bench's settling run

The settling run (transistor PFD, pump, biases, filter, preset and window around the fitted
oscillator) runs at a fixed 4 ps: 2.9 CPU s a simulated ns at tt, 240 to 480 ns a corner. Tried on
its deck at tt (the loop bench's run on commit bd0b189, schematic) over 40 ns a try
(doc/failures.md, CI time): largest steps of 10 to 100 ps, with the kit
inverter drivers or parasitic-free inverters of the same devices, with trap or gear and with
xmu, trtol, chgtol, gmin, rshunt, reltol or itl4 changed, all stop with "timestep too small" at
the first switching event; no largest step finishes at 11 CPU s a ns; breakpoints holding 4 ps
about each reference edge with 20 ps between run at 8 s a ns and stop at fb's falling edge; KLU
and bypass move the transient time by under 10%. Result: no gain; the run stays at 4 ps.

## Attempt 3: the whole top at 3 ps, and a cheaper band table

The whole-top runs (pre-run and the loop's ten cycles and step) at 3 ps instead of 2 ps, 74 steps
a cycle at 4.5 GHz: 1031, 1061 and 1089 against 1346, 1210 and 1269 CPU s at tt, ss and ff on the
same decks (the whole-top decks of the loop bench's runs on commit bd0b189 at tt and 91eed71 at
ss and ff, schematic, run by hand), with the response to the 100 ps step within 1 ps of the 2 ps run at every corner. The
model bench's band sweep walks the bands at each tap, so that only four segments a run follow a
tap step (read from 2.0 ns) and the rest follow a band change (read from 0.5 ns), and the low
bands' step is sized for the corner's process: run outside CI, the model bench took 817, 699 and
902 CPU s at tt, ss and ff against 912, 759 and 982 in the CI run of attempt 1 (with the segments
after a tap step read from 1.5 or 0.9 ns; they are now read from 2.0 ns). Result, CI run on commit
54481f9 (8 cores, 80 minutes of wall time): 287 CPU minutes of user and system time for the whole
`.ci/run`; the benches' own counts sum to 239 minutes, with the loop at 2507, 2960 and 2348 CPU s
and the model at 984, 818 and 1104 CPU s at tt, ss and ff. Under CI's eight parallel jobs each run
took more CPU than outside it (the settling run 1130 against 873 CPU s at tt), which took back
the gain: the benches' own counts, 239 minutes, match attempt 1's 236 (whose loop figures at tt
and ff came from runs outside CI).

## Why the budget was out of reach with the benches of attempt 3

- The settling run's length is the loop's own: the preset puts vc1 on the tap nearest the lock
  voltage, up to half a tap spacing (28 mV, about 2% in frequency) away, and the loop's zero at a
  fifth of its crossover leaves a tail with a time constant near 100 ns, so the model settles
  within 10 ps after 194 to 434 ns. At 2.9 CPU s a ns, and more at ss, that is 12 to 23 minutes a
  corner.
- The whole top costs about 14 CPU s a simulated ns at 3 ps (device evaluation dominates: about
  5 ms a Newton iteration), and the specification's rows need about 18 reference cycles of it.
- The fault that moves a model row reruns the model bench at three corners, because every model
  row but power is judged at every corner, and no plausible single slip moves power (0.56 mW at
  tt) past its 13 mW.

## Attempt 4: each bench to its line of the budget (commit e7ac0c2)

What changed, bench by bench:

- loop: one whole-top run of twelve reference cycles (three that take up the first edge's error,
  four in lock, five edges from the step) instead of a run of eighteen, started from a snapshot of
  a 10.5 ns pre-run; the step late at tt and ff and early at ss; the model runs on the pump, reset
  pulse and filter fitted at the corner. The settling run's tail is unchanged: the preset's
  nearest tap lies 2.9 mV (tt) to 5.6 mV (ss) from the lock voltage and the logic's law through
  three tap counts is off by up to about 3 mV, so no preset that the circuit and the logic can
  land pays (doc/failures.md, Loop bench).
- model: the band sweep covers only the bands that its cases reach, the drift fits stop one band
  above the band with most room at K = 12, and the power chain runs at tt only, where the power
  row is judged.
- osc: band 0's ringing step inside the low run; divider: the input clock from a behavioural
  source and a shorter low-bound run; pfdcp: the step run ends after its last read; preset: 130 ns
  at a 50 ps largest step.
- faults: `filter_c2_decimal` aims at `phase_margin_slow` (model, ss only) and reruns the model
  bench once; `regulator_no_miller` at `osc_vreg_ringing_ff` (ff only) and reruns the osc bench
  once; `fbcount_gray_top_bit` at `make fbcount-check` instead of the logic bench.
- every bench sizes its pool by the cores it may run on, and `make check` gives `signoff run` the
  same count.

CPU s by bench, the CI run on commit 54481f9 against the CI run on commit e7ac0c2 (both `.ci/run`
in a fresh clone, 8 cores, schematic and model):

| bench | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| loop | 2507, 882 | 2960, 1004 | 2348, 760 |
| model | 984, 349 | 818, 279 | 1104, 320 |
| osc | 199, 76 | 216, 79 | 218, 80 |
| divider | 371, 96 | 345, 90 | 526, 146 |
| pfdcp | 214, 82 | 214, 79 | 236, 79 |
| pfdcp_mismatch | 202, 68 | 199, 68 | 210, 72 |
| preset | | 190, 20 | |
| logic (once) | 259, 141 | | |

Fault reruns fell from about 60 to about 6 CPU minutes, and the whole run from 287 to 85.9 CPU
minutes (80 to 24 minutes of wall time). Part of the fall is not the benches' doing: the same
decks cost less CPU in this CI run than beside other simulations on the same day. The loop bench
at ss took 1565 CPU s (settling run 898, whole top 508; `signoff sim` on commit 0eacad0, schematic
and fitted model) run with two model benches beside it, and at tt 1433 CPU s (`signoff sim` on
commit 29d0c0e) under a load of 4 to 7, against 1004 and 882 here. The run stays within the
budget at either rate.

Figures that the changes moved, the CI run on commit 54481f9 against the CI run on commit e7ac0c2
at the same corner (tt, ss, ff):

| row | before | after | why |
|---|---|---|---|
| ring_floor (GHz) | 1.485, 1.33, 1.80 | 1.481, 1.324, 1.799 | band 0's floor is read inside the low run, after its ringing step |
| bandwidth (MHz) | 6.80 to 9.04, 7.44 to 9.65, 8.69 to 10.37 | 6.98 to 9.77, 7.44 to 9.65, 8.68 to 10.37 | the model's pump, reset pulse and filter from the corner's fit; laws of the corner itself at tt |
| phase_margin (deg) | 60.8, 59.0, 59.1 | 60.1, 59.0, 59.1 | the same, and the phase summed factor by factor |
| relock (ns) | 289, 344, 236 | 289, 344, 237 | the same |
| jitter (ps, estimate) | 4.03, 4.04, 3.32 | 3.90, 4.04, 3.32 | the filter and reset pulse from the fit |
| hop (us) | 35.5, 24.5, 35.4 | 35.3, 24.5, 35.4 | the same |
| lock_typical, lock_corners (ps) | -4.43, 10.58, -2.24 | -5.01, 10.58, 2.08 | the settling run's length follows the model on the fitted blocks |
| lock_walk (ps) | 2.22, 2.65, 5.29 | 1.79, 1.77, 3.82 | edges 4 to 7 of twelve instead of ten cycles in lock |
| ref_spur (dBc) | -59.6, -71.8, -75.8 | -58.7, -70.8, -65.6 | read from four cycles in lock instead of ten |
| model_agreement (%) | 3.60, 5.04, 3.08 | 4.07, 10.6, 7.23 | the correction as a share of the transistors' correction (V2); the step early at ss |
| logic cases | 0 of 13 | 0 of 17 | four new cases |

Every other row of the two runs is equal to its printed digits. Result: met, 85.9 CPU minutes by
`time` for the whole `.ci/run`, SIGNOFF OPEN with every row measured at each of its corners.

## Four corners: the same work, three CI runs

With ss_cold in the limits every bench runs at four corners. Three `.ci/run`s in a fresh clone
with an empty HOME on this machine's 8 cores, each ending SIGNOFF OPEN with 52 of 53 items and
faults 4 of 4, gave by `time` (user + system):

| commit | what changed before it | CPU minutes | wall |
|---|---|---|---|
| 6bb25ed | the four-corner design | 167.8 (163.8 + 4.0) | 42 min 43 s |
| cf3f817 | docs, the osc bench's full sweep (outside CI), the loop bench's retry helpers (same decks) | 185.4 (181.1 + 4.3) | 44 min 17 s |
| f4e1c42 | the model bench's dwell holds three periods (no band segments run twice) | 195.9 (191.5 + 4.4) | 45 min 30 s |

The decks of the first two runs are the same, and every bench grew between them by about the
same share: the loop bench 701 to 828 CPU s at tt, the osc bench 119 to 143, the divider 94 to
118, the logic bench's ngspice 149 to 175 s. The loop bench's settling deck at tt, run alone on
an idle machine afterwards, took 389 CPU s against 341 and 430 inside the second and third runs,
and a 36 s deck of the oscillator chain took 34.6 to 38.6 s run alone at three times of the same
day: the machine's own speed moves by 10% or more from run to run, and the budget's margin of
7% in the first run does not cover it.

Tried for margin, outside CI:
- The settling run at a 5 ps largest step, on the CI run's decks alone: 294, 330 and 316 CPU s at
  tt, ss and ss_cold, but its edges moved by up to 0.86 ps and the settled error by up to 0.7 ps
  against the 4 ps run, and at ff it stopped with "timestep too small" at 20 ps. Not adopted.
- The flow at 40% utilisation and a placement density of 0.50 instead of 50% and 0.65: detailed
  routing's first iteration took 11 min 31 s of CPU and left 3,043 violations, against 11 min 24 s
  and 3,193; the routing time is the logic's size, not its congestion (`flow_cpu`,
  `logic_cells`). Not adopted.
- Fewer kicks in the noise budget: the kick count study (`doc/noise_budget.md`) shows 42 kicks
  5.8 to 10.3% under 84 at ff, outside its 5% criterion. Not adopted.
- Adopted: the model bench's dwell (commit 76f4071) removes the band sweep's reruns at ss and
  ss_cold (63 + 11 and 55 + 14 CPU s in the run on cf3f817); its first form also lengthened the
  drift sweeps (tt 91 to 147 CPU s in the run on f4e1c42), which commit c400f8a undoes by scaling
  their margins, so that their segments are as long as before.

## The flow's share: what moves the detailed route

The CI run on c400f8a took 185.0 CPU minutes. The flow bench took 2,565 CPU s of it, against
1,300 in architecture.md's budget: global route 230 s (its pin-access search 97 s on two
threads), detailed route 2,146 s. The four-corner benches took 7,426 CPU s against their lines'
8,400, and preset, logic and bring-up 243 s. These runs were made outside CI, each flow on two
cores of its own, on the logic of c400f8a except where the table has no reset (the padding runs
are on that logic too, against its own first run), and their figures come from the flow's own
logs:

| try | cells after synthesis | placed instances | detailed route CPU s (user + system) | outcome |
|---|---|---|---|---|
| CI run on c400f8a | 10,157 (9,571 without abc's buffers) | 13,510 | 2,146 | reference |
| band table without reset, circulating | 10,241 | 12,523 | 2,014 | run alone: flow 2,529 s against 2,521 |
| the same, run side by side with the reference | 10,241 | 12,523 | 1,647 against 1,947 | adopted |
| band table written in place (tap chosen by `phase`) | 12,430 without abc's buffers | not run | not run | not adopted |
| table without reset: cell padding 1, 2, and 1 at 40% utilisation | same | 12,524 to 12,597 | first iteration 9:13, 11:51, 9:08 against 9:46 | not adopted |
| `ABC_AREA = 1` | 9,790 without abc's buffers | not run | not run | not adopted |
| detailed route without its own pin-access search | same | same | 1,863 against 2,059 | adopted |

- **The table without reset.** The 1,040 table bits became plain flip-flops and lost their
  1,040 tie cells. dfflibmap first took the x4 flip-flop with a true output and added an
  inverter on each bit held inverted (10,988 cells), so the flow now leaves the x4 cells out.
  The logic tests and the logic bench passed (23 cases), with a read of an incomplete entry
  giving zeros. Run alone, at another time than the reference, its detailed route took 6% less
  CPU and its pin-access search 46% more (142 against 97 s wall), and the flow's CPU was 2,529 s
  against 2,521. Run side by side with the reference flow, each on two cores of its own and both
  with the pin access reused, its detailed route took 1,647 CPU s against 1,947 (15% less) and
  its global route 263 against 247: the single runs had measured the machine, not the change.
  Adopted. Its power estimate rose from 1,490 to 2,480 uW, nearly all in combinational cells
  (0.33 to 1.21 mW). OpenSTA's propagated activity, read back from both routed designs, gives
  the table's flip-flops and the tap counter, which toggles every cycle, none in either, and the
  calibration's registers far more in the new one (`doc/flow.md`): the estimate follows the
  propagation, not the logic in lock. The model bench's stated logic power follows the new
  figure.
- **The table written in place**, each tap read and written when `phase` names it, so that every
  read and write falls in the same cycle as in the circulating table: the logic tests passed, but
  the read multiplexer over 80 entries and a multiplexer before every bit take 2,860 cells more
  than the circulating table, against the 1,040 tie cells and about 1,000 hold buffers it would
  remove.
- **Padding** changed neither the violations left by the detailed route's first iteration (2,630,
  3,283 and 2,653 against 2,718) nor its CPU.
- **The KLU solver** instead of Sparse 1.3, on short cuts of the CI run's decks, one core each:
  the settling deck (30 ns) 41.6 against 45.5 s, the whole top (5 ns) 30.8 against 31.6 s, a
  chain fit 8.5 against 9.1 s, and the osc bench's high band 15.7 against 14.0 s. Most of a
  step is the transistors' evaluation, not the matrix. Not adopted.
- **Adopted: the global route's pin access reused.** The global route's stage runs the
  pin-access search before it routes, and the detailed route ran it again. With `-no_pin_access`
  the detailed route used the access points kept in the database: the two runs, side by side
  from the same global route, gave the same violations at every iteration (3,193, 324, 233, 1,
  0) and the same routed design (36,026 um of wire, 107,905 vias), for 1,863 CPU s against
  2,059 (`flow/config.mk`).

In the run without reset 7% fewer placed instances gave 6% less detailed-route CPU, and neither
the floorplan's room nor padding moved it, so the flow's line of 1,300 s needs about half the
logic (design review X1, `logic_cells`, `flow_cpu`); about 2,000 of today's instances are the
table's tie cells and the hold buffers on its circulating links (design review Y16).

## The CI run on 16c2657

With the table without reset and the pin access reused, `.ci/run` in a fresh clone with an empty
HOME on this machine's 8 cores ended green and SIGNOFF OPEN (52 of 53 items, faults 4 of 4) in
42 min 36 s, and `time` counted 188.7 CPU minutes (184.2 user, 4.5 system) against 185.0 on
c400f8a. The benches' own counts, against that run:

| bench | c400f8a (tt, ss, ff, ss_cold) | 16c2657 | change |
|---|---|---|---|
| flow (once) | 2,565 | 2,268 | -297 s: the table without reset and the pin access reused |
| loop | 774, 786, 764, 750 | 935, 952, 892, 894 | +599 s, the same decks |
| model | 543, 460, 507, 510 | 583, 486, 560, 556 | +165 s, the same decks |
| osc | 170, 189, 184, 168 | 142, 151, 155, 140 | -123 s |
| divider | 144, 133, 146, 139 | 117, 106, 113, 112 | -114 s |
| pfdcp | 134, 131, 126, 158 | 92, 101, 99, 120 | -137 s |
| pfdcp_mismatch | 112, 97, 125, 176 | 94, 92, 109, 154 | -61 s |
| logic, bring-up, preset (once) | 145, 79, 19 | 189, 92, 24 | +62 s |

The loop bench's whole top at tt, the same deck, took 290 CPU s in the run on c400f8a and 375 in
this one; run alone afterwards on one core of the idle machine it took 360 s. The benches that
run first (osc, divider, pfdcp) were 12 to 31% faster than in the run on c400f8a and the long
ones that run on to the end 6 to 21% slower, so the machine's own speed changed during the run.
Beside the other benches the deck took 4% more CPU than alone. The saving in the flow is real
(the pair of flows run side by side above) but smaller than the run-to-run spread of the whole.
