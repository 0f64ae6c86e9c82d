* window: two strongarm comparators on vc1, sampled on ref's rising edge, each held in an sr latch
* wsel picks the tap segment: lo_n is low while vc1 is below its low threshold, hi is high while
* vc1 is above its high threshold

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

* transmission gate from a ladder tap to a comparator's reference
.subckt window_tg vdd vss a y s sb
Nn a s y vss nmos_lvt nfin=4 l=20n           ; on resistance well under the ladder's, which sets the hysteresis
Np a sb y vdd pmos_lvt nfin=4 l=20n
.ends window_tg

.subckt window vdd vss ref vc1 wsel1 wsel0 lo_n hi
xck vdd vss ref refb window_inv

* ladder, 2 uA
Rw5 vdd n72 {98k*rspread}                    ; 0.28
Rw4 n72 n66 {21k*rspread}                    ; 0.06
Rw3 n66 n58 {28k*rspread}                    ; 0.08
Rw2 n58 n50 {28k*rspread}                    ; 0.08
Rw1 n50 n44 {21k*rspread}                    ; 0.06
Rw0 n44 vss {154k*rspread}                   ; 0.44

* segment decoder
xw1 vdd vss wsel1 w1b window_inv
xw0 vdd vss wsel0 w0b window_inv
xs0 vdd vss wsel1 wsel0 s0 window_nor
xs1 vdd vss wsel1 w0b s1 window_nor
xs2 vdd vss w1b wsel0 s2 window_nor
xs3 vdd vss w1b w0b s3 window_nor
xs0b vdd vss s0 s0b window_inv
xs1b vdd vss s1 s1b window_inv
xs2b vdd vss s2 s2b window_inv
xs3b vdd vss s3 s3b window_inv

* references; vc1 itself sees only the comparators' input gates
xml0 vdd vss n44 rl s0 s0b window_tg
xml1 vdd vss n50 rl s1 s1b window_tg
xml2 vdd vss n58 rl s2 s2b window_tg
xml3 vdd vss n66 rl s3 s3b window_tg
xmh0 vdd vss n50 rh s0 s0b window_tg
xmh1 vdd vss n58 rh s1 s1b window_tg
xmh2 vdd vss n66 rh s2 s2b window_tg
xmh3 vdd vss n72 rh s3 s3b window_tg
Crl rl vss {100f*cspread}                    ; soaks comparator kickback, 8 ns with the ladder
Crh rh vss {100f*cspread}

* hysteresis of about 4 mV: each latch pulls its own reference away from the side it reports
Rhl lqb rl {13.5meg*rspread}
Rhh hqb rh {13.5meg*rspread}

* high side: hi = 1 while vc1 > rh
xch vdd vss ref vc1 rh hop hom window_san
xlh1 vdd vss hom hqb hq window_nand
xlh2 vdd vss hop hq hqb window_nand
xoh vdd vss hqb hi window_inv

* low side: lo_n = 0 while vc1 < rl
xcl vdd vss refb vc1 rl lop lom window_sap
xll1 vdd vss lom lqb lq window_nor
xll2 vdd vss lop lq lqb window_nor
xol vdd vss lqb lo_n window_inv

Cw_n72 n72 vss {cwire*cspread}
Cw_n66 n66 vss {cwire*cspread}
Cw_n58 n58 vss {cwire*cspread}
Cw_n50 n50 vss {cwire*cspread}
Cw_n44 n44 vss {cwire*cspread}
Cw_rl rl vss {cwire*cspread}
Cw_rh rh vss {cwire*cspread}
.ends window
