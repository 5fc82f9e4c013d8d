import pathlib

import pytest

import bench_window
import spicerun

CASES = pathlib.Path(__file__).resolve().parent / "cases"
DESIGN = {"low_fraction": 0.31, "high_fraction": 0.67}


def deck_output():
    return spicerun.parse_figures((CASES / "window_deck.out").read_text())


# DESIGN FRACTIONS
def test_fractions_come_from_the_subcircuit_line():
    netlist = (spicerun.ROOT / "circuits/vctrl_window.sp").read_text()
    found = bench_window.fractions(netlist)
    assert set(found) == {"low_fraction", "high_fraction"}
    assert 0 < found["low_fraction"] < found["high_fraction"] < 1
    moved = netlist.replace(f"high_fraction={found['high_fraction']:g}", "high_fraction=0.65", 1)
    assert bench_window.fractions(moved)["high_fraction"] == 0.65


@pytest.mark.parametrize("line", [
    ".subckt vctrl_window vdd vss en vctrl above below low_fraction=0.31",
    ".subckt vctrl_window vdd vss en vctrl above below low_fraction=0.31 high_fraction=high",
    ".subckt vctrl_window vdd vss en vctrl above below low_fraction=0.67 high_fraction=0.31",
    ".subckt window vdd vss en vctrl above below low_fraction=0.31 high_fraction=0.67",
])
def test_garbled_fractions_fail(line):
    with pytest.raises(bench_window.MeasureError):
        bench_window.fractions(line + "\n.ends\n")


def test_a_second_definition_fails():
    line = ".subckt vctrl_window vdd vss en vctrl above below low_fraction=0.31 high_fraction=0.67\n.ends\n"
    with pytest.raises(bench_window.MeasureError):
        bench_window.fractions(line * 2)


# ONE CASE
def test_known_thresholds_give_the_worst_error():
    case = bench_window.case_figures(deck_output(), DESIGN, 0.7)
    # 0.214 V against 0.31 * 0.7 = 0.217 V, on the falling ramp
    assert case["threshold_error_mv"] == pytest.approx(3.0)
    assert case["threshold_v"] == pytest.approx(0.214)
    assert case["threshold_design_v"] == pytest.approx(0.217)
    assert case["current_ua"] == pytest.approx(0.64)
    assert case["kick_mv"] == pytest.approx(0.00073)
    assert case["off_current_na"] == pytest.approx(0.59)


def test_error_follows_the_supply():
    printed = dict(deck_output(), supply_v=0.735)
    case = bench_window.case_figures(printed, DESIGN, 0.735)
    # above_fall 0.4675 V against 0.67 * 0.735 = 0.49245 V
    assert case["threshold_error_mv"] == pytest.approx(24.95)
    assert case["threshold_v"] == pytest.approx(0.4675)
    assert case["threshold_design_v"] == pytest.approx(0.49245)


@pytest.mark.parametrize("name", bench_window.PRINTED)
def test_a_missing_figure_fails(name):
    printed = deck_output()
    del printed[name]
    with pytest.raises(bench_window.MeasureError):
        bench_window.case_figures(printed, DESIGN, 0.7)


def test_an_unprinted_threshold_fails():
    text = (CASES / "window_deck.out").read_text().replace("below_rise_v = 0.214", "below_rise_v = ")
    with pytest.raises(bench_window.MeasureError):
        bench_window.case_figures(spicerun.parse_figures(text), DESIGN, 0.7)


@pytest.mark.parametrize("change", [
    {"extra_edges_ns": 41.5},
    {"above_off_v": 0.69},
    {"below_off_v": 0.35},
    {"supply_v": 0.665},
    {"current_mid_ua": float("nan")},
])
def test_chatter_a_live_output_or_a_wrong_run_fails(change):
    with pytest.raises(bench_window.MeasureError):
        bench_window.case_figures(dict(deck_output(), **change), DESIGN, 0.7)


# WORST OVER CASES
def case(error, current, kick):
    return {"threshold_error_mv": error, "threshold_v": 0.2 + error / 1e3, "threshold_design_v": 0.2,
            "current_ua": current, "kick_mv": kick, "off_current_na": 0.5}


def test_worst_cases_in_both_orders():
    cases = [(0, 0.665, case(3.0, 0.70, 0.001)), (7, 0.735, case(12.5, 0.60, 0.002)),
             (12, 0.665, case(4.0, 0.90, 0.0005))]
    for ordered in (cases, cases[::-1]):
        figures = bench_window.worst_cases(ordered)
        assert figures["threshold_error_mv"] == 12.5
        assert figures["threshold_error_seed"] == 7
        assert figures["threshold_error_supply_v"] == 0.735
        assert figures["threshold_v"] == pytest.approx(0.2125)
        assert figures["current_ua"] == 0.90
        assert figures["current_seed"] == 12
        assert figures["kick_mv"] == 0.002
        assert figures["kick_seed"] == 7
        assert figures["cases"] == 3


def test_no_cases_fail():
    with pytest.raises(bench_window.MeasureError):
        bench_window.worst_cases([])
