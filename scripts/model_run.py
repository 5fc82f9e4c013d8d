import argparse
import math
import pathlib
import re
import resource
import subprocess
import sys

import loop_fit
import model_params

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "pll_model_tb"
IMAGE = "pll_model.vvp"

CHANNELS = range(11)
N_FIRST = 10
BAND_COUNT = 32
CODE_MAX = 31
KINDS = ("cold", "from0", "from10", "neighbour")
SETTLING_KINDS = ("cold", "from0", "from10")
INTEGER_FIELDS = ("channel", "band", "icp", "cal_fail")
REAL_FIELDS = ("vlock_v", "kvco_hz_per_v", "icp_a", "settle_s", "locked_s")
CASE_FIELDS = ("kind",) + INTEGER_FIELDS + REAL_FIELDS

SUMMARY = re.compile(r"^(assertion_failures|cases)\s*=\s*(\S+)$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class ModelError(RuntimeError):
    pass


# HARNESS OUTPUT
def parse_case(line):
    """One `case` line of the harness, every field present once and in range."""
    words = line.split()
    if not words or words[0] != "case":
        raise ModelError(f"not a case line: {line!r}")
    case = {}
    for word in words[1:]:
        key, sign, value = word.partition("=")
        if not sign or key not in CASE_FIELDS or key in case:
            raise ModelError(f"unparsed field {word!r} in {line!r}")
        case[key] = value
    missing = [key for key in CASE_FIELDS if key not in case]
    if missing:
        raise ModelError(f"case line without {', '.join(missing)}: {line!r}")
    if case["kind"] not in KINDS:
        raise ModelError(f"unknown case kind {case['kind']!r}")
    for key in INTEGER_FIELDS:
        if not re.fullmatch(r"\d+", case[key]):
            raise ModelError(f"{key}={case[key]} is not a whole number in {line!r}")
        case[key] = int(case[key])
    for key in REAL_FIELDS:
        if not NUMBER.match(case[key]) or not math.isfinite(float(case[key])):
            raise ModelError(f"{key}={case[key]} is not a number in {line!r}")
        case[key] = float(case[key])
    limits = {"channel": max(CHANNELS), "band": BAND_COUNT - 1, "icp": CODE_MAX, "cal_fail": 1}
    for key, top in limits.items():
        if case[key] > top:
            raise ModelError(f"{key}={case[key]} is out of range in {line!r}")
    return case


def parse_output(text, cases_line=True):
    """Case lines and the summary lines of one harness run. A line that starts like one of
    them and does not parse fails, as does a missing summary or a case count that differs."""
    cases, summary = [], {}
    for line in text.splitlines():
        line = line.strip()
        if line.split(" ", 1)[0] == "case":
            cases.append(parse_case(line))
        elif line.startswith(("assertion_failures", "cases")):
            match = SUMMARY.match(line)
            if not match or not re.fullmatch(r"\d+", match.group(2)) or match.group(1) in summary:
                raise ModelError(f"unparsed or repeated line {line!r}")
            summary[match.group(1)] = int(match.group(2))
        elif line.startswith("FATAL"):
            raise ModelError(f"the model stopped: {line}")
    needed = ["assertion_failures"] + (["cases"] if cases_line else [])
    for key in needed:
        if key not in summary:
            raise ModelError(f"the model printed no {key} line")
    if cases_line and summary["cases"] != len(cases):
        raise ModelError(f"the model counted {summary['cases']} cases and printed {len(cases)}")
    return cases, summary["assertion_failures"]


def read_step(path):
    """Reference edge times and divider-minus-reference offsets from a step run's file."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ModelError(f"{path}: missing")
    times, offsets = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or not all(NUMBER.match(word) for word in words):
            raise ModelError(f"{path}: unparsed line {number}: {line!r}")
        times.append(float(words[0]))
        offsets.append(float(words[1]))
    if len(times) < 2:
        raise ModelError(f"{path}: {len(times)} reference edges")
    return times, offsets


# FIGURES
def loop_values(params):
    """Filter, reference and PFD delay of the corner from the parameter file's values."""
    values = {}
    for key in ("filter_r_ohm", "filter_c1_f", "filter_c2_f", "ref_hz", "pfd_up_delay_s", "pfd_dn_delay_s"):
        if key not in params or len(params[key]) != 1:
            raise ModelError(f"parameter file holds no single {key}")
        values[key] = params[key][0]
    return values


def case_margins(case, loop):
    """Crossover and phase margin at a case's lock point, the PFD's mean delay as a pure delay."""
    delay = (loop["pfd_up_delay_s"] + loop["pfd_dn_delay_s"]) / 2
    return loop_fit.margins(case["kvco_hz_per_v"], N_FIRST + case["channel"], case["icp_a"],
                            loop["filter_r_ohm"], loop["filter_c1_f"], loop["filter_c2_f"],
                            reference=loop["ref_hz"], delay=delay)


def sweep_figures(cases, assertion_failures, params):
    """Rows of the sweep: bandwidth and margin over every held case, worst settling, and the
    band and pump code of each channel's first cold calibration."""
    loop = loop_values(params)
    seen = {(case["kind"], case["channel"]) for case in cases}
    missing = [f"{kind} {channel}" for channel in CHANNELS for kind in KINDS if (kind, channel) not in seen]
    if missing:
        raise ModelError(f"the sweep printed no case for {', '.join(missing)}")
    failed = [case for case in cases if case["cal_fail"] and case["kind"] in SETTLING_KINDS]
    if failed:
        raise ModelError("calibration failed in " + ", ".join(
            f"{case['kind']} channel {case['channel']}" for case in failed))

    crossovers, phases, settles = [], [], []
    for case in cases:
        if case["cal_fail"]:
            continue
        crossover, phase = case_margins(case, loop)
        crossovers.append(crossover)
        phases.append(phase)
        if case["kind"] in SETTLING_KINDS:
            if case["settle_s"] < 0:
                raise ModelError(f"{case['kind']} channel {case['channel']} gave settle_s {case['settle_s']}")
            settles.append(case["settle_s"])

    figures = {
        "bw_min_mhz": min(crossovers) / 1e6,
        "bw_max_mhz": max(crossovers) / 1e6,
        "pm_min_deg": min(phases),
        "settle_us": max(settles) * 1e6,
        "model_assertions": assertion_failures,
        "model_cases": len(cases),
        "model_unlocked_cases": sum(1 for case in cases if not case["cal_fail"] and case["locked_s"] < 0),
    }
    # A count can fall either side of a band's edge with the ring's phase at the count, so the
    # two cold cases of a channel may choose differently; the first one's codes are printed.
    for channel in CHANNELS:
        cold = next(case for case in cases if case["kind"] == "cold" and case["channel"] == channel)
        figures[f"model_band_ch{channel}"] = cold["band"]
        figures[f"model_icp_ch{channel}"] = cold["icp"]
    return figures


# RUNS
def sources():
    files = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
    if not any(path.parent.name == "model" for path in files) or not (ROOT / "rtl/pll_ctrl.sv").exists():
        raise ModelError("rtl/pll_ctrl.sv or the model's sources are missing")
    return files


def compile_model(folder):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(folder / IMAGE)] + [str(p) for p in sources()]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"iverilog exit {result.returncode}, log in {folder / 'iverilog.log'}")
    return folder / IMAGE


