import pathlib

import numpy as np
import pytest

import pump_noise

CASES = pathlib.Path(__file__).parent / "cases"
CASE = CASES / "pump_noise_groups.dat"
PA2 = 1e24  # A^2/Hz to pA^2/Hz, so that approx compares far above its absolute floor of 1e-12


def write(path, names, data):
    lines = [" ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def retotal(names, data):
    """The case with its total made again from the device totals."""
    columns = pump_noise.device_columns(names)
    data = data.copy()
    data[:, names.index("onoise_spectrum")] = np.sqrt(sum(data[:, c] ** 2 for c in columns.values()))
    return data


def scaled(names, data, device, factor):
    """The case with one device, and each of its sources, scaled."""
    data = data.copy()
    for index, name in enumerate(names):
        if name == f"onoise_{device}" or name.startswith(f"onoise_{device}_"):
            data[:, index] *= factor
    return retotal(names, data)


# GROUPING
def test_case_groups_known_sum():
    # pump 2, 4 and 4 pA, bias 2 pA, other 1 pA
    frequency, psd = pump_noise.group_psd(*pump_noise.read_noise(CASE))
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e9)
    assert psd["pump"] * PA2 == pytest.approx(np.full(31, 36.0), rel=1e-6)
    assert psd["bias"] * PA2 == pytest.approx(np.full(31, 4.0), rel=1e-6)
    assert psd["other"] * PA2 == pytest.approx(np.full(31, 1.0), rel=1e-6)


def test_device_totals_not_sources():
    names, _ = pump_noise.read_noise(CASE)
    devices = pump_noise.device_columns(names)
    assert sorted(devices) == ["n.xbias.nio", "n.xbias.xkick.nsu", "n.xcp.nnrs", "n.xcp.nprs", "r.xcp.rb_n", "rup"]
    assert [pump_noise.group_of(d) for d in sorted(devices)] == ["bias", "bias", "pump", "pump", "pump", "other"]


def test_groups_in_both_orders(tmp_path):
    names, data = pump_noise.read_noise(CASE)
    larger = write(tmp_path / "bias_larger.dat", names, scaled(names, data, "n.xbias.nio", 3.5))
    _, psd = pump_noise.group_psd(*pump_noise.read_noise(larger))
    assert psd["bias"][0] * PA2 == pytest.approx(49, rel=1e-6)
    assert psd["pump"][0] * PA2 == pytest.approx(36, rel=1e-6)
    smaller = write(tmp_path / "pump_smaller.dat", names, scaled(names, data, "n.xcp.nprs", 0.25))
    _, psd = pump_noise.group_psd(*pump_noise.read_noise(smaller))
    assert psd["pump"][0] * PA2 == pytest.approx(21, rel=1e-6)
    assert psd["bias"][0] * PA2 == pytest.approx(4, rel=1e-6)


def test_amplitudes_are_squared_once():
    frequency, psd = pump_noise.group_psd(*pump_noise.read_noise(CASE))
    assert pump_noise.spot(frequency, psd["pump"]) * 1e12 == pytest.approx(6.0, rel=1e-6)
    assert pump_noise.spot(frequency, psd["bias"]) * 1e12 == pytest.approx(2.0, rel=1e-6)
    assert pump_noise.SENSE_OHMS == 1.0


def test_states_keep_their_own_spectra(tmp_path):
    names, data = pump_noise.read_noise(CASE)
    halved = data.copy()
    halved[:, 2:] *= 0.5
    off = write(tmp_path / "off.dat", names, retotal(names, halved))
    spectra = pump_noise.spectra_from(CASE, off)
    assert spectra["on_pump"][0] * PA2 == pytest.approx(36, rel=1e-6)
    assert spectra["off_pump"][0] * PA2 == pytest.approx(9, rel=1e-6)
    assert spectra["off_other"][0] * PA2 == pytest.approx(0.25, rel=1e-6)
    assert set(spectra) == {"frequency", "on_pump", "on_bias", "on_other", "off_pump", "off_bias", "off_other"}


# FAILURES
def test_missing_group_fails(tmp_path):
    names, data = pump_noise.read_noise(CASE)
    keep = [i for i, name in enumerate(names) if ".xbias." not in name]
    kept = [names[i] for i in keep]
    path = write(tmp_path / "no_bias.dat", kept, retotal(kept, data[:, keep]))
    with pytest.raises(pump_noise.NoiseError, match="bias"):
        pump_noise.group_psd(*pump_noise.read_noise(path))


