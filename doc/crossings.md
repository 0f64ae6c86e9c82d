# Corner crossings

The sign-off corners pair slow transistors with a hot, low supply and fast transistors with a
cold, high one, and they spread the resistors and capacitors in the same direction as the
process. The ranges of the specification also allow the crossings below, so every bench was run
once at each of them in its CI form, outside CI, on the schematic (transistors; the model and
loop benches with their own fits on transistors at the crossing).

| Crossing | Process | Supply | Temperature | rspread | cspread |
|---|---|---|---|---|---|
| slow, cold | ss | 0.665 V | -40 C | 1.2 | 1.1 |
| fast, hot, low supply | ff | 0.665 V | 125 C | 0.8 | 0.9 |
| slow against passives | ss | 0.665 V | 125 C | 0.8 | 0.9 |
| fast against passives | ff | 0.735 V | -40 C | 1.2 | 1.1 |

Each crossing is the corner of the configuration with `--at` settings, so no copy of the
configuration is made. The slow, cold crossing is now the sign-off corner ss_cold, which CI runs,
so the Makefile keeps the other three: `make -j8 -k crossings` runs their 21 runs, a target each,
for example:

```
make crossing-loop-ff-passives
signoff sim signoff/zaptile.toml loop --corner ff --at rspread=1.2 --at cspread=1.1 --out build/crossings/loop-ff-passives
```

The run folders are `build/crossings/BENCH-CROSSING`, with CROSSING one of ff-hot-low, ss-passives
and ff-passives. The slow, cold rows below come from the runs made while it was a crossing. The
oscillator also runs on a grid of both temperature and both supply ends at each process (below).

## Results

The runs were made with `make -j8 -k crossings` on commit c217125, except the three that found no
operating point there: the loop bench against the passives at ff (rerun on commit 4e436e3) and
the model and loop benches at ss and -40 C (rerun on commit 52d8462), after the decks' start was
mended (`doc/failures.md`, Model and loop benches at the crossings). The settling run has since
taken the PFD's reset chain as a .nodeset guess (commit d790667); the first 3 ns of each
crossing's settling deck in that form found its operating point, and the crossing runs were not
repeated. CPU is the bench's own count.
A row kept to one corner in the configuration is judged at every crossing, because `--corner`
replaces each row's corners; the osc_floor_cold rows therefore have no figure at the ff
crossings, and power (run at tt only) has none at any crossing. preset_settle is printed at the
ff crossings as well.

