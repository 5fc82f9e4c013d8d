import argparse
import concurrent.futures
import hashlib
import importlib
import json
import os
import pathlib
import resource
import shutil
import sys
import traceback

import numpy as np

import bench_bias
import bench_buffer
import bench_divider
import bench_droop
import bench_pump
import bench_ring
import bench_supply
import bench_window
import jitter
import loop_figures
import model_params
import model_run
import ring_gain
import spicerun
import waveform

ROOT = spicerun.ROOT

TARGET_HZ = 5.0e9
REF_HZ = 250e6
DIVIDE = 20
CHANNEL = DIVIDE - 10
PRESET_ADVANCE = 100e-12
PRESET_PROBE = 0.01  # below the model's frequency, where the core ran at tt, ss and ff
PRESET_PROBES = 2
LAST_CYCLES = 20
MISSING_BANDS = 3  # bands added to the loop's ring table after its first calibration, at most
BLOCK_NICENESS = 19  # lowest, so the loop benches keep the cores while they build their ring tables
GROUP_NICENESS = 15  # above bench blocks, whose many runs would otherwise starve a short group to the end


def base_folder(mode, corner, folder=None):
    if folder:
        return pathlib.Path(folder).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build/run/measure" / mode / corner


# MODEL INPUTS
def ring_grid_job(base, header, netlist, corner):
    return bench_ring.grid_figures(base / "bench_ring", header, netlist, corner)


def loop_ring_job(base, header, netlist, corner):
    return bench_ring.loop_grid(base / "bench_ring", header, netlist, corner, TARGET_HZ / 1e9)


def pump_job(base, header, netlist, corner, seeds):
    return bench_pump.measure_corner(base / "bench_pump", header, netlist, seeds)


def bias_job(base, header, netlist, corner):
    return bench_bias.measure(base / "bench_bias", header, netlist, corner)


def first_edge_job(base, header, netlist, corner):
    low, high = bench_divider.first_edge_spread(base / "bench_divider", header, netlist)
    return {"first_edge_min_cycles": low, "first_edge_max_cycles": high}


def buffer_delay_job(base, header, netlist, corner):
    delay = bench_buffer.run_frequency(base / "bench_buffer", header, netlist, bench_buffer.POWER_GHZ)["delay_s"]
    return {"buffer_delay_ps": delay * 1e12}


def model_inputs(base, header, netlist, corner, workers, seeds=True, ring_job=ring_grid_job):
    """What the model needs at the corner, in the folders of the block modules: the bands over
    the grid, the PFD and the pump (with its mismatch seeds for the static phase error), the
    taps and hold, the divider's first edge and the buffer's delay. The ring table goes first,
    because it is the longest job."""
    jobs = [(ring_job, ()), (pump_job, (seeds,)), (bias_job, ()), (first_edge_job, ()), (buffer_delay_job, ())]
    figures, failures = {}, []
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(job, base, header, netlist, corner, *extra): job.__name__ for job, extra in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                result = future.result()
            except Exception:
                failures.append(f"{futures[future]}:\n{traceback.format_exc()}")
                continue
            failures += merge(figures, result, futures[future])
    return figures, failures


# BLOCKS
def merge(figures, result, source):
    """Adds a stage's figures, and names any that an earlier stage already printed."""
    clash = sorted(set(result) & set(figures))
    figures.update({name: value for name, value in result.items() if name not in clash})
    return [f"{source}: figure names already taken: {', '.join(clash)}"] if clash else []


