import json
import math

import numpy as np
import pytest

import model_params
from model_params import ParamsError

VDD = 0.7
FIGURES = {
    "first_edge_min_cycles": 18.3, "first_edge_max_cycles": 20.0, "hold_settle_ns": 38.0,
    "icp_code0_ua": 18.0, "icp_code31_ua": 80.0, "pump_leak_na": -0.15, "pfd_up_delay_ps": 34.5,
    "pfd_dn_delay_ps": 33.7, "pfd_reset_ps": 47.8, "vset_low_v": 0.234, "vset_mid_v": 0.349,
    "vset_high_v": 0.463, "buffer_delay_ps": 44.0, "iref_ua": 10.0,
}
COUNTS = {"vdd_v": 1, "ref_hz": 1, "ring_vctrl_v": 19, "pump_vctrl_v": 15, "pump_up_a": 15, "pump_dn_a": 15,
          "pump_nominal_code": 1, "pump_code0_a": 1, "pump_code31_a": 1, "pump_leak_a": 1,
          "pump_compliance_v": 2, "pfd_up_delay_s": 1, "pfd_dn_delay_s": 1, "pfd_reset_s": 1,
          "filter_r_ohm": 1, "filter_c1_f": 1, "filter_c2_f": 1, "hold_tau_s": 1, "vset_v": 3,
          "divider_first_cycles": 2, "buffer_delay_s": 1}
COUNTS.update({f"ring_hz_{band}": 19 for band in range(32)})
HEADER = "* ss\n.temp 125\n.param vdd=0.7\n.param rscale=1.2\n.param cscale=1.1\n.param cwire=1.5e-16\n"
NETLIST = """.subckt ring_vco vdd vss
R1 a b {1k*rscale}
.ends ring_vco
.subckt loop_filter vdd vss vctrl vset hold
R1 vctrl zero {5.36k*rscale} $ crossover
C1 zero vss {6.8p*cscale} $ zero
C1s zero vdd {6.8p*cscale}
C2 vctrl vss {0.3p*cscale}
C2s vctrl vdd {0.38p*cscale}
Cw_vctrl vctrl vss {cwire}
.ends loop_filter
"""


def ring_record(vdd=VDD):
    grid = model_params.ring_grid(vdd)
    bands = list(range(31, -1, -1))
    table = [[8.0 * 0.95 ** band * (1 + v) for v in grid] for band in bands]
    return {"vdd_v": vdd, "bands": bands, "vctrl_v": grid, "freq_ghz": table}


def pump_record(vdd=VDD, iref=10.0):
    vctrl = np.round(np.arange(0.0, vdd + 0.005, 0.01), 4)
    up = 50e-6 * (1 + 0.1 * (vctrl - vdd / 2))
    dn = 50e-6 * (1 - 0.2 * (vctrl - vdd / 2))
    return {"vdd_v": vdd, "iref_ua": iref, "vctrl_v": vctrl.tolist(), "up_a": up.tolist(), "dn_a": dn.tolist(),
            "compliance_v": [0.1, 0.6]}


def text(figures=FIGURES, ring=None, pump=None):
    return model_params.params_text(figures, ring or ring_record(), pump or pump_record(),
                                    (5.36e3, 13.6e-12, 0.68e-12), ["made by a test"])


# KNOWN ANSWER
def test_every_key_once_with_its_count():
    params = model_params.read_params(text())
    assert {key: len(values) for key, values in params.items()} == COUNTS


