import numpy as np
import pytest

import bench_divider
import waveform


def square(time, rises, falls, vdd=0.7):
    """Logic trace that is high from each rise up to the next fall, with 5 ps edges."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += np.clip((time - rise) / 5e-12, 0, 1) - np.clip((time - fall) / 5e-12, 0, 1)
    return vdd * value


def clock(time, period, vdd=0.7):
    starts = np.arange(0, time[-1], period)
    return square(time, starts, starts + period / 2, vdd)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# CYCLE COUNTING
def test_counts_between_rising_edges():
    inputs = np.arange(0, 100) * 1e-9
    outputs = np.array([2.3, 21.3, 40.3, 59.3]) * 1e-9
    assert bench_divider.cycles_between(inputs, outputs) == [19, 19, 19]


def test_short_period_is_seen():
    inputs = np.arange(0, 100) * 1e-9
    outputs = np.array([2.3, 21.3, 39.3, 58.3]) * 1e-9
    assert bench_divider.cycles_between(inputs, outputs) == [19, 18, 19]


def test_divider_trace_uses_rising_edges(tmp_path):
    # The high time changes from period to period, so falling edges would give 23, 11 and 23.
    period = 200e-12
    time = np.arange(0, 16e-9, 2e-12)
    rises = np.array([1.05, 4.85, 8.65, 12.45]) * 1e-9
    falls = rises + np.array([5, 9, 1, 5]) * period
    path = tmp_path / "divider_tb.dat"
    write_table(path, {"time": time, "v(mid)": np.full_like(time, 0.35),
                       "v(clk)": clock(time, period), "v(div_clk)": square(time, rises, falls)})
    counts, first = bench_divider.divider_counts(path, 5.0, 0.2e-9, 4)
    assert counts == [19, 19, 19]
    assert first == pytest.approx((1.05e-9 + 2.5e-12 - 0.2e-9) * 5e9, abs=0.02)


def test_edges_before_release_are_ignored(tmp_path):
    period = 200e-12
    time = np.arange(0, 10e-9, 2e-12)
    rises = np.array([0.1, 1.25, 5.05, 8.85]) * 1e-9
    path = tmp_path / "divider_tb.dat"
    write_table(path, {"time": time, "v(mid)": np.full_like(time, 0.35),
                       "v(clk)": clock(time, period), "v(div_clk)": square(time, rises, rises + 1e-9)})
    counts, _ = bench_divider.divider_counts(path, 5.0, 1.0e-9, 3)
    assert counts == [19, 19]


def test_first_edge_from_a_run_that_stops_after_it(tmp_path):
    period = 200e-12
    time = np.arange(0, 5.3e-9, 2e-12)
    rises = np.array([0.1, 4.85]) * 1e-9
    path = tmp_path / "divider_tb.dat"
    write_table(path, {"time": time, "v(mid)": np.full_like(time, 0.35),
                       "v(clk)": clock(time, period), "v(div_clk)": square(time, rises, rises + 0.2e-9)})
    first = bench_divider.first_edge_cycles(path, 5.0, 1.0e-9)
    assert first == pytest.approx((4.85e-9 + 2.5e-12 - 1.0e-9) * 5e9, abs=0.02)
    assert bench_divider.first_edge_cycles(path, 2.5, 1.0e-9) == pytest.approx(first / 2)


def test_first_edge_needs_an_edge_after_release(tmp_path):
    period = 200e-12
    time = np.arange(0, 5.3e-9, 2e-12)
    rises = np.array([0.1]) * 1e-9
    path = tmp_path / "divider_tb.dat"
    write_table(path, {"time": time, "v(mid)": np.full_like(time, 0.35),
                       "v(clk)": clock(time, period), "v(div_clk)": square(time, rises, rises + 0.2e-9)})
    with pytest.raises(bench_divider.MeasureError):
        bench_divider.first_edge_cycles(path, 5.0, 1.0e-9)


def test_prescaler_trace_divides_by_three(tmp_path):
    period = 100e-12
    time = np.arange(0, 6e-9, 1e-12)
    rises = np.arange(0.03e-9, 5.9e-9, 3 * period)
    path = tmp_path / "prescaler23_tb.dat"
    write_table(path, {"time": time, "v(mid)": np.full_like(time, 0.35),
                       "v(clk)": clock(time, period), "v(q)": square(time, rises, rises + period)})
    assert set(bench_divider.prescaler_counts(path)) == {3}


# WORST PICKS
def test_extremes_in_both_orders():
    assert bench_divider.extremes([19, 18, 20]) == (18, 20)
    assert bench_divider.extremes([20, 18, 19]) == (18, 20)


def test_toggle_limit_stops_at_first_failure():
    results = [(4.0, True), (6.0, True), (8.0, False), (10.0, True)]
    assert bench_divider.toggle_limit(results) == 6.0
    assert bench_divider.toggle_limit(results[::-1]) == 6.0


def test_toggle_limit_without_failure():
    assert bench_divider.toggle_limit([(20.0, True), (4.0, True)]) == 20.0


# CAL COUNTER
def test_count_value_is_msb_first():
    levels = [0.0] * 4 + [0.7, 0.0, 0.0, 0.7, 0.0, 0.7]
    assert bench_divider.count_value(levels, 0.7) == 37
    assert bench_divider.count_value(levels[::-1], 0.7) == 656


def test_cal_trace(tmp_path):
    period = 200e-12
    time = np.arange(0, 12e-9, 2e-12)
    en = square(time, np.array([0.1e-9, 2.1e-9]), np.array([1.1e-9, 2.1e-9 + 37 * period]))
    columns = {"time": time, "v(mid)": np.full_like(time, 0.35), "v(clk)": clock(time, period),
               "v(en)": en}
    for k in range(10):
        columns[f"v(cnt{k})"] = np.full_like(time, 0.7 if (37 >> k) & 1 else 0.0)
    path = tmp_path / "cal_counter_tb.dat"
    write_table(path, columns)
    assert bench_divider.cal_result(path) == (37, 37)


def test_edges_in_window():
    edges = np.arange(0, 50) * 1e-9
    assert bench_divider.edges_in_window(edges, 2.5e-9, 39.5e-9) == 37


# MISSING OR GARBLED INPUT
def test_too_few_output_edges_fail():
    with pytest.raises(bench_divider.MeasureError):
        bench_divider.cycles_between(np.arange(10) * 1e-9, [3e-9])


def test_unordered_edges_fail():
    with pytest.raises(bench_divider.MeasureError):
        bench_divider.cycles_between(np.arange(10) * 1e-9, [5e-9, 3e-9])


def test_nan_edge_fails():
    with pytest.raises(bench_divider.MeasureError):
        bench_divider.cycles_between(np.arange(10) * 1e-9, [1e-9, np.nan])


def test_empty_picks_fail():
    with pytest.raises(bench_divider.MeasureError):
        bench_divider.extremes([])
    with pytest.raises(bench_divider.MeasureError):
        bench_divider.toggle_limit([])
    with pytest.raises(bench_divider.MeasureError):
        bench_divider.toggle_limit([(4.0, False), (6.0, True)])


def test_mid_rail_count_fails():
    with pytest.raises(bench_divider.MeasureError):
        bench_divider.count_value([0.7, 0.35, 0.0], 0.7)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "divider_tb.dat"
    path.write_text("time v(mid) v(clk) v(div_clk)\n0 0.35 0 0\n1e-12 0.35 garbled 0\n")
    with pytest.raises(waveform.WaveformError):
        bench_divider.divider_counts(path, 5.0, 0.0, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        bench_divider.cal_result(tmp_path / "cal_counter_tb.dat")


def test_divider_without_edges_fails(tmp_path):
    time = np.arange(0, 4e-9, 2e-12)
    path = tmp_path / "divider_tb.dat"
    write_table(path, {"time": time, "v(mid)": np.full_like(time, 0.35),
                       "v(clk)": clock(time, 200e-12), "v(div_clk)": np.zeros_like(time)})
    with pytest.raises(bench_divider.MeasureError):
        bench_divider.divider_counts(path, 5.0, 0.5e-9, 2)


# TOP RATE
def test_top_rate_from_the_ring():
    assert bench_divider.top_rate(9.17, margin=0.05) == pytest.approx(9.7)
    assert bench_divider.top_rate(13.7, margin=0.05) == pytest.approx(14.4)
    assert bench_divider.top_rate(10.0, margin=0.0) == pytest.approx(10.0)
    assert bench_divider.top_rate(4.0, margin=0.05) < bench_divider.top_rate(9.17, margin=0.05)


@pytest.mark.parametrize("ring_ghz", [0.0, -9.0, float("nan"), float("inf")])
def test_top_rate_of_a_dead_ring_fails(ring_ghz):
    with pytest.raises(bench_divider.MeasureError):
        bench_divider.top_rate(ring_ghz)


# FIRST EDGE RELEASES
def test_release_instants_cover_one_prescaler_period():
    releases = bench_divider.release_instants(5.0, runs=4, first=1e-9)
    assert releases == pytest.approx([1.0e-9, 1.1e-9, 1.2e-9, 1.3e-9])
    assert bench_divider.release_instants(2.5, runs=4, first=1e-9)[1] == pytest.approx(1.2e-9)


def test_release_instants_need_two_runs():
    with pytest.raises(bench_divider.MeasureError):
        bench_divider.release_instants(5.0, runs=1)


def test_first_edge_extremes_of_floats_in_both_orders():
    assert bench_divider.extremes([19.3, 18.3, 19.9]) == (18.3, 19.9)
    assert bench_divider.extremes([19.9, 18.3, 19.3]) == (18.3, 19.9)
