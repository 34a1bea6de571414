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

| Row | Limit | Figure | Run and corner | Status |
|---|---|---|---|---|
| function_typical | 0 errors | 0 errors (READY 0.95 us after release, 2 triggers, ratio 9.94) | channel bench, `signoff run`, tt | met |
| function_corners | 0 errors | 0 errors at every corner | channel bench, `signoff run`, every corner | met |
| fast_enc | 2 fC | 1.13 fC at 27 C, 1.28 fC worst (fast_hot, 85 C) | enc bench, `signoff run`, every corner at -20, 27, 85 C | met |
| input_impedance | 500 ohm | 252 ohm at 27 C, 496 ohm worst (fast_hot, 85 C) | zin bench, `signoff run`, every corner at -20, 27, 85 C | met |
| power_active | 5 mW | 3.67 mW (code 15), 2.48 mW at code 0 | power bench, `signoff sim`, tt | met |
| power_down_current | 2 uA | 1.03 uA at tt and 85 C, 1.39 uA worst (fast_hot, 85 C) | power bench, `signoff run`, every corner at 85 C | met |
| wakeup_time | 2 us | 1.70 us at every corner (READY at 1.05 us) | wakeup bench, `signoff run`, every corner | met |
| wakeup_settled | 5% | 20.8% at tt, 23.5% worst (fast_hot) | wakeup bench, `signoff run`, every corner | open |
| quiet_before_ready | 0 events | 0 at every corner | wakeup bench, `signoff run`, every corner | met |
| trigger_right_after_ready (own row) | 1 pulse | 1 at tt and fast_hot, 0 at slow_cold | wakeup bench, `signoff run`, every corner | open |
| slow_nonlinearity | 2% FS | 0.63% FS at tt (208 mV/pC), 0.79% FS worst (fast_hot) | linearity bench, `signoff run`, every corner | met |
| trigger_fires_50fc, trigger_quiet_15fc | 1 and 0 pulses | 1 and 0 in every sample that ran at tt | trigger bench, `signoff run`, tt, 8 samples | open: some samples lose their operating point |
| threshold_over_noise | 5 sigma | 13.0 sigma worst sample at tt (4.1 mV rms at FAST) | trigger bench, `signoff run`, tt, 8 samples | open |
| gain_code_linearity | 2% | no value: operating points lost at some codes | gaincode bench, `signoff run`, tt, 8 samples | open |
| phase margins (input, fast, slow, bias) | 45 deg | 65.1, 92.8, 64.5 and 83.1 deg at tt; worst 60.2 (input, slow_cold) and 59.8 (slow amplifier, fast_hot) | stability bench, `signoff run`, every corner | met |
| model_agreement, logic rows | | not built yet | | open |

The typical-corner values asked for by the plan are ENC 1.13 fC, Zin 252 ohm at 10 MHz, 3.67 mW
active and 1.7 us of wake-up. The stretch rows are printed by every run and gate nothing: ENC
reaches 1.03 to 1.28 fC against the stretch 1 fC, and the wake-up 1.7 us against 1 us.

Every figure above is from the schematic, since no block is drawn yet. `signoff run` is the whole
sign-off of a clean clone that `make check` starts; `signoff sim` is the same bench at one corner
(`signoff sim signoff/channel.toml BENCH --corner tt`). Rows marked open are listed, with their
reasons, in `signoff/pending`. The whole sign-off of a clean clone ended SIGNOFF FAIL before its
open items were listed; every item it failed is now in `signoff/pending`. The channel bench pairs each pulse with a hold
without charge just ahead of it and subtracts that pedestal, as a readout would.

### Headroom at slow_cold

From `make headroom` (ss, wcs passives, 3.0 V, -20 C, schematic), a 4.8 pC pulse at code 0 and a
1.67 pC pulse at code 15, both full scale at the mirror output.

