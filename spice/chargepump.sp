* chargepump: binary-weighted steered legs, Iu x code (pc6..pc0), code 0 off
* iu carries 4 Iu from pump_bias into a diode of four unit sinks
* every leg runs all the time with its gates on the static lines pb and iu, and the code only
* steers a leg's current between vctrl and the dump node: a code change moves no gate line
* a replica made of the legs in use sets pb so that up equals down at vctrl, and a second ota
* holds the dump node at vctrl, so an idle leg's switches see no voltage and leak nothing

.subckt chargepump_inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=2 l=20n
Nn y a vss vss nmos_lvt nfin=2 l=20n
Cw_y y vss {cwire*cspread}
.ends chargepump_inv

* one leg of n units
.subckt chargepump_leg vdd vss up upb dn dnb pg ng vctrl vdump n=1
Nsp sp pg vdd vdd pmos_slvt nfin={8*n} l=800n   ; 1 uA a unit, 0.45 um2 for 1.8 mV of offset; slvt leaves the replica amplifier room at the window top at ss
Nuo vctrl upb sp vdd pmos_lvt nfin={n} l=20n    ; steering pair, drop under 10 mV at 1 uA a fin
Nud vdump up sp vdd pmos_lvt nfin={n} l=20n
Ndo vctrl dn sn vss nmos_lvt nfin={n} l=20n
Ndd vdump dnb sn vss nmos_lvt nfin={n} l=20n
Nsn sn ng vss vss nmos_lvt nfin={2*n} l=800n    ; twin of a unit of the iu diode
Cw_sp sp vss {cwire*cspread}
Cw_sn sn vss {cwire*cspread}
.ends chargepump_leg

* replica leg of n units: into vrep while its bit is set, into the dump node otherwise
.subckt chargepump_rep vdd vss bit bitb pg ng vrep vdump n=1
Nsp sp pg vdd vdd pmos_slvt nfin={8*n} l=800n   ; twin of a leg's source
Nuo vrep bitb sp vdd pmos_lvt nfin={n} l=20n
Nud vdump bit sp vdd pmos_lvt nfin={n} l=20n
Ndo vrep bit sn vss nmos_lvt nfin={n} l=20n
Ndd vdump bitb sn vss nmos_lvt nfin={n} l=20n
Nsn sn ng vss vss nmos_lvt nfin={2*n} l=800n    ; twin of a leg's sink
Cw_sp sp vss {cwire*cspread}
Cw_sn sn vss {cwire*cspread}
.ends chargepump_rep

* switch drives for one bit: an idle leg is parked with its vctrl side open and its dump side closed
.subckt chargepump_bit vdd vss bit up upb dn dnb uk ubk dk dbk bitb w=1
xi vdd vss bit bitb chargepump_inv
Nu1 uk bit up vss nmos_lvt nfin={w} l=20n       ; switch drive gates, a quarter of the leg's fins
Nu2 uk bitb up vdd pmos_lvt nfin={w} l=20n
Nu3 uk bitb vss vss nmos_lvt nfin=1 l=20n       ; idle: dump switch held on
Nb1 ubk bit upb vss nmos_lvt nfin={w} l=20n
Nb2 ubk bitb upb vdd pmos_lvt nfin={w} l=20n
Nb3 ubk bit vdd vdd pmos_lvt nfin=1 l=20n       ; idle: output switch held open
Nd1 dk bit dn vss nmos_lvt nfin={w} l=20n
Nd2 dk bitb dn vdd pmos_lvt nfin={w} l=20n
Nd3 dk bitb vss vss nmos_lvt nfin=1 l=20n       ; idle: output switch held open
Ne1 dbk bit dnb vss nmos_lvt nfin={w} l=20n
Ne2 dbk bitb dnb vdd pmos_lvt nfin={w} l=20n
Ne3 dbk bit vdd vdd pmos_lvt nfin=1 l=20n       ; idle: dump switch held on
Cw_uk uk vss {cwire*cspread}
Cw_ubk ubk vss {cwire*cspread}
Cw_dk dk vss {cwire*cspread}
Cw_dbk dbk vss {cwire*cspread}
Cw_bitb bitb vss {cwire*cspread}
.ends chargepump_bit

* five-transistor ota, out rises with inp - inm; k Iu in the tail, n fins an input
.subckt chargepump_ota vdd vss inp inm out nt k=2 n=1
Nt t nt vss vss nmos_lvt nfin={4*k} l=20n       ; twin of the tail diode, about 60 mV of vdsat where an 800 nm sink needs 230 mV
N1 d1 inp t vss nmos_slvt nfin={n} l=40n        ; slvt; more fins raise t, which the tail needs at the window's low end and n2 cannot afford at its top
N2 out inm t vss nmos_slvt nfin={n} l=40n
Np1 d1 d1 vdd vdd pmos_slvt nfin={k} l=40n       ; slvt at 0.5 Iu a fin leaves n1 at least 64 mV above saturation at the window top
Np2 out d1 vdd vdd pmos_slvt nfin={k} l=40n
Cw_t t vss {cwire*cspread}
Cw_d1 d1 vss {cwire*cspread}
Cw_out out vss {cwire*cspread}
.ends chargepump_ota

