#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests/cases/model_tt.params"
RESET_BENCH = ROOT / "benches/pll_ctrl_reset_tb.sv"
LOGIC_BENCH = ROOT / "benches/pll_ctrl_tb.sv"
MODEL_PACKAGE = "analog_params.sv"
MODEL_TOPS = {"pll_model.sv", "pll_model_tb.sv"}


class BenchError(Exception):
    pass


def figure(text, name):
    """The integer on the one line `name = N` of a bench's output."""
    lines = [line for line in text.splitlines() if re.match(rf"{name}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {name} in the bench output, expected one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0].strip())
    if not match:
        raise BenchError(f"unreadable figure line: {lines[0]!r}")
    return int(match.group(1))


def rtl_sources(root=ROOT):
    sources = sorted((root / "rtl").glob("*.sv"))
    if not any(path.name == "pll_ctrl.sv" for path in sources):
        raise BenchError(f"no pll_ctrl.sv in {root / 'rtl'}")
    return sources


# The package goes first, and the model's own top and harness stay out.
def model_sources(root=ROOT):
    model = root / "model"
    package = model / MODEL_PACKAGE
    if not package.is_file():
        raise BenchError(f"{package} is missing")
    blocks = sorted(path for path in model.glob("*.sv") if path.name not in MODEL_TOPS | {MODEL_PACKAGE})
    if not any(path.name == "pll_analog.sv" for path in blocks):
        raise BenchError(f"no pll_analog.sv in {model}")
    return [package] + blocks


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def simulate(name, sources, run_dir, plusargs=()):
    image = run_dir / f"{name}.vvp"
    log = run_dir / f"{name}.log"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image)] + [str(path) for path in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"{name} does not compile:\n{compiled.stderr.strip()}")
    ran = subprocess.run([tool("vvp"), "-n", str(image)] + list(plusargs), capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{name} stopped with exit code {ran.returncode}, see {log}")
    return ran.stdout


def reset_test(dut_sources, run_dir, name="pll_ctrl_reset_tb"):
    return figure(simulate(name, [RESET_BENCH] + list(dut_sources), run_dir), "unknown_outputs")


def logic_test(params, run_dir):
    if not params.is_file():
        raise BenchError(f"parameter file {params} is missing")
    text = simulate("pll_ctrl_tb", model_sources() + rtl_sources() + [LOGIC_BENCH], run_dir,
                    [f"+params={params}"])
    for line in text.splitlines():
        if line.startswith("FAIL "):
            print(line, file=sys.stderr)
    return figure(text, "failures")


def main():
    parser = argparse.ArgumentParser(description="reset test and logic bench of pll_ctrl in Icarus")
    parser.add_argument("--params", type=pathlib.Path, default=PARAMS, help="model parameter file")
    args = parser.parse_args()

    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/run/logic")
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        unknown_outputs = reset_test(rtl_sources(), run_dir)
        failures = logic_test(args.params.resolve(), run_dir)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    times = os.times()
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"cpu_s = {times.children_user + times.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
