* counters: pulse-swallow P and S counters on pre, K = 4 P + S
* c counts P..1 and reloads at 1; s counts S..0 from the reload and holds 0; mc = (s != 0)
* P and S are captured into shadow latches while c = 2 (mid-count), only after ld has
* passed two flops on pre, so a capture never sees p or s moving

* tspc flip-flop, qb = !d; no keepers, the flops count down to 0.5 GHz input at ff, 125 C
.subckt counters_dff vdd vss ck d qb
* input latch, open while ck is low
Np1 a d vdd vdd pmos_rvt nfin=1 l=20n $ rvt: an lvt pair leaks a low x up through a 6 ns high phase of pre at 125 C and flips the flop
Np2 x ck a vdd pmos_rvt nfin=1 l=20n $ same as np1; one fin is ample at a quarter of the input rate
Nn1 x d vss vss nmos_lvt nfin=1 l=20n $ one fin, x need only fall before ck rises
* precharged node
Np3 y ck vdd vdd pmos_lvt nfin=1 l=20n $ precharge within the low half cycle
Nn2 y x b vss nmos_lvt nfin=1 l=20n $ one fin, y has the whole high phase to fall
Nn3 b ck vss vss nmos_lvt nfin=1 l=20n $ same as nn2
* output latch
Np4 qb y vdd vdd pmos_lvt nfin=2 l=20n $ two fins, drives up to three gates and a wire
Nn4 qb ck c vss nmos_lvt nfin=2 l=20n $ series pair matched to np4
Nn5 c y vss vss nmos_lvt nfin=2 l=20n $ same as nn4
Cw_a a vss {cwire*cspread}
Cw_x x vss {cwire*cspread}
Cw_y y vss {cwire*cspread}
Cw_b b vss {cwire*cspread}
Cw_c c vss {cwire*cspread}
Cw_qb qb vss {cwire*cspread}
.ends counters_dff

* shadow latch, transparent while en is high; static, it may hold for ever
.subckt counters_latch vdd vss en enb d q
Nnt d en n vss nmos_lvt nfin=1 l=20n $ pass gate, one fin each way
Npt d enb n vdd pmos_lvt nfin=1 l=20n $ same as nnt
Np1 qb n vdd vdd pmos_lvt nfin=1 l=20n $ storage inverter, minimum
Nn1 qb n vss vss nmos_lvt nfin=1 l=20n $ same as np1
Np2 n qb vdd vdd pmos_lvt nfin=1 l=80n $ weak feedback, long l so the pass gate overrides it
Nn2 n qb vss vss nmos_lvt nfin=1 l=80n $ same as np2
Np3 q qb vdd vdd pmos_lvt nfin=1 l=20n $ output inverter, two gate loads
Nn3 q qb vss vss nmos_lvt nfin=1 l=20n $ same as np3
Cw_n n vss {cwire*cspread}
Cw_qb qb vss {cwire*cspread}
Cw_q q vss {cwire*cspread}
.ends counters_latch

.subckt counters_inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=1 l=20n $ logic load of one or two gates
Nn y a vss vss nmos_lvt nfin=1 l=20n $ matched to np
Cw_y y vss {cwire*cspread}
.ends counters_inv

.subckt counters_nand2 vdd vss a b y
Npa y a vdd vdd pmos_lvt nfin=1 l=20n $ parallel pull-up, one fin each
Npb y b vdd vdd pmos_lvt nfin=1 l=20n $ same as npa
Nna y a m vss nmos_lvt nfin=2 l=20n $ series pair, two fins each
Nnb m b vss vss nmos_lvt nfin=2 l=20n $ same as nna
Cw_m m vss {cwire*cspread}
Cw_y y vss {cwire*cspread}
.ends counters_nand2

.subckt counters_nor2 vdd vss a b y
Npa m a vdd vdd pmos_lvt nfin=2 l=20n $ series pair, two fins each
Npb y b m vdd pmos_lvt nfin=2 l=20n $ same as npa
Nna y a vss vss nmos_lvt nfin=1 l=20n $ parallel pull-down, one fin each
Nnb y b vss vss nmos_lvt nfin=1 l=20n $ same as nna
Cw_m m vss {cwire*cspread}
Cw_y y vss {cwire*cspread}
.ends counters_nor2

