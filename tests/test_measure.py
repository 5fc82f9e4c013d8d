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
