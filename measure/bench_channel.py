import math
import os

from measure import events, scenario
from measure.wave import emit, load

TRIG_WINDOW = (-10e-9, 300e-9)
RATIO_EXPECTED = 10.0
RATIO_TOLERANCE = 0.05


def evaluate(data):
    t, pd = data["pd"]
    level = scenario.logic_level(t, pd)
    trig, ready, outq, hold = (data[k][1] for k in ("trig", "ready", "outq", "hold"))
    charges = sorted(scenario.pulse_time(t, data[k][1]) for k in ("q_small", "q_large"))
    errors = 0

    wake = float(events.crossings(t, pd, level, "fall")[0])
    ready_rises = events.crossings(t, ready, level, "rise")
    if ready_rises.size != 1 or ready_rises[0] > charges[0]:
        errors += 1
        ready_time = float("nan")
    else:
        ready_time = float(ready_rises[0])

    trig_rises = events.crossings(t, trig, level, "rise")
    counted = 0
    for charge in charges:
        window = (trig_rises >= charge + TRIG_WINDOW[0]) & (trig_rises < charge + TRIG_WINDOW[1])
        counted += int(window.sum())
        if window.sum() != 1:
            errors += 1
    if trig_rises.size != counted:
        errors += 1

    # A hold without charge ahead of each pulse gives its pedestal, which a readout subtracts;
    # it also takes out a slow drift of the baseline.
    edges = events.crossings(t, hold, level, "rise")
    holds = [scenario.hold_after(t, hold, level, charge) for charge in charges]
    empty = [edge for edge in edges if not any(abs(edge - h) < 1e-9 for h in holds)]
    amplitudes, pedestals = [], []
    for charge, edge in zip(charges, holds):
        pedestals.append(scenario.pedestal_before(t, outq, empty, charge))
        amplitudes.append(scenario.held_amplitude(t, outq, charge, edge) - pedestals[-1])
    pedestal = pedestals[0]
    ratio = amplitudes[1] / amplitudes[0] if amplitudes[0] > 0 else float("nan")
    if not abs(ratio / RATIO_EXPECTED - 1) <= RATIO_TOLERANCE:
        errors += 1

    return {
        "errors": errors,
        "ready_us": (ready_time - wake) * 1e6,
        "amp_160fc_mv": amplitudes[0] * 1e3,
        "amp_1600fc_mv": amplitudes[1] * 1e3,
        "amp_ratio": ratio,
        "pedestal_mv": pedestal * 1e3,
        "triggers": trig_rises.size,
    }


def main():
    names = ["pd", "trig", "ready", "outq", "hold", "q_small", "q_large"]
    data = load(os.path.join(scenario.run_dir(), "channel.txt"), names)
    figures = evaluate(data)
    emit("errors", figures["errors"])
    # Figures that a failed run leaves undefined are already counted as errors.
    for name in ("amp_160fc_mv", "amp_1600fc_mv", "amp_ratio", "pedestal_mv", "triggers", "ready_us"):
        if math.isfinite(figures[name]):
            emit(name, figures[name])


if __name__ == "__main__":
    scenario.main_guard(main)
