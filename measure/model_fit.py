import numpy as np
from scipy import optimize, signal

from measure.wave import MeasureError

# Shaper parameters in the order of a fit vector, all positive and fitted as logarithms
SHAPER_NAMES = ("transimpedance", "tau_cell", "tau_zero", "tau_pole", "tau")


def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise MeasureError("values that are not finite")


def lowpass(signal_in, tau, step):
    """tau y' + y = u, exact for an input that is linear between samples."""
    alpha = np.exp(-step / tau)
    share = tau / step * (1 - alpha)
    return signal.lfilter([1 - share, share - alpha], [1, -alpha], signal_in)


def shaper_response(t, current, params, sections):
    """Output of the shaper model for a current sampled on a uniform grid t.

    The cell integrates the current with tau_cell and the CR is what the cell leaves of it; a
    first RC section, the pole-zero and the other RC sections follow.
    """
    t, current = np.asarray(t, float), np.asarray(current, float)
    if t.size < 3 or current.shape != t.shape:
        raise MeasureError("a response needs a current on three or more time points")
    step = t[1] - t[0]
    if step <= 0 or not np.allclose(np.diff(t), step, rtol=1e-6, atol=0):
        raise MeasureError("a response needs a uniform time grid")
    if sections < 1:
        raise MeasureError("a shaper needs one RC section or more")
    k, tau_cell, tau_zero, tau_pole, tau = (params[name] for name in SHAPER_NAMES)

    drive = k * current
    coupled = lowpass(drive - lowpass(drive, tau_cell, step), tau, step)
    ratio = tau_zero / tau_pole
    out = ratio * coupled + (1 - ratio) * lowpass(coupled, tau_pole, step)
    for _ in range(sections - 1):
        out = lowpass(out, tau, step)
    return out


def _unpack(vector, pole_zero, tau_cell_max):
    """Shaper parameters from a fit vector.

    Each time constant is a share of the one before, so they stay in the order tau_cell_max >
    tau_cell > tau_zero > tau_pole > tau. Without the order the cell and the pole can trade places
    and give the same response.
    """
    k = np.exp(vector[0])
    tau_cell = tau_cell_max * _share(vector[1])
    if not pole_zero:
        tau = tau_cell * _share(vector[2])
        return {"transimpedance": k, "tau_cell": tau_cell, "tau_zero": tau, "tau_pole": tau, "tau": tau}
    tau_zero = tau_cell * _share(vector[2])
    tau_pole = tau_zero * _share(vector[3])
    tau = tau_pole * _share(vector[4])
    return {"transimpedance": k, "tau_cell": tau_cell, "tau_zero": tau_zero, "tau_pole": tau_pole, "tau": tau}


def _share(x):
    return 1 / (1 + np.exp(-x))


def _unshare(share):
    return float(np.log(share / (1 - share)))


def _pack(params, pole_zero, tau_cell_max):
    k, tau_cell, tau_zero, tau_pole, tau = (params[name] for name in SHAPER_NAMES)
    if not pole_zero:
        if not tau_cell_max > tau_cell > tau:
            raise MeasureError("starting time constants out of the order limit, cell, RC")
        return np.array([np.log(k), _unshare(tau_cell / tau_cell_max), _unshare(tau / tau_cell)])
    if not tau_cell_max > tau_cell > tau_zero > tau_pole > tau:
        raise MeasureError("starting time constants out of the order limit, cell, zero, pole, RC")
    return np.array([np.log(k), _unshare(tau_cell / tau_cell_max), _unshare(tau_zero / tau_cell),
                     _unshare(tau_pole / tau_zero), _unshare(tau / tau_pole)])


