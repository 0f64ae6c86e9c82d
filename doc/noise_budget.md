# Noise budget

The random jitter of the locked loop at 6.0 GHz (K = 24) is estimated by `model/noise_budget.py`.
ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
below is an estimate built from small-signal `.noise` runs on transistors and from the ring's
simulated impulse sensitivity, shaped by the linear loop model (`model/linear.py`) with the Kvco,
pump code, Iu, filter, reset pulse and regulator pole that the model bench fits at the same corner. The jitter is the rms phase integrated from
10 kHz to 125 MHz, divided by 2 pi times 6.0 GHz. The reference is ideal.

## Sources

| source | how it is taken | loop transfer |
|---|---|---|
| ring | impulse sensitivity from charge kicks, drain noise of each stage from `.noise` at 16 bias points of the cycle of the node it drives | 1 / (1 + G) |
| regulator | `.noise` at vreg, vtune held at the lock point, the ring and shifter as a noiseless resistor drawing their mean current at 6.0 GHz | 1 / (1 + G) |
| R1, R2 | `.noise` of `loop_filter` at vtune at the corner's rspread, the pump open | regulator pole, then 1 / (1 + G) |
| charge pump | `.noise` of the output current with both halves on at the code in use, gated by the reset pulse | K G / (1 + G) |
| divider and PFD | a stated white floor of -150 dBc/Hz at the PFD input, not simulated | K G / (1 + G) |

The ring's sensitivity comes from one transient of the oscillator chain (bias, regulator, ring,
level shifter, output buffer, with vc1 held at the lock point behind the loop filter) at 140 trap
steps a cycle. 84 kicks of 200 aC, 2 ps wide, go to ph, n1 and n2 in turn, three cycles apart, and
each kick lands at a different phase of its node's cycle (28 a node, stepped by the golden ratio). Every edge of the kicked run is compared
with the same edge of an unkicked twin run, so that a disturbance that both runs share, such as
start-up drift or supply ripple, drops out. A kick's edge shift is the mean difference over the
quiet stretch after it less that before it, one cycle after the kick. Edges that cross within an
eighth of a cycle before a kick are left out of both stretches, because a kick can pull such an
edge back across its level and the runt filter then keeps the later crossing. The kicks alternate
in sign to keep the accumulated shift small, because a shared ripple moves an edge by an amount
that grows with how far that edge has already been shifted.

Every node has its own time origin, its rising edge. A kick's phase is counted from the last rising
edge of the node it goes to, and the 16 bias points of the stage that drives that node are taken
over the same node's last cycle in the twin, so that h and the noise are paired at the same
instant. The nodes' edges are a third of a cycle apart, so one origin for all three would pair n1
and n2 with noise a third of a cycle away. Each stage's white noise enters through the mean of
h^2 S_w over the cycle, and the flicker of each device through the square of the mean of
h sqrt(S_f), because a device's flicker is one slow source whose size follows the bias. Inside the
band the ring's figure is almost all white noise (3.17 of 3.19 ps at tt, commit 4b19243).

The pump reaches vctrl only while both halves are on during the PFD's reset pulse. Its output
spectrum is therefore folded through the reference harmonics of a pulse train with the reset
pulse's duty d. White noise is scaled by d, and noise slower than the reference by d^2.

The level shifter and output buffer are not included.

## Results

Each column is the model bench at that corner in one clean CI run (`.ci/run` in a fresh clone
with an empty HOME, `signoff run signoff/zaptile.toml` on commit 6bb25ed, the run named in the
README). The bench fits the corner on transistors and then calls the budget with the band, pump
code and regulator pole that the fit gives at 6.0 GHz. Figures are estimates in ps rms from
transistor `.noise` and the ISF (84 kicks, each ring node on its own time origin). The ring gain at
the lock point is from the model bench runs on commit 63ab3ea, whose bands at 6.0 GHz were the
same.

| source | tt | ss | ff | ss_cold | share allowed (tt, ss, ff / ss_cold) |
|---|---|---|---|---|---|
| ring | 1.56 | 1.66 | 1.36 | 1.74 | 2.0 / 2.2 |
| regulator | 0.69 | 0.72 | 0.60 | 1.08 | 1.3 / 1.6 |
| R1 | 1.06 | 0.95 | 0.97 | 1.62 | 1.0 / 1.4 |
| R2 | 0.70 | 0.63 | 0.64 | 1.08 | 1.0 / 1.3 |
| charge pump | 0.18 | 0.20 | 0.15 | 0.24 | 0.5 |
| divider and PFD (stated floor) | 0.13 | 0.12 | 0.13 | 0.12 | 0.3 |
| total | 2.14 | 2.16 | 1.90 | 2.83 | 3.0 / 3.5 |
| band at 6.0 GHz | 11 | 14 | 8 | 15 | |
| ring gain at the lock point (GHz/V, commit 63ab3ea) | 21.7 | 15.3 | 25.0 | 33.6 | |
| regulator at vreg, 1 MHz (nV/rtHz) | 2.54 | 3.87 | 1.97 | 2.41 | |
| ring and shifter current from vreg (uA) | 272 | 267 | 314 | 197 | |
| model bench CPU time (s, its child processes) | 508 | 496 | 473 | 515 | |