def run_mode(folder, params_path, mode, plusargs=()):
    """One harness run in the folder; returns its output and the CPU time it took."""
    folder = pathlib.Path(folder).resolve()
    image = compile_model(folder)
    params_path = pathlib.Path(params_path).resolve()
    if not params_path.exists():
        raise ModelError(f"{params_path}: missing")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    command = ["vvp", "-n", str(image), f"+params={params_path}", f"+mode={mode}", *plusargs]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"model_{mode}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"vvp exit {result.returncode} in mode {mode}, log in {folder / f'model_{mode}.log'}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return log, cpu


def read_param_file(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise ModelError(f"{path}: missing")
    try:
        return model_params.read_params(path.read_text())
    except model_params.ParamsError as err:
        raise ModelError(f"{path}: {err}") from None


def sweep(folder, params_path):
    params = read_param_file(params_path)
    log, cpu = run_mode(folder, params_path, "sweep")
    cases, assertion_failures = parse_output(log)
    figures = sweep_figures(cases, assertion_failures, params)
    figures["model_cpu_s"] = cpu
    return figures


def calibrate(folder, params_path, channel):
    log, _ = run_mode(folder, params_path, "calibrate", [f"+channel={channel}"])
    cases, assertion_failures = parse_output(log)
    if len(cases) != 1 or cases[0]["kind"] != "cold" or cases[0]["channel"] != channel:
        raise ModelError(f"calibration of channel {channel} printed {len(cases)} cases, not one cold case")
    if cases[0]["cal_fail"]:
        raise ModelError(f"the model's calibration of channel {channel} failed")
    return cases[0], assertion_failures


def missing_band(log_path):
    """The band whose row a stopped run missed, or None if it stopped for another reason."""
    path = pathlib.Path(log_path)
    if not path.exists():
        return None
    match = re.search(r"band (\d+) has no ring_hz row", path.read_text())
    return int(match.group(1)) if match else None


def scaled_params(folder, params_path, band, fout0_hz, vctrl0_v):
    """A copy of the parameter file whose ring frequencies are scaled so that the band runs at
    fout0_hz at vctrl0_v, and the scale."""
    _, hz, _ = curve(folder, params_path, band, vctrl0_v, vctrl0_v + 1e-6, 2)
    if not hz[0] > 0:
        raise ModelError(f"band {band} runs at {hz[0]} Hz at {vctrl0_v} V")
    scale = fout0_hz / hz[0]
    lines = []
    for line in pathlib.Path(params_path).read_text().splitlines():
        key, *values = line.split() or [""]
        if key.startswith("ring_hz_"):
            line = key + " " + " ".join(f"{float(value) * scale:.9g}" for value in values)
        lines.append(line)
    path = pathlib.Path(folder).resolve() / "step.params"
    path.write_text("\n".join(lines) + "\n")
    return path, scale


def step(folder, params_path, band, icp, fout0_hz, phase0_s, stop_s, vctrl0_v=None):
    """Phase step of the model from a frequency and phase error. Given vctrl0_v, the transistor
    run's vctrl at its first reference edge, the ring's curve is scaled to pass fout0_hz there,
    so the model's loop runs at the core's own lock point."""
    out = pathlib.Path(folder).resolve() / "step.txt"
    out.unlink(missing_ok=True)
    if vctrl0_v is not None:
        params_path, _ = scaled_params(folder, params_path, band, fout0_hz, vctrl0_v)
    plusargs = [f"+band={band}", f"+icp={icp}", f"+fout0_hz={fout0_hz:.9e}", f"+phase0_s={phase0_s:.6e}",
                f"+stop_s={stop_s:.6e}", f"+out={out}"]
    log, _ = run_mode(folder, params_path, "step", plusargs)
    _, assertion_failures = parse_output(log, cases_line=False)
    times, offsets = read_step(out)
    return times, offsets, assertion_failures


DROOP_LINE = re.compile(r"^droop (\w+) = (\S+)$")
DROOP_FIGURES = ("droop_freeze_cycles", "droop_overclock_pct", "droop_recovery_us", "droop_off_overclock_pct",
                 "droop_off_recovery_us", "droop_off_lock_lost", "ramp_freezes", "ramp_lag_ps",
                 "ramp_lag_predicted_ps", "ramp_fastest_mv_per_us")
DROOP_FAILURES = re.compile(r"^droop_case_failures = (\d+)$")


def droop_figures(text):
    """Figures of the droop cases and their count of failed checks. Every figure that the
    rows read must be printed once, and a line that starts like one and does not parse fails."""
    figures, failures = {}, []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("droop "):
            match = DROOP_LINE.match(line)
            if not match or not NUMBER.match(match.group(2)) or match.group(1) in figures:
                raise ModelError(f"unparsed or repeated line {line!r}")
            figures[match.group(1)] = float(match.group(2))
        elif line.startswith("droop_case_failures"):
            match = DROOP_FAILURES.match(line)
            if not match:
                raise ModelError(f"unparsed line {line!r}")
            failures.append(int(match.group(1)))
    missing = [name for name in DROOP_FIGURES if name not in figures]
    if missing:
        raise ModelError(f"the droop cases printed no {', '.join(missing)}")
    if len(failures) != 1:
        raise ModelError(f"the droop cases printed {len(failures)} failure counts, not one")
    figures["droop_case_failures"] = failures[0]
    return figures


def droop(folder, params_path):
    """Droop, voltage-scaling, channel-change, supply-step and calibration cases of the model
    on a parameter file with the supply keys."""
    log, cpu = run_mode(folder, params_path, "droop")
    _, assertion_failures = parse_output(log, cases_line=False)
    figures = droop_figures(log)
    figures["droop_model_assertions"] = assertion_failures
    figures["droop_model_cpu_s"] = cpu
    return figures


SUPPLY_FIELDS = ("supply_v", "hz", "up_a", "dn_a", "tap_v", "up_delay_s", "reset_s", "t_late_s")


def supply_terms(folder, params_path, band, vctrl, low, high, points):
    """Each supply term of the model for one band and vctrl, at points from low to high, as
    one list a field."""
    log, _ = run_mode(folder, params_path, "supply",
                      [f"+band={band}", f"+vctrl={vctrl:.9g}", f"+from={low:.9g}", f"+to={high:.9g}",
                       f"+points={points}"])
    parse_output(log, cases_line=False)
    rows = []
    for line in log.splitlines():
        if line.startswith("supply"):
            words = line.split()[1:]
            pairs = [word.partition("=") for word in words]
            if [key for key, _, _ in pairs] != list(SUPPLY_FIELDS) or not all(NUMBER.match(v) for _, _, v in pairs):
                raise ModelError(f"unparsed line {line!r}")
            rows.append([float(value) for _, _, value in pairs])
    if len(rows) != points:
        raise ModelError(f"the model printed {len(rows)} supply points, not {points}")
    return dict(zip(SUPPLY_FIELDS, map(list, zip(*rows))))


CURVE = re.compile(r"^curve vctrl_v=(\S+) hz=(\S+) hz_per_v=(\S+)$")


def curve(folder, params_path, band, low, high, points):
    """vctrl, frequency and local gain of one band's curve in the model, at points from low to high."""
    log, _ = run_mode(folder, params_path, "curve",
                      [f"+band={band}", f"+from={low:.9g}", f"+to={high:.9g}", f"+points={points}"])
    parse_output(log, cases_line=False)
    rows = []
    for line in log.splitlines():
        if line.startswith("curve"):
            match = CURVE.match(line.strip())
            if not match or not all(NUMBER.match(value) for value in match.groups()):
                raise ModelError(f"unparsed line {line!r}")
            rows.append([float(value) for value in match.groups()])
    if len(rows) != points:
        raise ModelError(f"the model printed {len(rows)} curve points, not {points}")
    return tuple(map(list, zip(*rows)))


def main(argv):
    parser = argparse.ArgumentParser(description="run the PLL model and print its figures")
    parser.add_argument("mode", choices=["sweep", "calibrate", "droop"])
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--folder", default=str(ROOT / "build/run/model"), help="run folder")
    parser.add_argument("--channel", type=int, default=10)
    args = parser.parse_args(argv)
    try:
        if args.mode == "sweep":
            figures = sweep(args.folder, args.params)
        elif args.mode == "droop":
            figures = droop(args.folder, args.params)
        else:
            case, assertion_failures = calibrate(args.folder, args.params, args.channel)
            figures = {key: case[key] for key in ("band", "icp", "vlock_v", "kvco_hz_per_v", "icp_a")}
            figures["model_assertions"] = assertion_failures
    except ModelError as err:
        print(f"model_run: {err}", file=sys.stderr)
        return 1
    for key in sorted(figures):
        print(f"{key} = {figures[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
