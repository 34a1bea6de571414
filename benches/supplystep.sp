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
XPD PDS release t={t_wake}
XCLK CLKS clock
XH1 HOLDS H1 strobe t={t_first-0.6u}
XH2 H1 H2 strobe t={t_first+hold_delay} width={t_up+1u-t_first-hold_delay}
XH3 H2 H3 strobe t={t_second-0.6u}
XH4 H3 0 strobe t={t_second+hold_delay} width={t_down+1u-t_second-hold_delay}
VG GS 0 0

CDET IN 0 20p
XQA IN anode q=160f t0={t_first}
XQB IN anode q=160f t0={t_second}

XRIG IN PDS CLKS HOLDS GS GS GS GS TRIG READY OUTQ VDDA VDDD rig

.control
save v(xrig.pd) v(trig) v(ready) v(outq) v(xrig.hold) v(xrig.xch.xfe.fast) v(xrig.vth) v(xrig.xch.disc_h) v(in) v(xrig.xch.xfe.xpre.vb2f) v(vdda) v(xqa.mon) v(xqb.mon)
tran 0.2n 8.05u 0 0.4n
wrdata supplystep.txt v(xrig.pd) v(trig) v(ready) v(outq) v(xrig.hold) v(xrig.xch.xfe.fast) v(xrig.vth) v(xrig.xch.disc_h) v(in) v(xrig.xch.xfe.xpre.vb2f) v(vdda) v(xqa.mon) v(xqb.mon)
.endc
.end
