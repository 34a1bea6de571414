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

Figures from the whole sign-off of a clean clone of commit b8b100d (`.ci/run` with an empty HOME,
every corner, 8 mismatch samples where a row has samples), unless the row says otherwise. The
sign-off ended SIGNOFF PASS for the preamplifier and SIGNOFF PASS for the channel, with every row
met, and caught all four planted faults; the open items of `signoff/pending` are parts of the
specification not built yet, which the sign-off does not judge. The clone had nothing beside it,
so the lock comparison was not applicable there; `signoff lock` in the work tree, with the shared
lock beside it, passed for the same commit. The preamplifier is simulated from
its extracted layout (capacitance only) in every channel bench; every other block is simulated from
its schematic with estimated wire loads. `doc/datasheet.rst` has the same figures as a table over
the corners, with the curves.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| trigger_fires_50fc, trigger_quiet_15fc | 1 and 0 pulses | 1 and 0 in all 24 runs | trigger, every corner, 8 samples | met |
| threshold_over_noise | 5 sigma | 21.6 to 23.6 sigma at tt, 19.5 sigma worst (fast_hot) | trigger, every corner, 8 samples | met |
| fast_enc | 2 fC | 1.04 to 1.16 fC at tt, 1.21 fC worst (slow_cold, 85 C) | enc, every corner at -20, 27, 85 C | met |
| input_impedance | 500 ohm | 196 to 210 ohm at tt, 227 ohm worst (slow_cold, 85 C) | zin, every corner at -20, 27, 85 C, extracted preamplifier | met |
| gain_code_linearity | 2% | 0.24 to 0.47% at tt, 0.56% worst (slow_cold) | gaincode, every corner, 8 samples | met |
| slow_nonlinearity | 2% FS | 0.34% FS at tt, 0.64% FS worst (slow_cold) | linearity, every corner | met |
| wakeup_time | 2 us | 1.85 us at every corner (READY 1.65 us after release) | wakeup, every corner | met |
| wakeup_settled | 5% | 0.40% at tt, 0.15% at slow_cold, 0.73% at fast_hot | wakeup, every corner | met |
| wakeup_ramp_time (own row) | 2 us | 1.85 us at every corner | wakeup_ramp, every corner | met |
| wakeup_ramp_settled (own row) | 5% | 0.41% at tt, 2.2% at slow_cold, 0.83% at fast_hot | wakeup_ramp, every corner | met |
| wakeup_ramp_against_awake (own row) | 5% | 0.87% at tt, 1.2% at slow_cold, 0.42% at fast_hot | wakeup_ramp, every corner | met |
| wakeup_ramp at 3.0 V and 85 C: time, settled, trigger (own rows) | 2 us, 5%, 1 pulse | 1.85 us; 0.52% (typical), 0.46% (slow transistors); 1 | wakeup_ramp, tt and slow_cold at 3.0 V and 85 C | met |
| quiet_before_ready | 0 events | 0 at every corner | wakeup, every corner | met |
| trigger_right_after_ready (own row) | 1 pulse | 1 at every corner | wakeup, every corner | met |
| power_active | 5 mW | 3.90 mW (the larger of codes 0 and 15) | power, tt | met |
| power_down_current | 2 uA | 0.65 uA at tt and 85 C, 1.23 uA worst (fast_hot, 85 C) | power, every corner at 85 C | met |
| function_typical, function_corners | 0 errors | 0 at every corner | channel, every corner | met |
| phase margins (input, fast, slow, bias) | 45 deg | 59.2, 115.5, 64.5 and 83.0 deg at tt; worst 56.5 (input loop, fast_hot) | stability, every corner | met |
| fast servo margin, awake and wake mode (own rows) | 45 deg | 85.8 and 59.5 deg at tt; worst 81.2 and 58.6 deg (fast_hot) | stability, every corner | met |
| slow servo margin, awake (own row) | 45 deg | 63.1 deg at tt, 63.0 deg worst | stability, every corner | met |
| slow servo margin, wake mode (own row) | 45 deg | 48.5 deg at tt, 50.0 at slow_cold, 46.2 at fast_hot | stability, every corner | met |
| model_agreement | 3% | 1.50% at tt, 1.39% at slow_cold, 0.86% at fast_hot | model, every corner | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | seqbench (Icarus, N_WAKE 3, 4, 6, 9) | met |
| logic_routed and slacks | 0 violations, 0 ns | 0 violations; setup 9.25 and 9.68 ns, hold 0.391 and 0.119 ns (slow, fast Liberty) | seqflow | met |
| preamp_input_impedance (`signoff/preamp.toml`) | 500 ohm | 182 to 227 ohm | preamp_zin, drawn preamplifier, every corner at -20, 27, 85 C | met |

