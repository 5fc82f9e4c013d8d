import math
import types

import pytest

import crossings
import spicerun


def spec(name, figure, **limits):
    return {"name": name, "figure": figure, **limits}


# CONDITIONS
def test_conditions_of_every_crossing():
    assert crossings.conditions(*crossings.CROSSINGS["ss_cold"]) == {
        "process": "ss", "vdd": 0.665, "temp": -40, "rscale": 1.2, "cscale": 1.1}
    assert crossings.conditions(*crossings.CROSSINGS["ff_hot_low"]) == {
        "process": "ff", "vdd": 0.665, "temp": 125, "rscale": 0.8, "cscale": 0.9}
    assert crossings.conditions(*crossings.CROSSINGS["ss_fast_passives"]) == {
        "process": "ss", "vdd": 0.665, "temp": 125, "rscale": 0.8, "cscale": 0.9}
    assert crossings.conditions(*crossings.CROSSINGS["ff_slow_passives"]) == {
        "process": "ff", "vdd": 0.735, "temp": -40, "rscale": 1.2, "cscale": 1.1}


def test_no_crossing_is_a_named_corner():
    named = [crossings.conditions(name, {}) for name in spicerun.corners()]
    for corner, overrides in crossings.CROSSINGS.values():
        assert crossings.conditions(corner, overrides) not in named


def test_crossing_header_carries_its_conditions():
    header = spicerun.header_text(*crossings.CROSSINGS["ff_hot_low"])
    assert "7nm_FF.pm" in header and ".temp 125\n" in header and ".param rscale=0.8\n" in header
    assert spicerun.supply_voltage(header) == pytest.approx(0.665)


def test_unknown_condition_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.conditions("ss", {"nokey": 1.0})


# LIMITS
def test_block_limits_keep_rows_of_every_corner():
    specs = [
        spec("range_low", "blocks.f_low_ghz", max=2.5),
        spec("range_high", "blocks.f_high_ghz", min=5.0),
        spec("lock", "loop.freq_error_ppm", max=100),
        spec("typical_only", "blocks.power_mw", max=20, corners=["tt"]),
        spec("jitter", "blocks.jitter_ps", max=4.0),
        spec("jitter_stretch", "blocks.jitter_ps", max=3.5, stretch=True),
    ]
    limits = crossings.block_limits(specs)
    assert sorted(limits) == ["f_high_ghz", "f_low_ghz", "jitter_ps"]
    assert [row["name"] for row in limits["jitter_ps"]] == ["jitter", "jitter_stretch"]


@pytest.mark.parametrize("row", [
    spec("empty", "blocks.overlap_pct"),
    spec("garbled", "blocks.overlap_pct", min="ten"),
])
def test_garbled_limit_row_fails(row):
    with pytest.raises(crossings.CrossingError):
        crossings.block_limits([row])


def test_misses_on_both_sides():
    low = [spec("range_low", "blocks.f_low_ghz", max=2.5)]
    high = [spec("range_high", "blocks.f_high_ghz", min=5.0)]
    assert crossings.misses(2.6, low) == ["range_low"]
    assert crossings.misses(2.4, low) == []
    assert crossings.misses(4.9, high) == ["range_high"]
    assert crossings.misses(5.1, high) == []
    assert crossings.misses(5.0, high) == []


def test_stretch_row_is_no_miss_and_nan_misses():
    rows = [spec("jitter", "blocks.jitter_ps", max=4.0), spec("stretch", "blocks.jitter_ps", max=3.5, stretch=True)]
    assert crossings.misses(3.8, rows) == []
    assert crossings.misses(4.2, rows) == ["jitter"]
    assert crossings.misses(math.nan, rows) == ["jitter"]


# TABLE
def test_failed_bench_prints_its_message_and_no_number():
    names = ["ss_cold", "ff_hot_low"]
    limits = {"f_high_ghz": [spec("range_high", "blocks.f_high_ghz", min=5.0)]}
    results = {
        ("ss_cold", "bench_ring"): ({"f_high_ghz": 4.25, "overlap_pct": 71.0}, None, 10.0),
        ("ff_hot_low", "bench_ring"): ({}, "BenchError: measure edge_last out of interval", 5.0),
        ("ss_cold", "bench_pump"): ({}, "MeasureError: no dn pulse in cycle 3", 1.0),
        ("ff_hot_low", "bench_pump"): ({}, "MeasureError: no up pulse in cycle 1", 1.0),
    }
    text, failed, missed = crossings.render(results, names, ["bench_ring", "bench_pump"], limits, "x")
    assert failed and missed
    assert "| bench_ring | f_high_ghz | ≥ 5 | **4.25** miss | failed |" in text
    assert "| bench_ring | overlap_pct |  | 71 | failed |" in text
    assert "| bench_pump | (bench) | | failed | failed |" in text
    assert "- ff_hot_low, bench_ring: BenchError: measure edge_last out of interval" in text
    assert "- ss_cold, f_high_ghz = 4.25 misses range_high" in text
    assert "Total CPU time: 17 s" in text


def test_clean_run_has_no_failure_and_no_miss():
    results = {("ss_cold", "bench_ring"): ({"f_high_ghz": 6.1}, None, 1.0)}
    limits = {"f_high_ghz": [spec("range_high", "blocks.f_high_ghz", min=5.0)]}
    text, failed, missed = crossings.render(results, ["ss_cold"], ["bench_ring"], limits, "x")
    assert not failed and not missed
    assert "| bench_ring | f_high_ghz | ≥ 5 | 6.1 |" in text


def test_aborting_bench_is_caught_with_its_message(tmp_path, monkeypatch):
    def measure(base, header, netlist, corner):
        raise RuntimeError(f"stopped at {corner}")

    monkeypatch.setattr(crossings, "RUN", tmp_path)
    monkeypatch.setattr(crossings.importlib, "import_module", lambda name: types.SimpleNamespace(measure=measure))
    figures, failure, cpu = crossings.run_block("ss_cold", "bench_pump")
    assert figures == {} and failure == "RuntimeError: stopped at ss_cold" and cpu >= 0
    assert "Traceback" in (tmp_path / "ss_cold/bench_pump/failure.txt").read_text()
