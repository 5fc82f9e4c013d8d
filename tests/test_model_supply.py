import copy

import numpy as np
import pytest

import model_params
import model_run
from model_params import ParamsError
from model_run import ModelError
from test_model_params import FIGURES, pump_record, ring_record
from test_model_run import CASES

VDD = 0.7
LOW = 0.63
BANDS = [8, 9, 10]
GAINS = {8: 1.2, 9: 1.3, 10: 1.4}  # relative frequency fall over relative supply fall
T_LATE_PS = [300.0, 280.0, 260.0, 240.0]
PFD_PS = {"pfd_up_delay_ps": 45.0, "pfd_dn_delay_ps": 44.0, "pfd_reset_ps": 50.0}
SHARES = (0.5, 0.4)


def drooped_pump():
    record = pump_record(LOW)
    record["up_a"] = [0.8 * i for i in record["up_a"]]
    record["dn_a"] = [0.8 * i for i in record["dn_a"]]
    return record


def supply_ghz(band, supply, vctrl):
    return 5.0 * (1 + 0.1 * vctrl) * (1 + GAINS[band] * (supply / VDD - 1))


def supply_record():
    supplies = model_params.supply_grid(VDD)
    vctrls = model_params.supply_vctrls(VDD)
    table = [[[supply_ghz(band, s, v) for v in vctrls] for s in supplies] for band in BANDS]
    return {"vdd_v": VDD, "supplies_v": supplies, "vctrl_v": vctrls, "bands": BANDS, "freq_ghz": table,
            "t_late_ps": T_LATE_PS, "drooped": {"vdd_v": LOW, "pump": drooped_pump(), **PFD_PS}}


def supply_text(record=None):
    return model_params.params_text(FIGURES, ring_record(), pump_record(), (5.36e3, 13.6e-12, 0.68e-12),
                                    ["made by a test"], supply=record or supply_record(), shares=SHARES)


# GRID
def test_supply_grid_of_each_corner():
    assert model_params.supply_grid(0.7) == pytest.approx([0.63, 0.665, 0.7, 0.735])
    assert model_params.supply_grid(0.665) == pytest.approx([0.5985, 0.63175, 0.665, 0.7, 0.735])
    assert model_params.supply_grid(0.735) == pytest.approx([0.6615, 0.69825, 0.735, 0.77175])


def test_supply_bands_stay_inside_the_codes():
    assert model_params.supply_bands(9) == [8, 9, 10]
    assert model_params.supply_bands(0) == [0, 1, 2]
    assert model_params.supply_bands(31) == [29, 30, 31]
    with pytest.raises(ParamsError):
        model_params.supply_bands(32)


# PARAMETER LINES
def test_supply_keys_with_their_values():
    params = model_params.read_params(supply_text())
    assert params["supply_v"] == pytest.approx([0.63, 0.665, 0.7, 0.735])
    assert params["supply_bands"] == [8, 9, 10]
    ratio = np.reshape(params["supply_ratio_1"], (4, 5))
    assert ratio[2] == pytest.approx([1.0] * 5)
    assert ratio[0, 3] == pytest.approx(1 - 1.3 * 0.1, rel=1e-8)
    assert params["t_late_s"] == pytest.approx([t * 1e-12 for t in T_LATE_PS])
    assert params["drooped_vdd_v"] == [pytest.approx(LOW)]
    assert params["drooped_pfd_s"] == pytest.approx([45e-12, 44e-12, 50e-12])
    # Both pump tables mirror the bench's 10 uA against the bias generator's 10 uA.
    assert params["drooped_pump_up_a"][7] == pytest.approx(0.8 * 50e-6, rel=1e-6)
    assert params["filter_supply_share"] == pytest.approx(list(SHARES))


def test_no_supply_keys_without_a_table():
    params = model_params.read_params(model_params.params_text(
        FIGURES, ring_record(), pump_record(), (5.36e3, 13.6e-12, 0.68e-12)))
    assert "supply_v" not in params and "t_late_s" not in params