@pytest.mark.parametrize("total", [lambda t: t * 1.01, lambda t: t * np.sqrt(2), lambda t: t ** 2])
def test_sum_that_does_not_match_fails(tmp_path, total):
    names, data = pump_noise.read_noise(CASE)
    data = data.copy()
    column = names.index("onoise_spectrum")
    data[:, column] = total(data[:, column])
    path = write(tmp_path / "off_total.dat", names, data)
    with pytest.raises(pump_noise.NoiseError, match="sum"):
        pump_noise.group_psd(*pump_noise.read_noise(path))


def test_amplitudes_added_linearly_fail(tmp_path):
    names, data = pump_noise.read_noise(CASE)
    data = data.copy()
    columns = pump_noise.device_columns(names)
    data[:, names.index("onoise_spectrum")] = sum(data[:, c] for c in columns.values())
    path = write(tmp_path / "linear.dat", names, data)
    with pytest.raises(pump_noise.NoiseError):
        pump_noise.group_psd(*pump_noise.read_noise(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(pump_noise.NoiseError, match="missing"):
        pump_noise.read_noise(tmp_path / "noise_on.dat")


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:1],
    lambda lines: [],
    lambda lines: lines[:5] + [lines[5].replace("e-12", "e-12x", 1)] + lines[6:],
    lambda lines: lines[:5] + [lines[5].rsplit(" ", 2)[0]] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace("2.0000000e-12", "nan", 1)] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace("2.0000000e-12", "-2.0000000e-12", 1)] + lines[6:],
    lambda lines: [lines[0].replace("onoise_spectrum", "onoise_summary")] + lines[1:],
])
def test_garbled_output_fails(tmp_path, edit):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "garbled.dat"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(pump_noise.NoiseError):
        pump_noise.group_psd(*pump_noise.read_noise(path))


def test_states_on_other_grids_fail(tmp_path):
    names, data = pump_noise.read_noise(CASE)
    shifted = data.copy()
    shifted[5:10, :2] *= 1.01
    path = write(tmp_path / "shifted.dat", names, shifted)
    with pytest.raises(pump_noise.NoiseError, match="frequency"):
        pump_noise.spectra_from(CASE, path)


@pytest.mark.parametrize("rows", [slice(0, None, 2), slice(0, 26), slice(3, None)])
def test_short_or_coarse_grid_fails(tmp_path, rows):
    names, data = pump_noise.read_noise(CASE)
    path = write(tmp_path / "grid.dat", names, data[rows])
    with pytest.raises(pump_noise.NoiseError, match="noise grid|noise points"):
        pump_noise.group_psd(*pump_noise.read_noise(path))


# FLICKER CORNER
FREQUENCY = np.logspace(3, 9, 61)


def test_corner_of_known_flicker():
    psd = 8e5 / FREQUENCY + 40.0  # corner 20 kHz
    assert pump_noise.flicker_corner(FREQUENCY, psd) == pytest.approx(20e3, rel=0.02)
    assert pump_noise.flicker_corner(FREQUENCY, 2 * psd) == pytest.approx(20e3, rel=0.02)


@pytest.mark.parametrize("rise", [4.0, 400.0])
def test_corner_ignores_rise_at_the_top(rise):
    psd = 8e5 / FREQUENCY + 40.0 + rise * (FREQUENCY / 1e9) ** 2
    assert pump_noise.flicker_corner(FREQUENCY, psd) == pytest.approx(20e3, rel=0.02)


def notch(depth):
    """White level scaled down around 100 MHz, as the roll-off of a white part above the band."""
    return 1 - depth * np.exp(-np.log10(FREQUENCY / 1e8) ** 2 / (2 * 0.3 ** 2))


@pytest.mark.parametrize("depth", [0.6, 0.95])
def test_corner_ignores_a_notch_above_the_band(depth):
    psd = 8e5 / FREQUENCY + 40.0 * notch(depth)
    assert pump_noise.flicker_corner(FREQUENCY, psd) == pytest.approx(20e3, rel=0.02)


