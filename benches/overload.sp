Overload: ten times full scale at gain code 0, then 160 fC pulses held every microsecond, against the same pulses without it
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice

* Test pulses at 1 to 10 us, each held 100 ns after it for 400 ns, then tracking again
.param t_over=0.3u over=1

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VLOW LOW 0 0
VHIGH HIGH 0 {vddd}
VTRK TRACKS 0 pwl(0 {vddd}
+ 1.1u {vddd} 1.101u 0 1.5u 0 1.501u {vddd}  2.1u {vddd} 2.101u 0 2.5u 0 2.501u {vddd}
+ 3.1u {vddd} 3.101u 0 3.5u 0 3.501u {vddd}  4.1u {vddd} 4.101u 0 4.5u 0 4.501u {vddd}
+ 5.1u {vddd} 5.101u 0 5.5u 0 5.501u {vddd}  6.1u {vddd} 6.101u 0 6.5u 0 6.501u {vddd}
+ 7.1u {vddd} 7.101u 0 7.5u 0 7.501u {vddd}  8.1u {vddd} 8.101u 0 8.5u 0 8.501u {vddd}
+ 9.1u {vddd} 9.101u 0 9.5u 0 9.501u {vddd} 10.1u {vddd} 10.101u 0 10.5u 0 10.501u {vddd})

CDET IN 0 20p
XOVER IN anode q={over*48p} t0={t_over}
XT1 IN anode q=160f t0=1u
XT2 IN anode q=160f t0=2u
XT3 IN anode q=160f t0=3u
XT4 IN anode q=160f t0=4u
XT5 IN anode q=160f t0=5u
XT6 IN anode q=160f t0=6u
XT7 IN anode q=160f t0=7u
XT8 IN anode q=160f t0=8u
XT9 IN anode q=160f t0=9u
XT10 IN anode q=160f t0=10u
XFE IN LOW LOW LOW LOW HIGH HIGH HIGH TRACKS DISC OUTQ VDDA VDDD rig_fe

.options method=gear reltol=1e-4
.control
save v(tracks) v(outq) v(xfe.xfe.fast) v(xfe.xfe.slow) v(disc) v(in) v(xfe.xfe.is) v(xfe.xfe.xss.ndc)
tran 0.5n 10.8u 0 1n
wrdata overload.txt v(tracks) v(outq) v(disc) v(in)
wrdata overload_nodes.txt v(xfe.xfe.is) v(xfe.xfe.xss.ndc) v(xfe.xfe.slow) v(xfe.xfe.fast)
meas tran in_min_v min v(in) from=0.2u to=1u
meas tran is_rest_v find v(xfe.xfe.is) at=0.25u
meas tran is_return_v find v(xfe.xfe.xss.ndc) at=0.25u
alterparam over=0
reset
tran 0.5n 10.8u 0 1n
wrdata overload_reference.txt v(tracks) v(outq) v(disc)
.endc
.end
