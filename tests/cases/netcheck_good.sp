* two-level netlist, every local net loaded
.subckt netcheck_inv vdd vss a y
Nmp y a vdd vdd pmos_rvt nfin=2 l=20n
Nmn y a vss vss nmos_rvt nfin=2 l=20n
Cw_y y vss {cwire*cspread}
.ends
.subckt netcheck_top vdd vss in out
x1 vdd vss in mid netcheck_inv
x2 vdd vss mid n2
+ netcheck_inv
r1 n2 out {1k*rspread}
Cw_out out vss {cwire*cspread}
.ends