def test_known_values():
    params = model_params.read_params(text())
    assert params["vdd_v"] == [pytest.approx(0.7)]
    assert params["ring_vctrl_v"] == pytest.approx([0, 0.2] + [0.7 * k / 36 for k in range(11, 26)] + [0.5, 0.7])
    # bands arrive slowest first; band 2 at vdd/2 is 8 GHz * 0.95^2 * 1.35
    assert params["ring_hz_2"][9] == pytest.approx(8e9 * 0.95 ** 2 * 1.35, rel=1e-8)
    assert params["pump_vctrl_v"] == pytest.approx(np.linspace(0, 0.7, 15))
    assert params["pump_up_a"][7] == pytest.approx(50e-6)
    assert params["pump_dn_a"][14] == pytest.approx(50e-6 * (1 - 0.2 * 0.35))
    assert params["pump_code0_a"] == [pytest.approx(18e-6)]
    assert params["pump_leak_a"] == [pytest.approx(-0.15e-9)]
    assert params["pump_compliance_v"] == pytest.approx([0.1, 0.6])
    assert params["pfd_reset_s"] == [pytest.approx(47.8e-12)]
    assert params["hold_tau_s"] == [pytest.approx(38e-9 / math.log(350))]
    assert params["vset_v"] == pytest.approx([0.234, 0.349, 0.463])
    assert params["divider_first_cycles"] == pytest.approx([18.3, 20.0])
    assert params["buffer_delay_s"] == [pytest.approx(44e-12)]
    assert text().splitlines()[0] == "# made by a test"


def test_pump_currents_follow_the_bias_generator():
    low = model_params.read_params(text(dict(FIGURES, iref_ua=8.0)))
    high = model_params.read_params(text(dict(FIGURES, iref_ua=12.5)))
    assert low["pump_up_a"][7] == pytest.approx(40e-6)
    assert high["pump_dn_a"][14] == pytest.approx(1.25 * 50e-6 * (1 - 0.2 * 0.35))
    assert low["pump_code0_a"] == [pytest.approx(14.4e-6)]
    assert high["pump_code31_a"] == [pytest.approx(100e-6)]
    assert low["pump_leak_a"] == high["pump_leak_a"] == [pytest.approx(-0.15e-9)]
    assert low["pump_compliance_v"] == pytest.approx([0.1, 0.6])


def test_pump_currents_scale_by_the_table_reference():
    # A table measured on 20 uA holds twice the current per code of one on 10 uA.
    doubled = model_params.read_params(text(pump=pump_record(iref=20.0)))
    assert doubled["pump_up_a"][7] == pytest.approx(25e-6)
    assert doubled["pump_code31_a"] == [pytest.approx(40e-6)]
    low = model_params.read_params(text(dict(FIGURES, iref_ua=8.0), pump=pump_record(iref=5.0)))
    assert low["pump_up_a"][7] == pytest.approx(80e-6)


@pytest.mark.parametrize("iref", [0.0, -10.0, float("nan")])
def test_unusable_bias_current_fails(iref):
    with pytest.raises(ParamsError, match="iref"):
        text(dict(FIGURES, iref_ua=iref))


@pytest.mark.parametrize("vdd, points", [(0.665, 17), (0.7, 19), (0.735, 19)])
def test_ring_grid_holds_the_window_ends_and_taps(vdd, points):
    grid = model_params.ring_grid(vdd)
    assert len(grid) == points
    for point in (0.0, 0.2, vdd / 3, vdd / 2, 2 * vdd / 3, vdd - 0.2, vdd):
        assert min(abs(v - point) for v in grid) < 1e-12
    assert 0.2 in grid and vdd - 0.2 in grid
    inner = np.diff(grid[2:-2])
    assert inner == pytest.approx(np.full(inner.size, vdd / 36))
    assert np.diff(grid[1:3])[0] > vdd / 72 and np.diff(grid[-3:-1])[0] > vdd / 72


def test_ring_grid_drops_a_step_on_a_window_end():
    # At 0.6 V the low tap falls on the window's low end and the high tap on its high end.
    grid = model_params.ring_grid(0.6)
    assert np.all(np.diff(grid) > 0.6 / 72)
    assert grid.count(0.2) == 1 and 0.6 - 0.2 in grid


