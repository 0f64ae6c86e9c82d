* output buffer: inverter chain on vdd, a strong branch for clk_out and a light one for ck6

.subckt outbuf vdd vss in clk_out ck6
* common
Nn1 a in vss vss nmos_lvt nfin=2 l=20n        ; light load on the shifter
Np1 a in vdd vdd pmos_lvt nfin=2 l=20n
Nn2 b a vss vss nmos_lvt nfin=4 l=20n         ; fan-out 2, drives both branches
Np2 b a vdd vdd pmos_lvt nfin=4 l=20n

* clk_out, 10 fF
Nn3 c b vss vss nmos_lvt nfin=6 l=20n
Np3 c b vdd vdd pmos_lvt nfin=6 l=20n
Nn4 clk_out c vss vss nmos_lvt nfin=16 l=20n   ; 10 fF at 12 GHz, fan-out near 3
Np4 clk_out c vdd vdd pmos_lvt nfin=16 l=20n

* ck6, the prescaler clock
Nn5 d b vss vss nmos_lvt nfin=2 l=20n
Np5 d b vdd vdd pmos_lvt nfin=2 l=20n
Nn6 ck6 d vss vss nmos_lvt nfin=6 l=20n        ; prescaler clock input and wire
Np6 ck6 d vdd vdd pmos_lvt nfin=6 l=20n

Cw_a a vss {cwire*cspread}
Cw_b b vss {cwire*cspread}
Cw_c c vss {cwire*cspread}
Cw_d d vss {cwire*cspread}
Cw_clk_out clk_out vss {cwire*cspread}
Cw_ck6 ck6 vss {cwire*cspread}
.ends outbuf
