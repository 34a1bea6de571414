import os

from measure import events, fits, scenario
from measure.wave import emit, load

CODES = 16


def held(path):
    data = load(path, ["track", "outq", "monitor"])
    t, track = data["track"]
    level = scenario.logic_level(t, track)
    arrival = scenario.pulse_time(t, data["monitor"][1])
    edge = float(events.crossings(t, track, level, "fall")[0])
    return scenario.held_amplitude(t, data["outq"][1], arrival, edge)


def main():
    folder = scenario.run_dir()
    amplitudes = [held(os.path.join(folder, f"gaincode_{code}.txt")) for code in range(CODES)]
    codes = list(range(CODES))
    emit("worst_dev_pct", fits.worst_relative_deviation(codes, amplitudes))
    emit("amp_code0_mv", amplitudes[0] * 1e3)
    emit("amp_code15_mv", amplitudes[-1] * 1e3)
    emit("gain_ratio", amplitudes[-1] / amplitudes[0])


if __name__ == "__main__":
    scenario.main_guard(main)