def test_filter_values_at_the_corner():
    r, c1, c2 = model_params.filter_values(NETLIST, HEADER)
    assert r == pytest.approx(5.36e3 * 1.2)
    assert c1 == pytest.approx(13.6e-12 * 1.1)
    assert c2 == pytest.approx(0.68e-12 * 1.1)


def test_filter_supply_share_counts_every_capacitor():
    held, c1_node, c2_node = model_params.filter_supply_share(NETLIST, HEADER)
    assert held == pytest.approx((6.8 + 0.38) / (13.6 + 0.68))
    assert c1_node == pytest.approx(0.5)
    assert c2_node == pytest.approx(0.38 / 0.68)


def test_compliance_range_interpolated():
    vctrl = np.linspace(0, 0.7, 71)
    up = 50e-6 * np.where(vctrl < 0.15, 1 - (0.15 - vctrl) * 2, 1.0)
    dn = 50e-6 * np.where(vctrl > 0.55, 1 - (vctrl - 0.55) * 4, 1.0)
    low, high = model_params.compliance_range(vctrl, up, dn, 0.7)
    assert low == pytest.approx(0.10, abs=1e-6)
    assert high == pytest.approx(0.575, abs=1e-6)
    # the same with the two currents swapped
    assert model_params.compliance_range(vctrl, dn, up, 0.7) == pytest.approx((low, high))


def test_compliance_range_to_the_sweep_ends():
    vctrl = np.linspace(0, 0.7, 71)
    flat = np.full(71, 50e-6)
    assert model_params.compliance_range(vctrl, flat, flat, 0.7) == pytest.approx((0.0, 0.7))


def test_tables_round_trip(tmp_path):
    ring = ring_record()
    model_params.write_ring_table(tmp_path / "ring.json", VDD, ring["bands"], ring["vctrl_v"], ring["freq_ghz"])
    pump = pump_record()
    low, high = model_params.write_pump_table(tmp_path / "pump.json", VDD, pump["vctrl_v"], pump["up_a"], pump["dn_a"],
                                              12.5)
    assert (low, high) == pytest.approx((0.0, 0.7))
    assert model_params.read_json(tmp_path / "pump.json")["iref_ua"] == pytest.approx(12.5)
    again = model_params.params_text(FIGURES, model_params.read_json(tmp_path / "ring.json"),
                                     model_params.read_json(tmp_path / "pump.json"), (5.36e3, 13.6e-12, 0.68e-12))
    assert model_params.read_params(again)["ring_hz_31"] == model_params.read_params(text())["ring_hz_31"]
    assert model_params.read_params(again)["pump_up_a"][7] == pytest.approx(40e-6)


@pytest.mark.parametrize("iref", [0.0, -1.0, float("nan"), "ten"])
def test_pump_table_of_an_unusable_reference_is_not_written(tmp_path, iref):
    pump = pump_record()
    with pytest.raises(ParamsError):
        model_params.write_pump_table(tmp_path / "pump.json", VDD, pump["vctrl_v"], pump["up_a"], pump["dn_a"], iref)
    assert not (tmp_path / "pump.json").exists()


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("name", sorted(FIGURES))
def test_missing_figure_fails(name):
    with pytest.raises(ParamsError, match=name):
        text({k: v for k, v in FIGURES.items() if k != name})


def test_garbled_figure_fails():
    with pytest.raises(ParamsError):
        text(dict(FIGURES, pfd_reset_ps="48 ps"))
    with pytest.raises(ParamsError):
        text(dict(FIGURES, hold_settle_ns=float("nan")))


def garble_ring(record, how):
    if how == "missing band":
        record["bands"] = record["bands"][:-1]
        record["freq_ghz"] = record["freq_ghz"][:-1]
    elif how == "band twice":
        record["bands"][0] = 0
    elif how == "zero":
        record["freq_ghz"][4][2] = 0.0
    elif how == "text":
        record["freq_ghz"][4][2] = "fast"
    elif how == "grid":
        record["vctrl_v"][3] = 0.3
    elif how == "short row":
        record["freq_ghz"][7] = record["freq_ghz"][7][:-1]
    elif how == "no vdd":
        del record["vdd_v"]
    return record


