# Verilog-A model of the preamplifier and shapers

`channel.va` holds three modules for OpenVAF: the preamplifier, the slow shaper and the fast
shaper. They are linear, continuous-time and carry the signal only. Standing currents, the servos'
wake and hold modes and every large-signal limit are left out. `make model` compiles them to
`build/model/channel.osdi`.

Apart from the slow copy's ratio of 0.5, the model holds no fixed numbers. At each corner the
`model` bench (`measure/bench_model.py`) simulates the blocks of the circuit, fits the parameters
to their responses and writes the cards into its decks. The preamplifier is the merged extraction
that every channel bench uses, and the shapers, the bias and the track-and-hold are schematics.

## Equations

The preamplifier holds IN at its rest level behind a resistance and an inductance, which stand for
the input loop. The current it supplies to IN is mirrored with gain `gain * (1 + G/8)` through a
pole pair, and the N1 current is copied into IF and IS. Each copy has an output conductance about
its rest level.

| Module | Parameter | Meaning | Taken from |
|---|---|---|---|
| `preamp_va` | `v_in`, `r_in`, `l_in` | IN at rest, input loop | operating point, Z(IN) fitted over 1 to 20 MHz |
| | `gain`, `f_mirror`, `q_mirror` | mirror at code 0, pole pair | slow-copy current gain, fitted up to 150 MHz |
| | `copy_fast`, `copy_slow` | copies of the N1 current | ratio of the two current gains, `copy_slow` = 0.5 as drawn |
| | `g_fast`, `g_slow`, `v_if`, `v_is` | output conductance of each copy about its rest level | AC current into IF and IS for a volt on each, 0.3 to 3 MHz |
| `shaper_slow_va` | `r_cell`, `tau_cell`, `v_return` | RC cell at IS | fit of the IS swing, fit of SLOW, operating point |
| | `gain`, `tau_zero`, `tau_pole`, `tau` | CR-RC⁴ with a pole-zero | fit of SLOW |
| | `v_offset` | SLOW at rest above VHALF | operating point |
| `shaper_fast_va` | as the slow shaper | CR-RC², no pole-zero | fit of FAST |

The shaper's output above its reference is

    V(SLOW) - V(VHALF) - v_offset = K * s*tau_cell/(1 + s*tau_cell) * (1 + s*tau_zero)/(1 + s*tau_pole) / (1 + s*tau)^4 * i(IS)

with `K = gain * r_cell`, and the same with two sections for FAST about VREFF. SLOW and FAST only
sense VHALF and VREFF, so the model loads neither bias line.

## How the parameters are taken

The bench runs five decks at the corner, one after the other, each with one ngspice thread:

1. The slow path of the gain-code bench (`rig_slow`) at code 0, with 160 fC and without charge.
2. The preamplifier alone with IF and IS held at their levels in that path: an AC current into IN
   beside the 20 pF detector, then an AC volt on IF and IS.
3. The slow shaper and the track-and-hold alone, with the slow copy's standing current out of IS
   and an anode pulse of 80 fC into IS through an ammeter, and the same run without charge.
4. The fast shaper alone in the same way with 50 fC.
5. The slow path on the model (`rig_model`: model preamplifier and shapers, transistor bias and
   track-and-hold), with 160 fC and without charge.

FILT_H rises 90 ns before each charge, as in the gain-code bench. The shapers are fitted to the
response less the run without charge, against the current measured into the cell, over 30 ns
before to 500 ns after the charge. The time constants are kept in the order `tau_cell > tau_zero >
tau_pole > tau`, since otherwise the cell and the pole can trade places with the same response.
`tau_cell` is capped at 2 us. A 500 ns window cannot tell longer values apart, and a longer window
fits worse, because the slow servo ends the tail in a ramp rather than an exponential.

