import concurrent.futures
import pathlib
import re

import numpy as np

import bench_pump
import spicerun

DECK = "benches/vctrl_window_tb.sp"
CELL = "vctrl_window"
SUPPLIES = (0.665, 0.735)
SEEDS = bench_pump.SEEDS
PROCESSES = 2
OFF_LEVEL = 0.1  # of vdd, the most either output may show with en low

# Step limits in the order tried. A run can stop on a NaN at an output edge, which a shorter
# step does not always cure, while a slightly different limit changes the step sequence (design
# note on the window bench stopped at an output edge).
STEP_LIMITS = ("2n", "1.7n", "1.3n", "1n", "2.3n", "1.5n", "1.1n", "0.7n")

# THRESHOLDS
# Each printed crossing, with the fraction of vdd that it must meet.
CROSSINGS = {"above_rise_v": "high_fraction", "above_fall_v": "high_fraction",
             "below_fall_v": "low_fraction", "below_rise_v": "low_fraction"}
CURRENTS = ("current_low_ua", "current_mid_ua", "current_high_ua")
KICKS = ("kick_above_rise_mv", "kick_above_fall_mv", "kick_below_fall_mv", "kick_below_rise_mv")
PRINTED = ("supply_v", "extra_edges_ns", "off_current_na", "above_off_v", "below_off_v") + tuple(CROSSINGS) \
    + CURRENTS + KICKS

SUBCKT_LINE = re.compile(rf"^\s*\.subckt\s+{CELL}\b(.*)$", re.IGNORECASE | re.MULTILINE)


MeasureError = bench_pump.MeasureError


def fractions(netlist):
    """The design fractions of vdd on the block's .subckt line, which the bench and the ring's
    window checks read rather than a copy."""
    lines = SUBCKT_LINE.findall(netlist)
    if len(lines) != 1:
        raise MeasureError(f"netlist defines {CELL} {len(lines)} times, not once")
    values = {}
    for name in ("low_fraction", "high_fraction"):
        found = re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)", lines[0])
        if len(found) != 1:
            raise MeasureError(f"{CELL} sets {name} {len(found)} times, not once")
        try:
            values[name] = bench_pump.finite(found[0], name)
        except ValueError:
            raise MeasureError(f"{name} of {found[0]!r} is not a number") from None
    if not 0 < values["low_fraction"] < values["high_fraction"] < 1:
        raise MeasureError(f"fractions {values['low_fraction']} and {values['high_fraction']} are not in order")
    return values


# ONE CASE
def case_figures(printed, design, supply):
    """Threshold errors, worst current, largest kick and the disabled state of one run."""
    for name in PRINTED:
        if name not in printed:
            raise MeasureError(f"window deck printed no {name}")
        bench_pump.finite(printed[name], name)
    if abs(printed["supply_v"] - supply) > 1e-6:
        raise MeasureError(f"deck ran at {printed['supply_v']} V, not {supply} V")
    if printed["extra_edges_ns"] != 0:
        raise MeasureError("an output toggled more than once in one direction")
    for name in ("above_off_v", "below_off_v"):
        if printed[name] > OFF_LEVEL * supply:
            raise MeasureError(f"{name} at {printed[name]:.3f} V with en low")
    errors = {name: (printed[name] - design[fraction] * supply) * 1e3 for name, fraction in CROSSINGS.items()}
    k, _ = bench_pump.worst(np.abs(list(errors.values())))
    edge = list(errors)[k]
    return {"threshold_error_mv": abs(errors[edge]), "threshold_v": printed[edge],
            "threshold_design_v": design[CROSSINGS[edge]] * supply,
            "current_ua": bench_pump.worst([printed[name] for name in CURRENTS])[1],
            "kick_mv": bench_pump.worst([abs(printed[name]) for name in KICKS])[1],
            "off_current_na": printed["off_current_na"]}


def worst_cases(cases):
    """The bench's figures from (seed, supply, case figures) records, seed 0 being nominal. Each
    worst keeps the first case where two are equal."""
    if not cases:
        raise MeasureError("no window case to judge")
    figures = {"cases": float(len(cases))}
    for name, keep in (("threshold_error_mv", ("threshold_v", "threshold_design_v")), ("current_ua", ()),
                       ("kick_mv", ()), ("off_current_na", ())):
        k, value = bench_pump.worst([case[name] for _, _, case in cases])
        seed, supply, case = cases[k]
        stem = name.rsplit("_", 1)[0]
        figures[name] = value
        figures[f"{stem}_seed"] = float(seed)
        figures[f"{stem}_supply_v"] = supply
        figures.update({other: case[other] for other in keep})
    return figures


# RUNS
def run_case(folder, header, netlist, design, supply, seed):
    """One deck run at supply, with seed's offsets on the block (seed 0 nominal), at the first
    step limit that runs through."""
    varied = bench_pump.mismatch_netlist(netlist, CELL, seed) if seed else netlist
    spicerun.prepare(folder, spicerun.header_at(header, supply), varied)
    for limit in STEP_LIMITS:
        try:
            printed, _ = spicerun.run(DECK, folder, dict(design, t_step=limit))
        except spicerun.SpiceError:
            log = pathlib.Path(folder) / (pathlib.Path(DECK).stem + ".log")
            if log.exists() and "timestep too small" in log.read_text().lower():
                continue
            raise
        return case_figures(printed, design, supply)
    raise MeasureError(f"{folder}: timestep abort at every step limit")


def measure(base, header, netlist, corner):
    """Worst threshold error, supply current and kick at both ends of the supply, nominal and
    over the mismatch seeds."""
    design = fractions(netlist)
    base = pathlib.Path(base)
    jobs = [(seed, supply) for supply in SUPPLIES for seed in (0, *SEEDS)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        runs = [pool.submit(run_case, base / f"supply_{supply:g}_seed{seed}", header, netlist, design, supply,
                            seed) for seed, supply in jobs]
        cases = [(seed, supply, run.result()) for (seed, supply), run in zip(jobs, runs)]
    figures = worst_cases(cases)
    figures.update(design)
    return figures
