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
