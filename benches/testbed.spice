* ANODE
* Gaussian current of 5 ns FWHM leaving IN, its charge q exact. MON carries the pulse shape
* with a peak of 1 V so that the measurement finds each pulse whatever its charge.
.subckt anode IN q=160f t0=1u
.param sigma=2.12330n
BMON MON 0 V = exp(-((time-{t0})*(time-{t0}))/(2*{sigma}*{sigma}))
BQ IN 0 I = {q/(sigma*2.50662827)}*v(MON)
.ends

* REFERENCES
* VREF and VTH of the bench, each through 1 kohm
.subckt references VREF VTH
VREF0 VREF0 0 1.2
RREF VREF0 VREF 1k
VTH0 VTH0 0 {vth_set}
RTH VTH0 VTH 1k
.ends

* CLOCK, RELEASE AND STROBES
* Bench levels ahead of the pin drivers. Strobes in series add up, so one chain gives a HOLD
* with several pulses.
.subckt clock CLKS delay=50n
VCLK CLKS 0 pulse(0 {vddd} {delay} 1n 1n 99n 200n)
.ends

.subckt release PDS t=0.2u
VPD PDS 0 pwl(0 {vddd} {t} {vddd} {t+1n} 0)
.ends

.subckt strobe PLUS MINUS t=1u width=400n
VS PLUS MINUS pwl(0 0 {t} 0 {t+1n} {vddd} {t+width} {vddd} {t+width+1n} 0)
.ends

* LOGIC DRIVE
* A pin driver of 300 ohm into 5 fF behind the bench's 1 ns edges. With a kit buffer here the
* whole-channel benches stopped at clock edges with 'timestep too small', most often naming the
* buffers' own nodes.
.subckt drive SRC OUT VDDD VSSD
RDRV SRC OUT 300
CDRV OUT VSSD 5f
.ends

* LOGIC LOAD
.subckt load IN VDDD VSSD
XINV OUT IN VDDD VSSD sg13g2_inv_1
.ends

* CONTROL AT 3.3 V
.subckt ctl SRC OUT_H VDDD VDDA VSS
XBUF LOW SRC VDDD VSS sg13g2_buf_1
XLUP LOW OUT_H VDDD VDDA VSS lvlup
.ends

* SETTINGS
* One threshold and one hold delay serve every corner and sample
.param vth_set=1.29
.param hold_delay=100n

* CHANNEL RIG
* References through 1 kohm, logic through pin drivers, OUTQ into 5 pF, TRIG and READY into
* kit inverters. Sources named *S are the ideal bench levels ahead of the drivers.
.subckt rig IN PDS CLKS HOLDS GS0 GS1 GS2 GS3 TRIG READY OUTQ VDDA VDDD
XREF VREF VTH references
XDPD PDS PD VDDD 0 drive
XDCLK CLKS CLK VDDD 0 drive
XDHOLD HOLDS HOLD VDDD 0 drive
XDG0 GS0 G0 VDDD 0 drive
XDG1 GS1 G1 VDDD 0 drive
XDG2 GS2 G2 VDDD 0 drive
XDG3 GS3 G3 VDDD 0 drive
XCH IN VTH VREF G0 G1 G2 G3 PD CLK HOLD TRIG READY OUTQ VDDA 0 VDDD 0 channel
COUT OUTQ 0 5p
XLTRIG TRIG VDDD 0 load
XLREADY READY VDDD 0 load
.ends

* FRONT-END RIG
* The analog front end alone with its 3.3 V controls set through level shifters
.subckt rig_fe IN GS0 GS1 GS2 GS3 ENS ARMS FILS TRACKS DISC_H OUTQ VDDA VDDD
XREF VREF VTH references
XC0 GS0 G_H0 VDDD VDDA 0 ctl
XC1 GS1 G_H1 VDDD VDDA 0 ctl
XC2 GS2 G_H2 VDDD VDDA 0 ctl
XC3 GS3 G_H3 VDDD VDDA 0 ctl
XCEN ENS BIAS_EN_H VDDD VDDA 0 ctl
XCARM ARMS ARM_H VDDD VDDA 0 ctl
XCFILT FILS FILT_H VDDD VDDA 0 ctl
XCTRK TRACKS TRACK_H VDDD VDDA 0 ctl
XFE IN VTH VREF G_H0 G_H1 G_H2 G_H3 BIAS_EN_H FILT_H ARM_H TRACK_H DISC_H BIAS_OK_H OUTQ VDDA 0 frontend
XLD DISC_H DISC VDDD 0 lvldn
COUT OUTQ 0 5p
.ends