def test_corner_of_switch_noise_rolling_off():
    # pump on at ff, 0.665 V and -40 C: 1/f with a 2.4 kHz corner on a plateau of 3.9e-22 A^2/Hz,
    # which falls to 1.7e-22 A^2/Hz at 100 MHz
    frequency, psd = np.loadtxt(CASES / "pump_noise_switch_rolloff.dat", skiprows=1, unpack=True)
    assert pump_noise.flicker_corner(frequency, psd) == pytest.approx(2.7e3, rel=0.05)


@pytest.mark.parametrize("psd", [
    np.full(61, 40.0),
    1e2 / FREQUENCY + 40.0,
    8e8 / FREQUENCY ** 2 + 40.0,
    40.0 + FREQUENCY / 1e6,
    2.5e3 / np.sqrt(FREQUENCY) + 40.0,
    8e8 / FREQUENCY ** 2 + 40.0 * notch(0.6),
    2.5e3 / np.sqrt(FREQUENCY) + 40.0 * notch(0.6),
    np.full(61, 40.0) * notch(0.6),
])
def test_missing_or_wrong_flicker_fails(psd):
    with pytest.raises(pump_noise.NoiseError):
        pump_noise.flicker_corner(FREQUENCY, psd)


def test_floor_needs_points_below_its_top():
    frequency = np.logspace(7.5, 9, 16)
    with pytest.raises(pump_noise.NoiseError, match="three points"):
        pump_noise.flicker_corner(frequency, 8e5 / frequency + 40.0)


def test_spot_inside_grid_only():
    psd = 8e5 / FREQUENCY + 40.0
    assert pump_noise.spot(FREQUENCY, psd, 1e6) == pytest.approx(np.sqrt(40.8), rel=1e-9)
    with pytest.raises(pump_noise.NoiseError):
        pump_noise.spot(FREQUENCY, psd, 2e9)


def test_figures_name_their_state_and_group():
    ones = np.ones_like(FREQUENCY)
    spectra = {"frequency": FREQUENCY, "on_pump": (8e5 / FREQUENCY + 40.0) / PA2, "off_pump": 0.25 * ones / PA2,
               "on_bias": 4.0 * ones / PA2, "off_bias": 0.01 * ones / PA2,
               "on_other": 1.0 * ones / PA2, "off_other": 0.09 * ones / PA2}
    figures = pump_noise.figures_from(spectra)
    assert figures["pump_noise_on_1mhz_pa_rthz"] == pytest.approx(np.sqrt(40.8), rel=1e-6)
    assert figures["pump_noise_off_1mhz_pa_rthz"] == pytest.approx(0.5, rel=1e-6)
    assert figures["bias_noise_on_1mhz_pa_rthz"] == pytest.approx(2.0, rel=1e-6)
    assert figures["bias_noise_off_1mhz_pa_rthz"] == pytest.approx(0.1, rel=1e-6)
    assert figures["other_noise_on_1mhz_pa_rthz"] == pytest.approx(1.0, rel=1e-6)
    assert figures["other_noise_off_1mhz_pa_rthz"] == pytest.approx(0.3, rel=1e-6)
    assert figures["pump_flicker_corner_on_mhz"] == pytest.approx(0.02, rel=0.02)


# OPERATING POINT
OP_CASE = CASES / "pump_noise_op.dat"


def garble(tmp_path, *edits):
    text = OP_CASE.read_text()
    for old, new in zip(edits[::2], edits[1::2]):
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "op_off.dat"
    path.write_text(text)
    return path


def test_operating_point_inside_the_rails():
    # branch currents and the sense output are left out, device nodes are not
    assert pump_noise.check_operating_point(OP_CASE, 0.665) == 14


@pytest.mark.parametrize("old, new, node", [
    ("4.8461716e-01", "4.6422760e+23", "xcp.vbp"),
    ("2.2973376e-04", "-3.8051256e+19", "xbias.hstack"),
    ("5.5844309e-01", "7.7000000e-01", "n.xcp.nprs#t"),
    ("3.0767076e-01", "nan", "xcp.dump"),
])
def test_operating_point_off_the_rails_names_the_node(tmp_path, old, new, node):
    with pytest.raises(pump_noise.NoiseError, match=node.replace(".", r"\.")):
        pump_noise.check_operating_point(garble(tmp_path, old, new), 0.665)


