import os

from measure import bench_gaincode, bench_wakeup, events, scenario
from measure.wave import MeasureError, emit, load

SUPPLY_UP = 0.95    # a supply counts as up at this fraction of its final value


def evaluate(data):
    """The wake-up bench's figures, after a check that PD was released on a full supply."""
    t, vdda = data["vdda"]
    _, release, ready_time = bench_wakeup.release_and_ready(t, data["pd"][1], data["ready"][1])
    supply_up = events.first_rise(t, vdda, SUPPLY_UP * vdda[-1])
    if release <= supply_up:
        raise MeasureError("PD was released before VDDA was up")

    figures = bench_wakeup.evaluate(data)
    is_node, ndc = data["is"][1], data["ndc"][1]
    figures.update({
        "release_after_supply_us": (release - supply_up) * 1e6,
        "is_ndc_at_ready_mv": (events.value_at(t, is_node, ready_time) - events.value_at(t, ndc, ready_time)) * 1e3,
        "ndc_at_ready_v": events.value_at(t, ndc, ready_time),
    })
    return figures


def evaluate_reference(path, amplitude_settled_mv):
    reference = bench_gaincode.held(path) * 1e3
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
    reference = os.path.join(folder, "wakeup_ramp_reference.txt")
    figures.update(evaluate_reference(reference, figures["amp_settled_mv"]))
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    scenario.main_guard(main)
