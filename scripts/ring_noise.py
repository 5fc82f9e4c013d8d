import argparse
import concurrent.futures
import math
import pathlib
import resource
import sys

import numpy as np

import spicerun
import waveform

ISF_DECK = "benches/ring_isf_tb.sp"
NOISE_DECK = "benches/ring_noise_tb.sp"
WAVE_FILE = "ring_isf_wave.dat"
NODES = ("out_p", "out_n", "p1", "n1", "p2", "n2", "p3", "n3")
COLUMNS = {node: f"v({node})" if node.startswith("out") else f"v(xring.{node})" for node in NODES}
OUTER, INNER = "out_p", "p1"
PROCESSES = 4  # frozen points run side by side after the kick run, which is the bench's longest step

# KICKS
KICKS = 32
KICK_RUNS = 2            # the train split over runs side by side, each from its own settled start
FLOOR_WINDOWS = 4
KICK_SPACING = 7
KICK_SHARE = 0.012      # kick charge as a share of out_p's capacitance times vdd
KICK_EDGE = 0.5e-12
KICK_FLAT = 1e-12
SYMMETRY = 0.02         # largest rms difference of a shifted node cycle, as a share of the swing
SKIP = 2                # crossings after a kick left out while the amplitude recovers
FIT_CROSSINGS = 4       # crossings in each line

# FROZEN POINTS
FROZEN_POINTS = 32
NOISE_START = 1e3
NOISE_STOP = 10e9
NOISE_PER_DECADE = 10
SUM_NODE = "phase_rate"
DERIVED = {f"i_{node}" for node in NODES} | {f"w{k}" for k in range(1, 8)} | {SUM_NODE}
OP_FILE = "op_nodes.dat"
RAIL_MARGIN = 0.1       # V beyond either rail that a node of the operating point may sit
OP_STARTS = 2           # the deck's op_start: gmin stepping, then source stepping
RESOLVED = 1e-3         # share of the PSD that each fitted part must reach somewhere in the band
REPORT_OFFSET = 1e6


class NoiseError(RuntimeError):
    pass


# KICK PHASE STEPS

def event_steps(crossings, events, spacing, guard=0.0, skip=SKIP, count=FIT_CROSSINGS):
    """Phase step (rad, an advance is positive) and ring phase (rad after a rising crossing) at
    each event, from lines through the crossings on each side of it. Crossings within guard
    before an event are left out, since the kick has begun."""
    crossings = np.asarray(crossings, dtype=float)
    events = np.asarray(events, dtype=float)
    if crossings.ndim != 1 or np.any(np.diff(crossings) <= 0) or not np.all(np.isfinite(crossings)):
        raise NoiseError("crossing times must rise and be finite")
    if events.ndim != 1 or events.size == 0 or np.any(np.diff(events) < spacing * (1 - 1e-9)):
        raise NoiseError("events must rise at their spacing or more")
    index = np.arange(crossings.size)
    steps, phases = [], []
    for k, event in enumerate(events):
        start = events[k - 1] if k else event - spacing
        stop = events[k + 1] if k + 1 < events.size else np.inf
        before = index[(crossings > start) & (crossings < event - guard)][skip:][-count:]
        after = index[(crossings > event) & (crossings < stop)][skip:][:count]
        if before.size < count or after.size < count:
            raise NoiseError(f"event at {event:.4e} s has {before.size} and {after.size} crossings "
                             f"around it, {count} needed on each side")

        # The two lines share one slope. The ring's period still creeps after the settling
        # cycles, and separate slopes read that creep as a step, while a shared slope is the
        # chord of the creep and leaves no step from it.
        chosen = np.concatenate([before, after])
        centre = before[-1] + 0.5
        matrix = np.column_stack([np.ones(chosen.size), chosen - centre, chosen > before[-1]])
        (intercept, period, shift), *_ = np.linalg.lstsq(matrix, crossings[chosen], rcond=None)
        if not period > 0:
            raise NoiseError(f"event at {event:.4e} s gives a period of {period:.3g} s")
        position = (event - intercept) / period + centre
        steps.append(-2 * np.pi * shift / period)
        phases.append(2 * np.pi * (position - np.floor(position)))
    return np.array(steps), np.array(phases)


