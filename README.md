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

Figures from the whole sign-off of a clean clone of commit fe5e88b (`make check`, every corner, 8
mismatch samples where a row has samples), unless the row says otherwise; the clean-clone run of
commit 779ff54 before it gave the same figures but for the power bench, which stopped there at
slow_cold and 85 C where its sleep edge fell on a clock edge. Both ended SIGNOFF PASS for the
preamplifier. The preamplifier is simulated from its extracted layout (capacitance only) in every
channel bench; every other block is simulated from its schematic with estimated wire loads.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| trigger_fires_50fc, trigger_quiet_15fc | 1 and 0 pulses | 1 and 0 in all 24 runs | trigger, every corner, 8 samples | met |
| threshold_over_noise | 5 sigma | 21.9 sigma worst (fast_hot), 21.9 to 31.6 | trigger, every corner, 8 samples | met |
| fast_enc | 2 fC | 1.04 to 1.16 fC at tt, 1.23 fC worst (slow_cold, 85 C) | enc, every corner at -20, 27, 85 C | met |
| input_impedance | 500 ohm | 197 to 210 ohm at tt, 228 ohm worst (slow_cold, 85 C) | zin, every corner at -20, 27, 85 C, extracted preamplifier | met |
| gain_code_linearity | 2% | 0.24 to 0.42% at tt, 0.31 to 0.50% at slow_cold, 0.24 to 0.30% at fast_hot | gaincode, every corner, 8 samples | met |
| slow_nonlinearity | 2% FS | 0.34% FS at tt, 0.64% FS worst (slow_cold) | linearity, every corner | met |
| wakeup_time | 2 us | 1.85 us at every corner (READY 1.65 us after release) | wakeup, every corner | met |
| wakeup_settled | 5% | 3.1% at tt, 4.7% at fast_hot, 9.9% at slow_cold | wakeup, every corner | open |
| quiet_before_ready | 0 events | 0 at every corner | wakeup, every corner | met |
| trigger_right_after_ready (own row) | 1 pulse | 0 at every corner | wakeup, every corner | open |
| power_active | 5 mW | 3.60 mW (code 15), 2.65 mW at code 0 | power, tt | met |
| power_down_current | 2 uA | 1.32 uA at tt and 85 C, 1.80 uA worst (fast_hot, 85 C) | power, every corner at 85 C | met |
| function_typical, function_corners | 0 errors | 0 at every corner (ratio 9.87 at tt) | channel, every corner | met |
| phase margins (input, fast, slow, bias) | 45 deg | 59.2, 114.9, 64.5 and 83.0 deg at tt; worst 56.5 (input loop, fast_hot) | stability, every corner | met |
| preamp_input_impedance (`signoff/preamp.toml`) | 500 ohm | 182 to 227 ohm | preamp_zin, drawn preamplifier, every corner at -20, 27, 85 C | met |
| model_agreement, logic rows | | not built yet | | open |

The stretch rows gate nothing: ENC reaches 0.99 to 1.23 fC against the stretch 1 fC, and the
wake-up 1.85 us against 1 us. IS sits within -2.3 to +5.2 mV of its return at codes 0 and 15 in
every sample and IF 0.13 to 0.79 V under its own (gaincode and trigger benches of the same run). The gain-code bench gave a value in all 24 runs
in both of these runs; in the clean-clone run of commit 20a3534 one run at slow_cold lost its
operating point at one gain code (`operating_point`).

Rows marked open are listed, with their reasons, in `signoff/pending`.

The slow shaper's RC cell is set by a DC servo: a wake stage drives the source's gate through a
series resistor into an integrating capacitor until FILT_H, and a 6 nA hold stage integrates on the
same capacitor after it, so no standing current flows in the cell's resistor and IS sits within a
few millivolts of its return in every sample. The fast shaper keeps its fixed source: the same
servo worked there in a wake-up run, but ngspice did not find its awake operating point, so IF
still sits 0.1 to 0.8 V under its return and FAST is still settling at READY
(`trigger_right_after_ready`). The first pulse after READY holds within 5% at tt and fast_hot but
not yet at slow_cold (`wakeup_settled`). The failure notes in `doc/failures.rst` give the details.

