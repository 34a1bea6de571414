import os

from measure import events, scenario
from measure.wave import MeasureError, emit, load

TRIG_WINDOW = (-10e-9, 300e-9)
CLOCK_PERIOD = 200e-9


def release_and_ready(t, pd, ready):
    level = scenario.logic_level(t, pd)
    release = float(events.crossings(t, pd, level, "fall")[0])
    return level, release, events.first_rise(t, ready, level, after=release)


def evaluate(data):
    t, pd = data["pd"]
    trig, ready, outq, hold = (data[k][1] for k in ("trig", "ready", "outq", "hold"))
    level, release, ready_time = release_and_ready(t, pd, ready)
    after, settled = (scenario.pulse_time(t, data[k][1]) for k in ("q_after", "q_settled"))

    lead = after - ready_time
    if not 0 < lead <= CLOCK_PERIOD:
        raise MeasureError(f"the measured pulse came {lead * 1e9:.0f} ns after READY, "
                           "outside the clock period that follows it")

    hold_after = scenario.hold_after(t, hold, level, after)
    amplitude_after = scenario.held_amplitude(t, outq, after, hold_after)
    amplitude_settled = scenario.held_amplitude(t, outq, settled, scenario.hold_after(t, hold, level, settled))
    if amplitude_settled <= 0:
        raise MeasureError("the settled pulse shows no held amplitude")

    return {
        "wake_us": (hold_after - release) * 1e6,
        "error_pct": abs(amplitude_after / amplitude_settled - 1) * 100,
        "trig_after_ready": events.pulses(t, trig, level, after + TRIG_WINDOW[0], after + TRIG_WINDOW[1]),
        "ready_us": (ready_time - release) * 1e6,
        "pulse_after_ready_ns": lead * 1e9,
        "amp_after_mv": amplitude_after * 1e3,
        "amp_settled_mv": amplitude_settled * 1e3,
    }


def evaluate_early(data):
    t, pd = data["pd"]
    trig, ready, track_h = (data[k][1] for k in ("trig", "ready", "track_h"))
    level, release, ready_time = release_and_ready(t, pd, ready)
    early = scenario.pulse_time(t, data["q_early"][1])
    if early >= ready_time:
        raise MeasureError("the early pulse came after READY")

    trig_early = events.crossings(t, trig, level, "rise")
    holds_early = events.crossings(t, track_h, max(track_h) / 2, "fall")
    return {
        "early_events": int((trig_early < ready_time).sum() + (holds_early < ready_time).sum()),
        "early_pulse_before_ready_us": (ready_time - early) * 1e6,
    }


def main():
    folder = scenario.run_dir()
    names = ["pd", "trig", "ready", "outq", "hold", "track_h", "q_after", "q_settled"]
    figures = evaluate(load(os.path.join(folder, "wakeup.txt"), names))
    names = ["pd", "trig", "ready", "track_h", "q_early"]
    figures.update(evaluate_early(load(os.path.join(folder, "wakeup_early.txt"), names)))
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    scenario.main_guard(main)
