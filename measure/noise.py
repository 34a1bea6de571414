import numpy as np

from measure.wave import MeasureError


def rms(frequency, density):
    """Integrated rms of an output noise density in V/sqrt(Hz)."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise spectrum too short or not in rising frequency")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def enc_fc(noise_rms_v, gain_v_per_fc):
    """Equivalent noise charge in fC from the rms output noise and the peak gain."""
    if not gain_v_per_fc > 0:
        raise MeasureError("the gain must be positive")
    return noise_rms_v / gain_v_per_fc
