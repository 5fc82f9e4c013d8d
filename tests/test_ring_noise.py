import math
import pathlib
import re

import numpy as np
import pytest

import ring_noise
import waveform
from ring_noise import NoiseError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
Q_MAX = 4e-15
POINTS = 64
THETA = 2 * np.pi * np.arange(POINTS) / POINTS


# CLOSED FORMS
# Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", for the 1/f^2
# and 1/f^3 regions, with the noise current one-sided and q_max the node's charge swing.

def hajimiri_white_dbc(gamma_rms, white, offset):
    return 10 * math.log10(gamma_rms ** 2 * white / (2 * Q_MAX ** 2 * (2 * math.pi * offset) ** 2))


def hajimiri_flicker_dbc(c0, white, corner, offset):
    # Gamma = c0/2 + sum of harmonics; the noise is white * (1 + corner / f)
    omega = 2 * math.pi * offset
    return 10 * math.log10(c0 ** 2 * white / (8 * Q_MAX ** 2 * omega ** 2) * corner / offset)


def one_node(row, count=len(ring_noise.NODES)):
    """Nodes by points with row on the first node and zeros elsewhere."""
    table = np.zeros((count, POINTS))
    table[0] = row
    return table


# WHITE NOISE AGAINST THE CLOSED FORM

def test_white_phase_noise_matches_closed_form():
    gamma = 0.3 + 0.5 * np.cos(THETA) + 0.2 * np.sin(2 * THETA)
    gamma_rms = math.sqrt(0.3 ** 2 + 0.5 ** 2 / 2 + 0.2 ** 2 / 2)
    white = 2e-23
    a_white, a_flicker = ring_noise.phase_noise(one_node(gamma / Q_MAX), one_node(white), one_node(0.0))
    assert a_flicker == 0
    for offset in (1e5, 1e6, 1e7):
        assert ring_noise.spectrum_dbc(a_white, 0.0, offset) == pytest.approx(
            hajimiri_white_dbc(gamma_rms, white, offset), abs=1e-6)


def test_weighted_sum_gives_the_same_white_level():
    gamma = 0.3 + 0.5 * np.cos(THETA)
    white = 2e-23
    a_nodes, _ = ring_noise.phase_noise(one_node(gamma / Q_MAX), one_node(white), one_node(0.0))
    a_sum, _ = ring_noise.summed_noise((gamma / Q_MAX) ** 2 * white, np.zeros(POINTS))
    assert a_sum == pytest.approx(a_nodes, rel=1e-12)


def test_independent_nodes_add_in_power():
    gamma = (0.4 + 0.5 * np.cos(THETA)) / Q_MAX
    gains = np.array([np.roll(gamma, 8 * k) for k in range(8)])
    single, _ = ring_noise.phase_noise(one_node(gamma), one_node(1e-23), one_node(0.0))
    every, _ = ring_noise.phase_noise(gains, np.full(gains.shape, 1e-23), np.zeros(gains.shape))
    assert every == pytest.approx(8 * single, rel=1e-12)


# FLICKER AND THE DC TERM

@pytest.mark.parametrize("c1", [0.0, 0.5, -0.8])
def test_flicker_takes_only_the_dc_term(c1):
    c0, white, corner = 0.2, 2e-23, 1e6
    gamma = c0 / 2 + c1 * np.cos(THETA)
    a_white, a_flicker = ring_noise.phase_noise(one_node(gamma / Q_MAX), one_node(white),
                                                one_node(white * corner))
    for offset in (1e3, 1e4):
        assert ring_noise.spectrum_dbc(0.0, a_flicker, offset) == pytest.approx(
            hajimiri_flicker_dbc(c0, white, corner, offset), abs=1e-6)
    gamma_rms = math.sqrt((c0 / 2) ** 2 + c1 ** 2 / 2)
    assert a_flicker / a_white == pytest.approx(corner * (c0 / 2 / gamma_rms) ** 2, rel=1e-9)


def test_flicker_sign_of_dc_term_does_not_matter_but_its_size_does():
    gamma = 0.1 + 0.5 * np.cos(THETA)
    _, plus = ring_noise.phase_noise(one_node(gamma / Q_MAX), one_node(1e-23), one_node(1e-17))
    _, minus = ring_noise.phase_noise(one_node(-gamma / Q_MAX), one_node(1e-23), one_node(1e-17))
    _, double = ring_noise.phase_noise(one_node(2 * gamma / Q_MAX), one_node(1e-23), one_node(1e-17))
    assert minus == pytest.approx(plus, rel=1e-12)
    assert double == pytest.approx(4 * plus, rel=1e-12)