The trigger, noise and input-impedance benches carry the fast path alone (bias, preamplifier, fast
shaper, discriminator), and the gain-code and linearity benches the slow path alone (bias,
preamplifier, slow shaper, track-and-hold); the other copy of the preamplifier drains into a stand-in
for its cell. The slow-path benches start with the servo in its wake mode, as the channel does, and
raise FILT_H 90 ns before the charge.

### Drawn preamplifier

The preamplifier and its mirror array are drawn by `layout/preamp.tcl` (Magic, the kit's device
generators) and signed off alone by `signoff/preamp.toml`: zero DRC errors, 97 devices and 12 ports
matched in LVS, 94,650 um², and its input impedance at 10 MHz on the extracted view between 182 and
227 ohm over the corners and temperatures (limit 500 ohm). `layout/README.md` has the floorplan, and
`make doc/preamp_layout.png` redraws the picture below.

![Preamplifier layout](doc/preamp_layout.png)

### Input window at both extremes

From `make headroom` at slow_cold and at fast_hot (schematic), a 4.8 pC pulse at code 0 and a
1.67 pC pulse at code 15, both full scale at the mirror output. Recorded on the design up to commit
fe63506, before the slow servo, which now holds IS near its return of about 1.9 V; not run again
since.

| Node | slow_cold, code 0 | slow_cold, code 15 | fast_hot, code 0 | fast_hot, code 15 |
|---|---|---|---|---|
| X at rest / lowest | 2.171 / 2.089 V | 2.171 / 2.144 V | 2.968 / 2.876 V | 2.968 / 2.938 V |
| Y at rest / lowest | 1.945 / 1.533 V | 1.945 / 1.769 V | 2.681 / 2.218 V | 2.681 / 2.483 V |
| Drain of the output copies, lowest | 2.036 V | 2.038 V | 2.764 V | 2.769 V |
| D1 (N1 diode), highest | 1.389 V | 1.379 V | 1.345 V | 1.339 V |
| IF at rest | 1.368 V | 1.179 V | 1.205 V | 0.523 V |
| IS at rest / lowest | 1.417 / 0.730 V | 1.292 / 0.596 V | 1.240 / 0.422 V | 0.865 / 0.173 V |
| SLOW, highest | 1.523 V | 1.515 V | 1.674 V | 1.477 V |
| OUTQ, highest | 2.573 V | 2.567 V | 2.580 V | 2.377 V |

