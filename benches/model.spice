* RIGS OF THE MODEL BENCH
* Included after testbed.spice, whose anode, ctl and settings they use. The Verilog-A model cards
* mpre, mslow and mfast are written by the bench into each deck.

* PREAMPLIFIER ALONE
* Bias and preamplifier awake at the code on GS0 to GS3, the copies on IF and IS, which the bench
* holds with sources. The current into IN goes through VIN so that the bench reads the
* preamplifier's own share of it.
.subckt rig_preamp INJ IF IS GS0 GS1 GS2 GS3 VDDA VDDD
VREF0 VREF0 0 1.2
RREF VREF0 VREF 1k
XC0 GS0 G_H0 VDDD VDDA 0 ctl
XC1 GS1 G_H1 VDDD VDDA 0 ctl
XC2 GS2 G_H2 VDDD VDDA 0 ctl
XC3 GS3 G_H3 VDDD VDDA 0 ctl
XCEN VDDD BIAS_EN_H VDDD VDDA 0 ctl
XCFILT VDDD FILT_H VDDD VDDA 0 ctl
XBIAS VREF BIAS_EN_H FILT_H IBP IBF IBS IBD IBT VREFF VHALF BIAS_OK_H VDDA 0 bias
VIN INJ IN 0
XPRE IN G_H0 G_H1 G_H2 G_H3 IBP FILT_H BIAS_EN_H IF IS VDDA 0 preamp
XDF IBF IBF 0 0 sg13_hv_nmos w=8u l=2u ng=4
XDS IBS IBS 0 0 sg13_hv_nmos w=8u l=2u ng=4
XDD IBD IBD 0 0 sg13_hv_nmos w=8u l=2u ng=4
XDT IBT IBT 0 0 sg13_hv_nmos w=4u l=2u ng=1
XCBIAS1 IBP 0 cparasitic C=40f
.ends

* SLOW SHAPER ALONE
* Bias, slow shaper and track-and-hold as in rig_slow. The slow copy's standing current is a
* source of i_copy out of IS, and the bench drives its pulse into IS through VIS.
.subckt rig_shaper_slow DRIVE TRACKS FILS OUTQ VDDA VDDD i_copy=25u
VREF0 VREF0 0 1.2
RREF VREF0 VREF 1k
XCEN VDDD BIAS_EN_H VDDD VDDA 0 ctl
XCARM VDDD ARM_H VDDD VDDA 0 ctl
XCFILT FILS FILT_H VDDD VDDA 0 ctl
XCTRK TRACKS TRACK_H VDDD VDDA 0 ctl
XBIAS VREF BIAS_EN_H FILT_H IBP IBF IBS IBD IBT VREFF VHALF BIAS_OK_H VDDA 0 bias
XDP IBP IBP 0 0 sg13_hv_nmos w=8u l=2u ng=4
XDF IBF IBF 0 0 sg13_hv_nmos w=8u l=2u ng=4
XDD IBD IBD 0 0 sg13_hv_nmos w=8u l=2u ng=4
VIS DRIVE IS 0
ICOPY IS 0 {i_copy}
XSS IS IBS VHALF VREFF FILT_H BIAS_EN_H SLOW VDDA 0 shaper_slow
XTH SLOW TRACK_H ARM_H VHALF IBT BIAS_EN_H OUTQ VDDA 0 trackhold
XCIS IS 0 cparasitic C=30f
XCSLOW SLOW 0 cparasitic C=30f
XCBIAS3 IBS 0 cparasitic C=40f
XCBIAS5 IBT 0 cparasitic C=40f
XCVH VHALF 0 cparasitic C=40f
XCVR VREFF 0 cparasitic C=40f
COUT OUTQ 0 5p
.ends

* FAST SHAPER ALONE
* Bias and fast shaper awake as in rig_fast, the fast copy's standing current out of IF. FAST
* carries its wire load only.
.subckt rig_shaper_fast DRIVE VDDA VDDD i_copy=50u
VREF0 VREF0 0 1.2
RREF VREF0 VREF 1k
XCEN VDDD BIAS_EN_H VDDD VDDA 0 ctl
XCFILT VDDD FILT_H VDDD VDDA 0 ctl
XBIAS VREF BIAS_EN_H FILT_H IBP IBF IBS IBD IBT VREFF VHALF BIAS_OK_H VDDA 0 bias
XDP IBP IBP 0 0 sg13_hv_nmos w=8u l=2u ng=4
XDS IBS IBS 0 0 sg13_hv_nmos w=8u l=2u ng=4
XDD IBD IBD 0 0 sg13_hv_nmos w=8u l=2u ng=4
XDT IBT IBT 0 0 sg13_hv_nmos w=4u l=2u ng=1
VIF DRIVE IF 0
ICOPY IF 0 {i_copy}
XSF IF IBF VREFF FILT_H BIAS_EN_H FAST VDDA 0 shaper_fast
XCIF IF 0 cparasitic C=30f
XCFAST FAST 0 cparasitic C=30f
XCBIAS2 IBF 0 cparasitic C=40f
XCVR VREFF 0 cparasitic C=40f
.ends

* SLOW PATH ON THE MODEL
* The pins of rig_slow. The preamplifier and both shapers are the Verilog-A model, and the bias
* and the track-and-hold are transistors. The gain code is in the card mpre, so GS0 to GS3 are
* left open.
.subckt rig_model IN GS0 GS1 GS2 GS3 TRACKS FILS OUTQ VDDA VDDD
VREF0 VREF0 0 1.2
RREF VREF0 VREF 1k
XCEN VDDD BIAS_EN_H VDDD VDDA 0 ctl
XCARM VDDD ARM_H VDDD VDDA 0 ctl
XCFILT FILS FILT_H VDDD VDDA 0 ctl
XCTRK TRACKS TRACK_H VDDD VDDA 0 ctl
XBIAS VREF BIAS_EN_H FILT_H IBP IBF IBS IBD IBT VREFF VHALF BIAS_OK_H VDDA 0 bias
XDP IBP IBP 0 0 sg13_hv_nmos w=8u l=2u ng=4
XDF IBF IBF 0 0 sg13_hv_nmos w=8u l=2u ng=4
XDS IBS IBS 0 0 sg13_hv_nmos w=8u l=2u ng=4
XDD IBD IBD 0 0 sg13_hv_nmos w=8u l=2u ng=4
NPRE IN IF IS 0 mpre
NSF IF VREFF FAST 0 mfast
NSS IS VHALF SLOW 0 mslow
XTH SLOW TRACK_H ARM_H VHALF IBT BIAS_EN_H OUTQ VDDA 0 trackhold
XCSLOW SLOW 0 cparasitic C=30f
XCBIAS5 IBT 0 cparasitic C=40f
XCVH VHALF 0 cparasitic C=40f
XCVR VREFF 0 cparasitic C=40f
COUT OUTQ 0 5p
.ends
