Design review
=============

The plan was read against the specification before any circuit was drawn, and again later by a
second reading that worked concrete cases through it. Each finding below gives its failing case, its
severity, what we changed and the row or run that now covers it. Rows are those of the sign-off
configuration; runs are make targets whose results are kept in the README.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two diode-connected PMOS at the input give 556 to 686 ohm at ss, wcs, 85 C.
     - serious
     - Flipped-voltage-follower input loop (M1 with the common-gate M2) and a 150 ohm series
       resistor that damps it against 20 pF.
     - ``input_impedance`` at every corner and temperature, ``input_loop_phase_margin``
   * - 2
     - The fast-path ENC reaches 2.0 to 2.1 fC once the kit's noise factor and the detector pole
       are counted.
     - serious
     - M1 in strong inversion under the input loop, degenerated sinks, every bias line that feeds
       the signal path filtered.
     - ``fast_enc`` with the bias block in the ``.noise`` run
   * - 3
     - No single bias current met Zin, ENC and power together.
     - serious
     - Zin is set by the loop gain, not by M1, so I_B stays at 150 uA.
     - ``power_active``, ``fast_enc``, ``input_impedance``
   * - 4
     - The standing current of the RC cells grew with the gain code and drove the copies into triode.
     - serious
     - Switched pedestal sinks remove the standing current of every enabled branch and 2/3 of the
       unity path, so N1 carries I_B/3 at every code.
     - ``gain_code_linearity`` with 8 mismatch samples
   * - 5
     - Bias-line filters slow enough for the noise take 5.6 us to settle after a clamp.
     - serious
     - Filter resistors are bypassed while ARM_H is low (sleep and the counted wake).
     - ``fast_enc``, ``wakeup_time``, ``wakeup_settled``
   * - 6
     - At power-up the flip-flops and level shifters start at random and READY can rise early.
     - serious
     - BIAS_OK resets the sequencer with PD, every shifted control is safe at 0, and lvlup powers
       up at 0.
     - power-up run with each supply first (``make powerup``, recorded in the README: with VDDD
       first READY rises at about 2.7 V of VDDA, so a supply monitor is still open), logic reset
       test (not built yet)
   * - 7
     - Rail-to-rail gates see 3.6 V at fast_hot against the 3.3 V rating.
     - serious
     - The supply range stands; every device above 3.3 V at fast_hot is reported.
     - overstress report (``make overstress``, recorded in the README)
   * - 8
     - Sixteen pulses in one transient leave 23 to 37% of the previous pulse at each hold.
     - serious
     - Each code is a fresh transient of the front end from a settled operating point.
     - ``gain_code_linearity``, CPU table in the README
   * - 9
     - A pulse 80 ns before READY leaks out as a late trigger.
     - minor
     - TRIG is armed only once disc has been seen low with READY high.
     - ``quiet_before_ready``
   * - 10
     - Reset and track switches closed together tie SLOW to the baseline during the wake.
     - minor
     - TRACK_H = READY and not HOLD.
     - wakeup bench
   * - 11
     - A hold delay fixed at typical samples on the slope at the extreme corners.
     - minor
     - Flat-topped slow shaper and one fixed delay for every corner.
     - ``slow_nonlinearity`` at every corner
   * - 12
     - An NMOS follower gives a gain of 0.74 to 0.84 and a low pedestal.
     - minor
     - PMOS follower in a source-tied n-well.
     - ``slow_nonlinearity``, ``function_corners``
   * - 13
     - A registered READY on the sixth gated edge leaves 50 ns of the 2 us.
     - minor
     - READY by 1.4 us, N_WAKE set from the measured settling.
     - ``wakeup_time``
   * - 14
     - The input sink needed more headroom than the full-scale dip left at slow_cold.
     - minor
     - The loop moves the sink to M1's gate, near 1.8 V.
     - ``slow_nonlinearity``

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - After a sleep of seconds the bias-line capacitors have leaked, and a wake bench that sleeps a
       few microseconds hides it.
     - serious
     - The bypass switches are closed in sleep, so every filter capacitor sits on its own line and
       the wake starts from one state whatever the sleep length. The wakeup bench starts from the
       sleep operating point, which is that state. Each RC-cell source is set by its servo.
       In sleep the fast one's diode and the slow one's gate are pulled to VDDA, so the sources
       are off and every wake starts from one state.
     - ``wakeup_time``, ``wakeup_settled``
   * - 16
     - A trigger arm set on a clock edge loses a pulse that comes within a clock period of READY.
     - serious
     - The arm flag is a latch set directly by READY and not disc.
     - ``trigger_right_after_ready`` (own row)
   * - 17
     - Tube pulses in sleep pull IN below ground, and its recovery swamps the shapers at READY.
     - serious
     - A sleep clamp holds IN at VDDA until BIAS_EN_H rises.
     - wakeup bench with ten full-scale pulses in sleep (it also prints the lowest IN in sleep)
   * - 18
     - The planned crossings omit ss with bcs passives at -20 C, ff with wcs passives at 85 C and
       ff at 85 C and 3.0 V.
     - minor
     - Added to the list of crossing runs.
     - crossing runs, not built yet and listed as open

