* window: two strongarm comparators sampled on ref's rising edge, each held in an sr latch
* hi is high while vtune is above 0.72 vdd; lo_n is low while vtune is below 0.44 vdd

.subckt window_inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=2 l=20n
Nn y a vss vss nmos_lvt nfin=2 l=20n
Cw_y y vss {cwire*cspread}
.ends window_inv

.subckt window_nand vdd vss a b y
Np1 y a vdd vdd pmos_lvt nfin=2 l=20n
Np2 y b vdd vdd pmos_lvt nfin=2 l=20n
Nn1 y a m vss nmos_lvt nfin=2 l=20n
Nn2 m b vss vss nmos_lvt nfin=2 l=20n
Cw_y y vss {cwire*cspread}
Cw_m m vss {cwire*cspread}
.ends window_nand

.subckt window_nor vdd vss a b y
Np1 m a vdd vdd pmos_lvt nfin=2 l=20n
Np2 y b m vdd pmos_lvt nfin=2 l=20n
Nn1 y a vss vss nmos_lvt nfin=2 l=20n
Nn2 y b vss vss nmos_lvt nfin=2 l=20n
Cw_y y vss {cwire*cspread}
Cw_m m vss {cwire*cspread}
.ends window_nor

* nmos-input strongarm: outputs reset high while clk is low; om falls first when inp > inm
.subckt window_san vdd vss clk inp inm op om
Nt t clk vss vss nmos_lvt nfin=4 l=20n
N1 x1 inp t vss nmos_lvt nfin=4 l=40n        ; l=40n for offset; inputs near 0.5 V
N2 x2 inm t vss nmos_lvt nfin=4 l=40n
N3 om op x1 vss nmos_lvt nfin=2 l=20n
N4 op om x2 vss nmos_lvt nfin=2 l=20n
Np3 om op vdd vdd pmos_lvt nfin=2 l=20n
Np4 op om vdd vdd pmos_lvt nfin=2 l=20n
Np5 om clk vdd vdd pmos_lvt nfin=1 l=20n
Np6 op clk vdd vdd pmos_lvt nfin=1 l=20n
Np7 x1 clk vdd vdd pmos_lvt nfin=1 l=20n
Np8 x2 clk vdd vdd pmos_lvt nfin=1 l=20n
Cw_t t vss {cwire*cspread}
Cw_x1 x1 vss {cwire*cspread}
Cw_x2 x2 vss {cwire*cspread}
Cw_op op vss {cwire*cspread}
Cw_om om vss {cwire*cspread}
.ends window_san

* pmos-input strongarm: outputs reset low while clkb is high; om rises first when inp < inm
.subckt window_sap vdd vss clkb inp inm op om
Nt t clkb vdd vdd pmos_lvt nfin=4 l=20n
N1 x1 inp t vdd pmos_lvt nfin=4 l=40n        ; inputs near 0.3 V leave 0.37 V of gate drive at ss
N2 x2 inm t vdd pmos_lvt nfin=4 l=40n
N3 om op x1 vdd pmos_lvt nfin=2 l=20n
N4 op om x2 vdd pmos_lvt nfin=2 l=20n
Nn3 om op vss vss nmos_lvt nfin=2 l=20n
Nn4 op om vss vss nmos_lvt nfin=2 l=20n
Nn5 om clkb vss vss nmos_lvt nfin=1 l=20n
Nn6 op clkb vss vss nmos_lvt nfin=1 l=20n
Nn7 x1 clkb vss vss nmos_lvt nfin=1 l=20n
Nn8 x2 clkb vss vss nmos_lvt nfin=1 l=20n
Cw_t t vss {cwire*cspread}
Cw_x1 x1 vss {cwire*cspread}
Cw_x2 x2 vss {cwire*cspread}
Cw_op op vss {cwire*cspread}
Cw_om om vss {cwire*cspread}
.ends window_sap

.subckt window vdd vss ref vtune lo_n hi
xck vdd vss ref refb window_inv

* thresholds, 1.4 uA string
Rw2 vdd th {196k*rspread}                    ; 0.28
Rw1 th tl {196k*rspread}                     ; 0.28
Rw0 tl vss {308k*rspread}                    ; 0.44
Cth th vss {50f*cspread}                     ; soaks comparator kickback
Ctl tl vss {50f*cspread}

* high side: hi = 1 while vtune > th
xch vdd vss ref vtune th hop hom window_san
xlh1 vdd vss hom hqb hq window_nand
xlh2 vdd vss hop hq hqb window_nand
xoh vdd vss hqb hi window_inv

* low side: lo_n = 0 while vtune < tl
xcl vdd vss refb vtune tl lop lom window_sap
xll1 vdd vss lom lqb lq window_nor
xll2 vdd vss lop lq lqb window_nor
xol vdd vss lqb lo_n window_inv

Cw_th th vss {cwire*cspread}
Cw_tl tl vss {cwire*cspread}
.ends window
