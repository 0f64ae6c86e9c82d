# Corner crossings

The sign-off corners pair slow transistors with a hot, low supply and fast transistors with a
cold, high one, and they spread the resistors and capacitors in the same direction as the
process. The ranges of the specification also allow the crossings below, so the shortest bench
of the oscillator path (`osc`) and of the divider (`divider`) was run once at each of them,
outside CI, on the schematic (transistors).

| Crossing | Process | Supply | Temperature | rspread | cspread |
|---|---|---|---|---|---|
| slow, cold | ss | 0.665 V | -40 C | 1.2 | 1.1 |
| fast, hot, low supply | ff | 0.665 V | 125 C | 0.8 | 0.9 |
| slow against passives | ss | 0.665 V | 125 C | 0.8 | 0.9 |
| fast against passives | ff | 0.735 V | -40 C | 1.2 | 1.1 |

Every crossing is expressed with `--at` on the corner of the configuration, so no copy of the
configuration was made:

```
signoff sim signoff/zaptile.toml osc --corner ss --at temp=-40 --out build/crossings/osc-ss-cold
signoff sim signoff/zaptile.toml osc --corner ff --at temp=125 --at vdd=0.665 --out build/crossings/osc-ff-hot-low
signoff sim signoff/zaptile.toml divider --corner ss --at temp=-40 --out build/crossings/divider-ss-cold
signoff sim signoff/zaptile.toml divider --corner ff --at temp=125 --at vdd=0.665 --out build/crossings/divider-ff-hot-low
signoff sim signoff/zaptile.toml osc --corner ss --at rspread=0.8 --at cspread=0.9 --out build/crossings/osc-ss-passives
signoff sim signoff/zaptile.toml osc --corner ff --at rspread=1.2 --at cspread=1.1 --out build/crossings/osc-ff-passives
signoff sim signoff/zaptile.toml divider --corner ss --at rspread=0.8 --at cspread=0.9 --out build/crossings/divider-ss-passives
signoff sim signoff/zaptile.toml divider --corner ff --at rspread=1.2 --at cspread=1.1 --out build/crossings/divider-ff-passives
```

## Results

Wall time is that of the whole `signoff sim` command with two ngspice processes (for the osc rows,
the wall time that the bench prints). The osc rows come from the osc bench after the regulator and
level shifter changes of the sections at the end (`make -k osc-grid` and `make crossings`). The
divider was run in its default mode with the prescaler's doubled wire loads
(`doc/prescaler-wire-load.md`), so 13.2 and 0.5 GHz mean that every ratio counts right at 13.2 GHz
and K = 13 at 0.5 GHz. Its runs shared three cores with other simulations, so their wall times are
long for their CPU time.

| Bench | Crossing | Figures printed | Met | Missed | Wall time |
|---|---|---|---|---|---|
| osc | slow, cold | f_low 1.266 GHz, f_high 8.616 GHz, overlap 243.8%, f_reach 9.388 GHz, f_floor 1.200 GHz, duty 53.26%, vreg offset 1.95 mV, ringing 0.130 mV, cold floor 1.224 GHz with 6 edges (`build/osc-grid/ss_-40_0.665`, commit 5ee3e5a) | all twelve | none | 60 s |
| osc | fast, hot, low supply | f_low 2.292 GHz, f_high 8.023 GHz, overlap 74.23%, f_reach 8.482 GHz, f_floor 1.623 GHz, duty 51.94%, vreg offset 5.14 mV, ringing 0.033 mV (`build/osc-grid/ff_125_0.665`, commit 5ee3e5a) | all ten that ff judges | none | 68 s |
| divider | slow, cold | fmax 13.2 GHz, fmin 0.5 GHz, torn loads 0, reload cases 12 (commit 3e5d428, 113 CPU s) | all five | none | 444 s |
| divider | fast, hot, low supply | fmax 13.2 GHz, fmin 0.5 GHz, torn loads 0, reload cases 12 (commit 6b0943b, 105 CPU s) | all five | none | 257 s |
| divider | slow against passives | fmax 13.2 GHz, fmin 0.5 GHz, torn loads 0, reload cases 12 (commit 9ed3053, 96 CPU s) | all five | none | 237 s |
| divider | fast against passives | fmax 13.2 GHz, fmin 0.5 GHz, torn loads 0, reload cases 12 (commit 9ed3053, 164 CPU s) | all five | none | 385 s |
| osc | slow against passives | f_low 1.828 GHz, f_high 7.115 GHz, overlap 91.73%, f_reach 7.393 GHz, f_floor 1.523 GHz, duty 53.04%, vreg offset 5.70 mV, ringing 0.029 mV, cold floor 1.571 GHz with 8 edges (`build/crossings/osc-ss-passives`, commit 5ee3e5a) | all twelve | none | 65 s |
| osc | fast against passives | f_low 2.289 GHz, f_high 10.82 GHz, overlap 139.4%, f_reach 11.50 GHz, f_floor 1.393 GHz, duty 52.70%, vreg offset 2.32 mV, ringing 0.124 mV (`build/crossings/osc-ff-passives`, commit 5ee3e5a) | all ten that ff judges | none | 72 s |