@pytest.mark.parametrize("how", ["missing band", "band twice", "zero", "text", "grid", "short row", "no vdd"])
def test_garbled_ring_table_fails(how):
    with pytest.raises(ParamsError):
        text(ring=garble_ring(ring_record(), how))


def test_partial_ring_table_gives_its_rows_only():
    record = ring_record()
    record["bands"], record["freq_ghz"] = record["bands"][20:23], record["freq_ghz"][20:23]
    with pytest.raises(ParamsError):
        text(ring=dict(record))
    record["partial"] = True
    rows = [line.split()[0] for line in text(ring=record).splitlines() if line.startswith("ring_hz_")]
    assert rows == ["ring_hz_9", "ring_hz_10", "ring_hz_11"]


@pytest.mark.parametrize("how", ["short", "falling", "nan", "negative", "compliance", "rail", "no reference",
                                 "zero reference", "text reference"])
def test_garbled_pump_table_fails(how):
    pump = pump_record()
    if how == "no reference":
        del pump["iref_ua"]
    elif how == "zero reference":
        pump["iref_ua"] = 0.0
    elif how == "text reference":
        pump["iref_ua"] = "10 uA"
    elif how == "short":
        pump["up_a"] = pump["up_a"][:-1]
    elif how == "falling":
        pump["vctrl_v"][5], pump["vctrl_v"][6] = pump["vctrl_v"][6], pump["vctrl_v"][5]
    elif how == "nan":
        pump["dn_a"][3] = float("nan")
    elif how == "negative":
        pump["dn_a"] = [-i for i in pump["dn_a"]]
    elif how == "compliance":
        pump["compliance_v"] = [0.4, 0.6]
    elif how == "rail":
        pump = {k: (v[:-10] if isinstance(v, list) and k != "compliance_v" else v) for k, v in pump.items()}
    with pytest.raises(ParamsError):
        text(pump=pump)


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "ring_table.json"
    path.write_text(json.dumps(ring_record())[:-20])
    with pytest.raises(ParamsError):
        model_params.read_json(path)
    with pytest.raises(ParamsError):
        model_params.read_json(tmp_path / "none.json")


@pytest.mark.parametrize("header, netlist", [
    (HEADER.replace(".param rscale=1.2\n", ""), NETLIST),
    (HEADER + ".param rscale=1.0\n", NETLIST),
    (HEADER, NETLIST.replace("C2 vctrl vss {0.3p*cscale}\n", "")),
    (HEADER, NETLIST.replace("C2s vctrl vdd {0.38p*cscale}\n", "C2s vctrl vdd 0.38p\n")),
    (HEADER, NETLIST.replace("{6.8p*cscale} $ zero", "{6.8q*cscale} $ zero")),
    (HEADER, NETLIST.replace("C1s zero vdd {6.8p*cscale}\n", "")),
    (HEADER, NETLIST.replace("loop_filter", "lf")),
])
def test_garbled_filter_fails(header, netlist):
    with pytest.raises(ParamsError):
        model_params.filter_values(netlist, header)


def test_read_params_rejects_repeats_and_text():
    with pytest.raises(ParamsError):
        model_params.read_params("vdd_v 0.7\nvdd_v 0.7\n")
    with pytest.raises(ParamsError):
        model_params.read_params("vdd_v 0.7V\n")


def test_ring_scale_moves_every_band():
    slow = model_params.read_params(model_params.params_text(
        FIGURES, ring_record(), pump_record(), (5.36e3, 13.6e-12, 0.68e-12), ring_scale=0.5))
    nominal = model_params.read_params(text())
    for band in (0, 17, 31):
        assert slow[f"ring_hz_{band}"] == pytest.approx([0.5 * f for f in nominal[f"ring_hz_{band}"]])
    assert slow["pump_up_a"] == nominal["pump_up_a"]
