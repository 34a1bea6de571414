VDDA stepped by +10 mV and back by -10 mV while awake, each step across a held 160 fC pulse
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/channel.spice
.include $ROOT/build/logic/sequencer.spice

* Each 160 fC pulse follows a hold without charge by 0.6 us, for its pedestal, and is held for
* 1 us past a supply step. A step comes 1 us after its pulse, when FAST is nearly out of the
* pulse's undershoot. The second pulse arrives at the raised supply.
.param t_wake=0.3u step=10m edge=10n
.param t_first=3.2u t_up=4.2u t_second=6.0u t_down=7.0u

VDDA VDDA 0 pwl(0 {vdd} {t_up} {vdd} {t_up+edge} {vdd+step} {t_down} {vdd+step} {t_down+edge} {vdd})
VDDD VDDD 0 {vddd}
VPD PDS 0 pwl(0 {vddd} {t_wake} {vddd} {t_wake+1n} 0)
VCLK CLKS 0 pulse(0 {vddd} 50n 1n 1n 99n 200n)
VHOLD HOLDS 0 pwl(0 0
+ {t_first-0.6u} 0 {t_first-0.6u+1n} {vddd} {t_first-0.2u} {vddd} {t_first-0.2u+1n} 0
+ {t_first+hold_delay} 0 {t_first+hold_delay+1n} {vddd} {t_up+1u} {vddd} {t_up+1u+1n} 0
+ {t_second-0.6u} 0 {t_second-0.6u+1n} {vddd} {t_second-0.2u} {vddd} {t_second-0.2u+1n} 0
+ {t_second+hold_delay} 0 {t_second+hold_delay+1n} {vddd} {t_down+1u} {vddd} {t_down+1u+1n} 0)
VG GS 0 0

CDET IN 0 20p
XQA IN anode q=160f t0={t_first}
XQB IN anode q=160f t0={t_second}

XRIG IN PDS CLKS HOLDS GS GS GS GS TRIG READY OUTQ VDDA VDDD rig

.options method=gear reltol=1e-4
.control
save v(xrig.pd) v(trig) v(ready) v(outq) v(xrig.hold) v(xrig.xch.xfe.fast) v(xrig.vth) v(xrig.xch.disc_h) v(in) v(xrig.xch.xfe.xpre.vb2f) v(vdda) v(xqa.mon) v(xqb.mon)
tran 0.2n 8.05u 0 0.4n
wrdata supplystep.txt v(xrig.pd) v(trig) v(ready) v(outq) v(xrig.hold) v(xrig.xch.xfe.fast) v(xrig.vth) v(xrig.xch.disc_h) v(in) v(xrig.xch.xfe.xpre.vb2f) v(vdda) v(xqa.mon) v(xqb.mon)
.endc
.end
