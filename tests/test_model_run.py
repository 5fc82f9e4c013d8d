import math
import pathlib

import pytest

import loop_fit
import model_params
import model_run
from model_run import ModelError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
OUTPUT = (CASES / "model_sweep.out").read_text()
LOOP = {"filter_r_ohm": [10.6e3], "filter_c1_f": [6.9e-12], "filter_c2_f": [0.34e-12], "ref_hz": [250e6],
        "pfd_up_delay_s": [30e-12], "pfd_dn_delay_s": [50e-12]}
FILTER = {"r": 10.6e3, "c1": 6.9e-12, "c2": 0.34e-12}


def figures(text):
    cases, failures = model_run.parse_output(text)
    return model_run.sweep_figures(cases, failures, LOOP)


def case_lines(text):
    return [line for line in text.splitlines() if line.startswith("case ")]


def reordered(text):
    lines = text.splitlines()
    cases = case_lines(text)
    return "\n".join(cases[::-1] + [line for line in lines if line not in cases]) + "\n"


# KNOWN ANSWER
def test_sweep_known_answer():
    result = figures(OUTPUT)
    # Every held case but two has kvco / N = 125 MHz/V, which puts the crossover at 10 MHz;
    # the 40 ps mean PFD delay costs 0.144 degrees there.
    fast, fast_margin = loop_fit.margins(2 * 1.25e8 * 20, 20, 50e-6, **FILTER, delay=40e-12)
    slow, slow_margin = loop_fit.margins(0.5 * 1.25e8 * 10, 10, 50e-6, **FILTER, delay=40e-12)
    assert 0.4 < slow / 10e6 < 0.75 and 1.3 < fast / 10e6 < 2.0
    assert result["bw_min_mhz"] == pytest.approx(slow / 1e6)
    assert result["bw_max_mhz"] == pytest.approx(fast / 1e6)
    assert result["pm_min_deg"] == pytest.approx(min(slow_margin, fast_margin))
    assert result["settle_us"] == pytest.approx(1.9)
    assert result["model_assertions"] == 2
    assert result["model_cases"] == 44
    assert result["model_band_ch3"] == 17 and result["model_icp_ch3"] == 16
    assert result["model_band_ch10"] == 10


def test_nominal_case_crosses_at_10_mhz():
    cases, _ = model_run.parse_output(OUTPUT)
    cold = next(case for case in cases if case["kind"] == "cold" and case["channel"] == 10)
    crossover, margin = model_run.case_margins(cold, model_run.loop_values(LOOP))
    assert crossover == pytest.approx(10e6, rel=0.02)
    assert margin == pytest.approx(58.2 - 0.144, abs=0.5)


def test_failed_neighbour_is_left_out():
    # The failed neighbour of channel 5 has ten times the gain; held, it would be the widest.
    held = OUTPUT.replace("channel=5 band=16 icp=15 cal_fail=1", "channel=5 band=16 icp=15 cal_fail=0")
    assert figures(held)["bw_max_mhz"] > 2 * figures(OUTPUT)["bw_max_mhz"]


# WORSTS IN BOTH ORDERS
def test_worsts_do_not_depend_on_order():
    forward, backward = figures(OUTPUT), figures(reordered(OUTPUT))
    for key in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "settle_us"):
        assert backward[key] == pytest.approx(forward[key])


@pytest.mark.parametrize("kind, channel", [("cold", 0), ("from0", 10), ("from10", 5)])
def test_settling_worst_either_end(kind, channel):
    old = f"case kind={kind} channel={channel} "
    line = next(line for line in case_lines(OUTPUT) if line.startswith(old))
    slow = OUTPUT.replace(line, line.replace("settle_s=1.2e-06", "settle_s=1.95e-06"))
    assert figures(slow)["settle_us"] == pytest.approx(1.95)
    assert figures(reordered(slow))["settle_us"] == pytest.approx(1.95)


def test_neighbour_settling_does_not_count():
    line = next(line for line in case_lines(OUTPUT) if line.startswith("case kind=neighbour channel=2 "))
    slow = OUTPUT.replace(line, line.replace("settle_s=1.2e-06", "settle_s=3e-06"))
    assert figures(slow)["settle_us"] == pytest.approx(1.9)


