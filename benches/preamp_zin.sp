Input impedance at 10 MHz of the drawn preamplifier, shaper inputs as its load, gain codes 0 and 15
.include $ROOT/benches/testbed.spice

* The bias cell, the shapers and the level shifters are the bench's own, from their schematics,
* so that the row judges the drawn preamplifier alone.
.include $ROOT/build/cells/bias.spice
.include $ROOT/build/cells/shaper_fast.spice
.include $ROOT/build/cells/shaper_slow.spice
.include $ROOT/build/cells/lvlup.spice

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VLOW LOW 0 0
VHIGH HIGH 0 {vddd}

* PREAMPLIFIER RIG
* Bias cell from VREF through 1 kohm, controls through the kit's buffers and level shifters, the
* two shapers on IF and IS. IBD and IBT feed the discriminator and track-and-hold, absent here.
.subckt rig_preamp IN GS0 GS1 GS2 GS3 ENS VDDA VDDD
XREF VREF VTH references
XC0 GS0 G_H0 VDDD VDDA 0 ctl
XC1 GS1 G_H1 VDDD VDDA 0 ctl
XC2 GS2 G_H2 VDDD VDDA 0 ctl
XC3 GS3 G_H3 VDDD VDDA 0 ctl
XCEN ENS BIAS_EN_H VDDD VDDA 0 ctl
XCFILT ENS FILT_H VDDD VDDA 0 ctl
XBIAS VREF BIAS_EN_H FILT_H IBP IBF IBS IBD IBT VREFF VHALF BIAS_OK_H VDDA 0 bias
XPRE IN G_H0 G_H1 G_H2 G_H3 IBP FILT_H BIAS_EN_H IF IS VDDA 0 preamp
XSF IF IBF VREFF FILT_H BIAS_EN_H FAST VDDA 0 shaper_fast
XSS IS IBS VHALF VREFF FILT_H BIAS_EN_H SLOW VDDA 0 shaper_slow
.ends

* Both codes at once: the two rigs share only the supplies
IAC0 0 IN0 dc 0 ac 1
XCODE0 IN0 LOW LOW LOW LOW HIGH VDDA VDDD rig_preamp
IAC15 0 IN15 dc 0 ac 1
XCODE15 IN15 HIGH HIGH HIGH HIGH HIGH VDDA VDDD rig_preamp

.control
* Where Newton, gmin and source stepping fail, the transient that finds the operating point takes
* 10 ns steps, because the 100 ns default stops on the input loop with a timestep too small. It
* runs 30 us, so the fast cell's servo settles from zero through its 3.6 us gate filter.
optran 1 1 1 10n 30u 0
ac dec 20 1meg 100meg
meas ac zin_code0_ohm find vm(in0) at=10meg
meas ac zin_code15_ohm find vm(in15) at=10meg
if zin_code0_ohm > zin_code15_ohm
  let zin_ohm = zin_code0_ohm
else
  let zin_ohm = zin_code15_ohm
end
print zin_ohm
.endc
.end
