Gain code changed from 0 to 15 while awake and holding, then a sleep and a second wake
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/channel.spice
.include $ROOT/build/logic/sequencer.spice

* Each 160 fC pulse follows a hold without charge by 0.6 us, for its pedestal. The code changes
* midway through the long hold of the first pulse, and the third pulse sits as far after the
* second release as the first one after the first release, so both meet the same baseline drift.
* The run ends 0.9 us after the third pulse.
.param t_wake=0.3u t_change=4.6u t_sleep=7.0u t_wake2=7.6u
.param t_first=4.0u t_second=6.2u t_third={t_wake2+t_first-t_wake}

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VPD PDS 0 pwl(0 {vddd} {t_wake} {vddd} {t_wake+1n} 0 {t_sleep} 0 {t_sleep+1n} {vddd}
+ {t_wake2} {vddd} {t_wake2+1n} 0)
XCLK CLKS clock
XH1 HOLDS H1 strobe t={t_first-0.6u}
XH2 H1 H2 strobe t={t_first+hold_delay} width=1.2u
XH3 H2 H3 strobe t={t_second-0.6u}
XH4 H3 H4 strobe t={t_second+hold_delay}
XH5 H4 H5 strobe t={t_third-0.6u}
XH6 H5 0 strobe t={t_third+hold_delay}
VG GS 0 pwl(0 0 {t_change} 0 {t_change+1n} {vddd})

CDET IN 0 20p
XQA IN anode q=160f t0={t_first}
XQB IN anode q=160f t0={t_second}
XQC IN anode q=160f t0={t_third}

XRIG IN PDS CLKS HOLDS GS GS GS GS TRIG READY OUTQ VDDA VDDD rig

.control
save v(xrig.pd) v(trig) v(ready) v(outq) v(xrig.hold) v(xrig.g3) v(xrig.xch.g_h3) v(xrig.xch.xfe.fast) v(xqa.mon) v(xqb.mon) v(xqc.mon)
tran 0.2n 12.2u 0 0.4n
wrdata codechange.txt v(xrig.pd) v(trig) v(ready) v(outq) v(xrig.hold) v(xrig.g3) v(xrig.xch.g_h3) v(xrig.xch.xfe.fast) v(xqa.mon) v(xqb.mon) v(xqc.mon)
.endc
.end
