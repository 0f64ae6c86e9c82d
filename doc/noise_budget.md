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
| ring | impulse sensitivity from charge kicks, drain noise of each stage from `.noise` at 16 bias points of the cycle | 1 / (1 + G) |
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
quiet stretch after it less that before it, one cycle after the kick. The kicks alternate in sign
to keep the accumulated shift small, because a shared ripple moves an edge by an amount that
grows with how far that edge has already been shifted. Each stage's white noise enters through
the mean of h^2 S_w over the cycle, and the flicker of each device through the square of the mean
of h sqrt(S_f), because a device's flicker is one slow source whose size follows the bias. Inside
the band the ring's figure is almost all white noise (3.32 of 3.33 ps at tt).

The pump reaches vctrl only while both halves are on during the PFD's reset pulse. Its output
spectrum is therefore folded through the reference harmonics of a pulse train with the reset
pulse's duty d. White noise is scaled by d, and noise slower than the reference by d^2.

The level shifter and output buffer are not included.

## Results

Each column is the model bench at that corner in one clean CI run (`signoff run
signoff/zaptile.toml`, the run named in the README), which fits the corner on transistors and then
calls the budget with the band, pump code and regulator pole that the fit gives at 6.0 GHz. Figures
are estimates in ps rms from transistor `.noise` and the ISF.

| source | tt | ss | ff |
|---|---|---|---|
| ring | 3.33 | 3.58 | 2.74 |
| regulator | 1.31 | 1.24 | 1.20 |
| R1 | 1.12 | 1.01 | 1.05 |
| R2 | 1.04 | 0.94 | 0.97 |
| charge pump | 0.20 | 0.23 | 0.16 |
| divider and PFD (stated floor) | 0.13 | 0.12 | 0.13 |
| total | 3.90 | 4.04 | 3.32 |
| budget CPU time (s) | 36 | 35 | 39 |

The regulator gives 4.35, 5.58 and 3.42 nV/rtHz at vreg at 1 MHz at tt, ss and ff. Its follower
was scaled to eight times its former current and widths (160 uA tail) for this, because the input
pair and the pmos mirror gave about 6 nV/rtHz each at 10 uA a side, and the regulator was then the
largest source (3.86 ps of 5.57 ps at tt). The constant-gm bias gives under 0.6 nV/rtHz. The ring
remains over its first-cut share of 1.5 ps at every corner.

The first-cut budget is 3 ps in all: ring 1.5, regulator 1.5, R1 1.2, R2 1.0, pump 0.8, divider and
PFD 0.5.

![phase noise by source at tt](plots/phase_noise.png)

## Caveats

The results above were taken with 21 kicks (7 a node), interpolated linearly around the cycle, and
the ISF of a ring is peaked, so the ring's share depended on where the kicks landed (see the kick
count below, which replaced them). In the run above the kicks
gave 6.6 to 7.0 ks/C rms at tt, 6.7 to 7.2 at ss and 5.4 to 6.1 at ff. The CI run on commit 54481f9 gave
4.03, 4.04 and 3.32 ps in all at tt, ss and ff. In an earlier CI run (commit b874e7a), with band laws that differed by up to 3% (the band sweep's order has changed
since), the tt kicks gave 3.0 to 4.7 ks/C and the tt total 2.89 ps, and ss and ff gave 4.14 and
3.72 ps. At ss a change of kick phase alone moved the ring's share between 2.2 and 3.9 ps. The
spread of the estimate between such runs is therefore about 1 ps. A kick run at ss with 100 aC
instead of 200 aC (run once outside the bench) moved each node's rms sensitivity by 0.3 to 3.5%,
so the kicks are small enough to be linear.

The regulator without compensation rang near 3 GHz under the ring's load, which moved the ring's
period by up to 12 ps from cycle to cycle in the unkicked twin. The compensated regulator leaves
under 0.2 mV of ringing after a 10 mV step (osc bench), so its `.noise` is taken about a stable
operating point.

The figures above use the regulator pole that the model bench fits at the corner.
