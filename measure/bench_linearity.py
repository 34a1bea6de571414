import glob
import os

import numpy as np

from measure import events, fits, scenario
from measure.wave import MeasureError, emit, load

FULL_SCALE = 4.8e-12


def point(path):
    data = load(path, ["track", "outq", "monitor", "charge"])
    t, track = data["track"]
    level = scenario.logic_level(t, track)
    arrival = scenario.pulse_time(t, data["monitor"][1])
    edge = float(events.crossings(t, track, level, "fall")[0])
    charge = float(np.median(data["charge"][1]))
    return charge, scenario.held_amplitude(t, data["outq"][1], arrival, edge)


def main():
    paths = sorted(glob.glob(os.path.join(scenario.run_dir(), "linearity_*.txt")))
    if len(paths) < 3:
        raise MeasureError(f"{len(paths)} linearity runs found, expected 7")
    charges, amplitudes = zip(*(point(path) for path in paths))
    if max(charges) < FULL_SCALE * 0.999:
        raise MeasureError("the runs stop short of full scale")
    emit("inl_pct_fs", fits.nonlinearity_fs(charges, amplitudes, FULL_SCALE))
    emit("gain_mv_per_pc", np.polyfit(charges, amplitudes, 1)[0] * 1e-12 * 1e3)
    emit("amp_fs_mv", max(amplitudes) * 1e3)


if __name__ == "__main__":
    scenario.main_guard(main)