* SLOW-PATH RIG
* What the gain-code rows need: bias, preamplifier, slow shaper and track-and-hold, awake, with the
* 3.3 V controls through level shifters. The fast copy drains into a source at the fast cell's DC
* return (VREFF plus a follower's source-gate voltage, about 1.86 V), and the unused bias outputs
* into diodes the size of the shapers' input diodes, so each branch works where it works in the channel.
* FILS drives FILT_H: a bench holds it low at its operating point, so the slow cell's servo starts
* in its wake mode as in the channel, and raises it before the charge arrives.
.subckt rig_slow IN GS0 GS1 GS2 GS3 TRACKS FILS OUTQ VDDA VDDD
XREF VREF VTH references
XC0 GS0 G_H0 VDDD VDDA 0 ctl
XC1 GS1 G_H1 VDDD VDDA 0 ctl
XC2 GS2 G_H2 VDDD VDDA 0 ctl
XC3 GS3 G_H3 VDDD VDDA 0 ctl
XCEN VDDD BIAS_EN_H VDDD VDDA 0 ctl
XCARM VDDD ARM_H VDDD VDDA 0 ctl
XCFILT FILS FILT_H VDDD VDDA 0 ctl
XCTRK TRACKS TRACK_H VDDD VDDA 0 ctl
XBIAS VREF BIAS_EN_H FILT_H IBP IBF IBS IBD IBT VREFF VHALF BIAS_OK_H VDDA 0 bias
XPRE IN G_H0 G_H1 G_H2 G_H3 IBP FILT_H BIAS_EN_H IF IS VDDA 0 preamp
VIF IF 0 1.86
XDF IBF IBF 0 0 sg13_hv_nmos w=8u l=2u ng=4
XDD IBD IBD 0 0 sg13_hv_nmos w=8u l=2u ng=4
XSS IS IBS VHALF VREFF FILT_H BIAS_EN_H SLOW VDDA 0 shaper_slow
XTH SLOW TRACK_H ARM_H VHALF IBT BIAS_EN_H OUTQ VDDA 0 trackhold
* wire loads of the front end on these nets
XCIS IS 0 cparasitic C=30f
XCSLOW SLOW 0 cparasitic C=30f
XCBIAS1 IBP 0 cparasitic C=40f
XCBIAS3 IBS 0 cparasitic C=40f
XCBIAS5 IBT 0 cparasitic C=40f
XCVH VHALF 0 cparasitic C=40f
XCVR VREFF 0 cparasitic C=40f
COUT OUTQ 0 5p
.ends

* FAST-PATH RIG
* What the trigger, noise and input-impedance rows need: bias, preamplifier, fast shaper and
* discriminator, awake and armed, with the 3.3 V controls through level shifters. The slow copy
* drains through the slow cell's R1 (about 200 kohm) into a source at its DC return (about 2.1 V)
* with the cell's source current, and the unused bias outputs into diodes the size of the blocks'
* input diodes.
.subckt rig_fast IN GS0 GS1 GS2 GS3 DISC_H VDDA VDDD
XREF VREF VTH references
XC0 GS0 G_H0 VDDD VDDA 0 ctl
XC1 GS1 G_H1 VDDD VDDA 0 ctl
XC2 GS2 G_H2 VDDD VDDA 0 ctl
XC3 GS3 G_H3 VDDD VDDA 0 ctl
XCEN VDDD BIAS_EN_H VDDD VDDA 0 ctl
XCFILT VDDD FILT_H VDDD VDDA 0 ctl
XBIAS VREF BIAS_EN_H FILT_H IBP IBF IBS IBD IBT VREFF VHALF BIAS_OK_H VDDA 0 bias
XPRE IN G_H0 G_H1 G_H2 G_H3 IBP FILT_H BIAS_EN_H IF IS VDDA 0 preamp
VIS NDCS 0 2.1
IIS 0 IS 25u
RIS IS NDCS 200k
XDS IBS IBS 0 0 sg13_hv_nmos w=8u l=2u ng=4
XDT IBT IBT 0 0 sg13_hv_nmos w=4u l=2u ng=1
XSF IF IBF VREFF FILT_H BIAS_EN_H FAST VDDA 0 shaper_fast
XDIS FAST VTH BIAS_EN_H IBD DISC_H VDDA 0 discri
XLD DISC_H DISC VDDD 0 lvldn
* wire loads of the front end on these nets
XCIF IF 0 cparasitic C=30f
XCFAST FAST 0 cparasitic C=30f
XCBIAS1 IBP 0 cparasitic C=40f
XCBIAS2 IBF 0 cparasitic C=40f
XCBIAS4 IBD 0 cparasitic C=40f
XCVR VREFF 0 cparasitic C=40f
XCVH VHALF 0 cparasitic C=40f
.ends
