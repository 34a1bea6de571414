import os

import numpy as np

from measure import events, scenario
from measure.wave import MeasureError, emit, load

NAMES = ["pd", "trig", "ready", "outq", "hold", "fast", "vth", "disc", "in", "gate", "vdda", "q_first", "q_second"]
TRIG_WINDOW = (-10e-9, 300e-9)
STEP_WINDOW = 0.9e-6        # held level, IN and triggers are read this long after a step
EARLY = 50e-9               # IN and M2's gate line just after a step, near the peak of FAST
FAST_WINDOW = 300e-9        # FAST's departure from a straight line fitted over FAST_FIT before a step
FAST_FIT = 100e-9
STEP_LEAD = 100e-9          # IN and the gate line before a step, averaged over this long
HELD_FIT = 400e-9           # the held level droops, so a line fitted this long before a step is its reference
HOLD_END_MARGIN = 20e-9     # last held reading this long before the hold ends
SMALLEST_STEP = 1e-3


def supply_steps(t, vdda):
    low, high = float(np.min(vdda)), float(np.max(vdda))
    if high - low < SMALLEST_STEP:
        raise MeasureError("VDDA shows no step")
    middle = (low + high) / 2
    rises, falls = events.crossings(t, vdda, middle, "rise"), events.crossings(t, vdda, middle, "fall")
    if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
        raise MeasureError(f"VDDA rises {rises.size} and falls {falls.size} times, expected once each, up first")
    return float(rises[0]), float(falls[0])


def fast_response(t, fast, step):
    """FAST's largest departure after a step, that toward the threshold, and the highest level it reaches.

    FAST still drifts after the wake and the undershoot of a pulse, so the departure is taken from a
    line fitted just before the step rather than from a fixed level.
    """
    before = (t >= step - FAST_FIT) & (t < step)
    after = (t >= step) & (t <= step + FAST_WINDOW)
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
        raise MeasureError(f"too few FAST samples around the step at {step:g} s")
    slope, offset = np.polyfit(t[before] - step, fast[before], 1)
    departure = fast[after] - (offset + slope * (t[after] - step))
    peak = float(departure[np.argmax(np.abs(departure))])
    return peak, max(float(np.max(departure)), 0.0), float(np.max(fast[after]))


def shift(t, v, step):
    """Change of a node from just before a step to EARLY and to STEP_WINDOW after it."""
    before = events.mean_between(t, v, step - STEP_LEAD, step)
    return events.value_at(t, v, step + EARLY) - before, events.value_at(t, v, step + STEP_WINDOW) - before


