Power of both supplies awake at gain codes 0 and 15, then asleep with the clock running
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/channel.spice
.include $ROOT/build/logic/sequencer.spice

* The gain code reaches the analog side only while READY is low, so code 15 is set during a short
* sleep between two wakes.
* The sleep edge at t_rest falls between clock edges: on a rising one the solver stopped
.param t_wake=0.2u t_rest=2.42u t_code=2.5u t_wake2=2.6u t_sleep=5.0u

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VPD PDS 0 pwl(0 {vddd} {t_wake} {vddd} {t_wake+1n} 0 {t_rest} 0 {t_rest+1n} {vddd} {t_wake2} {vddd} {t_wake2+1n} 0
+ {t_sleep} 0 {t_sleep+1n} {vddd})
VCLK CLKS 0 pulse(0 {vddd} 50n 1n 1n 99n 200n)
VG GS 0 pwl(0 0 {t_code} 0 {t_code+1n} {vddd})
VLOW LOW 0 0

CDET IN 0 20p
XRIG IN PDS CLKS LOW GS GS GS GS TRIG READY OUTQ VDDA VDDD rig

.options method=gear reltol=1e-4
.control
save i(vdda) i(vddd) v(vdda) v(vddd)
* A largest step of 0.5 ns: with 1 ns the second wake stopped at a clock edge with a timestep too small
tran 1n 15u 0 0.5n
* Active windows end before the next change. The sleep window starts 8 us into sleep, once the
* clamp has brought IN up to VDDA and every line has discharged.
let power = -(i(vdda) * v(vdda) + i(vddd) * v(vddd)) * 1e3
let sleep_current = -(i(vdda) + i(vddd)) * 1e6
meas tran p_code0_mw avg power from=1.5u to=2.4u
meas tran p_code15_mw avg power from=3.8u to=4.9u
let sleep_vdda = -i(vdda) * 1e6
meas tran pd_vdda_ua avg sleep_vdda from=13u to=15u
meas tran pd_ua avg sleep_current from=13u to=15u
let active = p_code0_mw
if p_code15_mw > p_code0_mw
  let active = p_code15_mw
end
echo "active_mw = $&active"
.endc
.end