# SENSITIVITY OVER THE CYCLE

def periodic(phases, values, query):
    """Periodic linear interpolation of samples over one cycle of 2 pi, in any order."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * np.pi)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1 or phases.size < 4:
        raise NoiseError("sensitivity needs four samples or more with one phase each")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise NoiseError("sensitivity sample not finite")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("two kicks at the same phase")
    return np.interp(np.mod(query, 2 * np.pi), phases, values, period=2 * np.pi)


def cycle_moments(phases, values, points=4096):
    """Mean and rms over a uniform cycle."""
    grid = 2 * np.pi * np.arange(points) / points
    curve = periodic(phases, values, grid)
    return float(curve.mean()), float(np.sqrt(np.mean(curve ** 2)))


# NODE DELAYS

def node_delays(time, traces, reference, start, period):
    """Delay of each node's rising mid-level crossing after the reference node's, as a phase,
    and the rms difference of each node's cycle from the reference cycle shifted by it."""
    cycle = (time >= start) & (time <= start + 2 * period)
    level = 0.5 * (traces[reference][cycle].max() + traces[reference][cycle].min())
    first = waveform.crossings(time, traces[reference], level)
    first = first[first > start]
    if first.size < 2:
        raise NoiseError(f"{reference} shows no rising edge after {start:.4e} s")
    grid = first[0] + np.linspace(0, period, 401)
    shape = np.interp(grid, time, traces[reference])
    delays, mismatch = {}, {}
    for node, trace in traces.items():
        edges = waveform.crossings(time, trace, level)
        edges = edges[edges >= first[0]]
        if edges.size == 0:
            raise NoiseError(f"{node} shows no rising edge after {start:.4e} s")
        delay = (edges[0] - first[0]) % period
        delays[node] = 2 * np.pi * delay / period
        mismatch[node] = float(np.sqrt(np.mean((np.interp(grid + delay, time, trace) - shape) ** 2)))
    return delays, mismatch


# NOISE SPECTRA

def read_spectrum(path):
    table = waveform.read_table(path, ["frequency", "onoise_spectrum"])
    frequency, density = table["frequency"], table["onoise_spectrum"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequencies do not rise from above zero")
    if np.any(density < 0):
        raise NoiseError(f"{path}: negative noise density")
    if frequency[0] > NOISE_START * 1.01 or frequency[-1] < NOISE_STOP * 0.99:
        raise NoiseError(f"{path}: spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return frequency, density ** 2


def read_row(path, what, first=None):
    """Names and values of a table with one named row, as wrdata writes it for one point."""
    path = pathlib.Path(path)
    if not path.exists():
        raise NoiseError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]) or (first and lines[0][0] != first):
        raise NoiseError(f"{path}: not one named row of {what}")
    try:
        values = [float(value) for value in lines[1]]
    except ValueError as err:
        raise NoiseError(f"{path}: unparsed value ({err})") from None
    if not all(np.isfinite(values)):
        raise NoiseError(f"{path}: value not finite")
    return lines[0], values


def check_operating_point(path, vdd, margin=RAIL_MARGIN):
    """Fails unless every node voltage of the deck's operating point lies between the rails.
    Branch currents and the outputs that scale the clamp currents are left out."""
    names, values = read_row(path, "node voltages")
    checked = 0
    for name, value in zip(names, values):
        if name.endswith("#branch") or name in DERIVED:
            continue
        if not -margin <= value <= vdd + margin:
            raise NoiseError(f"{path}: operating point puts {name} at {value:.3g} V, outside 0 to {vdd:g} V")
        checked += 1
    if "out_p" not in names or not checked:
        raise NoiseError(f"{path}: operating point lists no stage output")
    return checked


def sound_start(run, path, vdd, starts=OP_STARTS):
    """Figures of the first start whose operating point, written to path, lies between the
    rails, and that start. run(start) runs the deck with the start given."""
    path = pathlib.Path(path)
    for start in range(starts):
        path.unlink(missing_ok=True)
        figures = run(start)
        try:
            check_operating_point(path, vdd)
        except NoiseError as error:
            if start + 1 == starts:
                raise NoiseError(f"{error}, at the last of {starts} starts") from None
            continue
        return figures, start
    raise NoiseError("no start of the operating point to try")


