.subckt channel IN VTH VREF G0 G1 G2 G3 PD CLK HOLD TRIG READY OUTQ VDDA VSSA VDDD VSSD
XFE IN VTH VREF G_H0 G_H1 G_H2 G_H3 BIAS_EN_H FILT_H ARM_H TRACK_H DISC_H BIAS_OK_H OUTQ VDDA VSSA frontend

* UP SHIFTERS
XLG0 GL0 G_H0 VDDD VDDA VSSA lvlup
XLG1 GL1 G_H1 VDDD VDDA VSSA lvlup
XLG2 GL2 G_H2 VDDD VDDA VSSA lvlup
XLG3 GL3 G_H3 VDDD VDDA VSSA lvlup
XLEN BIAS_EN BIAS_EN_H VDDD VDDA VSSA lvlup
XLFILT FILT FILT_H VDDD VDDA VSSA lvlup
XLARM ARM ARM_H VDDD VDDA VSSA lvlup
XLTRK TRACK TRACK_H VDDD VDDA VSSA lvlup

* DOWN SHIFTERS
XLOK BIAS_OK_H BIAS_OK VDDD VSSD lvldn
XLDISC DISC_H DISC VDDD VSSD lvldn

XSEQ CLK PD BIAS_OK DISC HOLD G0 G1 G2 G3 GL0 GL1 GL2 GL3 BIAS_EN FILT ARM TRACK READY TRIG VDDD VSSD sequencer

* WIRE LOADS
XCDISC DISC_H VSSA cparasitic C=20f
XCTRK TRACK_H VSSA cparasitic C=20f
XCARM ARM_H VSSA cparasitic C=40f
XCFILT FILT_H VSSA cparasitic C=60f
XCEN BIAS_EN_H VSSA cparasitic C=40f
.ends
