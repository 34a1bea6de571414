import numpy as np

from measure.wave import MeasureError


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios (Middlebrook)."""
    tv, ti = np.asarray(voltage_ratio), np.asarray(current_ratio)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of a negative-feedback loop gain."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency, no crossing")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to one")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    fraction = (np.log(magnitude[k - 1])) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    frequency_c = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** fraction
    # the phase at the lowest frequency can sit a turn away after a low-frequency zero, so the
    # margin is taken within one turn
    margin = (180 + crossing + 180) % 360 - 180
    return float(margin), float(frequency_c)
