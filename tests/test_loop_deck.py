import pytest

import measure
import spicerun


def fake_runs(monkeypatch, tmp_path, outcomes):
    """spicerun.run stand-in: each call takes the next outcome, 'ok', 'stall' or 'error'."""
    limits = []

    def run(deck, folder, params):
        limits.append(params["t_max"])
        outcome = outcomes[len(limits) - 1]
        log = tmp_path / "pll_loop_tb.log"
        if outcome == "ok":
            log.write_text("points = 10\n")
            return {"points": 10.0}, ""
        log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1.7e-08\n" if outcome == "stall"
                       else "Error: unknown subckt\n")
        raise spicerun.SpiceError(f"ngspice exit 1 on pll_loop_tb, log in {folder}")

    monkeypatch.setattr(spicerun, "run", run)
    monkeypatch.setattr(measure, "STALLS", [])
    return limits


def test_first_limit_that_runs_through(monkeypatch, tmp_path):
    limits = fake_runs(monkeypatch, tmp_path, ["stall", "ok"])
    params = {}
    assert measure.run_loop_deck(tmp_path, params) == {"points": 10.0}
    assert limits == ["4e-12", "3.7e-12"]
    assert params["t_max"] == "3.7e-12"
    assert measure.STALLS == ["4e-12"]
    assert (tmp_path / "pll_loop_tb.stalled_4ps.log").exists()


def test_clean_run_keeps_first_limit(monkeypatch, tmp_path):
    limits = fake_runs(monkeypatch, tmp_path, ["ok"])
    params = {}
    measure.run_loop_deck(tmp_path, params)
    assert limits == ["4e-12"] and params["t_max"] == "4e-12" and measure.STALLS == []


def test_other_failure_is_not_repeated(monkeypatch, tmp_path):
    limits = fake_runs(monkeypatch, tmp_path, ["error", "ok"])
    with pytest.raises(spicerun.SpiceError):
        measure.run_loop_deck(tmp_path, {})
    assert limits == ["4e-12"]


def test_stall_at_every_limit_fails(monkeypatch, tmp_path):
    limits = fake_runs(monkeypatch, tmp_path, ["stall", "stall", "stall", "stall"])
    with pytest.raises(spicerun.SpiceError):
        measure.run_loop_deck(tmp_path, {})
    assert limits == list(measure.STEP_LIMITS)


def test_given_order_is_kept(monkeypatch, tmp_path):
    limits = fake_runs(monkeypatch, tmp_path, ["stall", "ok"])
    measure.run_loop_deck(tmp_path, {}, ("3.9e-12", "4e-12", "3.8e-12"))
    assert limits == ["3.9e-12", "4e-12"]
