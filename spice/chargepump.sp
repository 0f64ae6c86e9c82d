* chargepump: binary-weighted steered legs, Iu x code (pc6..pc0), code 0 off
* iu is a current: pump_bias sources Iu into the nmos diode on that pin
* a replica leg and an ota set the pmos gate so that up and down currents match at vctrl;
* a second ota holds the dump node at vctrl, so an off switch sees no voltage and leaks nothing;
* only enabled legs' switches toggle, because a toggling idle switch carries charge from the dump
* node into vctrl every cycle with no pump current to show for it

.subckt chargepump_inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=2 l=20n
Nn y a vss vss nmos_lvt nfin=2 l=20n
Cw_y y vss {cwire*cspread}
.ends chargepump_inv

* one leg of n units
.subckt chargepump_leg vdd vss up upb dn dnb pg ng vctrl vdump n=1
Nsp sp pg vdd vdd pmos_rvt nfin={2*n} l=60n     ; 1 uA a unit; rvt and l=60n: output resistance, low leakage in off legs
Nuo vctrl upb sp vdd pmos_lvt nfin={n} l=20n    ; steering pair, drop under 10 mV at 1 uA a fin
Nud vdump up sp vdd pmos_lvt nfin={n} l=20n
Ndo vctrl dn sn vss nmos_lvt nfin={n} l=20n
Ndd vdump dnb sn vss nmos_lvt nfin={n} l=20n
Nsn sn ng vss vss nmos_rvt nfin={2*n} l=60n     ; twin of the iu diode
Cw_sp sp vss {cwire*cspread}
Cw_sn sn vss {cwire*cspread}
.ends chargepump_leg

* gate select for one bit: the leg's gates follow pb and iu, or sit at the rails, and an off
* leg's switches are parked with the vctrl side open and the dump side closed
.subckt chargepump_bit vdd vss bit pb iu pg ng up upb dn dnb uk ubk dk dbk w=1
xi vdd vss bit bitb chargepump_inv
Np1 pg bit pb vss nmos_lvt nfin=1 l=20n
Np2 pg bitb pb vdd pmos_lvt nfin=1 l=20n
Np3 pg bit vdd vdd pmos_lvt nfin=1 l=20n        ; leg off: pmos gate at vdd
Nn1 ng bit iu vss nmos_lvt nfin=1 l=20n
Nn2 ng bitb iu vdd pmos_lvt nfin=1 l=20n
Nn3 ng bitb vss vss nmos_lvt nfin=1 l=20n       ; leg off: nmos gate at vss
Nu1 uk bit up vss nmos_lvt nfin={w} l=20n       ; switch drive gates, a quarter of the leg's fins
Nu2 uk bitb up vdd pmos_lvt nfin={w} l=20n
Nu3 uk bitb vss vss nmos_lvt nfin=1 l=20n       ; leg off: dump switch held on
Nb1 ubk bit upb vss nmos_lvt nfin={w} l=20n
Nb2 ubk bitb upb vdd pmos_lvt nfin={w} l=20n
Nb3 ubk bit vdd vdd pmos_lvt nfin=1 l=20n       ; leg off: output switch held open
Nd1 dk bit dn vss nmos_lvt nfin={w} l=20n
Nd2 dk bitb dn vdd pmos_lvt nfin={w} l=20n
Nd3 dk bitb vss vss nmos_lvt nfin=1 l=20n       ; leg off: output switch held open
Ne1 dbk bit dnb vss nmos_lvt nfin={w} l=20n
Ne2 dbk bitb dnb vdd pmos_lvt nfin={w} l=20n
Ne3 dbk bit vdd vdd pmos_lvt nfin=1 l=20n       ; leg off: dump switch held on
Cw_pg pg vss {cwire*cspread}
Cw_ng ng vss {cwire*cspread}
Cw_uk uk vss {cwire*cspread}
Cw_ubk ubk vss {cwire*cspread}
Cw_dk dk vss {cwire*cspread}
Cw_dbk dbk vss {cwire*cspread}
.ends chargepump_bit

