Held amplitude from 0 to 4.8 pC at gain code 0, a fresh transient of the front end per charge
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice

.param t_q=0.1u charge=0

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VLOW LOW 0 0
VHIGH HIGH 0 {vddd}
VTRK TRACKS 0 pwl(0 {vddd} {t_q+hold_delay} {vddd} {t_q+hold_delay+1n} 0)

CDET IN 0 20p
XQ IN anode q={charge} t0={t_q}
XFE IN LOW LOW LOW LOW HIGH HIGH TRACKS DISC OUTQ VDDA VDDD rig_fe

.options method=gear reltol=1e-4
.control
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
