import numpy as np
import pytest

from measure import events, fits, loop, noise, scenario
from measure import bench_channel, bench_overload, bench_readysweep, bench_stability, bench_supplystep, bench_trigger, bench_wakeup
from measure import bench_wakeup_ramp
from measure.wave import MeasureError, emit, load, load_complex


# READING

def test_load_reads_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 5\n1 2 1 6\n2 3 2 7\n")
    data = load(str(path), ["a", "b"])
    assert list(data["a"][1]) == [1, 2, 3]
    assert list(data["b"][1]) == [5, 6, 7]


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        load(str(tmp_path / "none.txt"), ["a"])


def test_load_garbled_line_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1\n1 nonsense\n")
    with pytest.raises(MeasureError, match="not a number"):
        load(str(path), ["a"])


def test_load_wrong_width_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 5\n1 2 1 6\n")
    with pytest.raises(MeasureError, match="columns"):
        load(str(path), ["a"])


def test_load_complex(tmp_path):
    path = tmp_path / "c.txt"
    path.write_text("1 1 2 1 3 4\n2 5 6 2 7 8\n")
    data = load_complex(str(path), ["x", "y"])
    assert data["y"][1][1] == 7 + 8j


def test_emit_refuses_missing_value():
    with pytest.raises(MeasureError):
        emit("x", float("nan"))


# EDGES

def square(times, high=1.2, step=1e-9, stop=1e-6):
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for start, end in times:
        v[(t >= start) & (t < end)] = high
    return t, v


def test_crossings_tell_rise_from_fall():
    t, v = square([(100e-9, 300e-9)])
    assert events.crossings(t, v, 0.6, "rise")[0] == pytest.approx(99.5e-9, abs=1e-9)
    assert events.crossings(t, v, 0.6, "fall")[0] == pytest.approx(299.5e-9, abs=1e-9)


def test_pulses_counts_in_window():
    t, v = square([(100e-9, 120e-9), (400e-9, 420e-9), (500e-9, 520e-9)])
    assert events.pulses(t, v, 0.6, 350e-9, 600e-9) == 2
    assert events.pulses(t, v, 0.6, 0, 1e-6) == 3


def test_value_outside_run_fails():
    t, v = square([])
    with pytest.raises(MeasureError):
        events.value_at(t, v, 2e-6)


def test_held_amplitude():
    t = np.arange(0, 1e-6, 1e-9)
    outq = 1.6 + 0.2 * (t > 200e-9)
    assert scenario.held_amplitude(t, outq, 150e-9, 250e-9) == pytest.approx(0.2)


# FITS

def test_worst_relative_deviation_of_a_line_is_zero():
    codes = np.arange(16)
    assert fits.worst_relative_deviation(codes, 1 + codes / 8) == pytest.approx(0, abs=1e-9)


def test_worst_relative_deviation_finds_one_bad_code_in_either_order():
    codes = np.arange(16)
    gains = 1 + codes / 8
    gains[8] *= 1.05
    forward = fits.worst_relative_deviation(codes, gains)
    backward = fits.worst_relative_deviation(codes[::-1], gains[::-1])
    assert 4.0 < forward < 5.0
    assert backward == pytest.approx(forward)


def test_nonlinearity_of_compressed_top():
    charge = np.linspace(0, 4.8e-12, 7)
    amplitude = 0.2e12 * charge
    amplitude[-1] *= 0.96
    inl = fits.nonlinearity_fs(charge, amplitude, 4.8e-12)
    assert 1.5 < inl < 4.0
    assert fits.nonlinearity_fs(charge, 0.2e12 * charge, 4.8e-12) == pytest.approx(0, abs=1e-9)


def test_fits_refuse_too_few_points():
    with pytest.raises(MeasureError):
        fits.worst_relative_deviation([0, 1], [1, 2])


# NOISE