| Node | Code 0, 4.8 pC | Code 15, 1.67 pC | Limit it must respect |
|---|---|---|---|
| X (IN side of the loop) at rest / lowest | 2.196 / 2.112 V | 2.196 / 2.169 V | VDDA - X above the Vov of M1 at the peak |
| Y (gate of M1) at rest / lowest | 1.945 / 1.540 V | 1.945 / 1.773 V | X - Y above the saturation voltage of M2 |
| Drain of the output copies, lowest | 2.168 V | 2.169 V | VDDA - drain above the Vov of the copies at the peak |
| D1 (N1 diode), highest | 1.380 V | 1.369 V | under the cascode gate plus one threshold |
| IF at rest | 1.398 V | 1.244 V | above 0.5 V for the fast copy |
| IS at rest / lowest | 1.438 / 0.758 V | 1.333 / 0.645 V | above 0.5 V for the slow copy |
| SLOW, highest | 1.522 V | 1.515 V | |
| OUTQ, highest | 2.569 V | 2.563 V | 0.43 V under VDDA for the follower's source |

### CPU time of the benches

Wall time of one ngspice run on one thread, measured on an 8-core machine that was running other
benches at the same time. Trigger, gain code, ENC and Zin are from the `signoff run` of the
clean clone; the others from single `signoff sim` runs at tt.

| Bench | Runs in a whole sign-off | Minutes a run |
|---|---|---|
| trigger | 24 (3 corners, 8 samples) | 7.4 |
| gaincode | 24 (3 corners, 8 samples) | 7.2 |
| enc | 9 (3 corners, 3 temperatures) | 1.5 |
| zin | 9 (3 corners, 3 temperatures) | 0.4 |
| channel | 3 | 4.0 |
| wakeup | 3 | 5.2 |
| power | 4 | 4.9 |
| linearity | 3 | 3.0 |
| stability | 3 | 3.0 |

That is about 430 CPU-minutes, so a whole sign-off takes close to an hour on 8 cores, twice the
30-minute aim. Trigger, gain code, wake-up, power and channel are over 3 minutes a run and are the
ones to cut down before any sample is added.

## Recorded runs

These runs are outside CI. Their results are kept here, failures too.

**Power-up** (`make powerup`, tt, schematic). PD is held low and each supply ramps from 0 over
2 us, the other one 3.8 us later.

| First supply | READY rises | READY before both supplies are up | 3.3 V controls high early | Triggers |
|---|---|---|---|---|
| VDDA | once, 0.55 us after both are up | no | none | 0 |
| VDDD | once, 0.25 us before VDDA reaches 95% | yes, at VDDA of about 2.7 V | ARM_H and TRACK_H | 0 |

With VDDD first the logic waits for BIAS_OK, but the bias reference already flows while VDDA is
still ramping, so READY comes at about 2.7 V, below the specified range. No trigger and no hold
came out in either order. A supply monitor on VDDA in the BIAS_OK path is the fix, and it is on
the list of open items.

**Overstress** (`make overstress`, fast_hot, 3.6 V, schematic). Through a wake and a full-scale
pulse, 150 of the 243 sg13_hv devices see more than the kit's 3.3 V between two of their
terminals at some moment. Most are rail-to-rail: the level shifters (48), the gain switches and
sleep switches of the preamplifier (53 with its clamp and off-state mirror units), the bias block
(23) and the discriminator output (16). The worst is 3.73 V, on the discriminator's output stage,
where the edge overshoots the supply. The run writes the full list to `overstress.txt` in its run
folder. We accept the 3.6 V of the specified supply range on these gates and keep this list for the
datasheet.

## Ports

| Pin | Direction | Level | Use |
|---|---|---|---|
| IN | input | analog, about 2.2 to 2.9 V | anode; the tube pulls current out of the pin |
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
| `signoff/` | the sign-off configuration, the copied limits and the open items |
| `doc/` | the design review and the design failures |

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