The stretch rows gate nothing: ENC reaches 1.00 to 1.21 fC against the stretch 1 fC, and the
wake-up 1.85 us against 1 us. In every sample of the trigger bench IF sits 63 mV under to 49 mV
over its return at code 0 and 167 mV under to 48 mV over it at code 15, NDC at 2.02 to 2.20 V, and
the fast amplifier's pair device 0.54 to 0.71 V above its saturation voltage at both codes. IS sits
within -2.9 to +0.8 mV of its return at codes 0 and 15 in every sample of the gain-code bench, at
its wake-mode operating point. The first pulse
after READY of the `wakeup_ramp` bench triggers at every corner. The
trigger, noise, input-impedance, gain-code and stability benches still reach some operating points
only through the transient fallback (`operating_point`).

No row is open; `signoff/pending` lists the parts of the specification not built yet, with their
reasons.

The slow shaper's RC cell is set by a DC servo: a wake stage drives the source's gate through a
series resistor into an integrating capacitor until FILT_H, and a 6 nA hold stage integrates on the
same capacitor after it, so no standing current flows in the cell's resistor and IS sits within a
few millivolts of its return in every sample. Its integrating capacitor is 0.94 pF, and the wake
stage's load diodes are wide for their length, so that its pair stays out of triode with VDDA at
3.0 V and 85 C; the wake loop has settled within 2 mV of its return when FILT_H hands over to the
hold stage. Each switch that opens at FILT_H on a reference or on the servo's gate (the bypasses of
the VREFF and VHALF filters, the track-and-hold's reset switch on VHALF and the wake stage's output
switch) has a half-size dummy driven the other way, which takes back its charge. In sleep a switch ties NDC, and through
R1 IS, to VREFF, 0.8 to 1 V under the return, so every wake starts from the same state whatever
the supplies and leakage did before. The NDC follower runs at 20 uA, twice what R1 draws with IS
at VSSA, so NDC comes up ahead of the cell's source and the wake pair always has its inputs in
range. The first pulse after READY holds within 2.3% of the settled pulse at every corner, after
a wake from the sleep point (`wakeup`) and after a wake 0.75 us after both supplies ramp from 0 V
(`wakeup_ramp`, whose pulse 5 us after the release holds within 1.3% of the same charge in the
awake slow path), and within 0.6% after the ramp at 3.0 V and 85 C with typical and slow
transistors. In scratch runs of the wake-up deck on commit e765a65 with the pulse 20 ns after
READY, it holds within 0.13 to 2.4% of the settled one at each of the twelve crossings of 3.0 and
3.6 V with -20 and 85 C for typical, slow (wcs passives) and fast (bcs passives) transistors, with
IS within 1.9 mV of its return at FILT_H. With slow transistors at 3.6 V and -20 C READY comes one
clock later there, 1.85 us after the release, so that pulse is held 1.97 us after it
(`worst_clock_phase`).