def test_negative_psd_fails():
    with pytest.raises(NoiseError):
        ring_noise.phase_noise(one_node(np.ones(POINTS)), one_node(-1e-23), one_node(0.0))
    with pytest.raises(NoiseError):
        ring_noise.summed_noise(np.full(4, 1e-23), np.array([1.0, 1.0, -1.0, 1.0]))


# FLICKER OF EACH DEVICE

def halves(first, second):
    return np.where(THETA < np.pi, first, second)


def test_devices_on_in_opposite_halves_do_not_cancel():
    # h = +1 rad/C in the first half, -1 in the second; one device on in each half
    gains = halves(1.0, -1.0)[None, :]
    amplitudes = {"pull_down": halves(3.0, 0.0)[None, :], "pull_up": halves(0.0, 3.0)[None, :]}
    sums = {name: np.abs(gains[0] * amplitude[0]) for name, amplitude in amplitudes.items()}
    a_flicker, misfit = ring_noise.device_flicker(gains, amplitudes, sums)
    assert a_flicker == pytest.approx(2 * 1.5 ** 2 / (2 * np.pi) ** 2, rel=1e-12)
    assert misfit < 1e-12
    _, one_source = ring_noise.phase_noise(gains, np.zeros(gains.shape), np.full(gains.shape, 9.0))
    assert one_source == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_device_between_two_nodes_takes_its_sign_from_the_sum(order):
    gains = np.array([0.3 + np.cos(THETA), 0.3 + np.cos(THETA - np.pi)])
    amplitude = 2.0 + np.sin(THETA)
    into = np.zeros((2, POINTS))
    into[order[0]] = amplitude
    into[order[1]] = 0.5 * amplitude
    results = []
    for sign in (1.0, -1.0):
        signed = gains[order[0]] * into[order[0]] + sign * gains[order[1]] * into[order[1]]
        a_flicker, misfit = ring_noise.device_flicker(gains, {"equalizer": into}, {"equalizer": np.abs(signed)})
        assert a_flicker == pytest.approx(np.mean(signed) ** 2 / (2 * np.pi) ** 2, rel=1e-12)
        assert misfit < 1e-12
        results.append(a_flicker)
    assert results[0] > 4 * results[1]


def test_device_sum_that_no_sign_explains_fails():
    gains = np.array([0.3 + np.cos(THETA), 0.3 - np.cos(THETA)])
    into = np.ones((2, POINTS))
    wrong = 1.5 * np.abs(gains[0] - gains[1])
    with pytest.raises(NoiseError):
        ring_noise.device_flicker(gains, {"equalizer": into}, {"equalizer": wrong})


def test_device_missing_from_the_sum_fails():
    gains = np.ones((1, POINTS))
    with pytest.raises(NoiseError):
        ring_noise.device_flicker(gains, {"a": np.ones((1, POINTS))}, {"b": np.ones(POINTS)})


# KICK PHASE STEPS

PERIOD = 200e-12
SPACING = 6.25 * PERIOD


def synthetic_crossings(events, shifts, count=80, creep=0.0, ringing=0.0):
    """Crossing times of a ring that each event delays by its shift, with a slow creep of the
    period and a disturbance on the two crossings after each event."""
    index = np.arange(count)
    times = 1e-9 + index * PERIOD + creep * index ** 2
    for event, shift in zip(events, shifts):
        later = times > event
        times = times + np.where(later, shift, 0.0)
        first = np.nonzero(later)[0][:2]
        times[first] += ringing
    return times


@pytest.mark.parametrize("shift", [0.5e-12, -0.3e-12])
def test_step_sign_and_size(shift):
    events = 1e-9 + PERIOD * np.array([10.25, 16.5, 22.75])
    crossings = synthetic_crossings(events, [shift, 0.0, -shift])
    steps, phases = ring_noise.event_steps(crossings, events, SPACING)
    expected = -2 * np.pi * shift / PERIOD
    assert steps == pytest.approx([expected, 0.0, -expected], abs=1e-9)
    # the later events sit later in a cycle that the first one has moved
    lag = shift / PERIOD
    assert phases == pytest.approx(2 * np.pi * np.array([0.25, 0.5 - lag, 0.75 - lag]), abs=1e-6)


