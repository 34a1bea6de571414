Input impedance at 10 MHz, without the detector, at gain code 0
.include $ROOT/benches/testbed.spice

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VLOW LOW 0 0

IAC 0 IN dc 0 ac 1
XFE IN LOW LOW LOW LOW DISC VDDA VDDD rig_fast

.control
* Where Newton, gmin and source stepping fail, the transient that finds the operating point takes
* 10 ns steps, because the 100 ns default stops on the input loop with a timestep too small. It
* runs 30 us, so the fast cell's servo settles from zero through its 3.6 us gate filter.
optran 1 1 1 10n 30u 0
ac dec 20 1meg 100meg
meas ac zin_ohm find vm(in) at=10meg
.endc
.end
