* preset: ladder taps 0.42, 0.50, 0.58, 0.66, 0.74 x vdd for sel = 0..4 (sel 5..7 give 0.74)
* while pre_en is high a 240 ohm ladder drives vc1 through a wide transmission gate and vctrl is
* tied to vc1, so there is no amplifier offset and vc1 settles with (ladder + switch) x C1;
* while pre_en is low the ladder is cut from both rails and every gate is open

.subckt preset_inv vdd vss a y nf=2
Np y a vdd vdd pmos_lvt nfin={nf} l=20n         ; nf set by the load
Nn y a vss vss nmos_lvt nfin={nf} l=20n
Cw_y y vss {cwire*cspread}
.ends preset_inv

.subckt preset_nand4 vdd vss a b c d y
Np1 y a vdd vdd pmos_lvt nfin=2 l=20n          ; drives one tap driver
Np2 y b vdd vdd pmos_lvt nfin=2 l=20n
Np3 y c vdd vdd pmos_lvt nfin=2 l=20n
Np4 y d vdd vdd pmos_lvt nfin=2 l=20n
Nn1 y a m1 vss nmos_lvt nfin=4 l=20n           ; four in series, doubled
Nn2 m1 b m2 vss nmos_lvt nfin=4 l=20n
Nn3 m2 c m3 vss nmos_lvt nfin=4 l=20n
Nn4 m3 d vss vss nmos_lvt nfin=4 l=20n
Cw_y y vss {cwire*cspread}
Cw_m1 m1 vss {cwire*cspread}
Cw_m2 m2 vss {cwire*cspread}
Cw_m3 m3 vss {cwire*cspread}
.ends preset_nand4

* one tap's switch to vc1 with its gate drivers; n is the active-low select
.subckt preset_tap vdd vss n tap vc1
xa vdd vss n d preset_inv nf=4                     ; fan-out of 6 into the last stage
xb vdd vss d gb preset_inv nf=24                   ; 300-fin pmos gates in about 20 ps
xc vdd vss d n2 preset_inv nf=4                    ; twin of xa, so both gates turn together
xd vdd vss n2 g preset_inv nf=24                   ; 300-fin nmos gates in about 20 ps
Nn tap g vc1 vss nmos_slvt nfin=300 l=20n          ; with the pmos under 40 ohm over the window at ss; slvt for the low taps
Np tap gb vc1 vdd pmos_rvt nfin=400 l=20n          ; rvt: off with its source at the window top, slvt leaked 0.2 uA at ss
Cw_d d vss {cwire*cspread}
Cw_gb gb vss {cwire*cspread}
Cw_n2 n2 vss {cwire*cspread}
Cw_g g vss {cwire*cspread}
.ends preset_tap

.subckt preset vdd vss pre_en sel2 sel1 sel0 vctrl vc1
xe0 vdd vss pre_en enb0 preset_inv nf=4          ; light load on pre_en
xe1 vdd vss enb0 en preset_inv nf=16             ; rail switch, decoders, bypass
xe2 vdd vss en enb preset_inv nf=32              ; 600-fin rail switch gate
xi0 vdd vss sel0 s0b preset_inv                  ; static selects, minimum
xi1 vdd vss sel1 s1b preset_inv
xi2 vdd vss sel2 s2b preset_inv
xo0 vdd vss s0b s0 preset_inv
xo1 vdd vss s1b s1 preset_inv
xo2 vdd vss s2b s2 preset_inv

* ladder, on only with en
Nlp ltop enb vdd vdd pmos_sram nfin=1000 l=20n     ; 9 ohm at tt, taken out of the top resistor; sram for low leakage
Rl5 ltop t4 {53.2*rspread}                         ; 0.26 of a 240 ohm string, less the switch
Rl4 t4 t3 {19.2*rspread}                           ; 0.08 steps
Rl3 t3 t2 {19.2*rspread}
Rl2 t2 t1 {19.2*rspread}
Rl1 t1 t0 {19.2*rspread}
Rl0 t0 lbot {94.2*rspread}                         ; 0.42 of the string, less the switch
Nln lbot en vss vss nmos_sram nfin=1000 l=20n      ; 7 ohm at tt, taken out of the bottom resistor

* idle level: holds the cut ladder inside the window, so that every off tap gate has both ends
* there and leaks next to nothing into vc1, and soaks the rail switches' leakage
Ri1 vdd t2 {80k*rspread}                           ; 0.6 vdd, 2 uW
Ri0 t2 vss {120k*rspread}

* one-hot select
xd0 vdd vss en s2b s1b s0b n0 preset_nand4
xd1 vdd vss en s2b s1b s0 n1 preset_nand4
xd2 vdd vss en s2b s1 s0b n2 preset_nand4
xd3 vdd vss en s2b s1 s0 n3 preset_nand4
xd4 vdd vss en s2 vdd vdd n4 preset_nand4
xt0 vdd vss n0 t0 vc1 preset_tap
xt1 vdd vss n1 t1 vc1 preset_tap
xt2 vdd vss n2 t2 vc1 preset_tap
xt3 vdd vss n3 t3 vc1 preset_tap
xt4 vdd vss n4 t4 vc1 preset_tap

* r1 bypass, sees only c2 and c3
Nbn vctrl en vc1 vss nmos_lvt nfin=8 l=20n       ; a few kohm against c2 and c3: under 10 ns
Nbp vctrl enb vc1 vdd pmos_lvt nfin=8 l=20n      ; twin of nbn for the low taps

Cw_enb0 enb0 vss {cwire*cspread}
Cw_en en vss {cwire*cspread}
Cw_enb enb vss {cwire*cspread}
Cw_s0b s0b vss {cwire*cspread}
Cw_s1b s1b vss {cwire*cspread}
Cw_s2b s2b vss {cwire*cspread}
Cw_s0 s0 vss {cwire*cspread}
Cw_s1 s1 vss {cwire*cspread}
Cw_s2 s2 vss {cwire*cspread}
Cw_ltop ltop vss {cwire*cspread}
Cw_t4 t4 vss {cwire*cspread}
Cw_t3 t3 vss {cwire*cspread}
Cw_t2 t2 vss {cwire*cspread}
Cw_t1 t1 vss {cwire*cspread}
Cw_t0 t0 vss {cwire*cspread}
Cw_lbot lbot vss {cwire*cspread}
Cw_n0 n0 vss {cwire*cspread}
Cw_n1 n1 vss {cwire*cspread}
Cw_n2 n2 vss {cwire*cspread}
Cw_n3 n3 vss {cwire*cspread}
Cw_n4 n4 vss {cwire*cspread}
.ends preset
