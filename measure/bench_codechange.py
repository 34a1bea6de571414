import os

import numpy as np

from measure import events, scenario
from measure.wave import MeasureError, emit, load

NAMES = ["pd", "trig", "ready", "outq", "hold", "g3", "g_h3", "fast", "q_first", "q_second", "q_third"]
TRIG_WINDOW = (-10e-9, 300e-9)
FAST_WINDOW = 50e-9         # FAST is compared this long either side of the code change
HOLD_END_MARGIN = 20e-9     # last held reading this long before the hold ends
GAIN_TOP = 1 + 15 / 8


def evaluate(data):
    t, pd = data["pd"]
    level = scenario.logic_level(t, pd)
    trig, ready, outq, hold, g3, g_h3, fast = (data[k][1] for k in ("trig", "ready", "outq", "hold", "g3", "g_h3",
                                                                      "fast"))
    charges = [scenario.pulse_time(t, data[k][1]) for k in ("q_first", "q_second", "q_third")]
    change = events.first_rise(t, g3, level)
    sleep = events.first_rise(t, pd, level, after=change)
    ready_rises = events.crossings(t, ready, level, "rise")
    if ready_rises.size != 2:
        raise MeasureError(f"READY rose {ready_rises.size} times, expected once at each wake")
    if not ready_rises[0] < charges[0] < change < charges[1] < sleep < ready_rises[1] < charges[2]:
        raise MeasureError("the events of the run are out of their planned order")

    # Triggers outside the window of a pulse
    trig_rises = events.crossings(t, trig, level, "rise")
    near_pulse = np.zeros(trig_rises.size, dtype=bool)
    for charge in charges:
        near_pulse |= (trig_rises >= charge + TRIG_WINDOW[0]) & (trig_rises < charge + TRIG_WINDOW[1])

    # G_H3 must stay put while READY is high
    high_level = max(g_h3) / 2
    code_edges = np.concatenate([events.crossings(t, g_h3, high_level, d) for d in ("rise", "fall")])
    ready_high = np.interp(code_edges, t, ready) > level
    code_applied = events.first_rise(t, g_h3, high_level, after=change)

    # The held first pulse across the change
    hold_edges = events.crossings(t, hold, level, "rise")
    hold_ends = events.crossings(t, hold, level, "fall")
    pulse_holds = [scenario.hold_after(t, hold, level, charge) for charge in charges]
    first_end = float(hold_ends[hold_ends > pulse_holds[0]][0])
    if not pulse_holds[0] + scenario.HOLD_SETTLE < change < first_end - HOLD_END_MARGIN:
        raise MeasureError("the code change does not fall within the settled hold of the first pulse")
    held_before = events.value_at(t, outq, pulse_holds[0] + scenario.HOLD_SETTLE)
    held_after = events.value_at(t, outq, first_end - HOLD_END_MARGIN)

    # FAST still drifts after the wake, so the step is the change of its rise across the code change
    fast_at = [events.value_at(t, fast, change + k * FAST_WINDOW) for k in (-1, 0, 1)]
    fast_step = (fast_at[2] - fast_at[1]) - (fast_at[1] - fast_at[0])

    empty = [edge for edge in hold_edges if not any(abs(edge - h) < 1e-9 for h in pulse_holds)]
    amplitudes = [scenario.held_amplitude(t, outq, charge, edge) - scenario.pedestal_before(t, outq, empty, charge)
                  for charge, edge in zip(charges, pulse_holds)]
    if amplitudes[0] <= 0:
        raise MeasureError("the first pulse shows no held amplitude")
    ratio = amplitudes[2] / amplitudes[0]

    return {
        "ready_rises": ready_rises.size,
        "pulse_triggers": int(near_pulse.sum()),
        "stray_triggers": int((~near_pulse).sum()),
        "code_edges_while_ready": int(ready_high.sum()),
        "code_applied_after_sleep_ns": (code_applied - sleep) * 1e9,
        "held_shift_mv": (held_after - held_before) * 1e3,
        "fast_step_mv": fast_step * 1e3,
        "amp_first_mv": amplitudes[0] * 1e3,
        "amp_second_mv": amplitudes[1] * 1e3,
        "second_vs_first_pct": (amplitudes[1] / amplitudes[0] - 1) * 100,
        "amp_third_mv": amplitudes[2] * 1e3,
        "third_ratio": ratio,
        "third_ratio_error_pct": (ratio / GAIN_TOP - 1) * 100,
    }


def main():
    data = load(os.path.join(scenario.run_dir(), "codechange.txt"), NAMES)
    for name, value in evaluate(data).items():
        emit(name, value)


if __name__ == "__main__":
    scenario.main_guard(main)
