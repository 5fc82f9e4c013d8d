import numpy as np
import pytest

import bench_ring
from bench_ring import BenchError


def ladder(bands, low, high):
    """Band table whose band k spans low[k]..high[k] between the two window ends."""
    return np.array([[low[k], high[k]] for k in range(len(bands))])


# OVERLAP

def test_overlap_known_answer():
    bands = [0, 1, 2]
    table = ladder(bands, [5.0, 4.6, 4.0], [6.0, 5.2, 4.8])
    # bands 0 and 1 share 5.0..5.2 of a narrower 0.6, bands 1 and 2 share 4.6..4.8 of 0.6
    assert bench_ring.overlap_pct(bands, table) == pytest.approx(100 * 0.2 / 0.6)


def test_overlap_same_in_both_orders():
    bands = [0, 1, 2]
    table = ladder(bands, [5.0, 4.7, 4.0], [6.0, 5.2, 4.8])
    forward = bench_ring.overlap_pct(bands, table)
    backward = bench_ring.overlap_pct(bands[::-1], table[::-1])
    swapped_ends = bench_ring.overlap_pct(bands, table[:, ::-1])
    assert forward == pytest.approx(100 * 0.1 / 0.5)
    assert backward == pytest.approx(forward)
    assert swapped_ends == pytest.approx(forward)


def test_overlap_picks_the_worst_pair_either_way():
    bands = [0, 1, 2]
    wide_first = ladder(bands, [5.0, 4.5, 4.0], [6.0, 5.5, 4.6])
    wide_last = ladder(bands, [5.0, 4.9, 4.0], [6.0, 5.5, 5.5])
    # pair 1-2 is worst in the first (0.1 of 0.6), pair 0-1 in the second (0.5 of 0.6)
    assert bench_ring.overlap_pct(bands, wide_first) == pytest.approx(100 * 0.1 / 0.6)
    assert bench_ring.overlap_pct(bands, wide_last) == pytest.approx(100 * 0.5 / 0.6)


def test_gap_gives_negative_overlap():
    bands = [0, 1]
    table = ladder(bands, [5.0, 4.0], [6.0, 4.5])
    assert bench_ring.overlap_pct(bands, table) == pytest.approx(-100.0)


# RANGE

def test_range_ends():
    bands = [3, 0, 31]
    table = np.array([[4.0, 5.0], [7.0, 8.1], [1.4, 1.9]])
    assert bench_ring.f_low(bands, table) == pytest.approx(1.4)
    assert bench_ring.f_high(bands, table) == pytest.approx(8.1)
    assert bench_ring.f_low(bands, table[:, ::-1]) == pytest.approx(1.4)
    assert bench_ring.f_high(bands, table[:, ::-1]) == pytest.approx(8.1)


# GARBLED INPUT

@pytest.mark.parametrize("table", [
    np.array([[5.0, 6.0], [np.nan, 5.5]]),
    np.array([[5.0, 6.0], [0.0, 5.5]]),
    np.array([[5.0, 6.0]]),
    np.array([5.0, 6.0]),
])
def test_garbled_table_fails(table):
    with pytest.raises(BenchError):
        bench_ring.overlap_pct([0, 1], table)


def test_repeated_band_fails():
    with pytest.raises(BenchError):
        bench_ring.f_low([1, 1], np.array([[5.0, 6.0], [4.0, 5.0]]))


def test_records_need_every_field():
    figures = {"points": 2.0, "band_0": 0, "vctrl_0": 0.2, "freq_ghz_0": 6.0, "swing_v_0": 1.2,
               "current_ua_0": 120.0, "band_1": 0, "vctrl_1": 0.5, "swing_v_1": 1.1,
               "current_ua_1": 121.0}
    with pytest.raises(BenchError, match="freq_ghz_1"):
        bench_ring.records_from_figures(figures)
    with pytest.raises(BenchError, match="point count"):
        bench_ring.records_from_figures({"band_0": 0})


def test_assemble_fills_each_cell_once():
    records = [{"band": b, "vctrl": v, "freq_ghz": 5.0 + b - v} for b in (0, 1) for v in (0.2, 0.5)]
    table = bench_ring.assemble(records, [1, 0], [0.5, 0.2])
    assert table[0, 0] == pytest.approx(5.5)
    assert table[1, 1] == pytest.approx(4.8)
    with pytest.raises(BenchError, match="not measured"):
        bench_ring.assemble(records[:-1], [0, 1], [0.2, 0.5])
    with pytest.raises(BenchError, match="twice"):
        bench_ring.assemble(records + records[:1], [0, 1], [0.2, 0.5])
    with pytest.raises(BenchError, match="no oscillation"):
        bench_ring.assemble(records[:-1] + [dict(records[-1], freq_ghz=0.0)], [0, 1], [0.2, 0.5])