def evaluate(data):
    t, pd = data["pd"]
    level = scenario.logic_level(t, pd)
    trig, ready, outq, hold, fast, vth, disc, anode_in, gate, vdda = (
        data[k][1] for k in ("trig", "ready", "outq", "hold", "fast", "vth", "disc", "in", "gate", "vdda"))
    charges = [scenario.pulse_time(t, data[k][1]) for k in ("q_first", "q_second")]
    up, down = supply_steps(t, vdda)
    ready_rises = events.crossings(t, ready, level, "rise")
    if ready_rises.size != 1:
        raise MeasureError(f"READY rose {ready_rises.size} times, expected once")
    if not ready_rises[0] < charges[0] < up < charges[1] < down:
        raise MeasureError("the events of the run are out of their planned order")

    # Triggers near a pulse, after a step, and elsewhere
    trig_rises = events.crossings(t, trig, level, "rise")
    near_pulse = np.zeros(trig_rises.size, dtype=bool)
    for charge in charges:
        near_pulse |= (trig_rises >= charge + TRIG_WINDOW[0]) & (trig_rises < charge + TRIG_WINDOW[1])
    disc_rises = events.crossings(t, disc, float(np.mean(vdda)) / 2, "rise")

    # Held amplitudes less the pedestal of the empty hold ahead of each
    hold_edges = events.crossings(t, hold, level, "rise")
    hold_ends = events.crossings(t, hold, level, "fall")
    pulse_holds = [scenario.hold_after(t, hold, level, charge) for charge in charges]
    empty = [edge for edge in hold_edges if not any(abs(edge - h) < 1e-9 for h in pulse_holds)]
    amplitudes = [scenario.held_amplitude(t, outq, charge, edge) - scenario.pedestal_before(t, outq, empty, charge)
                  for charge, edge in zip(charges, pulse_holds)]
    if amplitudes[0] <= 0:
        raise MeasureError("the first pulse shows no held amplitude")

    figures = {"pulse_triggers": int(near_pulse.sum())}
    for name, step, charge, held, amplitude in (("up", up, charges[0], pulse_holds[0], amplitudes[0]),
                                                ("down", down, charges[1], pulse_holds[1], amplitudes[1])):
        later_ends = hold_ends[hold_ends > held]
        if later_ends.size == 0:
            raise MeasureError(f"the hold across the {name} step never ends")
        end = float(later_ends[0])
        if not held + scenario.HOLD_SETTLE < step - HELD_FIT or end - HOLD_END_MARGIN < step + STEP_WINDOW:
            raise MeasureError(f"the {name} step does not fall within a settled hold")

        # Held pulse across the step, against its own droop
        before = (t >= step - HELD_FIT) & (t < step)
        slope, offset = np.polyfit(t[before] - step, outq[before], 1)
        window = (t >= step) & (t <= end - HOLD_END_MARGIN)
        deviation = outq[window] - (offset + slope * (t[window] - step))
        held_shift = float(deviation[-1])
        held_peak = float(deviation[np.argmax(np.abs(deviation))])

        # FAST against the threshold, taken from the baseline ahead of the held pulse
        margin = events.value_at(t, vth, step) - events.value_at(t, fast, charge - scenario.BASELINE_LEAD)
        if margin <= 0:
            raise MeasureError(f"FAST is above its threshold before the pulse ahead of the {name} step")
        fast_peak, fast_toward, fast_highest = fast_response(t, fast, step)
        in_early, in_late = shift(t, anode_in, step)
        gate_early, gate_late = shift(t, gate, step)
        after_step = lambda rises: int(np.count_nonzero((rises >= step) & (rises < step + STEP_WINDOW)))

        figures[f"{name}_trig"] = after_step(trig_rises)
        figures[f"{name}_disc"] = after_step(disc_rises)
        figures[f"{name}_fast_margin_mv"] = margin * 1e3
        figures[f"{name}_fast_peak_mv"] = fast_peak * 1e3
        figures[f"{name}_fast_of_margin_pct"] = fast_toward / margin * 100
        figures[f"{name}_fast_under_threshold_mv"] = (events.value_at(t, vth, step) - fast_highest) * 1e3
        figures[f"{name}_held_shift_mv"] = held_shift * 1e3
        figures[f"{name}_held_shift_pct"] = held_shift / amplitude * 100
        figures[f"{name}_held_peak_mv"] = held_peak * 1e3
        figures[f"{name}_in_early_mv"] = in_early * 1e3
        figures[f"{name}_in_shift_mv"] = in_late * 1e3
        figures[f"{name}_gate_early_mv"] = gate_early * 1e3
        figures[f"{name}_gate_shift_mv"] = gate_late * 1e3

    figures["stray_triggers"] = int((~near_pulse).sum())
    figures["amp_first_mv"] = amplitudes[0] * 1e3
    figures["amp_second_mv"] = amplitudes[1] * 1e3
    figures["second_vs_first_pct"] = (amplitudes[1] / amplitudes[0] - 1) * 100
    return figures


def main():
    data = load(os.path.join(scenario.run_dir(), "supplystep.txt"), NAMES)
    for name, value in evaluate(data).items():
        emit(name, value)


if __name__ == "__main__":
    scenario.main_guard(main)
