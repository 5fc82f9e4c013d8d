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
