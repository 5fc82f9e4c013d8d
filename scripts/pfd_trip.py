import argparse
import itertools
import math
import pathlib
import sys

import bench_pump
import spicerun

ROOT = spicerun.ROOT
DECK = "benches/pfd_trip_tb.sp"
STAGE = "pfd_lag"
SIGMA_ONE_FIN = 0.015
SIGMAS = 3
REQUIRED_MARGIN = 2.0
FIGURES = ("supply_v", "trip_mv", "charge_ua", "hold_ua", "trip_ratio", "hold_margin")

# OFFSETS THAT HOLD THE RESET OFF
# A positive delvtrand raises the current of either polarity in BSIM-CMG, so +1 marks a device
# that holds the lag node down harder when it is stronger.
HOLDING = {"Npdly": -1, "Nndly": 1, "Nnkeep": 1, "Nplag": 1, "Nnlag": -1}


class TripError(RuntimeError):
    pass


def offset_netlist(netlist, directions=HOLDING, sigmas=SIGMAS, sigma=SIGMA_ONE_FIN):
    """Netlist with every device of the lag stage offset by sigmas in its holding direction."""
    found = set()

    def offset_of(name, fins):
        if name not in directions:
            raise TripError(f"{name} of {STAGE} has no holding direction")
        found.add(name)
        return directions[name] * sigmas * sigma / math.sqrt(fins)

    text = bench_pump.offset_subcircuit(netlist, STAGE, offset_of, TripError)
    missing = set(directions) - found
    if missing:
        raise TripError(f"{STAGE} has no {', '.join(sorted(missing))}")
    return text


def range_points():
    """Process, supply, temperature and rscale at both ends of their ranges, by name."""
    table = spicerun.corners()
    supplies = sorted({corner["vdd"] for corner in table.values()})
    temperatures = sorted({corner["temp"] for corner in table.values()})
    scales = sorted({corner["params"]["rscale"] for corner in table.values()})
    points = {}
    for corner, vdd, temp, rscale in itertools.product(
            sorted(table), (supplies[0], supplies[-1]), (temperatures[0], temperatures[-1]), (scales[0], scales[-1])):
        name = f"{corner}_{vdd:g}v_{temp:g}c_r{rscale:g}"
        points[name] = (corner, {"vdd": vdd, "temp": temp, "rscale": rscale})
    return points


def checked(printed):
    figures = {}
    for name in FIGURES:
        if name not in printed:
            raise TripError(f"trip deck printed no {name}")
        value = float(printed[name])
        if not math.isfinite(value):
            raise TripError(f"{name} is not finite")
        figures[name] = value
    if figures["hold_margin"] <= 0 or figures["hold_ua"] <= 0:
        raise TripError("nothing pulls the lag node down, so the deck measured nothing")
    return figures


def weakest(results):
    """Name and figures of the point with the smallest hold margin. Equal margins keep the first."""
    if not results:
        raise TripError("no trip results")
    name = min(results, key=lambda key: results[key]["hold_margin"])
    return name, results[name]


def run_point(folder, corner, overrides, offsets):
    header = spicerun.header_text(corner, overrides)
    netlist = spicerun.cells_text()
    if offsets:
        netlist = offset_netlist(netlist)
    spicerun.prepare(folder, header, netlist)
    printed, _ = spicerun.run(DECK, folder)
    return checked(printed)


def main(argv):
    parser = argparse.ArgumentParser(description="hold margin of the PFD's lag stage over the ranges")
    parser.add_argument("--folder", default=str(ROOT / "build/run/pfd_trip"))
    args = parser.parse_args(argv)
    base = pathlib.Path(args.folder)
    results = {}
    print(f"{'point':28} {'trip_mv':>8} {'charge_ua':>10} {'hold_ua':>8} {'margin':>7} {'offset_margin':>14}")
    for name, (corner, overrides) in range_points().items():
        nominal = run_point(base / name, corner, overrides, offsets=False)
        offset = run_point(base / f"{name}_offset", corner, overrides, offsets=True)
        results[name] = offset
        print(f"{name:28} {nominal['trip_mv']:8.1f} {nominal['charge_ua']:10.2f} {nominal['hold_ua']:8.2f} "
              f"{nominal['hold_margin']:7.2f} {offset['hold_margin']:14.2f}")
    name, worst = weakest(results)
    print(f"hold_margin_offset = {worst['hold_margin']:.3f}")
    print(f"worst point: {name}")
    if worst["hold_margin"] < REQUIRED_MARGIN:
        print(f"hold margin {worst['hold_margin']:.2f} is under {REQUIRED_MARGIN}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
