import itertools
import math
import re
import sys

import pytest

import crossings
import spicerun

VERTICES = ["ss_0v665_m40", "ss_0v665_125", "ss_0v735_m40", "ss_0v735_125",
            "ff_0v665_m40", "ff_0v665_125", "ff_0v735_m40", "ff_0v735_125"]


def spec(name, figure, **limits):
    return {"name": name, "figure": figure, **limits}


def at_arguments(arguments):
    """Overrides as measure.py reads them from the --at pairs of a command."""
    pairs = [arguments[index + 1] for index, item in enumerate(arguments) if item == "--at"]
    return dict(pair.split("=", 1) for pair in pairs)


# POINTS
def test_ten_points_in_order():
    assert list(crossings.POINTS) == VERTICES + ["ss_fast_passives", "ff_slow_passives"]


def test_vertices_cover_the_box_with_their_own_passives():
    found = {(c["process"], c["vdd"], c["temp"]) for c in (crossings.conditions(*crossings.POINTS[p]) for p in VERTICES)}
    assert found == set(itertools.product(["ss", "ff"], [0.665, 0.735], [-40, 125]))
    for point in VERTICES:
        found = crossings.conditions(*crossings.POINTS[point])
        passives = (1.2, 1.1) if point.startswith("ss") else (0.8, 0.9)
        assert (found["rscale"], found["cscale"]) == passives
        assert found["cwire"] == pytest.approx(0.15e-15)


def test_passive_crossings():
    assert crossings.conditions(*crossings.POINTS["ss_fast_passives"]) == {
        "process": "ss", "vdd": 0.665, "temp": 125, "rscale": 0.8, "cscale": 0.9, "cwire": 0.15e-15}
    assert crossings.conditions(*crossings.POINTS["ff_slow_passives"]) == {
        "process": "ff", "vdd": 0.735, "temp": -40, "rscale": 1.2, "cscale": 1.1, "cwire": 0.15e-15}


def test_two_vertices_are_signoff_corners():
    named = [crossings.conditions(name, {}) for name in spicerun.corners()]
    same = [point for point, setting in crossings.POINTS.items() if crossings.conditions(*setting) in named]
    assert same == ["ss_0v665_125", "ff_0v735_m40"]


@pytest.mark.parametrize("point,model,temp,vdd,rscale,cscale", [
    ("ss_0v665_m40", "7nm_SS.pm", -40, 0.665, 1.2, 1.1),
    ("ss_0v665_125", "7nm_SS.pm", 125, 0.665, 1.2, 1.1),
    ("ss_0v735_m40", "7nm_SS.pm", -40, 0.735, 1.2, 1.1),
    ("ss_0v735_125", "7nm_SS.pm", 125, 0.735, 1.2, 1.1),
    ("ff_0v665_m40", "7nm_FF.pm", -40, 0.665, 0.8, 0.9),
    ("ff_0v665_125", "7nm_FF.pm", 125, 0.665, 0.8, 0.9),
    ("ff_0v735_m40", "7nm_FF.pm", -40, 0.735, 0.8, 0.9),
    ("ff_0v735_125", "7nm_FF.pm", 125, 0.735, 0.8, 0.9),
    ("ss_fast_passives", "7nm_SS.pm", 125, 0.665, 0.8, 0.9),
    ("ff_slow_passives", "7nm_FF.pm", -40, 0.735, 1.2, 1.1),
])
def test_point_header_from_its_command(point, model, temp, vdd, rscale, cscale):
    arguments = crossings.command(point, "blocks", "somewhere", 2)
    corner = arguments[arguments.index("--corner") + 1]
    header = spicerun.header_text(corner, at_arguments(arguments))
    assert model in header
    assert spicerun.temperature(header) == temp
    assert spicerun.supply_voltage(header) == pytest.approx(vdd)
    assert float(re.search(r"^\.param rscale=(\S+)$", header, re.M).group(1)) == rscale
    assert float(re.search(r"^\.param cscale=(\S+)$", header, re.M).group(1)) == cscale
    assert float(re.search(r"^\.param cwire=(\S+)$", header, re.M).group(1)) == pytest.approx(0.15e-15)