The fast shaper's servo has a single stage with a finite loop gain, because its loop need not be
exact: FAST's baseline is set by the amplifier, and IF only has to stay near its return and hold
still. A degenerated NMOS pair senses IF against NDC and feeds the diode of the cell's source, which
MPS mirrors five times through a 1.8 Mohm, 2 pF gate filter. The loop gain is about 10 at DC, so
its state is set by microampere currents and Newton's method finds it where the nA integrator of
the slow servo gave it trouble. FILT_H only takes the gate filter out of bypass, so the same loop
settles IF within about 0.1 us through the wake and crosses over near 0.3 MHz once awake, with one
equilibrium in both modes. IF is clamped to its return in sleep only, NDC, the cascode line and
FAST are tied to VREFF in sleep, and the fast amplifier is a follower until FILT_H, so nothing
steps at FILT_H but the kick of the follower switch, which has decayed before READY. The NDC follower now runs at 20 uA, and the amplifier's cascode MC2 has its
own follower. The failure notes in `doc/failures.rst` give the attempts before this one.

The trigger, noise and input-impedance benches carry the fast path alone (bias, preamplifier, fast
shaper, discriminator), and the gain-code and linearity benches the slow path alone (bias,
preamplifier, slow shaper, track-and-hold); the other copy of the preamplifier drains into a stand-in
for its cell. The slow-path benches start with the servo in its wake mode, as the channel does, and
raise FILT_H 90 ns before the charge. The `wakeup_ramp` bench ramps both supplies from 0 V with PD
high, releases PD 0.75 us after they are up and holds a 160 fC pulse 0.1 us after READY and another
5 us after the release; a second transient of the same deck holds the same charge in the awake slow
path alone, 1 us after its FILT_H, as the reference.

### Drawn preamplifier

The preamplifier and its mirror array are drawn by `layout/preamp.tcl` (Magic, the kit's device
generators) and signed off alone by `signoff/preamp.toml`: zero DRC errors, 102 devices and 12
ports matched in LVS, 94,650 um², and its input impedance at 10 MHz on the extracted view between
182 and 227 ohm over the corners and temperatures (limit 500 ohm). `layout/README.md` has the
floorplan, and `make doc/preamp_layout.png` redraws the picture below.

The channel benches simulate the same extraction with each group of parallel units as one
instance with its unit count (`layout/merge.py`, 107 instances instead of 316, every wiring
capacitance kept). It is built from the output of `signoff extract`, which matches the layout
against the schematic first, and the merge changes no net. A Newton
iteration of the slow path takes less than half the time. The held amplitudes of the gain-code
bench at tt moved by 0.6% (scratch runs on commit e98d568), which we trace to the slow servo still
settling when the charge comes 90 ns after FILT_H: the two netlists leave IS 0.5 mV apart there.

![Preamplifier layout](doc/preamp_layout.png)

### Input window at both extremes

From `make headroom` at slow_cold and at fast_hot (commit f2ad91d, extracted preamplifier), a
4.8 pC pulse at code 0 and a 1.67 pC pulse at code 15, both full scale at the mirror output. FILT_H
rises 3 us before the charge, as after a wake, and rest levels are read 50 ns before it.

| Node | slow_cold, code 0 | slow_cold, code 15 | fast_hot, code 0 | fast_hot, code 15 |
|---|---|---|---|---|
| X at rest / lowest | 2.172 / 2.090 V | 2.172 / 2.145 V | 2.969 / 2.877 V | 2.969 / 2.939 V |
| Y at rest / lowest | 1.945 / 1.532 V | 1.945 / 1.768 V | 2.681 / 2.218 V | 2.681 / 2.483 V |
| Drain of the output copies, lowest | 2.036 V | 2.039 V | 2.765 V | 2.771 V |
| D1 (N1 diode), highest | 1.389 V | 1.377 V | 1.340 V | 1.334 V |
| IF at rest / its return | 2.180 / 2.189 V | 2.155 / 2.188 V | 2.029 / 2.039 V | 1.947 / 2.034 V |
| IS at rest / its return | 2.191 / 2.190 V | 2.191 / 2.190 V | 2.039 / 2.040 V | 2.040 / 2.040 V |
| IS, lowest | 1.502 V | 1.487 V | 1.199 V | 1.186 V |
| SLOW, highest | 1.535 V | 1.534 V | 1.721 V | 1.724 V |
| OUTQ, highest | 2.584 V | 2.584 V | 2.628 V | 2.632 V |

