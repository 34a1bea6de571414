"""Trigger counts for 50 fC and 15 fC, and the threshold over the fast-path noise."""
import os

from measure import events, noise, scenario
from measure.wave import MeasureError, emit, load

WINDOW = (-10e-9, 300e-9)
BASELINE_SPAN = 200e-9


def evaluate(data, sigma):
    t, pd = data["pd"]
    level = scenario.logic_level(t, pd)
    trig, ready, fast, vth = (data[k][1] for k in ("trig", "ready", "fast", "vth"))
    t50 = scenario.pulse_time(t, data["q50"][1])
    t15 = scenario.pulse_time(t, data["q15"][1])
    ready_time = events.first_rise(t, ready, level)
    if ready_time > min(t50, t15) - BASELINE_SPAN:
        raise MeasureError("READY came too late for the pulses of the bench")
    fires = {}
    for name, arrival in (("fires_50fc", t50), ("fires_15fc", t15)):
        fires[name] = events.pulses(t, trig, level, arrival + WINDOW[0], arrival + WINDOW[1])
    first = min(t50, t15)
    baseline = events.mean_between(t, fast, first - BASELINE_SPAN, first - 20e-9)
    threshold = events.mean_between(t, vth, first - BASELINE_SPAN, first - 20e-9)
    fires["threshold_sigma"] = (threshold - baseline) / sigma
    fires["threshold_mv"] = (threshold - baseline) * 1e3
    fires["noise_mv"] = sigma * 1e3
    return fires


def main():
    folder = scenario.run_dir()
    frequency, density = load(os.path.join(folder, "trigger_noise.txt"), ["onoise"])["onoise"]
    sigma = noise.rms(frequency, density)
    names = ["pd", "trig", "ready", "fast", "vth", "q50", "q15"]
    data = load(os.path.join(folder, "trigger.txt"), names)
    for name, value in evaluate(data, sigma).items():
        emit(name, value)


if __name__ == "__main__":
    scenario.main_guard(main)
