* pump_bias: unit pump current Iu = Vr/Rb with Vr = vdd/7 and Rb of R1's kind, so Iu R1 = vdd/700
* iu is a current: Iu flows out of this pin into the charge pump's nmos diode

.subckt pump_bias vdd vss pd_n nbias iu

* vr sits vdd/7 below vdd
Rtop vdd vr {100k*rspread}              ; 1/7 of the string
Rbot vr ven {600k*rspread}              ; 6/7 of the string, 1 uA at tt
Nen ven pd_n vss vss nmos_lvt nfin=8 l=20n    ; string off in power-down, 8 fins keep its drop under 1 mV

* sense resistor
Rb vdd x {100k*rspread}                 ; Iu = Vr/Rb = 1 uA at tt

* error amplifier, 5-transistor ota on the cgm mirror
Ntail t nbias vss vss nmos_lvt nfin=2 l=40n   ; 2 uA, twin of the cgm diode
N1 d1 vr t vss nmos_lvt nfin=4 l=40n          ; inputs near vdd - 0.1 V, 4 fins for low offset
N2 g x t vss nmos_lvt nfin=4 l=40n
Np1 d1 d1 vdd vdd pmos_lvt nfin=2 l=40n        ; mirror load, l=40n for gain
Np2 g d1 vdd vdd pmos_lvt nfin=2 l=40n
Cc g vdd {200f*cspread}                       ; dominant pole of the Iu loop

* pass device, drain is the iu pin
Npass iu g x vdd pmos_slvt nfin=8 l=40n       ; slvt and 8 fins keep its gate above the ota's tail node at ss
Npoff g pd_n vdd vdd pmos_lvt nfin=1 l=20n     ; pass device off in power-down

Cw_vr vr vss {cwire*cspread}
Cw_ven ven vss {cwire*cspread}
Cw_x x vss {cwire*cspread}
Cw_t t vss {cwire*cspread}
Cw_d1 d1 vss {cwire*cspread}
Cw_g g vss {cwire*cspread}
Cw_iu iu vss {cwire*cspread}
.ends pump_bias
