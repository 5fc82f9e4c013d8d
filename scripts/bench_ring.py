import concurrent.futures
import pathlib
import re
import resource
import threading

import numpy as np

import bench_window
import model_params
import spicerun


class BenchError(RuntimeError):
    pass


BAND_COUNT = 32
WINDOW_MARGIN = 0.20
FINE_BANDS = (0, 15, 31)
FINE_DIVISIONS = 16
TARGET_GHZ = 5.0
CHANNEL_LOW_GHZ = 2.5
COUNT_ERROR = 0.0125

# CALIBRATION, AS THE LOGIC RUNS IT
REF_GHZ = 0.25
CHANNELS = 11  # channel c runs at 2.5 + 0.25c GHz with N = 10 + c


def rtl_constant(path, name):
    """Value of an integer parameter or localparam in the logic's source, so the bench follows
    the logic's search and trim rather than a copy of them."""
    text = (spicerun.ROOT / path).read_text()
    found = re.findall(rf"\b(?:local)?param(?:eter)?\s+int\s+{name}\s*=\s*(\d+)\s*[;,]", text)
    if len(found) != 1:
        raise BenchError(f"{path} sets {name} {len(found)} times, not once")
    return int(found[0])


SEARCH_WINDOW = rtl_constant("rtl/pll_ctrl.sv", "SEARCH_WINDOW")  # reference cycles of a search count of fvco/2
TRIM_WINDOW = rtl_constant("rtl/ctrl_calibration.sv", "TRIM_WINDOW")  # reference cycles of each tap count
BAND_TIE = rtl_constant("rtl/ctrl_calibration.sv", "BAND_TIE")  # slower band kept only if nearer by more
LOCAL_STEP = 0.010  # either side of a lock point, as the model's gain check reads the deck
COUNT_SLIP = 2  # the two tap counts are each whole edges, so their difference is off by up to two
PROCESSES = 2
GRID_PROCESSES = 8  # the model's grid is the longest sweep, and both model benches wait on it
RING_DECK = "benches/ring_vco_tb.sp"
POINTS_FILE = "ring_vco_points.spice"  # the deck includes it
START_DECK = "benches/ring_start_tb.sp"

# EXPECTED PERIODS
# The decks size their runs in cycles of each band's longest period, at vctrl = 0, so a ring
# slower than that gives too few edges at the last point, and reads that run into the next
# point's ramp at the others. A probe of bands 0 and 31 measures both ends at the run's own
# corner; the probe itself is sized for a ring twice as slow as any corner's, with a finer
# step. The bands between are not a geometric series of the two ends: the switched capacitors
# are binary, and at ss band 7 ran 19% slower than that series (make crossings on commit
# d6d8ea7), so a second probe sized from the ends measures every fourth band, and the deck's
# period of each band is interpolated geometrically between the probed ones, within 1.7% of
# the ring at the ss and ff points of those crossings.
PROBE_PERIODS = (500e-12, 3000e-12)
PROBE_STEPS = 200  # band 0 at ff starts near 15 GHz, so 2.5 ps steps of the 500 ps period
PROBE_RUNIN = 4  # cycles before the read: the unsettled ring is slower, so its period errs long
SHAPE_BANDS = (4, 8, 12, 16, 20, 24, 28)
SHAPE_MARGIN = 0.30  # over the ends' geometric series, which band 7 exceeds by 19% at ss
SHAPE_STEPS = 50
PERIOD_MARGIN = 0.05

# BETWEEN THE THRESHOLDS
WINDOW_POINTS = 11
SUPPLY_ENDS = (0.665, 0.735)

START_THRESHOLD = 0.6
START_SETTLED = 0.10


# PURE PARTS

def window(vdd):
    return WINDOW_MARGIN, vdd - WINDOW_MARGIN


def band_mask(bands):
    mask = 0
    for band in bands:
        if not 0 <= band < BAND_COUNT or int(band) != band:
            raise BenchError(f"band {band} is not a code 0..{BAND_COUNT - 1}")
        mask |= 1 << int(band)
    return mask


def records_from_figures(figures, fields=("band", "vctrl", "freq_ghz", "swing_v", "current_ua")):
    """One record a point from the indexed lines the decks print."""
    if "points" in figures:
        count = figures["points"]
    elif "cases" in figures:
        count = figures["cases"]
    else:
        raise BenchError("deck printed no point count")
    if count < 1 or count != int(count):
        raise BenchError(f"deck printed a point count of {count}")
    records = []
    for index in range(int(count)):
        record = {}
        for field in fields:
            key = f"{field}_{index}"
            if key not in figures:
                raise BenchError(f"deck printed no {key}")
            value = figures[key]
            if not np.isfinite(value):
                raise BenchError(f"{key} is not finite")
            record[field] = value
        records.append(record)
    return records