# GAIN AND LOCK POINT

def test_linear_sweep_has_no_gain_error():
    vdd = 0.7
    vctrls = np.linspace(0, vdd, 17)
    freqs = 4.0 + 2.0 * vctrls
    assert bench_ring.linearity_pct(vctrls, freqs, vdd, reach=0.05) == pytest.approx(0.0, abs=1e-9)
    middle = 4.0 + 2.0 * vdd / 2
    assert bench_ring.chord_gain(vctrls, freqs, vdd) == pytest.approx(2.0 / middle)


def test_curved_sweep_gain_error_sign_free():
    vdd = 0.6
    vctrls = np.linspace(0, vdd, 61)
    rising = 5.0 + (vctrls - vdd / 2) + 2.0 * (vctrls - vdd / 2) ** 2
    falling = 5.0 - (vctrls - vdd / 2) - 2.0 * (vctrls - vdd / 2) ** 2
    # The chord of a parabola has the slope at the middle. A reach of 2% of 5 GHz ends 0.13 V
    # below the middle, where the local slope is 1 - 4 * 0.13 against a chord of 1.
    up = bench_ring.linearity_pct(vctrls, rising, vdd, reach=0.02)
    down = bench_ring.linearity_pct(vctrls, falling, vdd, reach=0.02)
    assert up == pytest.approx(52.0, abs=0.5)
    assert down == pytest.approx(52.0, abs=0.5)


def test_crossing_both_signs():
    vctrls = np.array([0.2, 0.3, 0.4, 0.5])
    value, rising = bench_ring.crossing(vctrls, np.array([4.0, 4.5, 5.0, 5.5]), 4.75)
    assert value == pytest.approx(0.35) and rising
    value, rising = bench_ring.crossing(vctrls, np.array([5.5, 5.0, 4.5, 4.0]), 4.75)
    assert value == pytest.approx(0.35) and not rising
    with pytest.raises(BenchError):
        bench_ring.crossing(vctrls, np.array([4.0, 4.5, 5.0, 5.5]), 6.0)
    with pytest.raises(BenchError):
        bench_ring.crossing(vctrls, np.array([4.0, 4.6, 4.5, 5.5]), 4.75)


def test_pick_band_nearest_centre():
    bands = [2, 0, 1]
    table = np.array([[4.0, 4.8], [5.0, 6.2], [4.6, 5.6]])
    assert bench_ring.pick_band(bands, table, 5.0) == 1
    assert bench_ring.pick_band(bands, table[:, ::-1], 5.0) == 1
    with pytest.raises(BenchError):
        bench_ring.pick_band(bands, table, 7.0)


def test_steps_and_spans():
    bands = [1, 0]
    table = np.array([[4.5, 5.5], [5.0, 6.0]])
    codes, steps, spans = bench_ring.steps_and_spans(bands, table)
    assert list(codes) == [0, 1]
    assert steps[0] == pytest.approx(100 * 0.5 * np.log(30.0 / 24.75))
    assert spans == pytest.approx([20.0, 100 * (5.5 / 4.5 - 1)])


# START-UP

def test_start_verdict():
    vdd = 0.7
    good = {"early_high": 0.55, "early_low": -0.55, "final_high": 0.56, "final_low": -0.56}
    latched = {"early_high": 0.55, "early_low": 0.50, "final_high": 0.55, "final_low": 0.50}
    common = {"early_high": 0.01, "early_low": -0.01, "final_high": 0.01, "final_low": -0.01}
    growing = {"early_high": 0.43, "early_low": -0.43, "final_high": 0.56, "final_low": -0.56}
    assert bench_ring.start_verdict(good, vdd) == 1
    assert bench_ring.start_verdict(latched, vdd) == 0
    assert bench_ring.start_verdict(common, vdd) == 0
    assert bench_ring.start_verdict(growing, vdd) == 0


def test_band_mask():
    assert bench_ring.band_mask([0, 15, 31]) == 1 + (1 << 15) + (1 << 31)
    with pytest.raises(BenchError):
        bench_ring.band_mask([32])


# EXPECTED PERIODS

def test_deck_periods_from_the_probe():
    periods = bench_ring.deck_periods([0, 31], [6.25, 1.0], margin=0.05)
    assert len(periods) == 32
    assert periods[0] == pytest.approx(168e-12, rel=1e-4)
    assert periods[31] == pytest.approx(1.05e-9, rel=1e-4)
    assert periods[0] < periods[15] < periods[31]


