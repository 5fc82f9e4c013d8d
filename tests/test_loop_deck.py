import pytest

import measure
import spicerun

STALL_LOG = "doAnalyses: TRAN:  Timestep too small; time = 1.7e-08\n"
ERROR_LOG = "Error: unknown subckt\n"
PIDS = {}
NICENESS = []


class FakeProcess:
    def __init__(self, limit):
        self.limit = limit
        self.pid = 1000 + len(PIDS)
        PIDS[self.pid] = self
        self.killed = False
        self.done = False

    def kill(self):
        self.killed = True

    def wait(self):
        return 0

    def poll(self):
        return 0 if self.killed or self.done else None


def fake_runs(monkeypatch, tmp_path, outcomes):
    """spicerun stand-ins: the run at the n-th limit in the order given takes the n-th outcome,
    'ok', 'stall' or 'error'. Gives the limits started, in order, and the processes started."""
    started, processes = [], []
    order = []

    def outcome_of(limit, folder):
        outcome = outcomes[order.index(limit)]
        log = folder / "pll_loop_tb.log"
        if outcome == "ok":
            log.write_text("points = 10\n")
            (folder / "loop.txt").write_text(f"run at {limit}\n")
            return {"points": 10.0}, ""
        log.write_text(STALL_LOG if outcome == "stall" else ERROR_LOG)
        raise spicerun.SpiceError(f"ngspice exit 1 on pll_loop_tb, log in {folder}")

    def run(deck, folder, params):
        order.append(params["t_max"])
        started.append(params["t_max"])
        return outcome_of(params["t_max"], folder)

    def start(deck, folder, params):
        order.append(params["t_max"])
        started.append(params["t_max"])
        process = FakeProcess(params["t_max"])
        process.folder = folder
        processes.append(process)
        return process

    def finish(process, folder, name):
        process.done = True
        return outcome_of(process.limit, folder)

    monkeypatch.setattr(spicerun, "run", run)
    monkeypatch.setattr(spicerun, "start", start)
    monkeypatch.setattr(spicerun, "finish", finish)
    monkeypatch.setattr(measure, "STALLS", [])
    monkeypatch.setattr(measure.os, "setpriority", lambda which, pid, value: NICENESS.append((PIDS[pid].limit, value)))
    monkeypatch.setattr(measure.os, "getpriority", lambda which, pid: 0)
    NICENESS.clear()
    (tmp_path / "header.spice").write_text("* corner\n")
    return started, processes


def test_first_limit_that_runs_through(monkeypatch, tmp_path):
    started, processes = fake_runs(monkeypatch, tmp_path, ["stall", "ok", "ok", "stall"])
    params = {}
    assert measure.run_loop_deck(tmp_path, params) == {"points": 10.0}
    assert started == ["4e-12", "3.7e-12", "3.9e-12", "3.8e-12"]
    assert params["t_max"] == "3.7e-12"
    assert measure.STALLS == ["4e-12"]
    assert (tmp_path / "pll_loop_tb.stalled_4ps.log").exists()
    assert (tmp_path / "loop.txt").read_text() == "run at 3.7e-12\n"
    assert [p.killed for p in processes] == [False, True, True]
    assert (processes[0].folder / "header.spice").exists()


def test_clean_run_keeps_first_limit(monkeypatch, tmp_path):
    started, processes = fake_runs(monkeypatch, tmp_path, ["ok"])
    params = {}
    measure.run_loop_deck(tmp_path, params)
    assert started == ["4e-12"] and params["t_max"] == "4e-12" and measure.STALLS == []
    assert processes == []


def test_other_failure_is_not_repeated(monkeypatch, tmp_path):
    started, _ = fake_runs(monkeypatch, tmp_path, ["error", "ok"])
    with pytest.raises(spicerun.SpiceError):
        measure.run_loop_deck(tmp_path, {})
    assert started == ["4e-12"]


def test_stall_at_every_limit_fails(monkeypatch, tmp_path):
    started, _ = fake_runs(monkeypatch, tmp_path, ["stall", "stall", "stall", "stall"])
    with pytest.raises(spicerun.SpiceError):
        measure.run_loop_deck(tmp_path, {})
    assert started == list(measure.STEP_LIMITS)
    assert measure.STALLS == list(measure.STEP_LIMITS)


def test_given_order_is_kept(monkeypatch, tmp_path):
    started, _ = fake_runs(monkeypatch, tmp_path, ["stall", "ok", "ok"])
    params = {}
    measure.run_loop_deck(tmp_path, params, ("3.9e-12", "4e-12", "3.8e-12"))
    assert started == ["3.9e-12", "4e-12", "3.8e-12"]
    assert params["t_max"] == "4e-12"


def test_later_limit_kept_when_earlier_ones_stall(monkeypatch, tmp_path):
    started, processes = fake_runs(monkeypatch, tmp_path, ["stall", "stall", "ok", "ok"])
    params = {}
    measure.run_loop_deck(tmp_path, params)
    assert params["t_max"] == "3.9e-12"
    assert measure.STALLS == ["4e-12", "3.7e-12"]
    assert (tmp_path / "loop.txt").read_text() == "run at 3.9e-12\n"
    assert [p.killed for p in processes] == [False, False, True]


def test_other_failure_of_a_retry_stops_the_rest(monkeypatch, tmp_path):
    _, processes = fake_runs(monkeypatch, tmp_path, ["stall", "error", "ok", "ok"])
    with pytest.raises(spicerun.SpiceError):
        measure.run_loop_deck(tmp_path, {})
    assert [p.killed for p in processes] == [False, True, True]


def test_retries_after_the_first_wait_at_low_priority(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, ["stall", "stall", "ok", "ok"])
    measure.run_loop_deck(tmp_path, {})
    low = measure.RETRY_NICENESS
    # 3.9 and 3.8 ps start low; 3.9 ps is raised once 3.7 ps has stalled, and 3.8 ps never is.
    assert NICENESS == [("3.9e-12", low), ("3.8e-12", low), ("3.9e-12", 0)]


def test_a_refused_raise_leaves_the_retry_running(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, ["stall", "stall", "ok", "ok"])

    def setpriority(which, pid, value):
        if value < measure.RETRY_NICENESS:
            raise PermissionError("no right")
    monkeypatch.setattr(measure.os, "setpriority", setpriority)
    params = {}
    assert measure.run_loop_deck(tmp_path, params) == {"points": 10.0}
    assert params["t_max"] == "3.9e-12"
    assert "3.9 ps stays at niceness 19" in capsys.readouterr().err
