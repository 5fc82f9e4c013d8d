import math

import pytest

import pfd_trip
import spicerun

STAGE = """.subckt pfd_lag vdd vss both_b lag lagb
Npdly lag both_b tap vdd pmos_slvt l=20n nfin=9 $ switch
Rdly vdd tap {2k*rscale}
Nndly lag both_b vss vss nmos_slvt l=20n nfin=3
Nnkeep lag lagb kd vss nmos_sram l=300n nfin=3 $ keeper
Nplag lagb lag vdd vdd pmos_slvt l=20n nfin=6
Nnlag lagb lag vss vss nmos_slvt l=20n nfin=6
.ends pfd_lag
.subckt other a b
Nnkeep a b b b nmos_rvt l=20n nfin=1
.ends other
"""

# Rdly of 10k against a 40k pull-down, and a lagb that crosses half the supply where lag does.
# The ratio is 4 (vdd - v) / v, so 4 at the threshold and larger below it.
KNOWN_STAGE = """.subckt pfd_lag vdd vss both_b lag lagb
Rdly vdd lag 10k
Rpull lag vss 40k
Blagb lagb vss v = {vdd} - v(lag)
.ends pfd_lag
"""


def offsets(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        for word in words:
            if word.startswith("delvtrand="):
                found[words[0]] = float(word.split("=")[1])
    return found


# OFFSETS
def test_offsets_by_fins_and_holding_direction():
    found = offsets(pfd_trip.offset_netlist(STAGE))
    assert found["Nnkeep"] == pytest.approx(0.045 / math.sqrt(3), rel=1e-5)
    assert found["Nplag"] == pytest.approx(0.045 / math.sqrt(6), rel=1e-5)
    assert found["Nnlag"] == pytest.approx(-0.045 / math.sqrt(6), rel=1e-5)
    assert found["Npdly"] == pytest.approx(-0.015, rel=1e-5)
    assert found["Nndly"] == pytest.approx(0.045 / math.sqrt(3), rel=1e-5)


def test_only_the_stage_is_offset_and_comments_stay():
    text = pfd_trip.offset_netlist(STAGE)
    assert "Nnkeep a b b b nmos_rvt l=20n nfin=1\n" in text
    assert "nfin=3 delvtrand=2.598076e-02 $ keeper" in text


def test_stage_device_without_direction_fails():
    with pytest.raises(pfd_trip.TripError, match="Nextra"):
        pfd_trip.offset_netlist(STAGE.replace(".ends pfd_lag", "Nextra lag lagb vss vss nmos_rvt l=20n nfin=1\n.ends pfd_lag"))


def test_missing_device_or_stage_fails():
    with pytest.raises(pfd_trip.TripError, match="Nnkeep"):
        pfd_trip.offset_netlist(STAGE.replace("Nnkeep lag", "* Nnkeep lag"))
    with pytest.raises(pfd_trip.TripError):
        pfd_trip.offset_netlist(STAGE.replace("pfd_lag", "pfd_delay"))


def test_offset_already_present_or_no_fins_fails():
    with pytest.raises(pfd_trip.TripError):
        pfd_trip.offset_netlist(STAGE.replace("nfin=9", "nfin=9 delvtrand=0.01"))
    with pytest.raises(pfd_trip.TripError):
        pfd_trip.offset_netlist(STAGE.replace("nfin=9", "m=9"))


def test_every_device_of_the_cell_has_a_direction():
    netlist = (spicerun.ROOT / "circuits/pfd.sp").read_text()
    assert len(offsets(pfd_trip.offset_netlist(netlist))) == len(pfd_trip.HOLDING)


# POINTS AND FIGURES
def test_points_cover_the_ranges():
    points = pfd_trip.range_points()
    assert len(points) == 24
    corner, overrides = points["ff_0.735v_-40c_r1.2"]
    assert corner == "ff" and overrides == {"vdd": 0.735, "temp": -40, "rscale": 1.2}
    assert {o["rscale"] for _, o in points.values()} == {0.8, 1.2}


def figures(margin, hold=5.0):
    return {"supply_v": 0.7, "trip_mv": 330.0, "charge_ua": 50.0, "hold_ua": hold,
            "trip_ratio": 10.0, "hold_margin": margin}


def test_weakest_point_in_either_order():
    assert pfd_trip.weakest({"a": figures(3.0), "b": figures(1.5)})[0] == "b"
    assert pfd_trip.weakest({"b": figures(1.5), "a": figures(3.0)})[0] == "b"


def test_missing_garbled_or_empty_figures_fail():
    printed = figures(2.5)
    del printed["hold_margin"]
    with pytest.raises(pfd_trip.TripError):
        pfd_trip.checked(printed)
    with pytest.raises(pfd_trip.TripError):
        pfd_trip.checked(figures(float("nan")))
    with pytest.raises(pfd_trip.TripError):
        pfd_trip.checked(figures(2.5, hold=0.0))
    with pytest.raises(pfd_trip.TripError):
        pfd_trip.weakest({})


# DECK
def test_deck_on_a_stage_of_known_currents(tmp_path):
    header = ".param vdd=0.7\n.param rscale=1\n.param cwire=0.15e-15\n"
    spicerun.prepare(tmp_path, header, KNOWN_STAGE)
    printed, _ = spicerun.run(pfd_trip.DECK, tmp_path)
    found = pfd_trip.checked(printed)
    assert found["trip_mv"] == pytest.approx(350.0, abs=1.0)
    assert found["charge_ua"] == pytest.approx(35.0, rel=0.01)
    assert found["hold_ua"] == pytest.approx(8.75, rel=0.01)
    assert found["trip_ratio"] == pytest.approx(4.0, rel=0.01)
    assert found["hold_margin"] == pytest.approx(4.0, rel=0.01)
