import pathlib

import numpy as np
import pytest

import bench_droop
import bench_ring
import spicerun

HEADER = """* tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1 method=trap
.temp 25
.param vdd=0.7
.param rscale=1.0
"""


# DROOPED HEADER
def test_droop_moves_vdd_alone():
    vdd, moved = bench_droop.drooped(HEADER)
    assert vdd == pytest.approx(0.63)
    assert ".param vdd=0.63\n" in moved
    assert moved.replace(".param vdd=0.63", ".param vdd=0.7") == HEADER
    assert spicerun.supply_voltage(moved) == pytest.approx(0.63)


@pytest.mark.parametrize("header", [
    HEADER.replace(".param vdd=0.7\n", ""),
    HEADER + ".param vdd=0.7\n",
    HEADER.replace("vdd=0.7", "vdd=high"),
])
def test_droop_of_a_garbled_header_fails(header):
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.drooped(header)


# LATE READINGS
def test_late_bit_needs_a_rail():
    assert bench_droop.late_bit(0.0, 0.02, 0.63) == 0
    assert bench_droop.late_bit(0.61, 0.63, 0.63) == 1
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.late_bit(0.01, 0.62, 0.63)
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.late_bit(0.30, 0.32, 0.63)


def deck_figures(lags, threshold, long_threshold=500.0, vdd=0.7, t_late=250.0, t_long=600.0, up_fall=90.0):
    figures = {"cycles": float(len(lags)), "supply_v": vdd}
    for k, lag in enumerate(lags):
        high = lag >= threshold
        long_high = lag >= long_threshold
        figures.update({f"lag_ps_{k}": lag, f"up_fall_ps_{k}": up_fall + lag, f"t_late_ps_{k}": t_late,
                        f"late_low_v_{k}": vdd * high, f"late_high_v_{k}": vdd * high + 0.001,
                        f"t_late_long_ps_{k}": t_long, f"late_long_low_v_{k}": vdd * long_high,
                        f"late_long_high_v_{k}": vdd * long_high + 0.001})
    return figures


def test_cycle_records_read_every_cycle():
    records = bench_droop.cycle_records(deck_figures([0.0, 120.0, 240.0, 520.0], 200.0, 500.0), 0.7)
    assert [r["late"] for r in records] == [0, 0, 1, 1]
    assert [r["late_long"] for r in records] == [0, 0, 0, 1]
    assert [r["lag_ps"] for r in records] == [0.0, 120.0, 240.0, 520.0]
    assert records[1]["up_fall_ps"] == pytest.approx(210.0)
    assert records[1]["t_late_ps"] == pytest.approx(250.0)
    assert records[1]["t_late_long_ps"] == pytest.approx(600.0)


@pytest.mark.parametrize("broken", ["missing", "nan", "count", "long missing", "long between rails"])
def test_cycle_records_of_garbled_output_fail(broken):
    figures = deck_figures([0.0, 120.0, 240.0], 200.0)
    if broken == "missing":
        del figures["late_high_v_1"]
    elif broken == "nan":
        figures["lag_ps_2"] = float("nan")
    elif broken == "long missing":
        del figures["t_late_long_ps_2"]
    elif broken == "long between rails":
        figures["late_long_low_v_0"] = 0.35
        figures["late_long_high_v_0"] = 0.36
    else:
        del figures["cycles"]
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.cycle_records(figures, 0.7)


# THRESHOLD SEARCH
def test_bracket_of_a_clean_step_in_any_order():
    lags = [0, 50, 100, 150, 200, 250]
    bits = [0, 0, 0, 1, 1, 1]
    assert bench_droop.bracket(lags, bits) == (100.0, 150.0)
    assert bench_droop.bracket(lags[::-1], bits[::-1]) == (100.0, 150.0)


@pytest.mark.parametrize("bits", [[0, 0, 1, 0, 1], [0, 0, 0, 0, 0], [1, 1, 1, 1, 1], [0, 2, 1, 1, 1]])
def test_bracket_without_one_clean_step_fails(bits):
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.bracket([0, 50, 100, 150, 200], bits)


def test_threshold_needs_the_resolution():
    assert bench_droop.threshold_lag([100, 104, 108, 150], [0, 0, 1, 1]) == 108.0
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.threshold_lag([100, 108, 150], [0, 1, 1])


def test_interior_lags_split_the_bracket():
    assert bench_droop.interior_lags(100.0, 150.0) == pytest.approx([110.0, 120.0, 130.0, 140.0])
    assert bench_droop.interior_lags(-2.0, 98.0, 1) == pytest.approx([48.0])
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.interior_lags(150.0, 150.0)


# MARGIN AND WORST SUPPLY
def test_margin_takes_both_allowances_once():
    assert bench_droop.margin(150.0) == pytest.approx(65.0)
    assert bench_droop.margin(250.0) - bench_droop.margin(150.0) == pytest.approx(100.0)


