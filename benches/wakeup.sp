Wake-up: ten full-scale pulses in sleep, release, a hold and a pulse before READY, a pulse after READY, a settled pulse
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/channel.spice
.include $ROOT/build/logic/sequencer.spice

* The filter capacitors start from the sleep operating point, which is their fully leaked state
* READY comes 1.05 us after the release. The early pulse still drives disc at READY, and the
* release sits midway between clock edges, so BIAS_OK never races the synchroniser.
.param t_wake=1.4u t_hold_asleep={t_wake+0.6u} t_early={t_wake+0.97u} t_after={t_wake+1.6u} t_settled={t_wake+5u}

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VPD PDS 0 pwl(0 {vddd} {t_wake} {vddd} {t_wake+1n} 0)
VCLK CLKS 0 pulse(0 {vddd} 50n 1n 1n 99n 200n)
VHOLD HOLDS 0 pwl(0 0
+ {t_hold_asleep} 0 {t_hold_asleep+1n} {vddd} {t_hold_asleep+200n} {vddd} {t_hold_asleep+201n} 0
+ {t_after+hold_delay} 0 {t_after+hold_delay+1n} {vddd} {t_after+hold_delay+400n} {vddd} {t_after+hold_delay+401n} 0
+ {t_settled+hold_delay} 0 {t_settled+hold_delay+1n} {vddd} {t_settled+hold_delay+400n} {vddd} {t_settled+hold_delay+401n} 0)
VG GS 0 0

CDET IN 0 20p
XS0 IN anode q=4.8p t0=0.2u
XS1 IN anode q=4.8p t0=0.3u
XS2 IN anode q=4.8p t0=0.4u
XS3 IN anode q=4.8p t0=0.5u
XS4 IN anode q=4.8p t0=0.6u
XS5 IN anode q=4.8p t0=0.7u
XS6 IN anode q=4.8p t0=0.8u
XS7 IN anode q=4.8p t0=0.9u
XS8 IN anode q=4.8p t0=1.0u
XS9 IN anode q=4.8p t0=1.1u
XQE IN anode q=160f t0={t_early}
XQA IN anode q=160f t0={t_after}
XQS IN anode q=160f t0={t_settled}

XRIG IN PDS CLKS HOLDS GS GS GS GS TRIG READY OUTQ VDDA VDDD rig

.options method=gear reltol=1e-4
.control
save v(xrig.pd) v(trig) v(ready) v(outq) v(xrig.hold) v(xrig.xch.track_h) v(xqe.mon) v(xqa.mon) v(xqs.mon) v(in)
tran 0.2n 7.1u 0 0.5n
wrdata wakeup.txt v(xrig.pd) v(trig) v(ready) v(outq) v(xrig.hold) v(xrig.xch.track_h) v(xqe.mon) v(xqa.mon) v(xqs.mon)
meas tran in_min_sleep min v(in) from=0 to=1.4u
.endc
.end