Review of the first cut and of the revised plan
-----------------------------------------------

The first cut was read again with operating points at every corner and over mismatch, and the
revised plan by hand. Rows 19 to 31 are those findings; where the fix is not in the circuit yet, the
row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - IF and IS sit where the difference of the RC-cell source and the preamplifier copy pushes
       them through R1: IF 0.52 V under its return at tt and 0.15 to 0.77 V under it over 8
       samples, drifting for about 1 us after FILT_H.
     - serious
     - The slow shaper has the plan's servo: a wake stage (16 uA) drives the source's gate
       through RP into CF (1.8 pF to VDDA), and a 6 nA hold stage integrates on it once FILT_H is
       high; in sleep the gate sits at the currentless reference. The fast shaper has a servo
       with a finite loop gain instead (row 38).
     - IS - NDC printed by the gaincode bench and IF - NDC by the trigger bench, at codes 0 and
       15 in every sample; ``gain_code_linearity``, ``wakeup_settled``
   * - 20
     - An integrating servo alone cannot settle the RC cell within the wake.
     - serious
     - The wake stage is the proportional path: RP (64 kohm) with CF puts the PI zero at 115 ns
       under a crossover of about 3.6 MHz on the cell. At FILT_H only its output is cut; it stays
       biased so that nothing in it moves, and the hold stage has a boost until then so that it
       is settled at the handover. The fast shaper's servo has one stage in both modes (row 38).
     - ``wakeup_settled``
   * - 21
     - The operating point is set by a 10 Gohm shunt; about 40 nodes sit between off devices in
       sleep, and awake points are lost in mismatch samples.
     - serious
     - Sleep switches on the mirror gate, the array drains, N1, the replica line and node, the
       track-and-hold load and OUTQ, the discriminator's bias input, and every bias output. The
       discriminator's clamp no longer feeds its tail, and the level shifters' latch devices are
       2 um long, so the shifters follow their inputs. The DC iteration limit is 1000. A 10 Gohm
       shunt still stays as a solver aid.
     - trigger rows give a value in every sample at tt; ``operating_point`` in the open items
   * - 22
     - M2 in triode at fast_hot: VDDA - X was fixed at 0.81 V while M1's source-gate voltage fell
       to 0.92 V; Zin 496 ohm.
     - serious
     - M2's gate comes from a replica of M1 at 1/7.5 of its current density and a replica of M2
       at its own, so M2 keeps 0.105 to 0.131 V over its saturation voltage at rest and M1 keeps
       0.094 V at the full-scale peak at fast_hot.
     - ``input_impedance`` (192 ohm at fast_hot, 85 C, extracted), ``preamp_input_impedance``,
       ``input_loop_phase_margin``
   * - 23
     - A replica that fixes M2's margin takes M1's at full scale at fast_hot.
     - serious
     - The output cascodes sit 0.45 V under VB2, so the copies keep 0.13 V at the peak at
       fast_hot; M1's margin is shared with M2 as in row 22.
     - ``slow_nonlinearity`` at every corner
   * - 24
     - A VDDA step reaches IN through the detector capacitance.
     - serious
     - M2's gate line is filtered toward VSSA (200 kohm, 2 pF) and bypassed during the wake.
     - supply-step run (``make supplystep``, README): a 10 mV rise takes 75% of FAST's margin to
       VTH through the 0.4 us filter, with no trigger, so the item ``supply_step`` stays open
   * - 25
     - The trigger bench divided one die's baseline margin by another die's noise.
     - serious
     - One awake front end gives the operating point, the noise and both pulses.
     - ``threshold_over_noise`` with 8 samples
   * - 26
     - The wake-up time was read from the bench's own pulse time.
     - serious
     - READY's time is measured, the pulse comes 0.1 us after READY and the measurement fails if
       it is not within one clock period; the early pulse has a transient of its own.
     - ``wakeup_time``, ``wakeup_settled``, ``quiet_before_ready``
   * - 27
     - The tail of the pulse just before READY added to the measured pulse.
     - serious
     - As row 26.
     - ``wakeup_settled``
   * - 28
     - READY rose at 2.7 V of VDDA with VDDD first.
     - serious
     - A VDDA monitor in BIAS_OK, rising trip 2.837 to 2.853 V and 46 to 52 mV of hysteresis over
       the corners and 8 samples.
     - power-up run in both orders (README)
   * - 29
     - A gain-code change while awake steps N1 and fires or blinds the trigger.
     - serious
     - A latch in the sequencer passes G only while READY is low.
     - code-change run (README)
   * - 30
     - Finding 15 described RC-cell sources that the circuit no longer has.
     - minor
     - Row 15 now describes the fixed sources.
     - this table
   * - 31
     - The sleep clamp holds IN at VDDA, 0.8 V above its working level.
     - minor
     - Open (``sleep_clamp_level``).
     - wakeup bench
   * - 32
     - The slow amplifier's summing node sat at VDDA in sleep, so each wake recharged CC by 1.7 V
       through RFB for about 1 us with the amplifier railed, and the RC cell carried that current
       into the wake.
     - serious
     - A switch on the complement of BIAS_EN_H holds SLOW at VHALF in sleep, and through RFB the
       summing node.
     - ``wakeup_settled``
   * - 33
     - The slow cell's DC return sat at VHALF plus a follower's voltage (1.36 V), too low for an
       NMOS servo pair with a wide input range and close to the slow copy's saturation at full
       scale.
     - minor
     - The follower takes VREFF like the fast one, so NDC is about 1.86 V; the amplifier keeps
       VHALF.
     - IS - NDC in the gaincode bench, ``slow_nonlinearity``
   * - 34
     - The wake of the slow cell needs about 1.1 us after the bias is up.
     - serious
     - N_WAKE is 6: READY 1.65 us after the release, FILT_H 0.4 us before it, and RFB is shorted
       until FILT_H so the slow amplifier follows VHALF through the wake; the wake-up row allows
       2 us.
     - ``wakeup_time``, ``wakeup_settled``
   * - 35
     - The track-and-hold left reset and started tracking at READY, so OUTQ was still 15 to 20 mV
       under its tracking level when the pulse came 0.1 us later: most of the 48% error of the
       first wake-up run with the slow servo at tt.
     - serious
     - ARM_H and TRACK_H follow FILT_H, two gated clocks before READY; HOLD still acts only once
       READY is high.
     - ``wakeup_settled``, ``quiet_before_ready``
   * - 36
     - At slow_cold the slow servo's wake stage still drove about 0.2 uA through RP at FILT_H, so
       PG fell by 4 mV at the handover and the cell drifted through the first pulse after READY
       (9.4% in the wake-up bench).
     - serious
     - CF is halved to 0.94 pF (PI zero at 60 ns); the error at FILT_H is under 2 mV at the three
       corners.
     - ``wakeup_settled``; the wake-up record over 8 mismatch samples a corner (README), where 3 of
       24 runs stopped at a clock edge
   * - 37
     - The bypass of the cascode line's filter was a PMOS, which does not pass the 0.95 V line at
       slow_cold, so VBCF settled through 200 kohm for about a microsecond after the wake.
     - minor
     - An NMOS on FILTB in parallel.
     - preamplifier LVS, ``wakeup_settled`` at slow_cold

