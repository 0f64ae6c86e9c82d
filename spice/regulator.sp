* regulator: unity-gain follower, vreg = vtune, held between a floor and a top
* a floor input wired in parallel with vtune, or a top device stacked on it, is soft by several
* thermal voltages and pulled vreg off vtune at both window ends when hot; a comparator on vtune
* therefore hands the follower's input from vtune to the floor, and the top is a comparator on vreg.
* The floor sits at the window's low end when cold, so the two inputs are never on together: with
* both on, vreg stood 22 mV above vtune there

.subckt regulator vdd vss vtune vreg nbias pd_n
* references
Rla vdd vtop {48k*rspread}                     ; vtop at 0.76 vdd, sets the reach at ff
Rlb vtop ven {152k*rspread}                    ; 3.5 uA at tt
Rf vdd vfl {170k*rspread}                      ; about 2.5 uA into the floor diode, floor 5 mV under the window at ss cold
Nfd ven ven vfl vfl pmos_slvt nfin=8 l=200n    ; floor is one slvt threshold, high when cold as the ring is slow; 3.6 mV sigma
Nlen ven pd_n vss vss nmos_lvt nfin=4 l=20n    ; references off in power-down

* follower
Ntail t nbf vss vss nmos_lvt nfin=640 l=20n    ; 640 uA, the pair's and mirror's white noise set vreg's noise
N1 g vtune s1 vss nmos_slvt nfin=512 l=100n    ; input, slvt for the low window end, long for gain and flicker
Nsv s1 fob t vss nmos_lvt nfin=512 l=20n       ; input's switch, off while the floor holds
N2 d2 vreg s3 vss nmos_slvt nfin=480 l=100n    ; feedback input, 6% under N1: vreg 3 to 4 mV high at light load, which centres the droop at the window top
Nsd s3 vdd t vss nmos_lvt nfin=512 l=20n       ; always on, gives N2 the switches' drop
Np2 d2 d2 vdd vdd pmos_slvt nfin=1024 l=100n   ; mirror diode, sized so d2 sits near the pass gate's level
Np1 g d2 vdd vdd pmos_slvt nfin=1024 l=100n    ; mirror output

* top: pulls the pass gate up once vreg passes vtop
Nct tc nbias vss vss nmos_lvt nfin=16 l=40n    ; 16 uA, slews Npc's gate within a ns
Nca ca vtop tc vss nmos_slvt nfin=32 l=200n    ; 1.8 mV sigma a device, 3.6 mV for the comparator with its mirror
Ncb cb vreg tc vss nmos_slvt nfin=32 l=200n    ; twin of Nca
Npa ca ca vdd vdd pmos_slvt nfin=32 l=200n     ; mirror, as large as Nca because its offset counts at the input
Npb cb ca vdd vdd pmos_slvt nfin=32 l=200n     ; twin of Npa, holds cb at vdd below vtop
Npc g cb vdd vdd pmos_lvt nfin=768 l=40n       ; outdrives the follower's 640 uA with cb well above tc, so the comparator keeps its gain

* floor: vfl takes the follower's input once vtune falls under it
Nfp pb nbias vss vss nmos_lvt nfin=2 l=40n     ; 2 uA into a local pmos bias
Npbd pb pb vdd vdd pmos_lvt nfin=2 l=40n       ; diode, equal to the cgm mirror
Nft tf pb vdd vdd pmos_lvt nfin=4 l=40n        ; 4 uA, pmos pair for the low input level
Nfa fa vfl tf vdd pmos_slvt nfin=32 l=200n     ; 1.8 mV sigma a device, 3.6 mV for the comparator with its mirror
Nfb fo vtune tf vdd pmos_slvt nfin=32 l=200n   ; twin of Nfa
Nma fa fa vss vss nmos_slvt nfin=32 l=200n     ; mirror, as large as Nfa because its offset counts at the input
Nmb fo fa vss vss nmos_slvt nfin=32 l=200n     ; twin of Nma, holds fo at ground above vfl
Nfl g vfl s2 vss nmos_slvt nfin=512 l=100n     ; floor input, twin of N1
Nsw s2 fo t vss nmos_lvt nfin=512 l=20n        ; floor input's switch, few mV drop
Nfi fob fo vdd vdd pmos_lvt nfin=1 l=20n       ; weak, fob flips while fo is still under its hot high of 0.35 V
Nfj fob fo vss vss nmos_lvt nfin=4 l=20n

* fo floats in power-down; hold it low
Npdi pdb pd_n vdd vdd pmos_lvt nfin=1 l=20n    ; pd_n inverter, minimum
Npdj pdb pd_n vss vss nmos_lvt nfin=1 l=20n    ; pd_n inverter, minimum
Nfoff fo pdb vss vss nmos_lvt nfin=1 l=20n     ; minimum, fo has only gate load

* pass
Npass vreg g vdd vdd pmos_slvt nfin=192 l=20n  ; ring's 1.1 mA at the reach at ff within the follower's gate range
Npoff g pd_n vdd vdd pmos_lvt nfin=2 l=20n     ; pass off in power-down
Cd vreg vss {400f*cspread}                     ; at 200f the follower oscillated at ss_cold under offset seeds and a 0.77 mA load

* compensation: without it g and vreg form a pole pair that rings near 3 GHz under the ring's load
Cc g cz {0.3p*cspread}                         ; miller, splits the g and vreg poles
Rz cz vreg {1k*rspread}                        ; over 1/gm of the pass device; at 2k the follower oscillated at ff under a 0.85 mA load
Nbl vreg nbias vss vss nmos_lvt nfin=50 l=40n  ; 50 uA bleed keeps the pass device's gm up in the lowest band

Cw_vtop vtop vss {cwire*cspread}
Cw_vfl vfl vss {cwire*cspread}
Cw_ven ven vss {cwire*cspread}
Cw_t t vss {cwire*cspread}
Cw_g g vss {cwire*cspread}
Cw_d2 d2 vss {cwire*cspread}
Cw_tc tc vss {cwire*cspread}
Cw_ca ca vss {cwire*cspread}
Cw_cb cb vss {cwire*cspread}
Cw_pb pb vss {cwire*cspread}
Cw_tf tf vss {cwire*cspread}
Cw_fa fa vss {cwire*cspread}
Cw_fo fo vss {cwire*cspread}
Cw_s2 s2 vss {cwire*cspread}
Cw_s1 s1 vss {cwire*cspread}
Cw_s3 s3 vss {cwire*cspread}
Cw_fob fob vss {cwire*cspread}
Cw_pdb pdb vss {cwire*cspread}
Cw_vreg vreg vss {cwire*cspread}
Cw_cz cz vss {cwire*cspread}

* tail bias: a local copy of nbias at 32 times the current, so that it charges the filter and
* the tail's gate in a few ns, then a low-pass filter; the bias's noise reached vreg through the
* tail, 320 times the reference's current. A switch shorts the filter for the first 50 to 100 ns
* after pd_n rises, so that the tail starts with the bias
Nlb pl nbias vss vss nmos_lvt nfin=8 l=40n     ; 8 uA, a light load on nbias
Npl pl pl vdd vdd pmos_lvt nfin=8 l=40n        ; diode
Npm nl pl vdd vdd pmos_lvt nfin=64 l=40n       ; 64 uA into the local diode
Nnl nl nl vss vss nmos_lvt nfin=64 l=20n       ; local diode, same length as the tail, short for a fast start
Rbf nl nbf {40meg*rspread}                     ; corner near 20 kHz with Cbf, far under the loop's band
Cbf nbf vss {0.2p*cspread}                     ; small, so the local copy charges it in about a ns
Nbf nl byp nbf vss nmos_lvt nfin=32 l=20n      ; start-up bypass
Cby pd_n byp {100f*cspread}                    ; pd_n's rising edge turns the bypass on
Rby byp vss {1meg*rspread}                     ; and lets it off again after the bias has settled
Cw_pl pl vss {cwire*cspread}
Cw_nl nl vss {cwire*cspread}
Cw_nbf nbf vss {cwire*cspread}
Cw_byp byp vss {cwire*cspread}
.ends regulator
