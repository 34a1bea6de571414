Wake-up: a pulse right after READY against a settled one, and a separate wake with pulses in sleep and just before READY
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/channel.spice
.include $ROOT/build/logic/sequencer.spice

* Each release sits 50 ns ahead of a rising clock edge, so BIAS_OK never races the synchroniser.
* READY comes about 1.05 us after the release; the measured pulse follows it by 0.1 us, inside
* one clock period, and the measurement checks that it did.
.param t_wake=0.2u t_ready=1.65u
.param t_after={t_wake+t_ready+0.1u} t_settled={t_wake+5u}
.param t_wake_early=0.8u t_early={t_wake_early+t_ready-0.08u} t_hold_asleep={t_wake_early+0.6u}
.param measured=1 early=0

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XPD PDS release t={t_wake+early*(t_wake_early-t_wake)}
XCLK CLKS clock
* The two wakes have their own hold strobes, in series, and only one of them is ever active
VHOLD HOLDS HOLDE pwl(0 0
+ {t_after+hold_delay} 0 {t_after+hold_delay+1n} {measured*vddd} {t_after+hold_delay+400n} {measured*vddd} {t_after+hold_delay+401n} 0
+ {t_settled+hold_delay} 0 {t_settled+hold_delay+1n} {measured*vddd} {t_settled+hold_delay+400n} {measured*vddd} {t_settled+hold_delay+401n} 0)
VHOLDE HOLDE 0 pwl(0 0 {t_hold_asleep} 0 {t_hold_asleep+1n} {early*vddd} {t_hold_asleep+200n} {early*vddd} {t_hold_asleep+201n} 0)
VG GS 0 0

* MEASURED WAKE
CDET IN 0 20p
XQA IN anode q={measured*160f} t0={t_after}
XQS IN anode q={measured*160f} t0={t_settled}

* EARLY WAKE
* Ten full-scale pulses in sleep, then a pulse that ends just before READY
XS0 IN anode q={early*4.8p} t0=0.10u
XS1 IN anode q={early*4.8p} t0=0.15u
XS2 IN anode q={early*4.8p} t0=0.20u
XS3 IN anode q={early*4.8p} t0=0.25u
XS4 IN anode q={early*4.8p} t0=0.30u
XS5 IN anode q={early*4.8p} t0=0.35u
XS6 IN anode q={early*4.8p} t0=0.40u
XS7 IN anode q={early*4.8p} t0=0.45u
XS8 IN anode q={early*4.8p} t0=0.50u
XS9 IN anode q={early*4.8p} t0=0.55u
XQE IN anode q={early*160f} t0={t_early}

XRIG IN PDS CLKS HOLDS GS GS GS GS TRIG READY OUTQ VDDA VDDD rig

.control
save v(xrig.pd) v(trig) v(ready) v(outq) v(xrig.hold) v(xrig.xch.track_h) v(xqa.mon) v(xqs.mon) v(xqe.mon) v(in)
tran 0.2n 5.8u 0 0.4n
wrdata wakeup.txt v(xrig.pd) v(trig) v(ready) v(outq) v(xrig.hold) v(xrig.xch.track_h) v(xqa.mon) v(xqs.mon)

alterparam measured=0
alterparam early=1
reset
tran 0.2n 2.7u 0 0.4n
wrdata wakeup_early.txt v(xrig.pd) v(trig) v(ready) v(xrig.xch.track_h) v(xqe.mon)
meas tran in_min_sleep min v(in) from=0 to=0.8u
.endc
.end
