import os

import numpy as np

from measure import events, scenario
from measure.wave import MeasureError, emit, load

TEST_START = 3e-6         # t_test of the deck
PULSES = TEST_START + np.arange(1, 11) * 1e-6
WITHIN = 0.05


def held_amplitudes(data):
    t, track = data["track"]
    level = scenario.logic_level(t, track)
    edges = events.crossings(t, track, level, "fall")
    amplitudes = []
    for arrival in PULSES:
        after = edges[edges > arrival]
        if after.size == 0:
            raise MeasureError(f"no hold after the pulse at {arrival * 1e6:.1f} us")
        amplitudes.append(scenario.held_amplitude(t, data["outq"][1], arrival, float(after[0])))
    return np.array(amplitudes)


def evaluate(overloaded, reference):
    hit, clean = held_amplitudes(overloaded), held_amplitudes(reference)
    if np.any(clean <= 0):
        raise MeasureError("a reference pulse shows no held amplitude")
    error = hit / clean - 1
    bad = np.nonzero(np.abs(error) > WITHIN)[0]
    recovered = PULSES[0] if bad.size == 0 else (PULSES[bad[-1] + 1] if bad[-1] + 1 < PULSES.size else None)
    if recovered is None:
        raise MeasureError("no test pulse held within 5% after the overload")
    # the hold strobe swings over the same logic supply as the discriminator's output
    t, disc = overloaded["disc"]
    level = scenario.logic_level(t, overloaded["track"][1])
    # the overload's arrival is where IN reaches its lowest level, before the first test pulse
    t_in, v_in = overloaded["in"]
    early = (t_in > TEST_START) & (t_in < PULSES[0] - 0.1e-6)
    arrival = float(t_in[early][np.argmin(v_in[early])])
    # the discriminator's time high from the overload up to the first test pulse, which fires it too
    window = (t[:-1] > TEST_START) & (t[:-1] < PULSES[0])
    figures = {"recovered_us": (recovered - arrival) * 1e6,
               "disc_high_us": float(np.sum(np.diff(t)[(disc[:-1] > level) & window])) * 1e6}
    for k, value in enumerate(error, 1):
        figures[f"error_{k}us_pct"] = value * 100
    return figures


def main():
    folder = scenario.run_dir()
    overloaded = load(os.path.join(folder, "overload.txt"), ["track", "outq", "disc", "in"])
    reference = load(os.path.join(folder, "overload_reference.txt"), ["track", "outq", "disc"])
    for name, value in evaluate(overloaded, reference).items():
        emit(name, value)


if __name__ == "__main__":
    scenario.main_guard(main)
