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
