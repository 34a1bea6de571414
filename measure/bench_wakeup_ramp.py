import os

from measure import events, scenario
from measure.bench_wakeup import CLOCK_PERIOD, TRIG_WINDOW, release_and_ready
from measure.wave import MeasureError, emit, load

SUPPLY_UP = 0.95    # a supply counts as up at this fraction of its final value


def evaluate(data):
    t, vdda = data["vdda"]
    pd, trig, ready, outq, hold = (data[k][1] for k in ("pd", "trig", "ready", "outq", "hold"))
    level, release, ready_time = release_and_ready(t, pd, ready)
    supply_up = events.first_rise(t, vdda, SUPPLY_UP * vdda[-1])
    if release <= supply_up:
        raise MeasureError("PD was released before VDDA was up")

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

    is_node, ndc = data["is"][1], data["ndc"][1]
    return {
        "wake_us": (hold_after - release) * 1e6,
        "error_pct": abs(amplitude_after / amplitude_settled - 1) * 100,
        "trig_after_ready": events.pulses(t, trig, level, after + TRIG_WINDOW[0], after + TRIG_WINDOW[1]),
        "ready_us": (ready_time - release) * 1e6,
        "release_after_supply_us": (release - supply_up) * 1e6,
        "amp_after_mv": amplitude_after * 1e3,
        "amp_settled_mv": amplitude_settled * 1e3,
        "is_ndc_at_ready_mv": (events.value_at(t, is_node, ready_time) - events.value_at(t, ndc, ready_time)) * 1e3,
        "ndc_at_ready_v": events.value_at(t, ndc, ready_time),
    }


def evaluate_reference(data, amplitude_settled_mv):
    t, track = data["track"]
    level = scenario.logic_level(t, track)
    arrival = scenario.pulse_time(t, data["q"][1])
    edge = float(events.crossings(t, track, level, "fall")[0])
    reference = scenario.held_amplitude(t, data["outq"][1], arrival, edge) * 1e3
    if reference <= 0:
        raise MeasureError("the awake slow path shows no held amplitude")
    return {
        "amp_reference_mv": reference,
        "settled_error_pct": abs(amplitude_settled_mv / reference - 1) * 100,
    }


def main():
    folder = scenario.run_dir()
    names = ["vdda", "pd", "trig", "ready", "outq", "hold", "q_after", "q_settled", "is", "ndc"]
    figures = evaluate(load(os.path.join(folder, "wakeup_ramp.txt"), names))
    reference = load(os.path.join(folder, "wakeup_ramp_reference.txt"), ["track", "outq", "q"])
    figures.update(evaluate_reference(reference, figures["amp_settled_mv"]))
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    scenario.main_guard(main)