# GARBLED OR MISSING LINES
@pytest.mark.parametrize("old, new", [
    ("channel=4 band=16 icp=16", "channel=4 band=sixteen icp=16"),
    ("channel=4 band=16 icp=16", "channel=4 band=16 icp=16 extra=1"),
    ("channel=4 band=16 icp=16", "channel=4 icp=16"),
    ("channel=4 band=16 icp=16", "channel=4 band=40 icp=16"),
    ("kind=from0 channel=6", "kind=from5 channel=6"),
    ("settle_s=1.9e-06", "settle_s=nan"),
    ("assertion_failures = 2", "assertion_failures = two"),
    ("cases = 44", "cases = 45"),
])
def test_garbled_line_fails(old, new):
    assert old in OUTPUT
    with pytest.raises(ModelError):
        figures(OUTPUT.replace(old, new, 1))


@pytest.mark.parametrize("line", ["assertion_failures = 2", "cases = 44"])
def test_missing_summary_fails(line):
    with pytest.raises(ModelError):
        figures(OUTPUT.replace(line + "\n", ""))


def test_missing_case_fails():
    line = next(line for line in case_lines(OUTPUT) if line.startswith("case kind=neighbour channel=8 "))
    with pytest.raises(ModelError, match="neighbour 8"):
        figures(OUTPUT.replace(line + "\n", "").replace("cases = 44", "cases = 43"))


def test_failed_calibration_fails():
    line = next(line for line in case_lines(OUTPUT) if line.startswith("case kind=from10 channel=9 "))
    with pytest.raises(ModelError, match="from10 channel 9"):
        figures(OUTPUT.replace(line, line.replace("cal_fail=0", "cal_fail=1")))


def test_fatal_line_fails():
    with pytest.raises(ModelError, match="stopped"):
        figures(OUTPUT + "FATAL: model/analog_params.sv:80: key vset_v has 2 values\n")


def test_missing_filter_value_fails():
    cases, failures = model_run.parse_output(OUTPUT)
    with pytest.raises(ModelError, match="filter_c2_f"):
        model_run.sweep_figures(cases, failures, {k: v for k, v in LOOP.items() if k != "filter_c2_f"})


