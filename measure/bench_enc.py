import os

import numpy as np

from measure import noise, scenario
from measure.wave import MeasureError, emit, load

CHARGE_FC = 50.0


def peak_gain(t, fast, monitor, charge_fc):
    """Peak of FAST over its baseline per fC, and the peaking time after the charge."""
    arrival = scenario.pulse_time(t, monitor)
    before = t < arrival - 20e-9
    if np.count_nonzero(before) < 2:
        raise MeasureError("no baseline before the pulse")
    baseline = float(np.mean(fast[before]))
    after = t >= arrival
    index = int(np.argmax(fast[after]))
    height = float(fast[after][index]) - baseline
    if height <= 0:
        raise MeasureError("FAST shows no positive pulse")
    return height / charge_fc, float(t[after][index]) - arrival


def main():
    folder = scenario.run_dir()
    spectrum = load(os.path.join(folder, "enc_noise.txt"), ["onoise"])
    frequency, density = spectrum["onoise"]
    pulse = load(os.path.join(folder, "enc_pulse.txt"), ["fast", "monitor"])
    t, fast = pulse["fast"]
    gain, peaking = peak_gain(t, fast, pulse["monitor"][1], CHARGE_FC)
    sigma = noise.rms(frequency, density)
    emit("enc_fc", noise.enc_fc(sigma, gain))
    emit("gain_mv_per_fc", gain * 1e3)
    emit("noise_mv", sigma * 1e3)
    emit("peaking_ns", peaking * 1e9)


if __name__ == "__main__":
    scenario.main_guard(main)