The servo holds IS within 2 mV of its return at both extremes and both codes, so the slow copy
stays saturated at the full-scale peak. With the NDC follower at 20 uA, IS rests 0.15 to 0.19 V
higher than on commit 9ba1eb0 and its lowest point rises by the same, while SLOW and OUTQ move by
under 5 mV. OUTQ reaches 2.63 V at fast_hot, inside the 2.7 V of the plan but above the 2.6 V that
the ports table gave, which now reads 2.7 V. The fast servo holds IF 10 to 87 mV under its return.
The other rows are those of commit 9ba1eb0 within 5 mV.

The replica that biases M2 keeps it 0.105 V (slow_cold) to 0.131 V (fast_hot) above its saturation
voltage at rest, and M1 keeps 0.094 V above its own at the full-scale peak at fast_hot, with the
copies at 0.13 V. These margins come from a scratch transient of the front end on an earlier
design with the same preamplifier nodes (within 1 mV) and were not measured again.

### CPU time

The clean-clone run of commit b8b100d on this 8-core machine took 21.1 minutes and 128.2
CPU-minutes (user and system time of `.ci/run` by `/usr/bin/time`, the build included), within the
150 CPU-minutes that the project allows itself but over the 100 that it aims at (`cpu_budget`).
Runs of the same benches have varied by about a fifth with the machine (127.9 and 156.0
CPU-minutes for two commits with one circuit). The minutes of each bench are the wall times of its
runs, each a single-threaded ngspice or tool on its own core, summed from the run folders of that
sign-off; nothing else ran on the machine meanwhile. The planted faults took 4.4 minutes of wall
time (signoff's own count), most of it the trigger bench's 24 runs under the first fault (8.5
minutes summed).

| Bench | Runs in a whole sign-off | Minutes | Minutes a run |
|---|---|---|---|
| gaincode | 24 (3 corners, 8 samples) | 37.9 | 1.58 |
| wakeup_ramp | 5 (3 corners, and tt and slow_cold at 3.0 V and 85 C) | 19.0 | 3.8 |
| wakeup | 3 | 16.5 | 5.5 |
| trigger | 24 (3 corners, 8 samples) | 11.3 | 0.47 |
| channel | 3 | 11.0 | 3.7 |
| trigger under the planted fault | 24 | 8.5 | 0.35 |
| power | 4 | 4.8 | 1.2 |
| enc | 9 (3 corners, 3 temperatures) | 4.3 | 0.48 |
| linearity | 3 | 3.0 | 0.99 |
| stability | 3 | 2.6 | 0.85 |
| preamp_zin (`signoff/preamp.toml`) | 9 | 2.3 | 0.26 |
| model | 3 | 2.2 | 0.74 |
| zin | 9 (3 corners, 3 temperatures) | 1.1 | 0.12 |
| seqflow | 1 | 0.9 | 0.9 |
| seqbench | 1 | under 0.1 | |

The trigger, noise and input-impedance benches reach some operating points through the 30 us
transient fallback that the fast servo needs. The wake-up, wake-up-after-ramp and channel benches
are over the 3 minutes a run that the plan allows, and gaincode is the largest in all.

### Behavioural model

`model/channel.va` holds the preamplifier and both shapers in Verilog-A for OpenVAF, linear and
continuous-time: the input loop as a resistance and an inductance, the mirror's gain 1 + G/8 with
its pole pair, the two copies with their output conductance, and each shaper's RC cell and CR-RC
sections (four for the slow one, with a pole-zero). The `model` bench takes every parameter at
the corner from block simulations of the preamplifier and shapers, then holds 160 fC through the
model and through the transistors. `model/README.md` gives the equations, the fits and the records
made with the model (full linearity at every gain code, pile-up against rate).

### Logic

The sequencer is checked against a clock-edge model written apart from the RTL (`rtl/seqbench.py`
in Icarus, at N_WAKE 3, 4, 6 and 9, with directed cases and 2000 random cycles), and a reset test
fails on any unknown output after PD or BIAS_OK. `flow/seqflow.py` takes it through the kit's stock
OpenROAD flow and times it at the slow and fast Liberty corners, one corner a session, with a 5%
derate. An N_WAKE under 3, which would never raise FILT_H, stops synthesis and simulation at
elaboration.

## Recorded runs

These runs are outside CI. Their results are kept here, failures too. Each is a schematic run with
the extracted preamplifier, on the commit that its paragraph names.

**Power-up** (`make powerup`, tt, commit 9ba1eb0). PD is held low and each supply ramps from
0 over 2 us, the other one 3.8 us later. A supply counts as up at 95% of its final value.

| First supply | READY rises | READY before both supplies are up | 3.3 V controls high early | Triggers | VDDA when BIAS_OK rises |
|---|---|---|---|---|---|
| VDDA | once, 0.95 us after both are up | no | none | 0 | 3.30 V |
| VDDD | once, 1.35 us after both are up | no | none | 0 | 3.00 V, on the ramp |

The checked controls are ARM_H, TRACK_H, FILT_H and G_H[3:0]. The VDDA monitor in the bias block
holds BIAS_OK low until VDDA passes its rising trip, which a DC sweep of the bias block put between
2.837 and 2.853 V at tt, slow_cold and fast_hot and over 8 mismatch samples, with 46 to 52 mV of
hysteresis. The run gave the same figures on commit ea6d97b. On commit 980960d, with kit buffers as
the testbench's pin drivers, it stopped with a timestep too small at a clock edge 6.25 us into a
transient.

**Gain code while awake** (`make codechange`, tt, commit 9ba1eb0). The channel wakes at code 0, and
G goes to 15 while READY is high and a 160 fC pulse is held. The code reaches the analog side only
1.52 ns after PD goes high, never while READY is high. Only the three pulses trigger, the held pulse
moves by 0.075 mV across the change and FAST by 0.92 mV, and a pulse after the change holds within
0.78% of one before it (35.19 against 34.92 mV). After a sleep and a second wake the same pulse
holds 2.83 times higher, 1.5% under the 1 + 15/8 = 2.875 of the code.

**Overload** (`make overload`, tt, gain code 0, commit 9ba1eb0; the same figures within 0.1% as on
commit 980960d). A 48 pC pulse, ten times full
scale, arrives 3.3 us after FILT_H rises, and 160 fC pulses follow every microsecond from 4 us on.
Each is held and compared with the same pulse in a run without the overload. IN falls to 0.66 V and
the discriminator stays high for 0.13 us after the overload.

| Time after the overload | 1 us | 2 us | 3 us | 4 us | 5 us | 6 us | 7 us | 8 us | 10 us |
|---|---|---|---|---|---|---|---|---|---|
| Held 160 fC pulse against the same pulse without overload | +76.9% | +39.4% | +19.3% | +6.9% | +1.3% | -0.8% | -1.3% | -0.9% | -0.04% |

The channel holds a 160 fC pulse within 5% again 4.7 us after the overload. IS rests at its return,
so the slow copy passes a large part of the overload before it leaves saturation, and the servo's
hold stage integrates through the dip, which leaves the 1.3% undershoot at 7 us. Before the slow
servo (commit fe63506) the recovery took 3.7 us.

**Overstress** (`make overstress`, fast_hot, 3.6 V, commit 9ba1eb0). Through a wake and a
full-scale pulse, 177 of the 287 sg13_hv instances (each group of parallel preamplifier units
counted once) saw more than the kit's 3.3 V between two of their terminals at some moment. Most are
rail-to-rail gates at the full 3.6 V, which we accept as the specified supply range. The peaks above
VDDA are:

- 4.56 V on XMTN and XMTB, the tail of the slow servo's hold stage, for about 20 ns after the bias
  comes up. This is the quasi-static model, which delivers half the channel charge of the 130 um
  long XMTN through its drain at once: with the kit's non-quasi-static model on these two devices
  (scratch run on commit e98d568) their drain peaks at 1.06 V.
- 3.87 V on the preamplifier's enable inverter, at the edge where FILT_H, ARM_H and TRACK_H rise
  together.
- 3.70 V on the discriminator's second stage and 3.66 V on the preamplifier's gain cascodes, both
  at the wake.

These peaks are those of commit 980960d; the run on commit 9ba1eb0 gave the same worst terminal
voltage (4.56 V), and its list of the others was not read again.

**Supply step** (`make supplystep`, tt, gain code 0, commit 9ba1eb0, with the fast servo). The channel wakes, and VDDA
rises by 10 mV and falls back by 10 mV, each with a 10 ns edge and each 1 us after a 160 fC pulse
that is held across it. M2's gate line follows the step through its filter with a time constant of
about 0.4 us, and IN follows it, so the detector takes a current of about 0.5 uA that the fast
shaper sees like a 20 fC charge.

| Step | FAST excursion | Closest FAST came to VTH | Triggers | IN after 50 ns and 0.9 us | Held pulse, settled (largest) |
|---|---|---|---|---|---|
| +10 mV | +81.6 mV, 86% of the 94.9 mV margin | 11.5 mV under it | 0 | +1.56 and +8.83 mV | +0.131 mV, 0.38% (0.31 mV) |
| -10 mV | -81.8 mV | 87.0 mV under it | 0 | -1.54 and -8.82 mV | -0.130 mV, -0.37% (-0.31 mV) |

No trigger fires on either step, but a rise of about 11.6 mV would fire one at tt by linear scaling,
so the gate filter is too short for finding P3 (`supply_step`). With the fixed source of commit
980960d the rise took 73.0 mV of a 98 mV margin; IN moves as before, so the fast servo passes
somewhat more of the slow input current to FAST. The pulse at the raised supply
holds 35.41 mV against 34.90 mV before the step (+1.4%), which this run does not separate from the
drift after the wake.

**On the model** (`make model-linearity` and `make model-pileup`, tt, commit c46806c). Both run the
fitted Verilog-A preamplifier and slow shaper with the transistor bias and track-and-hold;
`model/README.md` has the tables. Over 0 to the full scale of every gain code (4.8 pC / (1 + G/8))
the nonlinearity is 0.018 to 0.021% FS, which is the track-and-hold's alone since the model is
linear, and the gains over the 16 codes deviate from a straight line by 0.37% at most (2.833 times
code 0 at code 15). A 160 fC pulse after regularly spaced 160 fC pulses holds within 0.06% up to
300 kHz, +1.1% at 1 MHz and +9.1% at 2 MHz against its own baseline. With Poisson arrivals over the
20 us before it (10 trials a rate), 1 of 10 trials at 100 kHz and 7 of 10 at 1 MHz are more than
1% off, where an earlier pulse lands within a few hundred nanoseconds of the measured one.

**Crossings** (`make crossings`, commit 980960d; the channel bench at the two ff, 85 C crossings
on commit ea6d97b, because with the kit buffers of 980960d as pin drivers both runs stopped at a
clock edge). Each crossing runs the zin, enc, linearity, stability, channel and trigger benches.
The zin and enc rows keep their three temperatures and the trigger rows their 8 mismatch samples,
so the table gives zin and enc at the crossing's own temperature.

| Crossing | Zin | ENC | Slow nonlinearity | Phase margins (input, fast, slow, bias) | Channel errors, ratio | Triggers at 50 and 15 fC, threshold over noise |
|---|---|---|---|---|---|---|
| ss, 85 C, 3.0 V, wcs passives, 1.08 V logic | 227 ohm | 1.23 fC | 1.09% FS | 56.6, 113.9, 62.1, 84.3 deg | 0, 9.93 | 1 and 0 in 8 samples, 24.1 sigma or more |
| ff, -20 C, 3.6 V, bcs passives, 1.32 V logic | 182 ohm | 0.99 fC | 0.20% FS | 61.4, 117.8, 66.9, 81.6 deg | 0, 9.84 | 1 and 0 in 8 samples, 24.8 sigma or more |
| tt, 27 C, 3.6 V analog, 1.08 V logic | 202 ohm | 1.10 fC | 0.30% FS | 59.2, 115.0, 64.8, 83.0 deg | 0, 9.87 | 1 and 0 in 8 samples, 24.3 sigma or more |
| ss, -20 C, 3.0 V, bcs passives, 1.08 V logic | 183 ohm | 0.98 fC | 0.40% FS | 60.8, 116.8, 64.6, 82.9 deg | 0, 9.89 | 1 and 0 in 8 samples, 25.3 sigma or more |
| ff, 85 C, 3.6 V, wcs passives, 1.32 V logic | 224 ohm | 1.24 fC | 0.86% FS | 56.8, 114.8, 63.5, 83.3 deg | 0, 9.93 | 1 and 0 in 8 samples, 24.0 sigma or more |
| ff, 85 C, 3.0 V, bcs passives, 1.32 V logic | 193 ohm | 1.10 fC | 0.03% FS | 56.5, 126.2, 59.4, 82.2 deg | 0, 10.05 | 1 and 0 in 8 samples, 22.5 sigma or more |

Every row is met at every crossing; the ENC misses its 1 fC stretch goal at four of them, as at the
sign-off corners. READY rose 1.75 us after the release everywhere but at ff, 85 C, 3.0 V, where
BIAS_OK came earlier and READY one clock sooner (1.55 us). The slow nonlinearity is largest with wcs
passives: there the slow pulse peaks 121 to 125 ns after the charge instead of 91 to 93 ns, so the
fixed 100 ns hold falls on its rising edge at about 89% of the peak, and the full-scale pulse, which
rises about 3 ns slower than smaller ones, is held 2% lower in proportion (scratch run of the
linearity rig on commit e98d568). The threshold over noise stays above 22 sigma, and IF sat 0.17 to
0.79 V under its return at codes 0 and 15 in every sample; the crossings were not run again with the
fast servo. The stability bench
reached its operating points at the two -20 C crossings only by the transient fallback
(`operating_point`).

**Pulse after READY** (`make readysweep`, commit caef0e8). A 50 fC pulse at gain code 0 is placed
0 to 1 us after READY in 50 ns steps, one wake a run, 21 runs a corner. TRIG is counted from the
release on.

| Corner | Earliest pulse that fires | Later pulses that fire once | Triggers before the pulse | FAST at READY |
|---|---|---|---|---|
| tt | 0.9 ns after READY | 20 of 20 | none | 1.185 V |
| slow_cold | 0.7 ns after READY | 20 of 20 | none | 1.199 V |
| fast_hot | 1.0 ns after READY | 20 of 20 | none | 1.187 V |

The first pulse of the sweep, about a nanosecond after READY's edge, already fires, so no pulse
after READY is lost. FAST sits 91 to 105 mV under the 1.29 V threshold at READY.

**Wake-up over the mismatch samples** (`make wakeup-samples`, commit cfa08e6). The wake-up bench in
each of 8 mismatch samples at the three corners, with the first pulse after READY against the
settled one (`wakeup_settled_samples`, 5% as in the specification).

| Corner | First pulse after READY against settled | Trigger from that pulse | Runs with a value |
|---|---|---|---|
| tt | 1.00 to 1.74% | in 7 of 7 | 7 of 8 |
| slow_cold | 0.06 to 0.71% | in 8 of 8 | 8 of 8 |
| fast_hot | 3.24 to 3.98% | in 8 of 8 | 8 of 8 |

One run stopped with a timestep too small at a clock edge (tt sample 5, 1.95 us into its first
transient, naming the testbench's clock), so the record is still incomplete (`wakeup_mismatch`).
Before the fast servo (commit 9a8486b) the pulse right after READY triggered in only 7 of 21 runs.

**Mismatch, 200 samples** (the trigger half of `make mismatch`, run as `signoff sim
signoff/channel.toml trigger --corner tt --samples 200` on commit 9a8486b). The 50 fC pulse fired
and the 15 fC pulse stayed quiet in all 200 samples, and the threshold stood 22.8 to 31.9 sigma over
the noise. Before any trim, FAST's baseline spread from 1.172 to 1.198 V (sigma 3.6 mV), so the
margin to the 1.29 V threshold was 92 to 118 mV, and IF sat 0.06 to 0.81 V under its return (before
the fast servo). The gain-code half (`signoff sim signoff/channel.toml gaincode --corner tt
--samples 200`, commit 8eefb99, with the fast servo) met the 2% in all 200 samples: the worst
deviation from the linear fit over the codes was 0.15 to 0.66% (sigma 0.09%), the held 0.8 pC at
code 0 spread from 166 to 179 mV (sigma 2.5 mV, 1.5%) before any trim, code 15 gave 2.80 to 2.87
times code 0 (sigma 0.014), and IS sat within -3.6 to +5.3 mV of its return. The trigger half was
not run again with the fast servo, and the discriminator's own offset and the OUTQ pedestal spread
were not run (`mismatch_200`).

## Ports

| Pin | Direction | Level | Use |
|---|---|---|---|
| IN | input | analog, about 2.2 to 3.0 V | anode; the tube pulls current out of the pin |
| VTH | input | analog, 1.2 to 1.6 V | discriminator threshold, 1.29 V for every corner |
| VREF | input | 1.20 V | bias reference; sets every current and both baselines |
| G[3:0] | input | VDDD | gain code, static; gain = 1 + G/8 |
| PD | input | VDDD | high puts the channel to sleep and resets the logic |
| CLK | input | VDDD | 5 MHz |
| HOLD | input | VDDD | high freezes the track-and-hold |
| TRIG | output | VDDD | discriminator output, armed only after READY |
| READY | output | VDDD | high once the channel has settled |
| OUTQ | output | analog, 1.6 to 2.7 V | held charge voltage into 5 pF |
| VDDA, VSSA | supply | 3.0 to 3.6 V | analog, sg13_hv devices |
| VDDD, VSSD | supply | 1.08 to 1.32 V | logic, sg13g2_stdcell |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: preamp, bias, shaper_fast, shaper_slow, discri, trackhold, lvlup, lvldn |
| `netlist/` | hand-written SPICE above them: `frontend` (every analog block) and `channel` (the top) |
| `rtl/` | the wake-up sequencer in SystemVerilog, its clock-edge model, testbench and reset test, and its build rules |
| `flow/` | Yosys synthesis of the sequencer, the writer of its transistor netlist, and its OpenROAD flow |
| `model/` | the Verilog-A model of the preamplifier and shapers, with its notes |
| `benches/` | one ngspice deck a bench, the shared test bed, and the recorded runs |
| `measure/` | Python that the benches run after ngspice, with its tests in `tests/` |
| `layout/` | the Magic script of the preamplifier, its GDS finishing step and its picture |
| `signoff/` | the sign-off configurations, the copied limits and the open items |
| `tests/` | pytest tests of the measurement and build code, and the planted faults |
| `doc/` | the datasheet with its curves, the design review and the design failures |

## Use

The channel at the typical corner, with its figures printed:

    make typical

The tests and the whole sign-off, as CI runs them:

    make check

Both build everything they need from source (xschem netlists of the cells, the sequencer through
Yosys, the loop cuts of the stability bench, the preamplifier's layout through Magic, the model
through OpenVAF). They need ngspice 45, xschem, Yosys, Magic, Icarus Verilog, OpenROAD with its
flow scripts in `$FLOW_HOME`, OpenVAF, Python 3 with numpy, scipy, matplotlib, pytest and KLayout's
Python module, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this
workplace. `make
check` signs off `signoff/preamp.toml` (the drawn preamplifier alone) and `signoff/channel.toml`
(the channel). `signoff` judges every figure against the specification. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts that are not
built yet, are listed in `signoff/pending` with their reasons, and CI prints that list.