def test_command_of_a_group():
    arguments = crossings.command("ff_0v665_125", "pump", "run/ff_0v665_125/pump", 1)
    assert arguments[:4] == [sys.executable, "scripts/measure.py", "pump", "--corner"]
    assert arguments[arguments.index("--folder") + 1] == "run/ff_0v665_125/pump"
    assert arguments[arguments.index("--workers") + 1] == "1"


def test_unknown_condition_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.conditions("ss", {"nokey": 1.0})


# ROWS
def test_groups_come_from_rows_at_every_corner():
    specs = [
        spec("range_high", "blocks.f_high_ghz", min=5.0),
        spec("duty", "buffer.duty_out_deviation_pct", max=5),
        spec("lock", "loop.freq_error_ppm", max=100),
        spec("logic_bench", "logic.failures", max=0),
        spec("flow_route", "flow.route_violations", max=0),
        spec("typical_only", "divider.div_ok_max", min=1, corners=["tt"]),
        spec("pump", "pump.spe_ps", max=40),
        spec("more_buffer", "buffer.duty_div_deviation_pct", max=5),
        spec("wire2", "bands.end_bands_inner", min=1, at={"cwire": 0.30e-15}),
    ]
    rows = crossings.bench_rows(specs)
    assert list(rows) == ["blocks", "buffer", "pump"]
    assert [row["name"] for row in rows["buffer"]] == ["duty", "more_buffer"]


def test_groups_of_the_configuration():
    rows = crossings.bench_rows(crossings.results_table.rows(crossings.CONFIG))
    assert not set(rows) & {"loop", "logic", "flow"}
    assert all("corners" not in row and "at" not in row for specs in rows.values() for row in specs)
    assert any(row["name"] == "range_high" for specs in rows.values() for row in specs)


@pytest.mark.parametrize("row", [
    spec("empty", "blocks.overlap_pct"),
    spec("garbled", "blocks.overlap_pct", min="ten"),
    spec("no_bench", "overlap_pct", min=10),
    spec("no_figure", "blocks.", min=10),
])
def test_garbled_row_fails(row):
    with pytest.raises(crossings.CrossingError):
        crossings.bench_rows([row])


def test_no_block_rows_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.bench_rows([spec("lock", "loop.freq_error_ppm", max=100)])


# JUDGING
def test_verdict_on_both_sides():
    low = spec("range_low", "blocks.f_low_ghz", max=2.5)
    high = spec("range_high", "blocks.f_high_ghz", min=5.0)
    assert crossings.verdict(low, 2.6) == "miss"
    assert crossings.verdict(low, 2.4) == "ok"
    assert crossings.verdict(high, 4.9) == "miss"
    assert crossings.verdict(high, 5.1) == "ok"
    assert crossings.verdict(high, 5.0) == "ok"


def test_stretch_and_nan():
    row = spec("jitter", "blocks.jitter_ps", max=4.0)
    stretch = spec("jitter_stretch", "blocks.jitter_ps", max=3.5, stretch=True)
    assert crossings.verdict(row, 3.8) == "ok"
    assert crossings.verdict(stretch, 3.8) == "stretch missed"
    assert crossings.verdict(row, math.nan) == "miss"
    assert crossings.verdict(row, math.inf) == "miss"


def test_output_figures_and_garbled_lines():
    text = "f_high_ghz = 7.16\nmodel: note\n\nJitter_PS = 2.1 ps\nspe_ps = nan\noverlap_pct = 7l.2\nf_high_ghz = 7.2\n"
    figures, garbled = crossings.read_output(text)
    assert figures["f_high_ghz"] == 7.16 and figures["jitter_ps"] == 2.1 and math.isnan(figures["spe_ps"])
    assert "overlap_pct" not in figures
    assert garbled == ["line 6: overlap_pct = 7l.2", "line 7: f_high_ghz printed twice"]


# RUNS WITH A STAND-IN FOR MEASURE.PY
ROWS = {"blocks": [
    spec("range_low", "blocks.f_low_ghz", max=2.5, unit="GHz"),
    spec("range_high", "blocks.f_high_ghz", min=5.0, unit="GHz"),
    spec("jitter", "blocks.jitter_ps", max=4.0),
    spec("jitter_stretch", "blocks.jitter_ps", max=3.5, stretch=True),
], "pump": [
    spec("static_phase_error", "pump.spe_ps", max=40),
]}