def read_parts(path):
    """Flicker amplitude sqrt(F) of every device's 1/f generator, from a noise point that lists
    each generator."""
    names, values = read_row(path, "noise generators", first="frequency")
    if values[0] <= 0:
        raise NoiseError(f"{path}: no frequency")
    parts = {}
    for name, value in zip(names, values):
        if name.startswith("onoise_") and name.endswith("_1overf"):
            device = name[len("onoise_"):-len("_1overf")]
            if device in parts or value < 0:
                raise NoiseError(f"{path}: {name} listed twice or negative")
            parts[device] = value * math.sqrt(values[0])
    if not parts:
        raise NoiseError(f"{path}: no flicker generator listed")
    return parts


def nonnegative_fit(matrix, target):
    """Least squares of two columns with both coefficients held at zero or above."""
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if np.all(solution >= 0):
        return solution
    best = None
    for k in range(2):
        column = matrix[:, k]
        trial = np.zeros(2)
        trial[k] = max(float(column @ target) / float(column @ column), 0.0)
        residual = float(np.sum((matrix @ trial - target) ** 2))
        if best is None or residual < best[0]:
            best = (residual, trial)
    return best[1]


def fit_psd(frequency, psd, top=None):
    """White and flicker parts W and F of a PSD fitted as W + F/f up to top, with relative
    weights and both parts non-negative, and the largest relative misfit there."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape:
        raise NoiseError("a PSD fit needs one frequency for each point")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))) or np.any(psd <= 0):
        raise NoiseError("a PSD fit needs finite, positive points")
    if frequency.size and (frequency[0] <= 0 or np.any(np.diff(frequency) <= 0)):
        raise NoiseError("a PSD fit needs frequencies that rise from above zero")
    inside = frequency <= (top or np.inf) * (1 + 1e-9)
    frequency, psd = frequency[inside], psd[inside]
    if frequency.size < 3:
        raise NoiseError("a PSD fit needs three points or more")

    # A part below RESOLVED of the PSD at the end where it is largest is not in the data. Either
    # the spectrum is not white plus 1/f, or its operating point or noise models are broken.
    matrix = np.column_stack([1 / psd, 1 / (frequency * psd)])
    white, flicker = (float(x) for x in nonnegative_fit(matrix, np.ones_like(psd)))
    resolved = white >= RESOLVED * flicker / frequency[-1] and flicker / frequency[0] >= RESOLVED * white
    if not (white > 0 and flicker > 0 and resolved):
        slope = math.log10(psd[-1] / psd[0]) / math.log10(frequency[-1] / frequency[0])
        raise NoiseError(f"PSD fit gives W = {white:.3g}, F = {flicker:.3g} from {frequency[0]:.3g} to "
                         f"{frequency[-1]:.3g} Hz, where the PSD has a mean log slope of {slope:.2f}, "
                         "so no white part or no 1/f part")
    misfit = float(np.max(np.abs((white + flicker / frequency) / psd - 1)))
    return white, flicker, misfit


def low_slope(frequency, psd):
    """Log-log slope of a PSD over its lowest decade."""
    top = np.searchsorted(frequency, frequency[0] * 10 * (1 - 1e-9))
    if top >= frequency.size:
        raise NoiseError("spectrum spans less than a decade")
    return float(np.log10(psd[top] / psd[0]) / np.log10(frequency[top] / frequency[0]))


# PHASE NOISE

def phase_noise(gains, white, flicker):
    """a_w and a_f of S_phi = a_w/f^2 + a_f/f^3 from node sensitivities (rad/C) and one-sided
    current PSDs W + F/f, each an array of nodes by frozen points. Each node's flicker is
    taken as one source."""
    gains, white, flicker = (np.asarray(x, dtype=float) for x in (gains, white, flicker))
    if gains.ndim != 2 or gains.shape != white.shape or gains.shape != flicker.shape:
        raise NoiseError("gains and PSDs must be arrays of the same nodes and points")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(gains)):
        raise NoiseError("negative PSD or missing gain")
    a_white = float(np.sum(np.mean(gains ** 2 * white, axis=1))) / (2 * np.pi) ** 2
    a_flicker = float(np.sum(np.mean(gains * np.sqrt(flicker), axis=1) ** 2)) / (2 * np.pi) ** 2
    return a_white, a_flicker


def summed_noise(white, flicker):
    """a_w of the weighted-sum output and the bound on a_f, from its W and F at each point."""
    white, flicker = np.asarray(white, dtype=float), np.asarray(flicker, dtype=float)
    if white.ndim != 1 or white.shape != flicker.shape or white.size == 0:
        raise NoiseError("the weighted sum needs one W and one F at each point")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("negative PSD of the weighted sum")
    return float(white.mean()) / (2 * np.pi) ** 2, float(flicker.mean()) / (2 * np.pi) ** 2


def device_flicker(gains, amplitudes, sums, tolerance=0.01, reach=1e-3):
    """a_f with each device's 1/f generator as one source, and the relative misfit of the signs.

    gains: nodes by points, rad/C
    amplitudes: device -> nodes by points, sqrt(F) of the device's current into each node
    sums: device -> points, sqrt(F) of the device in the weighted sum

    The node runs give magnitudes only. The sign of a device's current at each node it reaches
    is set so that the signed sum matches the weighted-sum run, which carries the signs."""
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 2 or not amplitudes or set(amplitudes) != set(sums):
        raise NoiseError("device flicker needs the same devices in the node and sum runs")
    total, error, scale = 0.0, 0.0, 0.0
    for device, amplitude in amplitudes.items():
        amplitude = np.asarray(amplitude, dtype=float)
        summed = np.asarray(sums[device], dtype=float)
        if amplitude.shape != gains.shape or summed.shape != gains.shape[1:]:
            raise NoiseError(f"{device}: flicker table does not fit the gains")
        if amplitude.max() == 0:
            continue
        reached = [k for k in range(gains.shape[0]) if amplitude[k].max() > reach * amplitude.max()]
        if len(reached) > 6:
            raise NoiseError(f"{device} reaches {len(reached)} nodes")
        best = None
        for flips in range(2 ** (len(reached) - 1)):
            signs = [1.0] + [-1.0 if flips >> b & 1 else 1.0 for b in range(len(reached) - 1)]
            signed = sum(sign * gains[k] * amplitude[k] for sign, k in zip(signs, reached))
            misfit = float(np.sum((np.abs(signed) - summed) ** 2))
            if best is None or misfit < best[0]:
                best = (misfit, signed)
        error += best[0]
        scale += float(np.sum(summed ** 2))
        total += float(np.mean(best[1])) ** 2
    if scale == 0:
        raise NoiseError("no device flicker reaches the weighted sum")
    misfit = math.sqrt(error / scale)
    if misfit > tolerance:
        raise NoiseError(f"device flicker signs leave a misfit of {100 * misfit:.2g}% against the sum")
    return total / (2 * np.pi) ** 2, misfit


def spectrum_dbc(a_white, a_flicker, offset):
    """Single-sideband L(f) in dBc/Hz from the one-sided S_phi."""
    return 10 * math.log10((a_white / offset ** 2 + a_flicker / offset ** 3) / 2)


# RUNS

def check_figures(figures, names, deck):
    for name in names:
        if name not in figures or not np.isfinite(figures[name]):
            raise NoiseError(f"{deck} printed no {name}")


def kick_run(folder, header, netlist, band, vctrl, charge, inner=False, kicks=KICKS, offset=0):
    spicerun.prepare(folder, header, netlist)
    params = {"band": band, "vctrl": vctrl, "kicks": kicks, "floor_windows": FLOOR_WINDOWS,
              "kick_spacing": KICK_SPACING, "kick_charge": charge, "kick_edge": KICK_EDGE,
              "kick_flat": KICK_FLAT, "kick_inner": int(inner), "kick_slots": KICKS, "kick_offset": offset}
    figures, _ = spicerun.run(ISF_DECK, folder, params)
    check_figures(figures, ("period", "kick_spacing_s", "kick_first", "kick_trains"), ISF_DECK)
    if figures["kick_trains"] != 1 + int(inner):
        raise NoiseError(f"deck ran {figures['kick_trains']:g} kick trains")
    columns = ["time"] + [COLUMNS[node] for node in NODES]
    table = waveform.read_table(pathlib.Path(folder) / WAVE_FILE, columns)
    return figures, table["time"], {node: table[COLUMNS[node]] for node in NODES}


def sensitivity(figures, time, traces, charge, inner=False, kicks=KICKS):
    """Phases and sensitivities of the kicks into each kicked node, the floor windows' steps,
    every kick's step, and the crossings of the kick-free stretch."""
    spacing = figures["kick_spacing_s"]
    first = figures["kick_first"]
    trains = 1 + int(inner)
    crossings = waveform.crossings(time, traces["out_p"] - traces["out_n"], 0.0)
    floor_events = first - spacing * np.arange(FLOOR_WINDOWS, 0, -1)
    kick_events = first + spacing * np.arange(kicks * trains)
    steps, phases = event_steps(crossings, np.concatenate([floor_events, kick_events]), spacing,
                                guard=KICK_EDGE + KICK_FLAT / 2)
    kicked = {OUTER: (phases[FLOOR_WINDOWS::trains], steps[FLOOR_WINDOWS::trains] / charge)}
    if inner:
        kicked[INNER] = (phases[FLOOR_WINDOWS + 1::trains], steps[FLOOR_WINDOWS + 1::trains] / charge)
    free = crossings[(crossings > floor_events[0]) & (crossings < first)]
    if free.size < 4:
        raise NoiseError("the kick-free stretch holds fewer than four crossings")
    return kicked, steps[:FLOOR_WINDOWS], steps[FLOOR_WINDOWS:], free