| Bench | Crossing | Figures | Missed | CPU s |
|---|---|---|---|---|
| osc | slow, cold | f_low 1.266, f_high 8.616, reach 9.388, floor 1.200 GHz; overlap 243.8%; duty 53.26%; vreg offset 1.95 mV, ringing 0.130 mV; cold floor 1.224 GHz, 6 edges | none | 130 |
| osc | fast, hot, low supply | f_low 2.292, f_high 8.023, reach 8.482, floor 1.623 GHz; overlap 74.2%; duty 51.94%; offset 5.14 mV, ringing 0.033 mV | none | 127 |
| osc | slow against passives | f_low 1.828, f_high 7.115, reach 7.393, floor 1.523 GHz; overlap 91.7%; duty 53.04%; offset 5.70 mV, ringing 0.029 mV; cold floor 1.571 GHz, 8 edges | none | 133 |
| osc | fast against passives | f_low 2.289, f_high 10.82, reach 11.50, floor 1.393 GHz; overlap 139.4%; duty 52.70%; offset 2.32 mV, ringing 0.124 mV | none | 133 |
| divider | slow, cold | every ratio at 13.2 GHz, K = 13 at 0.5 GHz, 0 torn loads in 12 changes | none | 106 |
| divider | fast, hot, low supply | the same | none | 103 |
| divider | slow against passives | the same | none | 103 |
| divider | fast against passives | the same | none | 163 |
| pfdcp | slow, cold | spe 7.02 ps; mismatch 0.143%, step 0.604%, power-up 12.6%; reset pulse 75.4 to 79.5 ps | pump_powerup_mismatch (pending at every corner) | 100 |
| pfdcp | fast, hot, low supply | spe 9.29 ps; mismatch 1.04%, step 0.184%, power-up 21.8%; reset pulse 65.9 to 70.3 ps | pump_powerup_mismatch | 94 |
| pfdcp | slow against passives | spe 15.2 ps; mismatch 2.19%, step 0.275%, power-up 21.9%; reset pulse 85.4 to 91.0 ps | pump_powerup_mismatch | 90 |
| pfdcp | fast against passives | spe 2.91 ps; mismatch 0.092%, step 0.408%, power-up 13.7%; reset pulse 53.8 to 56.6 ps | pump_powerup_mismatch | 98 |
| pfdcp_mismatch | slow, cold | spe 6.34 ps over six seeds (seed 1 on the bench's second solver setting) | none | 104 |
| pfdcp_mismatch | fast, hot, low supply | spe 2.69 ps | none | 81 |
| pfdcp_mismatch | slow against passives | spe 6.44 ps | none | 79 |
| pfdcp_mismatch | fast against passives | spe 4.72 ps | none | 96 |
| preset | slow, cold | settle 48.7 ns | none | 24 |
| preset | fast, hot, low supply | settle 26.6 ns | none | 21 |
| preset | slow against passives | settle 32.0 ns | none | 18 |
| preset | fast against passives | settle 41.3 ns | none | 20 |
| model | slow, cold | bw 7.16 to 8.47 MHz, pm 60.6 deg, relock 345 ns, cold start 0 of 13, drift 0 of 2; jitter 5.24 ps (ring 4.17, regulator 2.24, R1 1.63, R2 1.53 ps); hop 24.4 us; reset pulse 80.1 ps | jitter (5 ps), jitter_stretch, hop (stretch) | 660 |
| model | fast, hot, low supply | bw 8.82 to 9.02 MHz, pm 59.7 deg, relock 233 ns, 0 of 13, 0 of 2; jitter 4.04 ps (ring 3.71, regulator 1.13); hop 35.4 us | jitter_stretch, hop (stretch) | 502 |
| model | slow against passives | bw 7.47 to 8.76 MHz, pm 59.3 deg, relock 234 ns, 0 of 13, 0 of 2; jitter 4.24 ps (ring 3.91, regulator 1.21); hop 24.4 us | jitter_stretch, hop (stretch) | 434 |
| model | fast against passives | bw 8.38 to 8.62 MHz, pm 60.5 deg, relock 341 ns, 0 of 13, 0 of 2; jitter 4.21 ps (ring 3.50, regulator 1.56, R1 1.26, R2 1.18 ps); hop 35.5 us | jitter_stretch, hop (stretch) | 467 |
| loop | slow, cold | settling run: settled error -2.99 ps, within 40 ps from 294 ns; the whole top found no operating point, so the other rows have no figure | lock_count, lock_correction, ref_spur, lock_walk and model_agreement unmeasured (lock_typical and lock_corners too, because the bench stopped) | not printed (settling run 591 s by the log) |
| loop | fast, hot, low supply | settled error -1.94 ps; count 0, correction 1; spur -62.2 dBc; walk 1.09 ps; agreement 3.12% (step late) | none | 851 |
| loop | slow against passives | settled error 11.1 ps; count 0, correction 1; spur -58.4 dBc; walk 3.76 ps; agreement 10.7% (step early) | none | 819 |
| loop | fast against passives | settled error -12.4 ps; count 0, correction 1; spur -53.8 dBc; walk 15.0 ps; agreement 24.8% (step late) | lock_walk (10 ps), model_agreement (20%) | 1223 |

### Jitter at ss and -40 C

The jitter estimate misses its 5 ps limit at ss and -40 C (5.24 ps, model bench on commit 52d8462),
while the ss corner itself gives 4.50 ps at 125 C. At 6.0 GHz the logic locks in band 15 at vtune
0.393 V, where the cold ring's gain is 33.6 GHz/V against 16.1 GHz/V at 125 C, and the pump trim
halves the pump current to hold the bandwidth (code 42 against 89). The noise of the filter
resistors and the regulator reaches the ring's frequency through that gain, so their shares double
(regulator 2.24 ps, R1 1.63 ps, R2 1.53 ps, against 1.24, 1.01 and 0.94 ps at ss), and the ring's
own share rises from 4.09 to 4.17 ps. The case needs a lower gain when cold (a band plan that puts
6.0 GHz higher in the window there) or a quieter regulator and filter. This crossing is now the
ss_cold sign-off corner. With the ring scaled for noise, the quieter regulator and R2 at 400 Ohm,
the model bench gives 3.02 ps there (commit 63ab3ea, estimate, `doc/noise_budget.md`), and the
case has left `signoff/pending`.

### Loop against the passives at ff

At ff with R +20% and C +10% the loop bench misses lock_walk (15.0 ps against 10 ps) and
model_agreement (24.8% against 20%, step late), on commit 4e436e3. The band's fitted law is off by
2.06% at worst there, and the pre-run finds the transistor chain 0.62% faster than the law at the
settled control. The whole top starts at the transistor lock voltage, yet its edges still run from
-11.7 to -25.2 ps over the eight cycles before the step, so they are not in lock: the settling run
ends at -10.1 ps and the whole top settles towards about -26 ps. Both rows rest on the two-run
method (a fitted oscillator for the settling, transistors for the whole top), whose start does not
match the transistor loop when the fit is this far off; a longer whole-top run before the step
would show the transistor loop's own static error, but was not made. The case is listed in
`signoff/pending`.

### Whole top at ss and -40 C

As a crossing, the loop bench's settling run locked at ss and -40 C (settled error -2.99 ps,
commit 52d8462), but the whole top on transistors found no operating point there. With the ring,
shifter, buffer and divider held at the pre-run's snapshot, ngspice reported singular matrices at
the thermal nodes of the ring's devices, and gmin and source stepping failed. Only 10 GOhm shunts
on every node found one, and those leak about 70 mV/ns from a 1 fF dynamic node of the prescaler,
so they are not used.