def test_rail_margin_is_a_tenth_of_a_volt(tmp_path):
    assert pump_noise.check_operating_point(garble(tmp_path, "4.8461716e-01", "7.5000000e-01"), 0.665) == 14
    assert pump_noise.check_operating_point(garble(tmp_path, "4.8461716e-01", "-9.0000000e-02"), 0.665) == 14
    with pytest.raises(pump_noise.NoiseError, match="xcp.vbp"):
        pump_noise.check_operating_point(garble(tmp_path, "4.8461716e-01", "-1.1000000e-01"), 0.665)
    with pytest.raises(pump_noise.NoiseError, match="xcp.vbp"):
        pump_noise.check_operating_point(garble(tmp_path, "4.8461716e-01", "7.5000000e-01"), 0.635)


def test_branch_currents_are_not_node_voltages(tmp_path):
    assert pump_noise.check_operating_point(garble(tmp_path, "7.8782359e-06", "4.0000000e+01"), 0.665) == 14
    with pytest.raises(pump_noise.NoiseError, match="xcp.x9"):
        pump_noise.check_operating_point(
            garble(tmp_path, "7.8782359e-06", "4.0000000e+01", "viref#branch", "xcp.x9      "), 0.665)


@pytest.mark.parametrize("old, new", [
    ("3.0310628e-01", "3.03q0628e-01"),
    ("vctrl ", "vctrm "),
    ("xcp.vrep ", ""),
])
def test_garbled_operating_point_fails(tmp_path, old, new):
    with pytest.raises(pump_noise.NoiseError):
        pump_noise.check_operating_point(garble(tmp_path, old, new), 0.665)


def test_missing_or_empty_operating_point_fails(tmp_path):
    with pytest.raises(pump_noise.NoiseError, match="missing"):
        pump_noise.check_operating_point(tmp_path / pump_noise.OP_FILES["on"], 0.665)
    path = tmp_path / "op_on.dat"
    path.write_text(OP_CASE.read_text().splitlines()[0] + "\n")
    with pytest.raises(pump_noise.NoiseError):
        pump_noise.check_operating_point(path, 0.665)


# RUN
def fake_run(op_text):
    """Deck stand-in that writes the case with a 20 kHz flicker corner in both states."""
    names, data = pump_noise.read_noise(CASE)
    data = data.copy()
    data[:, 1:] *= np.sqrt(1 + 2e4 / data[:, :1])

    def run(deck, folder, params=None, extra=(), name=None):
        for state in pump_noise.STATES:
            write(folder / f"noise_{state}.dat", names, data)
            if op_text is not None:
                (folder / pump_noise.OP_FILES[state]).write_text(op_text)
        return {"iref_ua": 10.0}, ""
    return run


def test_measure_reads_both_operating_points(tmp_path, monkeypatch):
    monkeypatch.setattr(pump_noise.spicerun, "run", fake_run(OP_CASE.read_text()))
    figures, _ = pump_noise.measure(tmp_path, ".param vdd=0.665\n", "", 10, 0.3087)
    assert figures["pump_noise_on_1mhz_pa_rthz"] == pytest.approx(6.0 * np.sqrt(1.02), rel=1e-5)
    assert figures["pump_flicker_corner_on_mhz"] == pytest.approx(0.02, rel=0.02)


@pytest.mark.parametrize("op_text", [None, OP_CASE.read_text().replace("4.8461716e-01", "4.6422760e+23")])
def test_measure_without_a_sane_operating_point_fails(tmp_path, monkeypatch, op_text):
    monkeypatch.setattr(pump_noise.spicerun, "run", fake_run(op_text))
    with pytest.raises(pump_noise.NoiseError, match="missing" if op_text is None else "xcp.vbp"):
        pump_noise.measure(tmp_path, ".param vdd=0.665\n", "", 10, 0.3087)


# ARGUMENTS
@pytest.mark.parametrize("code, vctrl", [(32, 0.37), (-1, 0.37), (15.5, 0.37), (15, 0.7), (15, float("nan"))])
def test_bad_lock_point_fails(tmp_path, code, vctrl):
    with pytest.raises(pump_noise.NoiseError):
        pump_noise.measure(tmp_path, ".param vdd=0.7\n", "", code, vctrl)
