* level shifter: vreg swing to vdd, cross-coupled pmos loads over nmos pull-downs
* each load has a series pmos gated by its own side's input, so a pull-down at a low vreg
* fights a load that is already half off
* the true side is delayed by two inverters to match the complement's one, because an inverter on
* vreg is several times slower at the window's low end when cold than at its top, and the duty
* followed vreg; both outputs are restored and coupled so that each edge of out averages a
* one-stage and a two-stage transition of x and xb

.subckt level_shifter vreg vdd vss in out
* complement on vreg
Nin inb in vss vss nmos_slvt nfin=3 l=20n       ; drives the right pull-down
Nip inb in vreg vreg pmos_slvt nfin=5 l=20n     ; strong pull-up holds the duty flat over vreg

* delayed true side
Nan ina in vss vss nmos_slvt nfin=6 l=20n       ; with Nin, ph sees the gate load that Nd1 gave it
Nap ina in vreg vreg pmos_slvt nfin=9 l=20n     ; same ratio as Nip
Nbn ind ina vss vss nmos_slvt nfin=6 l=20n      ; fan-out 2 into Nd1, two stages as fast as Nin's one
Nbp ind ina vreg vreg pmos_slvt nfin=6 l=20n

* cross-coupled core
Nd1 xb ind vss vss nmos_slvt nfin=12 l=20n      ; slvt pull-down, gate swing is only vreg
Nd2 x inb vss vss nmos_slvt nfin=12 l=20n
Ns1 xs ind vdd vdd pmos_lvt nfin=3 l=20n        ; series limit, weak while ind is high
Ns2 ys inb vdd vdd pmos_lvt nfin=3 l=20n
Nl1 xb x xs vdd pmos_lvt nfin=3 l=20n           ; cross-coupled load
Nl2 x xb ys vdd pmos_lvt nfin=3 l=20n

* restoring inverters
Non out x vss vss nmos_lvt nfin=6 l=20n         ; skewed low, sets the duty near 50% at the top bands
Nop out x vdd vdd pmos_lvt nfin=2 l=40n         ; weak, Nkn1 holds out low until outb falls
Nbn2 outb xb vss vss nmos_lvt nfin=3 l=20n
Nbp2 outb xb vdd vdd pmos_lvt nfin=3 l=20n

* coupling
Nkn1 out outb vss vss nmos_lvt nfin=2 l=20n     ; half the restoring drive, so the pair interpolates
Nkp1 out outb vdd vdd pmos_lvt nfin=2 l=20n
Nkn2 outb out vss vss nmos_lvt nfin=2 l=20n
Nkp2 outb out vdd vdd pmos_lvt nfin=2 l=20n

Cw_inb inb vss {cwire*cspread}
Cw_ina ina vss {cwire*cspread}
Cw_ind ind vss {cwire*cspread}
Cw_x x vss {cwire*cspread}
Cw_xb xb vss {cwire*cspread}
Cw_xs xs vss {cwire*cspread}
Cw_ys ys vss {cwire*cspread}
Cw_out out vss {cwire*cspread}
Cw_outb outb vss {cwire*cspread}
.ends level_shifter
