# pump_powerup_mismatch: attempt 3: a three-phase start with the replica and idle units as one diode

The row: UP against DN 10 ns after pd_n rises, code 12, both on into vctrl at 0.58 vdd, at most
5% (pfdcp bench, schematic). The attempt's figures are those recorded in doc/failures.md (Pump
power-up); a figure given here without a corner has none named there either. The other attempts
and the analysis are in this folder.

-1.0% at tt, +0.2% at ss and 0.0% at ff with vctrl at 0.58 vdd, but -86.5% at 0.42 vdd and +22.6%
at 0.74 vdd at ss; its variants gave -16 to +12% at ss. A diode through the dump node alone:
+12.4% at tt and +12.9% at ss, with pb landing 12 to 15 mV low after release.
