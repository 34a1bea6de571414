import os

import numpy as np

from measure import events, scenario
from measure.wave import emit, load

NAMES = ["vdda", "vddd", "trig", "ready", "arm_h", "track_h", "bias_ok", "filt_h", "g_h0", "g_h1", "g_h2", "g_h3"]
CONTROLS = ("arm_h", "track_h", "filt_h", "g_h0", "g_h1", "g_h2", "g_h3")
SUPPLY_UP = 0.95


def evaluate(data):
    t, vdda = data["vdda"]
    vddd = data["vddd"][1]
    both_up = float(t[np.nonzero((vdda > SUPPLY_UP * vdda[-1]) & (vddd > SUPPLY_UP * vddd[-1]))[0][0]])
    logic = vddd[-1] / 2
    ready_rises = events.crossings(t, data["ready"][1], logic, "rise")
    early_ready = int(np.count_nonzero(ready_rises < both_up))
    # A control on the 3.3 V side that is high before both supplies are up is unsafe
    early_controls = sum(int(np.any(data[k][1][t < both_up] > vdda[t < both_up] / 2 + 0.1))
                         for k in CONTROLS)
    bias_ok_rises = events.crossings(t, data["bias_ok"][1], logic, "rise")
    return {
        "ready_rises": ready_rises.size,
        "early_ready": early_ready,
        "early_controls": early_controls,
        "triggers": events.pulses(t, data["trig"][1], logic, 0, t[-1]),
        "ready_after_supplies_us": (ready_rises[-1] - both_up) * 1e6 if ready_rises.size else float("nan"),
        "vdda_at_bias_ok": float(np.interp(bias_ok_rises[0], t, vdda)) if bias_ok_rises.size else float("nan"),
        "vdda_at_ready": float(np.interp(ready_rises[0], t, vdda)) if ready_rises.size else float("nan"),
    }


def main():
    folder = scenario.run_dir()
    for order in ("analog_first", "logic_first"):
        figures = evaluate(load(os.path.join(folder, f"powerup_{order}.txt"), NAMES))
        for name, value in figures.items():
            if value == value:
                emit(f"{order}_{name}", value)


if __name__ == "__main__":
    scenario.main_guard(main)