`slow_error_pct` compares the held amplitudes of steps 1 and 5, each less its own run without
charge. The runs without charge hold a pedestal of -6.4 mV in the circuit and +3.7 mV on the model
at tt, against 35 mV of signal. It comes from what settles after FILT_H: the bias lines in both
paths, and the slow servo's handover, which the model leaves out, in the circuit only. Left in,
the 10.1 mV between the two pedestals would be 29% of the signal.

## Results

From the `model` bench at each corner in the clean-clone sign-off of commit b8b100d.

| Corner | Held for 160 fC, circuit | Held, model | slow_error_pct | CPU time of a run |
|---|---|---|---|---|
| tt | 35.04 mV | 35.57 mV | 1.50% | 41 s |
| slow_cold | 31.48 mV | 31.91 mV | 1.39% | 48 s |
| fast_hot | 36.78 mV | 37.10 mV | 0.86% | 43 s |

| Fitted parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| `r_in`, `l_in` | 192 ohm, 862 nH | 203 ohm, 819 nH | 181 ohm, 944 nH |
| `gain`, `copy_fast` | 1.050, 0.989 | 1.057, 0.984 | 1.028, 0.991 |
| `f_mirror`, `q_mirror` | 85.6 MHz, 0.60 | 87.1 MHz, 0.60 | 81.3 MHz, 0.60 |
| slow copy: standing current, output resistance | 27.8 uA, 576 kohm | 25.4 uA, 571 kohm | 30.9 uA, 587 kohm |
| slow `K`, `r_cell` | 46.3 kohm, 314 kohm | 46.0 kohm, 431 kohm | 45.9 kohm, 225 kohm |
| slow `tau_cell`, `tau_zero`, `tau_pole`, `tau` | 1353, 185, 86, 37.9 ns | 2000, 285, 145, 41.5 ns | 885, 128, 38, 37.8 ns |
| slow fit, rms residual over the peak | 0.71% | 0.73% | 1.05% |
| fast `K`, `tau_cell`, `tau` | 254 kohm, 254 ns, 26.0 ns | 269 kohm, 321 ns, 29.7 ns | 240 kohm, 190 ns, 22.6 ns |
| fast fit, rms residual over the peak | 1.58% | 1.22% | 2.27% |

The slow `tau_cell` sits at its 2 us cap at slow_cold, and at fast_hot the pole has moved onto
`tau`, so the pole-zero there acts as a fifth RC section. The CPU times are the wall times of the bench's
run folder at each corner in that sign-off, one ngspice thread, the five decks and the fits
included.

The remaining error is mostly the fit of the slow shaper, which peaks 1.1 to 1.3% high with four
equal sections. The slow response is not a CR-RC²: with two equal sections and no pole-zero the
fit is 23% low at the hold, and with three 9% low.

Without the copies' output conductance the model held 3.4% high at tt. The slow copy's 570 kohm
sits across the cell, whose effective resistance at IS is about 300 kohm, and takes 2.7% of the
charge before the hold.

## Records on the model

Both run at tt with the fitted model and the transistor bias and track-and-hold
(`make model-linearity`, `make model-pileup`).

**Linearity** (`make model-linearity`, 7.3 CPU-minutes). At each code the preamplifier's AC run
is repeated at that code, and seven charges from 0 to the code's full scale of 4.8 pC / (1 + G/8)
are held, as in the linearity bench.

