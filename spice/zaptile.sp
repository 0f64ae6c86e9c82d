* zaptile: the whole clock generator, every analog block as transistors
* the loop bench includes this file; its leaf blocks come from the cell netlist

.subckt zaptile vdd vss ref_clk clk_out fb pd_n pre_en sel2 sel1 sel0 wsel1 wsel0
+ band3 band2 band1 band0 pc6 pc5 pc4 pc3 pc2 pc1 pc0 p2 p1 p0 s1 s0 ld lo_n hi

* bias
xbias vdd vss pd_n nbias pbias cgm_bias
xiu vdd vss pd_n nbias iu pump_bias

* phase detector, pump, filter
xpfd vdd vss ref_clk fb up upb dn dnb pfd
xcp vdd vss up upb dn dnb pc6 pc5 pc4 pc3 pc2 pc1 pc0 iu vctrl pd_n chargepump
xlf vctrl vc1 vtune vss loop_filter
xpre vdd vss pre_en sel2 sel1 sel0 vctrl vc1 preset
xwin vdd vss ref_clk vc1 wsel1 wsel0 lo_n hi window

* oscillator
xreg vdd vss vtune vreg nbias pd_n regulator
xring vreg vss band3 band2 band1 band0 ph ring
xls vreg vdd vss ph ck level_shifter
xbuf vdd vss ck clk_out ck6 outbuf

* divider
xpsc vdd vss ck6 mc pre prescaler
xcnt vdd vss pre p2 p1 p0 s1 s0 ld mc fb counters
.ends zaptile