The replica that biases M2 keeps it 0.105 V (slow_cold) to 0.131 V (fast_hot) above its saturation
voltage at rest, and M1 keeps 0.094 V above its own at the full-scale peak at fast_hot, with the
copies at 0.13 V (scratch transient of the front end with the devices' saturation voltages). At
fast_hot and code 15 the slow copy leaves saturation at the full-scale peak, because IS rests at
0.87 V there instead of near its return; this is the RC-cell level above.

### CPU time

The clean-clone run of commit fe5e88b took 29 minutes on 8 cores and 202 CPU-minutes (user time of
`.ci/run` by `/usr/bin/time`, the build included), against the 150 CPU-minutes that the project
allows itself; the item is open. The minutes of each bench are the wall times of its runs, each a
single-threaded ngspice on its own core, summed from the run folders of that sign-off.

| Bench | Runs in a whole sign-off | Minutes | Minutes a run |
|---|---|---|---|
| gaincode | 24 (3 corners, 8 samples) | 77.5 | 3.2 |
| power | 4 | 40.6 | 10.2 |
| trigger | 24 (3 corners, 8 samples) | 24.8 | 1.0 |
| wakeup | 3 | 23.2 | 7.7 |
| channel | 3 | 15.0 | 5.0 |
| trigger under the planted fault | 24 | 12.7 | 0.5 |
| enc | 9 (3 corners, 3 temperatures) | 8.3 | 0.9 |
| linearity | 3 | 4.8 | 1.6 |
| zin | 9 (3 corners, 3 temperatures) | 1.7 | 0.2 |
| stability | 3 | 1.3 | 0.4 |

The gain-code bench now carries the slow path alone and the trigger bench the fast path alone; the
power, wake-up and channel benches are over the 3 minutes a run that the plan allows and are next
to cut (the power bench runs 15 us at a largest step of 0.5 ns).

## Recorded runs

These runs are outside CI. Their results are kept here, failures too.

**Power-up** (`make powerup`, tt, schematic with the extracted preamplifier; recorded on the design
up to commit fe63506, with READY one clock after FILT_H and before the slow servo; not run again
since). PD is
held low and each supply ramps from 0 over 2 us, the other one 3.8 us later.

| First supply | READY rises | READY before both supplies are up | 3.3 V controls high early | Triggers | VDDA when BIAS_OK rises |
|---|---|---|---|---|---|
| VDDA | once, 0.35 us after both are up | no | none | 0 | 3.30 V |
| VDDD | once, 0.75 us after both are up | no | none | 0 | 3.00 V, on the ramp |

The VDDA monitor in the bias block holds BIAS_OK low until VDDA passes its rising trip, which a DC
sweep of the bias block put between 2.837 and 2.853 V at tt, slow_cold and fast_hot and over 8
mismatch samples, with 46 to 52 mV of hysteresis. READY no longer rises during the ramp.

**Gain code while awake** (`make codechange`, tt; recorded on the design up to commit fe63506,
not run again since). The channel wakes at code 0, and G goes to 15
while READY is high and a 160 fC pulse is held. The code reaches the analog side only 1.35 ns
after PD goes high, never while READY is high. Only the three pulses trigger, the held pulse moves
by 0.075 mV across the change and FAST by 0.7 mV, and a pulse after the change holds within 0.43%
of one before it (34.69 against 34.55 mV). After a sleep and a second wake the same pulse holds
2.80 times higher, 2.6% under the 1 + 15/8 = 2.875 of the code.

**Overstress** (`make overstress`, fast_hot, 3.6 V, first cut, not run again on this version).
Through a wake and a full-scale pulse, 150 of the 243 sg13_hv devices saw more than the kit's
3.3 V between two of their terminals at some moment, the worst 3.73 V on the discriminator's
output stage. We accept the 3.6 V of the specified supply range on these gates and keep the list
for the datasheet.

**Overload** (`make overload`, tt, gain code 0; recorded on the design up to commit fe63506, not
run again since). A 48 pC pulse, ten times full scale, arrives at 0.3 us, and 160 fC pulses follow
every microsecond, each held and compared with the same pulse in a run without the overload. IN falls to 0.66 V, the discriminator stays high for 0.98 us, and the
held 160 fC pulses come out 90%, 27%, 7.4% and 2.1% high at 1, 2, 3 and 4 us, then within 0.6%.
The channel holds a 160 fC pulse within 5% again 3.7 us after the overload.

Not made yet: the crossings record (`make crossings` runs it), the 200-sample mismatch run and the
supply-step run; each is an open item.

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
| OUTQ | output | analog, 1.6 to 2.6 V | held charge voltage into 5 pF |
| VDDA, VSSA | supply | 3.0 to 3.6 V | analog, sg13_hv devices |
| VDDD, VSSD | supply | 1.08 to 1.32 V | logic, sg13g2_stdcell |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: preamp, bias, shaper_fast, shaper_slow, discri, trackhold, lvlup, lvldn |
| `netlist/` | hand-written SPICE above them: `frontend` (every analog block) and `channel` (the top) |
| `rtl/` | the wake-up sequencer in SystemVerilog, and its build rules |
| `flow/` | Yosys synthesis of the sequencer and the writer of its transistor netlist |
| `benches/` | one ngspice deck a bench, the shared test bed, and the recorded runs |
| `measure/` | Python that the benches run after ngspice, with its tests in `tests/` |
| `layout/` | the Magic script of the preamplifier, its GDS finishing step and its picture |
| `signoff/` | the sign-off configurations, the copied limits and the open items |
| `tests/` | pytest tests of the measurement and build code, and the planted faults |
| `doc/` | the design review and the design failures |

## Use

The channel at the typical corner, with its figures printed:

    make typical

The tests and the whole sign-off, as CI runs them:

    make check

Both build everything they need from source (xschem netlists of the cells, the sequencer through
Yosys, the loop cuts of the stability bench, the preamplifier's layout through Magic). They need
ngspice 45, xschem, Yosys, Magic, Python 3 with numpy, scipy, pytest and KLayout's Python module,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. `make
check` signs off `signoff/preamp.toml` (the drawn preamplifier alone) and `signoff/channel.toml`
(the channel). `signoff` judges every figure against the specification. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts that are not
built yet, are listed in `signoff/pending` with their reasons, and CI prints that list.
