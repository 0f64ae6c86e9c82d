* behavioural blocks of the zaptile loop around the logic (digital nodes end in _d)

* iu and treset come from the deck: the fit of the bench that runs it, or a stated table
.param tclk=15p tedge=10p tbridge=1p

.model bh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={tbridge} fall_delay={tbridge})
.model bh_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={tedge} t_fall={tedge})
.model bh_pump_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2p t_fall=2p)
.model bh_one d_pullup(load=0)
.model bh_dff d_dff(clk_delay={tclk} set_delay={tclk} reset_delay={tclk} rise_delay=1p fall_delay=1p ic=0)
.model bh_dff_set d_dff(clk_delay={tclk} set_delay={tclk} reset_delay={tclk} rise_delay=1p fall_delay=1p ic=1)
* a reset pulse lasts the gate's rise delay and the flops' reset delay
.model bh_and d_and(rise_delay={treset-tclk} fall_delay={tclk})
.model bh_or d_or(rise_delay=1p fall_delay=1p)
.model bh_gate d_and(rise_delay=1p fall_delay=1p)
.model bh_not d_inverter(rise_delay=1p fall_delay=1p)
.model bh_sw sw(vt={vdd/2} vh=0 ron=10 roff=1e12)

* pfd: two flip-flops with a reset and gate
* the bridges carry only the net of up and dn, and nothing while the pump code is 0, because every
* edge of a bridge costs the run a breakpoint; the charge per cycle is the same as with both pulses
.subckt zaptile_bpfd ref_d fb_d pc6_d pc5_d pc4_d pc3_d pc2_d pc1_d pc0_d up dn
aone one bh_one
aup one ref_d null rst qup null bh_dff
adn one fb_d null rst qdn null bh_dff
arst [qup qdn] rst bh_and
aon [pc6_d pc5_d pc4_d pc3_d pc2_d pc1_d pc0_d] on bh_or
aup_net [qup ~qdn on] upg bh_gate
adn_net [qdn ~qup on] dng bh_gate
aout [upg dng] [up dn] bh_pump_dac
.ends zaptile_bpfd

* pump: code from the pc bits times Iu; it stops at the rails
.subckt zaptile_bpump up dn pc6 pc5 pc4 pc3 pc2 pc1 pc0 vctrl vss
bcode code vss v=(64*v(pc6)+32*v(pc5)+16*v(pc4)+8*v(pc3)+4*v(pc2)+2*v(pc1)+v(pc0))/vdd
bpump vss vctrl i={iu}*v(code)*(v(up)*(v(vctrl) < vdd-0.02 ? 1 : 0) - v(dn)*(v(vctrl) > 0.02 ? 1 : 0))/vdd
.ends zaptile_bpump

* preset: the tap drives vc1 and R1 is bypassed while pre_en is high
.subckt zaptile_bpreset pre_en sel2 sel1 sel0 vctrl vc1 vss
btap tap vss v=vdd*(0.42+0.08*min(4, (4*v(sel2)+2*v(sel1)+v(sel0))/vdd))
spre tap vc1 pre_en vss bh_sw
sbypass vctrl vc1 pre_en vss bh_sw
.ends zaptile_bpreset

* window: vc1 against the thresholds of segment wsel, sampled on ref rising
* the thresholds move by hyst away from the last sampled state, because a preset tap sits exactly
* on a segment's threshold and a bare comparator there toggles on rounding noise at every step
.subckt zaptile_bwindow ref_d vc1 wsel1 wsel0 lo_n_d hi_d vss
.param hyst=2m
bseg seg vss v=(2*v(wsel1)+v(wsel0))/vdd
blow low vss v=vdd*(v(seg) < 0.5 ? 0.44 : 0.42+0.08*v(seg))
bhigh high vss v=vdd*(v(seg) > 2.5 ? 0.72 : 0.50+0.08*v(seg))
aback [lo_n_d hi_d] [lo_n hi] bh_dac
bclo clo vss v=v(vc1) > v(low)+hyst*(1-2*v(lo_n)/vdd) ? vdd : 0
bchi chi vss v=v(vc1) > v(high)+hyst*(1-2*v(hi)/vdd) ? vdd : 0
asense [clo chi] [clo_d chi_d] bh_adc
alo clo_d ref_d null null lo_n_d null bh_dff
ahi chi_d ref_d null null hi_d null bh_dff
.ends zaptile_bwindow

* counters: P and S taken when ld rises, K = 12 until the first ld
* the counters load a new ratio only at a reload, from shadow latches that take it late in a count
* once ld has passed two flops on pre; here the shadow takes it at fb falling (mid-count) and the
* count at fb rising, so the new ratio starts with a whole count
.subckt zaptile_bratio ld_d fb_d p2_d p1_d p0_d s1_d s0_d kdiv vss
ap2 p2_d ld_d null null q2 null bh_dff
ap1 p1_d ld_d null null q1 null bh_dff_set
ap0 p0_d ld_d null null q0 null bh_dff_set
as1 s1_d ld_d null null r1 null bh_dff
as0 s0_d ld_d null null r0 null bh_dff

* shadow on fb falling, count on fb rising
afall fb_d fb_n bh_not
ah2 q2 fb_n null null h2 null bh_dff
ah1 q1 fb_n null null h1 null bh_dff_set
ah0 q0 fb_n null null h0 null bh_dff_set
ag1 r1 fb_n null null g1 null bh_dff
ag0 r0 fb_n null null g0 null bh_dff
ac2 h2 fb_d null null c2 null bh_dff
ac1 h1 fb_d null null c1 null bh_dff_set
ac0 h0 fb_d null null c0 null bh_dff_set
ad1 g1 fb_d null null d1 null bh_dff
ad0 g0 fb_d null null d0 null bh_dff

aout [c2 c1 c0 d1 d0] [p2 p1 p0 s1 s0] bh_dac
bk kdiv vss v=(16*v(p2)+8*v(p1)+4*v(p0)+2*v(s1)+v(s0))/vdd
.ends zaptile_bratio