# STEP FILE
def test_step_file(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("0 1.0e-10\n4.0e-09 8.25e-11\n")
    assert model_run.read_step(path) == ([0.0, 4e-9], [1e-10, 8.25e-11])
    path.write_text("0 1.0e-10\n4.0e-09 x\n")
    with pytest.raises(ModelError):
        model_run.read_step(path)
    with pytest.raises(ModelError):
        model_run.read_step(tmp_path / "none.txt")


def test_first_cold_case_gives_the_codes():
    line = next(line for line in case_lines(OUTPUT) if line.startswith("case kind=cold channel=3 "))
    other = line.replace("band=17 icp=16", "band=18 icp=12")
    both = OUTPUT.replace(line, line + "\n" + other).replace("cases = 44", "cases = 45")
    assert figures(both)["model_band_ch3"] == 17
    assert figures(both)["model_icp_ch3"] == 16


# RING CURVE IN THE MODEL
WIGGLE_PERIOD = 0.08


def wiggly_ghz(band, vctrl):
    # 4 GHz/V with a swing of 10% in the gain over 80 mV, as the ring shows between its taps.
    slope = 4.0 * 0.95 ** band
    swing = 0.1 * slope * WIGGLE_PERIOD / (2 * math.pi)
    return 2.0 + slope * vctrl + swing * math.sin(2 * math.pi * vctrl / WIGGLE_PERIOD)


def wiggly_gain(band, vctrl):
    slope = 4.0 * 0.95 ** band
    return slope * (1 + 0.1 * math.cos(2 * math.pi * vctrl / WIGGLE_PERIOD)) * 1e9


def curve_params(path, frequency, grid=None):
    """The tt case file with every ring row replaced by a known curve on the grid."""
    params = model_params.read_params((CASES / "model_tt.params").read_text())
    grid = model_params.ring_grid(params["vdd_v"][0]) if grid is None else grid
    params["ring_vctrl_v"] = grid
    for band in range(32):
        params[f"ring_hz_{band}"] = [frequency(band, v) * 1e9 for v in grid]
    path.write_text("".join(f"{key} " + " ".join(f"{v:.12g}" for v in values) + "\n"
                            for key, values in params.items()))
    return path


def test_model_gain_of_a_straight_curve(tmp_path):
    params = curve_params(tmp_path / "line.params", lambda band, v: 2.0 + 5.0 * 0.9 ** band * v)
    vctrl, hz, gain = model_run.curve(tmp_path, params, 7, 0.05, 0.65, 13)
    assert gain == pytest.approx([5e9 * 0.9 ** 7] * 13, rel=1e-9)
    assert hz[6] == pytest.approx((2.0 + 5.0 * 0.9 ** 7 * 0.35) * 1e9, rel=1e-8)


@pytest.mark.parametrize("band", [0, 12, 31])
def test_model_gain_follows_a_wiggle_between_the_taps(tmp_path, band):
    params = curve_params(tmp_path / "wiggle.params", wiggly_ghz)
    # The first and last step between the taps border coarse intervals, so they are left out.
    vctrl, hz, gain = model_run.curve(tmp_path, params, band, 0.7 * 13 / 36, 0.7 * 23 / 36, 41)
    errors = [abs(g / wiggly_gain(band, v) - 1) for v, g in zip(vctrl, gain)]
    assert max(errors) < 0.01
    assert hz == pytest.approx([wiggly_ghz(band, v) * 1e9 for v in vctrl], rel=1e-4)


def test_model_reads_a_coarser_grid(tmp_path):
    grid = [0.0, 0.2, 0.7 / 3, 0.35, 1.4 / 3, 0.5, 0.7]
    params = curve_params(tmp_path / "coarse.params", lambda band, v: 2.0 + 5.0 * v, grid)
    _, hz, gain = model_run.curve(tmp_path, params, 3, 0.3, 0.4, 3)
    assert hz == pytest.approx([3.5e9, 3.75e9, 4.0e9], rel=1e-9)
    assert gain == pytest.approx([5e9] * 3, rel=1e-9)


def test_ring_row_of_another_length_fails(tmp_path):
    params = curve_params(tmp_path / "short.params", wiggly_ghz)
    lines = params.read_text().splitlines()
    lines = [line.rsplit(" ", 1)[0] if line.startswith("ring_hz_5 ") else line for line in lines]
    params.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError):
        model_run.curve(tmp_path, params, 3, 0.3, 0.4, 3)


def test_partial_file_gives_its_own_bands_and_names_a_missing_one(tmp_path):
    params = curve_params(tmp_path / "partial.params", lambda band, v: 2.0 + 5.0 * v)
    lines = params.read_text().splitlines()
    kept = [line for line in lines if not line.startswith("ring_hz_") or line.split()[0] in ("ring_hz_3", "ring_hz_9")]
    params.write_text("\n".join(kept) + "\n")
    _, hz, _ = model_run.curve(tmp_path, params, 9, 0.3, 0.4, 3)
    assert hz == pytest.approx([3.5e9, 3.75e9, 4.0e9], rel=1e-9)
    with pytest.raises(ModelError):
        model_run.curve(tmp_path, params, 4, 0.3, 0.4, 3)
    assert model_run.missing_band(tmp_path / "model_curve.log") == 4


def test_missing_band_of_another_stop_is_none(tmp_path):
    (tmp_path / "other.log").write_text("FATAL: band 4 does not reach 5.000000e+09 Hz\n")
    assert model_run.missing_band(tmp_path / "other.log") is None
    assert model_run.missing_band(tmp_path / "absent.log") is None


def test_step_params_scaled_to_the_core_lock_point(tmp_path):
    params = curve_params(tmp_path / "line.params", lambda band, v: 2.0 + 5.0 * v)
    # The straight curve runs at 3.75 GHz at 0.35 V, so 3.9 GHz there scales it by 1.04.
    path, scale = model_run.scaled_params(tmp_path, params, 4, 3.9e9, 0.35)
    assert scale == pytest.approx(1.04, rel=1e-7)
    _, hz, gain = model_run.curve(tmp_path, path, 4, 0.3, 0.4, 3)
    assert hz[1] == pytest.approx(3.9e9, rel=1e-7)
    assert gain == pytest.approx([5.2e9] * 3, rel=1e-7)
    untouched = model_params.read_params(path.read_text())
    assert untouched["pump_up_a"] == model_params.read_params(params.read_text())["pump_up_a"]
