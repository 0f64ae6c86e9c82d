# Prescaler under doubled wire loads

Every wire-load capacitor of the prescaler is written as `{wload*cwire*cspread}`, where `wload` is
a parameter of the subcircuit `prescaler` that it passes on to its flip-flops and inverters. Its
default is 2, so every bench sees the prescaler with twice the estimated wire load on each of its
own nets, as the extraction of a drawn block would load it. With `wload=1` the block is the bare
schematic with the same estimate as every other block. The counters and the output buffer keep a
factor of 1.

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
| default mode, factor 1, tt / ss / ff | `build/runs/divider-w1-{tt,ss,ff}` | FMINW1 | FMINW1CPU |
| default mode, factor 2, tt / ss / ff | `build/runs/divider-w2-{tt,ss,ff}` | FMINW2 | FMINW2CPU |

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
bound does not move: a dynamic node that holds for 1 ns at 0.5 GHz leaks no faster with more
capacitance on it.

## Loop rows

The loop bench at 4.5 GHz with both factors. The settled error comes from the settling run, whose
oscillator and divider are behavioural, so the factor cannot reach it. The other rows come from
the whole top on transistors, prescaler included.

LOOPTABLE
