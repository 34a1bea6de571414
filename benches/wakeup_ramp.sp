Wake-up after a supply ramp from 0 V with PD high, against the awake slow path
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/channel.spice
.include $ROOT/build/logic/sequencer.spice

* Both supplies ramp from 0.05 to 0.55 us with PD high, and PD is released 0.75 us after they are
* up, 50 ns ahead of a rising clock edge as in the wake-up bench. READY comes about 1.65 us after
* the release; the first pulse follows it by 0.1 us and the settled one comes 5 us after the release.
.param t_up=0.05u t_ramp=0.5u t_wake=1.3u t_ready=1.65u
.param t_after={t_wake+t_ready+0.1u} t_settled={t_wake+5u}

* The channel and the awake slow path are simulated one after the other, each in its own
* transient, so that neither is carried through the other's run.
.param part=1

.if (part == 1)
* CHANNEL FROM 0 V
VDDA VDDA 0 pwl(0 0 {t_up} 0 {t_up+t_ramp} {vdd})
VDDD VDDD 0 pwl(0 0 {t_up} 0 {t_up+t_ramp} {vddd})
XPD PDS release t={t_wake}
XCLK CLKS clock delay=150n
VHOLD HOLDS 0 pwl(0 0
+ {t_after+hold_delay} 0 {t_after+hold_delay+1n} {vddd} {t_after+hold_delay+400n} {vddd} {t_after+hold_delay+401n} 0
+ {t_settled+hold_delay} 0 {t_settled+hold_delay+1n} {vddd} {t_settled+hold_delay+400n} {vddd} {t_settled+hold_delay+401n} 0)
VG GS 0 0

CDET IN 0 20p
XQA IN anode q=160f t0={t_after}
XQS IN anode q=160f t0={t_settled}
XRIG IN PDS CLKS HOLDS GS GS GS GS TRIG READY OUTQ VDDA VDDD rig

.else
* AWAKE SLOW PATH
* Bias, preamplifier, slow shaper and track-and-hold, from their operating point in the wake mode;
* FILT_H rises at 10 ns and the reference pulse comes 1 us later.
.param t_reference=1.01u
VDDAR VDDAR 0 {vdd}
VDDDR VDDDR 0 {vddd}
VTRKR TRACKR 0 pwl(0 {vddd} {t_reference+hold_delay} {vddd} {t_reference+hold_delay+1n} 0)
VFILR FILR 0 pwl(0 0 10n 0 11n {vddd})
CDETR INR 0 20p
XQR INR anode q=160f t0={t_reference}
VGR GSR 0 0
XSLOW INR GSR GSR GSR GSR TRACKR FILR OUTQR VDDAR VDDDR rig_slow
.endif

.control
optran 1 1 1 10n 10u 0
save v(vdda) v(xrig.pd) v(trig) v(ready) v(outq) v(xrig.hold) v(xqa.mon) v(xqs.mon) v(xrig.xch.xfe.is) v(xrig.xch.xfe.xss.ndc)
* A largest step of 0.45 ns: at 0.4 ns the run with slow transistors at 3.0 V and 85 C stopped
* with a timestep too small at a falling clock edge 1.15 us after the release
tran 0.2n 6.9u 0 0.45n
wrdata wakeup_ramp.txt v(vdda) v(xrig.pd) v(trig) v(ready) v(outq) v(xrig.hold) v(xqa.mon) v(xqs.mon) v(xrig.xch.xfe.is) v(xrig.xch.xfe.xss.ndc)

alterparam part=2
reset
save v(trackr) v(outqr) v(xqr.mon)
tran 0.2n 1.6u 0 1n
wrdata wakeup_ramp_reference.txt v(trackr) v(outqr) v(xqr.mon)
.endc
.end
