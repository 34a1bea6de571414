Power of both supplies awake at gain codes 0 and 15, then asleep with the clock running
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/channel.spice
.include $ROOT/build/logic/sequencer.spice

* A first transient stays asleep from the sleep operating point and reads the sleep current over two
* clock periods. The second wakes the channel twice. The gain code reaches the analog side only while
* READY is low, so code 15 is set during a short sleep between the two wakes.
* The sleep edge at t_rest falls between clock edges: on a rising one the solver stopped
.param t_wake=0.2u t_rest=2.42u t_code=2.5u t_wake2=2.6u awake=0

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VPD PDS 0 pwl(0 {vddd} {t_wake} {vddd} {t_wake+1n} {(1-awake)*vddd} {t_rest} {(1-awake)*vddd} {t_rest+1n} {vddd}
+ {t_wake2} {vddd} {t_wake2+1n} {(1-awake)*vddd})
XCLK CLKS clock
VG GS 0 pwl(0 0 {t_code} 0 {t_code+1n} {vddd})
VLOW LOW 0 0

CDET IN 0 20p
XRIG IN PDS CLKS LOW GS GS GS GS TRIG READY OUTQ VDDA VDDD rig

.control
save i(vdda) i(vddd) v(vdda) v(vddd)
tran 1n 0.45u 0 0.5n
let sleep_current = -(i(vdda) + i(vddd)) * 1e6
let sleep_vdda = -i(vdda) * 1e6
meas tran pd_ua avg sleep_current from=0.05u to=0.45u
meas tran pd_vdda_ua avg sleep_vdda from=0.05u to=0.45u

* Active power is a figure of the typical corner alone, so the runs at 85 C end after the sleep
let kelvin = $temp + 273.15
if kelvin > 299.65 and kelvin < 300.65
alterparam awake=1
reset
* A largest step of 0.4 ns: with 1 ns, and with 0.5 ns since the dummies on the switches of FILT_H,
* the second wake stopped at a clock edge with a timestep too small
tran 1n 5u 0 0.4n
let power = -(i(vdda) * v(vdda) + i(vddd) * v(vddd)) * 1e3
meas tran p_code0_mw avg power from=1.5u to=2.4u
meas tran p_code15_mw avg power from=3.8u to=4.9u
let active = p_code0_mw
if p_code15_mw > p_code0_mw
  let active = p_code15_mw
end
echo "active_mw = $&active"
end
.endc
.end
