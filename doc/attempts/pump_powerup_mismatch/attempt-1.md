# pump_powerup_mismatch: attempt 1: more current into the slow nodes

The row: UP against DN 10 ns after pd_n rises, code 12, both on into vctrl at 0.58 vdd, at most
5% (pfdcp bench, schematic). The attempt's figures are those recorded in doc/failures.md (Pump
power-up); a figure given here without a corner has none named there either. The other attempts
and the analysis are in this folder.

A replica tail eight times larger: -9.8%. The pump bias at 16 Iu: -21%. 16 Iu with vrep and vdump
held at vctrl in power-down: -15%, and +65% with a larger tail. Result: the iu line (4 Iu into
about 1.2 pF of sink gates, about 12 ns) and pb (about 4 pF of source gates) stay slow, and the
replica loop winds up on the larger steps.