def test_recovery_crossings_and_creep_leave_no_step():
    events = 1e-9 + PERIOD * np.array([12.4, 18.7, 25.0 + 0.1])
    crossings = synthetic_crossings(events, [0.4e-12, 0.0, 0.0], creep=-5e-15, ringing=2e-12)
    steps, _ = ring_noise.event_steps(crossings, events, SPACING)
    assert steps[0] == pytest.approx(-2 * np.pi * 0.4e-12 / PERIOD, rel=1e-3)
    assert steps[1:] == pytest.approx([0.0, 0.0], abs=1e-6)


def test_crossing_during_the_kick_is_left_out():
    # the kick starts 0.5 ps before its centre, which falls 0.4 ps after crossing 10
    events = 1e-9 + PERIOD * np.array([10.002])
    crossings = synthetic_crossings(events, [0.3e-12])
    crossings[10] += 50e-15
    plain, _ = ring_noise.event_steps(crossings, events, SPACING)
    guarded, _ = ring_noise.event_steps(crossings, events, SPACING, guard=1e-12)
    assert guarded[0] == pytest.approx(-2 * np.pi * 0.3e-12 / PERIOD, rel=1e-6)
    assert abs(plain[0] - guarded[0]) > 0.02 * abs(guarded[0])


def test_too_few_crossings_after_the_last_event_fails():
    events = 1e-9 + PERIOD * np.array([10.25])
    crossings = synthetic_crossings(events, [0.0], count=15)
    with pytest.raises(NoiseError):
        ring_noise.event_steps(crossings, events, SPACING)


def test_events_closer_than_spacing_fail():
    crossings = synthetic_crossings([], [])
    with pytest.raises(NoiseError):
        ring_noise.event_steps(crossings, 1e-9 + PERIOD * np.array([10.25, 13.0]), SPACING)


def test_garbled_crossings_fail():
    crossings = synthetic_crossings([], [])
    crossings[30] = np.nan
    with pytest.raises(NoiseError):
        ring_noise.event_steps(crossings, 1e-9 + PERIOD * np.array([20.25]), SPACING)


# SENSITIVITY OVER THE CYCLE

def test_periodic_interpolation_in_any_order():
    phases = np.linspace(0, 2 * np.pi, 12, endpoint=False) + 0.1
    values = np.sin(phases) + 0.2
    query = np.array([0.0, 1.0, 6.2, -0.5])
    forward = ring_noise.periodic(phases, values, query)
    backward = ring_noise.periodic(phases[::-1], values[::-1], query)
    shuffled = ring_noise.periodic(np.roll(phases, 5), np.roll(values, 5), query)
    assert backward == pytest.approx(forward) and shuffled == pytest.approx(forward)
    assert ring_noise.periodic(phases, values, phases[3] + 2 * np.pi) == pytest.approx(values[3])


def test_cycle_moments_of_a_known_curve():
    phases = 2 * np.pi * np.arange(32) / 32
    mean, rms = ring_noise.cycle_moments(phases, -0.1 + 0.4 * np.cos(phases))
    assert mean == pytest.approx(-0.1, abs=1e-3)
    assert rms == pytest.approx(math.sqrt(0.01 + 0.08), rel=5e-3)


@pytest.mark.parametrize("phases", [
    np.array([0.0, 1.0, 1.0, 3.0]),
    np.array([0.0, 1.0, 2.0]),
    np.array([0.0, 1.0, np.nan, 3.0]),
])
def test_garbled_sensitivity_samples_fail(phases):
    with pytest.raises(NoiseError):
        ring_noise.periodic(phases, np.ones(phases.size), np.array([0.5]))


# NODE DELAYS

def ring_traces(shapes):
    time = np.arange(0, 4e-9, 1e-13)
    traces = {}
    for node, (eighths, bend) in shapes.items():
        phase = 2 * np.pi * (time / PERIOD - eighths / 8)
        traces[node] = 0.35 + 0.3 * np.tanh(2 * np.sin(phase) + bend * np.sin(2 * phase))
    return time, traces


