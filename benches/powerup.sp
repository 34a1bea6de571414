Power-up of the whole channel with PD low, each supply first in turn
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/channel.spice
.include $ROOT/build/logic/sequencer.spice

* The first supply ramps from 0.2 us, the second from 4 us, each over 2 us
.param t_analog=0.2u t_logic=4u

VDDA VDDA 0 pwl(0 0 {t_analog} 0 {t_analog+2u} {vdd})
VDDD VDDD 0 pwl(0 0 {t_logic} 0 {t_logic+2u} {vddd})
VPD PDS 0 0
XCLK CLKS clock
VLOW LOW 0 0

CDET IN 0 20p
XRIG IN PDS CLKS LOW LOW LOW LOW LOW TRIG READY OUTQ VDDA VDDD rig

.control
* A largest step of 0.5 ns: with 2 ns the logic-first run stopped at the first gated clock edge
* with a timestep too small
save v(vdda) v(vddd) v(trig) v(ready) v(xrig.xch.arm_h) v(xrig.xch.track_h) v(xrig.xch.bias_ok) v(xrig.xch.filt_h) v(xrig.xch.g_h0) v(xrig.xch.g_h1) v(xrig.xch.g_h2) v(xrig.xch.g_h3)
tran 1n 10u 0 0.5n
wrdata powerup_analog_first.txt v(vdda) v(vddd) v(trig) v(ready) v(xrig.xch.arm_h) v(xrig.xch.track_h) v(xrig.xch.bias_ok) v(xrig.xch.filt_h) v(xrig.xch.g_h0) v(xrig.xch.g_h1) v(xrig.xch.g_h2) v(xrig.xch.g_h3)
alterparam t_analog = 4u
alterparam t_logic = 0.2u
reset
tran 1n 10u 0 0.5n
wrdata powerup_logic_first.txt v(vdda) v(vddd) v(trig) v(ready) v(xrig.xch.arm_h) v(xrig.xch.track_h) v(xrig.xch.bias_ok) v(xrig.xch.filt_h) v(xrig.xch.g_h0) v(xrig.xch.g_h1) v(xrig.xch.g_h2) v(xrig.xch.g_h3)
.endc
.end
