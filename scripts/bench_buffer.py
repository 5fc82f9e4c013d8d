import concurrent.futures
import math
import pathlib
import re

import numpy as np

import bench_divider
import spicerun
import waveform

DECK = "benches/cml2cmos_tb.sp"
WAVE = "cml2cmos_wave.dat"
COLUMNS = ["time", "v(vdd)", "v(in_p)", "v(in_n)", "v(clk_out)", "v(clk_div)", "i(vsupply)"]

# RATES
# Grid points below the ring's top rate at the bench's corner, then the top rate itself.
# The 5.0 GHz run, which gives power and delay, is kept even above a low top.
GRID_GHZ = (2.5, 5.0, 7.5, 10.0, 12.5)
POWER_GHZ = 5.0

HOLD_NS = 0.2
SETTLE_NS = 6.0
WINDOW_CYCLES = 16
DRIFT_LIMIT = 0.005
BAND = 0.05

# MISMATCH, AT THE TOP RATE
MISMATCH_SEEDS = range(16)
SIGMA_ONE_FIN = 0.015
MISMATCH_SETTLE_NS = 2.5  # balanced start, the coupling nodes begin settled
MISMATCH_WINDOW = 8

# The rates and the seeds are independent runs, and the buffer's planted fault reruns this bench
# alone at every corner, so they share a few processes.
PROCESSES = 4


class MeasureError(RuntimeError):
    pass


def cycle_duties(time, value, level):
    """Start time and high share of every whole period, from rising edge to rising edge."""
    rise = waveform.crossings(time, value, level, rising=True)
    fall = waveform.crossings(time, value, level, rising=False)
    if rise.size < 2:
        raise MeasureError(f"{rise.size} rising edges, need at least 2")
    starts, shares = [], []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period at {start:.4g} s")
        starts.append(start)
        shares.append((inside[0] - start) / (stop - start))
    return np.array(starts), np.array(shares)


def settled_duty(shares, window=WINDOW_CYCLES, drift_limit=DRIFT_LIMIT):
    """Mean share over the last window, after checking that it no longer moves."""
    shares = np.asarray(shares, dtype=float)
    if shares.size < 2 * window:
        raise MeasureError(f"{shares.size} periods, need {2 * window}")
    last = shares[-window:].mean()
    before = shares[-2 * window:-window].mean()
    if abs(last - before) > drift_limit:
        raise MeasureError(f"duty still moving, {before:.4f} then {last:.4f}")
    return float(last)


