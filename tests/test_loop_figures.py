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


# PRESET
def bent_curve(slope=4.0e9, bend=-8.0e9, lock=0.40):
    """A tuning curve through 5 GHz at the lock vctrl, its gain falling 6% over 15 mV."""
    return lambda vctrl: OUT + slope * (vctrl - lock) + bend * (vctrl - lock) ** 2


def test_next_preset_first_step_on_predicted_gain():
    curve = bent_curve()
    start = 0.415
    step = loop_figures.next_preset([(start, curve(start))], OUT, 4.4e9)
    assert step == pytest.approx(start + (OUT - curve(start)) / 4.4e9, abs=1e-12)
    assert step < start


@pytest.mark.parametrize("slope", [4.0e9, -4.0e9])
def test_next_preset_secant_converges_either_gain_sign(slope):
    curve = bent_curve(slope=slope)
    points = [(0.415, curve(0.415))]
    for _ in range(2):
        vctrl = loop_figures.next_preset(points, OUT, 1.1 * slope)
        points.append((vctrl, curve(vctrl)))
    errors = [abs(f / OUT - 1) * 1e6 for _, f in points]
    assert errors[0] > 10000
    assert 500 < errors[1] < 1500
    assert errors[2] < errors[1] / 20


def test_next_preset_keeps_prediction_on_a_reversed_secant():
    points = [(0.400, 5.0010e9), (0.401, 5.0009e9)]
    step = loop_figures.next_preset(points, OUT, 4.0e9)
    assert step == pytest.approx(0.401 - 0.9e6 / 4.0e9, abs=1e-12)


def test_next_preset_garbled_inputs_fail():
    with pytest.raises(waveform.WaveformError):
        loop_figures.next_preset([], OUT, 4e9)
    for gain in (0.0, float("nan")):
        with pytest.raises(waveform.WaveformError):
            loop_figures.next_preset([(0.4, OUT)], OUT, gain)


def test_fitted_frequency_known_offset():
    edges = edge_train(OUT * (1 + 50e-6), 200, start=3e-9)
    fitted = loop_figures.fitted_frequency(edges, edges[0], edges[-1])
    assert fitted == pytest.approx(OUT * (1 + 50e-6), rel=1e-8)
    slow = edge_train(OUT * (1 - 80e-6), 200)
    assert loop_figures.fitted_frequency(slow, slow[0], slow[-1]) == pytest.approx(OUT * (1 - 80e-6), rel=1e-8)


def test_fitted_frequency_spreads_an_end_error():
    edges = edge_train(OUT, 200)
    edges[-1] += 1e-12
    ends = loop_figures.frequency_error_ppm(edges, OUT, edges[0], edges[-1])[0]
    fitted = abs(loop_figures.fitted_frequency(edges, edges[0], edges[-1]) / OUT - 1) * 1e6
    assert ends == pytest.approx(25.1, abs=0.2)
    assert fitted < ends / 10


def test_fitted_frequency_missing_or_few_edges_fail():
    edges = edge_train(OUT, 100)
    with pytest.raises(waveform.WaveformError):
        loop_figures.fitted_frequency(np.delete(edges, 50), edges[0], edges[-1])
    with pytest.raises(waveform.WaveformError):
        loop_figures.fitted_frequency(edges[:5], edges[0], edges[-1])


# PHASE-STEP RESPONSE
def damped(step, tau=20e-9, period=100e-9, final=0.0, cycles=60):
    times = 14e-9 + np.arange(cycles) / REF
    t = times - times[0]
    return times, final + step * np.exp(-t / tau) * np.cos(2 * np.pi * t / period)


def dense_answer(step, tau=20e-9, period=100e-9):
    omega = 2 * np.pi / period
    peak_time = (np.pi - np.arctan(1 / (omega * tau))) / omega
    peak = abs(step) * (1 + np.exp(-peak_time / tau) * abs(np.cos(omega * peak_time)))
    t = np.linspace(0, 300e-9, 3_000_001)
    outside = np.abs(np.exp(-t / tau) * np.cos(omega * t)) > 0.1
    return peak, peak_time, t[np.nonzero(outside)[0][-1]]


@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_step_response_damped_cosine(step):
    times, offsets = damped(step, final=-7e-12)
    figures = loop_figures.step_response(times, offsets)
    peak, peak_time, settle = dense_answer(step)
    assert figures["step"] == pytest.approx(100e-12, rel=1e-3)
    assert figures["peak"] == pytest.approx(peak, rel=0.005)
    assert figures["peak_time"] == pytest.approx(peak_time, rel=0.02)
    assert figures["settle_time"] == pytest.approx(settle, rel=0.02)
    assert figures["response"][0] == pytest.approx(step, rel=1e-3)


