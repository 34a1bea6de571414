Held amplitude from 0 to 4.8 pC at gain code 0, a fresh transient of the slow path per charge
.include $ROOT/benches/testbed.spice

.param t_q=0.1u charge=0

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VLOW LOW 0 0
VTRK TRACKS 0 pwl(0 {vddd} {t_q+hold_delay} {vddd} {t_q+hold_delay+1n} 0)

* The servo leaves its wake mode at 10 ns, 90 ns before the charge, as after a wake
VFIL FILS 0 pwl(0 0 10n 0 11n {vddd})

CDET IN 0 20p
XQ IN anode q={charge} t0={t_q}
XSP IN LOW LOW LOW LOW TRACKS FILS OUTQ VDDA VDDD rig_slow

.control
* Where Newton, gmin and source stepping fail, the transient that finds the operating point takes
* 10 ns steps: the 100 ns default stops on the input loop with a timestep too small
optran 1 1 1 10n 10u 0
save v(outq) v(tracks) v(xq.mon)
compose charges values 0 0.3e-12 0.6e-12 1.2e-12 2.4e-12 3.6e-12 4.8e-12
let k = 0
while k < length(charges)
  let q = charges[k]
  alterparam charge = $&q
  reset
  tran 0.2n 0.6u 0 0.5n
  let charge_column = v(xq.mon) * 0 + q
  wrdata linearity_{$&k}.txt v(tracks) v(outq) v(xq.mon) charge_column
  let k = k + 1
end
.endc
.end