The bench now holds every node through the whole top's operating point, which then solves only
the devices' internal nodes and the drivers around the top: the regulator, chain and divider at
the pre-run's snapshot, and the blocks at their own operating point taken at the top's vc1. The
run is released from there with the 1 TOhm shunts that the loop's other decks carry. At this
corner the blocks' operating point needs 100 GOhm shunts, which move only the nodes that leakage
alone defines (the window comparators' stacks, the preset's decoders) and which no run keeps.
The settling run starts the same way, because it now lands vc1 at the fitted lock voltage with
the preset off, where its earlier starts found no operating point. The whole top's lock voltage
is moved from the pre-run's frequency by the slope of the tuning points, not the fitted law's
(6.69 /V in ln f by the law, 5.48 /V through the points), because the law's 5.24% residual there
left the whole top 0.033% fast and its edges walking 1.4 ps a cycle (lock_walk 11.3 ps and
model_agreement 20.25% on commit 8bc2a82). Each cause is in `doc/failures.md` (Loop bench at
ss_cold).

At the corner ss_cold, on commit 92847db (`signoff sim` loop, schematic and fitted model, run
alone on three cores, 758 CPU s), every loop row is met:

| Row | Figure | Limit |
|---|---|---|
| lock_corners (settling run) | 11.73 ps | <= 40 ps |
| lock_count | 0 | 0 |
| lock_correction | 1 | >= 1 |
| ref_spur | -69.2 dBc | <= -33 dBc |
| lock_walk | 1.93 ps | <= 10 ps |
| model_agreement (step early) | 11.73% | <= 20% |

The whole top's edges sit at 12.3 to 12.7 ps over the four cycles in lock, against the settling
run's static error of 10.8 ps. After the 100 ps early step the transistors' edges read 100.3,
90.9, 76.6, 61.8 and 48.1 ps and the model's 97.8, 87.6, 72.9, 57.7 and 43.8 ps, and the vc1 slope
change is 68% of the one expected from the fitted pump current.

## Oscillator grid

`make -k osc-grid` runs the osc bench at both temperature ends (-40 and 125 C) and both supply ends
(0.665 and 0.735 V) at each process, with the resistors and capacitors of that process's corner,
twelve runs under `build/osc-grid/P_T_V`. The runs below were made one at a time on two cores at
commit 5ee3e5a, on the schematic (transistors). The ss cases also hold the bench's cold run (band
15 at the window's low end and band 0 at the floor, at -40 C and the case's supply), so the
osc_floor_cold rows are judged there only. Every row that a case measures was met.