@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_step_response_crossing_on_the_quarter_period(step):
    # The cosine reaches its final value at a quarter of its period, between two samples.
    figures = loop_figures.step_response(*damped(step, period=98e-9, final=5e-12))
    assert figures["crossing_time"] == pytest.approx(24.5e-9, rel=0.01)


def test_step_response_follows_the_loop():
    fast = loop_figures.step_response(*damped(100e-12, tau=10e-9, period=50e-9))
    slow = loop_figures.step_response(*damped(100e-12, tau=20e-9, period=100e-9))
    assert slow["peak_time"] == pytest.approx(2 * fast["peak_time"], rel=0.05)
    assert slow["crossing_time"] == pytest.approx(2 * fast["crossing_time"], rel=0.05)
    assert slow["settle_time"] == pytest.approx(2 * fast["settle_time"], rel=0.05)


def test_step_response_missing_or_unsettled_fails():
    times, offsets = damped(100e-12)
    with pytest.raises(waveform.WaveformError):
        loop_figures.step_response(times[:15], offsets[:15])
    with pytest.raises(waveform.WaveformError):
        loop_figures.step_response(times, np.zeros_like(offsets))
    with pytest.raises(waveform.WaveformError):
        loop_figures.step_response(times, np.where(times > 100e-9, np.nan, offsets))
    with pytest.raises(waveform.WaveformError):
        loop_figures.step_response(times[::-1], offsets)
    growing = 100e-12 * np.exp((times - times[0]) / 50e-9)
    with pytest.raises(waveform.WaveformError):
        loop_figures.step_response(times, growing)
    ringing = 100e-12 * np.cos(2 * np.pi * (times - times[0]) / 100e-9)
    with pytest.raises(waveform.WaveformError):
        loop_figures.step_response(times, ringing)
    creeping = 100e-12 * np.exp(-(times - times[0]) / 150e-9)
    with pytest.raises(waveform.WaveformError):
        loop_figures.step_response(times, creeping)


def test_phase_series_pairs_and_drops_unpaired_ends():
    ref = 14e-9 + np.arange(10) / REF
    div = ref[:8] + np.linspace(100e-12, -30e-12, 8)
    times, offsets = loop_figures.phase_series(ref, div)
    assert times == pytest.approx(ref[:8])
    assert offsets[0] == pytest.approx(100e-12)
    assert offsets[-1] == pytest.approx(-30e-12)
    with pytest.raises(waveform.WaveformError):
        loop_figures.phase_series(ref, np.delete(div, 4))
    with pytest.raises(waveform.WaveformError):
        loop_figures.phase_series(ref, [])


def result(peak=115e-12, crossing=25e-9, response=None, step=100e-12):
    response = np.zeros(40) if response is None else np.asarray(response)
    return {"step": step, "peak": peak, "crossing_time": crossing, "response": response}


def bump(size, at=10):
    response = np.zeros(40)
    response[at] = size
    return response


@pytest.mark.parametrize("model, name, error", [
    (result(peak=126.5e-12, crossing=26e-9, response=bump(2e-12)), "peak", 10.0),
    (result(peak=103.5e-12, crossing=24e-9, response=bump(-2e-12)), "peak", 10.0),
    (result(peak=116e-12, crossing=30e-9, response=bump(5e-12)), "crossing", 20.0),
    (result(peak=116e-12, crossing=20e-9, response=bump(-5e-12)), "crossing", 20.0),
    (result(peak=116e-12, crossing=26e-9, response=bump(15e-12)), "cycle", 15.0),
    (result(peak=116e-12, crossing=24e-9, response=bump(-15e-12, at=30)), "cycle", 15.0),
])
def test_step_comparison_worst_either_way(model, name, error):
    terms, worst = loop_figures.step_comparison(result(), model)
    assert worst == name
    assert terms[name] == pytest.approx(error)
    assert max(terms.values()) == terms[name]


def test_step_comparison_known_terms():
    terms, _ = loop_figures.step_comparison(result(), result(peak=110.4e-12, crossing=27e-9, response=bump(3e-12)))
    assert terms == pytest.approx({"peak": 4.0, "crossing": 8.0, "cycle": 3.0})


def test_step_comparison_missing_figure_fails():
    with pytest.raises(waveform.WaveformError):
        loop_figures.step_comparison(result(), {"peak": 1e-10, "crossing_time": 5e-8, "step": 1e-10})
    with pytest.raises(waveform.WaveformError):
        loop_figures.step_comparison(result(crossing=0.0), result())
    with pytest.raises(waveform.WaveformError):
        loop_figures.step_comparison(result(), result(response=np.zeros(39)))


