# Prescaler under doubled wire loads

Every wire-load capacitor of the prescaler is written as `{wload*cwire*cspread}`, where `wload` is
a parameter of the subcircuit `prescaler` that it passes on to its flip-flops and inverters. Its
default is 2, so every bench sees the prescaler with twice the estimated wire load on each of its
own nets, as the extraction of a drawn block would load it. With `wload=1` the block is the bare
schematic with the same estimate as every other block. The counters and the output buffer keep
their single wire loads.

The prescaler is the fastest logic of the IP (it runs at the oscillator's frequency), and its
dynamic flip-flops use one- and two-fin devices whose own capacitance is of the order of the wire
estimate, so it is the block whose speed would move most with the layout.

## Setting the factor

| Bench | Factor 2 | Factor 1 |
|---|---|---|
| divider | default | `DIVIDER_WLOAD=1` (passed on the prescaler's instance) |
| divider speed search | `make divider-fmax-C` | `make divider-fmax-C WLOAD=1` |
| loop, model, osc | default | not settable without an edit |

`--at wload=1` does not reach the prescaler. signoff writes it as a global `.param` in the corner
header, and the subcircuit's own default hides a global parameter of the same name. The loop
bench's runs at factor 1 below were therefore made from a copy of the tree at commit e3b8010 in
which the four subcircuit defaults of `spice/prescaler.sp` read `wload=1`. That edit was never
committed.

## Divider speed

The upward search (`DIVIDER_SEARCH=fmax`) runs K = 13 (P = 3, S = 1) from power-up at each trial
frequency and judges three whole periods. It starts at 13.2 GHz, rises in steps of 0.8 GHz that
double after each pass until a trial fails, and bisects the last pass and that failure to 0.1 GHz.
A pass at its top (80 GHz) fails the run. The low bound is the one of the divider bench's default
mode, which passes at 0.5 GHz (the lowest frequency it tries) at every corner with both factors.

The margin is the highest passing frequency over the oscillator's reach (ring_reach of 9.77 GHz at
tt, 7.61 GHz at ss and 11.74 GHz at ff, osc bench, CI run on commit e7ac0c2, schematic). Those
figures predate the regulator changes made since.

| Corner | fmax, factor 1 (pass / fail) | fmax, factor 2 (pass / fail) | Change | Margin, factor 1 | Margin, factor 2 | fmin, both factors |
|---|---|---|---|---|---|---|
| tt | 34.2 / 34.3 GHz | 25.8 / 25.9 GHz | -25% | 3.50 x | 2.64 x | <= 0.5 GHz |
| ss | 25.2 / 25.3 GHz | 17.9 / 18.0 GHz | -29% | 3.31 x | 2.35 x | <= 0.5 GHz |
| ff | 47.0 / 47.1 GHz | 33.0 / 33.1 GHz | -30% | 4.00 x | 2.81 x | <= 0.5 GHz |

Every figure comes from the schematic (transistors) with the wire-load capacitors and no layout.
The searches ran under `signoff sim` with other simulations beside them on the same three cores.

| Run | Folder | Commit | CPU s |
|---|---|---|---|
| fmax, factor 2, tt / ss / ff | `build/sweeps/divider-fmax-{tt,ss,ff}` | 9e74c6f | 106 / 86 / 110 |
| fmax, factor 1, tt / ss | `build/sweeps/divider-fmax-w1-{tt,ss}` | 9e74c6f | 103 / 98 |
| fmax, factor 1, ff | `build/sweeps/divider-fmax-w1-ff` | 1ecb5d6 | 146 |
| default mode, factor 1, tt / ss / ff | `build/runs/divider-w1-{tt,ss,ff}` | 9ed3053 / 9ed3053 / ec32331 | 109 / 106 / 173 |
| default mode, factor 2, tt / ss / ff | `build/runs/divider-w2-{tt,ss,ff}` | a341c38 | 96 / 87 / 94 |
| default mode, factor 2, clock held to the end, tt / ss / ff | `build/runs/divider-w2-{tt-hold,ss-final,ff-final}` | 3849b0f / 3de4b84 / 1630881 | 90 / 86 / 103 |

The default mode's figures with the doubled loads are the ones CI will see, and its last three
runs, made alone on the three cores, give the same figures as the first. At ff its runs went
through at the 4 ps step, while with factor 1 the fast run stopped ("timestep too small") and ran
again at 2.5 ps, as it did in CI on commit e7ac0c2 (146 CPU s). The ff run therefore took 94 CPU s
against 173 with factor 1. Should the 4 ps step stop at ff again, the rerun at 2.5 ps costs about
170 CPU s, inside the bench's 200 s a corner.

The searches at 9e74c6f had a top of 40 GHz. Each of them failed at or below 38 GHz, the last
trial below the top, so they took the same trials as the later top of 80 GHz would.

The bisection's last step depends on the time step. At ff with factor 1 the bench's 2.5 ps step
counts one period of 14 at 47.1 GHz, while a 0.5 ps step counts every period right there. At 38
and 47.0 GHz both steps give the same counts (decks of the ff search run again by hand). The
bound is therefore good to about 0.2 GHz rather than to the 0.1 GHz grid.

Doubling the wire loads lowers the bound by 25 to 30% at every corner. If the delay of each
flip-flop stage scales with the capacitance of its nodes, that drop means the wire estimate makes
up roughly a third of a node's capacitance at factor 1, which fits the one- and two-fin devices of
the TSPC stages. With the doubled loads the divider still counts K = 13 at 2.35 times the
oscillator's slowest-corner reach, and at 17.9 GHz against the 13.2 GHz of divider_margin. The low
bound does not move. More capacitance on a dynamic node only slows its droop during the 1 ns
that it must hold at 0.5 GHz.

## Loop rows

The loop bench locks at 4.5 GHz. The settled error comes from its settling run, whose oscillator
and divider are the Verilog-A model fitted at the corner. The fit measures the oscillator chain
with the prescaler on ck6 and gave the same law with both factors, so the settled error cannot
move. The other rows come from the whole top on transistors, prescaler included.

| Row (limit) | tt, 1 | tt, 2 | ss, 1 | ss, 2 | ff, 1 | ff, 2 |
|---|---|---|---|---|---|---|
| lock_typical, lock_corners: settled error (40 ps) | -5.01 | -5.01 | 10.58 | 10.58 | 2.08 | 2.08 |
| lock_count (0) | 0 | 0 | 0 | 0 | 0 | 0 |
| lock_correction (1) | 1 | 1 | 1 | 1 | 1 | 1 |
| ref_spur (-33 dBc) | -58.7 | -59.4 | -70.8 | -66.4 | -65.6 | -82.5 |
| lock_walk (10 ps) | 1.79 | 0.63 | 1.77 | 2.15 | 3.82 | 4.07 |
| model_agreement (20%) | 4.07 | 4.76 | 10.6 | 8.02 | 7.23 | 7.68 |
| reference step | late | late | early | early | late | late |
| CPU s | 2662 | 2547 | 2802 | 2767 | 2437 | 2421 |

Every row is met at every corner with both factors. The runs were made with
`signoff sim signoff/zaptile.toml loop --corner C --out build/study/loop-wF-C` (F the factor), all
six at once on three cores beside the divider runs, so their CPU time is about three times that of
a run alone (879 s at tt in CI). Both sets used the tree at commit e3b8010, the runs at factor 1
through the copy described above, and those reproduce the figures of the CI run on commit e7ac0c2
exactly.

The settled error, count and correction do not move. The prescaler's extra delay shifts fb
against the reference, so the whole top's pre-run ends at another instant (the snapshot moved
from 6.50 to 5.50 ns at tt and from 6.50 to 5.75 ns at ss, and stayed at 9.25 ns at ff) and the
transistor loop starts nearer to or further from its lock. That moves the walk by up to 1.2 ps and
the model agreement by up to 2.6 points. The spur follows the ripple at the reference frequency
on vctrl, which changed by up to 50% (25.5 to 37.9 uV at ss, 68.4 to 62.2 uV at tt). At ff the
spur from the clk_out edges fell by 17 dB while the filter nodes' estimate moved only from -68.8
to -71.0 dBc, so that reading reflects the short window of the edge measurement rather than the
prescaler. The highest spur is -58.7 dBc (tt, factor 1), 25.7 dB inside its limit.
