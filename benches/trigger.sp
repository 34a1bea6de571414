Trigger at gain code 0: wake, 50 fC and 15 fC at the fixed threshold, fast-path noise
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/channel.spice
.include $ROOT/build/logic/sequencer.spice

.param t_wake=0.2u t_50=2.0u t_15=3.0u

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VPD PDS 0 pwl(0 {vddd} {t_wake} {vddd} {t_wake+1n} 0)
VCLK CLKS 0 pulse(0 {vddd} 50n 1n 1n 99n 200n)
VLOW LOW 0 0
VHIGH HIGH 0 {vddd}

CDET IN 0 20p
XQ1 IN anode q=50f t0={t_50}
XQ2 IN anode q=15f t0={t_15}
XRIG IN PDS CLKS LOW LOW LOW LOW LOW TRIG READY OUTQ VDDA VDDD rig

* NOISE COPY
* .noise needs the awake operating point, which the sequencer only reaches in a transient,
* so an awake copy of the front end gives the noise of the fast path.
CDETN INN 0 20p
IAC 0 INN dc 0 ac 1
XFE INN LOW LOW LOW LOW HIGH HIGH HIGH DISCN OUTQN VDDA VDDD rig_fe

.options method=gear reltol=1e-4
* With mismatch some operating points are found only with a 1 Gohm shunt at every node. This
* deck measures no supply current, and the shunt droops a held 1 V by 0.5 mV/us.
.options rshunt=1e9
.control
noise v(xfe.xfe.fast) IAC dec 20 1k 1G
setplot noise1
wrdata trigger_noise.txt onoise_spectrum
setplot const
save v(xrig.pd) v(trig) v(ready) v(xrig.xch.xfe.fast) v(xrig.vth) v(xq1.mon) v(xq2.mon)
tran 0.2n 3.5u 0 0.5n
wrdata trigger.txt v(xrig.pd) v(trig) v(ready) v(xrig.xch.xfe.fast) v(xrig.vth) v(xq1.mon) v(xq2.mon)
.endc
.end
