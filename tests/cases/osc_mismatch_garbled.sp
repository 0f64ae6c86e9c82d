* a regulator device sized by a parameter, which has no numeric area
.subckt regulator vdd vss vtune vreg nbias nf=4
Nfd ven ven vfl vfl pmos_slvt nfin={nf} l=200n
.ends regulator
