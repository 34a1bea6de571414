Held charge gain over the 16 gain codes, 0.8 pC each, a fresh transient of the awake slow path per code
.include $ROOT/benches/testbed.spice

.param t_q=0.1u b0=0 b1=0 b2=0 b3=0

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VB0 GS0 0 {b0*vddd}
VB1 GS1 0 {b1*vddd}
VB2 GS2 0 {b2*vddd}
VB3 GS3 0 {b3*vddd}
VTRK TRACKS 0 pwl(0 {vddd} {t_q+hold_delay} {vddd} {t_q+hold_delay+1n} 0)

* The servo leaves its wake mode at 10 ns, 90 ns before the charge, as after a wake
VFIL FILS 0 pwl(0 0 10n 0 11n {vddd})

CDET IN 0 20p
XQ IN anode q=0.8p t0={t_q}
XSP IN GS0 GS1 GS2 GS3 TRACKS FILS OUTQ VDDA VDDD rig_slow

* Fewer direct iterations before gmin stepping: the same operating points in about a third less time
.options method=gear reltol=1e-4 itl1=200
.control
* Where Newton, gmin and source stepping fail, the transient that finds the operating point takes
* 10 ns steps: the 100 ns default stops on the input loop with a timestep too small
optran 1 1 1 10n 10u 0
save v(outq) v(tracks) v(xq.mon) v(xsp.is) v(xsp.xss.ndc)
let code = 0
while code < 16
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  tran 0.2n 0.6u 0 1n
  wrdata gaincode_{$&code}.txt v(tracks) v(outq) v(xq.mon)

  * The slow RC cell against its return in the operating point, at the two end codes
  if code = 0 or code = 15
    let is_ndc = 1000 * (v(xsp.is)[0] - v(xsp.xss.ndc)[0])
    echo "is_ndc_code{$&code}_mv = $&is_ndc"
  end
  let code = code + 1
end
.endc
.end