def fit_shaper(t, current, response, sections, guess, tau_cell_max, pole_zero=True):
    """Least-squares fit of the shaper model to a response, from a few starting points.

    guess gives a starting value for every name in SHAPER_NAMES. Returns the parameters and the
    rms residual in percent of the peak response.
    """
    t, current, response = (np.asarray(x, float) for x in (t, current, response))
    if not (t.shape == current.shape == response.shape) or t.size < 20:
        raise MeasureError("a shaper fit needs matched time, current and response of 20 points or more")
    _finite(t, current, response)
    if np.trapezoid(current, t) <= 0:
        raise MeasureError("the input current carries no positive charge")
    peak = float(np.max(response))
    if peak <= 0 or peak <= abs(float(np.min(response))):
        raise MeasureError("the response has no positive pulse")
    if any(guess[name] <= 0 for name in SHAPER_NAMES):
        raise MeasureError("starting values must be positive")

    def residual(vector):
        params = _unpack(vector, pole_zero, tau_cell_max)
        return (shaper_response(t, current, params, sections) - response) / peak

    best = None
    for factor in (1.0, 0.6, 1.6):
        start = dict(guess, tau=guess["tau"] * factor)
        result = optimize.least_squares(residual, _pack(start, pole_zero, tau_cell_max), max_nfev=500)
        if best is None or result.cost < best.cost:
            best = result
    params = {name: float(value) for name, value in _unpack(best.x, pole_zero, tau_cell_max).items()}
    rms = float(np.sqrt(np.mean(best.fun ** 2)) * 100)
    return params, rms


def fit_impedance(frequency, impedance, band):
    """Series resistance and inductance of an input impedance over a frequency band."""
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, complex)
    _finite(frequency, impedance.real, impedance.imag)
    mask = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(mask) < 3:
        raise MeasureError(f"fewer than three points between {band[0]:g} and {band[1]:g} Hz")
    omega = 2 * np.pi * frequency[mask]
    resistance = float(np.mean(impedance.real[mask]))
    inductance = float(np.sum(impedance.imag[mask] * omega) / np.sum(omega ** 2))
    if resistance <= 0:
        raise MeasureError("the input resistance is not positive")
    return resistance, max(inductance, 0.0)


def pole_pair(frequency, dc, f0, q):
    x = np.asarray(frequency, float) / f0
    return dc / (1 - x ** 2 + 1j * x / q)


def fit_pole_pair(frequency, gain, f_max):
    """DC gain, natural frequency and quality factor of a current gain up to f_max."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    _finite(frequency, gain.real, gain.imag)
    mask = frequency <= f_max
    if np.count_nonzero(mask) < 5:
        raise MeasureError(f"fewer than five points under {f_max:g} Hz")
    frequency, gain = frequency[mask], gain[mask]
    dc = float(gain[0].real)
    if dc <= 0 or abs(gain[0].imag) > 0.05 * dc:
        raise MeasureError("the current gain at the lowest frequency is not positive and real")

    # start where the phase passes 90 degrees, or at the top of the band
    phase = np.unwrap(np.angle(gain))
    past = np.nonzero(phase < -np.pi / 2)[0]
    f_start = float(frequency[past[0]]) if past.size else float(frequency[-1])

    def residual(vector):
        model = pole_pair(frequency, vector[0], np.exp(vector[1]), np.exp(vector[2]))
        error = (model - gain) / dc
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, [dc, np.log(f_start), np.log(0.7)])
    return float(result.x[0]), float(np.exp(result.x[1])), float(np.exp(result.x[2]))


def conductance(frequency, current, band, sign=1):
    """Mean real part of a current per volt over a frequency band, which must be positive."""
    frequency, current = np.asarray(frequency, float), sign * np.asarray(current, complex)
    _finite(frequency, current.real, current.imag)
    mask = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(mask) < 3:
        raise MeasureError(f"fewer than three points between {band[0]:g} and {band[1]:g} Hz")
    value = float(np.mean(current.real[mask]))
    if value <= 0:
        raise MeasureError("the output conductance is not positive")
    return value


def fit_cell(t, current, voltage, tau_cell):
    """Resistance of an RC cell of time constant tau_cell whose node falls by voltage for current.

    The cell's integrating capacitance is tau_cell over it.
    """
    t, current, voltage = (np.asarray(x, float) for x in (t, current, voltage))
    if not (t.shape == current.shape == voltage.shape) or t.size < 3:
        raise MeasureError("a cell fit needs matched time, current and voltage")
    _finite(t, current, voltage)
    unit = lowpass(current, tau_cell, t[1] - t[0])
    norm = float(np.dot(unit, unit))
    if norm <= 0:
        raise MeasureError("the cell carries no current")
    resistance = -float(np.dot(unit, voltage)) / norm
    if resistance <= 0:
        raise MeasureError("the cell's node does not fall with the current it sinks")
    return resistance
