import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import results_table
import spicerun

ROOT = spicerun.ROOT
RUN = ROOT / "build/run/crossings"
CONFIG = "signoff/pll.toml"
MEASURE = "scripts/measure.py"
OTHER_BENCHES = ("loop", "logic", "flow")
PROCESS_CORNERS = ("ss", "ff")
CONDITIONS = ("process", "vdd", "temp", "rscale", "cscale", "cwire")
FIGURE_NAME = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=(.*)$")
NOT_FINITE = {"nan", "-nan", "inf", "+inf", "-inf"}


class CrossingError(RuntimeError):
    pass


# POINTS
def point_name(process, vdd, temp):
    supply = f"{vdd:g}".replace(".", "v")
    return f"{process}_{supply}_{'m' if temp < 0 else ''}{abs(temp):g}"


def make_points():
    """Corner and overrides of every point, by name."""
    table = spicerun.corners()
    supplies = sorted({corner["vdd"] for corner in table.values()})
    temperatures = sorted({corner["temp"] for corner in table.values()})
    passives = {name: {key: table[name]["params"][key] for key in ("rscale", "cscale")} for name in PROCESS_CORNERS}
    points = {}

    # VERTICES OF THE BOX
    for process in PROCESS_CORNERS:
        for vdd in (supplies[0], supplies[-1]):
            for temp in (temperatures[0], temperatures[-1]):
                points[point_name(process, vdd, temp)] = (
                    process, {"vdd": vdd, "temp": temp, **passives[process]})

    # PASSIVES AGAINST TRANSISTORS
    for process, other, label in (("ss", "ff", "fast"), ("ff", "ss", "slow")):
        corner = table[process]
        points[f"{process}_{label}_passives"] = (
            process, {"vdd": corner["vdd"], "temp": corner["temp"], **passives[other]})
    return points


POINTS = make_points()


def conditions(corner, overrides):
    """Process, supply, temperature, passive scales and wire load of a corner with overrides."""
    base = spicerun.corners()[corner]
    merged = {"process": base["process"], "vdd": base["vdd"], "temp": base["temp"], **base["params"]}
    unknown = set(overrides) - set(merged)
    if unknown:
        raise CrossingError(f"corner {corner} has no {', '.join(sorted(unknown))}")
    merged.update(overrides)
    return {key: merged[key] for key in CONDITIONS}


# ROWS
def bench_rows(specs):
    """Rows that hold at every corner at its own conditions, by the bench that their figure
    names, in file order. A row with conditions of its own (every wire load doubled) belongs
    to its own study, not to the points of the ranges."""
    found = {}
    for spec in specs:
        if "corners" in spec or "at" in spec:
            continue
        name = spec.get("name", "(unnamed)")
        bench, dot, figure = spec.get("figure", "").partition(".")
        if not (bench and dot and figure):
            raise CrossingError(f"row {name} has a figure of {spec.get('figure')!r}, not BENCH.NAME")
        if bench in OTHER_BENCHES:
            continue
        if "min" not in spec and "max" not in spec:
            raise CrossingError(f"row {name} has no limit")
        for key in ("min", "max"):
            if key in spec and (isinstance(spec[key], bool) or not isinstance(spec[key], (int, float))):
                raise CrossingError(f"row {name} has a {key} of {spec[key]!r}")
        found.setdefault(bench, []).append(spec)
    if not found:
        raise CrossingError("no row at every corner names a figure of a block bench")
    return found


def figure_of(spec):
    return spec["figure"].split(".", 1)[1].lower()


def verdict(spec, value):
    if math.isfinite(value) and results_table.holds(spec, value):
        return "ok"
    return "stretch missed" if spec.get("stretch") else "miss"


# RUNS
def command(point, group, folder, workers):
    corner, overrides = POINTS[point]
    settings = [item for key, value in overrides.items() for item in ("--at", f"{key}={value}")]
    return [sys.executable, MEASURE, group, "--corner", corner, *settings,
            "--folder", str(folder), "--workers", str(workers)]


