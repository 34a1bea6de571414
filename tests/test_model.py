import numpy as np
import pytest

from measure import model_fit, record_model, spice
from measure.wave import MeasureError

STEP = 0.25e-9
SIGMA = 2.1233e-9


def pulse(charge=80e-15, centre=30e-9, stop=600e-9):
    t = np.arange(0, stop, STEP)
    current = charge / (SIGMA * np.sqrt(2 * np.pi)) * np.exp(-(t - centre) ** 2 / (2 * SIGMA ** 2))
    return t, current


SLOW = dict(transimpedance=4.6e4, tau_cell=1.4e-6, tau_zero=180e-9, tau_pole=85e-9, tau=38e-9)
GUESS = dict(transimpedance=5e4, tau_cell=1e-6, tau_zero=200e-9, tau_pole=100e-9, tau=35e-9)


# SHAPER RESPONSE

def test_lowpass_settles_to_its_input_with_its_time_constant():
    step = np.ones(10000)
    out = model_fit.lowpass(step, 100e-9, STEP)
    assert out[-1] == pytest.approx(1, abs=1e-9)
    assert out[400] == pytest.approx(1 - np.exp(-1), rel=1e-3)


def test_rc_pair_peaks_at_tau_with_charge_over_e_tau():
    # a cell far longer than the window leaves K / (1 + s tau)^2, whose pulse peaks Q K / (e tau) at tau
    t, current = pulse(charge=100e-15)
    params = dict(transimpedance=1e5, tau_cell=1.0, tau_zero=50e-9, tau_pole=50e-9, tau=50e-9)
    out = model_fit.shaper_response(t, current, params, 2)
    assert out.max() == pytest.approx(100e-15 * 1e5 / (np.e * 50e-9), rel=0.01)
    assert t[np.argmax(out)] - 30e-9 == pytest.approx(50e-9, abs=1e-9)


def test_cr_blocks_the_charge_in_the_long_run():
    t, current = pulse(stop=30e-6)
    params = dict(SLOW, tau_cell=500e-9)
    out = model_fit.shaper_response(t, current, params, 4)
    assert out.max() > 0
    assert abs(np.trapezoid(out, t)) < 1e-3 * out.max() * 100e-9


def test_response_is_linear_and_keeps_the_sign():
    t, current = pulse()
    single = model_fit.shaper_response(t, current, SLOW, 4)
    double = model_fit.shaper_response(t, 2 * current, SLOW, 4)
    assert np.allclose(double, 2 * single)
    assert model_fit.shaper_response(t, -current, SLOW, 4).max() < single.max() / 2


def test_response_refuses_an_uneven_grid():
    t, current = pulse()
    t[5] += 0.1e-9
    with pytest.raises(MeasureError, match="uniform"):
        model_fit.shaper_response(t, current, SLOW, 4)


# SHAPER FIT

def test_fit_recovers_a_known_shaper():
    t, current = pulse()
    response = model_fit.shaper_response(t, current, SLOW, 4)
    params, rms = model_fit.fit_shaper(t, current, response, 4, GUESS, 2e-6)
    assert rms < 0.1
    assert params["tau"] == pytest.approx(SLOW["tau"], rel=0.02)
    fitted = model_fit.shaper_response(t, current, params, 4)
    assert fitted.max() == pytest.approx(response.max(), rel=0.002)


def test_fit_follows_a_doubled_gain():
    t, current = pulse()
    response = model_fit.shaper_response(t, current, SLOW, 4)
    once, _ = model_fit.fit_shaper(t, current, response, 4, GUESS, 2e-6)
    twice, _ = model_fit.fit_shaper(t, current, 2 * response, 4, GUESS, 2e-6)
    peak = lambda params: model_fit.shaper_response(t, current, params, 4).max()
    assert peak(twice) / peak(once) == pytest.approx(2, rel=0.005)


def test_fit_without_pole_zero_keeps_the_time_constants_apart():
    t, current = pulse(stop=400e-9)
    truth = dict(transimpedance=2.5e5, tau_cell=250e-9, tau_zero=26e-9, tau_pole=26e-9, tau=26e-9)
    response = model_fit.shaper_response(t, current, truth, 2)
    guess = dict(transimpedance=3e5, tau_cell=200e-9, tau_zero=25e-9, tau_pole=25e-9, tau=25e-9)
    params, rms = model_fit.fit_shaper(t, current, response, 2, guess, 2e-6, pole_zero=False)
    assert params["tau_cell"] == pytest.approx(250e-9, rel=0.01)
    assert params["tau"] == pytest.approx(26e-9, rel=0.01)
    assert rms < 0.05


def test_fit_refuses_an_inverted_response():
    t, current = pulse()
    response = model_fit.shaper_response(t, current, SLOW, 4)
    with pytest.raises(MeasureError, match="positive pulse"):
        model_fit.fit_shaper(t, current, -response, 4, GUESS, 2e-6)


def test_fit_refuses_a_current_of_the_wrong_sign():
    t, current = pulse()
    response = model_fit.shaper_response(t, current, SLOW, 4)
    with pytest.raises(MeasureError, match="charge"):
        model_fit.fit_shaper(t, -current, response, 4, GUESS, 2e-6)