The divider has no resistor, but cspread scales its wire loads, which the prescaler doubles, so
it was run against the passives as well. Each divider run names its folder in the commands above.
The earlier divider runs at the two crossings (bare schematic, whole search from 12 to 20 GHz)
counted right at 20 GHz, the top of that search.

## Oscillator at ss, -40 C

The bench exits with "0 rising edges after 3.5e-09 s, need 4" in the first step of band 15
and band 14, where the control is at 0 V and the regulator holds vreg at its floor (0.231 V).
No figure is printed, so all seven rows go unmeasured, and ring_floor cannot be met there.
The waveforms that the two bands wrote before the bench stopped give the other steps:

| Band | vtune 0 | 0.42 vdd | 0.50 vdd | 0.58 vdd | 0.66 vdd | 0.74 vdd | vdd |
|---|---|---|---|---|---|---|---|
| 15 | stopped | 2.50 GHz, 43.4% | 4.11 GHz, 45.4% | 5.76 GHz, 49.3% | 7.28 GHz, 52.2% | 8.44 GHz, 53.8% | 9.43 GHz, 55.2% |
| 14 | stopped | 2.40 GHz, 43.2% | 4.02 GHz, 46.5% | 5.63 GHz, 49.3% | 7.08 GHz, 52.0% | 8.28 GHz, 53.7% | 9.23 GHz, 55.1% |

The top of the range is safe (8.44 GHz against 6.0 GHz), but the duty at the window's low end
is 43.2%, below the 45% of osc_duty_low, in the only two bands that ran.

The first 8 ns of bands 0 and 15 were simulated again from the bench's own deck with the ring
phase and the level shifter's inner nodes probed. The ring keeps running at the floor (about
1.0 GHz in band 15 and 0.72 GHz in band 0, the latter below the 1.0 GHz of ring_floor), but the
level shifter stops as vreg falls to 0.23 V: its pull-downs, driven with 0.23 V at ss and -40 C,
no longer overcome the loads, and node x swings only between 0.44 V and vdd, so clk_out stays
at one rail.

## Oscillator at ss against passives

The worst duty is 55.57% in band 15 at the window's top (0.4921 V), and bands 9 to 15 all
exceed 55% there. For comparison the bench was also run at the ss corner itself (rspread 1.2,
cspread 1.1, `--out build/crossings/osc-ss-reference`, 389 s), where every row is met:

| Run | Band 15 at 0.4921 V | Band 0 at 0.4921 V | f_high | duty |
|---|---|---|---|---|
| ss | vreg 0.493 V | vreg 0.505 V | 7.187 GHz | 54.29% |
| ss, rspread 0.8, cspread 0.9 | vreg 0.534 V | vreg 0.565 V | 7.807 GHz | 55.57% |

At the ss corner vreg stands 1 mV above vtune at the window's top in band 15 and 13 mV in band
0. With the low resistors it stands 41 mV above vtune in band 15 and 73 mV in band 0, and the
duty grows with vreg because the level shifter's slow edge changes side. In this path rspread
reaches the regulator's reference ladder and the bias resistor of cgm_bias (whose current scales
as 1/rspread squared, about 1.56 times here). Which of the two sets the offset was not isolated.

## Margins

Three met rows are close to their limits: the duty of 54.55% at ff, 125 C and 0.665 V (band 15
at the window's top), the duty of 45.22% at ff against passives (band 13 at the window's low
end), and the reach of 11.42 GHz against 12 GHz at ff against passives.

## Oscillator after the regulator change

The regulator now keeps its floor and top out of the follower's input pair. A comparator on vtune
switches the floor input in only below vfl, and vfl is one slvt PMOS threshold, so it sits higher
when cold. A second comparator on vreg lifts the pass gate above vtop. The slow, cold case is now
part of the osc bench at the ss corner (band 0 with the control at 0 V at -40 C, rows
osc_floor_cold and osc_floor_cold_clock), and the largest vreg minus vtune over the window is a row
of its own (osc_vreg_offset).

The passives crossing was run again with the bench's two band-stepping runs
(then a target of its own, 166 s of CPU):

| Figure | ss | ss, rspread 0.8, cspread 0.9 |
|---|---|---|
| f_low_ghz | 1.870 | 1.890 |
| f_high_ghz | 7.050 | 7.098 |
| overlap_pct | 89.76 | 88.41 |
| f_reach_ghz | 7.837 | 7.949 |
| f_floor_ghz | 1.410 | 1.693 |
| duty_pct | 54.03 | 54.30 |
| vreg_offset_mv | 8.04 | 7.72 |
| floor_cold_ghz | 1.282 | 1.643 |
| floor_cold_edges | 6 | 8 |

