import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"

# LEAF CELLS, IN SIGNOFF ORDER
LEAF_CELLS = [
    "ring_vco", "cml2cmos", "prescaler23", "divider", "cal_counter",
    "pfd", "charge_pump", "loop_filter", "bias_gen", "droop_det", "vctrl_window",
]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")

# Lines that void a run. ngspice exits 0 after a timestep abort, so the log is read. A gmin or
# source stepping warning is not among them, because ngspice prints it on the way to an
# operating point that it then finds, and prints an error line when it finds none.
FATAL = [
    re.compile(p, re.IGNORECASE) for p in (
        r"timestep too small", r"simulation\(s\) aborted", r"\berror\b", r"could not be simulated",
        r"dc solution failed", r"op failed", r"could not find", r"unknown (model|subckt|parameter)",
        r"no such vector", r"measure .* failed", r"fatal",
    )
]


class SpiceError(RuntimeError):
    pass


def corners():
    with open(ROOT / "signoff/pll.limits.toml", "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def header_text(corner_name, overrides=None):
    """Corner header, with overrides of process, vdd, temp or any corner param."""
    table = corners()
    corner = dict(table[corner_name])
    params = dict(corner["params"])
    for key, value in (overrides or {}).items():
        if key in ("process", "vdd", "temp"):
            corner[key] = value
        elif key in params:
            params[key] = value
        else:
            raise SpiceError(f"corner {corner_name} has no parameter {key}")
    if corner["process"] not in {other["process"] for other in table.values()}:
        raise SpiceError(f"no corner uses process {corner['process']}")
    lines = [
        f"* {corner_name}",
        f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
        ".option seed=1 method=trap",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


VDD_LINE = re.compile(r"^([ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*)(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)


def header_at(header, supply):
    """The header with its vdd moved to supply."""
    found = VDD_LINE.findall(header)
    if len(found) != 1:
        raise SpiceError(f"header sets vdd {len(found)} times, not once")
    supply = float(supply)
    if not supply > 0 or supply == float("inf"):
        raise SpiceError(f"supply of {supply} V")
    return VDD_LINE.sub(lambda m: f"{m.group(1)}{supply:.6g}", header)


def supply_voltage(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", header, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SpiceError("corner header sets no vdd")
    return float(match.group(1))


def temperature(header):
    match = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", header, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SpiceError("corner header sets no temperature")
    return float(match.group(1))


def cells_text(cells=None):
    parts = []
    for name in cells or LEAF_CELLS:
        path = ROOT / "circuits" / f"{name}.sp"
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts)


def environment(corner_name, overrides=None):
    """Header and netlist from signoff when it runs us, else made here for the named corner."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        if overrides:
            raise SpiceError("a corner override cannot apply to the header that signoff gives")
        return (pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                os.environ.get("SIGNOFF_CORNER", corner_name))
    return header_text(corner_name, overrides), cells_text(), corner_name


def prepare(folder, header, netlist, extra=()):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")
    for path in extra:
        shutil.copy(ROOT / path, folder / pathlib.Path(path).name)
    return folder


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def check_log(text):
    for line in text.splitlines():
        for pattern in FATAL:
            if pattern.search(line):
                raise SpiceError(f"ngspice: {line.strip()}")


def start(deck, folder, params=None, extra=(), name=None):
    """Start one bench deck in its own folder, with params.spice holding the run's parameters;
    finish() waits for it."""
    folder = pathlib.Path(folder)
    deck = pathlib.Path(deck)
    name = name or deck.stem
    text = (ROOT / deck).read_text() if not deck.is_absolute() else deck.read_text()
    (folder / f"{name}.sp").write_text(text)
    params = params or {}
    (folder / "params.spice").write_text(
        "".join(f".param {key}={value}\n" for key, value in params.items()) or "* none\n")
    for path in extra:
        shutil.copy(ROOT / path, folder / pathlib.Path(path).name)
    # Output and errors go to files of their own, so a run that is stopped leaves what it
    # printed, and an error line cannot split a printed figure.
    with open(folder / f"{name}.out", "w") as out, open(folder / f"{name}.err", "w") as err:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=err)


def finish(process, folder, name):
    """Wait for a run that start() began, and give its figures and log."""
    folder = pathlib.Path(folder)
    code = process.wait()
    out = folder / f"{name}.out"
    err = folder / f"{name}.err"
    stdout = out.read_text()
    log = stdout + err.read_text()
    (folder / f"{name}.log").write_text(log)
    out.unlink()
    err.unlink()
    if code != 0:
        raise SpiceError(f"ngspice exit {code} on {name}, log in {folder}")
    check_log(log)
    return parse_figures(stdout), log


def run(deck, folder, params=None, extra=(), name=None):
    """Run one bench deck in its own folder, with params.spice holding the run's parameters."""
    name = name or pathlib.Path(deck).stem
    return finish(start(deck, folder, params, extra, name), folder, name)


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(description="run one bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    parser.add_argument("--folder")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--extra", action="append", default=[], help="file copied beside the deck")
    args = parser.parse_args(argv)
    deck = pathlib.Path(args.deck)
    folder = pathlib.Path(args.folder or ROOT / "build/run" / deck.stem / args.corner)
    header, netlist, _ = environment(args.corner)
    prepare(folder, header, netlist)
    params = dict(item.split("=", 1) for item in args.param)
    figures, _ = run(deck, folder, params, extra=args.extra)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
