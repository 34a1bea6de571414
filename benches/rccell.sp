RC cells: IF and IS against their DC returns once awake, at gain codes 0 and 15
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VLOW LOW 0 0
VHIGH HIGH 0 {vddd}

* WAKE
* Bias on at 0.1 us, filters and servo wake mode released 0.85 us later, as the sequencer does.
* The levels are read 40 us on, since the operating point of the whole front end is found only
* through its shunt and would leave the servo integrators where the solver stopped.
VEN ENS 0 pwl(0 0 0.1u 0 0.101u {vddd})
VFILT FILTS 0 pwl(0 0 0.95u 0 0.951u {vddd})

CDET0 IN0 0 20p
CDET15 IN15 0 20p
XC0 IN0 LOW LOW LOW LOW ENS FILTS FILTS DISC0 OUTQ0 VDDA VDDD rig_fe
XC15 IN15 HIGH HIGH HIGH HIGH ENS FILTS FILTS DISC15 OUTQ15 VDDA VDDD rig_fe

.options method=gear reltol=1e-4
.control
save v(xc0.xfe.if) v(xc0.xfe.is) v(xc0.xfe.xsf.ndc) v(xc0.xfe.xss.ndc) v(xc15.xfe.if) v(xc15.xfe.is) v(xc15.xfe.xsf.ndc) v(xc15.xfe.xss.ndc)
tran 2n 40u 0 20n
let if_ndc = 1000*(v(xc0.xfe.if) - v(xc0.xfe.xsf.ndc))
let is_ndc = 1000*(v(xc0.xfe.is) - v(xc0.xfe.xss.ndc))
let if_ndc15 = 1000*(v(xc15.xfe.if) - v(xc15.xfe.xsf.ndc))
let is_ndc15 = 1000*(v(xc15.xfe.is) - v(xc15.xfe.xss.ndc))
meas tran if_ndc_mv avg if_ndc from=38u to=40u
meas tran is_ndc_mv avg is_ndc from=38u to=40u
meas tran if_ndc_code15_mv avg if_ndc15 from=38u to=40u
meas tran is_ndc_code15_mv avg is_ndc15 from=38u to=40u
meas tran if_ndc_10us_mv find if_ndc at=10u
meas tran is_ndc_10us_mv find is_ndc at=10u
meas tran if_v avg v(xc0.xfe.if) from=38u to=40u
meas tran is_v avg v(xc0.xfe.is) from=38u to=40u
.endc
.end
