import concurrent.futures
import math
import pathlib

import numpy as np

import bench_ring
import spicerun
import waveform


class MeasureError(RuntimeError):
    pass


# RATES
TOP_MARGIN = 0.05  # over band 0 at the top of the window
DIV19_GHZ = 4.75
POWER_GHZ = 5.0

# Released off the input clock grid, so rst never falls on an input edge.
RELEASE = 1.013e-9

# PRESCALER STEPS
COARSE_GHZ = [4.0 + 2.0 * k for k in range(9)]
FINE_GHZ = 0.5
FINE_STEPS = 3
SETTLE_EDGES = 3
MINIMUM_PERIODS = 8

CAL_EDGES = 37

# FIRST EDGE AFTER RELEASE
FIRST_EDGE_RUNS = 6
FIRST_EDGE_PROCESSES = 3  # the runs are independent, and the model's inputs wait on the last
FIRST_EDGE_RATIO = 20

MEASURE_PROCESSES = 3  # cases at once, beside the three of the first-edge runs


def cycles_between(input_edges, output_edges):
    """Input rising edges counted from each output rising edge up to the next one."""
    inputs = np.asarray(input_edges, dtype=float)
    outputs = np.asarray(output_edges, dtype=float)
    if inputs.ndim != 1 or outputs.ndim != 1:
        raise MeasureError("edge lists must be one-dimensional")
    if outputs.size < 2:
        raise MeasureError(f"{outputs.size} output edges, need at least 2")
    if inputs.size < 2:
        raise MeasureError(f"{inputs.size} input edges, need at least 2")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasureError("edge time not finite")
    if np.any(np.diff(inputs) <= 0) or np.any(np.diff(outputs) <= 0):
        raise MeasureError("edge times do not increase")
    if inputs[0] > outputs[0] or inputs[-1] < outputs[-1]:
        raise MeasureError("input edges do not cover the output edges")
    starts = np.searchsorted(inputs, outputs[:-1], side="left")
    stops = np.searchsorted(inputs, outputs[1:], side="left")
    return [int(count) for count in stops - starts]


def extremes(counts):
    if len(counts) == 0:
        raise MeasureError("no cycle counts")
    return min(counts), max(counts)


def toggle_limit(results):
    """Highest passing frequency below the lowest failing one, from (GHz, passed) pairs."""
    if len(results) == 0:
        raise MeasureError("no prescaler steps")
    steps = sorted(results)
    failing = [freq for freq, passed in steps if not passed]
    ceiling = failing[0] if failing else float("inf")
    passing = [freq for freq, passed in steps if passed and freq < ceiling]
    if not passing:
        raise MeasureError(f"prescaler fails at the lowest step, {steps[0][0]} GHz")
    return passing[-1]


