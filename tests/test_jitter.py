import math

import numpy as np
import pytest

import jitter

LOOP = {"kvco": 4.9e9, "n": 20, "icp": 48e-6, "r": 5.36e3, "c1": 13.6e-12, "c2": 0.68e-12,
        "ref_hz": 250e6, "delay_s": 20e-12}
TABLE_FREQUENCY = np.logspace(3, 9, 31)
KEYS = ("on_pump", "on_bias", "on_other", "off_pump", "off_bias", "off_other")


def quiet_pump(**tables):
    pump = {"frequency": TABLE_FREQUENCY}
    for key in KEYS:
        pump[key] = tables.get(key, np.zeros_like(TABLE_FREQUENCY))
    return pump


# INTEGRATION
def test_integral_of_a_lorentzian():
    corner = 3e6
    frequency = jitter.band(1e4, 1e8, 400)
    got = jitter.integrate(frequency, 1 / (1 + (frequency / corner) ** 2))
    hand = corner * (math.atan(1e8 / corner) - math.atan(1e4 / corner))
    assert got == pytest.approx(hand, rel=1e-4)


def test_jitter_of_a_known_phase_variance():
    assert jitter.rms_jitter_s(1e-4, 5e9) == pytest.approx(0.01 / (2 * math.pi * 5e9))
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter_s(float("nan"), 5e9)


def test_ring_alone_through_a_vanishing_loop():
    # A pump of 1 fA leaves the loop open in the band, so the ring's own 1/f^2 noise is integrated.
    loop = dict(LOOP, icp=1e-15)
    white = 2e3
    figures, _, _ = jitter.estimate(loop, (white, 0.0), quiet_pump(), 0.01, 27, 5e9)
    variance = white * (1 / jitter.BAND_LOW - 1 / jitter.BAND_HIGH)
    assert figures["jitter_ring_ps"] == pytest.approx(jitter.rms_jitter_s(variance, 5e9) * 1e12, rel=1e-3)
    assert figures["jitter_pump_ps"] == 0


# TRANSFERS
def test_current_gain_inside_the_loop_is_the_phase_detector_inverse():
    gains = jitter.transfers(np.array([1e3]), LOOP)
    expected = (2 * math.pi * LOOP["n"] / LOOP["icp"]) ** 2
    assert gains["current"][0] == pytest.approx(expected, rel=0.01)
    assert gains["ring"][0] < 1e-4


def test_ring_passes_and_current_falls_far_outside_the_loop():
    gains = jitter.transfers(np.array([2e9]), dict(LOOP, delay_s=0.0, ref_hz=1e12))
    assert gains["ring"][0] == pytest.approx(1, rel=0.01)
    z = abs(jitter.filter_impedance(2e9, LOOP["r"], LOOP["c1"], LOOP["c2"]))
    assert gains["current"][0] == pytest.approx((z * LOOP["kvco"] / 2e9) ** 2, rel=0.02)


def test_resistor_noise_reaches_vctrl_through_c2():
    # Far below R C2's pole the resistor's voltage divides by C1 / (C1 + C2) onto vctrl.
    loop = dict(LOOP, icp=1e-15)
    gains = jitter.transfers(np.array([1e4]), loop)
    divided = LOOP["c1"] / (LOOP["c1"] + LOOP["c2"])
    assert gains["resistor"][0] == pytest.approx((divided * LOOP["kvco"] / 1e4) ** 2, rel=1e-3)


def test_resistor_thermal_noise():
    assert jitter.resistor_psd(1e3, 26.85) == pytest.approx(1.6568e-17, rel=1e-3)


def test_missing_loop_value_fails():
    loop = dict(LOOP)
    del loop["c2"]
    with pytest.raises(jitter.JitterError):
        jitter.transfers(np.array([1e6]), loop)
    with pytest.raises(jitter.JitterError):
        jitter.transfers(np.array([1e6]), dict(LOOP, icp=0.0))


# GATING
def test_gated_white_noise_scales_with_the_duty():
    white = np.full_like(TABLE_FREQUENCY, 4e-24)
    for duty in (0.0125, 0.05):
        got = jitter.gated_psd(np.array([1e5, 1e7]), TABLE_FREQUENCY, white, duty, 250e6)
        assert got == pytest.approx(duty * 4e-24, rel=0.01)
        rest = jitter.gated_psd(np.array([1e5]), TABLE_FREQUENCY, white, duty, 250e6, complement=True)
        assert rest[0] == pytest.approx((1 - duty) * 4e-24, rel=0.01)


def test_gated_flicker_scales_with_the_duty_squared():
    flicker = 1e-18 / TABLE_FREQUENCY
    duty = 0.02
    got = jitter.gated_psd(np.array([1e4]), TABLE_FREQUENCY, flicker, duty, 250e6)
    assert got[0] == pytest.approx(duty ** 2 * 1e-22, rel=0.05)
    rest = jitter.gated_psd(np.array([1e4]), TABLE_FREQUENCY, flicker, duty, 250e6, complement=True)
    assert rest[0] == pytest.approx((1 - duty) ** 2 * 1e-22, rel=0.01)


def test_sources_land_in_their_own_rows():
    loud = np.full_like(TABLE_FREQUENCY, 1e-22)
    one, _, _ = jitter.estimate(LOOP, (0.0, 0.0), quiet_pump(on_bias=loud), 0.0125, 27, 5e9)
    other, _, _ = jitter.estimate(LOOP, (0.0, 0.0), quiet_pump(on_pump=loud), 0.0125, 27, 5e9)
    assert one["jitter_bias_ps"] > 0 and one["jitter_pump_ps"] == 0
    assert other["jitter_pump_ps"] > 0 and other["jitter_bias_ps"] == 0
    assert one["jitter_bias_ps"] == pytest.approx(other["jitter_pump_ps"])


def test_total_adds_sources_in_power():
    loud = np.full_like(TABLE_FREQUENCY, 1e-22)
    figures, _, _ = jitter.estimate(LOOP, (1e3, 1e8), quiet_pump(on_pump=loud, off_pump=loud), 0.0125, 27, 5e9)
    parts = sum(figures[f"jitter_{name}_ps"] ** 2 for name in jitter.SOURCES)
    assert figures["jitter_ps"] == pytest.approx(math.sqrt(parts))


# BAD INPUT
def test_garbled_tables_fail():
    good = np.full_like(TABLE_FREQUENCY, 1e-24)
    with pytest.raises(jitter.JitterError):
        jitter.interpolate_psd([1e6], TABLE_FREQUENCY[::-1], good)
    with pytest.raises(jitter.JitterError):
        jitter.interpolate_psd([1e6], TABLE_FREQUENCY, np.where(TABLE_FREQUENCY > 1e6, np.nan, good))
    with pytest.raises(jitter.JitterError):
        jitter.interpolate_psd([1e6], TABLE_FREQUENCY[:5], good)
    with pytest.raises(jitter.JitterError):
        jitter.interpolate_psd([1e2], TABLE_FREQUENCY, good)


def test_missing_pump_table_fails():
    pump = quiet_pump()
    del pump["off_bias"]
    with pytest.raises(jitter.JitterError):
        jitter.estimate(LOOP, (1e3, 0.0), pump, 0.0125, 27, 5e9)


def test_bad_duty_and_ring_coefficients_fail():
    with pytest.raises(jitter.JitterError):
        jitter.estimate(LOOP, (1e3, 0.0), quiet_pump(), 0.0, 27, 5e9)
    with pytest.raises(jitter.JitterError):
        jitter.estimate(LOOP, (float("nan"), 0.0), quiet_pump(), 0.0125, 27, 5e9)
