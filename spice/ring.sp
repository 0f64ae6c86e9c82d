* ring: three inverter stages on vreg; band3..band0 add binary-weighted drive against a fixed load

.subckt ring_stage vreg vss in out b3 b2 b1 b0 b3n b2n b1n b0n
* base drive
Nn0 out in vss vss nmos_slvt nfin=28 l=40n      ; base drive, sets the bottom band; every stage width is four times what speed needs, which halves the white jitter
Np0 out in vreg vreg pmos_slvt nfin=28 l=40n    ; matches the nmos at the window
* switched drive, 1 2 4 8 units of four fins at l=80n
Nn1 out in sn0 vss nmos_slvt nfin=4 l=80n       ; weight 1
Nsn1 sn0 b0 vss vss nmos_slvt nfin=4 l=20n      ; switch, twice the segment's drive
Np1 out in sp0 vreg pmos_slvt nfin=4 l=80n      ; weight 1
Nsp1 sp0 b0n vreg vreg pmos_slvt nfin=4 l=20n   ; switch, twice the segment's drive
Nn2 out in sn1 vss nmos_slvt nfin=8 l=80n       ; weight 2
Nsn2 sn1 b1 vss vss nmos_slvt nfin=8 l=20n      ; switch, twice the segment's drive
Np2 out in sp1 vreg pmos_slvt nfin=8 l=80n      ; weight 2
Nsp2 sp1 b1n vreg vreg pmos_slvt nfin=8 l=20n   ; switch, twice the segment's drive
Nn3 out in sn2 vss nmos_slvt nfin=16 l=80n      ; weight 4
Nsn3 sn2 b2 vss vss nmos_slvt nfin=16 l=20n     ; switch, twice the segment's drive
Np3 out in sp2 vreg pmos_slvt nfin=16 l=80n     ; weight 4
Nsp3 sp2 b2n vreg vreg pmos_slvt nfin=16 l=20n  ; switch, twice the segment's drive
Nn4 out in sn3 vss nmos_slvt nfin=32 l=80n      ; weight 8
Nsn4 sn3 b3 vss vss nmos_slvt nfin=32 l=20n     ; switch, twice the segment's drive
Np4 out in sp3 vreg pmos_slvt nfin=32 l=80n     ; weight 8
Nsp4 sp3 b3n vreg vreg pmos_slvt nfin=32 l=20n  ; switch, twice the segment's drive
* fixed load
Ncn vss out vss vss nmos_slvt nfin=80 l=80n     ; gate load, sets the top band at ss; a little over the drive's scale, because the wire and shifter loads do not scale
Ncp vreg out vreg vreg pmos_slvt nfin=80 l=80n  ; twin of Ncn
Cw_out out vss {cwire*cspread}
Cw_sn0 sn0 vss {cwire*cspread}
Cw_sp0 sp0 vss {cwire*cspread}
Cw_sn1 sn1 vss {cwire*cspread}
Cw_sp1 sp1 vss {cwire*cspread}
Cw_sn2 sn2 vss {cwire*cspread}
Cw_sp2 sp2 vss {cwire*cspread}
Cw_sn3 sn3 vss {cwire*cspread}
Cw_sp3 sp3 vss {cwire*cspread}
.ends ring_stage

.subckt ring_bandinv vreg vss a y
Nn y a vss vss nmos_lvt nfin=1 l=20n            ; static, minimum
Np y a vreg vreg pmos_lvt nfin=1 l=20n          ; static, minimum
Cw_y y vss {cwire*cspread}
.ends ring_bandinv

.subckt ring vreg vss band3 band2 band1 band0 ph
* band complements on vreg for the pmos switches
xi3 vreg vss band3 band3n ring_bandinv
xi2 vreg vss band2 band2n ring_bandinv
xi1 vreg vss band1 band1n ring_bandinv
xi0 vreg vss band0 band0n ring_bandinv

xs1 vreg vss ph n1 band3 band2 band1 band0 band3n band2n band1n band0n ring_stage
xs2 vreg vss n1 n2 band3 band2 band1 band0 band3n band2n band1n band0n ring_stage
xs3 vreg vss n2 ph band3 band2 band1 band0 band3n band2n band1n band0n ring_stage

.ends ring
