Main curves of the channel at gain code 0: a wake, then 160 fC after READY and 1.6 pC later
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/channel.spice
.include $ROOT/build/logic/sequencer.spice

.param t_wake=0.2u t_small={t_wake+1.652u+0.1u} t_large={t_wake+3.2u}

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XPD PDS release t={t_wake}
XCLK CLKS clock
XH1 HOLDS H1 strobe t={t_small+hold_delay}
XH2 H1 0 strobe t={t_large+hold_delay}
VG GS 0 0

CDET IN 0 20p
XQ1 IN anode q=160f t0={t_small}
XQ2 IN anode q=1.6p t0={t_large}
XRIG IN PDS CLKS HOLDS GS GS GS GS TRIG READY OUTQ VDDA VDDD rig

.tran 0.2n {t_large+0.8u} 0 0.4n
.control
save v(xrig.pd) v(xrig.xch.bias_en_h) v(xrig.xch.filt_h) v(ready) v(trig) v(xrig.hold) v(in)
+ v(xrig.xch.xfe.if) v(xrig.xch.xfe.is) v(xrig.xch.xfe.fast) v(xrig.xch.xfe.slow) v(outq) v(xq1.mon) v(xq2.mon)
run
wrdata curves.txt v(xrig.pd) v(xrig.xch.bias_en_h) v(xrig.xch.filt_h) v(ready) v(trig) v(xrig.hold) v(in)
+ v(xrig.xch.xfe.if) v(xrig.xch.xfe.is) v(xrig.xch.xfe.fast) v(xrig.xch.xfe.slow) v(outq) v(xq1.mon) v(xq2.mon)
.endc
.end