def settle_time(starts, shares, origin, band=BAND):
    """Time from origin until every later period stays within band of one half."""
    starts = np.asarray(starts, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if starts.size == 0 or starts.shape != shares.shape:
        raise MeasureError("no periods to judge settling")
    outside = np.nonzero(np.abs(shares - 0.5) > band)[0]
    if outside.size == 0:
        return float(starts[0] - origin)
    if outside[-1] == shares.size - 1:
        return math.inf
    return float(starts[outside[-1] + 1] - origin)


def worst_duty(values):
    """The duty farthest from one half."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError(f"no usable duty in {values}")
    return max(values, key=lambda v: abs(v - 0.5))


def mean_power(time, current, voltage, start, stop):
    """Mean power drawn from a supply over [start, stop], with current into its positive pin."""
    time, current = waveform.check_trace(time, current)
    _, voltage = waveform.check_trace(time, voltage)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s outside the trace")
    grid = np.linspace(start, stop, 20001)
    power = -np.interp(grid, time, current) * np.interp(grid, time, voltage)
    return float(np.trapezoid(power, grid) / (stop - start))


def mean_delay(time, difference, output, level, window):
    """Mean delay from the rising differential input crossing to the next rising output edge."""
    start = waveform.crossings(time, difference, 0.0, rising=True)[-window - 1:-1]
    edges = waveform.crossings(time, output, level, rising=True)
    if start.size < window:
        raise MeasureError(f"{start.size} input edges, need {window}")
    delays = []
    for t in start:
        later = edges[edges > t]
        if later.size == 0:
            raise MeasureError(f"no output edge after the input edge at {t:.4g} s")
        delays.append(later[0] - t)
    return float(np.mean(delays))


def with_mismatch(netlist, seed, sigma=SIGMA_ONE_FIN):
    """The netlist with a threshold offset of sigma/sqrt(nfin) on every device of cml2cmos."""
    pattern = r"^\.subckt\s+cml2cmos\s.*?^\.ends\b[^\n]*"
    match = re.search(pattern, netlist, flags=re.M | re.S | re.I)
    if not match:
        raise MeasureError("no cml2cmos subcircuit in the netlist")
    rng = np.random.default_rng(seed)
    count = 0

    def offset(device):
        nonlocal count
        count += 1
        nfin = int(device.group(2))
        shift = rng.normal(0.0, sigma / math.sqrt(nfin))
        return f"{device.group(1)}nfin={nfin} delvtrand={shift:.6f}"

    block = match.group(0)
    if "delvtrand" in block.lower():
        raise MeasureError("cml2cmos already carries delvtrand")
    varied = re.sub(r"^(N\S+\s[^$\n]*?)nfin=(\d+)", offset, block, flags=re.M | re.I)
    if count == 0:
        raise MeasureError("no devices with nfin in cml2cmos")
    return netlist[:match.start()] + varied + netlist[match.end():]


def analyse(table, freq, hold, window=WINDOW_CYCLES):
    vdd = float(np.mean(table["v(vdd)"]))
    level = vdd / 2
    time = table["time"]
    figures = {}

    # DUTY AND SETTLING
    for name in ("out", "div"):
        starts, shares = cycle_duties(time, table[f"v(clk_{name})"], level)
        figures[f"duty_{name}"] = settled_duty(shares, window)
        figures[f"settle_{name}_s"] = settle_time(starts, shares, hold)

    # DELAY AND POWER
    difference = table["v(in_p)"] - table["v(in_n)"]
    figures["delay_s"] = mean_delay(time, difference, table["v(clk_out)"], level, window)
    stop = waveform.crossings(time, difference, 0.0, rising=True)[-1]
    start = stop - window / freq
    figures["power_w"] = mean_power(time, table["i(vsupply)"], table["v(vdd)"], start, stop)
    return figures


def run_frequency(folder, header, netlist, ghz, balanced=False, settle_ns=SETTLE_NS,
                  window=WINDOW_CYCLES):
    freq = ghz * 1e9
    cycles = math.ceil((settle_ns * 1e-9) * freq) + 2 * window
    folder = spicerun.prepare(folder, header, netlist)
    params = {"freq": f"{freq:.6g}", "cycles": cycles, "hold": f"{HOLD_NS}n",
              "balanced": int(balanced)}
    spicerun.run(DECK, folder, params)
    table = waveform.read_table(folder / WAVE, COLUMNS)
    return analyse(table, freq, HOLD_NS * 1e-9, window)


def rates(top_ghz, grid=GRID_GHZ, power_ghz=POWER_GHZ):
    """Grid points below the top rate, the top rate and the power rate, in rising order."""
    top_ghz = float(top_ghz)
    if not math.isfinite(top_ghz) or top_ghz <= grid[0]:
        raise MeasureError(f"top rate of {top_ghz} GHz, need more than {grid[0]} GHz")
    return sorted({ghz for ghz in grid if ghz < top_ghz} | {top_ghz, power_ghz})


def run_mismatch(base, header, netlist, ghz, pool):
    runs = [pool.submit(run_frequency, pathlib.Path(base) / f"seed{seed}", header, with_mismatch(netlist, seed), ghz,
                        balanced=True, settle_ns=MISMATCH_SETTLE_NS, window=MISMATCH_WINDOW)
            for seed in MISMATCH_SEEDS]
    return [run.result() for run in runs]


def summary(results, top_ghz, seeds):
    """Printed figures from the runs by rate, the top rate and the seeded runs at the top rate."""
    if top_ghz not in results or POWER_GHZ not in results:
        raise MeasureError(f"no run at the top rate {top_ghz} GHz or at {POWER_GHZ} GHz")
    if not seeds:
        raise MeasureError("no mismatch seeds")
    figures = {"buffer_top_ghz": top_ghz}
    for ghz, result in results.items():
        tags = ["top"] if ghz == top_ghz else []
        if ghz in GRID_GHZ:
            tags.append(f"{ghz:g}ghz".replace(".", "p"))
        for tag in tags:
            figures[f"duty_out_pct_{tag}"] = 100 * result["duty_out"]
            figures[f"duty_div_pct_{tag}"] = 100 * result["duty_div"]
            figures[f"buffer_settle_ns_{tag}"] = 1e9 * max(result["settle_out_s"], result["settle_div_s"])

    for name in ("out", "div"):
        worst = worst_duty(result[f"duty_{name}"] for result in results.values())
        figures[f"duty_{name}_pct"] = 100 * worst
        figures[f"duty_{name}_deviation_pct"] = 100 * abs(worst - 0.5)

    for name in ("out", "div"):
        worst = worst_duty(result[f"duty_{name}"] for result in seeds)
        figures[f"duty_{name}_mismatch_pct"] = 100 * worst
        figures[f"duty_{name}_mismatch_deviation_pct"] = 100 * abs(worst - 0.5)

    figures["buffer_settle_ns"] = 1e9 * max(max(result["settle_out_s"], result["settle_div_s"])
                                            for result in results.values())
    figures["buffer_delay_ps"] = 1e12 * results[POWER_GHZ]["delay_s"]
    figures["buffer_power_mw"] = 1e3 * results[POWER_GHZ]["power_w"]
    return figures


def measure(base_folder, header, netlist, corner, top_ghz=None):
    base = pathlib.Path(base_folder)
    if top_ghz is None:
        top_ghz = bench_divider.top_rate(bench_divider.ring_top_ghz(base / "ring_top", header, netlist))
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        runs = {ghz: pool.submit(run_frequency, base / f"f{ghz:g}ghz", header, netlist, ghz)
                for ghz in rates(top_ghz)}
        seeds = run_mismatch(base / "mismatch", header, netlist, top_ghz, pool)
        results = {ghz: run.result() for ghz, run in runs.items()}
    return summary(results, top_ghz, seeds)