* five-transistor ota, out rises with inp - inm; tail mirrors the iu diode
.subckt chargepump_ota vdd vss inp inm out iu k=2
Nt t iu vss vss nmos_rvt nfin={2*k} l=60n        ; k x Iu
N1 d1 inp t vss nmos_slvt nfin=4 l=40n           ; slvt: works with inputs down to 0.28 V at ss
N2 out inm t vss nmos_slvt nfin=4 l=40n
Np1 d1 d1 vdd vdd pmos_lvt nfin=2 l=40n
Np2 out d1 vdd vdd pmos_lvt nfin=2 l=40n
Cw_t t vss {cwire*cspread}
Cw_d1 d1 vss {cwire*cspread}
Cw_out out vss {cwire*cspread}
.ends chargepump_ota

.subckt chargepump vdd vss up upb dn dnb pc6 pc5 pc4 pc3 pc2 pc1 pc0 iu vctrl pd_n

* reference and power-down
Nref iu iu vss vss nmos_rvt nfin=2 l=60n        ; Iu diode, twin of a unit sink
xpd vdd vss pd_n pdb chargepump_inv
Noff iu pdb vss vss nmos_lvt nfin=1 l=20n       ; reference off in power-down
Npbo pb pd_n vdd vdd pmos_lvt nfin=1 l=20n      ; sources off in power-down

* replica leg, both switches on, and its ota setting pb
Nrp rp pb vdd vdd pmos_rvt nfin=2 l=60n
Nrps vrep vss rp vdd pmos_lvt nfin=1 l=20n
Nrns vrep vdd rn vss nmos_lvt nfin=1 l=20n
Nrn rn iu vss vss nmos_rvt nfin=2 l=60n
xar vdd vss vrep vctrl pb iu chargepump_ota k=2
Cpb pb vdd {1p*cspread}                         ; dominant pole of the replica loop, soaks switch kick
Crep vrep vss {50f*cspread}

* dump node follower
xad vdd vss vctrl vdump vdump iu chargepump_ota k=4
Cdump vdump vss {500f*cspread}                  ; holds the dump node through a pump pulse

* code bits
xb6 vdd vss pc6 pb iu pg6 ng6 up upb dn dnb u6 ub6 d6 db6 chargepump_bit w=16
xb5 vdd vss pc5 pb iu pg5 ng5 up upb dn dnb u5 ub5 d5 db5 chargepump_bit w=8
xb4 vdd vss pc4 pb iu pg4 ng4 up upb dn dnb u4 ub4 d4 db4 chargepump_bit w=4
xb3 vdd vss pc3 pb iu pg3 ng3 up upb dn dnb u3 ub3 d3 db3 chargepump_bit w=2
xb2 vdd vss pc2 pb iu pg2 ng2 up upb dn dnb u2 ub2 d2 db2 chargepump_bit w=1
xb1 vdd vss pc1 pb iu pg1 ng1 up upb dn dnb u1 ub1 d1 db1 chargepump_bit w=1
xb0 vdd vss pc0 pb iu pg0 ng0 up upb dn dnb u0 ub0 d0 db0 chargepump_bit w=1

* legs
xl6 vdd vss u6 ub6 d6 db6 pg6 ng6 vctrl vdump chargepump_leg n=64
xl5 vdd vss u5 ub5 d5 db5 pg5 ng5 vctrl vdump chargepump_leg n=32
xl4 vdd vss u4 ub4 d4 db4 pg4 ng4 vctrl vdump chargepump_leg n=16
xl3 vdd vss u3 ub3 d3 db3 pg3 ng3 vctrl vdump chargepump_leg n=8
xl2 vdd vss u2 ub2 d2 db2 pg2 ng2 vctrl vdump chargepump_leg n=4
xl1 vdd vss u1 ub1 d1 db1 pg1 ng1 vctrl vdump chargepump_leg n=2
xl0 vdd vss u0 ub0 d0 db0 pg0 ng0 vctrl vdump chargepump_leg n=1

Cw_pb pb vss {cwire*cspread}
Cw_vrep vrep vss {cwire*cspread}
Cw_rp rp vss {cwire*cspread}
Cw_rn rn vss {cwire*cspread}
Cw_vdump vdump vss {cwire*cspread}
.ends chargepump
