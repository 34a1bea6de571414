# Readout channel for multi-anode photomultipliers (IHP SG13G2)

One channel of a scintillator-tracker readout chip. It takes the anode current of one pixel of a
multi-anode photomultiplier, triggers on a third of a photoelectron (50 fC at a tube gain of 10^6)
and holds a voltage proportional to charges up to 30 photoelectrons (4.8 pC). A 4-bit gain code
scales the charge by 1 + G/8 to correct the 1:3 spread between anodes. The channel sleeps between
beam spills and wakes into a defined ready state under a small sequencer.

The input is a low-impedance PMOS current mirror held by a local loop (a flipped voltage follower),
with switched branches for the gain code. An NMOS mirror inverts the current into a fast CR-RC
shaper and discriminator for the trigger, and into a slow flat-topped shaper, a track-and-hold and a
PMOS source follower for the charge. Analog blocks use the sg13_hv devices at 3.0 to 3.6 V, and the
sequencer uses sg13g2_stdcell at 1.08 to 1.32 V.

```
                          VDDA 3.3 V                                            VDDD 1.2 V
 anode ──┬── IN ─► preamp ──IF──► shaper_fast ──FAST──► discri ──► lvldn ──┐
 20 pF ──┘    (PMOS mirror, input loop,              VTH ──┘                 ├─► sequencer ─► TRIG, READY
              1 + G/8 branches, NMOS mirror)──IS──► shaper_slow ──SLOW──► trackhold ──► OUTQ
                     ▲ G_H[3:0]                                    ▲ TRACK_H ARM_H
                     └── lvlup ×4 ◄── G[3:0]                        └── lvlup ×2 ◄── sequencer
 VREF ──► bias ──► every analog block    BIAS_EN_H, FILT_H ◄── lvlup ◄── sequencer ◄── lvldn ◄── BIAS_OK
```

## Results

RESULTS_TABLE

## Use

The channel at the typical corner, with its figures printed:

    make typical

The tests and the whole sign-off, as CI runs them:

    make check

Both build everything they need from source (xschem netlists of the cells, the sequencer through
Yosys, the loop cuts of the stability bench). They need ngspice 45, xschem, Yosys, Python 3 with
numpy, scipy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command
of this workplace. `signoff` judges every figure against the specification. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts that are not
built yet, are listed in `signoff/pending` with their reasons, and CI prints that list.
