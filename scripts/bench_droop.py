import concurrent.futures
import pathlib
import resource

import numpy as np

import bench_ring
import model_params
import spicerun

DETECTOR_DECK = "benches/droop_det_tb.sp"
CHAIN_DECK = "benches/fo4_chain_tb.sp"
DROOP_SHARE = 0.9
PROCESSES = 2
TARGET_GHZ = 5.0

# ALLOWANCES IN LOCK
# In lock UP falls later than with the edges aligned, by the static phase error and by the lag
# of a voltage-scaling ramp. Benches share no results, so both are taken at their limits: the
# specification's 40 ps of static phase error, and the top of the 25 to 45 ps of lag that the
# architecture gives for a 70 mV ramp in 4 us (section Supply-droop tracking).
PHASE_ERROR_ALLOWANCE_PS = 40.0
RAMP_LAG_ALLOWANCE_PS = 45.0

# LAG SCHEDULE
# Every cycle costs about 10 s of CPU, so the lag is stepped only where the threshold can lie.
# The first run reads the aligned cycle alone. The second steps the lag around the threshold
# that the flop's usual setup time predicts, and reads late at t_late + 100 ps. Narrowing runs
# split any bracket that is still too wide by five.
SETUP_GUESS_PS = 20
WINDOW_LAGS = 9
WINDOW_STEP_PS = 4
SPLITS = 4
NARROWING_RUNS = 4
RESOLUTION_PS = 5
PAST_T_LATE_PS = 100
DECK_CYCLES = 20
LAG_LIMIT_PS = 900  # div's falling edge must stay clear of ref's
RAIL_SHARE = 0.1

# RING
TUNE_POINTS = 9
TUNE_TOLERANCE = 0.0025
TUNE_RUNS = 3

class MeasureError(ValueError):
    pass