def test_supply_table_without_shares_fails():
    with pytest.raises(ParamsError):
        model_params.params_text(FIGURES, ring_record(), pump_record(), (5.36e3, 13.6e-12, 0.68e-12),
                                 supply=supply_record())


@pytest.mark.parametrize("garble", ["grid", "t_late", "shape", "negative", "drooped", "missing"])
def test_garbled_supply_table_fails(garble):
    record = copy.deepcopy(supply_record())
    if garble == "grid":
        record["supplies_v"][0] = 0.62
    elif garble == "t_late":
        record["t_late_ps"] = T_LATE_PS[:3]
    elif garble == "shape":
        record["freq_ghz"] = record["freq_ghz"][:2]
    elif garble == "negative":
        record["freq_ghz"][1][0][2] = -1.0
    elif garble == "drooped":
        record["drooped"]["vdd_v"] = 0.6
    else:
        del record["drooped"]["pfd_reset_ps"]
    with pytest.raises(ParamsError):
        model_params.check_supply(record, VDD)


def test_supply_table_round_trip(tmp_path):
    record = supply_record()
    path = tmp_path / model_params.SUPPLY_TABLE
    model_params.write_supply_table(path, VDD, BANDS, record["vctrl_v"], record["freq_ghz"], T_LATE_PS, LOW,
                                    PFD_PS, drooped_pump())
    assert model_params.read_json(path)["supplies_v"] == pytest.approx(model_params.supply_grid(VDD))


# MODEL
@pytest.fixture
def supply_params(tmp_path):
    path = tmp_path / "supply.params"
    path.write_text(supply_text())
    return path


def test_model_supply_terms(tmp_path, supply_params):
    terms = model_run.supply_terms(tmp_path, supply_params, 9, 0.35, 0.63, 0.735, 4)
    at_vdd = model_run.supply_terms(tmp_path, supply_params, 9, 0.35, 0.7, 0.7, 2)
    # At every tabled supply the ring runs at the table's ratio, which is exact at vdd.
    ratios = np.array(terms["hz"]) / at_vdd["hz"][0]
    assert ratios == pytest.approx([1 + 1.3 * (s / VDD - 1) for s in (0.63, 0.665, 0.7, 0.735)], rel=1e-7)
    # The pump scales with the supply, on the drooped table at 0.9 vdd (its own slope centred on
    # 0.315 V) and the nominal one at vdd.
    assert terms["up_a"][0] / at_vdd["up_a"][0] == pytest.approx(0.9 * 0.8 * (1 + 0.1 * 0.035), rel=1e-6)
    assert terms["up_a"][3] / at_vdd["up_a"][0] == pytest.approx(1.05, rel=1e-6)
    assert terms["tap_v"] == pytest.approx([0.349 * s / VDD for s in (0.63, 0.665, 0.7, 0.735)], rel=1e-7)
    # PFD delays run along the line through both benches, also above vdd.
    assert terms["up_delay_s"] == pytest.approx([45e-12, 40.0e-12, 34.5e-12, 29.0e-12], rel=1e-6)
    assert terms["t_late_s"] == pytest.approx([t * 1e-12 for t in T_LATE_PS], rel=1e-7)


def test_model_supply_between_points(tmp_path, supply_params):
    terms = model_run.supply_terms(tmp_path, supply_params, 10, 0.3125, 0.6475, 0.6475, 2)
    at_vdd = model_run.supply_terms(tmp_path, supply_params, 10, 0.3125, 0.7, 0.7, 2)
    assert terms["hz"][0] / at_vdd["hz"][0] == pytest.approx(1 + 1.4 * (0.6475 / VDD - 1), rel=1e-7)
    assert terms["t_late_s"][0] == pytest.approx(290e-12, rel=1e-7)


