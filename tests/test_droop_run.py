import pathlib
import shutil

import numpy as np
import pytest

import loop_figures
import measure
import spicerun
import waveform

CASES = pathlib.Path(__file__).parent / "cases"
T_REF = 13.9e-9
PERIOD = 4e-9


# FIGURES
def test_freeze_on_first_late_edge_from_arm():
    late = [False, True, False, False, True, True]
    assert loop_figures.freeze_edge(late, 0) == 1
    assert loop_figures.freeze_edge(late, 2) == 4
    assert loop_figures.freeze_edge(late[:4], 2) is None


def test_close_on_second_near_read_in_a_row():
    assert loop_figures.close_read([79, 81], 80) == 1
    assert loop_figures.close_read([72, 81, 78, 80, 80], 80) == 4
    assert loop_figures.close_read([80, 82, 80, 78, 80], 80) is None
    assert loop_figures.close_read([81], 80) is None


def test_overclock_of_one_short_period():
    edges = np.cumsum(np.full(200, 200e-12))
    edges[150:] -= 3e-12
    assert loop_figures.overclock_pct(edges, 200e-12, edges[100]) == pytest.approx(1.5)
    assert loop_figures.overclock_pct(edges, 200e-12, edges[160]) == pytest.approx(0, abs=1e-9)


def test_overclock_of_stretched_periods_is_negative():
    edges = np.cumsum(np.full(100, 220e-12))
    assert loop_figures.overclock_pct(edges, 200e-12, 0.0) == pytest.approx(-10)


def test_overclock_before_the_start_is_not_counted():
    edges = np.cumsum(np.full(100, 200e-12))
    edges[:20] -= np.arange(20) * 5e-12
    assert loop_figures.overclock_pct(edges, 200e-12, edges[30]) == pytest.approx(0, abs=1e-9)
    with pytest.raises(waveform.WaveformError):
        loop_figures.overclock_pct(edges, 200e-12, edges[-1] + 1e-9)


def test_recovery_from_the_last_period_outside():
    starts = np.arange(20) * PERIOD
    frequencies = np.full(20, 5e9)
    frequencies[:8] *= 1 + 500e-6
    frequencies[10] *= 1 - 150e-6
    assert loop_figures.recovery_time(starts, frequencies, 5e9, starts[2]) == pytest.approx(9 * PERIOD)
    assert loop_figures.recovery_time(starts, frequencies, 5e9, starts[2], hold=10) is None


def test_cycle_frequencies_per_reference_period():
    out = np.arange(400) / 5e9
    ref = np.arange(0, 10) * PERIOD
    starts, frequencies = loop_figures.cycle_frequencies(out, ref)
    assert starts.size == 9
    assert frequencies == pytest.approx(5e9)


def test_sequence_check_finds_a_misplaced_close():
    printed = {"freeze_edge": 22, "reads": 2, "read_edge_1": 33, "read_count_1": 80,
               "read_edge_2": 43, "read_count_2": 79, "close_edge": 43}
    late = [False] * 22 + [True]
    assert measure.sequence_check(printed, late)[0] == 22
    with pytest.raises(measure.DroopError):
        measure.sequence_check(dict(printed, close_edge=-1), late)
    with pytest.raises(measure.DroopError):
        measure.sequence_check(dict(printed, freeze_edge=23), late)
    with pytest.raises(measure.DroopError):
        measure.sequence_check(printed, [False] * 23)


# DECK SEQUENCE ON A STAND-IN CORE
def run_stand_in(folder, late_edge, counts, arm_edge=16):
    spicerun.prepare(folder, ".param vdd=0.7\n", "* none\n")
    shutil.copy(CASES / "droop_core_stand_in.sp", folder / "pll_core.sp")
    params = measure.droop_params({"t_ref": T_REF, "t_max": "20e-12"})
    params.update({"arm_edge": arm_edge, "after_close": 3, "follow_limit": 60, "late_edge": late_edge})
    params.update({f"count_{k + 1}": count for k, count in enumerate(counts)})
    printed, _ = spicerun.run(measure.DROOP_DECK, folder, params)
    table = waveform.read_table(folder / "droop.txt", measure.DROOP_COLUMNS)
    return printed, table


def switch_edges(table, name):
    """Reference edges after which a control level crosses mid-supply, in either direction."""
    time = table["time"]
    level = table[name] - table["v(vdd)"] / 2
    times = np.concatenate([waveform.crossings(time, level, 0.0, rising) for rising in (True, False)])
    return sorted(np.round((times - T_REF - measure.LOGIC_DELAY) / PERIOD, 1))


def test_deck_closes_on_the_earliest_edge(tmp_path):
    printed, table = run_stand_in(tmp_path, 22, [79, 81, 80, 80])
    assert printed["freeze_edge"] == 22
    assert printed["close_edge"] == 22 + 21
    assert printed["reads"] == 2
    # The pump stops on the falling edge half a period ahead of the freeze edge.
    assert switch_edges(table, "v(cp_en)") == [21.5, 43.0]
    assert switch_edges(table, "v(cal)") == [23.0, 43.0]
    assert switch_edges(table, "v(droop)") == [22.0, 43.0]
    late = np.interp(T_REF + np.arange(printed["last_edge"] + 1) * PERIOD + measure.LOGIC_DELAY,
                     table["time"], table["v(late)"]) > 0.35
    assert measure.sequence_check(printed, late)[1] == [79, 81]


def test_deck_restarts_the_pair_after_a_far_count(tmp_path):
    printed, _ = run_stand_in(tmp_path, 22, [72, 81, 78, 80])
    assert [printed[f"read_count_{k}"] for k in range(1, 6)] == [72, 81, 78, 80, 80]
    assert printed["close_edge"] == 22 + 51


def test_deck_ignores_late_before_arm(tmp_path):
    printed, _ = run_stand_in(tmp_path, 20, [80, 80, 80, 80], arm_edge=21)
    assert printed["freeze_edge"] == 21
    assert printed["close_edge"] == 21 + 21


def test_deck_without_droop_en_never_freezes(tmp_path):
    spicerun.prepare(tmp_path, ".param vdd=0.7\n", "* none\n")
    shutil.copy(CASES / "droop_core_stand_in.sp", tmp_path / "pll_core.sp")
    params = measure.droop_params({"t_ref": T_REF, "t_max": "20e-12"}, tracking=False)
    params.update({"late_edge": 22, "count_1": 80, "count_2": 80, "count_3": 80, "count_4": 80})
    printed, _ = spicerun.run(measure.DROOP_DECK, tmp_path, params)
    assert printed["freezes"] == 0
    assert printed["last_edge"] == measure.DROOP_ARM_EDGE + measure.UNTRACKED_EDGES


def test_droop_run_only_at_tt(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(measure, "model_inputs", lambda *args, **kwargs: pytest.fail("model inputs built"))
    with pytest.raises(measure.DroopError):
        measure.loop("ss", 250e-9, 1, folder=tmp_path, droop_run="after")
