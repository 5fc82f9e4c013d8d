import math

import numpy as np
import pytest

import bench_buffer
import waveform


def square(freq, duty, cycles=40, points=1000, delay=0.0):
    time = np.linspace(0, cycles / freq, cycles * points + 1)
    phase = ((time - delay) * freq) % 1.0
    return time, np.where(phase < duty, 0.7, 0.0)


# CYCLE DUTIES

def test_cycle_duties_known_square():
    time, value = square(5e9, 0.3, delay=13e-12)
    starts, shares = bench_buffer.cycle_duties(time, value, 0.35)
    assert shares == pytest.approx(0.3, abs=2e-3)
    assert np.diff(starts) == pytest.approx(200e-12, rel=1e-3)


def test_cycle_duties_inverted_signal_gives_complement():
    time, value = square(5e9, 0.3, delay=13e-12)
    _, shares = bench_buffer.cycle_duties(time, 0.7 - value, 0.35)
    assert shares == pytest.approx(0.7, abs=2e-3)


def test_cycle_duties_flat_signal_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(bench_buffer.MeasureError):
        bench_buffer.cycle_duties(time, np.full_like(time, 0.7), 0.35)


def test_cycle_duties_garbled_time_fails():
    time, value = square(5e9, 0.5)
    time[100] = time[99]
    with pytest.raises(waveform.WaveformError):
        bench_buffer.cycle_duties(time, value, 0.35)


# SETTLED DUTY

def test_settled_duty_takes_last_window():
    shares = np.concatenate([np.full(16, 0.60), np.full(32, 0.48)])
    assert bench_buffer.settled_duty(shares, window=16) == pytest.approx(0.48)


def test_settled_duty_still_moving_fails():
    shares = np.concatenate([np.full(16, 0.52), np.full(16, 0.48)])
    with pytest.raises(bench_buffer.MeasureError):
        bench_buffer.settled_duty(shares, window=16)


def test_settled_duty_too_few_periods_fails():
    with pytest.raises(bench_buffer.MeasureError):
        bench_buffer.settled_duty(np.full(20, 0.5), window=16)


# SETTLE TIME

def test_settle_time_after_last_period_outside_band():
    starts = np.arange(10) * 1e-10 + 1e-9
    shares = np.array([0.9, 0.7, 0.56, 0.54, 0.52, 0.51, 0.5, 0.5, 0.5, 0.5])
    assert bench_buffer.settle_time(starts, shares, 0.5e-9) == pytest.approx(0.8e-9)


def test_settle_time_low_side_counts_too():
    starts = np.arange(6) * 1e-10
    shares = np.array([0.1, 0.3, 0.44, 0.5, 0.5, 0.5])
    assert bench_buffer.settle_time(starts, shares, 0.0) == pytest.approx(0.3e-9)


def test_settle_time_never_settled_is_infinite():
    starts = np.arange(4) * 1e-10
    assert math.isinf(bench_buffer.settle_time(starts, np.array([0.5, 0.5, 0.5, 0.6]), 0.0))


def test_settle_time_empty_fails():
    with pytest.raises(bench_buffer.MeasureError):
        bench_buffer.settle_time(np.array([]), np.array([]), 0.0)


# WORST DUTY

def test_worst_duty_either_order():
    assert bench_buffer.worst_duty([0.47, 0.52]) == pytest.approx(0.47)
    assert bench_buffer.worst_duty([0.52, 0.47]) == pytest.approx(0.47)
    assert bench_buffer.worst_duty([0.49, 0.54]) == pytest.approx(0.54)
    assert bench_buffer.worst_duty([0.54, 0.49]) == pytest.approx(0.54)


def test_worst_duty_missing_or_nan_fails():
    with pytest.raises(bench_buffer.MeasureError):
        bench_buffer.worst_duty([])
    with pytest.raises(bench_buffer.MeasureError):
        bench_buffer.worst_duty([0.5, float("nan")])


# POWER

def test_mean_power_known_square_current():
    time = np.linspace(0, 2e-9, 4001)
    current = np.where((time * 1e9) % 1.0 < 0.25, -400e-6, 0.0)
    voltage = np.full_like(time, 0.7)
    power = bench_buffer.mean_power(time, current, voltage, 0.0, 2e-9)
    assert power == pytest.approx(0.7 * 100e-6, rel=2e-3)


