import os
import re

from measure import events, noise, scenario
from measure.wave import MeasureError, emit, load

WINDOW = (-10e-9, 300e-9)
BASELINE_SPAN = 200e-9


def evaluate(data, sigma, operating_point):
    t, disc = data["disc"]
    fast, vth = data["fast"][1], data["vth"][1]

    # the logic supply sets the level, so a discriminator that never fires still counts zero
    level = scenario.logic_level(t, data["vddd"][1])
    t50 = scenario.pulse_time(t, data["q50"][1])
    t15 = scenario.pulse_time(t, data["q15"][1])
    first = min(t50, t15)
    if first - BASELINE_SPAN < t[0]:
        raise MeasureError("the first pulse leaves no span for the baseline")
    figures = {name: events.pulses(t, disc, level, arrival + WINDOW[0], arrival + WINDOW[1])
               for name, arrival in (("fires_50fc", t50), ("fires_15fc", t15))}
    baseline = events.mean_between(t, fast, first - BASELINE_SPAN, first - 20e-9)
    threshold = events.mean_between(t, vth, first - BASELINE_SPAN, first - 20e-9)

    # the noise belongs to the operating point, so the transient must start from it; 5 mV is 5%
    # of the margin from the baseline to the threshold
    drift = abs(baseline - operating_point["baseline_v"])
    if drift > 5e-3:
        raise MeasureError(f"FAST moved {drift * 1e3:.1f} mV from its operating point before the pulses")
    figures["threshold_sigma"] = (threshold - baseline) / sigma
    figures["threshold_mv"] = (threshold - baseline) * 1e3
    figures["noise_mv"] = sigma * 1e3
    return figures


def operating_point(log_path):
    """Levels that the deck echoed from its operating point."""
    if not os.path.exists(log_path):
        raise MeasureError(f"{log_path}: missing")
    found = {}
    for line in open(log_path):
        match = re.match(r"\s*(baseline_v|threshold_v) = (\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    for name in ("baseline_v", "threshold_v"):
        if name not in found:
            raise MeasureError(f"{log_path}: no {name} from the operating point")
    return found


def main():
    folder = scenario.run_dir()
    frequency, density = load(os.path.join(folder, "trigger_noise.txt"), ["onoise"])["onoise"]
    sigma = noise.rms(frequency, density)
    data = load(os.path.join(folder, "trigger.txt"), ["disc", "fast", "vth", "q50", "q15", "vddd"])
    for name, value in evaluate(data, sigma, operating_point(os.path.join(folder, "run.log"))).items():
        emit(name, value)


if __name__ == "__main__":
    scenario.main_guard(main)