.subckt counters_nor3 vdd vss a b c y
Npa m1 a vdd vdd pmos_lvt nfin=2 l=20n $ series stack of three, two fins each
Npb m2 b m1 vdd pmos_lvt nfin=2 l=20n $ same as npa
Npc y c m2 vdd pmos_lvt nfin=2 l=20n $ same as npa
Nna y a vss vss nmos_lvt nfin=1 l=20n $ parallel pull-down, one fin each
Nnb y b vss vss nmos_lvt nfin=1 l=20n $ same as nna
Nnc y c vss vss nmos_lvt nfin=1 l=20n $ same as nna
Cw_m1 m1 vss {cwire*cspread}
Cw_m2 m2 vss {cwire*cspread}
Cw_y y vss {cwire*cspread}
.ends counters_nor3

.subckt counters_nor4 vdd vss a b c d y
Npa m1 a vdd vdd pmos_lvt nfin=2 l=20n $ series stack of four, two fins each; off the fast path
Npb m2 b m1 vdd pmos_lvt nfin=2 l=20n $ same as npa
Npc m3 c m2 vdd pmos_lvt nfin=2 l=20n $ same as npa
Npd y d m3 vdd pmos_lvt nfin=2 l=20n $ same as npa
Nna y a vss vss nmos_lvt nfin=1 l=20n $ parallel pull-down, one fin each
Nnb y b vss vss nmos_lvt nfin=1 l=20n $ same as nna
Nnc y c vss vss nmos_lvt nfin=1 l=20n $ same as nna
Nnd y d vss vss nmos_lvt nfin=1 l=20n $ same as nna
Cw_m1 m1 vss {cwire*cspread}
Cw_m2 m2 vss {cwire*cspread}
Cw_m3 m3 vss {cwire*cspread}
Cw_y y vss {cwire*cspread}
.ends counters_nor4

* y = !(a b + c d)
.subckt counters_aoi22 vdd vss a b c d y
Npa m a vdd vdd pmos_lvt nfin=2 l=20n $ two series levels, two fins each
Npb m b vdd vdd pmos_lvt nfin=2 l=20n $ same as npa
Npc y c m vdd pmos_lvt nfin=2 l=20n $ same as npa
Npd y d m vdd pmos_lvt nfin=2 l=20n $ same as npa
Nna y a n1 vss nmos_lvt nfin=2 l=20n $ series pair, two fins each
Nnb n1 b vss vss nmos_lvt nfin=2 l=20n $ same as nna
Nnc y c n2 vss nmos_lvt nfin=2 l=20n $ same as nna
Nnd n2 d vss vss nmos_lvt nfin=2 l=20n $ same as nna
Cw_m m vss {cwire*cspread}
Cw_n1 n1 vss {cwire*cspread}
Cw_n2 n2 vss {cwire*cspread}
Cw_y y vss {cwire*cspread}
.ends counters_aoi22

.subckt counters vdd vss pre p2 p1 p0 s1 s0 ld mc fb
* ld synchroniser, two flops on pre
xsy1 vdd vss pre ld ldb1 counters_dff
xsy2 vdd vss pre ldb1 lds counters_dff
xsy3 vdd vss lds ldb2 counters_inv

* capture enable, c = 2 with ld synchronised
xen vdd vss ldb2 c2 c1b c0 en counters_nor4
xenb vdd vss en enb counters_inv

* shadow latches
xsp2 vdd vss en enb p2 sp2 counters_latch
xsp1 vdd vss en enb p1 sp1 counters_latch
xsp0 vdd vss en enb p0 sp0 counters_latch
xss1 vdd vss en enb s1 ss1 counters_latch
xss0 vdd vss en enb s0 ss0 counters_latch

* reload value; a shadow of 0 or 1 reloads 2 or 3, so c always passes 2 after power-up
xisp1 vdd vss sp1 sp1b counters_inv
xlp1 vdd vss sp1b sp2 lp1 counters_nand2

* reload at c = 1
xci0 vdd vss c0 c0b counters_inv
xci1 vdd vss c1 c1b counters_inv
xci2 vdd vss c2 c2b counters_inv
xr vdd vss c2 c1 c0b r counters_nor3
xrb vdd vss r rb counters_inv

* P counter, c - 1 or P
xz vdd vss c1 c0 z counters_nor2
xzb vdd vss z zb counters_inv
xd1 vdd vss c1 c0b c1b c0 d1 counters_aoi22
xd2 vdd vss c2 z c2b zb d2 counters_aoi22
xgc2 vdd vss r sp2 rb d2 dc2 counters_aoi22
xgc1 vdd vss r lp1 rb d1 dc1 counters_aoi22
xgc0 vdd vss r sp0 rb c0b dc0 counters_aoi22
xfc2 vdd vss pre dc2 c2 counters_dff
xfc1 vdd vss pre dc1 c1 counters_dff
xfc0 vdd vss pre dc0 c0 counters_dff

* S counter, s - 1 down to 0, or S
xsb1 vdd vss q1 q1b counters_inv
xsb0 vdd vss q0 q0b counters_inv
xe1 vdd vss q1b q0b e1 counters_nor2
xe0 vdd vss q1b q0 e0 counters_nor2
xgq1 vdd vss r ss1 rb e1 dq1 counters_aoi22
xgq0 vdd vss r ss0 rb e0 dq0 counters_aoi22
xfq1 vdd vss pre dq1 q1 counters_dff
xfq0 vdd vss pre dq0 q0 counters_dff

* modulus control, high while s != 0
xmcb vdd vss q1 q0 mcb counters_nor2
Npm mc mcb vdd vdd pmos_lvt nfin=2 l=20n $ drives one latch of the prescaler and a wire
Nnm mc mcb vss vss nmos_lvt nfin=2 l=20n $ matched to npm

* feedback pulse, one pre cycle after each reload: the prescaler takes mc one pre cycle
* late, so fb is delayed alike and each fb period counts the cycles of one load only.
* fq is high for one cycle at a time, so the dip of a tspc output held high never reaches fb
xffb1 vdd vss pre r fqb1 counters_dff
xffb2 vdd vss pre fqb1 fq counters_dff
xfb1 vdd vss fq fqb counters_inv
Npf fb fqb vdd vdd pmos_lvt nfin=3 l=20n $ drives an INVx1 input plus wire, sharp edge for the pfd
Nnf fb fqb vss vss nmos_lvt nfin=3 l=20n $ matched to npf

Cw_ldb1 ldb1 vss {cwire*cspread}
Cw_lds lds vss {cwire*cspread}
Cw_ldb2 ldb2 vss {cwire*cspread}
Cw_enb enb vss {cwire*cspread}
Cw_en en vss {cwire*cspread}
Cw_sp2 sp2 vss {cwire*cspread}
Cw_sp1 sp1 vss {cwire*cspread}
Cw_sp0 sp0 vss {cwire*cspread}
Cw_ss1 ss1 vss {cwire*cspread}
Cw_ss0 ss0 vss {cwire*cspread}
Cw_sp1b sp1b vss {cwire*cspread}
Cw_lp1 lp1 vss {cwire*cspread}
Cw_c0 c0 vss {cwire*cspread}
Cw_c1 c1 vss {cwire*cspread}
Cw_c2 c2 vss {cwire*cspread}
Cw_c0b c0b vss {cwire*cspread}
Cw_c1b c1b vss {cwire*cspread}
Cw_c2b c2b vss {cwire*cspread}
Cw_r r vss {cwire*cspread}
Cw_rb rb vss {cwire*cspread}
Cw_z z vss {cwire*cspread}
Cw_zb zb vss {cwire*cspread}
Cw_d1 d1 vss {cwire*cspread}
Cw_d2 d2 vss {cwire*cspread}
Cw_dc2 dc2 vss {cwire*cspread}
Cw_dc1 dc1 vss {cwire*cspread}
Cw_dc0 dc0 vss {cwire*cspread}
Cw_q1 q1 vss {cwire*cspread}
Cw_q0 q0 vss {cwire*cspread}
Cw_q1b q1b vss {cwire*cspread}
Cw_q0b q0b vss {cwire*cspread}
Cw_e1 e1 vss {cwire*cspread}
Cw_e0 e0 vss {cwire*cspread}
Cw_dq1 dq1 vss {cwire*cspread}
Cw_dq0 dq0 vss {cwire*cspread}
Cw_mcb mcb vss {cwire*cspread}
Cw_mc mc vss {cwire*cspread}
Cw_fqb1 fqb1 vss {cwire*cspread}
Cw_fq fq vss {cwire*cspread}
Cw_fqb fqb vss {cwire*cspread}
Cw_fb fb vss {cwire*cspread}
.ends counters