def test_node_delays_follow_the_ring_order_either_way():
    shapes = {"out_p": (0, 0.0), "p1": (1, 0.0), "n2": (2, 0.0), "out_n": (4, 0.0), "n3": (7, 0.0)}
    time, traces = ring_traces(shapes)
    forward, mismatch = ring_noise.node_delays(time, traces, "out_p", 1e-9, PERIOD)
    backward, _ = ring_noise.node_delays(time, dict(reversed(list(traces.items()))), "out_p", 1e-9, PERIOD)
    for node, (eighths, _) in shapes.items():
        assert forward[node] == pytest.approx(2 * np.pi * eighths / 8, abs=1e-3)
        assert backward[node] == pytest.approx(forward[node])
        assert mismatch[node] < 1e-4


def test_node_of_another_shape_shows_a_mismatch():
    time, traces = ring_traces({"out_p": (0, 0.0), "p1": (1, 0.6)})
    _, mismatch = ring_noise.node_delays(time, traces, "out_p", 1e-9, PERIOD)
    assert mismatch["p1"] > 0.01


def test_node_gains_shift_the_kicked_curve():
    phases = 2 * np.pi * np.arange(32) / 32
    values = np.cos(phases)
    delays = {node: 2 * np.pi * k / 8 for k, node in enumerate(ring_noise.NODES)}
    gains = ring_noise.node_gains({"out_p": (phases, values)}, delays, count=16)
    theta = 2 * np.pi * np.arange(16) / 16
    for row in range(8):
        assert gains[row] == pytest.approx(np.cos(theta - 2 * np.pi * row / 8), abs=0.01)


# NOISE TABLES

def test_spectrum_fit_up_to_the_carrier():
    frequency, psd = ring_noise.read_spectrum(CASES / "ring_noise_spectrum.dat")
    white, flicker, misfit = ring_noise.fit_psd(frequency, psd, top=5e9)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(2e-18, rel=1e-6)
    assert misfit < 1e-6
    assert ring_noise.fit_psd(frequency, psd)[2] > 0.1
    assert ring_noise.low_slope(frequency, psd) == pytest.approx(
        math.log10((2e-23 + 2e-22) / (2e-23 + 2e-21)), rel=1e-6)


SWEEP = 10 ** (3 + np.arange(71) / 10)
CARRIER = 5e9


@pytest.mark.parametrize("white, corner", [
    (3e-23, 1.5e5),
    (1e-23, 2e10),          # flicker corner above the fitted band
    (2e-23, 20.0),          # flicker corner below the fitted band
])
def test_spectrum_fit_of_known_parts(white, corner):
    flicker = white * corner
    fitted_white, fitted_flicker, misfit = ring_noise.fit_psd(SWEEP, white + flicker / SWEEP, top=CARRIER)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_flicker == pytest.approx(flicker, rel=1e-6)
    assert misfit < 1e-9


def test_spectrum_fit_states_its_misfit():
    # 1/f^0.9 at the bottom leaves a misfit of several percent, and both parts stay positive
    psd = 2e-23 + 2e-18 * 1e3 ** -0.1 / SWEEP ** 0.9
    white, flicker, misfit = ring_noise.fit_psd(SWEEP, psd, top=CARRIER)
    assert white > 0 and flicker > 0
    assert 0.02 < misfit < 0.5
    inside = SWEEP <= CARRIER * (1 + 1e-9)
    assert misfit == pytest.approx(np.max(np.abs((white + flicker / SWEEP[inside]) / psd[inside] - 1)))


def test_nonnegative_fit_holds_a_part_at_zero():
    matrix = np.array([[1.0, 1.0], [1.0, 2.0], [1.0, 3.0]])
    target = np.array([3.0, 2.0, 1.0])
    free, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    assert free[1] < 0
    held = ring_noise.nonnegative_fit(matrix, target)
    assert held == pytest.approx([2.0, 0.0])


@pytest.mark.parametrize("psd", [
    np.full(71, 1e-23),                     # white alone
    2e-13 / SWEEP ** 1.1,                   # steeper than 1/f, no white part
    1e-18 / SWEEP ** 2,
    1e-30 * SWEEP,                          # rising
])
def test_spectrum_that_is_not_white_plus_flicker_fails(psd):
    with pytest.raises(NoiseError, match="no white part or no 1/f part"):
        ring_noise.fit_psd(SWEEP, psd, top=CARRIER)


@pytest.mark.parametrize("change", ["nan", "zero", "negative", "infinite frequency", "falling frequency",
                                    "short", "shape"])