def test_least_margin_in_both_orders():
    assert bench_droop.least({"nominal": 31.0, "drooped": 12.0}) == ("drooped", 12.0)
    assert bench_droop.least({"drooped": 12.0, "nominal": 31.0}) == ("drooped", 12.0)
    assert bench_droop.least({"nominal": 12.0, "drooped": 31.0}) == ("nominal", 12.0)
    assert bench_droop.least({"drooped": 31.0, "nominal": 12.0}) == ("nominal", 12.0)


@pytest.mark.parametrize("values", [{}, {"nominal": float("nan"), "drooped": 3.0}])
def test_least_of_garbled_margins_fails(values):
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.least(values)


# LONG TAP BOUNDS
def test_droop_lag_is_the_fall_times_the_period():
    assert bench_droop.droop_lag(0.186) == pytest.approx(744.0)
    assert bench_droop.droop_lag(0.1609) == pytest.approx(643.6)
    assert bench_droop.droop_lag(0.1, 5000.0) == pytest.approx(500.0)


@pytest.mark.parametrize("share", [0.0, -0.186, 18.6, 1.0, float("nan")])
def test_droop_lag_of_a_garbled_fall_fails(share):
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.droop_lag(share)


def test_long_tap_margin_known_answer():
    # 320 ps lies 45 ps over 275 ps, and 600 ps lies 144 ps under 744 ps
    assert bench_droop.long_tap_margin({"nominal": 320.0, "drooped": 600.0}, 275.0, 744.0) == (45.0, "nominal", "low")
    assert bench_droop.long_tap_margin({"nominal": 320.0, "drooped": 730.0}, 275.0, 744.0) == (14.0, "drooped", "high")


def test_long_tap_margin_worst_in_both_orders():
    cases = [
        ({"nominal": 330.0, "drooped": 310.0}, (35.0, "drooped", "low")),
        ({"nominal": 310.0, "drooped": 330.0}, (35.0, "nominal", "low")),
        ({"nominal": 700.0, "drooped": 690.0}, (44.0, "nominal", "high")),
        ({"nominal": 690.0, "drooped": 700.0}, (44.0, "drooped", "high")),
    ]
    for thresholds, expected in cases:
        assert bench_droop.long_tap_margin(thresholds, 275.0, 744.0) == expected
        swapped = dict(reversed(list(thresholds.items())))
        assert bench_droop.long_tap_margin(swapped, 275.0, 744.0) == expected


def test_long_tap_outside_the_bounds_gives_a_negative_margin():
    assert bench_droop.long_tap_margin({"nominal": 250.0}, 275.0, 744.0)[0] == pytest.approx(-25.0)
    assert bench_droop.long_tap_margin({"drooped": 800.0}, 275.0, 744.0)[0] == pytest.approx(-56.0)


@pytest.mark.parametrize("thresholds, low, high", [
    ({}, 275.0, 744.0),
    ({"nominal": float("nan"), "drooped": 500.0}, 275.0, 744.0),
    ({"nominal": 500.0}, 744.0, 275.0),
    ({"nominal": 500.0}, 275.0, float("nan")),
])
def test_long_tap_margin_of_garbled_input_fails(thresholds, low, high):
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.long_tap_margin(thresholds, low, high)


# TRACKING RATIO
def test_ratio_known_numbers():
    # the ring falls 12%, the chain's stage grows from 10 to 11.111 ps, a 10% speed fall
    ratio, ring, chain = bench_droop.tracking_ratio(5.0, 4.4, 10.0, 100.0 / 9)
    assert ring == pytest.approx(0.12)
    assert chain == pytest.approx(0.10)
    assert ratio == pytest.approx(1.2)


def test_ratio_swapped_ring_supplies_turn_negative():
    ratio, _, _ = bench_droop.tracking_ratio(4.4, 5.0, 10.0, 100.0 / 9)
    assert ratio < 0


@pytest.mark.parametrize("args", [(5.0, 4.4, 11.0, 10.0), (5.0, 4.4, 10.0, 10.0), (0.0, 4.4, 10.0, 11.0),
                                  (5.0, float("nan"), 10.0, 11.0), (5.0, 4.4, -10.0, 11.0)])
def test_ratio_garbled_inputs_fail(args):
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.tracking_ratio(*args)


# SEARCH AGAINST A STAND-IN DECK
def stand_in(threshold, broken=None, runs=None, long_threshold=493.0, t_long=600.0):
    def run(deck, folder, params=None, extra=(), name=None):
        count = int(params["cycles"])
        lags = [float(params[f"lag_{k}"].replace("e-12", "")) for k in range(count)]
        if runs is not None:
            runs.append((pathlib.Path(folder).name, lags))
        figures = deck_figures(lags, threshold, long_threshold, t_long=t_long)
        if broken == "missing":
            del figures[f"late_low_v_{count - 1}"]
        elif broken == "supply":
            del figures["supply_v"]
        return figures, ""
    return run


