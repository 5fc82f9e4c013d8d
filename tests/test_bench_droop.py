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


def deck_figures(lags, threshold, vdd=0.7, t_late=250.0, up_fall=90.0):
    figures = {"cycles": float(len(lags)), "supply_v": vdd}
    for k, lag in enumerate(lags):
        high = lag >= threshold
        figures.update({f"lag_ps_{k}": lag, f"up_fall_ps_{k}": up_fall + lag, f"t_late_ps_{k}": t_late,
                        f"late_low_v_{k}": vdd * high, f"late_high_v_{k}": vdd * high + 0.001})
    return figures


def test_cycle_records_read_every_cycle():
    records = bench_droop.cycle_records(deck_figures([0.0, 120.0, 240.0], 200.0), 0.7)
    assert [r["late"] for r in records] == [0, 0, 1]
    assert [r["lag_ps"] for r in records] == [0.0, 120.0, 240.0]
    assert records[1]["up_fall_ps"] == pytest.approx(210.0)


@pytest.mark.parametrize("broken", ["missing", "nan", "count"])
def test_cycle_records_of_garbled_output_fail(broken):
    figures = deck_figures([0.0, 120.0, 240.0], 200.0)
    if broken == "missing":
        del figures["late_high_v_1"]
    elif broken == "nan":
        figures["lag_ps_2"] = float("nan")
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
def stand_in(threshold, broken=None, runs=None):
    def run(deck, folder, params=None, extra=(), name=None):
        count = int(params["cycles"])
        lags = [float(params[f"lag_{k}"].replace("e-12", "")) for k in range(count)]
        if runs is not None:
            runs.append(lags)
        figures = deck_figures(lags, threshold)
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
    assert len(runs) == deck_runs
    assert runs[0] == [0.0]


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