def test_mean_power_window_outside_trace_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(bench_buffer.MeasureError):
        bench_buffer.mean_power(time, -np.ones_like(time), np.ones_like(time), 0.5e-9, 2e-9)


# DELAY

def test_mean_delay_known_shift():
    time, clock = square(5e9, 0.5)
    difference = clock - 0.35
    _, late = square(5e9, 0.5, delay=30e-12)
    delay = bench_buffer.mean_delay(time, difference, late, 0.35, 8)
    assert delay == pytest.approx(30e-12, abs=1e-12)


def test_mean_delay_inverted_output_is_half_period_later():
    time, clock = square(5e9, 0.5)
    _, late = square(5e9, 0.5, delay=30e-12)
    delay = bench_buffer.mean_delay(time, clock - 0.35, 0.7 - late, 0.35, 8)
    assert delay == pytest.approx(130e-12, abs=1e-12)


def test_mean_delay_too_few_edges_fails():
    time, clock = square(5e9, 0.5, cycles=4)
    with pytest.raises(bench_buffer.MeasureError):
        bench_buffer.mean_delay(time, clock - 0.35, clock, 0.35, 8)


# WAVE FILE

def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(tmp_path / "cml2cmos_wave.dat", bench_buffer.COLUMNS)


def test_wave_file_without_output_column_fails(tmp_path):
    path = tmp_path / "cml2cmos_wave.dat"
    path.write_text("time v(vdd)\n0 0.7\n1e-12 0.7\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(path, bench_buffer.COLUMNS)


# MISMATCH NETLIST

NETLIST = """.subckt other vdd vss a y
Nkeep y a vss vss nmos_rvt l=20n nfin=2
.ends other
.subckt cml2cmos vdd vss in_p in_n ibias clk_out clk_div
Nwide a b vss vss nmos_rvt l=20n nfin=16 $ wide device
Nnarrow c d vss vss nmos_rvt l=20n nfin=1 $ narrow device
Cw_a a vss {cwire}
.ends cml2cmos
"""


def offsets(netlist):
    return {line.split()[0]: float(line.split("delvtrand=")[1].split()[0])
            for line in netlist.splitlines() if "delvtrand=" in line}


def test_with_mismatch_touches_only_the_buffer():
    varied = bench_buffer.with_mismatch(NETLIST, 1)
    assert set(offsets(varied)) == {"Nwide", "Nnarrow"}
    assert "Nkeep y a vss vss nmos_rvt l=20n nfin=2\n" in varied
    assert "$ wide device" in varied and "Cw_a a vss {cwire}" in varied


def test_with_mismatch_is_fixed_by_seed():
    assert bench_buffer.with_mismatch(NETLIST, 4) == bench_buffer.with_mismatch(NETLIST, 4)
    assert bench_buffer.with_mismatch(NETLIST, 4) != bench_buffer.with_mismatch(NETLIST, 5)


def test_with_mismatch_sigma_falls_with_fin_count():
    wide, narrow = [], []
    for seed in range(400):
        values = offsets(bench_buffer.with_mismatch(NETLIST, seed))
        wide.append(values["Nwide"])
        narrow.append(values["Nnarrow"])
    assert np.std(narrow) == pytest.approx(0.015, rel=0.1)
    assert np.std(wide) == pytest.approx(0.015 / 4, rel=0.1)


def test_with_mismatch_without_buffer_fails():
    with pytest.raises(bench_buffer.MeasureError):
        bench_buffer.with_mismatch(".subckt other a\nN1 a a 0 0 nmos_rvt nfin=1\n.ends other\n", 0)


def test_with_mismatch_twice_fails():
    with pytest.raises(bench_buffer.MeasureError):
        bench_buffer.with_mismatch(bench_buffer.with_mismatch(NETLIST, 0), 1)


# RATES

def test_rates_fill_the_grid_up_to_the_top():
    assert bench_buffer.rates(14.0) == [2.5, 5.0, 7.5, 10.0, 12.5, 14.0]
    assert bench_buffer.rates(6.0) == [2.5, 5.0, 6.0]


def test_rates_top_on_a_grid_point_runs_once():
    assert bench_buffer.rates(10.0) == [2.5, 5.0, 7.5, 10.0]


def test_rates_keep_the_power_rate_above_a_low_top():
    assert bench_buffer.rates(4.2) == [2.5, 4.2, 5.0]


@pytest.mark.parametrize("top", [float("nan"), 0.0, -9.0, 2.5])
def test_rates_without_a_usable_top_fail(top):
    with pytest.raises(bench_buffer.MeasureError):
        bench_buffer.rates(top)


# SUMMARY

def result(duty_out, duty_div, settle=1e-9, delay=30e-12, power=0.2e-3):
    return {"duty_out": duty_out, "duty_div": duty_div, "settle_out_s": settle,
            "settle_div_s": settle / 2, "delay_s": delay, "power_w": power}


def test_summary_worst_duty_at_the_top_in_both_orders():
    seeds = [result(0.5, 0.5)]
    low = {2.5: result(0.49, 0.505), 5.0: result(0.50, 0.50), 13.4: result(0.535, 0.47)}
    figures = bench_buffer.summary(low, 13.4, seeds)
    assert figures["duty_out_deviation_pct"] == pytest.approx(3.5)
    assert figures["duty_div_deviation_pct"] == pytest.approx(3.0)
    assert figures["duty_out_pct_top"] == pytest.approx(53.5)
    assert figures["buffer_top_ghz"] == 13.4

    high = {2.5: result(0.535, 0.47), 5.0: result(0.50, 0.50), 13.4: result(0.49, 0.505)}
    figures = bench_buffer.summary(high, 13.4, seeds)
    assert figures["duty_out_pct"] == pytest.approx(53.5)
    assert figures["duty_div_pct"] == pytest.approx(47.0)
    assert figures["duty_out_pct_2p5ghz"] == pytest.approx(53.5)


def test_summary_names_grid_points_and_the_top():
    results = {2.5: result(0.5, 0.5), 5.0: result(0.5, 0.5), 10.0: result(0.5, 0.5)}
    figures = bench_buffer.summary(results, 10.0, [result(0.5, 0.5)])
    assert {"duty_out_pct_2p5ghz", "duty_out_pct_5ghz", "duty_out_pct_10ghz",
            "duty_out_pct_top"} <= set(figures)
    assert "duty_out_pct_7p5ghz" not in figures


def test_summary_power_and_delay_from_the_power_rate():
    results = {2.5: result(0.5, 0.5, delay=50e-12, power=0.1e-3),
               5.0: result(0.5, 0.5, delay=33e-12, power=0.2e-3),
               9.2: result(0.5, 0.5, delay=25e-12, power=0.4e-3)}
    figures = bench_buffer.summary(results, 9.2, [result(0.5, 0.5)])
    assert figures["buffer_delay_ps"] == pytest.approx(33.0)
    assert figures["buffer_power_mw"] == pytest.approx(0.2)


def test_summary_settling_is_the_slowest_output_of_the_slowest_rate():
    results = {2.5: result(0.5, 0.5, settle=0.4e-9), 5.0: result(0.5, 0.5, settle=2.0e-9),
               9.2: result(0.5, 0.5, settle=1.0e-9)}
    figures = bench_buffer.summary(results, 9.2, [result(0.5, 0.5)])
    assert figures["buffer_settle_ns"] == pytest.approx(2.0)
    assert figures["buffer_settle_ns_top"] == pytest.approx(1.0)


def test_summary_mismatch_worst_seed_in_both_orders():
    results = {2.5: result(0.5, 0.5), 5.0: result(0.5, 0.5), 9.2: result(0.5, 0.5)}
    seeds = [result(0.52, 0.49), result(0.47, 0.515)]
    figures = bench_buffer.summary(results, 9.2, seeds)
    assert figures["duty_out_mismatch_pct"] == pytest.approx(47.0)
    assert figures["duty_div_mismatch_deviation_pct"] == pytest.approx(1.5)
    figures = bench_buffer.summary(results, 9.2, seeds[::-1])
    assert figures["duty_out_mismatch_pct"] == pytest.approx(47.0)
    assert figures["duty_div_mismatch_deviation_pct"] == pytest.approx(1.5)


def test_summary_without_top_or_seeds_fails():
    results = {2.5: result(0.5, 0.5), 5.0: result(0.5, 0.5)}
    with pytest.raises(bench_buffer.MeasureError):
        bench_buffer.summary(results, 9.2, [result(0.5, 0.5)])
    with pytest.raises(bench_buffer.MeasureError):
        bench_buffer.summary({**results, 9.2: result(0.5, 0.5)}, 9.2, [])
