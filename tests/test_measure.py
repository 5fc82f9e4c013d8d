import pytest

import measure


def test_merge_adds_new_figures():
    figures = {"f_low_ghz": 1.1}
    assert measure.merge(figures, {"f_high_ghz": 8.7}, "bench_ring") == []
    assert figures == {"f_low_ghz": 1.1, "f_high_ghz": 8.7}


def test_merge_keeps_the_first_value_and_names_the_clash():
    figures = {"pm_min_deg": 56.8, "bw_min_mhz": 10.3}
    failures = measure.merge(figures, {"pm_min_deg": 12.0, "settle_us": 1.5}, "noise")
    assert failures == ["noise: figure names already taken: pm_min_deg"]
    assert figures == {"pm_min_deg": 56.8, "bw_min_mhz": 10.3, "settle_us": 1.5}


def test_merge_clash_in_either_order():
    first, second = {"jitter_ps": 1.9}, {"jitter_ps": 2.6}
    assert measure.merge(dict(first), second, "b") == ["b: figure names already taken: jitter_ps"]
    assert measure.merge(dict(second), first, "a") == ["a: figure names already taken: jitter_ps"]


# PRESET CORRECTION
def fake_core(offset_pct, gain_hz_per_v, calls):
    """A free-running core whose curve is a line, offset_pct faster than the model's at its vpre,
    and whose first divider edge names the run."""
    def free_running(folder, params, vdd, release):
        calls.append((str(folder), params["vpre"]))
        params["t_max"] = "4e-12"
        frequency = measure.TARGET_HZ * (1 + offset_pct / 100) + (float(params["vpre"]) - 0.36) * gain_hz_per_v
        return frequency, float(len(calls))
    return free_running


def run_correction(monkeypatch, tmp_path, offset_pct, gain_hz_per_v, model_gain_hz_per_v):
    calls = []
    monkeypatch.setattr(measure, "free_running", fake_core(offset_pct, gain_hz_per_v, calls))
    monkeypatch.setattr(measure.spicerun, "prepare", lambda folder, *args, **kwargs: folder)
    params = {"vpre": "0.360000"}
    result = measure.correct_preset(tmp_path, "", "", params, 0.7, 10e-9, model_gain_hz_per_v)
    return result, params, calls


def test_preset_probes_below_and_the_next_run_lands(monkeypatch, tmp_path):
    (points, measured, edge), params, calls = run_correction(monkeypatch, tmp_path, 1.9, 4.3e9, 4.8e9)
    assert points[0][0] == 0.36
    assert points[2][0] < points[1][0] < 0.36
    assert sum(folder.endswith("preset_probe1") or folder.endswith("preset_probe2") for folder, _ in calls) == 2
    assert len(points) == 4
    assert abs(measured / measure.TARGET_HZ - 1) < 1e-6
    assert float(params["vpre"]) == points[-1][0]
    assert edge == 4.0


def test_preset_keeps_a_probe_within_tolerance(monkeypatch, tmp_path):
    # A core exactly 1% fast: the probe itself lands, and the lock run takes its vpre and edge.
    gain = 4.8e9
    (points, measured, edge), params, calls = run_correction(monkeypatch, tmp_path, 1.0, gain, gain)
    assert len(points) == 3
    assert abs(measured / measure.TARGET_HZ - 1) < 1e-6
    assert float(params["vpre"]) == points[1][0]
    probe_call = [k for k, (folder, _) in enumerate(calls) if folder.endswith("preset_probe1")][0]
    assert edge == probe_call + 1.0


def test_preset_stops_when_the_runs_are_spent(monkeypatch, tmp_path):
    # A core whose curve falls where the model's rises cannot land, whatever the runs predict.
    (points, measured, edge), params, calls = run_correction(monkeypatch, tmp_path, -3.0, -4.0e9, 4.8e9)
    assert len(points) == 5
    assert float(params["vpre"]) == points[-1][0]


# MARGIN AT THE LOCK POINT
def fake_calibration(case, params_text):
    def calibration(base, header, netlist, corner, workers, run):
        path = base / "model.params"
        path.write_text(params_text)
        return dict(case), path, {"band": case["band"], "icp_code": case["icp"]}
    return calibration


LOCK_CASE = {"kind": "cold", "channel": 10, "band": 9, "icp": 16, "cal_fail": 0, "vlock_v": 0.36,
             "kvco_hz_per_v": 2 * 1.25e8 * 20, "icp_a": 50e-6, "settle_s": 1.6e-6, "locked_s": 2.0e-6}
LOOP_TEXT = ("filter_r_ohm 10.6e3\nfilter_c1_f 6.9e-12\nfilter_c2_f 0.34e-12\nref_hz 250e6\n"
             "pfd_up_delay_s 30e-12\npfd_dn_delay_s 50e-12\n")


def run_margin(monkeypatch, tmp_path, case, text=LOOP_TEXT):
    monkeypatch.setattr(measure, "calibration", fake_calibration(case, text))
    monkeypatch.setattr(measure.spicerun, "environment", lambda corner, overrides: ("", "", corner))
    monkeypatch.setattr(measure.spicerun, "prepare", lambda folder, *args, **kwargs: folder)
    return measure.margin("tt", 1, folder=tmp_path)