def test_untabled_band_takes_the_nearest_ratio(tmp_path, supply_params):
    far = model_run.supply_terms(tmp_path, supply_params, 20, 0.35, 0.63, 0.7, 2)
    assert far["hz"][0] / far["hz"][1] == pytest.approx(1 - 1.4 * 0.1, rel=1e-7)
    near = model_run.supply_terms(tmp_path, supply_params, 2, 0.35, 0.63, 0.7, 2)
    assert near["hz"][0] / near["hz"][1] == pytest.approx(1 - 1.2 * 0.1, rel=1e-7)


def test_supply_keys_given_in_part_fail(tmp_path):
    path = tmp_path / "part.params"
    path.write_text("".join(line + "\n" for line in supply_text().splitlines() if not line.startswith("t_late_s")))
    with pytest.raises(ModelError):
        model_run.supply_terms(tmp_path, path, 9, 0.35, 0.63, 0.7, 2)


def test_droop_cases_stop_without_supply_keys(tmp_path):
    path = tmp_path / "plain.params"
    path.write_text(model_params.params_text(FIGURES, ring_record(), pump_record(), (5.36e3, 13.6e-12, 0.68e-12)))
    with pytest.raises(ModelError):
        model_run.droop(tmp_path, path)


# DROOP FIGURES
DROOP_LOG = """droop droop_freeze_cycles_0 = 2
droop droop_freeze_cycles = 3
droop droop_overclock_pct = 0.289
droop droop_recovery_us = 0.283
droop droop_off_overclock_pct = 17.4
droop droop_off_recovery_us = 0.363
droop droop_off_lock_lost = 0
droop ramp_freezes = 0
droop ramp_lag_ps = 58.5
droop ramp_lag_predicted_ps = 55.5
droop ramp_fastest_mv_per_us = 12.6
droop ramp_ka_0_per_s2 = 7.5e+14
droop_case_failures = 2
"""


def test_droop_figures_known():
    figures = model_run.droop_figures(DROOP_LOG)
    assert figures["droop_freeze_cycles"] == 3
    assert figures["droop_freeze_cycles_0"] == 2
    assert figures["ramp_lag_ps"] == pytest.approx(58.5)
    assert figures["droop_case_failures"] == 2


@pytest.mark.parametrize("old, new", [
    ("droop ramp_freezes = 0\n", ""),
    ("droop_case_failures = 2\n", ""),
    ("droop ramp_lag_ps = 58.5", "droop ramp_lag_ps = lots"),
    ("droop_case_failures = 2", "droop_case_failures = -2"),
    ("droop ramp_freezes = 0\n", "droop ramp_freezes = 0\ndroop ramp_freezes = 1\n"),
])
def test_droop_figures_garbled_or_missing_fail(old, new):
    assert old in DROOP_LOG
    with pytest.raises(ModelError):
        model_run.droop_figures(DROOP_LOG.replace(old, new))


# DROOP CASES ON THE TT FILE
def test_droop_cases_on_the_tt_file(tmp_path):
    figures = model_run.droop(tmp_path, CASES / "model_tt.params")
    # cp_en falls on the falling edge half a period ahead of a freeze edge, so an onset k/4 of
    # a period after an edge freezes a whole number of periods less k/4 and one half later.
    for k in range(4):
        latency = figures[f"droop_freeze_cycles_{k}"] + k / 4 + 0.5
        assert latency == pytest.approx(round(latency), abs=1e-3) and 1 <= round(latency) <= 4
    assert figures["droop_freeze_cycles"] == max(figures[f"droop_freeze_cycles_{k}"] for k in range(4))
    assert figures["droop_step_lost_edges"] == 250
    assert 0 < figures["droop_overclock_pct"] < figures["droop_off_overclock_pct"]
    assert 0 < figures["droop_recovery_us"] < 2.0
    # The ramp's own lag and its r/Ka prediction agree where the lock point stays in place.
    assert figures["ramp_lag_ps"] == pytest.approx(figures["ramp_lag_predicted_ps"], rel=0.2)