def count_value(levels, vdd):
    """Counter value from output voltages given MSB first; a level near mid-rail is an error."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise MeasureError("counter levels missing or not finite")
    if vdd <= 0:
        raise MeasureError("supply must be positive")
    ratio = levels / vdd
    if np.any((ratio > 0.25) & (ratio < 0.75)):
        raise MeasureError(f"counter output between levels: {levels}")
    value = 0
    for level in ratio:
        value = 2 * value + int(level >= 0.75)
    return value


def edges_in_window(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    if not stop > start:
        raise MeasureError("window closes before it opens")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def supply_level(table):
    return float(np.median(table["v(mid)"])) * 2


def run_deck(folder, header, netlist, deck, params):
    spicerun.prepare(folder, header, netlist)
    figures, _ = spicerun.run(deck, folder, params)
    return figures


# DIVIDER CASES
def divided_edges(path, release, minimum):
    """Clock and divided rising edges, the divided ones after release."""
    table = waveform.read_table(path, ["time", "v(mid)", "v(clk)", "v(div_clk)"])
    level = supply_level(table) / 2
    clock = waveform.crossings(table["time"], table["v(clk)"], level)
    divided = waveform.crossings(table["time"], table["v(div_clk)"], level)
    divided = divided[divided > release]
    if divided.size < minimum:
        raise MeasureError(f"{divided.size} divided edges after release in {path}, need {minimum}")
    return clock, divided


def divider_counts(path, freq_ghz, release, minimum):
    """Ring cycles between divided edges after release, and ring cycles from release to the first."""
    clock, divided = divided_edges(path, release, minimum)
    counts = cycles_between(clock, divided)
    return counts, (divided[0] - release) * freq_ghz * 1e9


def first_edge_cycles(path, freq_ghz, release):
    """Ring cycles from release to the first divided edge."""
    _, divided = divided_edges(path, release, 1)
    return (divided[0] - release) * freq_ghz * 1e9


def divider_case(folder, header, netlist, freq_ghz, ratio, periods):
    params = {"freq": f"{freq_ghz}e9", "ratio": ratio, "release": RELEASE, "periods": periods}
    figures = run_deck(folder, header, netlist, "benches/divider_tb.sp", params)
    counts, first_cycles = divider_counts(pathlib.Path(folder) / "divider_tb.dat", freq_ghz,
                                          RELEASE, periods + 1)
    return counts, first_cycles, figures


def release_instants(freq_ghz, runs=FIRST_EDGE_RUNS, first=RELEASE):
    """Release times spread evenly over one prescaler period, two input cycles while cal holds it at 2."""
    if runs < 2 or freq_ghz <= 0:
        raise MeasureError("first-edge spread needs two runs or more at a positive rate")
    period = 2 / (freq_ghz * 1e9)
    return [first + k * period / runs for k in range(runs)]


def first_edge_spread(base, header, netlist, freq_ghz=POWER_GHZ, ratio=FIRST_EDGE_RATIO):
    """Least and most input cycles from release to the first divided edge over the release instants."""
    def first_edge(k, release):
        folder = pathlib.Path(base) / f"first_edge{k}"
        params = {"freq": f"{freq_ghz}e9", "ratio": ratio, "release": f"{release:.6e}", "periods": 0}
        run_deck(folder, header, netlist, "benches/divider_tb.sp", params)
        return first_edge_cycles(folder / "divider_tb.dat", freq_ghz, release)

    instants = release_instants(freq_ghz)
    with concurrent.futures.ThreadPoolExecutor(max_workers=FIRST_EDGE_PROCESSES) as pool:
        firsts = list(pool.map(first_edge, range(len(instants)), instants))
    return extremes(firsts)


# PRESCALER STEPS
def prescaler_counts(path):
    """Clock cycles between output edges once the first few output edges have passed."""
    table = waveform.read_table(path, ["time", "v(mid)", "v(clk)", "v(q)"])
    level = supply_level(table) / 2
    clock = waveform.crossings(table["time"], table["v(clk)"], level)
    divided = waveform.crossings(table["time"], table["v(q)"], level)[SETTLE_EDGES:]
    divided = divided[divided <= clock[-1]]
    if divided.size < 2:
        return []
    return cycles_between(clock, divided)


def prescaler_passes(folder, header, netlist, freq_ghz, mc, cal=0):
    params = {"freq": f"{freq_ghz}e9", "mc_level": mc, "cal_level": cal}
    run_deck(folder, header, netlist, "benches/prescaler23_tb.sp", params)
    counts = prescaler_counts(pathlib.Path(folder) / "prescaler23_tb.dat")
    return len(counts) >= MINIMUM_PERIODS and set(counts) == {3 if mc and not cal else 2}


def prescaler_fmax(base, header, netlist):
    results = []

    def step(freq_ghz):
        folder = base / f"prescaler_{freq_ghz:g}"
        passed = (prescaler_passes(folder, header, netlist, freq_ghz, 1)
                  and prescaler_passes(folder, header, netlist, freq_ghz, 0))
        results.append((freq_ghz, passed))
        return passed

    for freq_ghz in COARSE_GHZ:
        if not step(freq_ghz):
            break
    else:
        return toggle_limit(results)

    # Refine between the last pass and the first failure.
    highest = toggle_limit(results)
    for k in range(1, FINE_STEPS + 1):
        if not step(highest + k * FINE_GHZ):
            break
    return toggle_limit(results)


# CAL COUNTER
def cal_result(path):
    """Count read back at the end of the run, and clock edges inside the second enable burst."""
    bits = [f"v(cnt{k})" for k in range(9, -1, -1)]
    table = waveform.read_table(path, ["time", "v(mid)", "v(clk)", "v(en)"] + bits)
    vdd = supply_level(table)
    clock = waveform.crossings(table["time"], table["v(clk)"], vdd / 2)
    opens = waveform.crossings(table["time"], table["v(en)"], vdd / 2, rising=True)
    closes = waveform.crossings(table["time"], table["v(en)"], vdd / 2, rising=False)
    if opens.size != 2 or closes.size != 2:
        raise MeasureError(f"{opens.size} enable bursts in {path}, expected 2")
    applied = edges_in_window(clock, opens[1], closes[1])
    counted = count_value([table[name][-1] for name in bits], vdd)
    return counted, applied


def cal_error(folder, header, netlist, freq_ghz):
    params = {"freq": f"{freq_ghz}e9", "edges": CAL_EDGES}
    run_deck(folder, header, netlist, "benches/cal_counter_tb.sp", params)
    counted, applied = cal_result(pathlib.Path(folder) / "cal_counter_tb.dat")
    if applied != CAL_EDGES:
        raise MeasureError(f"cal bench applied {applied} edges, not {CAL_EDGES}")
    return counted - applied


# TOP RATE
def top_rate(ring_ghz, margin=TOP_MARGIN):
    """Highest input rate, the ring's fastest point with a margin, rounded up to 0.1 GHz."""
    if not np.isfinite(ring_ghz) or ring_ghz <= 0:
        raise MeasureError(f"ring rate of {ring_ghz} GHz")
    return math.ceil(round(10 * ring_ghz * (1 + margin), 6)) / 10