.subckt chargepump vdd vss up upb dn dnb pc6 pc5 pc4 pc3 pc2 pc1 pc0 iu vctrl pd_n

* reference and power-down
Nref iu iu vss vss nmos_lvt nfin=8 l=800n       ; four unit sinks: 4 Iu drive the iu line
xpd vdd vss pd_n pdb chargepump_inv
Noff iu pdb vss vss nmos_lvt nfin=1 l=20n       ; reference off in power-down
Npbo pb pd_n vdd vdd pmos_lvt nfin=1 l=20n      ; sources off in power-down

* amplifier tail bias
* the tails have a short, wide diode of their own: on the iu line they needed about 230 mV, and at
* the window's low end the inputs leave them 50 to 100 mV, so they lost up to 42% of their current
Ntb tx iu vss vss nmos_lvt nfin=8 l=800n        ; four unit sinks: 4 Iu into the tail bias
Ntp tx tx vdd vdd pmos_lvt nfin=8 l=200n        ; 3.6 mV of sigma
Ntm nt tx vdd vdd pmos_lvt nfin=8 l=200n
Ntd nt nt vss vss nmos_lvt nfin=16 l=20n        ; 4 fins an Iu

* replica: 32 units always, and a copy of every leg in use
xr vdd vss vdd vss pb iu vrep vdump chargepump_rep n=32
xr6 vdd vss pc6 b6 pb iu vrep vdump chargepump_rep n=64
xr5 vdd vss pc5 b5 pb iu vrep vdump chargepump_rep n=32
xr4 vdd vss pc4 b4 pb iu vrep vdump chargepump_rep n=16
xr3 vdd vss pc3 b3 pb iu vrep vdump chargepump_rep n=8
xr2 vdd vss pc2 b2 pb iu vrep vdump chargepump_rep n=4
xr1 vdd vss pc1 b1 pb iu vrep vdump chargepump_rep n=2
xr0 vdd vss pc0 b0 pb iu vrep vdump chargepump_rep n=1

* replica amplifier, miller-compensated across the replica's sources so that its bandwidth does
* not follow the code; the fixed units keep the loop alive at code 0
* pb carries about 4 pF of source gates, so after power-down it takes 20 to 40 ns to come down
xar vdd vss vrep vctrl pb nt chargepump_ota k=32 n=16  ; n2 keeps 6 mV at the window top hot, the tail is 10 mV short at its bottom at ss cold
Cc pb cz {500f*cspread}                         ; with the ota's gm, a loop that settles a code step in a few ns
Rz cz vrep {2.7k*rspread}                       ; 1/gm of the fixed replica units: no right-half-plane zero

* dump node follower
xad vdd vss vctrl vdump vdump nt chargepump_ota k=16 n=16  ; 0.5 Iu a fin; n2 drains into its own gate, so wider inputs cost the window top nothing
Cdump vdump vss {500f*cspread}                  ; holds the dump node through a pump pulse

* code bits
xb6 vdd vss pc6 up upb dn dnb u6 ub6 d6 db6 b6 chargepump_bit w=16
xb5 vdd vss pc5 up upb dn dnb u5 ub5 d5 db5 b5 chargepump_bit w=8
xb4 vdd vss pc4 up upb dn dnb u4 ub4 d4 db4 b4 chargepump_bit w=4
xb3 vdd vss pc3 up upb dn dnb u3 ub3 d3 db3 b3 chargepump_bit w=2
xb2 vdd vss pc2 up upb dn dnb u2 ub2 d2 db2 b2 chargepump_bit w=1
xb1 vdd vss pc1 up upb dn dnb u1 ub1 d1 db1 b1 chargepump_bit w=1
xb0 vdd vss pc0 up upb dn dnb u0 ub0 d0 db0 b0 chargepump_bit w=1

* legs
xl6 vdd vss u6 ub6 d6 db6 pb iu vctrl vdump chargepump_leg n=64
xl5 vdd vss u5 ub5 d5 db5 pb iu vctrl vdump chargepump_leg n=32
xl4 vdd vss u4 ub4 d4 db4 pb iu vctrl vdump chargepump_leg n=16
xl3 vdd vss u3 ub3 d3 db3 pb iu vctrl vdump chargepump_leg n=8
xl2 vdd vss u2 ub2 d2 db2 pb iu vctrl vdump chargepump_leg n=4
xl1 vdd vss u1 ub1 d1 db1 pb iu vctrl vdump chargepump_leg n=2
xl0 vdd vss u0 ub0 d0 db0 pb iu vctrl vdump chargepump_leg n=1

Cw_iu iu vss {cwire*cspread}
Cw_pb pb vss {cwire*cspread}
Cw_vrep vrep vss {cwire*cspread}
Cw_vdump vdump vss {cwire*cspread}
Cw_cz cz vss {cwire*cspread}
Cw_tx tx vss {cwire*cspread}
Cw_nt nt vss {cwire*cspread}
.ends chargepump
