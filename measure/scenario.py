import os
import sys

import numpy as np

from measure import events
from measure.wave import MeasureError

BASELINE_LEAD = 30e-9   # baseline taken this long before the charge arrives
HOLD_SETTLE = 350e-9    # held value read this long after the hold edge, once OUTQ has slewed


def run_dir():
    path = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(path):
        raise MeasureError(f"run folder {path} does not exist")
    return path


def pulse_time(t, monitor):
    """Centre of the single anode pulse that a monitor column carries."""
    if np.max(monitor) <= 0:
        raise MeasureError("an anode monitor carries no pulse")
    return float(t[int(np.argmax(monitor))])


def logic_level(t, v):
    """Half of the logic supply, from a signal that starts or ends at its high level."""
    high = max(abs(v[0]), abs(v[-1]), float(np.max(v)))
    if high < 0.5:
        raise MeasureError("logic signal never reaches a high level")
    return high / 2


def held_amplitude(t, outq, charge_time, hold_edge):
    """Held OUTQ minus its level just before the charge arrived."""
    if hold_edge <= charge_time:
        raise MeasureError("hold edge before the charge")
    base = events.value_at(t, outq, charge_time - BASELINE_LEAD)
    held = events.value_at(t, outq, hold_edge + HOLD_SETTLE)
    return held - base


def hold_after(t, hold, level, charge_time):
    return events.first_rise(t, hold, level, after=charge_time)


def pedestal_before(t, outq, empty_holds, charge_time):
    """Held step of the last hold without charge ahead of a pulse, which a readout subtracts."""
    before = [edge for edge in empty_holds if edge < charge_time]
    if not before:
        raise MeasureError(f"no hold without charge before the pulse at {charge_time:g} s")
    return held_amplitude(t, outq, before[-1], before[-1] + 1e-9)


def main_guard(function):
    try:
        function()
    except MeasureError as error:
        sys.exit(f"measure: {error}")
