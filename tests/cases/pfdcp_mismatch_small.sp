* two inverters in a buffer, and a leaf with an expression size
.subckt small_inv vdd vss a y nf=2
Np y a vdd vdd pmos_lvt nfin={nf} l=20n
Nn y a vss vss nmos_lvt nfin=2 l=20n
Cw_y y vss {cwire*cspread}
.ends small_inv

.subckt small_buf vdd vss a y
x1 vdd vss a m small_inv nf=4
x2 vdd vss m y small_inv
Nk y m vss vss nmos_rvt nfin=1 l=40n
.ends small_buf
