* behavioural blocks of the zaptile loop model

* pfd: two flip-flops with a reset and gate, every delay given
.subckt zaptile_beh_pfd vdd vss ref fb up dn
.param tclk=15p treset=60p tedge=10p
aref [ref fb] [dref dfb] zaptile_beh_adc
ahigh one zaptile_beh_one
aup one dref null rst qup null zaptile_beh_dff
adn one dfb null rst qdn null zaptile_beh_dff
arst [qup qdn] rst zaptile_beh_and
aout [qup qdn] [up dn] zaptile_beh_dac
.model zaptile_beh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model zaptile_beh_one d_pullup(load=0)
.model zaptile_beh_dff d_dff(clk_delay={tclk} set_delay={tclk} reset_delay={tclk}
+ rise_delay=1f fall_delay=1f ic=0)
.model zaptile_beh_and d_and(rise_delay={treset} fall_delay={tclk})
.model zaptile_beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge})
.ends zaptile_beh_pfd

* pump: code times the unit current; Iu R1 = vdd/700 as the pump bias sets it
.subckt zaptile_beh_pump vdd vss up dn vctrl
.param code=40 iu={vdd/(700k*rspread)}
bpump vss vctrl i={code*iu*(v(up, vss) - v(dn, vss))/vdd}
.ends zaptile_beh_pump
