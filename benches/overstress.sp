Terminal voltages of every high-voltage device through a wake and a full-scale pulse
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/channel.spice
.include $ROOT/build/logic/sequencer.spice

.param t_wake=0.3u t_full=2.4u

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XPD PDS release t={t_wake}
XCLK CLKS clock
XH1 HOLDS 0 strobe t={t_full+hold_delay}
VG GS 0 0

CDET IN 0 20p
XQ IN anode q=4.8p t0={t_full}
XRIG IN PDS CLKS HOLDS GS GS GS GS TRIG READY OUTQ VDDA VDDD rig

.control
save all
tran 2n 3.4u 0 1n
linearize
write overstress.raw
.endc
.end
