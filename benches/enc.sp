Fast-path noise at gain code 0 from .noise with the bias block, and the gain from a 50 fC pulse
.include $ROOT/benches/testbed.spice

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VLOW LOW 0 0
.param cdet=20p

CDET IN 0 {cdet}
IAC 0 IN dc 0 ac 1
XQ IN anode q=50f t0=1u
XFE IN LOW LOW LOW LOW DISC VDDA VDDD rig_fast

.control
* Where Newton, gmin and source stepping fail, the transient that finds the operating point takes
* 10 ns steps, because the 100 ns default stops on the input loop with a timestep too small. It
* runs 30 us, so the fast cell's servo settles from zero through its 3.6 us gate filter.
optran 1 1 1 10n 30u 0
noise v(xfe.fast) IAC dec 20 1k 1G
setplot noise1
wrdata enc_noise.txt onoise_spectrum
setplot const
save v(xfe.fast) v(xq.mon)
tran 0.1n 1.4u 0.8u 0.2n
wrdata enc_pulse.txt v(xfe.fast) v(xq.mon)
.endc
.end