def test_deck_periods_follow_a_probed_band_between_the_ends():
    # Band 8 probed 19% slower than the ends' geometric series is met, not the series.
    series = bench_ring.geometric_periods(1 / 6.25e9, 1 / 1.0e9, [8])[8]
    periods = bench_ring.deck_periods([0, 8, 31], [6.25, 1 / (1.19 * series * 1e9), 1.0], margin=0.05)
    assert periods[8] == pytest.approx(1.05 * 1.19 * series, rel=1e-6)
    assert periods[7] > periods[0] * (periods[8] / periods[0]) ** (7 / 8) * 0.999


@pytest.mark.parametrize("freqs", [(0.0, 1.0), (6.0, -1.0), (np.nan, 1.0), (6.0, np.inf)])
def test_deck_periods_of_a_dead_probe_fail(freqs):
    with pytest.raises(BenchError):
        bench_ring.deck_periods([0, 31], freqs)


@pytest.mark.parametrize("codes", [[0, 30], [1, 31], [0, 16, 8, 31], [0, 8, 8, 31]])
def test_deck_periods_need_the_ends_in_order(codes):
    with pytest.raises(BenchError):
        bench_ring.deck_periods(codes, [5.0] * len(codes))


def test_search_bands_follow_the_search_to_its_neighbours():
    # Band 9 is the slowest at or above 5 GHz; the search keeps 8, sets 12, 10 and 9, and
    # counts band 10 as the other neighbour.
    freqs = [8.0 * 0.95 ** band for band in range(32)]
    assert max(band for band, freq in enumerate(freqs) if freq >= 5.0) == 9
    bands = bench_ring.search_bands(freqs, 5.0, spread=0)
    assert bands == [0, 8, 9, 10, 12, 16]
    wider = bench_ring.search_bands(freqs, 5.0)
    assert set(bands) < set(wider) and {8, 11} <= set(wider)


@pytest.mark.parametrize("target, expected", [(9.0, {0, 1, 2, 4, 8, 16}), (0.5, {16, 24, 28, 30, 31, 0})])
def test_search_bands_at_the_ends(target, expected):
    freqs = [8.0 * 0.95 ** band for band in range(32)]
    assert set(bench_ring.search_bands(freqs, target, spread=0)) == expected


# STAIRCASE POINTS

def test_points_text_lists_every_point_in_order():
    text = bench_ring.points_text([0.0, 0.35, 0.7], {9: 2.5e-10, 3: 2e-10})
    assert text.splitlines() == [".csparam vctrl_count=3", ".csparam vctrl_0=0.000000",
                                 ".csparam vctrl_1=0.350000", ".csparam vctrl_2=0.700000",
                                 ".csparam period_3=2.0000e-10", ".csparam period_9=2.5000e-10"]


@pytest.mark.parametrize("vctrls", [[], [0.1, float("nan")]])
def test_points_text_refuses_no_point_or_a_missing_one(vctrls):
    with pytest.raises(BenchError):
        bench_ring.points_text(vctrls, {0: 2e-10})


@pytest.mark.parametrize("periods", [{}, {0: 0.0}, {0: float("nan")}])
def test_points_text_refuses_a_band_without_a_period(periods):
    with pytest.raises(BenchError):
        bench_ring.points_text([0.35], periods)


# MONOTONIC CURVE

def test_fall_figures_find_the_largest_fall_and_where():
    vctrls = [0.0, 0.1, 0.2, 0.3]
    table = np.array([[1.0, 1.1, 1.2, 1.3], [2.0, 2.2, 2.178, 2.3]])
    figures = bench_ring.fall_figures([4, 9], vctrls, table)
    assert figures["ring_fall_pct"] == pytest.approx(1.0)
    assert figures["ring_fall_band"] == 9 and figures["ring_fall_vctrl_v"] == pytest.approx(0.2)


def test_fall_figures_of_rising_curves_are_negative():
    figures = bench_ring.fall_figures([0], [0.0, 0.1, 0.2], np.array([[1.0, 1.01, 1.03]]))
    assert figures["ring_fall_pct"] < 0


# SEARCH AND TRIM

def test_search_keeps_the_slowest_band_that_reaches_the_target():
    # counts over 16 cycles of fvco/2 are 32 f/GHz: 168, 160.5 -> 160, 152
    middles = [5.25, 5.016, 4.75]
    assert bench_ring.search_band(middles, 20) == 1


def test_search_takes_the_slower_band_only_when_nearer_by_more_than_the_tie():
    # counts 166 and 158 against 160: the faster is 6 off, the slower 2, so the slower wins
    assert bench_ring.search_band([5.2, 4.95], 20) == 1
    # counts 163 and 158: 3 against 2 stays within the tie, so the faster is kept
    assert bench_ring.search_band([5.1, 4.95], 20) == 0