def test_fit_refuses_garbled_input():
    t, current = pulse()
    response = model_fit.shaper_response(t, current, SLOW, 4)
    response[100] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        model_fit.fit_shaper(t, current, response, 4, GUESS, 2e-6)
    with pytest.raises(MeasureError, match="matched"):
        model_fit.fit_shaper(t, current[:-1], response, 4, GUESS, 2e-6)


def test_fit_refuses_starting_values_out_of_order():
    t, current = pulse()
    response = model_fit.shaper_response(t, current, SLOW, 4)
    with pytest.raises(MeasureError, match="order"):
        model_fit.fit_shaper(t, current, response, 4, dict(GUESS, tau_pole=300e-9), 2e-6)


# CELL

def test_cell_fit_recovers_the_resistance():
    t, current = pulse(stop=200e-9)
    voltage = -3.3e5 * model_fit.lowpass(current, 1.4e-6, STEP)
    assert model_fit.fit_cell(t, current, voltage, 1.4e-6) == pytest.approx(3.3e5, rel=1e-6)


def test_cell_fit_refuses_a_rising_node():
    t, current = pulse(stop=200e-9)
    voltage = 3.3e5 * model_fit.lowpass(current, 1.4e-6, STEP)
    with pytest.raises(MeasureError, match="does not fall"):
        model_fit.fit_cell(t, current, voltage, 1.4e-6)


# PREAMPLIFIER

def test_impedance_fit_finds_resistance_and_inductance():
    f = np.logspace(5, 9, 81)
    z = 190 + 2j * np.pi * f * 860e-9
    r, l = model_fit.fit_impedance(f, z, (1e6, 20e6))
    assert r == pytest.approx(190, rel=1e-9)
    assert l == pytest.approx(860e-9, rel=1e-9)


def test_impedance_fit_refuses_a_band_without_points():
    f = np.logspace(5, 6, 11)
    with pytest.raises(MeasureError, match="fewer than three"):
        model_fit.fit_impedance(f, 190 + 0 * f, (1e7, 2e7))


def test_pole_pair_fit_recovers_gain_frequency_and_q():
    f = np.logspace(5, 9, 81)
    h = model_fit.pole_pair(f, 0.52, 86e6, 0.6)
    dc, f0, q = model_fit.fit_pole_pair(f, h, 150e6)
    assert dc == pytest.approx(0.52, rel=1e-4)
    assert f0 == pytest.approx(86e6, rel=1e-3)
    assert q == pytest.approx(0.6, rel=1e-3)


def test_pole_pair_fit_refuses_an_inverting_gain():
    f = np.logspace(5, 9, 81)
    with pytest.raises(MeasureError, match="positive"):
        model_fit.fit_pole_pair(f, -model_fit.pole_pair(f, 0.52, 86e6, 0.6), 150e6)


def test_conductance_reads_the_band_and_its_sign():
    f = np.logspace(5, 8, 61)
    current = -(1 / 570e3 + 2j * np.pi * f * 20e-15)
    assert model_fit.conductance(f, current, (0.3e6, 3e6), sign=-1) == pytest.approx(1 / 570e3)
    with pytest.raises(MeasureError, match="not positive"):
        model_fit.conductance(f, current, (0.3e6, 3e6))


# SIMULATION SESSION

def test_session_needs_signoff(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        spice.Session()
    with pytest.raises(MeasureError, match="missing"):
        spice.Session(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_failures_in_a_log_are_found():
    assert spice.FAILURE.search("Note: no compatibility mode\nError: unknown subckt: x1 a b c\n")
    assert spice.FAILURE.search("doAnalyses: TRAN:  Timestep too small")
    assert not spice.FAILURE.search("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 1363\n")


def test_echoed_values_and_missing_ones():
    values = {key: float(value) for key, value in spice.ECHOED.findall("is_rest_v = 1.956e+00\nv(in) = 2.5\n")}
    assert values == {"is_rest_v": 1.956}
    with pytest.raises(MeasureError, match="slow_offset_v"):
        spice.need(values, "is_rest_v", "slow_offset_v")


def test_card_writes_every_parameter():
    line = spice.card("mpre", "preamp_va", {"gain": 1.04, "code": 3})
    assert line == ".model mpre preamp_va gain=1.04 code=3"


# PILE-UP STIMULUS

def test_train_holds_each_charge_and_adds_overlaps():
    points = record_model.gaussian_train([1e-6, 1.002e-6, 3e-6], 160e-15)
    t, i = np.array(points).T
    assert np.trapezoid(i, t) == pytest.approx(3 * 160e-15, rel=1e-9)
    assert np.all(np.diff(t) > 0)
    alone = np.array(record_model.gaussian_train([3e-6], 160e-15)).T
    assert i.max() > alone[1].max() * 1.5


def test_train_refuses_a_pulse_before_the_run():
    with pytest.raises(MeasureError, match="before the run"):
        record_model.gaussian_train([1e-9], 160e-15)


def test_regular_trains_reach_back_a_window_or_one_period():
    assert record_model.regular(10e3) == [1e-4]
    offsets = record_model.regular(5e6)
    assert len(offsets) == 100 and offsets[0] == pytest.approx(200e-9)


def test_poisson_offsets_are_seeded_and_near_the_rate():
    first = record_model.poisson(1e6, np.random.default_rng(1))
    again = record_model.poisson(1e6, np.random.default_rng(1))
    assert first == again
    assert 10 < len(first) < 30
    assert max(first) <= record_model.WINDOW