With the resistors low, vreg now stays within 7.7 mV of vtune (41 to 73 mV before). The offset had
come from the follower's bias current rather than from the ladder: the tail follows the cgm bias,
1.56 times larger at rspread 0.8, and the mirror's diode then left its feedback device in triode at
the window's top, while at light load the pass gate sat so near vdd that the mirror's output
device left saturation. The results table above comes from later runs of both benches.

## Phase detector, pump and preset

After the pump's amplifier tails moved to a diode of their own and the PFD's reset chain was
rebuilt, `pfdcp`, `pfdcp_mismatch` and `preset` were run once at each crossing on commit bff14e2
(schematic, two ngspice processes), with the same `--at` settings as above, for example:

```
signoff sim signoff/zaptile.toml pfdcp --corner ss --at temp=-40 --out build/runs/x-pfdcp-ss-cold
signoff sim signoff/zaptile.toml pfdcp_mismatch --corner ff --at temp=125 --at vdd=0.665 --out build/runs/x-pfdcp_mismatch-ff-hot-low
signoff sim signoff/zaptile.toml preset --corner ss --at rspread=0.8 --at cspread=0.9 --out build/runs/x-preset-ss-passives
```

The run folders are `build/runs/x-BENCH-CROSSING` with CROSSING one of ss-cold, ff-hot-low,
ss-passives and ff-passives. preset_settle is judged at ss only, so its figure at the ff crossings
is printed and not judged.

| Bench | Crossing | Figures printed | Met | Missed | CPU s |
|---|---|---|---|---|---|
| pfdcp | slow, cold | spe 7.02 ps, mismatch 0.143%, step 0.604%, power-up 12.6%, Iu 0.776 uA, reset 75.4 to 79.5 ps, power 186 uW | five | pump_powerup_mismatch (pending) | 89 |
| pfdcp | fast, hot, low supply | spe 9.29 ps, mismatch 1.04%, step 0.184%, power-up 21.8%, Iu 1.18 uA, reset 65.9 to 70.3 ps, power 298 uW | five | pump_powerup_mismatch (pending) | 81 |
| pfdcp | slow against passives | spe 15.2 ps, mismatch 2.19%, step 0.275%, power-up 21.9%, Iu 1.16 uA, reset 85.4 to 91.0 ps, power 284 uW | five | pump_powerup_mismatch (pending) | 84 |
| pfdcp | fast against passives | spe 2.91 ps, mismatch 0.092%, step 0.408%, power-up 13.7%, Iu 0.857 uA, reset 53.8 to 56.6 ps, power 235 uW | five | pump_powerup_mismatch (pending) | 93 |
| pfdcp_mismatch | slow, cold | none, seed 1's operating point did not converge (see below) | none | static_phase_error_mismatch unmeasured | 125 (user time of the whole command, the bench printed none) |
| pfdcp_mismatch | fast, hot, low supply | spe 2.69 ps, Iu spread 8.30% | one | none | 72 |
| pfdcp_mismatch | slow against passives | spe 6.44 ps, Iu spread 6.45% | one | none | 70 |
| pfdcp_mismatch | fast against passives | spe 4.72 ps, Iu spread 4.38% | one | none | 82 |
| preset | slow, cold | settle 48.7 ns | one | none | 19 |
| preset | fast, hot, low supply | settle 26.6 ns | printed | | 17 |
| preset | slow against passives | settle 32.0 ns | one | none | 18 |
| preset | fast against passives | settle 41.3 ns | printed | | 20 |

The reset pulse stays inside the range that the corners set (51.0 ps at ff, 96.8 ps at ss), so
its rows hold at every crossing. The pump's power-up row is pending at every corner.

### Pump amplifiers at the crossings

pfdcp prints vds - vdsat of each amplifier's devices from the operating points at both window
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

Before the change the tails of both amplifiers were 123 to 204 mV short of saturation at the
window's low end at tt, ss and ff, and 174 mV at ss and -40 C. The replica amplifier has no
input size that saturates both ends at ss with the low resistors: there Iu is 1.16 uA, pb sits
lower, and its n2 and its tail are each about 14 mV short. The pump mismatch there is 2.19%
against 5%.

### pfdcp_mismatch at ss, -40 C

Seed 1 found no operating point with any of the bench's five solver settings: every node went to
NaN, first reported at the reference driver's input. Seeds 2 to 5 gave 6.34, 5.92, 1.64 and 1.23
ps, and the bench stopped with exit code 1 before seed 6, so the row has no figure. Removing the
threshold offsets of either the constant-gm bias or the pump bias alone let the seed's transient
start. The same bench on the pump and PFD of commit bfce741 (run `build/runs/x-mm-ss-cold-old`)
ran all six seeds there (worst 14.5 ps, 112 CPU s). The cause was not isolated; the case is listed
in signoff/pending.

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
