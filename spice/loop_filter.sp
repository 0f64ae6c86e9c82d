* loop_filter: series R1-C1 with shunt C2 and an R2-C3 pole; vc1 is brought out for the preset

.subckt loop_filter vctrl vc1 vtune vss
R1 vctrl vc1 {1k*rspread}      ; zero at fc/5 with C1
C1 vc1 vss {90p*cspread}       ; integrating capacitor, holds the loop's state
C2 vctrl vss {1.8p*cspread}    ; C1/C2 = 50
R2 vctrl vtune {400*rspread}   ; R2-C3 pole near 40 fc, low for its thermal noise at the gain of the cold corner
C3 vtune vss {1p*cspread}

Cw_vctrl vctrl vss {cwire*cspread}
Cw_vc1 vc1 vss {cwire*cspread}
Cw_vtune vtune vss {cwire*cspread}
.ends loop_filter