def stand_in(monkeypatch, outputs):
    """launch replaced by a fake that prints outputs[point, group] = (stdout, exit code[, CPU seconds])."""
    calls = []

    def launch(arguments, folder):
        point, group = folder.parent.name, folder.name
        calls.append(arguments)
        stdout, code, cpu = (outputs[point, group] + (60.0,))[:3]
        (folder / "stdout.log").write_text(stdout)
        (folder / "stderr.log").write_text("Traceback: bench_ring failed\n" if code else "")
        return code, cpu

    monkeypatch.setattr(crossings, "launch", launch)
    return calls


GOOD = "f_low_ghz = 0.8\nf_high_ghz = 7.16\njitter_ps = 2.1\nkvco_5g_ghz_per_v = 6.5\n"


def test_judging_in_the_right_columns(monkeypatch, tmp_path, capsys):
    outputs = {
        ("ss_0v665_m40", "blocks"): ("f_low_ghz = 0.8\nf_high_ghz = 4.25\njitter_ps = 3.8\n", 0),
        ("ff_0v735_125", "blocks"): ("f_low_ghz = 2.7\nf_high_ghz = 12.2\njitter_ps = 2.1\n", 0),
        ("ss_0v665_m40", "pump"): ("spe_ps = 4.8\n", 0, 30.0),
        ("ff_0v735_125", "pump"): ("spe_ps = 41\n", 0, 120.0),
    }
    calls = stand_in(monkeypatch, outputs)
    points = ["ss_0v665_m40", "ff_0v735_125"]
    results = crossings.run_points(points, ROWS, tmp_path, 3, 2)
    assert len(calls) == 4
    printed = capsys.readouterr().out
    assert "MISS range_high: blocks.f_high_ghz = 4.25, limit ≥ 5" in printed
    assert "MISS range_low: blocks.f_low_ghz = 2.7, limit ≤ 2.5" in printed
    assert "MISS static_phase_error: pump.spe_ps = 41, limit ≤ 40" in printed
    assert "FAILED" not in printed

    text, failures, missed = crossings.render(results, points, ROWS, "note")
    assert failures == []
    assert missed == [
        "- ss_0v665_m40: range_high (blocks.f_high_ghz = 4.25, limit ≥ 5)",
        "- ff_0v735_125: range_low (blocks.f_low_ghz = 2.7, limit ≤ 2.5)",
        "- ff_0v735_125: static_phase_error (pump.spe_ps = 41, limit ≤ 40)",
    ]
    assert ("   * - range_high\n     - blocks.f_high_ghz\n     - ≥ 5 GHz\n     - **4.25** miss\n     - 12.2\n"
            in text)
    assert ("   * - jitter_stretch (stretch)\n     - blocks.jitter_ps\n     - ≤ 3.5\n"
            "     - 3.8 (stretch missed)\n     - 2.1\n" in text)
    assert "   * - CPU time (min)\n     -\n     -\n     - 1.5\n     - 3.0\n" in text


def test_failed_group_is_no_pass(monkeypatch, tmp_path, capsys):
    outputs = {
        ("ss_fast_passives", "blocks"): ("f_low_ghz = 0.8\nf_high_ghz = 7.16\njitter_ps = 2.1\n", 1),
        ("ss_fast_passives", "pump"): ("spe_ps = 4.8\n", 0),
    }
    stand_in(monkeypatch, outputs)
    results = crossings.run_points(["ss_fast_passives"], ROWS, tmp_path, 1, 1)
    printed = capsys.readouterr().out
    log = tmp_path / "ss_fast_passives/blocks/stderr.log"
    assert f"FAILED blocks: exit 1, log in {log}" in printed
    assert "MISS" not in printed

    text, failures, missed = crossings.render(results, ["ss_fast_passives"], ROWS, "note")
    assert missed == []
    assert failures == [f"- ss_fast_passives: blocks exit 1, log in ``{log}``"]
    assert "     - 7.16 (run failed)\n" in text and "     - 2.1 (run failed)\n" in text
    assert "   * - static_phase_error\n     - pump.spe_ps\n     - ≤ 40\n     - 4.8\n" in text


