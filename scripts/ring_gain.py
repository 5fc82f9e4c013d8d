import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

import bench_ring
import model_run
import spicerun

STEP_V = 0.010  # either side of the lock point
SWEEP_LOG = "model_sweep.log"
GROUPING_V = 1e-4
POINTS_AT_ONCE = 4  # the check comes last in bench blocks, so its decks run side by side


class GainError(RuntimeError):
    pass


def lock_points(cases):
    """Every distinct band and lock point among the cases that calibrated, each with the model's
    gain there and the first channel that locked at it."""
    points = []
    for case in cases:
        for key in ("channel", "band", "vlock_v", "kvco_hz_per_v", "cal_fail"):
            if key not in case:
                raise GainError(f"a case has no {key}")
        if case["cal_fail"]:
            continue
        if not np.isfinite(case["vlock_v"]) or not case["kvco_hz_per_v"] > 0:
            raise GainError(f"channel {case['channel']} locked at {case['vlock_v']} V with a gain of "
                            f"{case['kvco_hz_per_v']} Hz/V")
        if any(point["band"] == case["band"] and abs(point["vlock_v"] - case["vlock_v"]) < GROUPING_V
               for point in points):
            continue
        points.append({key: case[key] for key in ("channel", "band", "vlock_v", "kvco_hz_per_v")})
    if not points:
        raise GainError("no case calibrated")
    return points


def local_gain(vctrls, freqs_ghz):
    """Gain in Hz/V at the middle of three points, from the two outer ones."""
    vctrls = np.asarray(vctrls, dtype=float)
    freqs = np.asarray(freqs_ghz, dtype=float) * 1e9
    if vctrls.shape != (3,) or freqs.shape != (3,) or not np.all(np.isfinite(freqs)):
        raise GainError("local gain needs three finite points")
    if np.any(np.diff(vctrls) <= 0):
        raise GainError("local gain needs an increasing vctrl")
    gain = (freqs[2] - freqs[0]) / (vctrls[2] - vctrls[0])
    if not gain > 0:
        raise GainError(f"the ring's gain of {gain:.4g} Hz/V does not rise with vctrl")
    return gain


def gain_figures(points, gains):
    """Worst difference of the model's gain from the bench's, in percent of the bench's, and
    where it lies."""
    if len(points) != len(gains) or not points:
        raise GainError(f"{len(gains)} bench gains for {len(points)} lock points")
    errors = [(point["kvco_hz_per_v"] / gain - 1) * 100 for point, gain in zip(points, gains)]
    k = int(np.argmax(np.abs(errors)))
    return {
        "ring_gain_error_pct": abs(errors[k]),
        "ring_gain_error_signed_pct": errors[k],
        "ring_gain_error_channel": points[k]["channel"],
        "ring_gain_error_band": points[k]["band"],
        "ring_gain_error_vctrl_v": points[k]["vlock_v"],
        "ring_gain_bench_ghz_per_v": gains[k] / 1e9,
        "ring_gain_model_ghz_per_v": points[k]["kvco_hz_per_v"] / 1e9,
        "ring_gain_points": len(points),
    }


def sweep_cases(model_folder):
    """Cases of the model's channel sweep, from its log."""
    path = pathlib.Path(model_folder) / SWEEP_LOG
    if not path.exists():
        raise GainError(f"{path}: missing")
    return model_run.parse_output(path.read_text())[0]


def measure(base, header, netlist, cases):
    """The ring deck at each lock point's band, at the lock point and STEP_V either side."""
    base = pathlib.Path(base)
    points = lock_points(cases)

    def gain(point):
        vctrls = [point["vlock_v"] + k * STEP_V for k in (-1, 0, 1)]
        name = f"band{point['band']}_{point['vlock_v']:.4f}"
        records = bench_ring.sweep(base, header, netlist, None, [point["band"]], vctrls, name=name)
        table = bench_ring.assemble(records, [point["band"]], vctrls)
        return local_gain(vctrls, table[0])

    with concurrent.futures.ThreadPoolExecutor(max_workers=POINTS_AT_ONCE) as pool:
        gains = list(pool.map(gain, points))
    return gain_figures(points, gains)


def main(argv):
    parser = argparse.ArgumentParser(description="ring gain at the model's lock points against the ring deck")
    parser.add_argument("folder", help="run folder of bench blocks, with the model's sweep in model/")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args(argv)
    overrides = dict(item.split("=", 1) for item in args.at)
    header, netlist, _ = spicerun.environment(args.corner, overrides)
    folder = pathlib.Path(args.folder).resolve()
    try:
        figures = measure(folder / "ring_gain", header, netlist, sweep_cases(folder / "model"))
    except (GainError, model_run.ModelError, bench_ring.BenchError, spicerun.SpiceError) as err:
        print(f"ring_gain: {err}", file=sys.stderr)
        return 1
    for key in sorted(figures):
        print(f"{key} = {figures[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
