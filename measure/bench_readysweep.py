import os

from measure import events, scenario
from measure.bench_wakeup import TRIG_WINDOW, release_and_ready
from measure.wave import MeasureError, emit, load


def evaluate(data):
    t, pd = data["pd"]
    trig, ready, fast = (data[k][1] for k in ("trig", "ready", "fast"))
    level, release, ready_time = release_and_ready(t, pd, ready)
    pulse = scenario.pulse_time(t, data["q"][1])
    if pulse < ready_time:
        raise MeasureError("the pulse came before READY")

    # TRIG pulses from the release on, so a late one from the wake is counted too
    return {
        "delay_after_ready_ns": (pulse - ready_time) * 1e9,
        "fires": events.pulses(t, trig, level, pulse + TRIG_WINDOW[0], pulse + TRIG_WINDOW[1]),
        "trig_before_pulse": events.pulses(t, trig, level, release, pulse + TRIG_WINDOW[0]),
        "fast_at_ready_v": events.value_at(t, fast, ready_time),
        "ready_us": (ready_time - release) * 1e6,
    }


def main():
    folder = scenario.run_dir()
    names = ["pd", "trig", "ready", "q", "fast"]
    for name, value in evaluate(load(os.path.join(folder, "readysweep.txt"), names)).items():
        emit(name, value)


if __name__ == "__main__":
    scenario.main_guard(main)
