# pump_powerup_mismatch: attempts

The row: UP against DN 10 ns after pd_n rises, code 12, both on into vctrl at 0.58 vdd, at most
5% (pfdcp bench, schematic). The pump of the three attempts gave -17.9% at tt, -15.9% at ss and
-8.7% at ff. With the amplifier tails on a diode of their own (doc/failures.md, Pump amplifiers
and the PFD's reset pulse) it gives -18.7% at tt, -18.8% at ss and -10.9% at ff (pfdcp runs on
commit bff14e2), a change that was not aimed at this row. None of the attempts below was adopted;
their figures are those recorded in doc/failures.md (Pump power-up); a figure given here without a
corner has none named there either.

## Attempt 1: more current into the slow nodes

A replica tail eight times larger: -9.8%. The pump bias at 16 Iu: -21%. 16 Iu with vrep and vdump
held at vctrl in power-down: -15%, and +65% with a larger tail. Result: the iu line (4 Iu into
about 1.2 pF of sink gates, about 12 ns) and pb (about 4 pF of source gates) stay slow, and the
replica loop winds up on the larger steps.

## Attempt 2: a timed clamp on pb

A clamp holding pb for a fixed time after pd_n rises: -5.3% at 10 ns but +32% at 20 ns. 64 Iu with
a scaled clamp: -3.8% at tt, +34% at ss. Result: every hand-over left pb 10 to 30 mV off, which the
replica loop takes about 5 ns at ss to remove, so the row moves to a later instant.

## Attempt 3: a three-phase start with the replica and idle units as one diode

-1.0% at tt, +0.2% at ss and 0.0% at ff with vctrl at 0.58 vdd, but -86.5% at 0.42 vdd and +22.6%
at 0.74 vdd at ss; its variants gave -16 to +12% at ss. A diode through the dump node alone:
+12.4% at tt and +12.9% at ss, with pb landing 12 to 15 mV low after release.

## Analysis

The replica loop's vrep is a high-impedance node that rails on any imbalance while the Miller
capacitor couples pb's slew into it, so each start-up aid trades the 10 ns instant against the
window's ends or a later instant. A replica loop with a finite-impedance vrep, or a buffered pb
driver, is the likely repair. In use the start-up sequence holds pump code 0 with the preset on for
the band search, tens of microseconds after pd_n rises, so the slow start does not reach vctrl.
