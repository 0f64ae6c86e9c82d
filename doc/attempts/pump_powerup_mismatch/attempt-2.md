# pump_powerup_mismatch: attempt 2: a timed clamp on pb

The row: UP against DN 10 ns after pd_n rises, code 12, both on into vctrl at 0.58 vdd, at most
5% (pfdcp bench, schematic). The attempt's figures are those recorded in doc/failures.md (Pump
power-up); a figure given here without a corner has none named there either. The other attempts
and the analysis are in this folder.

A clamp holding pb for a fixed time after pd_n rises: -5.3% at 10 ns but +32% at 20 ns. 64 Iu with
a scaled clamp: -3.8% at tt, +34% at ss. Result: every hand-over left pb 10 to 30 mV off, which the
replica loop takes about 5 ns at ss to remove, so the row moves to a later instant.
