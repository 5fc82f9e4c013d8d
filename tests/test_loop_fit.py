import math

import pytest

import loop_fit

FIRST_SET = {"r": 10.6e3, "c1": 6.9e-12, "c2": 0.34e-12}


def test_first_set_from_fit():
    result = loop_fit.fit(2.5e9, 20, 50e-6, 10e6)
    assert result["r"] == pytest.approx(10.6e3, rel=0.01)
    assert result["c1"] == pytest.approx(6.9e-12, rel=0.01)
    assert result["c2"] == pytest.approx(0.34e-12, rel=0.03)
    assert result["c1"] / result["c2"] == pytest.approx(20)


def test_margin_of_fit():
    result = loop_fit.fit(2.5e9, 20, 50e-6, 10e6)
    assert result["phase_margin_continuous"] == pytest.approx(65.4, abs=0.1)
    assert result["phase_margin"] == pytest.approx(65.4 - 7.2, abs=0.1)


def test_first_set_crosses_near_10_mhz():
    crossover, margin = loop_fit.margins(2.5e9, 20, 50e-6, **FIRST_SET)
    assert crossover == pytest.approx(10e6, rel=0.02)
    assert margin == pytest.approx(58.2, abs=0.5)


def test_crossover_moves_with_gain():
    low, _ = loop_fit.margins(1.25e9, 20, 50e-6, **FIRST_SET)
    high, _ = loop_fit.margins(5e9, 20, 50e-6, **FIRST_SET)
    assert low < 10e6 < high
    assert 0.4 < low / 10e6 < 0.75


def test_sign_of_kvco_is_pump_polarity_only():
    assert loop_fit.fit(-2.5e9, 20, 50e-6) == loop_fit.fit(2.5e9, 20, 50e-6)


def test_halving_icp_doubles_r_at_fixed_crossover():
    full = loop_fit.fit(2.5e9, 20, 50e-6)
    half = loop_fit.fit(2.5e9, 20, 25e-6)
    assert half["r"] / full["r"] == pytest.approx(2.0)
    assert half["c1"] / full["c1"] == pytest.approx(0.5)


def test_sampling_lag():
    assert loop_fit.sampling_lag(10e6) == pytest.approx(7.2)
    assert loop_fit.sampling_lag(20e6) == pytest.approx(14.4)


@pytest.mark.parametrize("args", [
    (2.5e9, 0, 50e-6), (0.0, 20, 50e-6), (2.5e9, 20, -50e-6), (2.5e9, 20, math.nan), (2.5e9, 20, "50u"),
])
def test_bad_input_raises(args):
    with pytest.raises((ValueError, TypeError)):
        loop_fit.fit(*args)


def test_no_crossing_raises():
    with pytest.raises(ValueError):
        loop_fit.margins(2.5e9, 20, 1e-15, **FIRST_SET)


def test_loop_delay_costs_its_phase():
    crossover, margin = loop_fit.margins(2.5e9, 20, 50e-6, **FIRST_SET)
    delayed, late = loop_fit.margins(2.5e9, 20, 50e-6, **FIRST_SET, delay=1e-9)
    assert delayed == pytest.approx(crossover)
    assert margin - late == pytest.approx(360 * crossover * 1e-9)
    with pytest.raises(ValueError):
        loop_fit.margins(2.5e9, 20, 50e-6, **FIRST_SET, delay=-1e-9)
