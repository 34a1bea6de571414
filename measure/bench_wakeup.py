"""Wake-up time and error, events before READY, and the trigger right after READY."""
import os

from measure import events, scenario
from measure.wave import MeasureError, emit, load

TRIG_WINDOW = (-10e-9, 300e-9)


def evaluate(data):
    t, pd = data["pd"]
    level = scenario.logic_level(t, pd)
    trig, ready, outq, hold, track_h = (data[k][1] for k in ("trig", "ready", "outq", "hold", "track_h"))
    early, after, settled = (scenario.pulse_time(t, data[k][1]) for k in ("q_early", "q_after", "q_settled"))

    release = float(events.crossings(t, pd, level, "fall")[0])
    ready_time = events.first_rise(t, ready, level, after=release)
    if ready_time >= after:
        raise MeasureError(f"READY rose {(ready_time - release) * 1e6:.3f} us after release, "
                           "later than the pulse meant to follow it")

    trig_early = events.crossings(t, trig, level, "rise")
    trig_early = trig_early[trig_early < ready_time]
    track_level = max(track_h) / 2
    holds_early = events.crossings(t, track_h, track_level, "fall")
    holds_early = holds_early[holds_early < ready_time]

    hold_after = scenario.hold_after(t, hold, level, after)
    amplitude_after = scenario.held_amplitude(t, outq, after, hold_after)
    amplitude_settled = scenario.held_amplitude(t, outq, settled, scenario.hold_after(t, hold, level, settled))
    if amplitude_settled <= 0:
        raise MeasureError("the settled pulse shows no held amplitude")

    return {
        "wake_us": (hold_after - release) * 1e6,
        "error_pct": abs(amplitude_after / amplitude_settled - 1) * 100,
        "early_events": trig_early.size + holds_early.size,
        "trig_after_ready": events.pulses(t, trig, level, after + TRIG_WINDOW[0], after + TRIG_WINDOW[1]),
        "ready_us": (ready_time - release) * 1e6,
        "amp_after_mv": amplitude_after * 1e3,
        "amp_settled_mv": amplitude_settled * 1e3,
        "early_pulse_before_ready_us": (ready_time - early) * 1e6,
    }


def main():
    names = ["pd", "trig", "ready", "outq", "hold", "track_h", "q_early", "q_after", "q_settled"]
    data = load(os.path.join(scenario.run_dir(), "wakeup.txt"), names)
    for name, value in evaluate(data).items():
        emit(name, value)


if __name__ == "__main__":
    scenario.main_guard(main)