| Process | Temperature (C) | Supply (V) | f_low (GHz) | f_high (GHz) | Overlap (%) | f_reach (GHz) | f_floor (GHz) | Duty (%) | vreg offset (mV) | Ringing (mV) | Cold floor (GHz, edges) | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.665 | 1.490 | 9.326 | 215.9 | 10.16 | 1.401 | 53.32 | 1.99 | 0.122 | | 111 |
| tt | -40 | 0.735 | 2.046 | 10.52 | 158.8 | 11.31 | 1.540 | 52.70 | 2.13 | 0.134 | | 112 |
| tt | 125 | 0.665 | 2.088 | 7.677 | 82.6 | 8.058 | 1.432 | 51.80 | 4.50 | 0.120 | | 108 |
| tt | 125 | 0.735 | 2.394 | 8.450 | 74.8 | 8.843 | 1.529 | 51.69 | 5.04 | 0.108 | | 113 |
| ss | -40 | 0.665 | 1.266 | 8.616 | 243.8 | 9.388 | 1.200 | 53.26 | 1.95 | 0.130 | 1.224, 6 | 118 |
| ss | -40 | 0.735 | 1.776 | 9.823 | 179.3 | 10.61 | 1.306 | 52.69 | 2.11 | 0.145 | 1.343, 7 | 127 |
| ss | 125 | 0.665 | 1.840 | 7.089 | 91.1 | 7.380 | 1.242 | 53.26 | 4.15 | 0.157 | 1.224, 6 | 118 |
| ss | 125 | 0.735 | 2.133 | 7.861 | 82.3 | 8.206 | 1.335 | 52.69 | 4.53 | 0.175 | 1.343, 7 | 116 |
| ff | -40 | 0.665 | 1.701 | 9.748 | 189.0 | 10.57 | 1.627 | 53.31 | 2.03 | 0.058 | | 116 |
| ff | -40 | 0.735 | 2.288 | 10.87 | 138.7 | 11.63 | 1.767 | 52.51 | 2.15 | 0.051 | | 120 |
| ff | 125 | 0.665 | 2.292 | 8.023 | 74.2 | 8.482 | 1.623 | 51.94 | 5.14 | 0.033 | | 114 |
| ff | 125 | 0.735 | 2.601 | 8.760 | 67.1 | 9.195 | 1.723 | 51.99 | 5.62 | 0.038 | | 115 |

The worst duty is in band 15 at the window's low end in ten cases and in band 0 at its top in the
other two, and no step ran under its band's stated lower bound. The reach is highest at ff, -40 C
and 0.735 V (11.63 GHz, the ff corner itself), and the floor lowest at ss, -40 C and 0.665 V (1.200
GHz in the low run, 1.224 GHz in the cold run), where the floor lies about 2 mV under the window's
low end. The vreg offset is largest at 125 C at the window's top (4.1 to 5.6 mV), where the
follower carries its heaviest load.

Three earlier grids found faults that are recorded in `doc/failures.md` with their fixes. On
commit 1e834ef vreg stood 22 mV above vtune at the window's low end at tt, -40 C and 0.665 V. On
commit 61f2263 the bench stopped at ss, -40 C and 0.665 V, where band 0's ringing step held two
cycles. On commit f04c09c the first step at that point was read while vreg was still 11.8 mV under
vtune after power-up. The grid on commit 9457645 met every row, with the vreg offset at 8.1 to 9.3
mV at 125 C (9.74 mV at ss against the passives). The feedback input of the follower was then made
6% narrower than vtune's, which raised vreg by 3 to 4 mV at every load and gave the grid above.

## Regulator mismatch

The regulator's top clamp and floor set ring_reach and ring_floor, so their devices are sized for a
few mV of threshold sigma, with sigma(dVt) = 1.2 mV um / sqrt(Weff L) and Weff = nfin x 70 nm.
The comparators' figures add the pair and the mirror, which carry equal gm.

| Device | Before | Sigma before (mV) | Now | Sigma now (mV) |
|---|---|---|---|---|
| floor diode Nfd | 1 fin, l = 20n | 32.1 | 8 fins, l = 200n | 3.6 |
| top comparator pair Nca, Ncb and mirror Npa, Npb | 4 fins, l = 100n | 7.2 a device, 14.3 in all | 32 fins, l = 200n | 1.8 a device, 3.6 in all |
| floor comparator pair Nfa, Nfb and mirror Nma, Nmb | 4 fins, l = 100n | 7.2 a device, 14.3 in all | 32 fins, l = 200n | 1.8 a device, 3.6 in all |

With the larger devices, Npc grew from 32 to 96 fins and vtop moved from 0.78 to 0.77 vdd to keep the
clamp sharp, and the floor diode's resistor went from 160 to 170 kOhm (see `doc/failures.md`). The
feedback input N2 is 120 fins against N1's 128, which lifts vreg by 3 to 4 mV at every load.

