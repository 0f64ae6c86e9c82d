* pfd: two set-only flip-flops reset through a nand and five inverters (no dead zone)
* up, upb and dn, dnb leave through matched paths: an inverter then an inverter or a pass gate

.subckt pfd_inv vdd vss a y nf=2 l=20n
Np y a vdd vdd pmos_lvt nfin={nf} l={l}
Nn y a vss vss nmos_lvt nfin={nf} l={l}
Cw_y y vss {cwire*cspread}
.ends pfd_inv

* master-slave flip-flop with d tied high, asynchronous reset on both latches
.subckt pfd_ff vdd vss clk rst rstb q
xck vdd vss clk clkb pfd_inv
Npre m clk vdd vdd pmos_lvt nfin=2 l=20n        ; d = 1, master loads while clk is low

* master: mb = nand(m, rstb)
Nma1 mb m vdd vdd pmos_lvt nfin=2 l=20n
Nma2 mb rstb vdd vdd pmos_lvt nfin=2 l=20n
Nma3 mb m ma vss nmos_lvt nfin=2 l=20n
Nma4 ma rstb vss vss nmos_lvt nfin=2 l=20n
xmf vdd vss mb mf pfd_inv nf=1                   ; weak keeper
Nmk1 m clk mf vss nmos_lvt nfin=1 l=20n          ; keeper closes while clk is high
Nmk2 m clkb mf vdd pmos_lvt nfin=1 l=20n

* slave: q = nor(s, rst)
Nsp1 s clk mb vss nmos_lvt nfin=2 l=20n          ; slave transfer while clk is high
Nsp2 s clkb mb vdd pmos_lvt nfin=2 l=20n
Nsl1 sa s vdd vdd pmos_lvt nfin=4 l=20n          ; series pmos doubled
Nsl2 q rst sa vdd pmos_lvt nfin=4 l=20n
Nsl3 q s vss vss nmos_lvt nfin=2 l=20n
Nsl4 q rst vss vss nmos_lvt nfin=2 l=20n
xsf vdd vss q sf pfd_inv nf=1                    ; weak keeper
Nsk1 s clkb sf vss nmos_lvt nfin=1 l=20n         ; keeper closes while clk is low
Nsk2 s clk sf vdd pmos_lvt nfin=1 l=20n

Cw_m m vss {cwire*cspread}
Cw_mb mb vss {cwire*cspread}
Cw_ma ma vss {cwire*cspread}
Cw_s s vss {cwire*cspread}
Cw_sa sa vss {cwire*cspread}
Cw_q q vss {cwire*cspread}
.ends pfd_ff

* reset delay: a fast rise and a slow fall
.subckt pfd_slow vdd vss a y
Np y a vdd vdd pmos_lvt nfin=1 l=20n
Nn y a vss vss nmos_slvt nfin=1 l=240n      ; sets the pulse: 51 to 54 ps at ff, 91 to 97 at ss at the pump's switches
Cw_y y vss {cwire*cspread}
.ends pfd_slow

* reads xd2's slow fall early in its ramp
.subckt pfd_early vdd vss a y
Np y a vdd vdd pmos_lvt nfin=1 l=20n
Nn y a vss vss nmos_lvt nfin=1 l=40n        ; weak pull-down lifts the threshold
Cw_y y vss {cwire*cspread}
.ends pfd_early

.subckt pfd vdd vss ref fb up upb dn dnb
xfu vdd vss ref rst rstb qu pfd_ff
xfd vdd vss fb rst rstb qd pfd_ff

* reset: nand, then five inverters
* the pulse is set by one slow falling edge (xd2's long slvt nmos, driven by a sharp edge), so the
* pump's switch overlap spreads 1.9 times from ff to ss; three long lvt inverters, each reading the
* last one's slow ramp, spread it 2.2 times, more than 50 to 100 ps allows
Nr1 rn qu vdd vdd pmos_lvt nfin=2 l=20n
Nr2 rn qd vdd vdd pmos_lvt nfin=2 l=20n
Nr3 rn qu ra vss nmos_lvt nfin=2 l=20n
Nr4 ra qd vss vss nmos_lvt nfin=2 l=20n
xd1 vdd vss rn d1 pfd_inv nf=1
xd2 vdd vss d1 d2 pfd_slow
xd3 vdd vss d2 d3 pfd_early
xd4 vdd vss d3 rstb pfd_inv nf=2 l=40n   ; drives both flip-flops
xd5 vdd vss rstb rst pfd_inv nf=2 l=40n

* outputs to the pump's switch gates
xu1 vdd vss qu ua pfd_inv nf=8
xu2 vdd vss ua up pfd_inv nf=12          ; up to 127 switch fins behind the leg gates; at nf=6 code 127 lost 7 ps of overlap at ss
Nup1 upb vdd ua vss nmos_lvt nfin=6 l=20n     ; matched to xu2 by the overlap at codes 12 and 127
Nup2 upb vss ua vdd pmos_lvt nfin=6 l=20n
xd1o vdd vss qd da pfd_inv nf=8
xd2o vdd vss da dn pfd_inv nf=12
Ndn1 dnb vdd da vss nmos_lvt nfin=6 l=20n
Ndn2 dnb vss da vdd pmos_lvt nfin=6 l=20n

Cw_qu qu vss {cwire*cspread}
Cw_qd qd vss {cwire*cspread}
Cw_rn rn vss {cwire*cspread}
Cw_ra ra vss {cwire*cspread}
Cw_upb upb vss {cwire*cspread}
Cw_dnb dnb vss {cwire*cspread}
.ends pfd