def blocks(corner, workers, overrides=None, folder=None):
    """The rows of the specification that block benches and the model give: range, overlap and
    static phase error on transistors, then the model's loop rows, its droop cases and the
    jitter estimate."""
    header, netlist, corner = spicerun.environment(corner, overrides)
    base = base_folder("blocks", corner, folder)
    spicerun.prepare(base, header, netlist)
    figures, failures = model_inputs(base, header, netlist, corner, workers)
    if failures:
        return figures, failures + ["model: not run, since a block module failed"]
    try:
        params = write_params(base, header, netlist, figures, f"bench blocks at {corner}")
    except model_params.ParamsError as err:
        return figures, failures + [f"model: {err}", "noise: not run, since the model failed"]

    # The noise benches and the supply table need only the calibration of channel 10, so they
    # run beside the sweep. The droop job runs in a process of its own, so its CPU figures hold
    # its own runs alone.
    try:
        case, _ = model_run.calibrate(base / "noise_calibration", params, CHANNEL)
    except (model_params.ParamsError, model_run.ModelError) as err:
        return figures, failures + [f"model: {err}", "noise and droop: not run, since the calibration of channel "
                                    f"{CHANNEL} failed"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool, \
            concurrent.futures.ProcessPoolExecutor(max_workers=1) as own:
        droop_run = own.submit(droop_job, base, header, netlist, int(case["band"]), f"bench blocks at {corner}")
        noise_run = pool.submit(noise, base, header, netlist, params, dict(figures), case)
        try:
            failures += merge(figures, model_run.sweep(base / "model", params), "model")
            cases = ring_gain.sweep_cases(base / "model")
            failures += merge(figures, ring_gain.measure(base / "ring_gain", header, netlist, cases), "ring gain")
        except (model_params.ParamsError, model_run.ModelError) as err:
            failures.append(f"model: {err}")
        except Exception:
            failures.append(f"ring gain:\n{traceback.format_exc()}")
        for name, run in (("droop", droop_run), ("noise", noise_run)):
            try:
                failures += merge(figures, run.result(), name)
            except Exception:
                failures.append(f"{name}:\n{traceback.format_exc()}")

    # The parameter file keeps the supply keys once the sweep, which read it without them, is done.
    supplied = base / SUPPLY_PARAMS
    if supplied.exists():
        os.replace(supplied, base / model_params.PARAMS)
    return figures, failures


# OTHER BLOCK GROUPS
# Each runs the whole bench of one block module at the corner, for the project's own rows on
# that block, so a slip in one block reruns its own bench alone.
def ring_group(base, header, netlist, corner):
    return bench_ring.measure(base / "bench_ring", header, netlist, corner)


def bands_group(base, header, netlist, corner):
    return bench_ring.measure_bands(base / "bench_ring", header, netlist, corner)


def buffer_group(base, header, netlist, corner):
    return bench_buffer.measure(base / "bench_buffer", header, netlist, corner)


def divider_group(base, header, netlist, corner):
    return bench_divider.measure(base / "bench_divider", header, netlist, corner)


def pump_group(base, header, netlist, corner):
    return bench_pump.measure_other_temperature(base / "bench_pump", header, netlist)


def droop_group(base, header, netlist, corner):
    return bench_droop.measure(base / "bench_droop", header, netlist, corner)


def window_group(base, header, netlist, corner):
    return bench_window.measure(base / "bench_window", header, netlist, corner)


GROUPS = {"ring": ring_group, "bands": bands_group, "buffer": buffer_group, "divider": divider_group,
          "pump": pump_group, "droop": droop_group, "window": window_group}


def group(name, corner, overrides=None, folder=None):
    header, netlist, corner = spicerun.environment(corner, overrides)
    base = base_folder(name, corner, folder)
    spicerun.prepare(base, header, netlist)
    try:
        return GROUPS[name](base, header, netlist, corner), []
    except Exception:
        return {}, [f"{name}:\n{traceback.format_exc()}"]


# NOISE
def noise_job(name, *args):
    module = importlib.import_module(name)
    return module.measure(*args)


def conduction_share(figures):
    """Share of each reference period in which the pump conducts in lock: the PFD's reset pulse,
    stretched on one side by the worst seed's up-down mismatch."""
    for name in ("pfd_reset_ps", "icp_mismatch_seed_pct"):
        if name not in figures or not np.isfinite(figures[name]) or figures[name] < 0:
            raise jitter.JitterError(f"bench blocks printed no usable {name}")
    width = figures["pfd_reset_ps"] * 1e-12 * (1 + figures["icp_mismatch_seed_pct"] / 100)
    return width * REF_HZ


def noise(base, header, netlist, params_path, figures, case):
    """Jitter at 5.0 GHz from the ring's sensitivity and device noise and the pump's noise, at the
    band, pump code and lock point of the model's calibration, through the linear loop."""
    band, code, vlock = case["band"], case["icp"], case["vlock_v"]
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        ring_job = pool.submit(noise_job, "ring_noise", base / "noise_ring", header, netlist, band, vlock)
        pump_job = pool.submit(noise_job, "pump_noise", base / "noise_pump", header, netlist, code, vlock)
        ring, (pump, spectra) = ring_job.result(), pump_job.result()

    values = model_run.loop_values(model_run.read_param_file(params_path))
    loop = {"kvco": case["kvco_hz_per_v"], "n": DIVIDE, "icp": case["icp_a"],
            "r": values["filter_r_ohm"], "c1": values["filter_c1_f"], "c2": values["filter_c2_f"],
            "ref_hz": values["ref_hz"], "delay_s": (values["pfd_up_delay_s"] + values["pfd_dn_delay_s"]) / 2}
    share = conduction_share(figures)
    coefficients = (ring["ring_pn_white_rad2hz"], ring["ring_pn_flicker_rad2hz2"])
    printed, frequency, output = jitter.estimate(loop, coefficients, spectra, share, spicerun.temperature(header),
                                                 TARGET_HZ)
    operating = {"noise_band": band, "noise_icp_code": code, "noise_vctrl_v": vlock,
                 "pump_conduction_pct": share * 100}
    for stage in (ring, pump, operating):
        clash = sorted(set(stage) & set(printed))
        if clash:
            raise jitter.JitterError(f"noise figures printed twice: {', '.join(clash)}")
        printed.update(stage)

    # The plot of phase noise by source reads this table.
    columns = ["frequency_hz", "ring_free_rad2hz"] + [f"{name}_rad2hz" for name in jitter.SOURCES]
    table = np.column_stack([frequency, jitter.ring_psd(frequency, *coefficients)]
                            + [output[name] for name in jitter.SOURCES])
    np.savetxt(base / "phase_noise.txt", table, header=" ".join(columns), fmt="%.6e")
    return printed


# MODEL
SUPPLY_PARAMS = "model_supply.params"


def write_params(base, header, netlist, figures, run):
    """The model's parameter file in the run folder, from the figures and tables of its blocks."""
    spicerun.prepare(base, header, netlist)
    (base / model_params.FIGURES).write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    path = base / model_params.PARAMS
    path.write_text(model_params.folder_text(base, [f"scripts/model_params.py from {run}"]))
    return path


def droop_job(base, header, netlist, band, run):
    """The supply table around the band of 5.0 GHz, a parameter file with the supply keys, and
    the model's droop cases on it."""
    figures = bench_supply.measure(base / "bench_supply", header, netlist, band)
    path = base / SUPPLY_PARAMS
    path.write_text(model_params.folder_text(base, [f"scripts/model_params.py from {run}"], supply=True))
    figures.update(model_run.droop(base / "droop", path))
    return figures


# LOOP
# Step limits of the loop deck, in the order of preference. The lock runs share 4 ps at every
# corner. A run can stop on a step whose device evaluation gives NaN, which no shorter step
# cures; a slightly different limit changes the step sequence and runs through (see the design
# note on the loop run stalled at ff during ring start).
STEP_LIMITS = ("4e-12", "3.7e-12", "3.9e-12", "3.8e-12")
STALLS = []
RETRY_NICENESS = 19  # a retry kept only should the runs before it stall takes idle cores alone
LOOP_DECK = "benches/pll_loop_tb.sp"


def stalled(log):
    return "timestep too small" in log.lower()


def run_loop_deck(base, params, limits=STEP_LIMITS, deck=LOOP_DECK):
    """The loop deck at the first step limit, in the order given, that runs through. params
    keeps the limit used.

    A run at the first limit that stops on a timestep abort starts the other limits at once,
    each in a folder of its own beside base, so a second stall costs no wait. The first of them
    in the order that runs through is kept, its files are copied into base, and the runs after
    it are stopped. Only the first run still in the order runs at the bench's priority; the
    runs after it, which are kept only should it stall, run at RETRY_NICENESS on the cores that
    the other benches leave, and each is raised to the bench's priority when every run before
    it has stalled. A timestep abort at every limit fails the run, and so does any other
    failure.
    """
    name = pathlib.Path(deck).stem
    params["t_max"] = limits[0]
    try:
        return spicerun.run(deck, base, params)[0]
    except spicerun.SpiceError as error:
        log = base / f"{name}.log"
        if len(limits) == 1 or not (log.exists() and stalled(log.read_text())):
            raise
        note_stall(base, name, limits[0], error, log.read_text())
    runs = []
    for limit in limits[1:]:
        folder = base / f"{name}_{float(limit) * 1e12:g}ps"
        folder.mkdir(exist_ok=True)
        for path in base.iterdir():
            if path.is_file() and (path.suffix in (".spice", ".sp") or path.name == ".spiceinit"):
                shutil.copy(path, folder / path.name)
        runs.append((limit, folder, spicerun.start(deck, folder, dict(params, t_max=limit))))
    own = os.getpriority(os.PRIO_PROCESS, 0)
    for _, _, process in runs[1:]:
        set_niceness(process, max(own, RETRY_NICENESS))
    kept = None
    try:
        for index, (limit, folder, process) in enumerate(runs):
            if kept:
                process.kill()
                process.wait()
                continue
            if index and not set_niceness(process, own):
                print(f"{name} at {float(limit) * 1e12:g} ps stays at niceness {RETRY_NICENESS}: "
                      "raising a process's priority needs the right to do so", file=sys.stderr)
            try:
                figures, _ = spicerun.finish(process, folder, name)
                kept = (limit, folder, figures)
            except spicerun.SpiceError as error:
                text = (folder / f"{name}.log").read_text()
                if not stalled(text):
                    raise
                note_stall(base, name, limit, error, text)
    finally:
        for _, _, process in runs:
            if process.poll() is None:
                process.kill()
                process.wait()
    if kept is None:
        raise spicerun.SpiceError(f"{name} stalled at every step limit, logs in {base}")
    limit, folder, figures = kept
    for path in folder.iterdir():
        if path.is_file():
            shutil.copy(path, base / path.name)
    params["t_max"] = limit
    return figures


def set_niceness(process, value):
    """Sets a started run's niceness; False where the system refuses it. A run that has already
    ended has nothing to set."""
    try:
        os.setpriority(os.PRIO_PROCESS, process.pid, value)
    except ProcessLookupError:
        return True
    except PermissionError:
        return False
    return True


def note_stall(base, name, limit, error, text):
    STALLS.append(limit)
    print(f"{name} stalled at {float(limit) * 1e12:g} ps ({error})", file=sys.stderr)
    (base / f"{name}.stalled_{float(limit) * 1e12:g}ps.log").write_text(text)


def free_running(base, params, vdd, release, ahead=4e-9):
    """Output frequency of the core running free, fitted from `ahead` seconds before release up to the
    first divider edge after it, and that edge.

    The reference is parked beyond the end of the run and the pump stays enabled, so up to the
    lock run's first reference edge the run repeats the lock run's own history.
    """
    stop = release + 1.2 * DIVIDE / TARGET_HZ
    run = dict(params, t_stop=f"{stop:.4e}", t_ref=f"{2 * stop:.4e}")
    run_loop_deck(base, run)
    params["t_max"] = run["t_max"]
    table = waveform.read_table(base / "loop.txt", ["time", "v(clk_out)", "v(div_clk)"])
    divided = waveform.crossings(table["time"], table["v(div_clk)"], vdd / 2)
    divided = divided[divided > release]
    if divided.size == 0:
        raise waveform.WaveformError("no divider edge after release in the free-running run")
    edges = waveform.crossings(table["time"], table["v(clk_out)"], vdd / 2)
    return loop_figures.fitted_frequency(edges, release - ahead, divided[0]), divided[0]


def correct_preset(base, header, netlist, params, vdd, release, kvco, tolerance=20e-6, runs=5):
    """Free-running runs, each at the vpre that the runs before it predict, until the frequency
    lies within tolerance of the target or the runs are spent.

    The first run, at the model's vpre, has PRESET_PROBES runs beside it, each PRESET_PROBE of
    the frequency lower than the one before, because the core has run faster than the ring
    bench's curve at every corner, so the parabola through the three sets the next run. params
    keeps the vpre and step limit of the run that ends the search, the nearest of the first
    three or the last, whose first divider edge the lock run shares. Returns every run's (vpre,
    frequency), the model's first, that run's frequency and its edge.
    """
    probes = []
    for k in range(1, PRESET_PROBES + 1):
        folder = spicerun.prepare(base / f"preset_probe{k}", header, netlist, extra=["circuits/pll_core.sp"])
        vpre = float(params["vpre"]) - k * PRESET_PROBE * TARGET_HZ / kvco
        probes.append((folder, dict(params, vpre=f"{vpre:.6f}")))
    with concurrent.futures.ThreadPoolExecutor(max_workers=PRESET_PROBES) as pool:
        beside = [pool.submit(free_running, folder, probe, vdd, release) for folder, probe in probes]
        first = [(params, free_running(base, params, vdd, release))]
        done = first + [(probe, job.result()) for (_, probe), job in zip(probes, beside)]
    points = [(float(run["vpre"]), frequency) for run, (frequency, _) in done]
    best, (measured, first_divided) = min(done, key=lambda item: abs(item[1][0] - TARGET_HZ))
    params.update(vpre=best["vpre"], t_max=best["t_max"])
    while abs(measured / TARGET_HZ - 1) > tolerance and len(points) < runs:
        params["vpre"] = f"{loop_figures.next_preset(points, TARGET_HZ, kvco):.6f}"
        measured, first_divided = free_running(base, params, vdd, release)
        points.append((float(params["vpre"]), measured))
    return points, measured, first_divided


# DROOP
# The droop deck starts as the lock run does and drops the supply once the loop has settled.
# Its control section plays the droop sequence's rules on the reference edges: it reads late
# and the counter on each edge, and steps cp_en, cal, div_rst, cnt_en and cnt_clr where the
# logic would. A two-pass scheme (late and the counts from one run, the actions placed in a
# second) would cost two runs of the deck, so the single run pauses on each edge instead.
DROOP_DECK = "benches/pll_droop_tb.sp"
DROOP_ONSET_EDGE = 20  # 80 ns after the first reference edge, once the lock step has settled
DROOP_ONSET_OFFSET = 2e-9
DROOP_DEPTH = 0.1
DROOP_FALL, DROOP_LOW, DROOP_RISE = 5e-9, 100e-9, 20e-9
DROOP_ARM_EDGE = 16
DROOP_AFTER_CLOSE = 50  # reference edges run after the close
DROOP_FOLLOW_LIMIT = 100  # edges after a freeze with no close, where the run stops
UNTRACKED_EDGES = 54  # with droop_en clear the run stops 20 edges after the supply is back
LOGIC_DELAY = 50e-12  # clock to output of the control logic's flops at tt
LOCKED_CYCLES = 4
BOTTOM_CYCLES = 5
RECOVERY_PPM = 100.0
DROOP_COLUMNS = ["time", "v(vdd)", "v(ref_clk)", "v(div_clk)", "v(clk_out)", "v(xcore.vctrl)", "v(late)",
                 "v(droop)", "v(cp_en)", "v(cal)", "v(div_rst)"]


class DroopError(RuntimeError):
    pass


def droop_params(params, tracking=True):
    run = dict(params)
    run.update({
        "droop_en": int(tracking), "follow_limit": DROOP_FOLLOW_LIMIT if tracking else UNTRACKED_EDGES,
        "t_stop": "2e-6", "onset_edge": DROOP_ONSET_EDGE, "onset_offset": f"{DROOP_ONSET_OFFSET:g}",
        "droop_depth": DROOP_DEPTH, "t_fall": f"{DROOP_FALL:g}", "t_low": f"{DROOP_LOW:g}",
        "t_rise": f"{DROOP_RISE:g}", "arm_edge": DROOP_ARM_EDGE, "count_target": 4 * DIVIDE,
        "after_close": DROOP_AFTER_CLOSE, "act_delay": f"{LOGIC_DELAY:g}",
    })
    return run


def sequence_check(printed, late_high):
    """The deck's freeze and close against the rules, from late at each edge and its own reads."""
    freeze = loop_figures.freeze_edge(late_high, DROOP_ARM_EDGE)
    if freeze is None or printed.get("freeze_edge") != freeze:
        raise DroopError(f"deck froze on edge {printed.get('freeze_edge')}, late gives {freeze}")
    reads = int(printed.get("reads", 0))
    counts = [printed[f"read_count_{k}"] for k in range(1, reads + 1)]
    edges = [printed[f"read_edge_{k}"] for k in range(1, reads + 1)]
    if any(edge != freeze + 11 + 10 * k for k, edge in enumerate(edges)):
        raise DroopError(f"reads on edges {edges} after the freeze on {freeze}")
    closing = loop_figures.close_read(counts, 4 * DIVIDE)
    expected = edges[closing] if closing is not None else -1
    if printed.get("close_edge") != expected:
        raise DroopError(f"deck closed on edge {printed.get('close_edge')}, counts {counts} give {expected}")
    return freeze, counts


def droop_deck(folder, params, tracking):
    """One run of the droop deck at the step limit of the runs before it, and its outputs."""
    run = droop_params(params, tracking)
    first = params.get("t_max", STEP_LIMITS[0])
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    printed = run_loop_deck(folder, run, (first,) + tuple(l for l in STEP_LIMITS if l != first), DROOP_DECK)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    table = waveform.read_table(folder / "droop.txt", DROOP_COLUMNS)
    out = waveform.crossings(table["time"], table["v(clk_out)"] - table["v(vdd)"] / 2, 0.0)
    ref = float(run["t_ref"]) + np.arange(int(printed["last_edge"]) + 1) / REF_HZ
    onset = float(run["t_ref"]) + DROOP_ONSET_EDGE / REF_HZ + DROOP_ONSET_OFFSET
    locked = loop_figures.locked_period(out, onset - LOCKED_CYCLES / REF_HZ, onset)
    bottom = onset + DROOP_FALL + DROOP_LOW
    stretched = loop_figures.locked_period(out, bottom - BOTTOM_CYCLES / REF_HZ, bottom)
    figures = {"cpu_s": cpu, "step_limit_ps": float(run["t_max"]) * 1e12, "steps": printed.get("points", -1),
               "locked_period_ps": locked * 1e12, "stretch_pct": (stretched / locked - 1) * 100}
    return printed, table, out, ref, onset, locked, figures


def droop(base, header, netlist, params, vdd):
    """The droop run at the lock run's preset, and its figures."""
    folder = spicerun.prepare(base / "droop", header, netlist, extra=["circuits/pll_core.sp"])
    printed, table, out, ref, onset, locked, own = droop_deck(folder, params, True)
    figures = {f"droop_{name}": value for name, value in own.items()}
    if printed.get("freezes") != 1:
        raise DroopError(f"{printed.get('freezes')} freezes in the droop run, whose figures take one")
    time, supply = table["time"], table["v(vdd)"]
    samples = np.interp(ref + LOGIC_DELAY, time, table["v(late)"] - supply / 2)
    freeze, counts = sequence_check(printed, samples > 0)
    close = int(printed["close_edge"])
    figures["droop_freeze_edge"] = freeze - DROOP_ONSET_EDGE
    figures["droop_reads"] = len(counts)
    back = onset + DROOP_FALL + DROOP_LOW + DROOP_RISE

    # A run that stops with the loop still frozen has no after, so it prints no overclock.
    if close < 0:
        print(f"droop run: no close by edge {printed['last_edge']:g}, counts {counts}", file=sys.stderr)
        return figures
    figures["droop_close_edge"] = close - freeze
    figures["droop_close_after_return_ns"] = (ref[close] - back) * 1e9
    figures["droop_tt_overclock"] = loop_figures.overclock_pct(out, locked, onset)

    vctrl = table["v(xcore.vctrl)"]
    figures["droop_vctrl_before_v"] = float(np.mean(vctrl[(time >= onset - 1 / REF_HZ) & (time <= onset)]))
    figures["droop_vctrl_held_v"] = float(np.interp(ref[close], time, vctrl))
    figures["droop_vctrl_after_v"] = float(np.mean(vctrl[time >= ref[-1] - 1 / REF_HZ]))
    starts, frequencies = loop_figures.cycle_frequencies(out, ref)
    figures["droop_end_error_ppm"] = float(np.max(np.abs(frequencies[-BOTTOM_CYCLES:] / TARGET_HZ - 1)) * 1e6)
    figures["droop_run_after_return_ns"] = (ref[-1] - back) * 1e9
    recovery = loop_figures.recovery_time(starts, frequencies, TARGET_HZ, back, RECOVERY_PPM)
    if recovery is not None:
        figures["droop_recovery_ns"] = recovery * 1e9
    return figures


def droop_untracked(base, header, netlist, params, vdd):
    """The same droop with droop_en clear, where the loop stays closed."""
    folder = spicerun.prepare(base / "droop_untracked", header, netlist, extra=["circuits/pll_core.sp"])
    printed, table, out, ref, onset, locked, own = droop_deck(folder, params, False)
    figures = {f"untracked_{name}": value for name, value in own.items()}
    figures["untracked_overclock_pct"] = loop_figures.overclock_pct(out, locked, onset)
    starts, frequencies = loop_figures.cycle_frequencies(out, ref)
    figures["untracked_end_error_ppm"] = float(np.max(np.abs(frequencies[-BOTTOM_CYCLES:] / TARGET_HZ - 1)) * 1e6)
    return figures

# A calibration is kept under the digest of all that it reads: the corner, its header, the
# cells' netlist (comment lines aside, since each bench heads its netlist with its own name) and
# every source file of the circuits, benches, scripts, model and logic. Bench margin then takes
# the calibration that bench loop made from the same files in the same tree, in place of a
# second run of the same model inputs, and a slip in any file, a planted fault's included, gives
# another digest and a calibration of its own.
CALIBRATIONS = ROOT / "build/calibration"
CALIBRATION_SOURCES = ("circuits", "benches", "scripts", "model", "rtl")


def calibration_key(header, netlist, corner):
    digest = hashlib.sha256()
    cells = "\n".join(line for line in netlist.splitlines() if not line.startswith("*"))
    for text in (corner, header, cells):
        digest.update(text.encode() + b"\0")
    for folder in CALIBRATION_SOURCES:
        for path in sorted((ROOT / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def calibration(base, header, netlist, corner, workers, run):
    """The model's calibration of the 5.0 GHz channel on bench loop's own inputs, and the
    parameter file that it read.

    The ring table holds the bands that the search can reach for the channel. Should the
    model's search still select another one, the model stops, and the band is added. A
    calibration kept from the same files is taken as it stands, and the folder's
    calibration.txt names the run that made it.
    """
    kept = CALIBRATIONS / calibration_key(header, netlist, corner) / "calibration.json"
    if kept.exists():
        record = json.loads(kept.read_text())
        params_path = base / model_params.PARAMS
        params_path.write_text(record["params"])
        (base / "calibration.txt").write_text(f"taken from {kept}, made by {record['run']}\n")
        return record["case"], params_path, record["figures"]
    inputs, failures = model_inputs(base, header, netlist, corner, workers, seeds=False, ring_job=loop_ring_job)
    if failures:
        raise spicerun.SpiceError("model inputs failed:\n" + "\n".join(failures))
    added = []
    while True:
        params_path = write_params(base, header, netlist, inputs, run)
        try:
            case, _ = model_run.calibrate(base / "model", params_path, CHANNEL)
            break
        except model_run.ModelError:
            missing = model_run.missing_band(base / "model" / "model_calibrate.log")
            if missing is None or len(added) == MISSING_BANDS:
                raise
            added.append(missing)
            bench_ring.grid_rows(base / "bench_ring", header, netlist, corner, [missing])
    inputs["ring_bands_added"] = len(added)
    figures = {"band": case["band"], "icp_code": case["icp"], "kvco_ghz_per_v": case["kvco_hz_per_v"] / 1e9,
               "model_vlock_v": case["vlock_v"]}
    figures.update(inputs)
    record = {"run": run, "case": case, "figures": figures, "params": params_path.read_text()}
    kept.parent.mkdir(parents=True, exist_ok=True)
    part = kept.with_name(f"{kept.name}.{os.getpid()}")
    part.write_text(json.dumps(record, indent=1, sort_keys=True, default=float) + "\n")
    os.replace(part, kept)
    (base / "calibration.txt").write_text(f"made here by {run}, kept in {kept}\n")
    return case, params_path, figures


def margin(corner, workers, overrides=None, folder=None):
    """Crossover and phase margin of the model's linear loop at the lock point of the 5.0 GHz
    channel, on bench loop's inputs alone, so a slip in the filter reruns no ring grid."""
    header, netlist, corner = spicerun.environment(corner, overrides)
    base = base_folder("margin", corner, folder)
    spicerun.prepare(base, header, netlist)
    case, params_path, figures = calibration(base, header, netlist, corner, workers, f"bench margin at {corner}")
    crossover, phase = model_run.case_margins(case, model_run.loop_values(model_run.read_param_file(params_path)))
    figures.update({"bw_lock_mhz": crossover / 1e6, "pm_lock_deg": phase})
    return figures


def loop(corner, stop, workers, timed=False, calibration_only=False, overrides=None, folder=None, droop_run=None):
    header, netlist, corner = spicerun.environment(corner, overrides)
    if droop_run and corner != "tt":
        raise DroopError(f"the droop run is made at tt only, not at {corner}")
    base = base_folder("loop", corner, folder)
    spicerun.prepare(base, header, netlist, extra=["circuits/pll_core.sp"])
    vdd = spicerun.supply_voltage(header)

    # MODEL CALIBRATION
    case, params_path, figures = calibration(base, header, netlist, corner, workers, f"bench loop at {corner}")
    band, code, vpre, kvco = case["band"], case["icp"], case["vlock_v"], case["kvco_hz_per_v"]
    if calibration_only:
        return figures
    release = 10e-9
    params = {
        "band_code": band, "icp_code": code, "p_code": DIVIDE // 2, "s_bit": DIVIDE % 2,
        "vpre": f"{vpre:.5f}", "pbias_pre": f"{figures['pbias_v'] - vdd:.5f}", "t_release": f"{release:.4e}",
        "t_ref": f"{release + DIVIDE / TARGET_HZ - PRESET_ADVANCE:.4e}", "t_stop": f"{stop:.4e}",
    }
    _, c1_share, c2_share = model_params.filter_supply_share(netlist, header)
    params.update({"c1_kick": f"{c1_share * vdd:.5f}", "c2_kick": f"{c2_share * vdd:.5f}"})

    # The ring bench loads the ring with a copy of the buffer's input alone, so its curve sits
    # up to about 1% off the core's. Free-running runs of the core correct the preset, as the
    # calibration's counts do in the product. The prescaler runs free through the divider's
    # reset, so the first divider edge depends on the ring's phase at release; the run that
    # ends the search, whose history up to release is the lock run's, gives that edge, and the reference is
    # placed ahead of it by the preset advance.
    if not timed:
        points, measured, first_divided = correct_preset(base, header, netlist, params, vdd, release, kvco)
        figures["preset_error_ppm"] = (points[0][1] / TARGET_HZ - 1) * 1e6
        figures["preset_residual_ppm"] = (measured / TARGET_HZ - 1) * 1e6
        figures["preset_runs"] = len(points)
        params["t_ref"] = f"{first_divided - PRESET_ADVANCE:.5e}"
        vpre = float(params["vpre"])
    figures["vpre_v"] = vpre
    if droop_run == "only":
        # Each run goes to a process of its own, whose child time is then that run's alone.
        with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
            runs = [pool.submit(job, base, header, netlist, params, vdd) for job in (droop, droop_untracked)]
            clashes = sum((merge(figures, run.result(), "droop") for run in runs), [])
        if clashes:
            raise DroopError(clashes[0])
        return figures

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    # The lock run starts at the step limit of the last free-running run, whose history it shares.
    first = params.get("t_max", STEP_LIMITS[0])
    figures_run = run_loop_deck(base, params, (first,) + tuple(l for l in STEP_LIMITS if l != first))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures["step_limit_ps"] = float(params["t_max"]) * 1e12
    figures["deck_stalls"] = len(STALLS)
    if "points" not in figures_run:
        raise spicerun.SpiceError("the loop run printed no point count")
    figures["steps"] = figures_run["points"]
    if timed:
        figures["cpu_s"] = cpu
        figures["minutes_per_250ns"] = cpu / stop * 250e-9 / 60
        return figures
    table = waveform.read_table(base / "loop.txt",
                                ["time", "v(ref_clk)", "v(div_clk)", "v(clk_out)", "v(xcore.vctrl)", "i(vdd)"])
    time = table["time"]
    ref = waveform.crossings(time, table["v(ref_clk)"], vdd / 2)
    div = waveform.crossings(time, table["v(div_clk)"], vdd / 2)
    out = waveform.crossings(time, table["v(clk_out)"], vdd / 2)
    start, end = loop_figures.last_cycles(ref, LAST_CYCLES)
    ppm, mean = loop_figures.frequency_error_ppm(out, TARGET_HZ, start, end)
    figures["freq_error_ppm"] = ppm
    figures["f_out_ghz"] = mean / 1e9
    figures["phase_error_ps"] = loop_figures.worst_phase_error_ps(ref, div, start, end)
    figures["initial_phase_error_ps"] = float(loop_figures.phase_errors_ps(ref, div, ref[0], ref[0])[0])
    figures["power_mw"] = loop_figures.mean_power_mw(time, table["i(vdd)"], vdd, start, end)
    figures["spur_dbc"] = loop_figures.reference_spur_dbc(out, REF_HZ, start, end)
    figures["vctrl_final_v"] = float(np.interp(end, time, table["v(xcore.vctrl)"]))

    # PHASE STEP AGAINST THE MODEL
    # The ring runs free before the first reference edge, so the reference period ahead of it
    # gives the frequency that the loop starts from; later cycles already carry its correction.
    times, offsets = loop_figures.phase_series(ref, div)
    fout0 = loop_figures.frequency_error_ppm(out, TARGET_HZ, times[0] - 1 / REF_HZ, times[0])[1]
    figures["step_fout0_ppm"] = (fout0 / TARGET_HZ - 1) * 1e6
    figures["step_phase0_ps"] = offsets[0] * 1e12

    # A response that cannot be measured leaves its figures unprinted, so the model's row
    # fails, while the lock rows of the transistor run are still judged.
    try:
        settled = loop_figures.step_response(times, offsets)["settle_time"]
        figures["settle_margin_ns"] = (times[-1] - times[0] - settled) * 1e9
        length = times[-1] - times[0] + 0.5 / REF_HZ
        vctrl0 = float(np.interp(times[0], time, table["v(xcore.vctrl)"]))
        *model, failures = model_run.step(base / "model", params_path, band, code, fout0, offsets[0], length,
                                          vctrl0)
        figures["step_vctrl0_v"] = vctrl0
        figures["model_step_assertions"] = failures
        figures.update(loop_figures.step_figures((times, offsets), model, REF_HZ))
    except (model_run.ModelError, waveform.WaveformError) as error:
        print(f"model comparison failed: {error}", file=sys.stderr)
    if droop_run:
        figures.update(droop(base, header, netlist, params, vdd))
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="figures of one bench at one corner")
    parser.add_argument("mode", choices=["blocks", "loop", "margin", *GROUPS])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stop", type=float, default=250e-9, help="loop run length in seconds")
    parser.add_argument("--workers", type=int, default=5, help="model input jobs at once; 5 starts every one")
    parser.add_argument("--timed", action="store_true", help="time a short slice, no lock figures")
    parser.add_argument("--calibration-only", action="store_true",
                        help="stop bench loop after the model's calibration, before the transistor run")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="a corner parameter, supply or temperature moved from its corner value")
    parser.add_argument("--folder", help="run folder in place of the default")
    parser.add_argument("--droop", choices=["after", "only"],
                        help="bench loop at tt: the droop run after the lock run, or in its place beside the "
                             "same droop with droop_en clear")
    args = parser.parse_args(argv)
    overrides = {}
    for item in args.at:
        name, sign, value = item.partition("=")
        if not sign or not name:
            parser.error(f"--at takes NAME=VALUE, got {item!r}")
        overrides[name] = value
    # The lock runs of bench loop are the longest chain of a sign-off run, so every other bench
    # yields the processor to them and fills the cores that they leave free.
    if args.mode == "blocks":
        os.nice(BLOCK_NICENESS)
    elif args.mode != "loop":
        os.nice(GROUP_NICENESS)
    failures = []
    if args.mode == "blocks":
        figures, failures = blocks(args.corner, args.workers, overrides, args.folder)
    elif args.mode == "margin":
        figures = margin(args.corner, args.workers, overrides, args.folder)
    elif args.mode == "loop":
        figures = loop(args.corner, args.stop, args.workers, args.timed, args.calibration_only, overrides, args.folder,
                       args.droop)
    else:
        figures, failures = group(args.mode, args.corner, overrides, args.folder)
    for key in sorted(figures):
        print(f"{key} = {figures[key]:.6g}")
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
