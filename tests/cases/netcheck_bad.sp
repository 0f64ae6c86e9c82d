* one internal net of the leaf has no wire load
.subckt netcheck_buf vdd vss a y
Nmp1 m a vdd vdd pmos_rvt nfin=2 l=20n
Nmn1 m a vss vss nmos_rvt nfin=2 l=20n
Nmp2 y m vdd vdd pmos_rvt nfin=2 l=20n
Nmn2 y m vss vss nmos_rvt nfin=2 l=20n
Cload y vss 1f
Cw_y y vss {cwire*cspread}
.ends
.subckt netcheck_top2 vdd vss in out
x1 vdd vss in out netcheck_buf
.ends