def finite(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


# SUPPLY
def drooped(header, share=DROOP_SHARE):
    """The header's supply times share, and the header moved there."""
    if not 0 < share < 1:
        raise MeasureError(f"cannot droop by {share}")
    try:
        low = spicerun.supply_voltage(header) * share
        return low, spicerun.header_at(header, low)
    except spicerun.SpiceError as error:
        raise MeasureError(str(error)) from None


# DETECTOR FIGURES
def late_bit(low, high, vdd):
    """1 or 0 when late held a rail over the whole read window, else an error."""
    if high < RAIL_SHARE * vdd:
        return 0
    if low > (1 - RAIL_SHARE) * vdd:
        return 1
    raise MeasureError(f"late moved between {low:.3f} and {high:.3f} V instead of holding a rail")


def cycle_records(figures, vdd):
    """One record a read cycle, from the indexed lines that the detector deck prints."""
    if "cycles" not in figures:
        raise MeasureError("detector deck printed no cycle count")
    count = figures["cycles"]
    if count < 1 or count != int(count):
        raise MeasureError(f"detector deck printed a cycle count of {count}")
    records = []
    for k in range(int(count)):
        values = {}
        for name in ("lag_ps", "up_fall_ps", "t_late_ps", "late_low_v", "late_high_v"):
            key = f"{name}_{k}"
            if key not in figures:
                raise MeasureError(f"detector deck printed no {key}")
            values[name] = finite(figures[key], key)
        records.append({"lag_ps": values["lag_ps"], "up_fall_ps": values["up_fall_ps"],
                        "t_late_ps": values["t_late_ps"],
                        "late": late_bit(values["late_low_v"], values["late_high_v"], vdd)})
    return records


def bracket(lags, bits):
    """Largest lag that reads 0 and smallest that reads 1, from a schedule in which late must
    step once from 0 to 1 as the lag grows."""
    lags = np.asarray(lags, dtype=float)
    bits = np.asarray(bits)
    if lags.ndim != 1 or lags.shape != bits.shape or lags.size < 2:
        raise MeasureError("threshold needs two or more lags with one reading each")
    if not np.all(np.isfinite(lags)) or not set(bits.tolist()) <= {0, 1}:
        raise MeasureError("lags or readings are not sensible")
    order = np.argsort(lags, kind="stable")
    lags, bits = lags[order], bits[order]
    if not np.any(bits == 0):
        raise MeasureError(f"late reads 1 at every lag from {lags[0]:.1f} ps")
    if not np.any(bits == 1):
        raise MeasureError(f"late never reads 1 up to a lag of {lags[-1]:.1f} ps")
    first_one = int(np.argmax(bits == 1))
    if np.any(bits[first_one:] == 0):
        raise MeasureError("late reads 0 at a lag above one at which it reads 1")
    return float(lags[first_one - 1]), float(lags[first_one])


def threshold_lag(lags, bits, resolution=RESOLUTION_PS):
    """Smallest lag at which late reads 1, with a lag that reads 0 within resolution below it."""
    below, threshold = bracket(lags, bits)
    if threshold - below > resolution:
        raise MeasureError(f"threshold lies between {below:.1f} and {threshold:.1f} ps, wider than {resolution} ps")
    return threshold


def interior_lags(below, above, splits=SPLITS):
    """Lags that split a bracket into splits + 1 equal parts."""
    if not above > below:
        raise MeasureError("bracket is empty")
    return [below + (above - below) * (k + 1) / (splits + 1) for k in range(splits)]


def margin(threshold_ps):
    """Threshold lag left over the lag that lock itself may show."""
    return threshold_ps - PHASE_ERROR_ALLOWANCE_PS - RAMP_LAG_ALLOWANCE_PS


def least(values):
    """Name and value of the smallest entry of a mapping. Equal entries keep the first."""
    if not values:
        raise MeasureError("nothing to pick the least from")
    for name, value in values.items():
        finite(value, name)
    name = min(values, key=lambda key: values[key])
    return name, float(values[name])


# TRACKING
def tracking_ratio(ring_nominal, ring_drooped, stage_nominal, stage_drooped):
    """Relative fall of the ring's frequency over the relative fall of the FO4 chain's speed."""
    for name, value in (("ring_nominal", ring_nominal), ("ring_drooped", ring_drooped),
                        ("stage_nominal", stage_nominal), ("stage_drooped", stage_drooped)):
        if not finite(value, name) > 0:
            raise MeasureError(f"{name} of {value} is not positive")
    ring_fall = 1 - ring_drooped / ring_nominal
    chain_fall = 1 - stage_nominal / stage_drooped
    if chain_fall <= 0:
        raise MeasureError("the FO4 chain did not slow at the drooped supply")
    return ring_fall / chain_fall, ring_fall, chain_fall


# DETECTOR RUNS
def detector_run(folder, header, netlist, lags):
    """Records of every cycle of a schedule of lags in ps."""
    schedule = [float(lag) for lag in lags]
    if not 0 < len(schedule) <= DECK_CYCLES:
        raise MeasureError(f"{len(schedule)} cycles asked of a deck of {DECK_CYCLES}")
    if min(schedule) < 0 or max(schedule) > LAG_LIMIT_PS:
        raise MeasureError(f"a lag lies outside 0 to {LAG_LIMIT_PS} ps")
    spicerun.prepare(folder, header, netlist)
    params = {"cycles": len(schedule)}
    params.update({f"lag_{k}": f"{lag:.3f}e-12" for k, lag in enumerate(schedule)})
    figures, _ = spicerun.run(DETECTOR_DECK, folder, params)
    if "supply_v" not in figures:
        raise MeasureError("detector deck printed no supply_v")
    records = cycle_records(figures, finite(figures["supply_v"], "supply_v"))
    if len(records) != len(schedule):
        raise MeasureError(f"detector deck read {len(records)} cycles of {len(schedule)}")
    return records


def window_lags(t_late, up_fall, guess=SETUP_GUESS_PS, count=WINDOW_LAGS, step=WINDOW_STEP_PS):
    """Lags stepped around the threshold that a setup time of guess predicts, none below zero."""
    centre = t_late - up_fall - guess
    lags = [centre + step * (k - (count - 1) / 2) for k in range(count)]
    return [lag for lag in lags if lag > 0]


def detector(base, header, netlist):
    """Delay, UP's fall in lock and threshold lag at the header's supply."""
    base = pathlib.Path(base)

    # ALIGNED EDGES
    aligned = detector_run(base / "aligned", header, netlist, [0.0])[0]
    if aligned["late"] != 0:
        raise MeasureError("late reads 1 with the edges aligned")

    # WINDOW AND PAST THE CHAIN'S DELAY
    lags = window_lags(aligned["t_late_ps"], aligned["up_fall_ps"])
    records = detector_run(base / "window", header, netlist, lags + [aligned["t_late_ps"] + PAST_T_LATE_PS])
    past = records[-1]
    readings = [aligned] + records

    # NARROWING
    for run in range(NARROWING_RUNS + 1):
        below, above = bracket([r["lag_ps"] for r in readings], [r["late"] for r in readings])
        if above - below <= RESOLUTION_PS or run == NARROWING_RUNS:
            break
        readings += detector_run(base / f"narrow{run + 1}", header, netlist, interior_lags(below, above))
    threshold = threshold_lag([r["lag_ps"] for r in readings], [r["late"] for r in readings])
    return {
        "t_late_ps": aligned["t_late_ps"],
        "up_fall_lock_ps": aligned["up_fall_ps"],
        "threshold_lag_ps": threshold,
        "margin_ps": margin(threshold),
        "late_zero_lag": float(aligned["late"]),
        "late_past_t_late": float(past["late"]),
        "past_t_late_lag_ps": past["lag_ps"],
    }


# CHAIN AND RING RUNS
def chain_stage(folder, header, netlist):
    spicerun.prepare(folder, header, netlist)
    figures, _ = spicerun.run(CHAIN_DECK, folder)
    if "fo4_stage_ps" not in figures:
        raise MeasureError("chain deck printed no fo4_stage_ps")
    stage = finite(figures["fo4_stage_ps"], "fo4_stage_ps")
    if stage <= 0:
        raise MeasureError(f"FO4 stage delay of {stage} ps")
    return stage


def ring_frequency(folder, header, netlist, band, vctrl):
    """Frequency in GHz of one band at one vctrl, read on the settled ring as the ring bench
    does, from a deck sized by a probe at the header's own supply."""
    records = bench_ring.sweep(folder, header, netlist, None, [band], [vctrl], name="ring", processes=1)
    return float(bench_ring.assemble(records, [band], [round(vctrl, 6)])[0, 0])


def ring_band(base, header, netlist, corner):
    """Band that holds 5.0 GHz, by bisection on the centres of the bands' windows."""
    vdd = spicerun.supply_voltage(header)
    window = list(bench_ring.window(vdd))
    ends = {}

    def centre(band):
        if band not in ends:
            records = bench_ring.sweep(base, header, netlist, corner, [band], window, name=f"band{band}", processes=1)
            ends[band] = bench_ring.assemble(records, [band], window)[0]
        return float(np.sqrt(np.prod(ends[band])))

    fast, slow = 0, bench_ring.BAND_COUNT - 1
    while slow - fast > 1:
        middle = (fast + slow) // 2
        if centre(middle) >= TARGET_GHZ:
            fast = middle
        else:
            slow = middle
    bands = [fast, slow]
    for band in bands:
        centre(band)
    return bench_ring.pick_band(bands, np.array([ends[band] for band in bands]), TARGET_GHZ)


def ring_fall(base, header, low_header, netlist, corner):
    """Band, vctrl and frequency at 5.0 GHz, and the frequency at the drooped supply."""
    base = pathlib.Path(base)
    vdd = spicerun.supply_voltage(header)
    band = ring_band(base, header, netlist, corner)

    # VCTRL OF 5.0 GHZ
    low, high = bench_ring.window(vdd)
    vctrls = [round(v, 6) for v in np.linspace(low, high, TUNE_POINTS)]
    records = bench_ring.sweep(base, header, netlist, corner, [band], vctrls, name="tune", processes=1)
    freqs = bench_ring.assemble(records, [band], vctrls)[0]
    vctrl, _ = bench_ring.crossing(vctrls, freqs, TARGET_GHZ)
    slope = float(np.interp(vctrl, vctrls, np.gradient(freqs, vctrls)))
    for run in range(TUNE_RUNS):
        nominal = ring_frequency(base / f"nominal_{run}", header, netlist, band, vctrl)
        if abs(nominal / TARGET_GHZ - 1) <= TUNE_TOLERANCE:
            break
        if run == TUNE_RUNS - 1:
            raise MeasureError(f"ring gave {nominal:.4f} GHz after {TUNE_RUNS} runs at band {band}")
        vctrl -= (nominal - TARGET_GHZ) / slope

    # HELD VCTRL, DROOPED SUPPLY
    # With the pump and the hold switches off, the charge on C1, C1s and C2 is kept, so vctrl
    # follows the filter's supply share of the droop.
    share = model_params.filter_supply_share(netlist, header)[0]
    held = vctrl - share * (vdd - spicerun.supply_voltage(low_header))
    drooped_ghz = ring_frequency(base / "drooped", low_header, netlist, band, held)
    return {"ring_band": band, "ring_vctrl_v": vctrl, "ring_nominal_ghz": nominal, "ring_drooped_ghz": drooped_ghz,
            "filter_supply_share": share, "ring_held_vctrl_v": held}


def measure(base, header, netlist, corner):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    base = pathlib.Path(base)
    low_vdd, low_header = drooped(header)
    supplies = {"nominal": header, "drooped": low_header}

    # Every job runs its decks in turn, so no more than PROCESSES decks run at once.
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        detectors = {name: pool.submit(detector, base / f"detector_{name}", text, netlist)
                     for name, text in supplies.items()}
        ring = pool.submit(ring_fall, base / "ring", header, low_header, netlist, corner)
        stages = {name: pool.submit(chain_stage, base / f"chain_{name}", text, netlist)
                  for name, text in supplies.items()}
        detected = {name: job.result() for name, job in detectors.items()}
        ring_figures = ring.result()
        stage = {name: job.result() for name, job in stages.items()}

    figures = {"drooped_vdd_v": low_vdd}
    for supply, values in detected.items():
        for name, value in values.items():
            stem, unit = (name[:-3], "_ps") if name.endswith("_ps") else (name, "")
            figures[f"{stem}_{supply}{unit}"] = value
    worst_supply, figures["detect_margin_ps"] = least({s: detected[s]["margin_ps"] for s in detected})
    figures["detect_margin_drooped"] = 1.0 if worst_supply == "drooped" else 0.0

    # TRACKING RATIO
    figures.update(ring_figures)
    figures["fo4_stage_nominal_ps"] = stage["nominal"]
    figures["fo4_stage_drooped_ps"] = stage["drooped"]
    ratio, ring_share, chain_share = tracking_ratio(
        ring_figures["ring_nominal_ghz"], ring_figures["ring_drooped_ghz"], stage["nominal"], stage["drooped"])
    figures["tracking_ratio"] = ratio
    figures["ring_fall_pct"] = ring_share * 100
    figures["fo4_speed_fall_pct"] = chain_share * 100

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["droop_cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures
