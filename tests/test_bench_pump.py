import re

import numpy as np
import pytest

import bench_pump
import spicerun


def pulse_trace(edges, vdd=0.7, stop=10e-9, step=1e-12, edge=10e-12):
    """Trapezoid pulses from (rise, fall) pairs at the half-supply crossings."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for rise, fall in edges:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - fall) / edge + 0.5, 0, 1)
        value += vdd * (up - down)
    return time, value


# STATIC PHASE ERROR
def test_spe_known_numbers():
    # 50 ps x 5 uA / 50 uA + 10 nA x 4 ns / 50 uA = 5 ps + 0.8 ps
    error = bench_pump.static_phase_error(50e-12, np.array([52.5e-6]), np.array([47.5e-6]), np.array([10e-9]))
    assert error[0] == pytest.approx(5.8e-12, rel=1e-9)


def test_spe_sign_of_mismatch_and_leak_does_not_cancel():
    plus = bench_pump.static_phase_error(50e-12, np.array([47.5e-6]), np.array([52.5e-6]), np.array([-10e-9]))
    assert plus[0] == pytest.approx(5.8e-12, rel=1e-9)


def test_spe_scales_with_reset_width_not_halved():
    short = bench_pump.static_phase_error(40e-12, np.array([55e-6]), np.array([45e-6]), np.array([0.0]))
    long = bench_pump.static_phase_error(80e-12, np.array([55e-6]), np.array([45e-6]), np.array([0.0]))
    assert short[0] == pytest.approx(8e-12, rel=1e-9)
    assert long[0] == pytest.approx(2 * short[0], rel=1e-9)


@pytest.mark.parametrize("i_up, i_dn", [([0.0], [50e-6]), ([50e-6], [-1e-6]), ([np.nan], [50e-6])])
def test_spe_garbled_currents_fail(i_up, i_dn):
    with pytest.raises(bench_pump.MeasureError):
        bench_pump.static_phase_error(50e-12, np.array(i_up), np.array(i_dn), np.array([0.0]))


def test_spe_shapes_must_agree():
    with pytest.raises(bench_pump.MeasureError):
        bench_pump.static_phase_error(50e-12, np.ones(3) * 5e-5, np.ones(2) * 5e-5, np.zeros(3))


# WORST PICK
def test_worst_in_both_orders():
    assert bench_pump.worst([3.0, 7.0, 5.0]) == (1, 7.0)
    assert bench_pump.worst([5.0, 7.0, 3.0]) == (1, 7.0)
    assert bench_pump.worst([7.0, 3.0]) == (0, 7.0)
    assert bench_pump.worst([3.0, 7.0]) == (1, 7.0)


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [[1.0, 2.0]]])
def test_worst_garbled_fails(values):
    with pytest.raises(bench_pump.MeasureError):
        bench_pump.worst(values)


# CONTROL WINDOW
def test_window_picks_worst_side_and_point():
    vctrl = np.linspace(0, 0.7, 71)
    i_up = np.full_like(vctrl, 50e-6)
    i_dn = np.full_like(vctrl, 50e-6)
    i_up[20] = 46e-6  # 0.20 V, inside
    i_dn[45] = 53e-6  # 0.45 V, inside
    i_dn[60] = 30e-6  # 0.60 V, outside
    figures = bench_pump.window_figures(vctrl, i_up, i_dn, 50e-6, 0.2, 0.5)
    assert figures["compliance_pct"] == pytest.approx(8.0)
    assert figures["icp_mismatch_pct"] == pytest.approx(8.0)
    swapped = bench_pump.window_figures(vctrl, i_dn, i_up, 50e-6, 0.2, 0.5)
    assert swapped == pytest.approx(figures)


def test_window_not_covered_fails():
    vctrl = np.linspace(0.3, 0.7, 41)
    current = np.full_like(vctrl, 50e-6)
    with pytest.raises(bench_pump.MeasureError):
        bench_pump.window_figures(vctrl, current, current, 50e-6, 0.2, 0.5)


# PFD PULSES
def test_overlap_and_net_width():
    up, dn = (1.000e-9, 1.050e-9), (1.010e-9, 1.052e-9)
    assert bench_pump.overlap(up, dn) == pytest.approx(40e-12)
    assert bench_pump.overlap(dn, up) == pytest.approx(40e-12)
    assert bench_pump.net_width(up, dn) == pytest.approx(8e-12)
    assert bench_pump.net_width(dn, up) == pytest.approx(-8e-12)


def test_disjoint_pulses_fail():
    with pytest.raises(bench_pump.MeasureError):
        bench_pump.overlap((1e-9, 1.02e-9), (1.03e-9, 1.05e-9))


def test_pulse_found_in_window():
    time, value = pulse_trace([(1e-9, 1.05e-9), (5e-9, 5.06e-9)])
    rise, fall = bench_pump.pulse(time, value, 0.35, 4e-9, 6e-9)
    assert rise == pytest.approx(5e-9, abs=1e-13)
    assert fall - rise == pytest.approx(60e-12, abs=1e-13)
    assert bench_pump.pulse(time, value, 0.35, 2e-9, 4e-9) is None


def test_pulse_that_never_falls_fails():
    time, value = pulse_trace([(5e-9, 20e-9)])
    with pytest.raises(bench_pump.MeasureError):
        bench_pump.pulse(time, value, 0.35, 4e-9, 6e-9)


def test_dead_zone_linear_detector():
    offsets = np.array([0, 2, -2, 5, -5, 10, -10]) * 1e-12
    widths = offsets + 0.3e-12
    assert bench_pump.dead_zone(offsets, widths, 0.0, 0.3e-12) == pytest.approx(0.0, abs=1e-18)


def test_dead_zone_flat_shows_its_size():
    offsets = np.array([0, 2, -2, 5, -5, 10, -10]) * 1e-12
    flat = 4e-12
    widths = np.sign(offsets) * np.maximum(np.abs(offsets) - flat, 0)
    assert bench_pump.dead_zone(offsets, widths, 0.0, 0.0) == pytest.approx(4e-12)


def test_dead_zone_one_sided_sweep_fails():
    offsets = np.array([0, 2, 5, 10]) * 1e-12
    with pytest.raises(bench_pump.MeasureError):
        bench_pump.dead_zone(offsets, offsets, 0.0, 0.0)


# MISMATCH NETLIST
NETLIST = """.subckt other a b
Nn1 a b 0 0 nmos_rvt l=20n nfin=4 $ untouched
.ends other
.subckt charge_pump a b
Nnx a b 0 0 nmos_rvt l=20n nfin=4 $ reason
Npy a b 1 1 pmos_rvt l=20n nfin=1
Rz a b {1k*rscale}
.ends charge_pump
"""


def offsets(text):
    return [float(line.split("delvtrand=")[1].split()[0]) for line in text.splitlines() if "delvtrand" in line]


def test_mismatch_only_inside_subcircuit_and_seeded():
    first = bench_pump.mismatch_netlist(NETLIST, "charge_pump", 3)
    assert "untouched" in first and first.count("delvtrand") == 2
    assert "$ reason" in first
    assert offsets(first) == offsets(bench_pump.mismatch_netlist(NETLIST, "charge_pump", 3))
    assert offsets(first) != offsets(bench_pump.mismatch_netlist(NETLIST, "charge_pump", 4))


def test_mismatch_sigma_follows_fins():
    draws = np.array([offsets(bench_pump.mismatch_netlist(NETLIST, "charge_pump", seed)) for seed in range(400)])
    assert np.std(draws[:, 0]) == pytest.approx(0.015 / 2, rel=0.15)
    assert np.std(draws[:, 1]) == pytest.approx(0.015, rel=0.15)


def test_mismatch_missing_subcircuit_fails():
    with pytest.raises(bench_pump.MeasureError):
        bench_pump.mismatch_netlist(NETLIST, "pfd", 1)


def test_mismatch_device_without_fins_fails():
    with pytest.raises(bench_pump.MeasureError):
        bench_pump.mismatch_netlist(".subckt charge_pump a\nNn1 a a 0 0 nmos_rvt l=20n\n.ends\n", "charge_pump", 1)


# PUMP CHARGE
def test_charge_line_gain_and_offset():
    offsets = np.array([0, 2, -2, 5, -5, 10, -10]) * 1e-12
    charges = 0.9 * 50e-6 * (offsets - 3e-12)
    gain, offset = bench_pump.charge_line(offsets, charges, 50e-6)
    assert gain == pytest.approx(0.9)
    assert offset == pytest.approx(3e-12)
    gain, offset = bench_pump.charge_line(offsets[::-1], charges[::-1], 50e-6)
    assert gain == pytest.approx(0.9)


def test_charge_line_falling_or_flat_fails():
    offsets = np.array([0, 5, -5]) * 1e-12
    with pytest.raises(bench_pump.MeasureError):
        bench_pump.charge_line(offsets, -offsets * 50e-6, 50e-6)
    with pytest.raises(bench_pump.MeasureError):
        bench_pump.charge_line(np.zeros(3), np.zeros(3), 50e-6)


def test_leak_outside_its_sweep_is_not_a_number():
    leak = bench_pump.leak_on(np.array([0.1, 0.2, 0.3, 0.6]), np.array([0.2, 0.4]), np.array([1e-9, 3e-9]))
    assert np.isnan(leak[0]) and np.isnan(leak[3])
    assert leak[1] == pytest.approx(1e-9) and leak[2] == pytest.approx(2e-9)
    with pytest.raises(bench_pump.MeasureError):
        bench_pump.static_phase_error(50e-12, np.full(4, 5e-5), np.full(4, 5e-5), leak)


# OTHER END OF THE TEMPERATURE RANGE
HEADER = "* tt\n.option seed=1 method=trap\n.temp 25\n.param vdd=0.7\n"


def test_other_temperature_goes_cold_then_hot():
    temp, moved = bench_pump.other_temperature(HEADER)
    assert temp == -40
    assert ".temp -40\n" in moved and ".temp 25" not in moved
    assert moved.replace(".temp -40", ".temp 25") == HEADER
    temp, moved = bench_pump.other_temperature(HEADER.replace(".temp 25", ".temp -40"))
    assert temp == 125 and ".temp 125\n" in moved
    assert bench_pump.other_temperature(HEADER.replace(".temp 25", ".temp 125"))[0] == -40


def test_other_temperature_in_option_line():
    temp, moved = bench_pump.other_temperature(".option seed=1 temp=125 method=trap\n.param vdd=0.665\n")
    assert temp == -40
    assert moved == ".option seed=1 temp=-40 method=trap\n.param vdd=0.665\n"


@pytest.mark.parametrize("header", [
    "* tt\n.param vdd=0.7\n",
    HEADER + ".temp 25\n",
    HEADER.replace(".temp 25", ".temp hot"),
    HEADER.replace(".option seed=1", ".option seed=1 temp=25"),
])
def test_other_temperature_missing_twice_or_garbled_fails(header):
    with pytest.raises(bench_pump.MeasureError):
        bench_pump.other_temperature(header)


# PULSE FIGURES
PULSES = {"zero_charge_low_fc": -0.1, "zero_charge_mid_fc": 0.25, "zero_charge_high_fc": -0.05,
          "leak_low_na": 1.0, "leak_mid_na": -2.0, "leak_high_na": 3.0}


def test_pulse_figures_known_answer():
    vctrl = np.linspace(0, 0.7, 71)
    current = np.full_like(vctrl, 50e-6)
    zero, leak, on_grid = bench_pump.pulse_figures(PULSES, vctrl, current, current, 0.2, 0.35, 0.5)
    assert zero == pytest.approx(5e-12)
    assert leak == pytest.approx([1e-9, -2e-9, 3e-9])
    assert on_grid[20] == pytest.approx(1e-9) and on_grid[35] == pytest.approx(-2e-9)
    assert on_grid[40] == pytest.approx(-1e-9 / 3)
    assert np.isnan(on_grid[10]) and np.isnan(on_grid[60])


def test_pulse_figures_worst_in_both_orders():
    vctrl = np.linspace(0, 0.7, 71)
    current = np.full_like(vctrl, 50e-6)
    swapped = dict(PULSES, zero_charge_low_fc=0.25, zero_charge_mid_fc=-0.1)
    assert bench_pump.pulse_figures(swapped, vctrl, current, current, 0.2, 0.35, 0.5)[0] == pytest.approx(5e-12)
    halved = current / 2
    assert bench_pump.pulse_figures(PULSES, vctrl, halved, halved, 0.2, 0.35, 0.5)[0] == pytest.approx(10e-12)


@pytest.mark.parametrize("change", [{"leak_mid_na": None}, {"zero_charge_high_fc": float("nan")}])
def test_pulse_figures_missing_or_garbled_fails(change):
    printed = dict(PULSES)
    for name, value in change.items():
        if value is None:
            del printed[name]
        else:
            printed[name] = value
    vctrl = np.linspace(0, 0.7, 71)
    current = np.full_like(vctrl, 50e-6)
    with pytest.raises(bench_pump.MeasureError):
        bench_pump.pulse_figures(printed, vctrl, current, current, 0.2, 0.35, 0.5)


# DECK START
def test_pfd_deck_goes_straight_to_gmin_stepping():
    deck = (spicerun.ROOT / "benches/pfd_tb.sp").read_text()
    assert re.search(r"^\.options?\b[^\n]*\bnoopiter\b", deck, re.IGNORECASE | re.MULTILINE)


def test_pump_deck_takes_its_start_from_the_start_file():
    deck = (spicerun.ROOT / "benches/charge_pump_tb.sp").read_text()
    assert re.search(rf"^\.include\s+{bench_pump.START_FILE}\s*$", deck, re.IGNORECASE | re.MULTILINE)
    assert not re.search(r"^\.options?\b[^\n]*\bnoopiter\b", deck, re.IGNORECASE | re.MULTILINE)
    assert "noopiter" in bench_pump.OP_STARTS[0] and "noopiter" not in bench_pump.OP_STARTS[1]


# OPERATING POINT STARTS
def starts_that_stop(folder, stops):
    """A run stand-in that stops on the starts given and records the start file it saw."""
    seen = []

    def run():
        seen.append((folder / bench_pump.START_FILE).read_text())
        if len(seen) - 1 in stops:
            raise spicerun.SpiceError("ngspice: Error: Transient op failed, timestep too small")
        return {"pump_iref_ua": 10.0 + len(seen)}
    return run, seen


@pytest.mark.parametrize("stops, start", [((), 0), ((0,), 1)])
def test_first_start_that_runs_is_taken(tmp_path, stops, start):
    run, seen = starts_that_stop(tmp_path, stops)
    figures, index = bench_pump.started(tmp_path, run)
    assert index == start
    assert seen == list(bench_pump.OP_STARTS[:start + 1])
    assert figures["pump_iref_ua"] == 11.0 + start


def test_every_start_stopping_fails(tmp_path):
    run, seen = starts_that_stop(tmp_path, (0, 1))
    with pytest.raises(spicerun.SpiceError):
        bench_pump.started(tmp_path, run)
    assert seen == list(bench_pump.OP_STARTS)
