* a regulator of three devices between two other cells
.subckt cgm_bias vdd vss nbias
Nn1 nbias nbias vss vss nmos_lvt nfin=2 l=40n
.ends cgm_bias

.subckt regulator vdd vss vtune vreg nbias
Nfd ven ven vfl vfl pmos_slvt nfin=8 l=200n     ; floor diode
Rf vdd vfl {140k*rspread}
Ntail t nbias vss vss nmos_lvt nfin=160 l=40n
Npass vreg g vdd vdd pmos_slvt nfin=48 l=20n
.ends regulator

.subckt ring vreg vss ph
Nn0 ph ph vss vss nmos_slvt nfin=7 l=40n
.ends ring
