First pulse after READY: a 50 fC pulse at a set delay after READY, one wake a run
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/channel.spice
.include $ROOT/build/logic/sequencer.spice

* READY comes about 1.651 us after the release, as in the wake-up bench; the measurement reads the
* delay that the pulse really had
.param t_wake=0.2u t_ready=1.652u delay_ns=0
.param t_pulse={t_wake+t_ready+delay_ns*1n}

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XPD PDS release t={t_wake}
XCLK CLKS clock
VLOW LOW 0 0

CDET IN 0 20p
XQ IN anode q=50f t0={t_pulse}
XRIG IN PDS CLKS LOW LOW LOW LOW LOW TRIG READY OUTQ VDDA VDDD rig

.tran 0.2n {t_pulse+0.3u} 0 0.4n
.control
save v(xrig.pd) v(trig) v(ready) v(xq.mon) v(xrig.xch.xfe.fast)
run
wrdata readysweep.txt v(xrig.pd) v(trig) v(ready) v(xq.mon) v(xrig.xch.xfe.fast)
.endc
.end
