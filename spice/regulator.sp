* regulator: unity-gain follower, vreg = vtune, held between a floor and a top
* the floor input sits in parallel with vtune, so the pair follows the larger of the two;
* the cascode on that side has its gate at vtop, so the pair follows the lesser of that and vtop

.subckt regulator vdd vss vtune vreg nbias pd_n
* reference ladder
Rla vdd vtop {44k*rspread}                     ; vtop at 0.78 vdd, sets the reach at ff
Rlb vtop vfl {88k*rspread}                     ; vfl at 0.34 vdd, sets the floor
Rlc vfl ven {68k*rspread}                      ; 3.5 uA at tt
Nlen ven pd_n vss vss nmos_lvt nfin=4 l=20n    ; ladder off in power-down

* ota
Ntail t nbias ten vss nmos_lvt nfin=20 l=40n   ; 20 uA, mirror of the cgm diode
Nten ten pd_n vss vss nmos_lvt nfin=16 l=20n   ; tail switch, few mV drop
N1 y vtune t vss nmos_slvt nfin=16 l=100n      ; input, slvt for the low window end, long for gain and flicker
Nfl y vfl t vss nmos_slvt nfin=16 l=100n       ; floor input, twin of N1
Ntop g vtop y vss nmos_slvt nfin=16 l=100n     ; top: stacked on the inputs, twin of N1 for a sharp corner
N2 d2 vreg t vss nmos_slvt nfin=16 l=100n      ; feedback input
Np2 d2 d2 vdd vdd pmos_lvt nfin=8 l=100n       ; mirror diode, long for gain
Np1 g d2 vdd vdd pmos_lvt nfin=8 l=100n        ; mirror output

* pass
Npass vreg g vdd vdd pmos_slvt nfin=48 l=20n   ; top band at 0.17 V drop with the gate above the ota's cascode
Npoff g pd_n vdd vdd pmos_lvt nfin=2 l=20n     ; pass off in power-down
Cd vreg vss {200f*cspread}                     ; dominant pole, ring supply decoupling

Cw_vtop vtop vss {cwire*cspread}
Cw_vfl vfl vss {cwire*cspread}
Cw_ven ven vss {cwire*cspread}
Cw_t t vss {cwire*cspread}
Cw_ten ten vss {cwire*cspread}
Cw_y y vss {cwire*cspread}
Cw_g g vss {cwire*cspread}
Cw_d2 d2 vss {cwire*cspread}
Cw_vreg vreg vss {cwire*cspread}
.ends regulator