def assemble(records, bands, vctrls, field="freq_ghz", tolerance=1e-6):
    """Table of one field, a row a band and a column a vctrl, each cell filled exactly once."""
    table = np.full((len(bands), len(vctrls)), np.nan)
    for record in records:
        rows = [i for i, band in enumerate(bands) if band == record["band"]]
        columns = [j for j, vctrl in enumerate(vctrls) if abs(vctrl - record["vctrl"]) < tolerance]
        if not rows or not columns:
            raise BenchError(f"point at band {record['band']}, vctrl {record['vctrl']} was not asked for")
        for i in rows:
            for j in columns:
                if not np.isnan(table[i, j]):
                    raise BenchError(f"band {bands[i]}, vctrl {vctrls[j]} measured twice")
                table[i, j] = record[field]
    if np.isnan(table).any():
        i, j = np.argwhere(np.isnan(table))[0]
        raise BenchError(f"band {bands[i]}, vctrl {vctrls[j]} was not measured")
    if field == "freq_ghz" and (table <= 0).any():
        raise BenchError("a point has no oscillation")
    return table


def check_table(bands, table):
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] != len(bands) or table.shape[1] < 2:
        raise BenchError(f"band table of shape {table.shape} for {len(bands)} bands")
    if not np.all(np.isfinite(table)) or (table <= 0).any():
        raise BenchError("band table holds a missing or non-positive frequency")
    if len(set(bands)) != len(bands):
        raise BenchError("a band appears twice in the table")
    return table


def band_ranges(bands, table):
    """Lowest and highest frequency of each band inside the window, in band-code order."""
    table = check_table(bands, table)
    order = np.argsort(bands)
    return np.asarray(bands)[order], table.min(axis=1)[order], table.max(axis=1)[order]


def f_low(bands, table):
    return float(band_ranges(bands, table)[1].min())


def f_high(bands, table):
    return float(band_ranges(bands, table)[2].max())


def overlap_pct(bands, table):
    """Least overlap of neighbouring band codes, as a share of the narrower band."""
    codes, low, high = band_ranges(bands, table)
    if codes.size < 2:
        raise BenchError("overlap needs two bands")
    worst = np.inf
    for k in range(codes.size - 1):
        narrower = min(high[k] - low[k], high[k + 1] - low[k + 1])
        if narrower <= 0:
            raise BenchError(f"band {codes[k]} or {codes[k + 1]} does not tune")
        shared = min(high[k], high[k + 1]) - max(low[k], low[k + 1])
        worst = min(worst, 100.0 * shared / narrower)
    return float(worst)


def steps_and_spans(bands, table):
    """Relative step from each band to the next code and each band's fine span, in percent.
    A band's position is the geometric mean of its ends."""
    codes, low, high = band_ranges(bands, table)
    spans = 100.0 * (high / low - 1.0)
    steps = 100.0 * np.abs(np.diff(0.5 * np.log(low * high)))
    return codes, steps, spans


def chord_gain(vctrls, freqs, vdd):
    """Relative gain between the vdd/3 and 2vdd/3 taps, in 1/V."""
    low, high = (np.interp(vdd * k / 3, vctrls, freqs) for k in (1, 2))
    return float((high - low) / (np.interp(vdd / 2, vctrls, freqs) * vdd / 3))


