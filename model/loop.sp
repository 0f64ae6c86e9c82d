zaptile behavioural loop, lock at 4.5 GHz (K = 18) from a preset tap with a phase error

* run from the project root once the oscillator is compiled:
* openvaf model/zaptile_vco.va -o build/model/zaptile_vco.osdi && ngspice -b model/loop.sp

.param vdd=0.70 rspread=1.0 cspread=1.0 cwire=0.15f
.param fref=250e6 k=18 code=64 tap={0.58*vdd} terr=200p
.include model/zaptile_beh.sp
.include spice/loop_filter.sp

vdd vdd 0 {vdd}

* reference lags the first feedback edge by terr
vref ref 0 pulse(0 {vdd} {1.8n+terr-10p} 20p 20p {0.5/fref-20p} {1/fref})

* loop
xpfd vdd 0 ref fb up dn zaptile_beh_pfd
xcp vdd 0 up dn vctrl zaptile_beh_pump code={code}
xlf vctrl vc1 vtune 0 loop_filter
nvco vtune fb fout pherr vdd 0 vco
cfb fb 0 0.5f

* band 4 of the transistor chain as fitted at tt by the loop bench
.model vco zaptile_vco f0=4.422e9 v0=0.406 g=3.61 g2=-9.37 tau=5p k={k} fnom={k*fref} phi0=-0.45

* preset released at t = 0
.ic v(vc1)={tap} v(vctrl)={tap} v(vtune)={tap} v(pherr)=0

.options method=trap
.control
pre_osdi build/model/zaptile_vco.osdi
tran 80p 1.5u 0 80p
wrdata build/model/loop.txt v(ref) v(fb) v(vtune) v(fout) v(pherr)
rusage time
.endc
.end