def test_garbled_spectrum_fit_fails(change):
    frequency, psd = SWEEP.copy(), 2e-23 + 2e-18 / SWEEP
    if change == "nan":
        psd[30] = np.nan
    elif change == "zero":
        psd[30] = 0.0
    elif change == "negative":
        psd[30] = -psd[30]
    elif change == "infinite frequency":
        frequency[-1] = np.inf
    elif change == "falling frequency":
        frequency[[10, 11]] = frequency[[11, 10]]
    elif change == "short":
        frequency, psd = frequency[:2], psd[:2]
    else:
        psd = psd[:-1]
    with pytest.raises(NoiseError):
        ring_noise.fit_psd(frequency, psd, top=CARRIER)


def test_flat_spectrum_of_a_broken_operating_point_fails():
    # the flat 4e-10 A^2/Hz that out_p showed at the ss process and -40 C before the buffer nodeset
    with pytest.raises(NoiseError):
        ring_noise.fit_psd(SWEEP, np.full(71, 4.056e-10) * (1 + 1e-12 / SWEEP), top=CARRIER)


def test_flicker_parts_of_each_device():
    parts = ring_noise.read_parts(CASES / "ring_noise_parts.dat")
    assert set(parts) == {"n.xring.xs1.nn_p", "n.xring.xs1.np_p"}
    assert parts["n.xring.xs1.nn_p"] == pytest.approx(math.sqrt(4e-19), rel=1e-9)
    assert parts["n.xring.xs1.np_p"] == pytest.approx(math.sqrt(9e-19), rel=1e-9)


def garble(tmp_path, case, old, new):
    path = tmp_path / case
    path.write_text((CASES / case).read_text().replace(old, new))
    return path


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises((NoiseError, waveform.WaveformError)):
        ring_noise.read_spectrum(tmp_path / "noise_i_out_p.dat")


@pytest.mark.parametrize("old, new", [
    ("4.4944410108e-11", "nan"),
    ("4.4944410108e-11", "4.49444q0108e-11"),
    ("1.0000000000e+03", "2.0000000000e+03"),
    ("onoise_spectrum", "inoise_spectrum"),
])
def test_garbled_spectrum_fails(tmp_path, old, new):
    path = garble(tmp_path, "ring_noise_spectrum.dat", old, new)
    with pytest.raises((NoiseError, waveform.WaveformError)):
        ring_noise.read_spectrum(path)


def test_short_spectrum_fails(tmp_path):
    path = tmp_path / "noise_i_out_p.dat"
    path.write_text("\n".join((CASES / "ring_noise_spectrum.dat").read_text().splitlines()[:62]) + "\n")
    with pytest.raises(NoiseError):
        ring_noise.read_spectrum(path)


def test_missing_parts_fail(tmp_path):
    with pytest.raises(NoiseError):
        ring_noise.read_parts(tmp_path / "parts_i_out_p.dat")


@pytest.mark.parametrize("old, new", [
    ("2.0000000000e-11", "-2.0000000000e-11"),
    ("3.0000000000e-11  1.0000000000e-12", "3.0000000000e-11"),
    ("_1overf", "_id"),
    ("2.5000000000e-11", "2.5e-11x"),
])
def test_garbled_parts_fail(tmp_path, old, new):
    path = garble(tmp_path, "ring_noise_parts.dat", old, new)
    with pytest.raises(NoiseError):
        ring_noise.read_parts(path)


# OPERATING POINT

def test_operating_point_inside_the_rails():
    # the table also holds branch currents and the scaled clamp outputs w1 and phase_rate
    assert ring_noise.check_operating_point(CASES / "ring_noise_op.dat", 0.665) == 14


@pytest.mark.parametrize("old, new", [
    ("9.7991371408e-02", "4.6422760512e+23"),
    ("5.4221477359e-01", "-3.8051255661e+19"),
    ("6.6499932752e-01", "7.7000000000e-01"),
    ("6.0171459900e-01", "nan"),
    ("4.1089339793e-16", "4.10893q9793e-16"),
    ("out_p ", "out_q "),
])
def test_operating_point_off_the_rails_fails(tmp_path, old, new):
    path = garble(tmp_path, "ring_noise_op.dat", old, new)
    with pytest.raises(NoiseError):
        ring_noise.check_operating_point(path, 0.665)