Review of the corners work
--------------------------

The channel with its drawn preamplifier was read again with the wakeup, supply-step and input
impedance benches rerun at tt, an operating point of the fast path at fast_hot and a whole sign-off
of a clean clone (findings R1 to R8), and the repairs proposed for them by hand (S1 to S5).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - R1. The fast RC cell was clamped to its return until FILT_H, 0.4 us before READY, and then
       fell by 0.45 V with R1's time constant, which held FAST above VTH until 0.15 to 0.25 us
       after READY. The arm latch waited for it, so the pulse 0.1 us after READY was lost at
       every corner.
     - serious
     - IF is clamped in sleep only, and the fast amplifier is a follower until FILT_H. The cell's
       source is set by a servo: a degenerated NMOS pair senses IF against NDC and feeds the
       source's diode, which MPS mirrors five times through a 1.8 Mohm and 2 pF gate filter.
       The loop gain is about 10 at DC, so its state is set by microampere currents and the
       solver finds it. FILT_H only takes the gate filter out of bypass, so the servo is fast
       through the wake and slow (crossover near 0.3 MHz) once awake, with one equilibrium.
     - ``trigger_right_after_ready`` at every corner; the pulse sweep after READY and the wake-up
       record over 8 samples (README)
   * - 39
     - R2. At fast_hot and code 15 R1 carried about 5.4 uA, as much as the 5 uA of the NDC
       follower, so NDC fell to 1.31 V with the cell and left the amplifier's pair device 0.10 V
       of drain-source voltage through the cascode MC2, whose gate was NDC.
     - serious
     - The servo leaves R1 a few tenths of a microampere. The follower runs at 20 uA from a
       reference of its own, and MC2's gate has its own follower at the same density, so the
       cell no longer reaches the amplifier.
     - IF - NDC, NDC and the pair device's margin over its saturation voltage at codes 0 and 15
       in every sample (trigger bench)
   * - 40
     - R3. A 10 mV VDDA step with a 10 ns edge lifted FAST by 73 mV of its 98 mV margin at tt: the
       replica makes VB2 follow VDDA, its 0.4 us filter lets IN follow within a microsecond, and
       Y lags VDDA by about 1 mV during the edge.
     - serious
     - Not made yet: a gate filter of about 1 Mohm of rhigh with a larger capacitor, still
       bypassed in the wake, and a MIM capacitor from Y to VDDA, both in the drawn preamplifier.
     - ``supply_step`` in ``signoff/pending``; the supply-step record (README)
   * - 41
     - R4. In sleep IN and VB2 sit at VDDA, 0.7 to 1.4 V from their working levels, and their
       return takes half of the wake, which is why N_WAKE is 6.
     - serious
     - Not made yet; with S1 and S2, only IN is to be clamped, no deeper than about 0.5 V under
       VDDA, and VB2 stays at VDDA.
     - ``sleep_clamp_level`` in ``signoff/pending``
   * - 42
     - R5. The IN pin and RIN sit far from M2, X returns on a 258 um riser 0.5 um wide, and the IN
       track runs beside GC3 and VB2, so Zin with resistance extracted reaches 336 ohm at
       slow_cold and 85 C.
     - serious
     - Not made yet.
     - ``input_wiring`` in ``signoff/pending``
   * - 43
     - R6. After ten times full scale a 160 fC pulse holds within 5% only 4.7 us later, because
       the slow servo's hold stage integrates the overload's dip.
     - moderate
     - Not made yet.
     - ``overload_recovery`` in ``signoff/pending``; the overload record (README)
   * - 44
     - R7. The pedestal sinks are drawn as single devices of different sizes, not as units.
     - minor
     - Not made yet.
     - ``input_wiring`` in ``signoff/pending``
   * - 45
     - R8. Merging parallel units into one instance keeps the threshold and mobility spreads but
       not the absolute length and width draws, so the merged extraction gives somewhat wider
       gain-code and trigger spreads than the unit layout.
     - minor
     - Stated in the layout notes; the merge errs on the wide side.
     - none to run
   * - 46
     - S1. Holding VB2 near its working level in sleep would turn on MCU and M2, about 100 uA.
     - serious
     - VB2 stays at VDDA in sleep; only IN is to be clamped (row 41).
     - ``power_down_current`` at fast_hot and 85 C
   * - 47
     - S2. IN clamped one PMOS threshold under VDDA forward-biases M2's drain junction to its
       well, 7 uA at 0.65 V and 85 C.
     - serious
     - The clamp is to sit no deeper than about 0.5 V under VDDA (row 41).
     - ``power_down_current`` at fast_hot and 85 C
   * - 48
     - S3. An N_WAKE under 3 never raises FILT_H, and the wake row runs at one clock phase; BIAS_OK
       just after a rising edge adds up to 0.2 us.
     - serious
     - The sequencer refuses N_WAKE under 3 at elaboration (Yosys and Icarus both stop). The wake
       row at the worst phase is not made yet.
     - the logic bench at N_WAKE 3, 4, 6 and 9; ``worst_clock_phase`` in ``signoff/pending``
   * - 49
     - S4. Benches that hold FILT_H high from the start reach a 4 us gate filter only through its
       resistor, which a 10 us transient fallback does not settle.
     - serious
     - The fast-path benches' fallback now runs 30 us, which settles the fast servo's 3.6 us
       gate filter. The benches that start awake do not yet start in the wake state.
     - ``supply_step`` in ``signoff/pending``, with row 40
   * - 50
     - S5. IN still follows VDDA through the filter, 13 mV at FAST at code 0 and 38 mV at code 15
       for a 10 mV step, 56 mV at the low rhigh corner and 85 C.
     - serious
     - Not made yet: the filter is to be sized for code 15 at that corner.
     - ``supply_step`` in ``signoff/pending``

   * - 51
     - After a ramp from 0 V, IS and NDC rest near VSSA, the slow servo's wake pair starves and
       the first pulse after READY holds 80% low.
     - serious
     - NDC and IS tied to VREFF in sleep, NDC follower at 20 uA.
     - the ``wakeup_ramp`` rows
   * - 52
     - At 3.0 V and 85 C the slow servo's wake pair falls into triode; the first pulse after READY
       holds 88% off with slow transistors.
     - serious
     - Wider wake load diode; half-size dummies on the switches that open at FILT_H.
     - the ``hot_low_supply`` rows
