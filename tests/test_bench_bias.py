import math

import numpy as np
import pytest

import bench_bias
import waveform

TAU = 4e-9


def exponential(start, target, initial, stop=100e-9, step=10e-12):
    time = np.arange(0, stop, step)
    value = np.where(time < start, initial, target + (initial - target) * np.exp(-(time - start) / TAU))
    return time, value


# SETTLING
@pytest.mark.parametrize("initial", [0.0, 0.7])
def test_settle_time_of_exponential(initial):
    time, value = exponential(10e-9, 0.35, initial)
    settle = bench_bias.settle_time(time, value, 0.35, 10e-9, 90e-9)
    assert settle == pytest.approx(TAU * math.log(0.35 / 1e-3), rel=1e-3)


def test_settle_time_scales_with_band():
    time, value = exponential(10e-9, 0.35, 0.0)
    wide = bench_bias.settle_time(time, value, 0.35, 10e-9, 90e-9, band=2e-3)
    assert wide == pytest.approx(TAU * math.log(0.35 / 2e-3), rel=1e-3)


def test_unsettled_trace_reports_whole_window():
    time, value = exponential(10e-9, 0.35, 0.0)
    assert bench_bias.settle_time(time, value, 0.35, 10e-9, 20e-9) == pytest.approx(10e-9)


def test_settle_window_outside_trace_raises():
    time, value = exponential(10e-9, 0.35, 0.0)
    with pytest.raises(bench_bias.MeasureError):
        bench_bias.settle_time(time, value, 0.35, 10e-9, 200e-9)


def test_settle_on_nan_raises():
    time, value = exponential(10e-9, 0.35, 0.0)
    value[500] = np.nan
    with pytest.raises(waveform.WaveformError):
        bench_bias.settle_time(time, value, 0.35, 1e-9, 90e-9)


# START-UP, DRIFT AND RESPONSE
def test_rise_time_of_ramp():
    time = np.linspace(0, 100e-9, 1001)
    value = np.clip((time - 20e-9) / 20e-9, 0, 1) * 10e-6
    assert bench_bias.rise_time(time, value, 10e-6, 10e-9) == pytest.approx(28e-9, abs=0.1e-9)


def test_rise_time_never_reached_raises():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(bench_bias.MeasureError):
        bench_bias.rise_time(time, np.zeros_like(time), 10e-6, 10e-9)


def test_drift_keeps_sign():
    time = np.linspace(0, 300e-9, 301)
    assert bench_bias.drift(time, 0.3 + 4.0 * time, 10e-9, 250e-9) == pytest.approx(1e-6)
    assert bench_bias.drift(time, 0.3 - 4.0 * time, 10e-9, 250e-9) == pytest.approx(-1e-6)


def test_response_error_against_scaled_copy():
    time = np.linspace(0, 200e-9, 2001)
    ideal = np.where(time > 50e-9, 1 - np.exp(-(time - 50e-9) / 10e-9), 0.0)
    assert bench_bias.response_error(time, ideal, ideal, 40e-9, 100e-9) == pytest.approx(0.0)
    assert bench_bias.response_error(time, 2 * ideal, ideal, 40e-9, 100e-9) == pytest.approx(1.0, rel=1e-6)
    assert bench_bias.response_error(time, 0.5 * ideal, ideal, 40e-9, 100e-9) == pytest.approx(0.5, rel=1e-6)


def test_response_error_flat_ideal_raises():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(bench_bias.MeasureError):
        bench_bias.response_error(time, time, np.zeros_like(time), 40e-9, 100e-9)


# FILTER FIGURES
def filter_table(slow_window, slow_node):
    timing = bench_bias.FILTER_TIMING
    time = np.arange(0, timing["start"] + 3 * timing["window"] + timing["leak"] + 140e-9, 10e-12)
    taps = [0.35, 0.233, 0.467]
    vset = np.full_like(time, taps[-1])
    nodes = {"v(vctrl)": np.zeros_like(time), "v(xlf.zero)": np.zeros_like(time)}
    previous = 0.0
    for k, tap in enumerate(taps):
        begin = timing["start"] + k * timing["window"]
        inside = (time >= begin) & (time < begin + timing["window"])
        vset[inside] = tap
        for name, trace in nodes.items():
            tau = 2 * TAU if (k, name) == (slow_window, slow_node) else TAU
            trace[inside] = tap + (previous - tap) * np.exp(-(time[inside] - begin) / tau)
        previous = tap
    release = timing["start"] + 3 * timing["window"]
    after = time >= release
    for trace in nodes.values():
        trace[after] = taps[-1] + 2000.0 * np.clip(time[after] - release - 10e-9, 0, timing["leak"])
    ideal = np.where(time > release + timing["leak"] + 20e-9, 1e-3, 0.0)
    nodes["v(vctrl)"][after] += ideal[after]
    return {"time": time, "v(vset)": vset, "v(ideal)": ideal, **nodes}


