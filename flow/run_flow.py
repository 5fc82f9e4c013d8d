#!/usr/bin/env python3
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

FLOW = pathlib.Path(__file__).resolve().parent
STAGE_PATH = "asap7/pll_ctrl/base"
LIBRARIES = ["AO_RVT_{}_nldm_211120.lib.gz", "INVBUF_RVT_{}_nldm_220122.lib.gz", "OA_RVT_{}_nldm_211120.lib.gz",
             "SEQ_RVT_{}_nldm_220123.lib", "SIMPLE_RVT_{}_nldm_211120.lib.gz"]
CORNERS = {"slow": "SS", "fast": "FF", "typical": "TT"}

# Each corner is loaded alone, with the SDC's derate and the routed parasitics.
# Power is taken on the TT Liberty (0.7 V, 25 C) with div_clk at 250 MHz as in lock, and with OpenSTA's
# default activity: every input toggles 0.1 times a clk_ref cycle, propagated through the cells' functions.
TIMING = """
suppress_message STA 1212
foreach library $::env(FLOW_LIBRARIES) { read_liberty $library }
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
if { $::env(FLOW_CORNER) == "typical" } {
  create_clock -name div_clk -period 4000 [get_ports div_clk]
}
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_cmd_units -time ns

if { $::env(FLOW_CORNER) == "typical" } {
  set_power_activity -input -activity 0.1
  report_power -digits 6
} else {
  report_checks -path_delay min_max -group_path_count 5 > $::env(FLOW_REPORT)
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
}
"""


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"unreadable number {text!r}")
    return value


def worst_slack(text, kind):
    found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines of worst slack {kind} in the timing output, expected one")
    return number(found[0])


def worst_of(outputs, kind):
    return min(worst_slack(text, kind) for text in outputs)


def total_power(text):
    if "(Watts)" not in text:
        raise FlowError("no power table in the output")
    found = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} power totals in the output, expected one")
    return number(found[0][3])


def route_violations(report):
    entries = sum(1 for line in report.splitlines() if line.strip())
    violations = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if entries and not violations:
        raise FlowError("the detailed router's report holds no violation entries it can read")
    return violations


# Fill (decaps included) and tap cells are taken out of the total.
def cell_usage(log):
    blocks = re.findall(r"^Cell type report:.*\n((?:  .*\n?)+)", log, re.MULTILINE)
    if len(blocks) != 1:
        raise FlowError(f"{len(blocks)} cell type reports in the final report, expected one")
    rows = {}
    for line in blocks[0].splitlines():
        match = re.fullmatch(r"  (\S.*?)\s+(\d+)\s+(\S+)", line)
        if not match:
            raise FlowError(f"unreadable cell type row {line!r}")
        rows[match.group(1)] = (int(match.group(2)), number(match.group(3)))
    if "Total" not in rows:
        raise FlowError("no total in the cell type report")
    cells, area = rows["Total"]
    for kind in ("Fill cell", "Tap cell"):
        count, kind_area = rows.get(kind, (0, 0.0))
        cells, area = cells - count, area - kind_area
    return cells, area


MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def run_flow(run, flow_home):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run / folder, ignore_errors=True)
    log = run / "flow.log"
    # The flow's stages must run in order, so a parallel make that calls this script must not
    # pass its job flags on to the flow's own make.
    env = {key: value for key, value in os.environ.items() if key not in MAKE_VARIABLES}
    with open(log, "w") as out:
        done = subprocess.run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                               f"WORK_HOME={run}", "finish"], cwd=run, env=env, stdout=out,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode}, see {log}")


def timing(run, flow_home, corner):
    libraries = flow_home / "platforms/asap7/lib/NLDM"
    env = dict(os.environ, FLOW_CORNER=corner, FLOW_RESULTS=str(run / "results" / STAGE_PATH),
               FLOW_SDC=str(FLOW / "pll_ctrl.sdc"), FLOW_REPORT=str(run / f"timing_{corner}.rpt"),
               FLOW_LIBRARIES=" ".join(str(libraries / f"asap7sc7p5t_{name.format(CORNERS[corner])}")
                                       for name in LIBRARIES))
    script = run / "timing.tcl"
    script.write_text(TIMING)
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=run, env=env,
                          capture_output=True, text=True)
    (run / f"timing_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"timing at {corner} stopped with exit code {done.returncode}, see timing_{corner}.log")
    return done.stdout


def measure(run, flow_home):
    reports = run / "reports" / STAGE_PATH
    logs = run / "logs" / STAGE_PATH
    cells, area = cell_usage(read(logs / "6_report.log"))
    corners = [timing(run, flow_home, corner) for corner in ("slow", "fast")]
    return {
        "setup_slack_ns": f"{worst_of(corners, 'max'):.4f}",
        "hold_slack_ns": f"{worst_of(corners, 'min'):.4f}",
        "route_violations": route_violations(read(reports / "5_route_drc.rpt")),
        "cells": cells,
        "area_um2": f"{area:.2f}",
        "power_mw": f"{1e3 * total_power(timing(run, flow_home, 'typical')):.4f}",
    }


# Below the loop benches, whose model inputs share the cores at the start of a sign-off run,
# and above the block benches at 19, which starved the flow past its time-out.
NICENESS = 10


def main():
    os.nice(NICENESS)
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    run.mkdir(parents=True, exist_ok=True)
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        flow_home = pathlib.Path(os.environ["FLOW_HOME"])
        run_flow(run, flow_home)
        figures = measure(run, flow_home)
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
