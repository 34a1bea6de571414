Overload: ten times full scale at gain code 0, then 160 fC pulses held every microsecond, against the same pulses without it
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice

* FILT_H is low at the operating point and rises at t_fil, as after a wake. With FILT_H high from
* the start the slow servo's operating point came out railed (IS at 0 V). The overload comes 3.3 us
* later, once IF has drifted to the level of the fixed fast source. Test pulses follow at 1 to 10 us
* after t_test, each held 100 ns after it for 400 ns, then tracking again.
.param t_fil=10n t_test=3u t_over={t_test+0.3u} over=1

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VLOW LOW 0 0
VHIGH HIGH 0 {vddd}
VFIL FILS 0 pwl(0 0 {t_fil} 0 {t_fil+1n} {vddd})
VTRK TRACKS 0 pwl(0 {vddd}
+ {t_test+1.1u} {vddd} {t_test+1.101u} 0 {t_test+1.5u} 0 {t_test+1.501u} {vddd}  {t_test+2.1u} {vddd} {t_test+2.101u} 0 {t_test+2.5u} 0 {t_test+2.501u} {vddd}
+ {t_test+3.1u} {vddd} {t_test+3.101u} 0 {t_test+3.5u} 0 {t_test+3.501u} {vddd}  {t_test+4.1u} {vddd} {t_test+4.101u} 0 {t_test+4.5u} 0 {t_test+4.501u} {vddd}
+ {t_test+5.1u} {vddd} {t_test+5.101u} 0 {t_test+5.5u} 0 {t_test+5.501u} {vddd}  {t_test+6.1u} {vddd} {t_test+6.101u} 0 {t_test+6.5u} 0 {t_test+6.501u} {vddd}
+ {t_test+7.1u} {vddd} {t_test+7.101u} 0 {t_test+7.5u} 0 {t_test+7.501u} {vddd}  {t_test+8.1u} {vddd} {t_test+8.101u} 0 {t_test+8.5u} 0 {t_test+8.501u} {vddd}
+ {t_test+9.1u} {vddd} {t_test+9.101u} 0 {t_test+9.5u} 0 {t_test+9.501u} {vddd}  {t_test+10.1u} {vddd} {t_test+10.101u} 0 {t_test+10.5u} 0 {t_test+10.501u} {vddd})

CDET IN 0 20p
XOVER IN anode q={over*48p} t0={t_over}
XT1 IN anode q=160f t0={t_test+1u}
XT2 IN anode q=160f t0={t_test+2u}
XT3 IN anode q=160f t0={t_test+3u}
XT4 IN anode q=160f t0={t_test+4u}
XT5 IN anode q=160f t0={t_test+5u}
XT6 IN anode q=160f t0={t_test+6u}
XT7 IN anode q=160f t0={t_test+7u}
XT8 IN anode q=160f t0={t_test+8u}
XT9 IN anode q=160f t0={t_test+9u}
XT10 IN anode q=160f t0={t_test+10u}
XFE IN LOW LOW LOW LOW HIGH HIGH FILS TRACKS DISC OUTQ VDDA VDDD rig_fe

.control
optran 1 1 1 10n 10u 0
save v(tracks) v(outq) v(xfe.xfe.fast) v(xfe.xfe.slow) v(disc) v(in) v(xfe.xfe.is) v(xfe.xfe.xss.ndc)
tran 0.5n 13.8u 0 1n
wrdata overload.txt v(tracks) v(outq) v(disc) v(in)
wrdata overload_nodes.txt v(xfe.xfe.is) v(xfe.xfe.xss.ndc) v(xfe.xfe.slow) v(xfe.xfe.fast)
meas tran in_min_v min v(in) from=3.2u to=4u
meas tran is_rest_v find v(xfe.xfe.is) at=3.25u
meas tran is_return_v find v(xfe.xfe.xss.ndc) at=3.25u
alterparam over=0
reset
tran 0.5n 13.8u 0 1n
wrdata overload_reference.txt v(tracks) v(outq) v(disc)
.endc
.end