@pytest.mark.parametrize("slow_window, slow_node", [(0, "v(vctrl)"), (2, "v(xlf.zero)"), (1, "v(xlf.zero)")])
def test_filter_figures_pick_slowest(slow_window, slow_node):
    figures = bench_bias.filter_figures(filter_table(slow_window, slow_node))
    step = [0.35, 0.117, 0.234][slow_window]
    assert figures["hold_settle_ns"] == pytest.approx(2 * TAU * math.log(step / 1e-3) * 1e9, rel=2e-3)
    assert figures["filter_leak_mv"] == pytest.approx(0.5, rel=1e-3)
    assert figures["filter_response_err_pct"] == pytest.approx(0.0, abs=1e-9)


# BIAS FIGURES
def bias_table(iref_late, ibias_late):
    timing = bench_bias.BIAS_TIMING
    ramp, dwell = timing["ramp"], timing["dwell"]
    tsel = ramp + timing["settle"]
    time = np.arange(0, tsel + 7 * dwell, 100e-12)
    vdd = np.clip(time / ramp, 0, 1) * 0.7
    iref = np.clip((time - ramp - iref_late) / 10e-9, 0, 1) * 10e-6
    ibias = np.clip((time - ramp - ibias_late) / 10e-9, 0, 1) * 100e-6
    vset = np.full_like(time, 0.7)
    supply = np.full_like(time, 0.5e-3)
    pbias = vdd - 0.41
    for k, level in enumerate([0.233, 0.350, 0.467, 0.351]):
        vset[(time >= tsel + k * dwell) & (time < tsel + (k + 1) * dwell)] = level
    off = time >= tsel + 4 * dwell
    iref[off] = -0.5e-9
    ibias[off] = -12e-9
    supply[off] = 10e-9
    return {"time": time, "v(vdd)": vdd, "i(Viref)": iref, "i(Vibias)": ibias, "v(vset)": vset,
            "v(xbias.pbias)": pbias, "supply_current": supply}


@pytest.mark.parametrize("iref_late, ibias_late", [(5e-9, 20e-9), (20e-9, 5e-9)])
def test_bias_figures(iref_late, ibias_late):
    start = 0.1 * bench_bias.BIAS_TIMING["ramp"] + 20e-9 + 9e-9
    figures = bench_bias.bias_figures(bias_table(iref_late, ibias_late))
    assert figures["iref_ua"] == pytest.approx(10.0)
    assert figures["ibias_ua"] == pytest.approx(100.0)
    assert figures["vset_low_v"] == pytest.approx(0.233)
    assert figures["vset_mid_v"] == pytest.approx(0.350)
    assert figures["vset_high_v"] == pytest.approx(0.467)
    assert figures["vset_mid11_v"] == pytest.approx(0.351)
    assert figures["bias_start_ns"] == pytest.approx(start * 1e9, abs=0.2)
    assert figures["bias_start_ok"] == 1.0
    assert figures["bias_power_uw"] == pytest.approx(350.0)
    assert figures["bias_off_nw"] == pytest.approx(7.0)
    assert figures["iref_off_na"] == pytest.approx(-0.5)
    assert figures["ibias_off_na"] == pytest.approx(-12.0)
    assert figures["pbias_v"] == pytest.approx(0.29)


def test_late_start_fails():
    figures = bench_bias.bias_figures(bias_table(5e-9, 150e-9))
    assert figures["bias_start_ok"] == 0.0


def test_bias_without_supply_raises():
    table = bias_table(5e-9, 20e-9)
    table["v(vdd)"] = np.zeros_like(table["time"])
    with pytest.raises((bench_bias.MeasureError, waveform.WaveformError)):
        bench_bias.bias_figures(table)


def test_garbled_trace_raises(tmp_path):
    path = tmp_path / "bias_trace.txt"
    path.write_text(" time v(vdd)\n 0 0\n 1e-9 x\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(path, bench_bias.BIAS_COLUMNS)
