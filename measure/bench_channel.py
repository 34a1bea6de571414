"""Figures of the whole-channel bench: errors, wake time and held amplitudes."""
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

    amplitudes = []
    for charge in charges:
        edge = scenario.hold_after(t, hold, level, charge)
        amplitudes.append(scenario.held_amplitude(t, outq, charge, edge))
    ratio = amplitudes[1] / amplitudes[0] if amplitudes[0] > 0 else float("inf")
    if abs(ratio / RATIO_EXPECTED - 1) > RATIO_TOLERANCE:
        errors += 1

    return {
        "errors": errors,
        "ready_us": (ready_time - wake) * 1e6,
        "amp_160fc_mv": amplitudes[0] * 1e3,
        "amp_1600fc_mv": amplitudes[1] * 1e3,
        "amp_ratio": ratio,
        "triggers": trig_rises.size,
    }


def main():
    names = ["pd", "trig", "ready", "outq", "hold", "q_small", "q_large"]
    data = load(os.path.join(scenario.run_dir(), "channel.txt"), names)
    figures = evaluate(data)
    emit("errors", figures["errors"])
    for name in ("amp_160fc_mv", "amp_1600fc_mv", "amp_ratio", "triggers"):
        emit(name, figures[name])
    if figures["ready_us"] == figures["ready_us"]:
        emit("ready_us", figures["ready_us"])


if __name__ == "__main__":
    scenario.main_guard(main)