def child_environment():
    # A header from signoff would override the point's own, so its variables are dropped.
    return {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


def launch(arguments, folder):
    """Exit code and CPU seconds of one command, with its output in folder."""
    with open(folder / "stdout.log", "w") as out, open(folder / "stderr.log", "w") as err:
        process = subprocess.Popen(arguments, cwd=ROOT, stdout=out, stderr=err, env=child_environment())
        # wait4 gives this child's own usage with that of the runs it waited for, which
        # RUSAGE_CHILDREN cannot split between groups running at once.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def read_output(text):
    """Figures of a group's output, and the lines that name a figure but give no number."""
    figures, garbled = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_NAME.match(line)
        if not match:
            continue
        parsed = spicerun.parse_figures(line)
        if parsed:
            (name, value), = parsed.items()
        elif match.group(2).strip().lower() in NOT_FINITE:
            name, value = match.group(1).lower(), float(match.group(2))
        else:
            garbled.append(f"line {number}: {line.strip()}")
            continue
        if name in figures:
            garbled.append(f"line {number}: {name} printed twice")
            continue
        figures[name] = value
    return figures, garbled


def run_group(point, group, folder, workers):
    """Figures, failure and CPU seconds of one group at one point."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    arguments = command(point, group, folder, workers)
    (folder / "command.txt").write_text(" ".join(arguments) + "\n")
    try:
        code, cpu = launch(arguments, folder)
    except OSError as error:
        (folder / "stderr.log").write_text(f"{error}\n")
        return {"figures": {}, "failure": f"not started ({error})", "cpu": 0.0, "folder": folder}

    output = folder / "stdout.log"
    figures, garbled = read_output(output.read_text() if output.exists() else "")
    failure = None
    if code < 0:
        failure = f"killed by signal {-code}"
    elif code:
        failure = f"exit {code}"
    elif garbled:
        failure = "garbled output (" + "; ".join(garbled) + ")"
    elif not figures:
        failure = "printed no figures"
    return {"figures": figures, "failure": failure, "cpu": cpu, "folder": folder}


def relative(path):
    path = pathlib.Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# JUDGING
def judge(results, point, rows):
    """(group, row, value or None, state) of every row at one point."""
    entries = []
    for group, specs in rows.items():
        result = results[point, group]
        for spec in specs:
            value = result["figures"].get(figure_of(spec))
            if result["failure"]:
                state = "run failed"
            elif value is None:
                state = "not printed"
            else:
                state = verdict(spec, value)
            entries.append((group, spec, value, state))
    return entries


def conditions_text(point):
    found = conditions(*POINTS[point])
    return (f"{found['process']}, {found['vdd']:g} V, {found['temp']:g} C, "
            f"rscale {found['rscale']:g}, cscale {found['cscale']:g}")


def point_text(results, point, rows):
    cpu = sum(results[point, group]["cpu"] for group in rows)
    lines = [f"{point}: {conditions_text(point)}, CPU {cpu:.0f} s"]
    for group, spec, value, state in judge(results, point, rows):
        shown = "" if value is None else f"{value:.4g}"
        lines.append(f"  {spec['name']:<32} {spec['figure']:<36} {shown:>10}  "
                     f"{results_table.limit_text(spec):<10} {state}")
    for group, spec, value, state in judge(results, point, rows):
        if state == "miss":
            lines.append(f"  MISS {spec['name']}: {spec['figure']} = {value:.4g}, "
                         f"limit {results_table.limit_text(spec)}")
        elif state == "not printed":
            lines.append(f"  FAILED {spec['name']}: {group} printed no {figure_of(spec)}, "
                         f"output in {relative(results[point, group]['folder'] / 'stdout.log')}")
    for group in rows:
        result = results[point, group]
        if result["failure"]:
            lines.append(f"  FAILED {group}: {result['failure']}, "
                         f"log in {relative(result['folder'] / 'stderr.log')}")
    return "\n".join(lines)


def run_points(points, rows, folder, parallel, workers):
    """Every group at every point, parallel runs at once, each point printed when its last group ends."""
    results = {}
    left = {point: len(rows) for point in points}
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        jobs = {pool.submit(run_group, point, group, folder / point / group, workers): (point, group)
                for point in points for group in rows}
        try:
            for job in concurrent.futures.as_completed(jobs):
                point, group = jobs[job]
                results[point, group] = job.result()
                state = results[point, group]["failure"] or "done"
                print(f"{point} {group}: {state}", file=sys.stderr, flush=True)
                left[point] -= 1
                if not left[point]:
                    print(point_text(results, point, rows) + "\n", flush=True)
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    return results


# TABLE
def cell(value, state):
    if value is None:
        return state
    text = f"{value:.4g}"
    if state == "miss":
        return f"**{text}** miss"
    if state == "ok":
        return text
    return f"{text} ({state})"


def list_table(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header] + body:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {item}" if item != "" else "     -" for item in line[1:]]
    return lines


def render(results, points, rows, note):
    lines = [note, ""]

    # CONDITIONS
    body = []
    for point in points:
        found = conditions(*POINTS[point])
        body.append([point, found["process"], f"{found['vdd']:g}", f"{found['temp']:g}",
                     f"{found['rscale']:g}", f"{found['cscale']:g}"])
    lines += list_table("Points", ["Point", "Process", "vdd (V)", "temp (°C)", "rscale", "cscale"], body)

    # ROWS AT EVERY CORNER
    judged = {point: judge(results, point, rows) for point in points}
    body = []
    for index, (group, spec, _, _) in enumerate(judged[points[0]]):
        limit = results_table.limit_text(spec) + (f" {spec['unit']}" if spec.get("unit") else "")
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        body.append([name, spec["figure"], limit]
                    + [cell(judged[point][index][2], judged[point][index][3]) for point in points])
    body.append(["CPU time (min)", "", ""]
                + [f"{sum(results[point, group]['cpu'] for group in rows) / 60:.1f}" for point in points])
    lines += [""] + list_table("Rows at every corner", ["Row", "Figure", "Limit"] + list(points), body)

    # FIGURES NO ROW NAMES
    body = []
    for group, specs in rows.items():
        named = {figure_of(spec) for spec in specs}
        printed = sorted({name for point in points for name in results[point, group]["figures"]} - named)
        for name in printed:
            cells = []
            for point in points:
                result = results[point, group]
                value = result["figures"].get(name)
                state = "run failed" if result["failure"] else ("ok" if value is not None else "not printed")
                cells.append(cell(value, state))
            body.append([f"{group}.{name}"] + cells)
    if body:
        lines += [""] + list_table("Other figures", ["Figure"] + list(points), body)

    # FAILURES AND MISSES
    failures, missed = [], []
    for point in points:
        for group, spec, value, state in judged[point]:
            if state == "miss":
                missed.append(f"- {point}: {spec['name']} ({spec['figure']} = {value:.4g}, "
                              f"limit {results_table.limit_text(spec)})")
            elif state == "not printed":
                failures.append(f"- {point}: {group} printed no {figure_of(spec)} for {spec['name']}")
        for group in rows:
            result = results[point, group]
            if result["failure"]:
                failures.append(f"- {point}: {group} {result['failure']}, "
                                f"log in ``{relative(result['folder'] / 'stderr.log')}``")
    lines += ["", "Failed runs:", ""] + (failures or ["- None."])
    lines += ["", "Missed rows:", ""] + (missed or ["- None."])
    return "\n".join(lines) + "\n", failures, missed


def main(argv):
    parser = argparse.ArgumentParser(description="bench groups whole at the vertices and passive crossings of the ranges")
    parser.add_argument("--point", action="append", choices=list(POINTS), help="one point, repeated")
    parser.add_argument("--group", action="append", help="one bench group, repeated")
    parser.add_argument("--parallel", type=int, default=3, help="group runs at once")
    parser.add_argument("--workers", type=int, default=2, help="--workers of every group run")
    parser.add_argument("--folder", default=str(RUN), help="run folder")
    args = parser.parse_args(argv)
    if args.parallel < 1 or args.workers < 1:
        parser.error("--parallel and --workers take a positive count")

    rows = bench_rows(results_table.rows(CONFIG))
    for group in args.group or []:
        if group not in rows:
            parser.error(f"no row at every corner names bench {group} (benches: {', '.join(rows)})")
    rows = {group: specs for group, specs in rows.items() if group in (args.group or rows)}
    points = [point for point in POINTS if point in (args.point or POINTS)]
    folder = pathlib.Path(args.folder).resolve()

    start = time.monotonic()
    results = run_points(points, rows, folder, args.parallel, args.workers)
    hours = (time.monotonic() - start) / 3600
    cpu = sum(result["cpu"] for result in results.values()) / 3600

    note = (f"Generated by scripts/crossings.py (``{' '.join(['scripts/crossings.py'] + argv)}``) in "
            f"{hours:.2f} h and {cpu:.2f} CPU hours, {args.parallel} group runs at once with "
            f"{args.workers} workers each. Every figure is from the schematic netlists, with estimated "
            "wire loads, and a limit is the specification's row at every corner.")
    text, failures, missed = render(results, points, rows, note)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.rst").write_text(text)
    print(f"{len(missed)} rows missed, {len(failures)} failed runs or figures, "
          f"table in {relative(folder / 'table.rst')}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