The total meets 3 ps at tt, ss and ff and 3.5 ps at ss_cold, so the stretch row of 4 ps is met
at every corner with at least 1.2 ps to spare. R1 is over its share at tt (1.06 ps) and at
ss_cold (1.62 ps). At ss_cold the ring's gain at the lock point is 33.6 GHz/V,
against 15.3 at ss, so R1's noise reaches the output doubled. Lowering R1 would need C1 and the
pump bias resistor to scale with it, because Iu R1 is a resistor ratio and the zero must stay at
fc/5. That was not done, since the total already has 0.67 ps of margin at ss_cold.

Runs before commit 4b19243 paired n1's and n2's sensitivity with their noise on ph's time origin.
With each ring node on its own time origin (commit 4b19243, model bench at tt on the earlier ring, schematic, 529
CPU s) the ring gave 3.19 ps and the total 3.83 ps at tt, against 3.70 and 4.26 ps with the old
pairing, so the old pairing read the ring's share about 16% high on these transistors (see the
time origin of n1 and n2 below).

The ring's share fell from 3.70, 4.02 and 3.41 ps at tt, ss and ff (CI run on commit 19b6314;
4.17 ps at ss and -40 C on commit 52d8462) to 1.80, 1.91 and 1.66 ps (2.06 at ss_cold) on the
old pairing (model bench on commit 63ab3ea), because every ring width is four times larger and
the ring draws about four times the current, and to the table's figures with the pairing fixed. The regulator's follower runs
at 640 uA with four times its former widths, and its tail takes the bias through a 20 kHz
low-pass. The constant-gm bias's noise had reached vreg through the tail, whose current is 320
times the reference branch. R2 is 400 Ohm, half its former value, which takes its share at
ss_cold from 1.51 to 1.06 ps (model bench on commit b5094c3, before the filter change, gave ring
2.07, regulator 1.08, R1 1.61, R2 1.51 and 3.23 ps in all there).

The model bench runs on commit 63ab3ea gave the loop rows at every corner. Bandwidth after the walk is 8.51 to 8.72 MHz at
tt, 8.46 to 8.66 at ss, 8.71 to 8.91 at ff and 8.27 to 8.52 at ss_cold, and the phase margin is
60.9 deg or more. The pump codes that the walk holds are 39 to 127 at tt, 53 to 127 at ss, 35 to
112 at ff and 25 to 43 at ss_cold, so the walk's top state sits at the end of the code range at tt
and ss (`doc/failures.md`). The fitted regulator pole is 22.5 ps at the K = 12 load and 11.2 ps at
K = 24 at ss (7.1 and 14 GHz), far above 25 fc. Power at tt is 3.67 mW with the logic's 2.48 mW (CI run on commit 16c2657).

The oscillator bench on commit b5094c3 (schematic, run folders `build/runs/osc-C-9`) met every
row at the four corners with the scaled ring and regulator:

| row | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| range_low (GHz) | 1.95 | 1.86 | 2.25 | 1.28 |
| range_high (GHz) | 8.92 | 7.04 | 10.8 | 8.67 |
| band_overlap (%) | 124 | 85.1 | 134 | 232 |
| ring_reach (GHz) | 9.28 | 7.41 | 11.1 | 9.08 |
| ring_floor (GHz) | 1.45 | 1.28 | 1.78 | 1.24 |
| duty (%) | 51.9 | 53.4 | 52.7 | 53.4 |
| vreg offset (mV) | 3.87 | 7.61 | 2.78 | 2.58 |
| vreg ringing (mV) | 0.024 | 0.024 | 0.022 | 0.025 |
| cold floor (GHz, edges) | | 1.25, 6 | | |
| CPU s | 117 | 124 | 127 | 113 |

The loop bench on the same circuits (schematic) met every row at tt (commit 0ea3c3e, run folder
`build/runs/loop-tt-1`, 867 CPU s) and at ss (commit 476f996, `build/runs/loop-ss-1`, 926 CPU s):

| row | tt | ss |
|---|---|---|
| lock_typical, lock_corners (ps) | -5.96 | 9.33 |
| lock_count | 0 | 0 |
| lock_correction | 1 | 1 |
| ref_spur (dBc) | -61.5 | -59.8 |
| lock_walk (ps) | 2.73 | 4.09 |
| model_agreement (%) | 5.46 | 11.5 |