def test_rms_of_white_noise():
    f = np.linspace(0, 1e6, 1001)
    assert noise.rms(f, np.full_like(f, 1e-9)) == pytest.approx(1e-6, rel=1e-6)
    assert noise.rms(f, np.full_like(f, 2e-9)) == pytest.approx(2e-6, rel=1e-6)


def test_enc_divides_by_gain():
    assert noise.enc_fc(3e-3, 3e-3) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        noise.enc_fc(3e-3, -3e-3)


def test_rms_refuses_falling_frequency():
    f = np.linspace(1e6, 0, 100)
    with pytest.raises(MeasureError):
        noise.rms(f, np.ones_like(f))


# LOOP GAIN

def three_pole(gain):
    f = np.logspace(3, 9, 4000)
    s = 2j * np.pi * f
    return f, gain / (1 + s * 1e-6) ** 3


def test_phase_margin_of_known_loop():
    f, t = three_pole(5.0)
    margin, crossing = loop.phase_margin(f, t)
    w = np.sqrt(5.0 ** (2 / 3) - 1) / 1e-6
    assert crossing == pytest.approx(w / 2 / np.pi, rel=1e-3)
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(w * 1e-6)), abs=0.2)


def test_margin_is_taken_within_one_turn():
    f, gain = three_pole(1000.0)
    margin, _ = loop.phase_margin(f, gain)
    turned, _ = loop.phase_margin(f, gain * np.exp(1j * np.radians(170.0)))
    assert -180 < turned <= 180
    assert turned == pytest.approx((margin + 170.0 + 180.0) % 360.0 - 180.0, abs=0.5)


def test_unstable_loop_gives_negative_margin():
    f, t = three_pole(91.0)
    assert loop.phase_margin(f, t)[0] < 0


def test_double_injection_returns_voltage_ratio_at_ideal_node():
    f, t = three_pole(5.0)
    combined = loop.loop_gain(t, np.full_like(t, 1e12))
    assert np.allclose(combined, t, rtol=1e-6)


def test_loop_without_crossing_fails():
    f = np.logspace(3, 6, 10)
    with pytest.raises(MeasureError):
        loop.phase_margin(f, np.full(10, 0.5 + 0j))


# CHANNEL SCENARIO

def channel_data(ratio=10.0, extra_trigger=False, ready_at=1.5e-6):
    t = np.arange(0, 5.6e-6, 1e-9)
    pd = np.where(t < 0.3e-6, 1.2, 0.0)
    ready = np.where(t >= ready_at, 1.2, 0.0)
    small, large = 3.4e-6, 4.8e-6
    trig_times = [(small + 20e-9, small + 80e-9), (large + 15e-9, large + 200e-9)]
    if extra_trigger:
        trig_times.append((3.0e-6, 3.02e-6))
    _, trig = square(trig_times, stop=5.6e-6)
    hold_times = [(2.8e-6, 3.2e-6), (small + 100e-9, small + 500e-9), (4.1e-6, 4.5e-6), (large + 100e-9, large + 500e-9)]
    _, hold = square(hold_times, stop=5.6e-6)
    outq = np.full_like(t, 1.6)
    outq[(t > small + 50e-9) & (t < small + 500e-9)] += 0.03
    outq[t > large + 50e-9] += 0.03 * ratio
    outq[(t > 2.8e-6) & (t < 3.2e-6)] -= 0.004
    outq[(t > small + 100e-9) & (t < small + 500e-9)] -= 0.004
    outq[(t > 4.1e-6) & (t < 4.5e-6)] -= 0.004
    outq[(t > large + 100e-9) & (t < large + 500e-9)] -= 0.004
    monitor = lambda centre: np.exp(-((t - centre) ** 2) / (2 * 2.1e-9 ** 2))
    return {"pd": (t, pd), "trig": (t, trig), "ready": (t, ready), "outq": (t, outq),
            "hold": (t, hold), "q_small": (t, monitor(small)), "q_large": (t, monitor(large))}


