Trigger at gain code 0 on one awake fast path: fast-path noise, then 50 fC and 15 fC at the fixed threshold
.include $ROOT/benches/testbed.spice

.param t_50=0.4u t_15=0.9u code15=0

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
* gain bits, all low for the rows; all high only for the RC cell's level at code 15
VGB GB 0 {code15*vddd}

* The AC source carries no current in the transient, so the noise and the pulses see one circuit
CDET IN 0 20p
IAC 0 IN dc 0 ac 1
XQ1 IN anode q=50f t0={t_50}
XQ2 IN anode q=15f t0={t_15}
XFE IN GB GB GB GB DISC VDDA VDDD rig_fast

.control
* Where Newton, gmin and source stepping fail, the transient that finds the operating point takes
* 10 ns steps, because the 100 ns default stops on the input loop with a timestep too small. It
* runs 30 us, so the fast cell's servo settles from zero through its 3.6 us gate filter.
optran 1 1 1 10n 30u 0
op
let baseline = v(xfe.fast)
let threshold = v(xfe.vth)
echo "baseline_v = $&baseline"
echo "threshold_v = $&threshold"
let if_ndc = 1000 * (v(xfe.if) - v(xfe.xsf.ndc))
echo "if_ndc_code0_mv = $&if_ndc"
let ndc = v(xfe.xsf.ndc)
echo "ndc_code0_v = $&ndc"
let vb2_settled = 1000 * (v(xfe.xpre.vb2f) - v(xfe.xpre.vb2))
echo "vb2f_vb2_mv = $&vb2_settled"
let pair_margin = 1000 * (v(xfe.xsf.d2) - v(xfe.xsf.tail) - @n.xfe.xsf.xm2.nsg13_hv_nmos[vdss])
echo "pair_margin_code0_mv = $&pair_margin"
noise v(xfe.fast) IAC dec 20 1k 1G
setplot noise1
wrdata trigger_noise.txt onoise_spectrum
setplot const
save v(disc) v(xfe.fast) v(xfe.vth) v(xq1.mon) v(xq2.mon) v(vddd)
tran 0.2n 1.3u 0 0.5n
wrdata trigger.txt v(disc) v(xfe.fast) v(xfe.vth) v(xq1.mon) v(xq2.mon) v(vddd)

* The fast RC cell and the amplifier's pair device at code 15
alterparam code15 = 1
reset
save v(xfe.if) v(xfe.xsf.ndc) v(xfe.xsf.d2) v(xfe.xsf.tail) @n.xfe.xsf.xm2.nsg13_hv_nmos[vdss]
op
let if_ndc = 1000 * (v(xfe.if) - v(xfe.xsf.ndc))
echo "if_ndc_code15_mv = $&if_ndc"
let ndc = v(xfe.xsf.ndc)
echo "ndc_code15_v = $&ndc"
let pair_margin = 1000 * (v(xfe.xsf.d2) - v(xfe.xsf.tail) - @n.xfe.xsf.xm2.nsg13_hv_nmos[vdss])
echo "pair_margin_code15_mv = $&pair_margin"
.endc
.end