It was not run at ff or ss_cold.

The first-cut budget was 3 ps in all: ring 1.5, regulator 1.5, R1 1.2, R2 1.0, pump 0.8, divider
and PFD 0.5.

![phase noise by source at tt](plots/phase_noise.png)

## Caveats

The budget takes 84 kicks (28 a node) throughout, interpolated linearly around the cycle. Runs
before commit 0d29023 took 21 kicks (7 a node), and because the ISF of a ring is peaked their ring
share depended on where the kicks landed: the CI run on commit 54481f9 gave 4.03, 4.04 and 3.32 ps
in all at tt, ss and ff, an earlier CI run (commit b874e7a, band laws up to 3% apart) 2.89, 4.14
and 3.72 ps, and at ss a change of kick phase alone moved the ring's share between 2.2 and 3.9 ps.
That spread of about 1 ps came mainly from the sparse kicks (see the kick count below). A kick run at ss with 100 aC
instead of 200 aC (run once outside the bench) moved each node's rms sensitivity by 0.3 to 3.5%,
so the kicks are small enough to be linear.

The regulator without compensation rang near 3 GHz under the ring's load, which moved the ring's
period by up to 12 ps from cycle to cycle in the unkicked twin. The compensated regulator leaves
under 0.2 mV of ringing after a 10 mV step (osc bench), so its `.noise` is taken about a stable
operating point.

The figures above use the regulator pole that the model bench fits at the corner.

## Time origin of n1 and n2

Until commit 4b19243 the bias points of all three stages were taken over ph's last cycle while
each node's kick phases ran from its own rising edge, so n1's sensitivity at its phase x met its
noise at x - 2/3 of a cycle and n2's at x - 1/3. The results table above, the README's jitter row
and the kick count study below were taken that way. The kick runs kept by the model bench at tt
on commit 4b19243 (`build/runs/model-tt-y7`) were read again with each pairing, the stage `.noise`
run again at the bias points of each, and gave the mean of h^2 S_w of each node below
(schematic, estimate).

| pairing | ph | n1 | n2 | ring (ps) | total (ps) |
|---|---|---|---|---|---|
| one origin, ph's | 4.89 | 7.10 | 9.16 | 3.70 | 4.26 |
| one origin, with the edge guard | 5.17 | 7.14 | 9.22 | 3.73 | 4.29 |
| each node's own origin | 4.89 | 5.15 | 5.13 | 3.14 | 3.79 |
| each node's own origin, with the edge guard | 5.17 | 5.28 | 5.20 | 3.19 | 3.83 |

The node columns are in units of 1e-16 per Hz (h in s/C, S_w in A^2/Hz). The three stages are alike, and only with
each node on its own origin do their products agree, within 2%, and their profiles match point by
point. A node's sensitivity is largest just before its rising edge (about -12 ks/C at 0.9 of its
cycle), while its stage's drain noise is largest with the node held low (about 22 pA^2/Hz at 0.6
to 0.75 of the cycle, 5 to 12 elsewhere). On its own origin these peaks miss each other, and moved
by a third of a cycle they meet, so the single origin read the ring's share 16% high at tt. The
edge guard moved it by 1%. The other corners have not been run again.

## Kick count

The kick count was set by `make isf-kicks`, first on the ring before its widths were scaled by four (commit b5094c3) at tt and ss, then on the scaled ring at ff and ss_cold (below). It keeps one model bench run at tt and one at ss (the
fit, the corner's header and netlist, kept in the run's `noise` folder as `operating_point.json`)
and takes the ring's share of the jitter from 21, 42, 84 and 168 kicks at that same operating
point, with the same kick run, stage `.noise` and loop shaping as the budget. The kick phases are
nested, so that 2N kicks hold the N kicks' phases and N more between them. Each count runs in its
own folder, one ngspice thread a run, in a pool sized by the cores the target may use. The count
is enough when doubling it moves the ring's share by under 5% at tt and at ss.

The table below comes from the run on commit 88778a9 (`build/isf-kicks/study`), at the operating
points of the model bench runs at tt and ss on commit 0109ca9 (`build/isf-kicks/model-tt`,
`model-ss`), on one core while other jobs ran on the machine's other cores. Figures are estimates
in ps rms from transistor `.noise` and the ISF (schematic).

| kicks | ring, tt | change | ring, ss | change | CPU s, tt | CPU s, ss |
|---|---|---|---|---|---|---|
| 21 | 3.333 | | 3.575 | | 38 | 36 |
| 42 | 3.680 | +10.4% | 3.734 | +4.4% | 68 | 71 |
| 84 | 3.760 | +2.2% | 4.091 | +9.6% | 133 | 134 |
| 168 | 3.800 | +1.1% | 4.102 | +0.3% | 259 | 249 |

