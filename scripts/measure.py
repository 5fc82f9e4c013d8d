import argparse
import concurrent.futures
import importlib
import os
import pathlib
import resource
import sys
import traceback

import numpy as np

import loop_figures
import spicerun
import waveform

ROOT = spicerun.ROOT
BLOCK_MODULES = ["bench_ring", "bench_buffer", "bench_divider", "bench_pump", "bench_bias"]

TARGET_HZ = 5.0e9
REF_HZ = 250e6
DIVIDE = 20
PRESET_LEAD = 100e-12
LAST_CYCLES = 20
FILTER_R = 5.36e3
PUMP_UNIT = 2e-6  # Icp = PUMP_UNIT * (code + PUMP_OFFSET)
PUMP_OFFSET = 9


def base_folder(mode, corner):
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build/run/measure" / mode / corner


def block_measure(name, base, header, netlist, corner):
    module = importlib.import_module(name)
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return module.measure(folder, header, netlist, corner)


# BLOCKS
def blocks(corner, workers, only=None):
    header, netlist, corner = spicerun.environment(corner)
    base = base_folder("blocks", corner)
    figures, failures = {}, []
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = {pool.submit(block_measure, name, base, header, netlist, corner): name
                for name in (only or BLOCK_MODULES)}
        for job in concurrent.futures.as_completed(jobs):
            try:
                result = job.result()
            except Exception:
                failures.append(f"{jobs[job]}:\n{traceback.format_exc()}")
                continue
            clash = sorted(set(result) & set(figures))
            if clash:
                failures.append(f"{jobs[job]}: figure names already taken: {', '.join(clash)}")
            figures.update(result)
    return figures, failures


# LOOP
def lock_point(base, header, netlist, corner):
    """Band whose middle-tap frequency lies nearest the target, and the vctrl that gives the target."""
    import bench_ring
    vdd = spicerun.supply_voltage(header)
    bands = list(range(32))
    middle = bench_ring.band_table(base / "bands", header, netlist, corner, bands, [vdd / 2])[:, 0] * 1e9
    band = int(np.argmin(np.abs(middle - TARGET_HZ)))
    vctrls = np.linspace(0.15, vdd - 0.15, 9)
    curve = bench_ring.band_table(base / "curve", header, netlist, corner, [band], vctrls)[0] * 1e9
    order = np.argsort(curve)
    if not curve.min() <= TARGET_HZ <= curve.max():
        raise waveform.WaveformError(f"band {band} spans {curve.min():.3e} to {curve.max():.3e} Hz")
    vpre = float(np.interp(TARGET_HZ, curve[order], vctrls[order]))
    slope = np.gradient(curve, vctrls)
    kvco = float(np.interp(vpre, vctrls, slope))
    return band, vpre, kvco


def pump_code(kvco_hz_per_v, crossover_hz=10e6):
    """Pump code for the crossover, from fc = Icp R Kvco / (2 pi N).

    Iref is a bandgap-free Vref/R through the same kind of resistor as the filter's,
    so Icp R holds over rscale and the nominal values serve at every corner.
    """
    current = 2 * np.pi * DIVIDE * crossover_hz / (FILTER_R * abs(kvco_hz_per_v))
    wanted = int(round(current / PUMP_UNIT - PUMP_OFFSET))
    return min(max(wanted, 0), 31), wanted


def run_loop_deck(base, params):
    """The loop deck at a 4 ps step limit, or at 2 ps where trap stalls at 4 ps.

    The buffer's regenerative stages can stall trap at a 4 ps limit while the ring starts,
    and a finer limit is always allowed, so a timestep abort is run again at 2 ps. The limit
    that served is kept in params, so every later run of the corner has the same history.
    """
    steps = [step for step in (4e-12, 2e-12) if step <= float(params.get("t_max", 4e-12))]
    for step in steps:
        params["t_max"] = f"{step:.0e}"
        try:
            return spicerun.run("benches/pll_loop_tb.sp", base, params)[0]
        except spicerun.SpiceError:
            log = (base / "pll_loop_tb.log").read_text()
            if "timestep too small" not in log.lower() or step == steps[-1]:
                raise


