import pytest

import spicerun


def test_supply_voltage():
    assert spicerun.supply_voltage("* ss\n.param vdd=0.665\n.param rscale=1.2\n") == pytest.approx(0.665)
    with pytest.raises(spicerun.SpiceError):
        spicerun.supply_voltage("* nokit\n.param rscale=1.0\n")


def test_figures_with_trailing_measure_text():
    text = "tpd                 =  1.474128e-11 targ=  2.97e-11 trig=  1.5e-11\npoints = 7.56e+02\nnot a figure\n"
    figures = spicerun.parse_figures(text)
    assert figures == {"tpd": pytest.approx(1.474128e-11), "points": pytest.approx(756)}


def test_timestep_abort_voids_the_run():
    log = 'doAnalyses: TRAN:  Timestep too small; time = 2.282e-09: trouble with node "clk_out"\n'
    with pytest.raises(spicerun.SpiceError):
        spicerun.check_log(log)


def test_failed_operating_point_voids_the_run():
    log = "Warning: source stepping failed\nError: The operating point could not be simulated successfully.\n"
    with pytest.raises(spicerun.SpiceError):
        spicerun.check_log(log)


def test_stepping_warning_before_a_found_operating_point_passes():
    log = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
    spicerun.check_log(log)


def test_header_overrides_process_supply_temperature_and_passives():
    header = spicerun.header_text("ss", {"temp": -40, "rscale": 0.8, "cscale": 0.9})
    assert "7nm_SS.pm" in header
    assert ".temp -40\n" in header and ".temp 125" not in header
    assert ".param rscale=0.8\n" in header and ".param rscale=1.2" not in header
    assert ".param cscale=0.9\n" in header
    assert spicerun.supply_voltage(header) == pytest.approx(0.665)

    header = spicerun.header_text("tt", {"process": "ff", "vdd": 0.665, "temp": 125})
    assert "7nm_FF.pm" in header and "7nm_TT.pm" not in header
    assert ".temp 125\n" in header
    assert header.count(".param vdd=") == 1
    assert spicerun.supply_voltage(header) == pytest.approx(0.665)


def test_header_without_overrides_keeps_the_corner():
    header = spicerun.header_text("ff")
    assert "7nm_FF.pm" in header and ".temp -40\n" in header and ".param rscale=0.8\n" in header
    assert spicerun.supply_voltage(header) == pytest.approx(0.735)


def test_header_of_an_unknown_process_fails():
    with pytest.raises(spicerun.SpiceError):
        spicerun.header_text("tt", {"process": "nokit"})
    with pytest.raises(KeyError):
        spicerun.header_text("nokit")


HEADER = "* tt\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n"


def test_header_moved_to_a_supply():
    moved = spicerun.header_at(HEADER, 0.63)
    assert ".param vdd=0.63\n" in moved and ".param rscale=1.0" in moved
    assert spicerun.header_at(HEADER, 0.735).count("vdd=") == 1


@pytest.mark.parametrize("header", ["* tt\n.temp 25\n", HEADER + ".param vdd=0.8\n"])
def test_header_without_one_vdd_fails(header):
    with pytest.raises(spicerun.SpiceError):
        spicerun.header_at(header, 0.63)


@pytest.mark.parametrize("supply", [0.0, -0.7, float("nan")])
def test_supply_that_is_not_positive_fails(supply):
    with pytest.raises(spicerun.SpiceError):
        spicerun.header_at(HEADER, supply)
