* level shifter: vreg swing to vdd, cross-coupled pmos loads over nmos pull-downs
* each load has a series pmos gated by its own side's input, so a pull-down at a low vreg
* fights a load that is already half off

.subckt level_shifter vreg vdd vss in out
* complement on vreg
Nin inb in vss vss nmos_slvt nfin=3 l=20n       ; drives the right pull-down
Nip inb in vreg vreg pmos_slvt nfin=3 l=20n

* cross-coupled core
Nd1 xb in vss vss nmos_slvt nfin=12 l=20n       ; slvt pull-down, gate swing is only vreg
Nd2 x inb vss vss nmos_slvt nfin=12 l=20n
Ns1 xs in vdd vdd pmos_lvt nfin=3 l=20n          ; series limit, weak while in is high
Ns2 ys inb vdd vdd pmos_lvt nfin=3 l=20n
Nl1 xb x xs vdd pmos_lvt nfin=3 l=20n           ; cross-coupled load
Nl2 x xb ys vdd pmos_lvt nfin=3 l=20n

* restoring inverter
Non out x vss vss nmos_lvt nfin=4 l=20n         ; strong, balances the slow rise of x at a high vreg
Nop out x vdd vdd pmos_lvt nfin=2 l=28n         ; trims the duty at a low vreg, where x falls slowly

Cw_inb inb vss {cwire*cspread}
Cw_x x vss {cwire*cspread}
Cw_xb xb vss {cwire*cspread}
Cw_xs xs vss {cwire*cspread}
Cw_ys ys vss {cwire*cspread}
Cw_out out vss {cwire*cspread}
.ends level_shifter