| Code | Full scale | Nonlinearity | Gain | Held at full scale |
|---|---|---|---|---|
| 0 | 4.80 pC | 0.021% FS | 221.6 mV/pC | 1068 mV |
| 1 | 4.27 pC | 0.021% FS | 249.1 mV/pC | 1067 mV |
| 2 | 3.84 pC | 0.021% FS | 276.5 mV/pC | 1066 mV |
| 3 | 3.49 pC | 0.021% FS | 303.8 mV/pC | 1065 mV |
| 4 | 3.20 pC | 0.021% FS | 331.0 mV/pC | 1064 mV |
| 5 | 2.95 pC | 0.021% FS | 358.2 mV/pC | 1063 mV |
| 6 | 2.74 pC | 0.020% FS | 385.4 mV/pC | 1061 mV |
| 7 | 2.56 pC | 0.020% FS | 412.5 mV/pC | 1060 mV |
| 8 | 2.40 pC | 0.020% FS | 439.5 mV/pC | 1059 mV |
| 9 | 2.26 pC | 0.020% FS | 466.5 mV/pC | 1058 mV |
| 10 | 2.13 pC | 0.020% FS | 493.5 mV/pC | 1057 mV |
| 11 | 2.02 pC | 0.020% FS | 520.5 mV/pC | 1056 mV |
| 12 | 1.92 pC | 0.019% FS | 547.3 mV/pC | 1055 mV |
| 13 | 1.83 pC | 0.019% FS | 574.2 mV/pC | 1055 mV |
| 14 | 1.75 pC | 0.019% FS | 601.1 mV/pC | 1054 mV |
| 15 | 1.67 pC | 0.018% FS | 628.0 mV/pC | 1053 mV |

The gain at code 15 is 2.833 times that at code 0 (2.875 by the code), and the gains deviate from
a straight line over the codes by 0.37% at most, which the gain-code bench puts at 0.25 to 0.50%
on the transistors. Since the model is linear, the nonlinearity is the track-and-hold's alone. The
0.34% FS of the linearity bench therefore comes from the preamplifier and the slow shaper, which
the model leaves out.

**Pile-up** (`make model-pileup`, 30 CPU-minutes). A 160 fC pulse is held 101 us into the run,
after 160 fC pulses at a regular spacing (back over 20 us, or one period at the lowest rates) or
at Poisson times over the 20 us before it, 10 seeded trials a rate. Its error is against the same
pulse alone (38.75 mV). "Own baseline" is the held amplitude as the benches define it, against
OUTQ 30 ns before the pulse, and "fixed pedestal" is the held level against that of the pulse
alone.

| Rate | Regular, own baseline | Regular, fixed pedestal | Poisson, own baseline: mean, worst | Poisson, fixed pedestal: mean, worst | Poisson trials over 1% |
|---|---|---|---|---|---|
| 10 kHz | 0.00% | 0.00% | +0.005%, +0.05% | -0.003%, -0.03% | 0 of 10 |
| 100 kHz | +0.03% | +0.03% | -2.0%, -21% | -2.3%, -17% | 1 of 10 |
| 300 kHz | +0.06% | -0.26% | -0.4%, -32% | -3.3%, -13% | 5 of 10 |
| 1 MHz | +1.1% | -5.1% | -9.9%, -80% | -10.8%, -28% | 7 of 10 |
| 2 MHz | +9.1% | -15.3% | +5.2%, +66% | -13.0%, -51% | 9 of 10 |
| 5 MHz | -69% | -58% | +3.2%, +159% | -20%, +112% | 10 of 10 |

The slow pulse's undershoot (about a fifth of its peak, deepest some 320 ns after the charge) and
its tail set the regular rows, and a pulse that lands within a few hundred nanoseconds of the
measured one sets the worst Poisson trials. Pulses more than 20 us back are left out, since the
fitted response has fallen below 1e-5 of its peak there.

## Planted fault

`tests/faults/slow_feedback_capacitor.patch` draws the slow shaper's feedback capacitor 80 um wide
instead of 8 um. The slow pulse falls to about a quarter (8.5 mV held at tt) and peaks 30 ns
later, and the fit of four equal sections leaves 14.5% rms. `model_agreement` fails at every
corner, with 21.4% at tt, 29.4% at slow_cold and 9.5% at fast_hot (`signoff run --only faults`
on a configuration with this fault alone). With the fault, slow_nonlinearity (0.30% FS), the
phase margins and gain_code_linearity (0.43 to 0.59% in two samples) still pass at tt. Of the rows
we ran, only model_agreement bounds the slow gain and its peaking time.
