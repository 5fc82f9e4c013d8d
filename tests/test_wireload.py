import pytest

import wireload

MAX_ROW = {"name": "jitter", "figure": "blocks.jitter_ps", "max": 4.0, "unit": "ps"}
MIN_ROW = {"name": "overlap", "figure": "blocks.overlap_pct", "min": 10, "unit": "%"}
BOTH_ROW = {"name": "window", "figure": "loop.vctrl_final_v", "min": 0.2, "max": 0.5}
TT_ROW = {"name": "power", "figure": "loop.power_mw", "max": 20, "corners": ["tt"]}
LOGIC_ROW = {"name": "logic", "figure": "logic.failures", "max": 0}


def test_margin_of_each_kind_of_limit():
    assert wireload.margin(MAX_ROW, 3.0) == pytest.approx(1.0)
    assert wireload.margin(MAX_ROW, 5.0) == pytest.approx(-1.0)
    assert wireload.margin(MIN_ROW, 48.0) == pytest.approx(38.0)
    assert wireload.margin(MIN_ROW, 8.0) == pytest.approx(-2.0)


def test_two_sided_row_takes_the_nearer_limit_either_way():
    assert wireload.margin(BOTH_ROW, 0.25) == pytest.approx(0.05)
    assert wireload.margin(BOTH_ROW, 0.45) == pytest.approx(0.05)
    assert wireload.margin(BOTH_ROW, 0.47) == pytest.approx(0.03)
    assert wireload.margin(BOTH_ROW, 0.23) == pytest.approx(0.03)


def test_bad_figure_or_row_fails():
    with pytest.raises(wireload.WireloadError):
        wireload.margin(MAX_ROW, float("nan"))
    with pytest.raises(wireload.WireloadError):
        wireload.margin({"name": "bare", "figure": "blocks.x"}, 1.0)


def test_rows_at_the_slow_corner_only():
    rows = wireload.corner_rows([MAX_ROW, TT_ROW, LOGIC_ROW, BOTH_ROW])
    assert [row["name"] for row in rows] == ["jitter", "window"]


def test_table_movement_and_missing_figures():
    figures = {
        ("blocks", "0.15e-15"): {"jitter_ps": 3.0, "overlap_pct": 40.0},
        ("blocks", "0.30e-15"): {"jitter_ps": 3.5},
    }
    text, missing = wireload.render([MAX_ROW, MIN_ROW], figures, "scripts/wireload.py", "abc1234")
    assert "-0.5" in text
    assert missing == ["overlap at cwire 0.30e-15"]
    assert "not printed" in text


def write_log(tmp_path, monkeypatch, text):
    monkeypatch.setattr(wireload, "RUN", tmp_path)
    folder = tmp_path / "blocks_cwire_0.30e-15"
    folder.mkdir()
    (folder / "measure.log").write_text(text)


def test_log_of_a_bench_that_ran_through(tmp_path, monkeypatch):
    write_log(tmp_path, monkeypatch, "jitter_ps = 2.5\noverlap_pct = 40\n\nexit 0\n")
    figures, failure = wireload.read_log("blocks", "0.30e-15")
    assert failure is None and figures["jitter_ps"] == 2.5


def test_log_of_a_bench_that_stopped_keeps_its_figures(tmp_path, monkeypatch):
    write_log(tmp_path, monkeypatch, "overlap_pct = 40\nbench_ring.BenchError: no band holds 5.0 GHz\n\nexit 1\n")
    figures, failure = wireload.read_log("blocks", "0.30e-15")
    assert figures == {"overlap_pct": 40.0}
    assert "no band holds" in failure


def test_missing_empty_or_silent_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(wireload, "RUN", tmp_path)
    assert wireload.read_log("loop", "0.15e-15")[1]
    write_log(tmp_path, monkeypatch, "\n")
    assert wireload.read_log("blocks", "0.30e-15")[1]


def test_log_without_exit_line_fails(tmp_path, monkeypatch):
    write_log(tmp_path, monkeypatch, "Traceback (most recent call last):\nModelError: failed\n")
    assert "no exit line" in wireload.read_log("blocks", "0.30e-15")[1]
    log = tmp_path / "blocks_cwire_0.30e-15" / "measure.log"
    log.write_text("jitter_ps = 2.5\noverlap_pct = 40\n")
    figures, failure = wireload.read_log("blocks", "0.30e-15")
    assert "no exit line" in failure and figures["jitter_ps"] == 2.5


def test_base_figures_come_from_the_signoff_run_at_the_corner(tmp_path):
    log = tmp_path / "spec" / "blocks" / wireload.CORNER / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("f_high_ghz = 6.2\nnoise: done\njitter_ps = 2.9\n")
    figures, failure = wireload.signoff_log(tmp_path, "blocks")
    assert failure is None
    assert figures == {"f_high_ghz": 6.2, "jitter_ps": 2.9}


def test_base_run_without_the_bench_or_its_figures_fails(tmp_path):
    figures, failure = wireload.signoff_log(tmp_path, "ring")
    assert figures == {} and "left no log" in failure
    log = tmp_path / "spec" / "ring" / wireload.CORNER / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("Traceback (most recent call last):\n")
    assert "printed no figure" in wireload.signoff_log(tmp_path, "ring")[1]