def test_scaled_output_under_another_name_fails(tmp_path):
    path = garble(tmp_path, "ring_noise_op.dat", "phase_rate ", "xring.p9   ")
    with pytest.raises(NoiseError, match="xring.p9"):
        ring_noise.check_operating_point(path, 0.665)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(NoiseError):
        ring_noise.check_operating_point(tmp_path / ring_noise.OP_FILE, 0.665)


def test_noise_deck_second_start_goes_to_source_stepping():
    deck = (ring_noise.spicerun.ROOT / ring_noise.NOISE_DECK).read_text()
    assert re.search(r"^\.options?\b[^\n]*\bnoopiter\b", deck, re.IGNORECASE | re.MULTILINE)
    assert re.search(r"^\s*if op_start > 0\s*\n\s*option gminsteps=0\s*\n\s*end\s*\n\s*op\s*$", deck,
                     re.IGNORECASE | re.MULTILINE)


# OPERATING POINT STARTS

def starts_writing(path, tables):
    """A deck stand-in that writes the table of each start in turn, or nothing for None."""
    calls = []

    def run(start):
        calls.append(start)
        if tables[start] is not None:
            path.write_text(tables[start])
        return {"node_cap_out_p": 1e-15 * (start + 1)}
    return run, calls


@pytest.mark.parametrize("first_sound", [True, False])
def test_first_start_between_the_rails_is_taken(tmp_path, first_sound):
    sound = (CASES / "ring_noise_op.dat").read_text()
    broken = sound.replace("9.7991371408e-02", "-2.3035652247e+03")
    path = tmp_path / ring_noise.OP_FILE
    run, calls = starts_writing(path, [sound, broken] if first_sound else [broken, sound])
    figures, start = ring_noise.sound_start(run, path, 0.665)
    assert calls == ([0] if first_sound else [0, 1])
    assert start == calls[-1]
    assert figures["node_cap_out_p"] == pytest.approx(1e-15 * (start + 1))


@pytest.mark.parametrize("second", ["broken", None])
def test_no_start_between_the_rails_fails(tmp_path, second):
    broken = (CASES / "ring_noise_op.dat").read_text().replace("9.7991371408e-02", "-2.3035652247e+03")
    path = tmp_path / ring_noise.OP_FILE
    run, calls = starts_writing(path, [broken, broken if second else None])
    with pytest.raises(NoiseError):
        ring_noise.sound_start(run, path, 0.665)
    assert calls == [0, 1]


def test_deck_without_its_figures_fails():
    with pytest.raises(NoiseError):
        ring_noise.check_figures({"period": 2e-10}, ("period", "kick_first"), "ring_isf_tb.sp")
    with pytest.raises(NoiseError):
        ring_noise.check_figures({"period": float("nan")}, ("period",), "ring_isf_tb.sp")


def test_wave_table_without_a_node_fails(tmp_path):
    path = tmp_path / ring_noise.WAVE_FILE
    path.write_text(" time v(out_p) v(out_n)\n 0 0.1 0.6\n 1e-12 0.2 0.5\n")
    columns = ["time"] + [ring_noise.COLUMNS[node] for node in ring_noise.NODES]
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(path, columns)


def test_merged_kicks_keep_every_run_in_order():
    first = ({"out_p": (np.array([0.1, 0.5]), np.array([1.0, 2.0]))}, np.array([1e-4]), np.array([3.0, 4.0]), None)
    second = ({"out_p": (np.array([0.3, 0.7]), np.array([5.0, 6.0]))}, np.array([2e-4]), np.array([7.0, 8.0]), None)
    kicked, floor, steps = ring_noise.merged_kicks([first, second])
    assert kicked["out_p"][0].tolist() == [0.1, 0.5, 0.3, 0.7]
    assert kicked["out_p"][1].tolist() == [1.0, 2.0, 5.0, 6.0]
    assert floor.tolist() == [1e-4, 2e-4]
    assert steps.tolist() == [3.0, 4.0, 7.0, 8.0]
    kicked, _, _ = ring_noise.merged_kicks([second, first])
    assert kicked["out_p"][1].tolist() == [5.0, 6.0, 1.0, 2.0]


@pytest.mark.parametrize("parts", [[], [({"out_p": ([0.1], [1.0])}, [0], [0], None), ({"p1": ([0.1], [1.0])}, [0], [0], None)]])
def test_merged_kicks_of_unlike_runs_fail(parts):
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.merged_kicks(parts)
