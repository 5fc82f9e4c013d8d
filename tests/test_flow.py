import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# KNOWN REPORTS
def test_cells_and_area_leave_out_fill_and_taps():
    cells, area = run_flow.cell_usage(case("flow_final_report.log"))
    assert cells == 4140 - 2175 - 156
    assert area == pytest.approx(445.80 - 235.03 - 4.55, abs=1e-6)


def test_setup_and_hold_are_read_apart():
    text = case("flow_timing_slow.log")
    assert run_flow.worst_slack(text, "max") == pytest.approx(0.4700)
    assert run_flow.worst_slack(text, "min") == pytest.approx(0.0593)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_picked_in_either_order(order):
    outputs = [case(f"flow_timing_{corner}.log") for corner in order]
    assert run_flow.worst_of(outputs, "max") == pytest.approx(0.4700)
    assert run_flow.worst_of(outputs, "min") == pytest.approx(0.0255)


def test_total_power_in_watts():
    assert run_flow.total_power(case("flow_power.log")) == pytest.approx(4.251423e-4)


def test_route_violations_are_counted():
    assert run_flow.route_violations(case("flow_route_drc.rpt")) == 15
    assert run_flow.route_violations("") == 0


# MISSING OR GARBLED INPUT
def test_missing_report_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="missing"):
        run_flow.read(tmp_path / "5_route_drc.rpt")


@pytest.mark.parametrize("text, kind", [("", "max"), ("worst slack max 0.47\n", "min"),
                                        ("worst slack max INF\nworst slack min 0.02\n", "max"),
                                        ("worst slack max 0.4\nworst slack max 0.5\n", "max")])
def test_garbled_slack_fails(text, kind):
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_of([case("flow_timing_fast.log"), text], kind)


def test_power_without_its_table_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.total_power("Total power      : 3.77e-04 W\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.total_power(case("flow_power.log").replace("4.251423e-04", "nan"))


def test_garbled_cell_report_fails():
    text = case("flow_final_report.log")
    with pytest.raises(run_flow.FlowError, match="total"):
        run_flow.cell_usage(text.replace("  Total ", "  Sum "))
    with pytest.raises(run_flow.FlowError, match="unreadable"):
        run_flow.cell_usage(text.replace("4140", "many"))
    with pytest.raises(run_flow.FlowError, match="2 cell type reports"):
        run_flow.cell_usage(text + text)
    with pytest.raises(run_flow.FlowError, match="0 cell type reports"):
        run_flow.cell_usage(case("flow_power.log"))


def test_unreadable_route_report_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations("Segmentation fault\n")


# WHOLE SCRIPT
def test_failed_flow_prints_no_figure(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"), SIGNOFF_DIR=str(tmp_path))
    ran = subprocess.run([sys.executable, str(ROOT / "flow/run_flow.py")], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert ran.returncode != 0
    assert "the flow stopped" in ran.stderr
    assert " = " not in ran.stdout


def test_flow_make_gets_no_job_flags_of_a_calling_make(monkeypatch, tmp_path):
    seen = {}

    def fake_run(arguments, **kwargs):
        seen.update(kwargs["env"])
        return subprocess.CompletedProcess(arguments, 0)

    monkeypatch.setenv("MAKEFLAGS", " -j2 --jobserver-auth=fifo:/tmp/nothing")
    monkeypatch.setenv("MAKELEVEL", "1")
    monkeypatch.setattr(run_flow.subprocess, "run", fake_run)
    run_flow.run_flow(tmp_path, tmp_path)
    assert "MAKEFLAGS" not in seen and "MAKELEVEL" not in seen
    assert seen["PATH"] == os.environ["PATH"]