def test_margin_of_the_nominal_loop(monkeypatch, tmp_path):
    # Twice the nominal gain crosses near twice the frequency, where R C1 C2's pole costs margin.
    figures = run_margin(monkeypatch, tmp_path, LOCK_CASE)
    nominal = run_margin(monkeypatch, tmp_path, dict(LOCK_CASE, kvco_hz_per_v=1.25e8 * 20))
    assert nominal["bw_lock_mhz"] == pytest.approx(10.0, rel=0.02)
    assert nominal["pm_lock_deg"] == pytest.approx(58.2 - 0.144, abs=0.5)
    assert 17 < figures["bw_lock_mhz"] < 20
    assert figures["pm_lock_deg"] < nominal["pm_lock_deg"] - 3
    assert figures["band"] == 9 and figures["icp_code"] == 16


def test_margin_falls_with_a_larger_ripple_capacitor(monkeypatch, tmp_path):
    nominal = run_margin(monkeypatch, tmp_path, dict(LOCK_CASE, kvco_hz_per_v=1.25e8 * 20))
    doubled = run_margin(monkeypatch, tmp_path, dict(LOCK_CASE, kvco_hz_per_v=1.25e8 * 20),
                         LOOP_TEXT.replace("0.34e-12", "0.68e-12"))
    assert doubled["pm_lock_deg"] < nominal["pm_lock_deg"] - 5


def test_margin_without_a_filter_value_fails(monkeypatch, tmp_path):
    with pytest.raises(measure.model_run.ModelError):
        run_margin(monkeypatch, tmp_path, LOCK_CASE, LOOP_TEXT.replace("filter_c2_f 0.34e-12\n", ""))


# A CALIBRATION KEPT FROM THE SAME FILES
def counted_calibration(monkeypatch, tmp_path, store):
    """calibration() with its model inputs and model run replaced by stand-ins; gives the
    number of times the inputs ran."""
    calls = []

    def model_inputs(base, header, netlist, corner, workers, seeds, ring_job):
        calls.append(str(base))
        return {"pbias_v": 0.3, "ibias_ua": 130.5}, []

    def write_params(base, header, netlist, inputs, run):
        path = base / "model.params"
        path.write_text(f"# from {run}\n" + LOOP_TEXT)
        return path

    monkeypatch.setattr(measure, "CALIBRATIONS", store)
    monkeypatch.setattr(measure, "model_inputs", model_inputs)
    monkeypatch.setattr(measure, "write_params", write_params)
    monkeypatch.setattr(measure.model_run, "calibrate", lambda folder, path, channel: (dict(LOCK_CASE), []))
    monkeypatch.setattr(measure.spicerun, "prepare", lambda folder, *args, **kwargs: folder)
    return calls


def test_margin_takes_the_calibration_of_bench_loop(monkeypatch, tmp_path):
    calls = counted_calibration(monkeypatch, tmp_path, tmp_path / "store")
    loop, margin = tmp_path / "loop", tmp_path / "margin"
    loop.mkdir(), margin.mkdir()
    first = measure.calibration(loop, "* tt\n", "* The cells of bench loop\n.subckt a\n", "tt", 1, "bench loop at tt")
    second = measure.calibration(margin, "* tt\n", "* The cells of bench margin\n.subckt a\n", "tt", 1,
                                 "bench margin at tt")
    assert len(calls) == 1
    assert second[0] == first[0] and second[2] == first[2]
    assert second[1].read_text() == first[1].read_text() == "# from bench loop at tt\n" + LOOP_TEXT
    assert "bench loop at tt" in (margin / "calibration.txt").read_text()


def test_a_changed_cell_or_corner_makes_its_own_calibration(monkeypatch, tmp_path):
    calls = counted_calibration(monkeypatch, tmp_path, tmp_path / "store")
    for name, header, cells, corner in [("a", "* tt\n", ".subckt a\n", "tt"), ("b", "* tt\n", ".subckt a c2\n", "tt"),
                                        ("c", "* ss\n", ".subckt a\n", "ss")]:
        (tmp_path / name).mkdir()
        measure.calibration(tmp_path / name, header, cells, corner, 1, f"run {name}")
    assert len(calls) == 3


def test_calibration_key_follows_the_sources(monkeypatch, tmp_path):
    root = tmp_path / "root"
    (root / "circuits").mkdir(parents=True)
    (root / "scripts" / "__pycache__").mkdir(parents=True)
    (root / "circuits" / "loop_filter.sp").write_text("C2 a b 0.612p\n")
    monkeypatch.setattr(measure, "ROOT", root)
    key = measure.calibration_key("* tt\n", ".subckt a\n", "tt")
    (root / "scripts" / "__pycache__" / "measure.pyc").write_bytes(b"\0")
    assert measure.calibration_key("* tt\n", "* another name\n.subckt a\n", "tt") == key
    (root / "circuits" / "loop_filter.sp").write_text("C2 a b 0.7p\n")
    assert measure.calibration_key("* tt\n", ".subckt a\n", "tt") != key