def test_search_without_a_band_that_reaches_fails():
    with pytest.raises(BenchError):
        bench_ring.search_band([4.0, 3.8], 20)


def test_trim_of_a_straight_band_errs_by_the_count_slip_alone():
    vdd = 0.7
    vctrls = np.array(sorted({round(vdd * k / 16, 6) for k in range(17)} | {round(vdd / 3, 6), round(2 * vdd / 3, 6)}))
    freqs = 4.0 + 2.0 * vctrls
    lock = bench_ring.lock_point(vctrls, freqs, vdd, 4.7)
    assert lock == pytest.approx(0.35)
    figures = bench_ring.trim_figures(vctrls, freqs, vdd, 4.7, 2.0)
    counts = 32 / 0.25 * 2.0 * (vdd / 3)
    assert figures["trim_counts"] == pytest.approx(counts, rel=1e-5)
    assert figures["error_pct"] == pytest.approx(100 * 2 / counts, rel=1e-4)
    assert figures["span_below_pct"] == pytest.approx(100 * (1 - 4.0 / 4.7))
    assert figures["span_above_pct"] == pytest.approx(100 * (5.4 / 4.7 - 1))


def test_trim_error_grows_with_a_local_gain_off_the_chord():
    vdd = 0.7
    vctrls = np.array(sorted({round(vdd * k / 16, 6) for k in range(17)} | {round(vdd / 3, 6), round(2 * vdd / 3, 6)}))
    freqs = 4.0 + 2.0 * vctrls
    straight = bench_ring.trim_figures(vctrls, freqs, vdd, 4.7, 2.0)["error_pct"]
    steep = bench_ring.trim_figures(vctrls, freqs, vdd, 4.7, 2.4)["error_pct"]
    assert steep > straight + 10


def test_search_and_trim_constants_are_the_logic_s():
    assert (bench_ring.SEARCH_WINDOW, bench_ring.TRIM_WINDOW, bench_ring.BAND_TIE) == (16, 64, 2)


def test_a_constant_set_twice_or_not_at_all_fails(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl/twice.sv").write_text("localparam int W = 4;\nlocalparam int W = 5;\n")
    monkeypatch.setattr(bench_ring.spicerun, "ROOT", tmp_path)
    with pytest.raises(BenchError):
        bench_ring.rtl_constant("rtl/twice.sv", "W")
    with pytest.raises(BenchError):
        bench_ring.rtl_constant("rtl/twice.sv", "V")


def test_window_gain_error_of_a_straight_band_is_nil():
    error, _ = bench_ring.window_gain_error([0.2, 0.25, 0.3, 0.35], [4.0, 4.1, 4.2, 4.3])
    assert error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("freqs, where", [([5.0, 6.3, 7.2, 8.1, 9.0], 0.5), ([5.0, 5.9, 6.8, 7.7, 9.0], 3.5)])
def test_window_gain_error_finds_the_worst_secant_either_way(freqs, where):
    error, vctrl = bench_ring.window_gain_error([0.0, 1.0, 2.0, 3.0, 4.0], freqs)
    assert error == pytest.approx(30.0)
    assert vctrl == pytest.approx(where)


def test_window_gain_error_of_a_secant_twice_the_chord():
    error, vctrl = bench_ring.window_gain_error([0.0, 1.0, 2.0], [1.0, 1.0, 3.0])
    assert error == pytest.approx(100.0)
    assert vctrl == pytest.approx(0.5)


@pytest.mark.parametrize("vctrls, freqs", [
    ([0.2, 0.3, 0.4], [4.3, 4.2, 4.1]),
    ([0.2, 0.3, 0.4], [4.1, float("nan"), 4.3]),
    ([0.2, 0.4, 0.3], [4.1, 4.2, 4.3]),
    ([0.2, 0.3], [4.1, 4.2]),
    ([0.2, 0.3, 0.4], [4.1, 4.2]),
])
def test_window_gain_error_of_a_falling_or_garbled_sweep_fails(vctrls, freqs):
    with pytest.raises(BenchError):
        bench_ring.window_gain_error(vctrls, freqs)


def test_span_margins_take_the_larger_neighbouring_step():
    ends = np.array([[10.0, 12.0], [9.0, 11.0], [8.0, 10.0], [7.0, 9.0]])
    codes, margins = bench_ring.span_margins([0, 1, 2, 3], ends)
    assert list(codes) == [0, 1, 2, 3]
    assert margins == pytest.approx([10.3814, 11.5676, 13.0554, 16.6268], abs=1e-3)
    codes, shuffled = bench_ring.span_margins([2, 0, 3, 1], ends[[2, 0, 3, 1]])
    assert list(codes) == [0, 1, 2, 3]
    assert shuffled == pytest.approx(margins)
