import numpy as np
import pytest

import bench_ring
import model_run
import ring_gain
from ring_gain import GainError


def curve_ghz(band, vctrl):
    # A slope of 5 GHz/V at 0.35 V rising by 40 GHz/V^2, a tenth lower for every band.
    return 0.9 ** band * (4.0 + 5.0 * (vctrl - 0.35) + 20.0 * (vctrl - 0.35) ** 2)


def curve_gain(band, vctrl):
    return 0.9 ** band * (5.0 + 40.0 * (vctrl - 0.35)) * 1e9


def case(channel, band, vlock, kvco, cal_fail=0, kind="cold"):
    return {"kind": kind, "channel": channel, "band": band, "vlock_v": vlock, "kvco_hz_per_v": kvco,
            "cal_fail": cal_fail}


@pytest.fixture
def deck(monkeypatch):
    runs = []

    def sweep(base, header, netlist, corner, bands, vctrls, name="bands"):
        runs.append((tuple(bands), tuple(vctrls)))
        return [{"band": band, "vctrl": v, "freq_ghz": curve_ghz(band, v)} for band in bands for v in vctrls]

    monkeypatch.setattr(bench_ring, "sweep", sweep)
    return runs


# KNOWN ANSWER
def test_local_gain_of_a_parabola():
    vctrls = [0.39, 0.40, 0.41]
    gain = ring_gain.local_gain(vctrls, [curve_ghz(0, v) for v in vctrls])
    assert gain == pytest.approx(curve_gain(0, 0.40), rel=1e-9)


def test_model_within_its_share_of_the_bench(deck, tmp_path):
    cases = [case(0, 3, 0.30, 1.03 * curve_gain(3, 0.30)), case(5, 8, 0.42, 0.95 * curve_gain(8, 0.42)),
             case(10, 6, 0.36, curve_gain(6, 0.36))]
    figures = ring_gain.measure(tmp_path, "header", "netlist", cases)
    assert figures["ring_gain_error_pct"] == pytest.approx(5.0, rel=1e-6)
    assert figures["ring_gain_error_signed_pct"] == pytest.approx(-5.0, rel=1e-6)
    assert figures["ring_gain_error_channel"] == 5
    assert figures["ring_gain_error_band"] == 8
    assert figures["ring_gain_bench_ghz_per_v"] == pytest.approx(curve_gain(8, 0.42) / 1e9)
    assert figures["ring_gain_points"] == 3
    assert deck[0] == ((3,), pytest.approx((0.29, 0.30, 0.31)))


@pytest.mark.parametrize("high, low, channel", [(1.04, 0.98, 2), (1.02, 0.94, 7)])
def test_worst_either_way(deck, tmp_path, high, low, channel):
    cases = [case(2, 4, 0.33, high * curve_gain(4, 0.33)), case(7, 9, 0.38, low * curve_gain(9, 0.38))]
    figures = ring_gain.measure(tmp_path, "header", "netlist", cases)
    assert figures["ring_gain_error_channel"] == channel
    assert figures["ring_gain_error_pct"] == pytest.approx(max(abs(high - 1), abs(low - 1)) * 100, rel=1e-6)


def test_shared_lock_point_run_once(deck, tmp_path):
    cases = [case(4, 6, 0.36, curve_gain(6, 0.36)), case(4, 6, 0.36, curve_gain(6, 0.36), kind="from0"),
             case(5, 7, 0.31, curve_gain(7, 0.31), kind="neighbour"), case(6, 6, 0.36, 0.0, cal_fail=1)]
    figures = ring_gain.measure(tmp_path, "header", "netlist", cases)
    assert figures["ring_gain_points"] == 2
    assert len(deck) == 2
    assert figures["ring_gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


# MISSING OR GARBLED INPUT
def test_no_calibrated_case_fails(deck, tmp_path):
    with pytest.raises(GainError):
        ring_gain.measure(tmp_path, "header", "netlist", [case(0, 3, 0.3, 1e9, cal_fail=1)])
    with pytest.raises(GainError):
        ring_gain.measure(tmp_path, "header", "netlist", [])


@pytest.mark.parametrize("garble", [{"kvco_hz_per_v": 0.0}, {"kvco_hz_per_v": float("nan")},
                                    {"vlock_v": float("nan")}])
def test_garbled_case_fails(deck, tmp_path, garble):
    with pytest.raises(GainError):
        ring_gain.measure(tmp_path, "header", "netlist", [dict(case(0, 3, 0.3, 1e9), **garble)])


def test_case_without_a_field_fails():
    broken = case(0, 3, 0.3, 1e9)
    del broken["vlock_v"]
    with pytest.raises(GainError):
        ring_gain.lock_points([broken])


def test_missing_point_fails(monkeypatch, tmp_path):
    def sweep(base, header, netlist, corner, bands, vctrls, name="bands"):
        return [{"band": bands[0], "vctrl": v, "freq_ghz": 4.0} for v in vctrls[:2]]

    monkeypatch.setattr(bench_ring, "sweep", sweep)
    with pytest.raises(bench_ring.BenchError):
        ring_gain.measure(tmp_path, "header", "netlist", [case(0, 3, 0.3, 1e9)])


@pytest.mark.parametrize("freqs", [[4.1, 4.0, 3.9], [4.0, 4.0, 4.0], [4.0, float("nan"), 4.1]])
def test_flat_falling_or_garbled_sweep_fails(freqs):
    with pytest.raises(GainError):
        ring_gain.local_gain([0.29, 0.30, 0.31], freqs)


def test_sweep_log_read_and_missing(tmp_path):
    with pytest.raises(GainError):
        ring_gain.sweep_cases(tmp_path)
    line = ("case kind=cold channel=3 band=15 icp=13 cal_fail=0 vlock_v=0.355283 kvco_hz_per_v=3.50611e+09 "
            "icp_a=4.48342e-05 settle_s=1.492e-06 locked_s=2.292e-06")
    (tmp_path / "model_sweep.log").write_text(f"{line}\nassertion_failures = 0\ncases = 1\n")
    cases = ring_gain.sweep_cases(tmp_path)
    assert [(c["channel"], c["band"], c["vlock_v"]) for c in cases] == [(3, 15, pytest.approx(0.355283))]
    (tmp_path / "model_sweep.log").write_text(f"{line}\nassertion_failures = 0\n")
    with pytest.raises(model_run.ModelError):
        ring_gain.sweep_cases(tmp_path)