def merged_kicks(parts):
    """One set of kicks over the cycle from the sensitivity of each run, with every run's floor
    windows and kick steps."""
    nodes = set(parts[0][0]) if parts else set()
    if not nodes or any(set(part[0]) != nodes for part in parts):
        raise NoiseError("kick runs differ in their kicked nodes")
    kicked = {node: (np.concatenate([part[0][node][0] for part in parts]),
                     np.concatenate([part[0][node][1] for part in parts])) for node in sorted(nodes)}
    return kicked, np.concatenate([part[1] for part in parts]), np.concatenate([part[2] for part in parts])


def frozen_points(time, traces, free, count=FROZEN_POINTS):
    """Node voltages at evenly spaced points of one kick-free cycle, the cycle's start (a rising
    crossing of out_p - out_n) and its period."""
    start, period = free[len(free) // 2], float(np.mean(np.diff(free)))
    moments = start + period * np.arange(count) / count
    return start, period, {node: np.interp(moments, time, trace) for node, trace in traces.items()}


def node_gains(kicked, delays, count=FROZEN_POINTS):
    """Sensitivity of every node at each frozen point, in rad/C, from the kicked node of its kind."""
    theta = 2 * np.pi * np.arange(count) / count
    gains = np.zeros((len(NODES), count))
    for row, node in enumerate(NODES):
        kind = OUTER if node.startswith("out") or INNER not in kicked else INNER
        gains[row] = periodic(*kicked[kind], theta - (delays[node] - delays[kind]))
    return gains


def parked_capacitance(folder, header, netlist, band, vctrl):
    """Capacitance of out_p with the eight outputs held in the parked pattern."""
    vdd = spicerun.supply_voltage(header)
    parked = {"out_p": vdd, "out_n": 0, "p1": 0, "n1": vdd, "p2": vdd, "n2": 0, "p3": 0, "n3": vdd}
    spicerun.prepare(folder, header, netlist)
    params = {"band": band, "vctrl": vctrl, "noise_runs": 0}
    params.update({f"v_{node}": value for node, value in parked.items()})
    figures, _ = sound_start(lambda start: spicerun.run(NOISE_DECK, folder, {**params, "op_start": start})[0],
                             pathlib.Path(folder) / OP_FILE, vdd)
    check_figures(figures, ("node_cap_out_p",), NOISE_DECK)
    if not figures["node_cap_out_p"] > 0:
        raise NoiseError(f"out_p shows a capacitance of {figures['node_cap_out_p']:.3g} F")
    return figures["node_cap_out_p"]


def noise_point(folder, header, netlist, band, vctrl, voltages, gains):
    spicerun.prepare(folder, header, netlist)
    params = {"band": band, "vctrl": vctrl, "noise_start": NOISE_START, "noise_stop": NOISE_STOP,
              "noise_points": NOISE_PER_DECADE}
    for row, node in enumerate(NODES):
        params[f"v_{node}"] = f"{voltages[node]:.9g}"
        params[f"h_{node}"] = f"{gains[row]:.9g}"
    folder = pathlib.Path(folder)
    figures, start = sound_start(lambda start: spicerun.run(NOISE_DECK, folder, {**params, "op_start": start})[0],
                                 folder / OP_FILE, spicerun.supply_voltage(header))
    check_figures(figures, ("node_cap_out_p", "noise_done"), NOISE_DECK)
    if figures["noise_done"] != 1:
        raise NoiseError(f"{NOISE_DECK} ran no noise analysis")
    outputs = [f"i_{node}" for node in NODES] + [SUM_NODE]
    spectra = {name: read_spectrum(folder / f"noise_{name}.dat") for name in outputs}
    parts = {name: read_parts(folder / f"parts_{name}.dat") for name in outputs}
    return figures["node_cap_out_p"], spectra, parts, start


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def measure(folder, header, netlist, band, vctrl, inner=False):
    before = cpu_seconds()
    folder = pathlib.Path(folder)
    figures = {}

    # KICKS
    vdd = spicerun.supply_voltage(header)
    charge = KICK_SHARE * vdd * parked_capacitance(folder / "parked", header, netlist, band, vctrl)
    if KICKS % KICK_RUNS:
        raise NoiseError(f"{KICKS} kicks do not split over {KICK_RUNS} runs")
    share = KICKS // KICK_RUNS
    with concurrent.futures.ThreadPoolExecutor(max_workers=KICK_RUNS) as pool:
        runs = list(pool.map(lambda run: kick_run(folder / f"isf_{run}", header, netlist, band, vctrl, charge,
                                                  inner, share, run * share), range(KICK_RUNS)))
    parts = [sensitivity(*run, charge, inner, share) for run in runs]
    kicked, floor, steps = merged_kicks(parts)
    _, time, traces = runs[0]
    free = parts[0][3]
    start, period, voltages = frozen_points(time, traces, free)
    delays, mismatch = node_delays(time, traces, OUTER, start, period)
    dc, rms = cycle_moments(*kicked[OUTER])
    cycle = (time >= start) & (time <= start + period)
    swing = float(traces[OUTER][cycle].max() - traces[OUTER][cycle].min())
    figures["ring_noise_freq_ghz"] = 1e-9 / period
    figures["ring_swing_v"] = swing
    figures["ring_symmetry_mv"] = max(mismatch.values()) * 1e3
    if not inner and max(mismatch.values()) > SYMMETRY * swing:
        raise NoiseError(f"a node's cycle departs from out_p's by {max(mismatch.values()) * 1e3:.3g} mV rms, "
                         "so out_p's sensitivity cannot stand for it; kick the inner nodes too")
    figures["isf_kicks"] = float(sum(phases.size for phases, _ in kicked.values()))
    figures["isf_kick_fc"] = charge * 1e15
    figures["isf_rms_rad_per_fc"] = rms * 1e-15
    figures["isf_dc_rad_per_fc"] = dc * 1e-15
    figures["isf_floor_rad"] = float(np.sqrt(np.mean(floor ** 2)))
    figures["isf_step_rms_rad"] = float(np.sqrt(np.mean(steps ** 2)))
    if inner:
        phases, values = kicked[INNER]
        expected = periodic(*kicked[OUTER], phases - (delays[INNER] - delays[OUTER]))
        figures["isf_inner_rms_rad_per_fc"] = cycle_moments(phases, values)[1] * 1e-15
        figures["isf_inner_mismatch_pct"] = 100 * float(np.sqrt(np.mean((values - expected) ** 2))) / rms

    # FROZEN POINTS
    gains = node_gains(kicked, delays)
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        jobs = [pool.submit(noise_point, folder / f"point_{j:02d}", header, netlist, band, vctrl,
                            {node: voltages[node][j] for node in NODES}, gains[:, j])
                for j in range(FROZEN_POINTS)]
        results = [job.result() for job in jobs]

    # SPECTRA
    # The white level is fitted up to the carrier. Above it the node noise rises, and the rise
    # of the weighted sum at the top of the sweep is printed apart.
    carrier = 1 / period
    shape = (len(NODES), FROZEN_POINTS)
    white, flicker, slopes, misfits = np.zeros(shape), np.zeros(shape), [], []
    sum_white, sum_flicker, sum_top = (np.zeros(FROZEN_POINTS) for _ in range(3))
    amplitudes, sums = {}, {}
    for j, (_, spectra, parts, _) in enumerate(results):
        for row, node in enumerate(NODES):
            frequency, psd = spectra[f"i_{node}"]
            white[row, j], flicker[row, j], misfit = fit_psd(frequency, psd, carrier)
            misfits.append(misfit)
            slopes.append(low_slope(frequency, psd))
            for device, amplitude in parts[f"i_{node}"].items():
                amplitudes.setdefault(device, np.zeros(shape))[row, j] = amplitude
        frequency, psd = spectra[SUM_NODE]
        sum_white[j], sum_flicker[j], misfit = fit_psd(frequency, psd, carrier)
        sum_top[j] = psd[-1]
        misfits.append(misfit)
        for device, amplitude in parts[SUM_NODE].items():
            sums.setdefault(device, np.zeros(FROZEN_POINTS))[j] = amplitude
    parts_flicker = sum(amplitude ** 2 for amplitude in amplitudes.values())
    node_cap = float(np.mean([cap for cap, *_ in results]))

    # PHASE NOISE
    a_white_nodes, a_flicker_nodes = phase_noise(gains, white, flicker)
    a_white, a_flicker_bound = summed_noise(sum_white, sum_flicker)
    a_flicker, sign_misfit = device_flicker(gains, amplitudes, sums)
    figures["ring_pn_white_rad2hz"] = a_white
    figures["ring_pn_white_nodes_rad2hz"] = a_white_nodes
    figures["ring_pn_flicker_rad2hz2"] = a_flicker
    figures["ring_pn_flicker_nodes_rad2hz2"] = a_flicker_nodes
    figures["ring_pn_flicker_bound_rad2hz2"] = a_flicker_bound
    figures["ring_pn_1mhz_dbc"] = spectrum_dbc(a_white, a_flicker, REPORT_OFFSET)
    figures["ring_pn_1mhz_bound_dbc"] = spectrum_dbc(a_white, a_flicker_bound, REPORT_OFFSET)
    figures["ring_flicker_corner_mhz"] = a_flicker / a_white * 1e-6
    figures["ring_node_cap_ff"] = node_cap * 1e15
    figures["isf_kick_share_pct"] = 100 * charge / (node_cap * swing)
    figures["isf_gamma_rms"] = rms * node_cap * swing
    figures["ring_noise_white_a2hz"] = float(white.mean())
    figures["ring_noise_flicker_slope"] = float(np.mean(slopes))
    figures["ring_noise_fit_err_pct"] = 100 * max(misfits)
    figures["ring_noise_top_rise_pct"] = 100 * (float(sum_top.mean()) / float(sum_white.mean()) - 1)
    figures["ring_flicker_parts_err_pct"] = 100 * float(np.max(np.abs(parts_flicker / flicker - 1)))
    figures["ring_flicker_sign_err_pct"] = 100 * sign_misfit
    figures["ring_noise_points"] = float(FROZEN_POINTS)
    figures["ring_noise_second_starts"] = float(sum(start > 0 for *_, start in results))

    figures["ring_noise_cpu_s"] = cpu_seconds() - before
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="free-running phase noise of the ring at one band and vctrl")
    parser.add_argument("--corner", default="tt", choices=sorted(spicerun.corners()))
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--folder")
    parser.add_argument("--inner", action="store_true", help="kick xring.p1 as well as out_p")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or spicerun.ROOT / "build/run/ring_noise" / args.corner)
    header, netlist, _ = spicerun.environment(args.corner)
    figures = measure(folder, header, netlist, args.band, args.vctrl, inner=args.inner)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
