# CI within about 200 CPU minutes: three attempts

The whole `.ci/run` is held to about 200 CPU minutes, fault reruns included, so that a 2-core
machine finishes within CI's 120 minutes (architecture.md, CI budget). Three attempts are recorded
here; the figure stays unmet and is listed as `ci_cpu` in `signoff/pending`.

## Attempt 1: one run a sweep, shorter searches (commit b874e7a)

Bands stepped in one run at each window end in the osc bench; the loop bench's tuning fit without
the divider (80 against about 220 CPU s); the divider's searches cut to the screen ratio at each
bound (367 to 499 against 531 to 802 CPU s a corner); the model bench's behavioural cases with the
logic in Verilator instead of Icarus. Result, CI run on 8 cores: 81 minutes of wall time; the
benches' own counts summed to about 236 CPU minutes and the fault reruns to about 58, about 295 in
all.

## Attempt 2: a longer time step in the loop bench's settling run (this round)

The settling run (transistor PFD, pump, biases, filter, preset and window around the fitted
oscillator) runs at a fixed 4 ps: 2.9 CPU s a simulated ns at tt, 240 to 480 ns a corner. Tried on
its deck at tt (the loop bench's run on commit bd0b189, schematic) over 40 ns a try
(doc/failures.md, CI time): largest steps of 10 to 100 ps, with the kit
inverter drivers or parasitic-free inverters of the same devices, with trap or gear and with
xmu, trtol, chgtol, gmin, rshunt, reltol or itl4 changed, all stop with "timestep too small" at
the first switching event; no largest step finishes at 11 CPU s a ns; breakpoints holding 4 ps
about each reference edge with 20 ps between run at 8 s a ns and stop at fb's falling edge; KLU
and bypass move the transient time by under 10%. Result: no gain; the run stays at 4 ps.

## Attempt 3: the whole top at 3 ps, and a cheaper band table (this round)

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

## Why the budget is out of reach with these benches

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