def test_channel_clean_run_has_no_error():
    figures = bench_channel.evaluate(channel_data())
    assert figures["errors"] == 0
    assert figures["ready_us"] == pytest.approx(1.2, abs=0.01)
    assert figures["amp_ratio"] == pytest.approx(10.0, rel=1e-3)


def test_channel_counts_extra_trigger_and_wrong_ratio():
    assert bench_channel.evaluate(channel_data(extra_trigger=True))["errors"] == 1
    assert bench_channel.evaluate(channel_data(ratio=5.0))["errors"] == 1


def test_channel_subtracts_the_pedestal():
    figures = bench_channel.evaluate(channel_data())
    assert figures["pedestal_mv"] == pytest.approx(-4.0, abs=0.1)
    assert figures["amp_160fc_mv"] == pytest.approx(30.0, abs=0.1)


def test_channel_late_ready_is_an_error():
    assert bench_channel.evaluate(channel_data(ready_at=3.5e-6))["errors"] >= 1


def test_stability_reads_every_loop(tmp_path, monkeypatch, capsys):
    f, t = three_pole(5.0)
    for name in bench_stability.LOOPS:
        rows = np.column_stack([f, t.real, t.imag, f, np.full_like(f, 1e12), np.zeros_like(f)])
        np.savetxt(tmp_path / f"stability_{name}.txt", rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench_stability.main()
    out = capsys.readouterr().out
    assert out.count("_pm_deg = ") == len(bench_stability.LOOPS) == 8


# TRIGGER

def trigger_data(fire_50=True, fire_15=False, baseline=1.19, drift=0.0):
    t = np.arange(0, 1.3e-6, 1e-9)
    t50, t15 = 0.4e-6, 0.9e-6
    windows = []
    if fire_50:
        windows.append((t50 + 20e-9, t50 + 60e-9))
    if fire_15:
        windows.append((t15 + 20e-9, t15 + 60e-9))
    _, disc = square(windows, stop=1.3e-6)
    fast = baseline + drift * t / 1.3e-6
    monitor = lambda centre: np.exp(-((t - centre) ** 2) / (2 * 2.1e-9 ** 2))
    return {"disc": (t, disc), "fast": (t, fast), "vth": (t, np.full_like(t, 1.29)),
            "q50": (t, monitor(t50)), "q15": (t, monitor(t15)), "vddd": (t, np.full_like(t, 1.2))}


def test_trigger_counts_and_threshold_over_noise():
    figures = bench_trigger.evaluate(trigger_data(), 0.004, {"baseline_v": 1.19})
    assert figures["fires_50fc"] == 1
    assert figures["fires_15fc"] == 0
    assert figures["threshold_sigma"] == pytest.approx(25.0, rel=1e-3)


def test_trigger_silent_discriminator_counts_zero():
    figures = bench_trigger.evaluate(trigger_data(fire_50=False), 0.004, {"baseline_v": 1.19})
    assert figures["fires_50fc"] == 0


def test_trigger_refuses_a_baseline_that_left_its_operating_point():
    with pytest.raises(MeasureError, match="operating point"):
        bench_trigger.evaluate(trigger_data(drift=0.1), 0.004, {"baseline_v": 1.19})


def test_trigger_operating_point_needs_both_levels(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("baseline_v = 1.19\n")
    with pytest.raises(MeasureError, match="threshold_v"):
        bench_trigger.operating_point(str(path))


# WAKE-UP

def wakeup_data(lead=100e-9, after_mv=30.0, settled_mv=30.0, release=0.2e-6, ready_at=1.25e-6,
                settled=5.2e-6, stop=5.8e-6):
    t = np.arange(0, stop, 1e-9)
    after = ready_at + lead
    pd = np.where(t < release, 1.2, 0.0)
    ready = np.where(t >= ready_at, 1.2, 0.0)
    _, hold = square([(after + 100e-9, after + 500e-9), (settled + 100e-9, settled + 500e-9)], stop=stop)
    outq = np.full_like(t, 1.6)
    outq[(t > after + 50e-9) & (t < after + 500e-9)] += after_mv * 1e-3
    outq[(t > settled + 50e-9) & (t < settled + 500e-9)] += settled_mv * 1e-3
    monitor = lambda centre: np.exp(-((t - centre) ** 2) / (2 * 2.1e-9 ** 2))
    return {"pd": (t, pd), "trig": (t, np.zeros_like(t)), "ready": (t, ready), "outq": (t, outq),
            "hold": (t, hold), "track_h": (t, np.where(t >= ready_at, 3.3, 0.0)),
            "q_after": (t, monitor(after)), "q_settled": (t, monitor(settled))}


def test_wakeup_time_runs_from_release_to_hold():
    figures = bench_wakeup.evaluate(wakeup_data())
    assert figures["wake_us"] == pytest.approx(1.25, abs=0.01)
    assert figures["ready_us"] == pytest.approx(1.05, abs=0.01)
    assert figures["error_pct"] == pytest.approx(0.0, abs=0.1)


def test_wakeup_error_in_either_direction():
    assert bench_wakeup.evaluate(wakeup_data(after_mv=33.0))["error_pct"] == pytest.approx(10.0, rel=1e-2)
    assert bench_wakeup.evaluate(wakeup_data(after_mv=27.0))["error_pct"] == pytest.approx(10.0, rel=1e-2)


def test_wakeup_refuses_a_pulse_outside_the_clock_after_ready():
    with pytest.raises(MeasureError, match="clock period"):
        bench_wakeup.evaluate(wakeup_data(lead=300e-9))
    with pytest.raises(MeasureError, match="clock period"):
        bench_wakeup.evaluate(wakeup_data(lead=-50e-9))


# WAKE-UP AFTER A SUPPLY RAMP

def ramp_data(release=1.3e-6, after_mv=30.0, settled_mv=30.0, fires=False):
    ready_at = release + 1.65e-6
    data = wakeup_data(after_mv=after_mv, settled_mv=settled_mv, release=release, ready_at=ready_at,
                       settled=release + 5e-6, stop=6.9e-6)
    t = data["pd"][0]
    ndc = np.full_like(t, 1.9)
    _, trig = square([(ready_at + 120e-9, ready_at + 160e-9)] if fires else [], stop=6.9e-6)
    data.update({"vdda": (t, np.clip((t - 0.05e-6) / 0.5e-6, 0, 1) * 3.3), "trig": (t, trig),
                 "is": (t, ndc + 0.004), "ndc": (t, ndc)})
    return data


def reference_file(path, held_mv=30.0):
    t = np.arange(0, 1.6e-6, 1e-9)
    arrival = 1.01e-6
    track = np.where(t < arrival + 100e-9, 1.2, 0.0)
    outq = np.where(t > arrival + 50e-9, 1.6 + held_mv * 1e-3, 1.6)
    monitor = np.exp(-((t - arrival) ** 2) / (2 * 2.1e-9 ** 2))
    np.savetxt(path, np.column_stack([t, track, t, outq, t, monitor]))
    return str(path)


def test_ramp_wake_runs_from_release_and_reads_the_cell():
    figures = bench_wakeup_ramp.evaluate(ramp_data())
    assert figures["wake_us"] == pytest.approx(1.85, abs=0.01)
    assert figures["release_after_supply_us"] == pytest.approx(0.775, abs=0.01)
    assert figures["error_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["is_ndc_at_ready_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["trig_after_ready"] == 0
    assert bench_wakeup_ramp.evaluate(ramp_data(fires=True))["trig_after_ready"] == 1


def test_ramp_wake_error_in_either_direction():
    assert bench_wakeup_ramp.evaluate(ramp_data(after_mv=15.0))["error_pct"] == pytest.approx(50.0, rel=1e-2)
    assert bench_wakeup_ramp.evaluate(ramp_data(after_mv=45.0))["error_pct"] == pytest.approx(50.0, rel=1e-2)


def test_ramp_wake_settled_pulse_against_the_awake_path_in_either_direction(tmp_path):
    held_30, held_15 = reference_file(tmp_path / "a.txt", 30.0), reference_file(tmp_path / "b.txt", 15.0)
    assert bench_wakeup_ramp.evaluate_reference(held_30, 15.0)["settled_error_pct"] == pytest.approx(50.0, rel=1e-2)
    assert bench_wakeup_ramp.evaluate_reference(held_15, 30.0)["settled_error_pct"] == pytest.approx(100.0, rel=1e-2)
    assert bench_wakeup_ramp.evaluate_reference(held_30, 30.0)["amp_reference_mv"] == pytest.approx(30.0, abs=0.01)


def test_ramp_wake_refuses_a_release_on_the_ramp_and_a_dead_reference(tmp_path):
    with pytest.raises(MeasureError, match="before VDDA was up"):
        bench_wakeup_ramp.evaluate(ramp_data(release=0.4e-6))
    with pytest.raises(MeasureError, match="no held amplitude"):
        bench_wakeup_ramp.evaluate_reference(reference_file(tmp_path / "dead.txt", 0.0), 30.0)
    with pytest.raises(MeasureError, match="missing"):
        bench_wakeup_ramp.evaluate_reference(str(tmp_path / "none.txt"), 30.0)


def test_ramp_wake_without_its_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="missing"):
        bench_wakeup_ramp.main()


# PULSE AFTER READY

def readysweep_data(delay=300e-9, trig_windows=None):
    t = np.arange(0, 2.5e-6, 1e-9)
    release, ready_at = 0.2e-6, 1.85e-6
    pulse = ready_at + delay
    if trig_windows is None:
        trig_windows = [(pulse + 20e-9, pulse + 60e-9)]
    _, trig = square(trig_windows, stop=2.5e-6)
    return {"pd": (t, np.where(t < release, 1.2, 0.0)), "trig": (t, trig),
            "ready": (t, np.where(t >= ready_at, 1.2, 0.0)),
            "q": (t, np.exp(-((t - pulse) ** 2) / (2 * 2.1e-9 ** 2))), "fast": (t, np.full_like(t, 1.19))}


def test_readysweep_reads_delay_and_trigger():
    figures = bench_readysweep.evaluate(readysweep_data(delay=300e-9))
    assert figures["delay_after_ready_ns"] == pytest.approx(300, abs=1.5)
    assert figures["fires"] == 1
    assert figures["trig_before_pulse"] == 0
    assert figures["ready_us"] == pytest.approx(1.65, abs=0.002)


def test_readysweep_counts_a_lost_pulse_and_an_early_trigger():
    assert bench_readysweep.evaluate(readysweep_data(trig_windows=[]))["fires"] == 0
    figures = bench_readysweep.evaluate(readysweep_data(delay=500e-9, trig_windows=[(2.0e-6, 2.05e-6)]))
    assert figures["fires"] == 0
    assert figures["trig_before_pulse"] == 1


def test_readysweep_refuses_a_pulse_before_ready():
    with pytest.raises(MeasureError, match="before READY"):
        bench_readysweep.evaluate(readysweep_data(delay=-100e-9))


# OVERLOAD

def overload_data(errors, skip_hold=None):
    stop = bench_overload.TEST_START + 10.8e-6
    t = np.arange(0, stop, 1e-9)
    windows = [(p + 100e-9, p + 500e-9) for k, p in enumerate(bench_overload.PULSES) if k != skip_hold]
    _, hold = square(windows, stop=stop)
    track = 1.2 - hold
    outq = np.full_like(t, 1.6)
    for pulse, error in zip(bench_overload.PULSES, errors):
        outq[(t > pulse + 50e-9) & (t < pulse + 500e-9)] += 0.03 * (1 + error)
    anode_in = 2.5 - 1.8 * np.exp(-((t - bench_overload.TEST_START - 0.3e-6) / 50e-9) ** 2)
    return {"track": (t, track), "outq": (t, outq), "disc": (t, np.zeros_like(t)), "in": (t, anode_in)}


def test_overload_recovers_after_the_last_pulse_outside():
    reference = overload_data([0] * 10)
    figures = bench_overload.evaluate(overload_data([-0.5, -0.2, -0.06, -0.03] + [0] * 6), reference)
    assert figures["recovered_us"] == pytest.approx(3.7)
    assert figures["error_1us_pct"] == pytest.approx(-50.0, abs=0.5)
    figures = bench_overload.evaluate(overload_data([-0.5, 0.01, 0.08, 0.0] + [0] * 6), reference)
    assert figures["recovered_us"] == pytest.approx(3.7)


def test_overload_without_recovery_or_hold_fails():
    reference = overload_data([0] * 10)
    with pytest.raises(MeasureError, match="no test pulse"):
        bench_overload.evaluate(overload_data([0.0] * 9 + [0.2]), reference)
    with pytest.raises(MeasureError, match="no hold"):
        bench_overload.evaluate(overload_data([0] * 10, skip_hold=9), reference)


# SUPPLY STEP

def supplystep_data(up_fast=-0.004, down_fast=0.012, held_shift=0.0003, second_mv=30.6, trig_on_down=False,
                    up_at=4.2e-6, down_at=7.0e-6):
    t = np.arange(0, 8.05e-6, 1e-9)
    charges = [3.2e-6, 6.0e-6]
    ramp = lambda at, length: np.clip((t - at) / length, 0, 1)
    vdda = 3.3 + 0.01 * (ramp(up_at, 10e-9) - ramp(down_at, 10e-9))
    pd = np.where(t < 0.3e-6, 1.2, 0.0)
    ready = np.where(t >= 1.95e-6, 1.2, 0.0)
    trig_times = [(c + 20e-9, c + 80e-9) for c in charges]
    if trig_on_down:
        trig_times.append((down_at + 50e-9, down_at + 70e-9))
    _, trig = square(trig_times, stop=8.05e-6)
    holds = [(2.6e-6, 3.0e-6), (3.3e-6, 5.2e-6), (5.4e-6, 5.8e-6), (6.1e-6, 8.0e-6)]
    _, hold = square(holds, stop=8.05e-6)

    # Held pulses of 30 and second_mv mV after a -4 mV pedestal, drooping by 0.2 mV/us, and a shift of
    # the first across the up step
    outq = np.full_like(t, 1.6)
    for (start, end), amplitude in zip(holds[1::2], (0.03, second_mv * 1e-3)):
        outq[(t > start - 50e-9) & (t < end)] += amplitude
    for start, end in holds:
        outq[(t > start) & (t < end)] -= 0.004
    outq[(t > up_at + 50e-9) & (t < holds[1][1])] += held_shift
    for start, end in holds[1::2]:
        inside = (t > start) & (t < end)
        outq[inside] -= 0.2e-3 * (t[inside] - start) / 1e-6

    # FAST drifts up by 10 mV/us, with a bump 50 ns after each step
    bump = lambda at, height: height * np.exp(-((t - at - 50e-9) / 20e-9) ** 2)
    fast = 1.19 + 0.01 * t / 1e-6 + bump(up_at, up_fast) + bump(down_at, down_fast)
    slow = ramp(up_at, 0.9e-6) - ramp(down_at, 0.9e-6)
    anode_in = 2.5 + 0.001 * (ramp(up_at, 50e-9) - ramp(down_at, 50e-9)) + 0.007 * slow
    gate = 1.0 + 0.009 * slow
    monitor = lambda centre: np.exp(-((t - centre) ** 2) / (2 * 2.1e-9 ** 2))
    return {"pd": (t, pd), "trig": (t, trig), "ready": (t, ready), "outq": (t, outq), "hold": (t, hold),
            "fast": (t, fast), "vth": (t, np.full_like(t, 1.29)), "disc": (t, trig * 3.3 / 1.2), "in": (t, anode_in),
            "gate": (t, gate), "vdda": (t, vdda), "q_first": (t, monitor(charges[0])),
            "q_second": (t, monitor(charges[1]))}


def test_supplystep_known_answers():
    figures = bench_supplystep.evaluate(supplystep_data())
    assert figures["up_fast_margin_mv"] == pytest.approx(100.0 - 31.7, abs=0.1)
    assert figures["down_fast_margin_mv"] == pytest.approx(100.0 - 59.7, abs=0.1)
    assert figures["up_fast_peak_mv"] == pytest.approx(-4.0, abs=0.05)
    assert figures["up_fast_of_margin_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["down_fast_peak_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures["down_fast_of_margin_pct"] == pytest.approx(12.0 / 40.3 * 100, abs=0.3)
    assert figures["down_fast_under_threshold_mv"] == pytest.approx(100.0 - 70.5 - 12.0, abs=0.1)
    assert figures["up_held_shift_mv"] == pytest.approx(0.3, abs=0.01)
    assert figures["up_held_shift_pct"] == pytest.approx(1.0, abs=0.05)
    assert figures["down_held_shift_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["up_in_early_mv"] == pytest.approx(1.0 + 7.0 * 55 / 900, abs=0.01)
    assert figures["up_in_shift_mv"] == pytest.approx(8.0, abs=0.01)
    assert figures["down_gate_shift_mv"] == pytest.approx(-9.0, abs=0.01)
    assert figures["amp_first_mv"] == pytest.approx(30.0 - 0.2 * 0.35, abs=0.01)
    assert figures["second_vs_first_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["pulse_triggers"] == 2
    assert figures["stray_triggers"] == figures["up_trig"] == figures["down_trig"] == 0


def test_supplystep_trigger_counted_at_its_own_step():
    figures = bench_supplystep.evaluate(supplystep_data(trig_on_down=True, up_fast=0.012, down_fast=-0.004))
    assert (figures["up_trig"], figures["down_trig"], figures["stray_triggers"]) == (0, 1, 1)
    assert figures["down_disc"] == 1
    assert figures["up_fast_peak_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures["down_fast_of_margin_pct"] == pytest.approx(0.0, abs=0.1)


def test_supplystep_refuses_a_missing_or_misplaced_step():
    data = supplystep_data()
    t = data["vdda"][0]
    data["vdda"] = (t, np.full_like(t, 3.3))
    with pytest.raises(MeasureError, match="no step"):
        bench_supplystep.evaluate(data)
    with pytest.raises(MeasureError, match="settled hold"):
        bench_supplystep.evaluate(supplystep_data(up_at=4.5e-6))
    with pytest.raises(MeasureError, match="order"):
        bench_supplystep.evaluate(supplystep_data(up_at=6.5e-6))


def test_supplystep_without_its_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="missing"):
        bench_supplystep.main()


# DATASHEET CURVES

def test_enc_against_detector_reads_the_record_rows(tmp_path):
    from measure import plots
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "fast_enc,tt temp=27,1.1,fC,schematic\n"
                      "enc_against_detector,tt cdet=40p,1.6,fC,schematic\n"
                      "enc_against_detector,tt cdet=10p,0.9,fC,schematic\n")
    plots.enc_against_detector(str(values), str(tmp_path / "enc.png"))
    assert (tmp_path / "enc.png").stat().st_size > 1000


def test_enc_against_detector_refuses_missing_or_garbled_rows(tmp_path):
    from measure import plots
    with pytest.raises(MeasureError, match="missing"):
        plots.enc_against_detector(str(tmp_path / "none.csv"), str(tmp_path / "enc.png"))
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nenc_against_detector,tt temp=27,1.6,fC,schematic\n")
    with pytest.raises(MeasureError, match="no capacitance"):
        plots.enc_against_detector(str(values), str(tmp_path / "enc.png"))


def test_characteristics_take_typical_at_tt_and_the_range_over_corners(tmp_path):
    from measure import characteristics
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "fast_enc,fast_hot temp=85,1.25,fC,schematic\n"
                      "fast_enc,tt temp=27,1.10,fC,schematic\n"
                      "fast_enc,tt temp=85,1.16,fC,schematic\n"
                      "fast_enc,slow_cold temp=-20,0.98,fC,schematic\n"
                      "threshold_over_noise,tt sample 2,24.0,sigma,schematic\n"
                      "threshold_over_noise,tt sample 1,22.0,sigma,schematic\n"
                      "threshold_over_noise,tt sample 3,30.0,sigma,schematic\n")
    text = characteristics.table(characteristics.read(str(values)), "a test")
    enc = text.split("Fast-path ENC")[1].split("* -")[0]
    assert "- 0.98" in enc and "- 1.1\n" in enc and "- 1.25" in enc
    noise = text.split("Threshold over the fast-path noise")[1].split("* -")[0]
    assert "- 24\n" in noise and "- 22\n" in noise and "- 30\n" in noise
    assert "not run" in text.split("Input impedance")[1].split("* -")[0]


def test_characteristics_refuse_missing_or_garbled_values(tmp_path):
    from measure import characteristics
    with pytest.raises(MeasureError, match="missing"):
        characteristics.read(str(tmp_path / "none.csv"))
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nfast_enc,tt,abc,fC,schematic\n")
    with pytest.raises(MeasureError, match="unreadable"):
        characteristics.read(str(values))


# LOOP CUTS

def test_loopbreak_cuts_two_nets_in_one_pass():
    from measure import loopbreak
    netlist = (".subckt amp IN OUT VSS\n"
               "XM1 OUT SUM TAIL VSS nmos\n"
               "XM2 D2 IN TAIL VSS nmos\n"
               "XM3 SENSE IN VSS VSS nmos\n"
               "R1 OUT SUM 1k\n"
               ".ends\n")
    text = loopbreak.cut(netlist, "amp", [("SUM", ["XM1:2"]), ("IN", ["XM3:2"])])
    assert ".subckt amp_loop IN OUT VSS SUM SUM_drive IN_drive" in text
    assert "XM1 OUT SUM_drive TAIL VSS nmos" in text
    assert "XM3 SENSE IN_drive VSS VSS nmos" in text
    assert "XM2 D2 IN TAIL VSS nmos" in text and "R1 OUT SUM 1k" in text


def test_loopbreak_refuses_a_pin_off_the_net_or_a_missing_instance():
    from measure import loopbreak
    netlist = ".subckt amp IN OUT VSS\nXM1 OUT SUM TAIL VSS nmos\n.ends\n"
    with pytest.raises(ValueError, match="no node"):
        loopbreak.cut(netlist, "amp", [("IN", ["XM1:2"])])
    with pytest.raises(ValueError, match="not found"):
        loopbreak.cut(netlist, "amp", [("SUM", ["XM9:2"])])
    with pytest.raises(ValueError, match="no .subckt"):
        loopbreak.cut(netlist, "other", [("SUM", ["XM1:2"])])


def test_characteristics_read_bounds_and_refuse_a_garbled_file(tmp_path):
    from measure import characteristics
    config = tmp_path / "limits.toml"
    config.write_text('[[spec]]\nname = "fast_enc"\nfigure = "enc.enc_fc"\nmax = 2.0\n'
                      '[[spec]]\nname = "trigger_right_after_ready"\nfigure = "wakeup.x"\nmin = 1\nmax = 1\n')
    bounds = characteristics.limits([str(config)])
    assert bounds == {"fast_enc": "at most 2", "trigger_right_after_ready": "at least 1, at most 1"}
    config.write_text("[[spec]\nname = ")
    with pytest.raises(MeasureError):
        characteristics.limits([str(config)])
