Terminal voltages of every high-voltage device through a wake and a full-scale pulse
.include $ROOT/benches/testbed.spice
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/channel.spice
.include $ROOT/build/logic/sequencer.spice

.param t_wake=0.3u t_full=2.4u

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VPD PDS 0 pwl(0 {vddd} {t_wake} {vddd} {t_wake+1n} 0)
VCLK CLKS 0 pulse(0 {vddd} 50n 1n 1n 99n 200n)
VHOLD HOLDS 0 pwl(0 0 {t_full+hold_delay} 0 {t_full+hold_delay+1n} {vddd} {t_full+hold_delay+400n} {vddd} {t_full+hold_delay+401n} 0)
VG GS 0 0

CDET IN 0 20p
XQ IN anode q=4.8p t0={t_full}
XRIG IN PDS CLKS HOLDS GS GS GS GS TRIG READY OUTQ VDDA VDDD rig

.options method=gear reltol=1e-4
.control
save all
tran 2n 3.4u 0 1n
linearize
write overstress.raw
.endc
.end
