Readout channel for multi-anode photomultipliers
================================================

The channel reads one anode of a multi-anode photomultiplier on a scintillator-tracker readout chip
in IHP SG13G2. It fires a trigger on a third of a photoelectron (50 fC at a tube gain of 10^6),
holds a voltage in proportion to charges up to 30 photoelectrons (4.8 pC), and scales the charge by
1 + G/8 with a 4-bit gain code to correct the 1:3 spread between anodes. Between beam spills it
sleeps, and it wakes under a small sequencer into a defined ready state that READY announces.

Architecture
------------

A PMOS current mirror takes the anode current at low impedance. A local loop around its mirror
device (a flipped voltage follower) holds IN, and four switched branches of 1/8, 1/4, 1/2 and 1 add
to the unity path. An NMOS mirror inverts the current into two paths:

- The fast path shapes it in about 30 ns (CR-RC) and fires a two-stage discriminator at the
  threshold VTH.
- The slow path shapes it in about 100 ns (CR-RC², flat top) into a track-and-hold on a 2 pF MIM
  capacitor with a PMOS source follower to OUTQ.

Each shaper's RC cell is set by a DC servo, so no standing current flows in the cell's resistor.
A bias block makes every current from VREF and reports BIAS_OK once its reference flows and VDDA is
above about 2.85 V. The sequencer, in the 1.2 V domain, counts the wake, arms the trigger only after
READY and passes the gain code only while READY is low.

::

                           VDDA 3.3 V                                            VDDD 1.2 V
  anode ──┬── IN ─► preamp ──IF──► shaper_fast ──FAST──► discri ──► lvldn ──┐
  20 pF ──┘    (PMOS mirror, input loop,              VTH ──┘                 ├─► sequencer ─► TRIG, READY
               1 + G/8 branches, NMOS mirror)──IS──► shaper_slow ──SLOW──► trackhold ──► OUTQ
                      ▲ G_H[3:0]                                    ▲ TRACK_H ARM_H
                      └── lvlup ×4 ◄── G[3:0]                        └── lvlup ×2 ◄── sequencer
  VREF ──► bias ──► every analog block    BIAS_EN_H, FILT_H ◄── lvlup ◄── sequencer ◄── lvldn ◄── BIAS_OK

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 26 50

   * - Pin
     - Direction
     - Level
     - Use
   * - IN
     - input
     - analog, 2.2 to 3.0 V
     - anode; the tube pulls current out of the pin
   * - VTH
     - input
     - analog, 1.2 to 1.6 V
     - discriminator threshold, 1.29 V at every corner
   * - VREF
     - input
     - 1.20 V
     - bias reference; sets every current and both baselines
   * - G[3:0]
     - input
     - VDDD
     - gain code; gain = 1 + G/8, taken at the next wake
   * - PD
     - input
     - VDDD
     - high puts the channel to sleep and resets the logic
   * - CLK
     - input
     - VDDD
     - 5 MHz
   * - HOLD
     - input
     - VDDD
     - high freezes the track-and-hold
   * - TRIG
     - output
     - VDDD
     - discriminator output, armed only after READY
   * - READY
     - output
     - VDDD
     - high once the channel has settled
   * - OUTQ
     - output
     - analog, 1.6 to 2.7 V
     - held charge voltage into 5 pF
   * - VDDA, VSSA
     - supply
     - 3.0 to 3.6 V
     - analog, sg13_hv devices
   * - VDDD, VSSD
     - supply
     - 1.08 to 1.32 V
     - logic, sg13g2_stdcell

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Detector and routing capacitance at IN
     - 
     - 20
     - 
     - pF
   * - Anode pulse width (FWHM)
     - 
     - 5
     - 
     - ns
   * - Charge at gain code 0
     - 0
     - 
     - 4.8
     - pC
   * - Hold strobe after the charge
     - 
     - 100
     - 
     - ns

PD must stay high until VDDA has reached its final value. The VDDA monitor keeps BIAS_OK, and so
READY, low while VDDA ramps. In sleep both shapers' RC cells are held at a fixed level, so the
first wake after power-up is like any other: with PD released 0.75 us after both supplies have
ramped from 0 V, the first 160 fC pulse after READY holds within 2.3% of a settled one at every
corner, and within 0.6% at 3.0 V and 85 C with typical and slow transistors (the whole sign-off).
A pulse 20 ns after READY holds within 2.4% of a settled one at each of the twelve crossings of 3.0
and 3.6 V with -20 and 85 C for typical, slow and fast transistors (scratch runs of the wake-up
deck on commit e765a65). With slow transistors at 3.6 V and -20 C, READY comes one clock later,
1.85 us after the release. A gain code set while READY is high takes effect at the next wake.

Electrical characteristics
--------------------------

The table is generated from the values of the channel's whole sign-off by
``measure/characteristics.py``: typical is the tt figure (27 C where a row has temperatures, the
median where it has mismatch samples), and minimum and maximum are taken over tt, slow_cold
(ss, 3.0 V, -20 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C, bcs passives), their
temperatures and their 8 mismatch samples where a row has them. "Schematic" means the cells from
their schematics with the preamplifier from its extracted layout (capacitance only), except where
the view says otherwise. Noise is an estimate from ``.noise``, because ngspice's devices are silent
in a transient. Each limit is the specification's, and the README gives the run that made the
table.

.. include:: characteristics.rst

Beside the table, the fast-path ENC against the detector capacitance at tt and 27 C is 1.03 fC at
5 and 10 pF, 1.10 fC at 20 pF, 1.45 fC at 40 pF and 1.90 fC at 60 pF (the ENC record of
``make datasheet-curves``).

Typical curves
--------------

The curves come from ``make datasheet-curves`` on commit 5c743d0, which runs the benches at tt and
plots their output with ``measure/plots.py``. The layout picture is made by ``layout/plot.py``.

.. image:: pulses.png

.. image:: wakeup.png

.. image:: linearity.png

.. image:: gain_codes.png

.. image:: enc_detector.png

.. image:: preamp_layout.png

Overstress
----------

The kit rates the sg13_hv devices at 3.3 V, and the channel runs them up to 3.6 V. The overstress
record at fast_hot lists every device above 3.3 V at some moment of a wake and a full-scale pulse.
Most are rail-to-rail gates at the full supply (level-shifter latches, the discriminator's output
inverter, the gain switches), which we accept as the specified supply range. The README gives the
peaks above VDDA and their run.

Open items
----------

Every item not met yet stands in ``signoff/pending`` with its reason, and CI prints that list. At
the time of the table these are:

.. include:: ../signoff/pending
   :literal:
