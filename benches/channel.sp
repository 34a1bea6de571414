Whole channel at gain code 0: wake, then 160 fC and 1.6 pC, each after a hold without charge
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/channel.spice
.include $ROOT/build/logic/sequencer.spice

* The release sits 50 ns ahead of a rising clock edge, as in the wake-up benches
.param t_wake=0.2u t_pedestal1=2.8u t_small=3.4u t_pedestal2=4.1u t_large=4.8u

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XPD PDS release t={t_wake}
XCLK CLKS clock
XH1 HOLDS H1 strobe t={t_pedestal1}
XH2 H1 H2 strobe t={t_small+hold_delay}
XH3 H2 H3 strobe t={t_pedestal2}
XH4 H3 0 strobe t={t_large+hold_delay}
VG GS 0 0

CDET IN 0 20p
XQ1 IN anode q=160f t0={t_small}
XQ2 IN anode q=1.6p t0={t_large}

XRIG IN PDS CLKS HOLDS GS GS GS GS TRIG READY OUTQ VDDA VDDD rig

.control
save v(xrig.pd) v(trig) v(ready) v(outq) v(xrig.hold) v(xq1.mon) v(xq2.mon)
tran 0.2n 5.6u 0 0.4n
wrdata channel.txt v(xrig.pd) v(trig) v(ready) v(outq) v(xrig.hold) v(xq1.mon) v(xq2.mon)
.endc
.end
