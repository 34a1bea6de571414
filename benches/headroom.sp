Node levels at rest and at the full-scale peak, at gain codes 0 and 15
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice

* FILT_H is low at the operating point and rises at t_fil, as after a wake. With FILT_H high from
* the start the slow servo's operating point at slow_cold and code 15 came out railed (IS at 0 V).
* The charge comes 3 us later, once IF has drifted to the level of the fixed fast source.
.param t_fil=10n t_q=3u code_bits=0 charge=4.8p

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VBITS GS 0 {code_bits*vddd}
VHIGH HIGH 0 {vddd}
VFIL FILS 0 pwl(0 0 {t_fil} 0 {t_fil+1n} {vddd})
VTRK TRACKS 0 pwl(0 {vddd} {t_q+hold_delay} {vddd} {t_q+hold_delay+1n} 0)

CDET IN 0 20p
XQ IN anode q={charge} t0={t_q}
XFE IN GS GS GS GS HIGH HIGH FILS TRACKS DISC OUTQ VDDA VDDD rig_fe

.control
optran 1 1 1 10n 10u 0
save v(in) v(xfe.xfe.xpre.x) v(xfe.xfe.xpre.y) v(xfe.xfe.xpre.d1) v(xfe.xfe.if) v(xfe.xfe.is) v(xfe.xfe.slow) v(outq) v(xfe.xfe.xpre.cu) v(xfe.xfe.xsf.ndc) v(xfe.xfe.xss.ndc)
foreach code 0 15
  if $code = 15
    alterparam code_bits = 1
    alterparam charge = 1.67p
  end
  reset
  tran 0.2n 3.5u 0 0.5n
  wrdata headroom_{$code}.txt v(xfe.xfe.if) v(xfe.xfe.is) v(xfe.xfe.xsf.ndc) v(xfe.xfe.xss.ndc) v(outq)

  * Rest levels 50 ns before the charge, peaks over the 0.5 us after it
  meas tran code{$code}_x_rest_v find v(xfe.xfe.xpre.x) at=2.95u
  meas tran code{$code}_x_min_v min v(xfe.xfe.xpre.x) from=2.95u to=3.5u
  meas tran code{$code}_y_rest_v find v(xfe.xfe.xpre.y) at=2.95u
  meas tran code{$code}_y_min_v min v(xfe.xfe.xpre.y) from=2.95u to=3.5u
  meas tran code{$code}_copy_drain_min_v min v(xfe.xfe.xpre.cu) from=2.95u to=3.5u
  meas tran code{$code}_d1_max_v max v(xfe.xfe.xpre.d1) from=2.95u to=3.5u
  meas tran code{$code}_if_early_v find v(xfe.xfe.if) at=2.45u
  meas tran code{$code}_if_rest_v find v(xfe.xfe.if) at=2.95u
  meas tran code{$code}_if_return_v find v(xfe.xfe.xsf.ndc) at=2.95u
  meas tran code{$code}_is_rest_v find v(xfe.xfe.is) at=2.95u
  meas tran code{$code}_is_return_v find v(xfe.xfe.xss.ndc) at=2.95u
  meas tran code{$code}_is_min_v min v(xfe.xfe.is) from=2.95u to=3.5u
  meas tran code{$code}_slow_max_v max v(xfe.xfe.slow) from=2.95u to=3.5u
  meas tran code{$code}_outq_max_v max v(outq) from=2.95u to=3.5u
end
.endc
.end