def ring_top_ghz(folder, header, netlist):
    """Band 0 at the top of the control window, from one ring run at the header's corner."""
    _, high = bench_ring.window(spicerun.supply_voltage(header))
    return float(bench_ring.probe(folder, header, netlist, [0], high)[0])


def measure(base_folder, header, netlist, corner, top_ghz=None):
    base = pathlib.Path(base_folder)
    top = top_ghz if top_ghz is not None else top_rate(ring_top_ghz(base / "ring_top", header, netlist))
    figures = {"div_top_ghz": top}

    # The cases are independent, so they run side by side, the longest first.
    with concurrent.futures.ThreadPoolExecutor(max_workers=MEASURE_PROCESSES) as pool:
        first_edge = pool.submit(first_edge_spread, base / "first_edge", header, netlist)
        power = pool.submit(divider_case, base / "div20_power", header, netlist, POWER_GHZ, 20, 2)
        div19 = pool.submit(divider_case, base / "div19", header, netlist, DIV19_GHZ, 19, 3)
        tops = [pool.submit(divider_case, base / f"div{ratio}_top", header, netlist, top, ratio, 2)
                for ratio in (10, 20)]
        fmax = pool.submit(prescaler_fmax, base, header, netlist)
        held = pool.submit(prescaler_passes, base / "prescaler_cal", header, netlist, 1.2 * top, 1, 1)
        cal = pool.submit(cal_error, base / "cal", header, netlist, top / 2)

        # DIVIDE BY 19
        counts, _, _ = div19.result()
        figures["div19_cycles_min"], figures["div19_cycles_max"] = extremes(counts)

        # HIGHEST RATE
        correct = True
        for ratio, job in zip((10, 20), tops):
            counts, _, _ = job.result()
            correct = correct and set(counts) == {ratio}
        figures["div_ok_max"] = 1 if correct else 0

        # POWER AND FIRST EDGE
        counts, first_cycles, deck = power.result()
        if set(counts) != {20}:
            raise MeasureError(f"power run divides by {counts}, not 20")
        if "power_mw" not in deck or "duty" not in deck:
            raise MeasureError("power run printed no power or duty cycle")
        figures["divider_power_mw"] = deck["power_mw"]
        figures["div_duty_pct"] = 100 * deck["duty"]
        figures["first_edge_offset_cycles"] = first_cycles - 20
        figures["first_edge_min_cycles"], figures["first_edge_max_cycles"] = first_edge.result()

        # PRESCALER AND CAL COUNTER
        figures["prescaler_fmax_ghz"] = fmax.result()
        figures["prescaler_cal_ok"] = 1 if held.result() else 0
        figures["cal_count_error"] = cal.result()
    return figures
