import argparse

import numpy as np

from measure import events, fits, scenario
from measure.bench_model import CHARGE, FILTER, Model, SUPPLIES
from measure.spice import Session
from measure.wave import MeasureError, emit, load

# LINEARITY
FULL_SCALE = 4.8e-12
SHARES = (0, 0.0625, 0.125, 0.25, 0.5, 0.75, 1.0)     # of the code's full scale, as in the linearity bench
CODES = range(16)

# PILE-UP
RATES = (10e3, 100e3, 300e3, 1e6, 2e6, 5e6)
WINDOW = 20e-6          # Poisson pulses are drawn this far back from the measured one
TRIALS = 10
SEED = 20261223
SETTLE = 1e-6           # after FILT_H, before the first pulse
# Every run holds its 160 fC at the same time, one period of the lowest rate after the first pulse,
# because the pulse alone holds 0.3% more 1 us after FILT_H than 100 us after it.
ARRIVAL = SETTLE + max(1 / min(RATES), WINDOW)
SIGMA = 2.12330e-9      # the anode's 5 ns FWHM
PULSE_SPAN = 4          # sigmas sampled each side of a pulse
PULSE_STEP = 0.25e-9
TRAIN_STEP = "10n"      # largest step between pulses; every pulse point is a breakpoint


def linearity(session):
    model = Model(session, codes=CODES)
    slopes = []
    for code in CODES:
        full_scale = FULL_SCALE / (1 + code / 8)
        charges = [share * full_scale for share in SHARES]
        amplitudes = model.held(f"linearity_code{code}", charges, code)
        emit(f"inl_code{code}_pct_fs", fits.nonlinearity_fs(charges, amplitudes, full_scale))
        slope = np.polyfit(charges, amplitudes, 1)[0]
        emit(f"gain_code{code}_mv_per_pc", slope * 1e-12 * 1e3)
        emit(f"amp_fs_code{code}_mv", amplitudes[-1] * 1e3)
        slopes.append(slope)
    emit("worst_code_dev_pct", fits.worst_relative_deviation(list(CODES), slopes))
    emit("gain_ratio_code15", slopes[-1] / slopes[0])


def gaussian_train(times, charge):
    """PWL points of Gaussian pulses of one charge on a common grid, so that pulses that overlap add.

    Each pulse is sampled from zero to zero, and its trapezoids hold exactly its charge.
    """
    span = int(round(PULSE_SPAN * SIGMA / PULSE_STEP))
    steps = np.arange(-span - 1, span + 2)
    shape = np.exp(-(steps * PULSE_STEP) ** 2 / (2 * SIGMA ** 2))
    shape[0] = shape[-1] = 0.0
    shape *= charge / np.trapezoid(shape, dx=PULSE_STEP)
    samples = {}
    for time in times:
        centre = int(round(time / PULSE_STEP))
        if centre - span - 1 <= 0:
            raise MeasureError(f"a pulse at {time:g} s starts before the run")
        for step, value in zip(steps, shape):
            samples[centre + step] = samples.get(centre + step, 0.0) + value
    return [(0.0, 0.0)] + [(index * PULSE_STEP, samples[index]) for index in sorted(samples)]


def pwl(points):
    pairs = [f"{t:.6e} {v:.6e}" for t, v in points]
    lines = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def regular(rate):
    count = max(1, int(np.floor(WINDOW * rate)))
    return [k / rate for k in range(1, count + 1)]


def poisson(rate, generator):
    offsets, offset = [], 0.0
    while True:
        offset += generator.exponential(1 / rate)
        if offset > WINDOW:
            return offsets
        offsets.append(offset)


def held_train(session, model, name, offsets):
    """Held amplitude of 160 fC with pulses of 160 fC at the given offsets before it."""
    if offsets and max(offsets) > ARRIVAL - SETTLE:
        raise MeasureError(f"{name}: a pulse {max(offsets):g} s early starts before the run settles")
    arrival = round(ARRIVAL / PULSE_STEP) * PULSE_STEP
    train = gaussian_train([arrival] + [arrival - offset for offset in offsets], CHARGE)
    single = gaussian_train([arrival], CHARGE)
    monitor = [(t, v / max(v for _, v in single)) for t, v in single]
    stop = arrival + 0.6e-6
    session.run(name, f"Slow path on the model, 160 fC after {len(offsets)} others", f"""
{model.cards()}
.param t_q={arrival:.9e}
{SUPPLIES}
VTRK TRACKS 0 pwl(0 {{vddd}} {{t_q+hold_delay}} {{vddd}} {{t_q+hold_delay+1n}} 0)
{FILTER}
CDET IN 0 20p
IQ IN 0 {pwl(train)}
VMON MON 0 {pwl(monitor)}
XSP IN LOW LOW LOW LOW TRACKS FILS OUTQ VDDA VDDD rig_model
.control
optran 1 1 1 10n 10u 0
save v(outq) v(tracks) v(mon)
tran 0.2n {stop:.6e} 0 {TRAIN_STEP}
wrdata {name}.txt v(tracks) v(outq) v(mon)
.endc""")
    data = load(session.path(f"{name}.txt"), ["track", "outq", "monitor"])
    t, track = data["track"]
    edge = float(events.crossings(t, track, scenario.logic_level(t, track), "fall")[0])
    found = scenario.pulse_time(t, data["monitor"][1])
    if abs(found - arrival) > PULSE_STEP:
        raise MeasureError(f"{name}: the monitor peaks at {found:g} s, not at {arrival:g} s")
    outq = data["outq"][1]
    return scenario.held_amplitude(t, outq, arrival, edge), events.value_at(t, outq, edge + scenario.HOLD_SETTLE)


def pileup(session):
    model = Model(session)
    alone, level = held_train(session, model, "pileup_alone", [])
    if alone <= 0:
        raise MeasureError("160 fC alone holds no positive amplitude")
    emit("held_alone_mv", alone * 1e3)
    generator = np.random.default_rng(SEED)
    for rate in RATES:
        label = f"{rate / 1e3:g}khz"
        amplitude, held = held_train(session, model, f"pileup_regular_{label}", regular(rate))
        emit(f"regular_{label}_pct", (amplitude / alone - 1) * 100)
        emit(f"regular_{label}_fixed_pct", (held - level) / alone * 100)

        errors, fixed = [], []
        for trial in range(TRIALS):
            offsets = poisson(rate, generator)
            amplitude, held = held_train(session, model, f"pileup_poisson_{label}_{trial}", offsets)
            errors.append((amplitude / alone - 1) * 100)
            fixed.append((held - level) / alone * 100)
        errors, fixed = np.array(errors), np.array(fixed)
        emit(f"poisson_{label}_mean_pct", float(np.mean(errors)))
        emit(f"poisson_{label}_worst_pct", float(errors[np.argmax(np.abs(errors))]))
        emit(f"poisson_{label}_fixed_mean_pct", float(np.mean(fixed)))
        emit(f"poisson_{label}_fixed_worst_pct", float(fixed[np.argmax(np.abs(fixed))]))
        emit(f"poisson_{label}_over_1pct", int(np.count_nonzero(np.abs(errors) > 1)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the slow path on the Verilog-A model")
    parser.add_argument("record", choices=["linearity", "pileup"])
    args = parser.parse_args(argv)
    print("# model: Verilog-A preamplifier and shapers fitted at this corner, schematic track-and-hold and bias")
    {"linearity": linearity, "pileup": pileup}[args.record](Session())


if __name__ == "__main__":
    scenario.main_guard(main)
