import numpy as np

from measure.wave import MeasureError


def crossings(t, v, level, direction="rise"):
    """Times where v crosses level, interpolated, in the given direction."""
    above = v > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(direction)
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(t, v, level, start, stop):
    """Number of pulses whose rising edge falls in [start, stop)."""
    edges = crossings(t, v, level, "rise")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def value_at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:g} outside the simulated {t[0]:g} to {t[-1]:g}")
    return float(np.interp(when, t, v))


def mean_between(t, v, start, stop):
    mask = (t >= start) & (t <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    return float(np.trapezoid(v[mask], t[mask]) / (t[mask][-1] - t[mask][0]))


def first_rise(t, v, level, after=0.0):
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= after]
    if edges.size == 0:
        raise MeasureError(f"no rising edge through {level:g} after {after:g}")
    return float(edges[0])
