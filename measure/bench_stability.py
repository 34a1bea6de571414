import os

from measure import loop, scenario
from measure.wave import emit, load_complex

LOOPS = {"input": "input_pm_deg", "fast": "fast_pm_deg", "slow": "slow_pm_deg", "bias": "bias_pm_deg",
         "fast_servo_hold": "fast_servo_hold_pm_deg", "fast_servo_wake": "fast_servo_wake_pm_deg",
         "slow_servo_hold": "slow_servo_hold_pm_deg", "slow_servo_wake": "slow_servo_wake_pm_deg"}


def main():
    folder = scenario.run_dir()
    for name, figure in LOOPS.items():
        data = load_complex(os.path.join(folder, f"stability_{name}.txt"), ["tv", "ti"])
        frequency, tv = data["tv"]
        gain = loop.loop_gain(tv, data["ti"][1])
        margin, crossing = loop.phase_margin(frequency, gain)
        emit(figure, margin)
        emit(f"{name}_crossing_mhz", crossing / 1e6)


if __name__ == "__main__":
    scenario.main_guard(main)