def linearity_pct(vctrls, freqs, vdd, reach):
    """Worst local gain against the chord of the outer taps, where the frequency lies within
    reach (a share) of the middle-tap frequency."""
    vctrls = np.asarray(vctrls, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if vctrls.size < 5 or np.any(np.diff(vctrls) <= 0) or not np.all(np.isfinite(freqs)):
        raise BenchError("gain linearity needs an increasing vctrl sweep of five points or more")
    chord = (np.interp(2 * vdd / 3, vctrls, freqs) - np.interp(vdd / 3, vctrls, freqs)) / (vdd / 3)
    if chord == 0:
        raise BenchError("band does not tune")
    middle = np.interp(vdd / 2, vctrls, freqs)
    local = np.gradient(freqs, vctrls)
    near = np.abs(freqs / middle - 1.0) <= reach
    near[0] = near[-1] = False
    if not near.any():
        raise BenchError("no sweep point near the middle tap")
    return float(100.0 * np.max(np.abs(local[near] / chord - 1.0)))


def crossing(vctrls, freqs, target):
    """vctrl at which a monotonic sweep passes the target frequency."""
    vctrls = np.asarray(vctrls, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    rising = freqs[-1] > freqs[0]
    order = np.argsort(freqs)
    if not (np.all(np.diff(freqs) > 0) or np.all(np.diff(freqs) < 0)):
        raise BenchError("sweep is not monotonic")
    if not freqs.min() <= target <= freqs.max():
        raise BenchError(f"{target} GHz is outside the sweep")
    value = float(np.interp(target, freqs[order], vctrls[order]))
    return value, rising


def pick_band(bands, table, target):
    """Band holding the target nearest the geometric mean of its ends."""
    codes, low, high = band_ranges(bands, table)
    holding = [k for k in range(codes.size) if low[k] <= target <= high[k]]
    if not holding:
        raise BenchError(f"no band holds {target} GHz")
    best = min(holding, key=lambda k: abs(np.log(low[k] * high[k] / target ** 2)))
    return int(codes[best])


def start_verdict(case, vdd):
    """1 when a case shows a settled differential oscillation of full amplitude, else 0."""
    threshold = START_THRESHOLD * vdd
    early = min(case["early_high"], -case["early_low"])
    final = min(case["final_high"], -case["final_low"])
    if final < threshold or early < threshold:
        return 0
    if abs(early - final) > START_SETTLED * final:
        return 0
    return 1


# RUNS

def deck_periods(codes, freqs, margin=PERIOD_MARGIN):
    """Deck period in seconds of every band, from the probed bands' slowest frequencies in GHz,
    geometric between neighbouring probed bands, with the margin."""
    codes = [int(code) for code in codes]
    freqs = np.asarray(freqs, dtype=float)
    if len(codes) != freqs.size or sorted(set(codes)) != codes or codes[0] != 0 or codes[-1] != BAND_COUNT - 1:
        raise BenchError(f"probed bands {codes} do not run in order from 0 to {BAND_COUNT - 1}")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise BenchError(f"probed frequencies of {freqs.tolist()} GHz")
    logs = np.interp(np.arange(BAND_COUNT), codes, np.log(1 / (freqs * 1e9)))
    return [float((1 + margin) * np.exp(value)) for value in logs]


def geometric_periods(fast, slow, codes):
    """Periods of the given bands on the geometric series from band 0's to band 31's."""
    return {int(code): fast * (slow / fast) ** (int(code) / (BAND_COUNT - 1)) for code in codes}


def points_text(vctrls, periods):
    """The deck's points and each band's expected period, as the .csparam lines of
    ring_vco_points.spice."""
    vctrls = [float(vctrl) for vctrl in vctrls]
    if not vctrls or not all(np.isfinite(vctrls)):
        raise BenchError("the ring deck needs one finite vctrl or more")
    if not periods or not all(np.isfinite(float(p)) and float(p) > 0 for p in periods.values()):
        raise BenchError("the ring deck needs a positive period for each band")
    lines = [f".csparam vctrl_count={len(vctrls)}"]
    lines += [f".csparam vctrl_{k}={vctrl:.6f}" for k, vctrl in enumerate(vctrls)]
    lines += [f".csparam period_{code}={float(periods[code]):.4e}" for code in sorted(periods)]
    return "\n".join(lines) + "\n"


def deck_job(folder, params, vctrls, periods):
    """A (deck, folder, params) job of the ring deck, its points and periods written into the
    folder."""
    (pathlib.Path(folder) / POINTS_FILE).write_text(points_text(vctrls, periods))
    return RING_DECK, folder, params


def run_deck(folder, params, vctrls, periods):
    """Figures of one staircase of the ring deck over vctrls."""
    return spicerun.run(*deck_job(folder, params, vctrls, periods))[0]


def probe(folder, header, netlist, bands, vctrl, periods=None, steps=PROBE_STEPS):
    """Frequency in GHz of each band at one vctrl, from one short run sized for a slow ring
    unless periods are given."""
    spicerun.prepare(folder, header, netlist)
    if periods is None:
        periods = geometric_periods(*PROBE_PERIODS, bands)
    params = {"band_mask": band_mask(bands), "cycle_steps": steps, "runin_cycles": PROBE_RUNIN}
    figures = run_deck(folder, params, [vctrl], {int(band): periods[int(band)] for band in bands})
    return assemble(records_from_figures(figures), list(bands), [vctrl])[:, 0]


_PROBED = {}
_PROBING = threading.Lock()


def expected_periods(base, header, netlist):
    """Expected period of every band at the header's corner, probed once for each header and
    netlist, also when several sweeps start at once."""
    key = (header, netlist)
    with _PROBING:
        if key not in _PROBED:
            ends = [0, BAND_COUNT - 1]
            slowest = probe(pathlib.Path(base) / "probe", header, netlist, ends, 0.0)
            series = geometric_periods(1 / (slowest[0] * 1e9), 1 / (slowest[1] * 1e9), SHAPE_BANDS)
            sized = {code: (1 + SHAPE_MARGIN) * period for code, period in series.items()}
            shape = probe(pathlib.Path(base) / "probe_shape", header, netlist, SHAPE_BANDS, 0.0,
                          periods=sized, steps=SHAPE_STEPS)
            codes = [0, *SHAPE_BANDS, BAND_COUNT - 1]
            _PROBED[key] = deck_periods(codes, [slowest[0], *shape, slowest[1]])
        return _PROBED[key]


def _run_jobs(jobs, processes=None):
    """Run (deck, folder, params) jobs, PROCESSES at a time, and return their figures in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=processes or PROCESSES) as pool:
        futures = [pool.submit(spicerun.run, deck, folder, params) for deck, folder, params in jobs]
        return [future.result()[0] for future in futures]


def sweep(base, header, netlist, corner, bands, vctrls, name="bands", processes=None):
    """Records of every (band, vctrl) point, the bands split over as many runs as run at once
    (PROCESSES unless given), each band one staircase over the vctrls in the order given."""
    bands = [int(band) for band in bands]
    vctrls = [round(float(vctrl), 6) for vctrl in vctrls]
    band_mask(bands)
    if not vctrls:
        raise BenchError("no vctrl asked for")
    if len(set(vctrls)) != len(vctrls):
        raise BenchError("a vctrl is asked for twice")
    periods = expected_periods(base, header, netlist)

    jobs = []
    runs = processes or PROCESSES
    groups = [bands[k::runs] for k in range(runs)]
    for g, group in enumerate(group for group in groups if group):
        folder = pathlib.Path(base) / f"{name}_{g}"
        spicerun.prepare(folder, header, netlist)
        params = {"band_mask": band_mask(group)}
        jobs.append(deck_job(folder, params, vctrls, {band: periods[band] for band in group}))
    records = []
    for figures in _run_jobs(jobs, processes):
        records += records_from_figures(figures)
    return records


def band_table(base, header, netlist, corner, bands, vctrls):
    records = sweep(base, header, netlist, corner, bands, vctrls, name="table")
    return assemble(records, list(bands), list(vctrls))


def start_cases(base, header, netlist, corner):
    vdd = spicerun.supply_voltage(header)
    low, high = window(vdd)
    periods = expected_periods(base, header, netlist)
    folder = spicerun.prepare(pathlib.Path(base) / "start", header, netlist)
    params = {"vctrl_low": low, "vctrl_high": high,
              "period_fast": f"{periods[0]:.4e}", "period_slow": f"{periods[BAND_COUNT - 1]:.4e}"}
    figures = _run_jobs([(START_DECK, folder, params)])[0]
    return records_from_figures(figures, fields=(
        "band", "vctrl", "en_high", "imbalance",
        "early_high", "early_low", "final_high", "final_low"))


def window_figures(bands, ends, low, high):
    """Range, overlap, steps and gain of every band from its frequencies at the window ends."""
    figures = {"f_low_ghz": f_low(bands, ends), "f_high_ghz": f_high(bands, ends),
               "overlap_pct": overlap_pct(bands, ends)}
    _, steps, spans = steps_and_spans(bands, ends)
    figures["band_step_max_pct"] = float(steps.max())
    figures["fine_span_min_pct"] = float(spans.min())
    figures["span_margin_min_pct"] = float(np.min(spans[:-1] - steps))
    gains = np.log(ends[:, 1] / ends[:, 0]) / (high - low)
    figures["gain_rel_min_per_v"] = float(np.min(np.abs(gains)))
    return figures, steps


def grid_figures(base, header, netlist, corner):
    """Every band over the model's grid, written as the ring table, and the window figures.
    The window ends are points of the grid, so the window figures come from the same table."""
    vdd = spicerun.supply_voltage(header)
    low, high = window(vdd)
    bands = list(range(BAND_COUNT))
    grid = model_params.ring_grid(vdd)
    records = sweep(base, header, netlist, corner, bands, grid, name="grid", processes=GRID_PROCESSES)
    table = assemble(records, bands, grid)
    model_params.write_ring_table(pathlib.Path(base) / model_params.RING_TABLE, vdd, bands, grid, table)
    ends = table[:, [grid.index(low), grid.index(high)]]
    return window_figures(bands, ends, low, high)[0]


def search_bands(freqs_ghz, target_ghz, spread=1):
    """Bands that the band search can select on its way to the slowest band at or above the
    target, and on the way to each band within spread of it, with the neighbour that it counts
    last. The frequencies are one a band in code order, at the middle tap."""
    fast = [band for band, freq in enumerate(freqs_ghz) if freq >= target_ghz]
    kept = max(fast) if fast else -1
    bands = {0}
    for final in range(kept - spread, kept + spread + 1):
        if not -1 <= final < BAND_COUNT:
            continue
        prefix = 0
        for bit in (16, 8, 4, 2, 1):
            bands.add(prefix | bit)
            if prefix | bit <= final:
                prefix |= bit
        bands.update(band for band in (final, final + 1) if 0 <= band < BAND_COUNT)
    return sorted(bands)


def loop_grid(base, header, netlist, corner, target_ghz, processes=GRID_PROCESSES):
    """The model's grid for the bands that the search can reach for one target, from a first
    sweep of every band at the middle of the window, as the ring table of those bands."""
    vdd = spicerun.supply_voltage(header)
    grid = model_params.ring_grid(vdd)
    middle = min(grid, key=lambda vctrl: abs(vctrl - vdd / 2))
    records = sweep(base, header, netlist, corner, list(range(BAND_COUNT)), [middle], name="middle",
                    processes=processes)
    freqs = assemble(records, list(range(BAND_COUNT)), [middle])[:, 0]
    bands = search_bands(freqs, target_ghz)
    grid_rows(base, header, netlist, corner, bands, processes)
    return {"ring_bands_tabled": len(bands)}


def grid_rows(base, header, netlist, corner, bands, processes=GRID_PROCESSES):
    """Adds the model's grid of the given bands to the ring table in the folder, or starts it."""
    vdd = spicerun.supply_voltage(header)
    grid = model_params.ring_grid(vdd)
    path = pathlib.Path(base) / model_params.RING_TABLE
    rows = {}
    if path.exists():
        _, _, table, kept = model_params.check_ring(model_params.read_json(path))
        rows = {band: list(row / 1e9) for band, row in zip(kept, table)}
    new = [band for band in bands if band not in rows]
    if new:
        name = "grid_" + "_".join(str(band) for band in new) if len(new) < 4 else "grid"
        records = sweep(base, header, netlist, corner, new, grid, name=name, processes=processes)
        rows.update(zip(new, assemble(records, new, grid)))
    ordered = sorted(rows)
    model_params.write_ring_table(path, vdd, ordered, grid, [rows[band] for band in ordered], partial=True)
    return ordered


def end_band(bands, ends, target):
    """1 when the band that holds the target has a faster and a slower neighbour, else 0."""
    try:
        band = pick_band(bands, ends, target)
    except BenchError:
        return -1, 0
    return band, 1 if 0 < band < BAND_COUNT - 1 else 0


def band_ends(base, header, netlist, corner, middle=False):
    """Every band at the window ends, its window figures and the bands of the end channels, and
    with middle, every band at the middle tap too."""
    vdd = spicerun.supply_voltage(header)
    low, high = window(vdd)
    bands = list(range(BAND_COUNT))

    # EVERY BAND AT THE WINDOW ENDS
    points = [low, vdd / 2, high] if middle else [low, high]
    records = sweep(base, header, netlist, corner, bands, points, name="ends")
    table = assemble(records, bands, points)
    ends = table[:, [0, -1]]
    figures, steps = window_figures(bands, ends, low, high)

    # BANDS OF THE END CHANNELS
    inner = []
    for target, name in ((TARGET_GHZ, "band_5g"), (CHANNEL_LOW_GHZ, "band_2g5")):
        figures[name], held = end_band(bands, ends, target)
        inner.append(held)
    figures["end_bands_inner"] = min(inner)
    middles = table[:, 1] if middle else None
    return figures, bands, ends, steps, middles


def channel_targets():
    """Channel, divide ratio and frequency in GHz of every channel."""
    return [(c, 10 + c, 2.5 + 0.25 * c) for c in range(CHANNELS)]


def search_band(middles_ghz, divide):
    """The band that the search keeps for a divide ratio, from every band's frequency at the
    middle tap in code order: the slowest band whose count reaches the target, or its slower
    neighbour where that one counts nearer by more than BAND_TIE."""
    counts = [int(np.floor(SEARCH_WINDOW / 2 * f / REF_GHZ)) for f in middles_ghz]
    target = SEARCH_WINDOW / 2 * divide
    reaching = [band for band, count in enumerate(counts) if count >= target]
    if not reaching:
        raise BenchError(f"no band reaches the target count of N = {divide} at the middle tap")
    kept = max(reaching)
    if kept == len(counts) - 1:
        return kept
    if abs(counts[kept] - target) <= abs(counts[kept + 1] - target) + BAND_TIE:
        return kept
    return kept + 1


def fall_figures(bands, vctrls, table):
    """Largest relative fall between neighbouring points of any band's sweep, with where."""
    worst = (-np.inf, None, None)
    for band, row in zip(bands, table):
        falls = 100.0 * (row[:-1] - row[1:]) / row[:-1]
        k = int(np.argmax(falls))
        if falls[k] > worst[0]:
            worst = (float(falls[k]), band, vctrls[k + 1])
    return {"ring_fall_pct": worst[0], "ring_fall_band": float(worst[1]), "ring_fall_vctrl_v": float(worst[2])}


def lock_point(vctrls, freqs, vdd, target_ghz):
    """vctrl at which a band's sweep passes a channel's frequency, on the window and the points
    either side of it."""
    low, high = window(vdd)
    vctrls = np.asarray(vctrls, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    inside = np.flatnonzero((vctrls >= low - 1e-9) & (vctrls <= high + 1e-9))
    inside = np.arange(max(inside[0] - 1, 0), min(inside[-1] + 2, vctrls.size))
    return crossing(vctrls[inside], freqs[inside], target_ghz)[0]


def trim_figures(vctrls, freqs, vdd, target_ghz, local_ghz_per_v):
    """The gain that the trim infers from its two tap counts at their worst slip against the
    ring's local gain at the lock point, and the span left either side of the lock point. The
    sweep holds both taps and both rails."""
    vctrls = np.asarray(vctrls, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    taps = (vdd / 3, 2 * vdd / 3)
    tap_freqs = [float(freqs[int(np.argmin(np.abs(vctrls - tap)))]) for tap in taps]
    counts = TRIM_WINDOW / 2 / REF_GHZ * (tap_freqs[1] - tap_freqs[0])
    per_count = REF_GHZ / (TRIM_WINDOW / 2) / (taps[1] - taps[0])
    inferred = [(counts + slip) * per_count for slip in (-COUNT_SLIP, COUNT_SLIP)]
    error = max(abs(gain / local_ghz_per_v - 1) for gain in inferred)
    return {"chord_ghz_per_v": counts * per_count, "trim_counts": counts, "error_pct": 100.0 * error,
            "span_below_pct": 100.0 * (1 - freqs[0] / target_ghz),
            "span_above_pct": 100.0 * (freqs[-1] / target_ghz - 1)}


def local_gains(base, header, netlist, locks):
    """The ring deck's gain in GHz/V at each (band, vctrl), from its points LOCAL_STEP either
    side, one staircase a band."""
    by_band = {}
    for band, vctrl in locks:
        by_band.setdefault(band, set()).update(round(vctrl + k * LOCAL_STEP, 6) for k in (-1, 1))

    def band_row(band):
        points = sorted(by_band[band])
        records = sweep(base, header, netlist, None, [band], points, name=f"local_{band}", processes=1)
        return dict(zip(points, assemble(records, [band], points)[0]))

    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        rows = dict(zip(sorted(by_band), pool.map(band_row, sorted(by_band))))
    return [float((rows[band][round(vctrl + LOCAL_STEP, 6)] - rows[band][round(vctrl - LOCAL_STEP, 6)])
                  / (2 * LOCAL_STEP)) for band, vctrl in locks]


# BETWEEN THE THRESHOLDS
def window_gain_error(vctrls, freqs):
    """Worst secant gain between neighbouring points against the chord of the end points, in
    percent, and the vctrl at the middle of that secant."""
    vctrls = np.asarray(vctrls, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if vctrls.size < 3 or vctrls.shape != freqs.shape or np.any(np.diff(vctrls) <= 0):
        raise BenchError("the window's gain needs an increasing vctrl sweep of three points or more")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise BenchError("the window's sweep holds a missing or non-positive frequency")
    chord = (freqs[-1] - freqs[0]) / (vctrls[-1] - vctrls[0])
    if chord <= 0:
        raise BenchError("band does not tune between the thresholds")
    errors = 100.0 * np.abs(np.diff(freqs) / np.diff(vctrls) / chord - 1.0)
    k = int(np.argmax(errors))
    return float(errors[k]), float(0.5 * (vctrls[k] + vctrls[k + 1]))


def span_margins(bands, ends):
    """Each band's span between the thresholds less the larger of its neighbouring steps, in
    percent, in band-code order."""
    codes, steps, spans = steps_and_spans(bands, ends)
    larger = np.maximum(np.r_[steps[0], steps], np.r_[steps, steps[-1]])
    return codes, spans - larger


def window_at_supply(base, header, netlist, corner, supply, fractions):
    """Gain error and span margin between the thresholds with the supply moved: every band at the
    thresholds and the middle tap, then WINDOW_POINTS points over the bands that the search keeps
    for the eleven channels at that supply and the bands of FINE_BANDS."""
    moved = spicerun.header_at(header, supply)
    low, high = (round(fraction * supply, 6) for fraction in fractions)
    bands = list(range(BAND_COUNT))
    points = [low, round(supply / 2, 6), high]
    table = assemble(sweep(base, moved, netlist, corner, bands, points, name="ends"), bands, points)
    codes, margins = span_margins(bands, table[:, [0, 2]])
    k = int(np.argmin(margins))
    figures = {"span_margin_pct": float(margins[k]), "span_margin_band": float(codes[k])}

    kept = sorted({search_band(table[:, 1], divide) for _, divide, _ in channel_targets()} | set(FINE_BANDS))
    even = [round(low + (high - low) * k / (WINDOW_POINTS - 1), 6) for k in range(WINDOW_POINTS)]
    rows = assemble(sweep(base, moved, netlist, corner, kept, even, name="gain"), kept, even)
    errors = [window_gain_error(even, row) for row in rows]
    k = int(np.argmax([error for error, _ in errors]))
    figures.update({"gain_error_pct": errors[k][0], "gain_error_band": float(kept[k]),
                    "gain_error_vctrl_v": errors[k][1], "bands": float(len(kept))})
    return figures


def window_between_thresholds(base, header, netlist, corner):
    """The worst gain error and span margin between the thresholds, which the window comparators'
    subcircuit in the netlist sets, over both ends of the supply range, each supply in a folder
    of its own, both at once."""
    design = bench_window.fractions(netlist)
    fractions = design["low_fraction"], design["high_fraction"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SUPPLY_ENDS)) as pool:
        results = dict(zip(SUPPLY_ENDS, pool.map(
            lambda supply: window_at_supply(pathlib.Path(base) / f"supply_{supply:g}", header, netlist, corner,
                                            supply, fractions), SUPPLY_ENDS)))
    figures = {"window_low_fraction": fractions[0], "window_high_fraction": fractions[1]}
    for key, pick, name in (("gain_error_pct", max, "window_gain_error"), ("span_margin_pct", min, "window_span_margin")):
        supply = pick(results, key=lambda s: results[s][key])
        figures[f"{name}_pct"] = results[supply][key]
        figures[f"{name}_supply_v"] = supply
        figures[f"{name}_band"] = results[supply][key.replace("_pct", "_band")]
    figures["window_gain_error_vctrl_v"] = results[figures["window_gain_error_supply_v"]]["gain_error_vctrl_v"]
    return figures


def measure_bands(base, header, netlist, corner):
    """The window ends alone, for the rows that need no more of the ring."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = band_ends(base, header, netlist, corner)[0]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["bands_cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures


def measure(base, header, netlist, corner):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = spicerun.supply_voltage(header)
    low, high = window(vdd)
    figures, bands, ends, steps, middles = band_ends(base, header, netlist, corner, middle=True)

    # FINE SWEEPS
    # The end bands, the middle band, and the band that the search keeps for each channel, over
    # 17 points from 0 to vdd and the trim's two taps.
    middle_band = pick_band(bands, ends, TARGET_GHZ)
    channel_bands = {channel: search_band(middles, divide) for channel, divide, _ in channel_targets()}
    fine_bands = sorted(set(FINE_BANDS) | {middle_band} | set(channel_bands.values()))
    even = [round(vdd * k / FINE_DIVISIONS, 6) for k in range(FINE_DIVISIONS + 1)]
    fine_vctrls = sorted(set(even) | {round(vdd / 3, 6), round(2 * vdd / 3, 6)})
    fine = sweep(base, header, netlist, corner, fine_bands, fine_vctrls, name="fine")
    fine_freq = assemble(fine, fine_bands, fine_vctrls)
    fine_current = assemble(fine, fine_bands, fine_vctrls, field="current_ua")
    columns = [fine_vctrls.index(vctrl) for vctrl in even]
    even_freq = fine_freq[:, columns]
    figures["fine_bands"] = float(len(fine_bands))

    # MONOTONIC CURVE
    figures.update(fall_figures(fine_bands, even, even_freq))

    worst = 0.0
    for i, band in enumerate(fine_bands):
        k = bands.index(band)
        neighbours = steps[max(k - 1, 0):k + 1] / 100.0
        reach = neighbours.max() / 2 + COUNT_ERROR
        worst = max(worst, linearity_pct(even, even_freq[i], vdd, reach))
        if band in FINE_BANDS:
            figures[f"gain_rel_band{band}_per_v"] = chord_gain(even, even_freq[i], vdd)
        if band == middle_band:
            figures["gain_rel_5g_per_v"] = chord_gain(even, even_freq[i], vdd)
    figures["gain_linearity_pct"] = worst

    # LOCK POINT AT 5 GHZ
    i = fine_bands.index(middle_band)
    inside = [j for j, vctrl in enumerate(even) if low - 1e-9 <= vctrl <= high + 1e-9]
    inside = list(range(max(inside[0] - 1, 0), min(inside[-1] + 2, len(even))))
    vctrl_lock, rising = crossing(np.take(even, inside), even_freq[i, inside], TARGET_GHZ)
    figures["vctrl_5g"] = vctrl_lock
    figures["kvco_sign"] = 1.0 if rising else -1.0
    current = float(np.interp(vctrl_lock, fine_vctrls, fine_current[i]))
    figures["ring_power_5g_mw"] = current * vdd * 1e-3

    # TRIM AGAINST THE LOCAL GAIN, AND THE SPAN EITHER SIDE OF EACH LOCK POINT
    rows = {channel: fine_freq[fine_bands.index(band)] for channel, band in channel_bands.items()}
    locks = {channel: lock_point(fine_vctrls, rows[channel], vdd, target)
             for channel, _, target in channel_targets()}
    gains = local_gains(base, header, netlist,
                        [(channel_bands[c], locks[c]) for c in sorted(locks)] + [(middle_band, vctrl_lock)])
    figures["kvco_5g_ghz_per_v"] = gains.pop()
    figures["kvco_5g_rel_per_v"] = figures["kvco_5g_ghz_per_v"] / TARGET_GHZ
    trims = {}
    for (channel, _, target), local in zip(channel_targets(), gains):
        trims[channel] = trim_figures(fine_vctrls, rows[channel], vdd, target, local)
        trims[channel]["vlock_v"] = locks[channel]
    for key, name in (("error_pct", "trim_gain_error"), ("span_below_pct", "lock_span_below"),
                      ("span_above_pct", "lock_span_above")):
        pick = max if key == "error_pct" else min
        channel = pick(trims, key=lambda c: trims[c][key])
        figures[f"{name}_pct" if key == "error_pct" else f"{name}_min_pct"] = trims[channel][key]
        figures[f"{name}_channel"] = float(channel)
        figures[f"{name}_band"] = float(channel_bands[channel])
        figures[f"{name}_vctrl_v"] = trims[channel]["vlock_v"]
    figures["trim_counts_min"] = min(trim["trim_counts"] for trim in trims.values())

    # BETWEEN THE THRESHOLDS, AT BOTH ENDS OF THE SUPPLY RANGE
    figures.update(window_between_thresholds(base, header, netlist, corner))

    # START-UP
    cases = start_cases(base, header, netlist, corner)
    verdicts = [start_verdict(case, vdd) for case in cases]
    figures["startup_ok"] = float(min(verdicts))
    figures["startup_cases"] = float(len(verdicts))

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["ring_cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures
