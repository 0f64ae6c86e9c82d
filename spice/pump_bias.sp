* pump_bias: 4 Iu = Vr/Rb with Vr = 2 vdd/7 and Rb of R1's kind, so that Iu = vdd/(700 kOhm x rspread)
* and Iu R1 = vdd x R1/700 kOhm, a resistor ratio
* iu is a current: 4 Iu flow out of this pin into the charge pump's diode of four unit sinks

.subckt pump_bias vdd vss pd_n nbias iu

* vr sits 2 vdd/7 below vdd, well above the amplifier's offset
Rtop vdd vr {200k*rspread}              ; 2/7 of the string
Rbot vr ven {500k*rspread}              ; 5/7 of the string, 1 uA at tt
Nen ven pd_n vss vss nmos_lvt nfin=8 l=20n    ; string off in power-down, 8 fins keep its drop under 1 mV

* sense resistor
Rb vdd x {50k*rspread}                  ; 4 Iu = Vr/Rb = 4 uA at tt

* error amplifier, 5-transistor ota on the cgm mirror
Ntail t nbias vss vss nmos_lvt nfin=8 l=40n   ; 8 uA, four cgm diodes: slews the pass gate in 5 ns at power-up
N1 d1 vr t vss nmos_lvt nfin=8 l=200n         ; 0.11 um2 a side: offset about 5 mV against 0.2 V
N2 g x t vss nmos_lvt nfin=8 l=200n
Np1 d1 d1 vdd vdd pmos_lvt nfin=8 l=200n       ; mirror load, long for offset and gain; its drop matches the pass gate
Np2 g d1 vdd vdd pmos_lvt nfin=8 l=200n
Cc g vdd {100f*cspread}                       ; dominant pole of the Iu loop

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