@pytest.mark.parametrize("threshold, deck_runs", [(143.0, 2), (173.0, 5), (101.0, 4)])
def test_detector_finds_the_threshold(tmp_path, monkeypatch, threshold, deck_runs):
    runs = []
    monkeypatch.setattr(spicerun, "run", stand_in(threshold, runs=runs))
    figures = bench_droop.detector(tmp_path, HEADER, "")
    assert threshold <= figures["threshold_lag_ps"] < threshold + bench_droop.RESOLUTION_PS
    assert figures["margin_ps"] == pytest.approx(figures["threshold_lag_ps"] - 85.0)
    assert figures["t_late_ps"] == pytest.approx(250.0)
    assert figures["up_fall_lock_ps"] == pytest.approx(90.0)
    assert figures["late_zero_lag"] == 0 and figures["late_past_t_late"] == 1
    assert figures["past_t_late_lag_ps"] == pytest.approx(350.0)
    short = [lags for folder, lags in runs if not folder.startswith("long_")]
    assert len(short) == deck_runs
    assert runs[0] == ("aligned", [0.0])


@pytest.mark.parametrize("long_threshold, deck_runs", [(493.0, 1), (430.0, 4), (640.0, 4)])
def test_detector_finds_the_long_threshold(tmp_path, monkeypatch, long_threshold, deck_runs):
    runs = []
    monkeypatch.setattr(spicerun, "run", stand_in(143.0, runs=runs, long_threshold=long_threshold))
    figures = bench_droop.detector(tmp_path, HEADER, "")
    assert long_threshold <= figures["threshold_lag_long_ps"] < long_threshold + bench_droop.RESOLUTION_PS
    assert 143.0 <= figures["threshold_lag_ps"] < 148.0
    assert figures["t_late_long_ps"] == pytest.approx(600.0)
    assert figures["late_long_zero_lag"] == 0 and figures["late_long_past_t_late_long"] == 1
    assert figures["past_t_late_long_lag_ps"] == pytest.approx(700.0)
    long = [lags for folder, lags in runs if folder.startswith("long_")]
    assert len(long) == deck_runs
    assert min(long[0]) == pytest.approx(474.0) and max(long[0]) == pytest.approx(700.0)


def test_detector_long_tap_read_past_its_delay_stops_at_the_lag_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "run", stand_in(143.0, long_threshold=743.0, t_long=850.0))
    figures = bench_droop.detector(tmp_path, HEADER, "")
    assert figures["past_t_late_long_lag_ps"] == pytest.approx(bench_droop.LAG_LIMIT_PS)
    assert 743.0 <= figures["threshold_lag_long_ps"] < 748.0


def test_detector_long_tap_late_at_aligned_edges_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "run", stand_in(143.0, long_threshold=-5.0))
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.detector(tmp_path, HEADER, "")


def test_detector_long_tap_beyond_the_lag_limit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "run", stand_in(143.0, long_threshold=950.0))
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.detector(tmp_path, HEADER, "")


def test_detector_late_at_aligned_edges_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "run", stand_in(-5.0))
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.detector(tmp_path, HEADER, "")


@pytest.mark.parametrize("broken", ["missing", "supply"])
def test_detector_with_garbled_deck_output_fails(tmp_path, monkeypatch, broken):
    monkeypatch.setattr(spicerun, "run", stand_in(173.0, broken))
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.detector(tmp_path, HEADER, "")


def test_detector_threshold_beyond_the_schedule_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "run", stand_in(800.0))
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.detector(tmp_path, HEADER, "")


def test_detector_with_no_deck_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "run", lambda deck, folder, params=None, extra=(), name=None: ({}, ""))
    with pytest.raises(bench_droop.MeasureError):
        bench_droop.detector(tmp_path, HEADER, "")


# BAND OF 5 GHZ
def test_band_bisection_picks_as_the_ring_bench(tmp_path, monkeypatch):
    centres = 11.0 * 0.92 ** np.arange(bench_ring.BAND_COUNT)
    table = np.column_stack([centres / 1.3, centres * 1.3])
    asked = []

    def sweep(base, header, netlist, corner, bands, vctrls, name="bands", processes=None):
        asked.extend(bands)
        return [{"band": band, "vctrl": v, "freq_ghz": table[band, j]} for band in bands for j, v in enumerate(vctrls)]

    monkeypatch.setattr(bench_ring, "sweep", sweep)
    band = bench_droop.ring_band(tmp_path, HEADER, "", "tt")
    assert band == bench_ring.pick_band(list(range(bench_ring.BAND_COUNT)), table, 5.0)
    assert len(set(asked)) <= 7
