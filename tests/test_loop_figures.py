import numpy as np
import pytest

import loop_figures
import waveform

REF = 250e6
OUT = 5e9


def edge_train(freq, count, start=0.0, ripple=0.0):
    times = start + np.arange(count) / freq
    return times + ripple * np.cos(2 * np.pi * REF * times)


def test_frequency_error_known_offset():
    edges = edge_train(OUT * (1 + 50e-6), 2000)
    ppm, mean = loop_figures.frequency_error_ppm(edges, OUT, edges[100], edges[-1])
    assert ppm == pytest.approx(50, rel=1e-3)
    assert mean > OUT


def test_frequency_error_is_unsigned():
    slow = edge_train(OUT * (1 - 80e-6), 2000)
    ppm, mean = loop_figures.frequency_error_ppm(slow, OUT, slow[0], slow[-1])
    assert ppm == pytest.approx(80, rel=1e-3)
    assert mean < OUT


def test_phase_error_sign_and_worst_in_both_orders():
    ref = np.arange(30) / REF
    late = ref + 12e-12
    late[20] += 20e-12
    errors = loop_figures.phase_errors_ps(ref, late, ref[0], ref[-1])
    assert errors[0] == pytest.approx(12)
    assert loop_figures.worst_phase_error_ps(ref, late, ref[0], ref[-1]) == pytest.approx(32)
    early = ref - 12e-12
    early[5] -= 30e-12
    assert loop_figures.phase_errors_ps(ref, early, ref[0], ref[-1])[0] == pytest.approx(-12)
    assert loop_figures.worst_phase_error_ps(ref, early, ref[0], ref[-1]) == pytest.approx(42)


def test_last_cycles_window():
    ref = np.arange(100) / REF
    start, stop = loop_figures.last_cycles(ref, 20)
    assert stop - start == pytest.approx(20 / REF)
    with pytest.raises(waveform.WaveformError):
        loop_figures.last_cycles(ref[:10], 20)


def test_reference_spur_known_modulation():
    # 0.2 ps of timing ripple at 5 GHz: beta = 2*pi*5e9*0.2e-12, sideband at beta/2
    edges = edge_train(OUT, 20 * 20 + 1, ripple=0.2e-12)
    spur = loop_figures.reference_spur_dbc(edges, REF, edges[0], edges[-1])
    expected = 20 * np.log10(np.pi * OUT * 0.2e-12)
    assert spur == pytest.approx(expected, abs=0.1)
    double = edge_train(OUT, 401, ripple=0.4e-12)
    assert loop_figures.reference_spur_dbc(double, REF, double[0], double[-1]) == pytest.approx(expected + 6.02, abs=0.1)


def test_power_known_current():
    time = np.linspace(0, 10e-9, 101)
    current = -10e-3 * np.ones_like(time)
    assert loop_figures.mean_power_mw(time, current, 0.7, 0, 10e-9) == pytest.approx(7.0)


def test_garbled_inputs_fail():
    with pytest.raises(waveform.WaveformError):
        loop_figures.frequency_error_ppm([1e-9], OUT, 0, 1)
    with pytest.raises(waveform.WaveformError):
        loop_figures.phase_errors_ps([], [1e-9], 0, 1)
    with pytest.raises(waveform.WaveformError):
        loop_figures.mean_power_mw([0, 1, 1], [0, 0, 0], 0.7, 0, 1)
    with pytest.raises(waveform.WaveformError):
        flat = edge_train(OUT, 401)
        loop_figures.reference_spur_dbc(flat[:5], REF, flat[0], flat[-1])
