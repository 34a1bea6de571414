Trigger at gain code 0 on one awake front end: fast-path noise, then 50 fC and 15 fC at the fixed threshold
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice

.param t_50=0.4u t_15=0.9u

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VLOW LOW 0 0
VHIGH HIGH 0 {vddd}

* The AC source carries no current in the transient, so the noise and the pulses see one circuit
CDET IN 0 20p
IAC 0 IN dc 0 ac 1
XQ1 IN anode q=50f t0={t_50}
XQ2 IN anode q=15f t0={t_15}
XFE IN LOW LOW LOW LOW HIGH HIGH HIGH DISC OUTQ VDDA VDDD rig_fe

.options method=gear reltol=1e-4
.control
op
let baseline = v(xfe.xfe.fast)
let threshold = v(xfe.vth)
echo "baseline_v = $&baseline"
echo "threshold_v = $&threshold"
noise v(xfe.xfe.fast) IAC dec 20 1k 1G
setplot noise1
wrdata trigger_noise.txt onoise_spectrum
setplot const
save v(disc) v(xfe.xfe.fast) v(xfe.vth) v(xq1.mon) v(xq2.mon) v(vddd)
tran 0.2n 1.3u 0 0.5n
wrdata trigger.txt v(disc) v(xfe.xfe.fast) v(xfe.vth) v(xq1.mon) v(xq2.mon) v(vddd)
.endc
.end