On the scaled ring, with each node on its own time origin, the study ran at ff and ss_cold on
commit 784a587 (`make -j2 isf-kicks ISF_CORNERS="ff ss_cold" KICK_COUNTS="42 84 168"
KICK_OFFSETS="0 0.31"`, `build/isf-kicks/study`, 2,509 CPU s for the kick runs beside other jobs),
with every kick also moved by 0.31 of its node's cycle to show where the kicks land. Figures are
estimates in ps rms (schematic). The vreg decoupling changed after this run (400 fF, commit
5a44bae), which moves the regulator's share and not the ring's kick run.

| kicks | ring, ff, offset 0 | offset 0.31 | ring, ss_cold, offset 0 | offset 0.31 |
|---|---|---|---|---|
| 42 | 1.338 | 1.277 | 1.696 | 1.673 |
| 84 | 1.415 (+5.8%) | 1.408 (+10.3%) | 1.734 (+2.2%) | 1.718 (+2.7%) |
| 168 | 1.425 (+0.7%) | 1.422 (+1.0%) | 1.753 (+1.1%) | 1.745 (+1.6%) |

At 84 kicks doubling moves the share by 0.7% at ff and 1.1% at ss_cold, and moving the kicks by
0.31 of a cycle moves it by 0.5% and 0.9%, so 84 kicks stay enough on the scaled ring. The
share's spread between runs of the same design is small against the jitter row's margin: the CI
run on commit 6bb25ed, a separate model bench fit at each corner, gave the ring 1.36 ps at ff and
1.74 ps at ss_cold against the study's 1.415 and 1.734 ps at 84 kicks (4% and 0.3% apart, the
regulator's Rz and decoupling changed in between).

84 kicks (28 a node) is the first count that doubling moves by under 5% at both corners, and the
budget now takes 84. The share converges from below, because sparse kicks miss the peaks of the
ISF between them. The rms of the measured sensitivities, averaged over the three nodes, rose from
7.0 to 7.8 ks/C at tt and from 7.3 to 8.0 ks/C at ss between 21 and 84 kicks.

Where the kicks land was tested by moving every kick by a quarter and by half a cycle of its node
(`--offsets 0.25 0.5`, the same operating points, `build/isf-kicks/offsets`, commit 0d29023).

| kicks | tt at offset 0, 0.25, 0.5 | spread | ss at offset 0, 0.25, 0.5 | spread |
|---|---|---|---|---|
| 21 | 3.333, 3.648, 3.180 | 14% | 3.575, 3.493, 3.708 | 6% |
| 84 | 3.760, 3.831, 3.829 | 1.9% | 4.091, 4.055, 4.119 | 1.6% |

A band law 3% off moves the lock voltage that the budget holds, so the ring in the kick run runs
3% away from 6.0 GHz. This was tested once outside the bench at tt, with the operating point's
v_lock moved to where a law 3% fast or 3% slow would put it (0.4063 and 0.4224 V against 0.4140 V,
`build/isf-kicks/law`, commit 4c44642).

| kicks | law 3% fast, ring at 5.82 GHz | fitted law, ring at 5.98 to 6.00 GHz | law 3% slow, ring at 6.16 GHz |
|---|---|---|---|
| 21 | 3.652 | 3.333 | 3.427 |
| 84 | 3.953 | 3.760 | 3.666 |

At 84 kicks the share follows the lock voltage in order, 5.1% up and 2.5% down, because the ring
is then taken at another vreg and speed. At 21 kicks the same runs move by up to 10% in no order,
because the kick phases land elsewhere in the cycle. The run-to-run movement of about 1 ps noted
under the caveats came mainly from the sparse kicks. A band law 3% off still moves the ring's share
by up to 5%, and that is an error of the fit, not of the ISF.

The model bench at 84 kicks was run once at each corner on one core (schematic, run folders
`build/runs/model-tt`, `model-ss` and `model-ff`). At tt and ss it gives the same ring figures as
the study.

| | tt | ss | ff |
|---|---|---|---|
| commit | 0d29023 | 4c44642 | a9b1357 |
| ring (ps, estimate) | 3.760 | 4.091 | 2.822 |
| total (ps, estimate) | 4.272 | 4.499 | 3.389 |
| noise budget CPU s, 84 kicks | 138 | 130 | 148 |
| model bench CPU s, 84 kicks | 454 | 376 | 431 |
| model bench CPU s, 21 kicks (commit 0109ca9) | 376 | 280 | not run |

The kick transient and its unkicked twin are each 44 ns long and take nearly all of the budget's
time. The bench stays within its 550 CPU s a corner.
