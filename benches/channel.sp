Whole channel at gain code 0: wake, then 160 fC and 1.6 pC, each after a hold without charge
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/channel.spice
.include $ROOT/build/logic/sequencer.spice

.param t_wake=0.3u t_pedestal1=2.8u t_small=3.4u t_pedestal2=4.1u t_large=4.8u

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VPD PDS 0 pwl(0 {vddd} {t_wake} {vddd} {t_wake+1n} 0)
VCLK CLKS 0 pulse(0 {vddd} 50n 1n 1n 99n 200n)
VHOLD HOLDS 0 pwl(0 0 {t_pedestal1} 0 {t_pedestal1+1n} {vddd} {t_pedestal1+400n} {vddd} {t_pedestal1+401n} 0
+ {t_small+hold_delay} 0 {t_small+hold_delay+1n} {vddd} {t_small+hold_delay+400n} {vddd}
+ {t_small+hold_delay+401n} 0 {t_pedestal2} 0 {t_pedestal2+1n} {vddd} {t_pedestal2+400n} {vddd} {t_pedestal2+401n} 0
+ {t_large+hold_delay} 0 {t_large+hold_delay+1n} {vddd} {t_large+hold_delay+400n} {vddd}
+ {t_large+hold_delay+401n} 0)
VG GS 0 0

CDET IN 0 20p
XQ1 IN anode q=160f t0={t_small}
XQ2 IN anode q=1.6p t0={t_large}

XRIG IN PDS CLKS HOLDS GS GS GS GS TRIG READY OUTQ VDDA VDDD rig

.options method=gear reltol=1e-4
.control
save v(xrig.pd) v(trig) v(ready) v(outq) v(xrig.hold) v(xq1.mon) v(xq2.mon)
tran 0.2n 5.6u 0 0.4n
wrdata channel.txt v(xrig.pd) v(trig) v(ready) v(outq) v(xrig.hold) v(xq1.mon) v(xq2.mon)
.endc
.end