def test_garbled_and_missing_figures_fail(monkeypatch, tmp_path, capsys):
    outputs = {
        ("ff_slow_passives", "blocks"): ("f_low_ghz = 0.8\nf_high_ghz = 7.l6\njitter_ps = 2.1\n", 0),
        ("ff_slow_passives", "pump"): ("spe_other_temp_ps = 3.7\n", 0),
    }
    stand_in(monkeypatch, outputs)
    results = crossings.run_points(["ff_slow_passives"], ROWS, tmp_path, 2, 2)
    assert results["ff_slow_passives", "blocks"]["failure"] == "garbled output (line 2: f_high_ghz = 7.l6)"
    printed = capsys.readouterr().out
    assert "FAILED static_phase_error: pump printed no spe_ps" in printed

    text, failures, missed = crossings.render(results, ["ff_slow_passives"], ROWS, "note")
    assert len(failures) == 2 and missed == []
    assert "   * - range_high\n     - blocks.f_high_ghz\n     - ≥ 5 GHz\n     - run failed\n" in text
    assert "   * - static_phase_error\n     - pump.spe_ps\n     - ≤ 40\n     - not printed\n" in text
    assert "   * - pump.spe_other_temp_ps\n     - 3.7\n" in text


@pytest.mark.parametrize("stdout,code,failure", [
    ("", 0, "printed no figures"),
    (GOOD, -9, "killed by signal 9"),
    (GOOD, 2, "exit 2"),
])
def test_run_that_cannot_be_judged_fails(monkeypatch, tmp_path, stdout, code, failure):
    stand_in(monkeypatch, {("ss_0v735_125", "blocks"): (stdout, code)})
    result = crossings.run_group("ss_0v735_125", "blocks", tmp_path / "ss_0v735_125/blocks", 2)
    assert result["failure"] == failure


def test_main_writes_the_table_and_exits_zero_on_a_miss(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(crossings, "bench_rows", lambda specs: {"blocks": ROWS["blocks"]})
    stand_in(monkeypatch, {("ss_0v665_m40", "blocks"): ("f_low_ghz = 2.9\nf_high_ghz = 7.16\njitter_ps = 2.1\n", 0),
                           ("ff_0v665_m40", "blocks"): ("", 1)})
    code = crossings.main(["--point", "ss_0v665_m40", "--point", "ff_0v665_m40", "--folder", str(tmp_path)])
    assert code == 0
    assert "1 rows missed, 1 failed runs or figures" in capsys.readouterr().out
    text = (tmp_path / "table.rst").read_text()
    assert ".. list-table:: Rows at every corner" in text and "**2.9** miss" in text
    assert (tmp_path / "ss_0v665_m40/blocks/command.txt").read_text().startswith(sys.executable)


# LAUNCH
def test_launch_keeps_output_and_counts_cpu(tmp_path):
    script = "import sys; sum(range(3 * 10**6)); print('f_high_ghz = 7.16'); print('no lock', file=sys.stderr); sys.exit(3)"
    code, cpu = crossings.launch([sys.executable, "-c", script], tmp_path)
    assert code == 3 and cpu > 0.01
    assert (tmp_path / "stdout.log").read_text() == "f_high_ghz = 7.16\n"
    assert (tmp_path / "stderr.log").read_text() == "no lock\n"


def test_launch_counts_the_runs_of_the_child(tmp_path):
    inner = "import time; sum(range(10**7)); print(time.process_time())"
    script = f"import subprocess, sys; subprocess.run([sys.executable, '-c', {inner!r}])"
    code, cpu = crossings.launch([sys.executable, "-c", script], tmp_path)
    inner_cpu = float((tmp_path / "stdout.log").read_text())
    assert code == 0 and inner_cpu > 0.05 and cpu >= inner_cpu


def test_group_that_measure_lacks_fails(tmp_path):
    result = crossings.run_group("ss_0v665_m40", "nogroup", tmp_path / "ss_0v665_m40/nogroup", 1)
    assert result["failure"] == "exit 2"
    assert "invalid choice" in (tmp_path / "ss_0v665_m40/nogroup/stderr.log").read_text()
