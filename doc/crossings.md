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

Wall time is that of the whole `signoff sim` command with two ngspice processes. The divider
was run in its default mode with the prescaler's doubled wire loads (`doc/prescaler-wire-load.md`),
so 13.2 and 0.5 GHz mean that every ratio counts right at 13.2 GHz and K = 13 at 0.5 GHz. Its
runs shared three cores with other simulations, so their wall times are long for their CPU time.

| Bench | Crossing | Figures printed | Met | Missed | Wall time |
|---|---|---|---|---|---|
| osc | slow, cold | none, the bench stopped at its first step (see below) | none | all seven unmeasured (bench exited with 1) | 83 s |
| osc | fast, hot, low supply | f_low 2.629 GHz, f_high 8.153 GHz, overlap 57.81%, f_reach 9.064 GHz, f_floor 2.028 GHz, duty 54.55%, Kvco 11.27 GHz/V | all seven | none | 474 s |
| divider | slow, cold | fmax 13.2 GHz, fmin 0.5 GHz, torn loads 0, reload cases 12 (commit 3e5d428, 113 CPU s) | all five | none | 444 s |
| divider | fast, hot, low supply | fmax 13.2 GHz, fmin 0.5 GHz, torn loads 0, reload cases 12 (commit 6b0943b, 105 CPU s) | all five | none | 257 s |
| divider | slow against passives | fmax 13.2 GHz, fmin 0.5 GHz, torn loads 0, reload cases 12 (commit 9ed3053, 96 CPU s) | all five | none | 237 s |
| divider | fast against passives | fmax 13.2 GHz, fmin 0.5 GHz, torn loads 0, reload cases 12 (commit 9ed3053, 164 CPU s) | all five | none | 385 s |
| osc | slow against passives | f_low 2.261 GHz, f_high 7.807 GHz, overlap 78.93%, f_reach 8.55 GHz, f_floor 1.653 GHz, duty 55.57%, Kvco 14.66 GHz/V | six | osc_duty_high (55.57% against 55%) | 510 s |
| osc | fast against passives | f_low 2.299 GHz, f_high 10.72 GHz, overlap 130.5%, f_reach 11.42 GHz, f_floor 1.174 GHz, duty 45.22%, Kvco 17.79 GHz/V | all seven | none | 655 s |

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
(`make osc-passives`, 166 s of CPU):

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
device left saturation. The other crossings of the oscillator were not run again. The divider's
four rows of the results table come from later runs with the prescaler's doubled wire loads.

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
