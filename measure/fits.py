import numpy as np

from measure.wave import MeasureError


def _check(x, y, least):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.size < least:
        raise MeasureError(f"need {least} or more matched points, got {x.size} and {y.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("values that are not finite")
    return x, y


def worst_relative_deviation(x, y):
    """Largest |y - fit| / fit over the points, in percent, for a least-squares line."""
    x, y = _check(x, y, 3)
    slope, offset = np.polyfit(x, y, 1)
    fit = slope * x + offset
    if np.any(fit <= 0):
        raise MeasureError("the fitted gain is not positive at every point")
    return float(np.max(np.abs(y - fit) / fit) * 100)


def nonlinearity_fs(x, y, full_scale):
    """Largest |y - fit| of a least-squares line, in percent of the fitted full-scale output."""
    x, y = _check(x, y, 3)
    slope, offset = np.polyfit(x, y, 1)
    span = slope * full_scale
    if span <= 0:
        raise MeasureError("the fitted full-scale output is not positive")
    return float(np.max(np.abs(y - (slope * x + offset))) / span * 100)
