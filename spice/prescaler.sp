* prescaler: dynamic synchronous 4/5 divider, mc high selects /5
* state (o1 o2 o3): o1 <= !o2, o2 <= !(o1b & o3), o3 <= !(o1 & mc)
* pre = !o1; mc is sampled only on the ck6 edge that raises pre
* no keepers: a dynamic node holds for half an input cycle at most (1 ns at 0.5 GHz)
* wload scales every wire load of the block; the default of 2 stands in for the
* extraction of a drawn layout, and wload=1 gives the bare schematic

* tspc flip-flop, qb = !d
.subckt prescaler_dff vdd vss ck d qb wload=2
* input latch, open while ck is low
Np1 a d vdd vdd pmos_lvt nfin=2 l=20n $ series pair, two fins to pass x high within half a cycle at 16 GHz
Np2 x ck a vdd pmos_lvt nfin=2 l=20n $ same as np1
Nn1 x d vss vss nmos_lvt nfin=1 l=20n $ one fin, x only needs to fall before ck rises
* precharged node
Np3 y ck vdd vdd pmos_lvt nfin=2 l=20n $ precharge within the low half cycle
Nn2 y x b vss nmos_lvt nfin=2 l=20n $ discharge path, two fins each
Nn3 b ck vss vss nmos_lvt nfin=2 l=20n $ same as nn2
* output latch
Np4 qb y vdd vdd pmos_lvt nfin=2 l=20n $ drives the next latch and a wire
Nn4 qb ck c vss nmos_lvt nfin=2 l=20n $ series pair matched to np4
Nn5 c y vss vss nmos_lvt nfin=2 l=20n $ same as nn4
Cw_a a vss {wload*cwire*cspread}
Cw_x x vss {wload*cwire*cspread}
Cw_y y vss {wload*cwire*cspread}
Cw_b b vss {wload*cwire*cspread}
Cw_c c vss {wload*cwire*cspread}
Cw_qb qb vss {wload*cwire*cspread}
.ends prescaler_dff

* nor flip-flop: two input latches give xa = !da, xb = !db; the precharged
* node y = nor(xa, xb) is discharged by two nmos in parallel; qb = !(da & db)
.subckt prescaler_nordff vdd vss ck da db qb wload=2
* input latches, open while ck is low
Np1 aa da vdd vdd pmos_lvt nfin=2 l=20n $ as np1 of prescaler_dff
Np2 xa ck aa vdd pmos_lvt nfin=2 l=20n $ as np2 of prescaler_dff
Nn1 xa da vss vss nmos_lvt nfin=1 l=20n $ as nn1 of prescaler_dff
Np5 ab db vdd vdd pmos_lvt nfin=2 l=20n $ as np1
Np6 xb ck ab vdd pmos_lvt nfin=2 l=20n $ as np2
Nn6 xb db vss vss nmos_lvt nfin=1 l=20n $ as nn1
* precharged node, merged nor
Np3 y ck vdd vdd pmos_lvt nfin=2 l=20n $ precharge; two fins for the extra drain of the parallel pair
Nn2 y xa b vss nmos_lvt nfin=2 l=20n $ nor branch a, parallel with nn7
Nn7 y xb b vss nmos_lvt nfin=2 l=20n $ nor branch b
Nn3 b ck vss vss nmos_lvt nfin=3 l=20n $ shared foot, three fins to carry either branch without a series penalty
* output latch
Np4 qb y vdd vdd pmos_lvt nfin=2 l=20n $ as np4 of prescaler_dff
Nn4 qb ck c vss nmos_lvt nfin=2 l=20n $ as nn4 of prescaler_dff
Nn5 c y vss vss nmos_lvt nfin=2 l=20n $ as nn5 of prescaler_dff
Cw_aa aa vss {wload*cwire*cspread}
Cw_ab ab vss {wload*cwire*cspread}
Cw_xa xa vss {wload*cwire*cspread}
Cw_xb xb vss {wload*cwire*cspread}
Cw_y y vss {wload*cwire*cspread}
Cw_b b vss {wload*cwire*cspread}
Cw_c c vss {wload*cwire*cspread}
Cw_qb qb vss {wload*cwire*cspread}
.ends prescaler_nordff

.subckt prescaler_inv vdd vss a y wload=2
Np y a vdd vdd pmos_lvt nfin=2 l=20n $ light load, minimum useful drive
Nn y a vss vss nmos_lvt nfin=2 l=20n $ matched to np
Cw_y y vss {wload*cwire*cspread}
.ends prescaler_inv

.subckt prescaler vdd vss ck6 mc pre wload=2
xf1 vdd vss ck6 o2 o1 prescaler_dff wload={wload}
xf2 vdd vss ck6 o1b o3 o2 prescaler_nordff wload={wload}
xf3 vdd vss ck6 o1 mc o3 prescaler_nordff wload={wload}
xi1 vdd vss o1 o1b prescaler_inv wload={wload}

* pre buffer for the counters' clock load
xb1 vdd vss o1 p1 prescaler_inv wload={wload}
Np2 p2 p1 vdd vdd pmos_lvt nfin=3 l=20n $ taper x1.5 toward the output stage
Nn2 p2 p1 vss vss nmos_lvt nfin=3 l=20n $ matched to np2
Np3 pre p2 vdd vdd pmos_lvt nfin=5 l=20n $ drives the 36 clock gates of the nine counter flops
Nn3 pre p2 vss vss nmos_lvt nfin=4 l=20n $ slightly weaker, the counters act on pre rising
Cw_o1 o1 vss {wload*cwire*cspread}
Cw_o2 o2 vss {wload*cwire*cspread}
Cw_o3 o3 vss {wload*cwire*cspread}
Cw_o1b o1b vss {wload*cwire*cspread}
Cw_p1 p1 vss {wload*cwire*cspread}
Cw_p2 p2 vss {wload*cwire*cspread}
Cw_pre pre vss {wload*cwire*cspread}
.ends prescaler
