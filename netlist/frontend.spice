.subckt frontend IN VTH VREF G_H0 G_H1 G_H2 G_H3 BIAS_EN_H FILT_H ARM_H TRACK_H DISC_H BIAS_OK_H OUTQ VDDA VSSA
XBIAS VREF BIAS_EN_H FILT_H IBP IBF IBS IBD IBT VREFF VHALF BIAS_OK_H VDDA VSSA bias
XPRE IN G_H0 G_H1 G_H2 G_H3 IBP FILT_H BIAS_EN_H IF IS VDDA VSSA preamp
XSF IF IBF VREFF FILT_H BIAS_EN_H FAST VDDA VSSA shaper_fast
XSS IS IBS VHALF VREFF FILT_H BIAS_EN_H SLOW VDDA VSSA shaper_slow
XDIS FAST VTH BIAS_EN_H IBD DISC_H VDDA VSSA discri
XTH SLOW TRACK_H ARM_H VHALF IBT BIAS_EN_H OUTQ VDDA VSSA trackhold

* WIRE LOADS
* Estimates for a 300 um channel pitch, about 0.1 fF/um on Metal2
XCIF IF VSSA cparasitic C=30f
XCIS IS VSSA cparasitic C=30f
XCFAST FAST VSSA cparasitic C=30f
XCSLOW SLOW VSSA cparasitic C=30f
XCBIAS1 IBP VSSA cparasitic C=40f
XCBIAS2 IBF VSSA cparasitic C=40f
XCBIAS3 IBS VSSA cparasitic C=40f
XCBIAS4 IBD VSSA cparasitic C=40f
XCBIAS5 IBT VSSA cparasitic C=40f
XCVH VHALF VSSA cparasitic C=40f
XCVR VREFF VSSA cparasitic C=40f
.ends
