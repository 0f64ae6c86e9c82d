# pump_powerup_mismatch: analysis

The row: UP against DN 10 ns after pd_n rises, code 12, both on into vctrl at 0.58 vdd, at most
5% (pfdcp bench, schematic). The pump of the three attempts gave -17.9% at tt, -15.9% at ss and
-8.7% at ff. With the amplifier tails on a diode of their own (doc/failures.md, Pump amplifiers
and the PFD's reset pulse) it gives -18.7% at tt, -18.8% at ss and -10.9% at ff (pfdcp runs on
commit bff14e2), a change that was not aimed at this row. None of the three attempts was adopted;
their figures are those recorded in doc/failures.md (Pump power-up); a figure given here without a
corner has none named there either.

The three attempts are attempt-1.md, attempt-2.md and attempt-3.md in this folder.

The replica loop's vrep is a high-impedance node that rails on any imbalance while the Miller
capacitor couples pb's slew into it, so each start-up aid trades the 10 ns instant against the
window's ends or a later instant. A replica loop with a finite-impedance vrep, or a buffered pb
driver, is the likely repair. In use the start-up sequence holds pump code 0 with the preset on for
the band search, tens of microseconds after pd_n rises, so the slow start does not reach vctrl.