`make osc-mismatch` runs the reach (band 15, control at vdd) at ff and the floor (band 0, control at
0 V, after the cold run's first step) at ss and -40 C, first without mismatch (seed 0) and then over
ten fixed seeds, each drawing a delvtrand for every one of the regulator's 32 transistors. Each
seed's figures are in `mismatch.csv` in the run folder. ring_reach is judged on the highest reach
and ring_floor on the lowest floor. The runs below were made at commit 5ee3e5a on the schematic
(transistors), `build/osc-mismatch/ff` (201 CPU s) and `build/osc-mismatch/ss-cold` (187 CPU s).

| Seed | Reach at ff (GHz) | vreg (V) | Floor at ss, -40 C (GHz) | vreg (V) |
|---|---|---|---|---|
| 0 (none) | 11.630 | 0.5852 | 1.224 | 0.2787 |
| 1 | 11.629 | 0.5849 | 1.226 | 0.2788 |
| 2 | 11.615 | 0.5848 | 1.193 | 0.2768 |
| 3 | 11.449 | 0.5752 | 1.140 | 0.2736 |
| 4 | 11.595 | 0.5830 | 1.300 | 0.2833 |
| 5 | 11.671 | 0.5880 | 1.183 | 0.2759 |
| 6 | 11.663 | 0.5871 | 1.159 | 0.2747 |
| 7 | 11.624 | 0.5840 | 1.249 | 0.2802 |
| 8 | 11.557 | 0.5808 | 1.295 | 0.2830 |
| 9 | 11.627 | 0.5850 | 1.258 | 0.2808 |
| 10 | 11.644 | 0.5863 | 1.215 | 0.2781 |
| worst of 1 to 10 | 11.671 | | 1.140 | |
| mean of 1 to 10 | 11.607 | | 1.222 | |
| sigma of 1 to 10 | 0.065 | 3.67 mV | 0.054 | 3.31 mV |

The reach keeps 0.33 GHz (5.1 sigma) under 12 GHz in its worst seed, and the floor keeps 0.14 GHz
over 1.0 GHz in its worst seed (4.1 sigma from the mean). The spread of vreg, 3.3 to 3.7 mV, agrees
with the comparators' and the diode's stated sigma. Ten seeds show the sigma, not the tails.

## Pump amplifiers

On commit bff14e2 (the runs of the pump's own change, `build/runs/pfdcp-*` and
`build/runs/x-pfdcp-*`), pfdcp printed vds - vdsat of each amplifier's devices from the operating points at both window
ends. The smallest values, replica amplifier (tail at the low end, n2 at the top) and dump
follower (tail at the low end):

| Run | replica tail, 0.42 vdd | replica n2, 0.74 vdd | follower tail, 0.42 vdd |
|---|---|---|---|
| tt | 12.0 mV | 30.0 mV | 36.5 mV |
| ss | 2.7 mV | 10.9 mV | 34.0 mV |
| ff | 24.8 mV | 47.5 mV | 45.7 mV |
| slow, cold | -10.5 mV | 37.4 mV | 8.0 mV |
| fast, hot, low supply | 13.9 mV | 5.9 mV | 45.8 mV |
| slow against passives | -14.1 mV | -14.6 mV | 17.6 mV |
| fast against passives | 37.2 mV | 59.9 mV | 56.6 mV |

The crossing run at ss and -40 C on commit c217125 printed the same three values there.

Before the change the tails of both amplifiers were 123 to 204 mV short of saturation at the
window's low end at tt, ss and ff, and 174 mV at ss and -40 C. The replica amplifier has no
input size that saturates both ends at ss with the low resistors: there Iu is 1.16 uA, pb sits
lower, and its n2 and its tail are each about 14 mV short. The pump mismatch there is 2.19%
against 5%.

## Earlier runs

Before the regulator's floor was moved out of the follower's input pair and the level shifter was
rebuilt, the osc bench stopped at ss and -40 C (the level shifter stopped as vreg fell to its
0.23 V floor), the duty at the window's low end there was 43.2%, and against the passives at ss
vreg stood 41 to 73 mV above vtune with a duty of 55.57%. The faults and their fixes are in
`doc/failures.md`. On commit bff14e2 pfdcp_mismatch at ss and -40 C stopped at seed 1 with no
operating point under any of its solver settings; on commit c217125, with the regulator's new
input as its load, the same seed found its operating point on the bench's second setting. The
divider's earlier crossing runs (bare prescaler, whole search from 12 to 20 GHz) counted right at
20 GHz, the top of that search.