def free_running(base, params, vdd, release, start=4e-9):
    """Whole core with the pump off and vctrl held at its preset: output frequency, and the
    first divider edge after release."""
    stop = release + 1.2 * DIVIDE / TARGET_HZ
    trial = dict(params, pump_on=0, t_stop=f"{stop:.4e}")
    run_loop_deck(base, trial)
    params["t_max"] = trial["t_max"]
    table = waveform.read_table(base / "loop.txt", ["time", "v(clk_out)", "v(div_clk)"])
    edges = waveform.crossings(table["time"], table["v(clk_out)"], vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 10:
        raise waveform.WaveformError(f"{edges.size} output edges in the free-running run")
    divided = waveform.crossings(table["time"], table["v(div_clk)"], vdd / 2)
    divided = divided[divided > release]
    if divided.size == 0:
        raise waveform.WaveformError("no divider edge after release in the free-running run")
    return (edges.size - 1) / (edges[-1] - edges[0]), divided[0]


def loop(corner, stop, timed=False):
    header, netlist, corner = spicerun.environment(corner)
    base = base_folder("loop", corner)
    spicerun.prepare(base, header, netlist, extra=["circuits/pll_core.sp"])
    vdd = spicerun.supply_voltage(header)
    band, vpre, kvco = lock_point(base, header, netlist, corner)
    code, wanted = pump_code(kvco)
    release = 10e-9
    params = {
        "band_code": band, "icp_code": code, "p_code": DIVIDE // 2, "s_bit": DIVIDE % 2,
        "vpre": f"{vpre:.5f}", "t_release": f"{release:.4e}",
        "t_ref": f"{release + DIVIDE / TARGET_HZ - PRESET_LEAD:.4e}", "t_stop": f"{stop:.4e}",
    }
    figures = {"band": band, "icp_code": code, "icp_code_wanted": wanted, "kvco_ghz_per_v": kvco / 1e9}

    # The ring bench loads the ring with a copy of the buffer's input alone, so its curve sits
    # up to about 1% off the core's. A free-running run of the core corrects the preset, as
    # the calibration's counts do in the product. The prescaler runs free through the
    # divider's reset, so the first divider edge depends on the ring's phase at release. A
    # second run at the corrected preset, whose history up to release is the lock run's,
    # gives that edge, and the reference is placed ahead of it by the preset lead.
    if not timed:
        measured, _ = free_running(base, params, vdd, release)
        figures["preset_error_ppm"] = (measured / TARGET_HZ - 1) * 1e6
        vpre += (TARGET_HZ - measured) / kvco
        params["vpre"] = f"{vpre:.5f}"
        measured, first_divided = free_running(base, params, vdd, release)
        figures["preset_residual_ppm"] = (measured / TARGET_HZ - 1) * 1e6
        params["t_ref"] = f"{first_divided - PRESET_LEAD:.5e}"
    figures["vpre_v"] = vpre

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures_run = run_loop_deck(base, params)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures["step_limit_ps"] = float(params["t_max"]) * 1e12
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
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="block and loop figures at one corner")
    parser.add_argument("mode", choices=["blocks", "loop"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stop", type=float, default=250e-9, help="loop run length in seconds")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--only", action="append", choices=BLOCK_MODULES, help="one block module")
    parser.add_argument("--timed", action="store_true", help="time a short slice, no lock figures")
    args = parser.parse_args(argv)
    failures = []
    if args.mode == "blocks":
        figures, failures = blocks(args.corner, args.workers, args.only)
    else:
        figures = loop(args.corner, args.stop, args.timed)
    for key in sorted(figures):
        print(f"{key} = {figures[key]:.6g}")
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