def test_step_figures_against_a_slower_model():
    times, offsets = damped(100e-12)
    model_times, model_offsets = damped(100e-12, tau=24e-9, period=120e-9, cycles=70)
    figures = loop_figures.step_figures((times, offsets), (model_times - times[0], model_offsets), REF)
    _, peak_time, settle = dense_answer(100e-12)
    assert figures["step_peak_time_ns"] == pytest.approx(peak_time * 1e9, rel=0.02)
    assert figures["model_step_peak_time_ns"] == pytest.approx(1.2 * peak_time * 1e9, rel=0.02)
    assert figures["step_crossing_ns"] == pytest.approx(25.0, rel=0.01)
    assert figures["model_step_crossing_ns"] == pytest.approx(30.0, rel=0.01)
    assert figures["model_crossing_error_pct"] == pytest.approx(20.0, abs=0.5)
    assert figures["model_error_pct"] == max(figures[f"model_{name}_error_pct"] for name in ("peak", "crossing", "cycle"))
    assert figures["model_error_pct"] >= figures["model_crossing_error_pct"]


def test_step_figures_cycle_term_of_an_offset_cycle():
    times, offsets = damped(100e-12)
    moved = offsets.copy()
    moved[12] += 12e-12
    figures = loop_figures.step_figures((times, offsets), (times, moved), REF)
    assert figures["model_cycle_error_pct"] == pytest.approx(12.0, rel=0.02)
    assert figures["model_error_pct"] == pytest.approx(figures["model_cycle_error_pct"])


def test_step_figures_continuous_in_a_sample_near_the_peak():
    # The sample beside the top is set 0.05 ps under it and then 0.05 ps over it, which moves
    # the largest sample by a whole cycle.
    times, offsets = damped(100e-12)
    model_times, model_offsets = damped(100e-12, tau=24e-9, period=110e-9, cycles=70)
    top = int(np.argmin(offsets))
    figures = []
    for shift in (0.05e-12, -0.05e-12):
        flat = offsets.copy()
        flat[top + 1] = offsets[top] + shift
        assert np.argmin(flat) == (top if shift > 0 else top + 1)
        figures.append(loop_figures.step_figures((times, flat), (model_times, model_offsets), REF))
    before, after = figures
    assert after["step_peak_time_ns"] > before["step_peak_time_ns"]
    assert abs(after["model_error_pct"] - before["model_error_pct"]) < 1.0


def test_step_figures_short_or_slipping_model_fails():
    times, offsets = damped(100e-12)
    with pytest.raises(waveform.WaveformError):
        loop_figures.step_figures((times, offsets), (times[:40], offsets[:40]), REF)
    slipped = offsets.copy()
    slipped[30] = -3e-9
    with pytest.raises(waveform.WaveformError):
        loop_figures.step_figures((times, offsets), (times, slipped), REF)
    with pytest.raises(waveform.WaveformError):
        loop_figures.step_figures((times, offsets), (times * 1.1, offsets), REF)


def test_next_preset_parabola_lands_on_a_bent_curve():
    # Three runs 1% apart in frequency, all fast: the parabola takes the bend that a secant misses.
    curve = bent_curve()
    points = [(v, curve(v)) for v in (0.4075, 0.4050, 0.4025)]
    step = loop_figures.next_preset(points, OUT, 4.8e9)
    assert abs(curve(step) / OUT - 1) < 1e-9
    secant = loop_figures.next_preset(points[1:], OUT, 4.8e9)
    assert abs(curve(secant) / OUT - 1) > 100 * abs(curve(step) / OUT - 1)


def test_next_preset_parabola_in_either_order_and_gain_sign():
    for slope in (4.0e9, -4.0e9):
        curve = bent_curve(slope=slope)
        points = [(v, curve(v)) for v in (0.396, 0.408, 0.412)]
        forward = loop_figures.next_preset(points, OUT, slope)
        backward = loop_figures.next_preset(points[::-1], OUT, slope)
        assert forward == pytest.approx(backward, abs=1e-12)
        assert forward == pytest.approx(0.40, abs=1e-9)


def test_parabola_roots_small_root_exact():
    assert sorted(loop_figures.parabola_roots(1.0, -1e8, 1.0)) == pytest.approx([1e-8, 1e8], rel=1e-12)
    assert loop_figures.parabola_roots(1.0, 0.0, 1.0) == []
    assert loop_figures.parabola_roots(0.0, 2.0, -1.0) == [0.5]
