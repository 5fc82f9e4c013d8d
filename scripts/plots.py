import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import loop_figures
import spicerun
import waveform

ROOT = spicerun.ROOT
PLOTS = ROOT / "doc/plots"


def lock_transient(corner, folder=None):
    folder = pathlib.Path(folder) if folder else ROOT / "build/run/measure/loop" / corner
    table = waveform.read_table(folder / "loop.txt",
                                ["time", "v(ref_clk)", "v(div_clk)", "v(xcore.vctrl)"])
    vdd = spicerun.corners()[corner]["vdd"]
    time = table["time"]
    ref = waveform.crossings(time, table["v(ref_clk)"], vdd / 2)
    div = waveform.crossings(time, table["v(div_clk)"], vdd / 2)
    errors = loop_figures.phase_errors_ps(ref, div, ref[0], ref[-1])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(time * 1e9, table["v(xcore.vctrl)"], linewidth=0.6)
    upper.set_ylabel("vctrl (V)")
    lower.plot(ref * 1e9, errors, ".-", markersize=3)
    lower.set_ylabel("div - ref (ps)")
    lower.set_xlabel("time (ns)")
    figure.suptitle(f"Lock at 5.0 GHz on transistors, {corner}, bench loop", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / f"lock_{corner}.png", dpi=90)


def droop_transient(folder=None):
    import measure
    folder = pathlib.Path(folder) if folder else ROOT / "build/run/measure/loop/tt/droop"
    table = waveform.read_table(folder / "droop.txt", ["time", "v(vdd)", "v(clk_out)", "v(xcore.vctrl)", "v(droop)"])
    time, supply = table["time"], table["v(vdd)"]
    edges = waveform.crossings(time, table["v(clk_out)"] - supply / 2, 0.0)
    start = edges[0] + 60e-9
    shown = time >= start
    figure, axes = plt.subplots(4, 1, figsize=(6, 6), sharex=True)
    axes[0].plot(time[shown] * 1e9, supply[shown], linewidth=0.8)
    axes[0].set_ylabel("vdd (V)")
    axes[1].plot(time[shown] * 1e9, table["v(xcore.vctrl)"][shown], linewidth=0.6)
    axes[1].set_ylabel("vctrl (V)")
    later = edges[:-1] >= start
    axes[2].plot(edges[:-1][later] * 1e9, 1e-9 / np.diff(edges)[later], linewidth=0.5)
    axes[2].axhline(measure.TARGET_HZ / 1e9, color="0.6", linewidth=0.5)
    axes[2].set_ylabel("f per cycle (GHz)")
    axes[3].plot(time[shown] * 1e9, table["v(droop)"][shown] / supply[shown], linewidth=0.8)
    axes[3].set_ylabel("droop")
    axes[3].set_yticks([0, 1])
    axes[3].set_xlabel("time (ns)")
    figure.suptitle("Supply droop at 5.0 GHz on transistors, tt, bench loop droop run", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "droop_tt.png", dpi=80)


def tuning_curves(corner):
    import bench_ring
    import bench_window
    header, netlist, corner = spicerun.environment(corner)
    vdd = spicerun.corners()[corner]["vdd"]
    vctrls = np.linspace(0.0, vdd, 17)  # the grid of bench ring's fine sweeps
    bands = [0, 7, 15, 23, 31]
    base = ROOT / "build/run/plots" / corner
    table = bench_ring.band_table(base, header, netlist, corner, bands, vctrls)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for band, row in zip(bands, table):
        axis.plot(vctrls, row, "o-", markersize=3, label=f"band {band}")
    axis.axvspan(0.2, vdd - 0.2, color="0.9")
    design = bench_window.fractions(netlist)
    for name, label in (("low_fraction", "v_lo"), ("high_fraction", "v_hi")):
        axis.axvline(design[name] * vdd, color="0.3", linestyle="--", linewidth=0.8)
        axis.annotate(label, (design[name] * vdd, 0.98), xycoords=("data", "axes fraction"), fontsize=7,
                      ha="center", va="top", backgroundcolor="white")
    axis.axhspan(2.5, 5.0, color="0.95")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.legend(fontsize=8)
    axis.set_title(f"Ring tuning curves, {corner}, schematic (make plots)", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / f"tuning_{corner}.png", dpi=90)


def phase_noise(corner, folder):
    path = pathlib.Path(folder) / "phase_noise.txt"
    if not path.exists():
        raise SystemExit(f"{path}: missing, run bench blocks first")
    names = path.read_text().splitlines()[0].lstrip("# ").split()
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != len(names):
        raise SystemExit(f"{path}: {table.shape} does not match its header")
    columns = dict(zip(names, table.T))
    frequency = columns.pop("frequency_hz")
    free = columns.pop("ring_free_rad2hz")
    figure, axis = plt.subplots(figsize=(6, 3.8))
    axis.semilogx(frequency, 10 * np.log10(free / 2), "k:", linewidth=1, label="ring, free-running")
    for name, psd in columns.items():
        axis.semilogx(frequency, 10 * np.log10(np.maximum(psd, 1e-30) / 2), linewidth=1,
                      label=name.removesuffix("_rad2hz"))
    total = sum(columns.values())
    axis.semilogx(frequency, 10 * np.log10(total / 2), "k", linewidth=1.5, label="total")
    axis.set_ylim(-200, max(-60, 10 * np.log10(free.max() / 2) + 5))
    axis.set_xlabel("offset from 5.0 GHz (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, which="major", linewidth=0.3)
    axis.set_title(f"Output phase noise by source, {corner}, estimate from bench blocks", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / f"phase_noise_{corner}.png", dpi=90)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from the last runs")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--loop-folder", help="folder of the loop run, default the last make lock")
    parser.add_argument("--blocks-folder", help="folder of a blocks run at the corner, for the phase noise plot")
    parser.add_argument("--droop-folder", help="folder of a droop run at tt, for the droop plot alone")
    args = parser.parse_args()
    PLOTS.mkdir(parents=True, exist_ok=True)
    if args.droop_folder:
        droop_transient(args.droop_folder)
        return
    lock_transient(args.corner, args.loop_folder)
    tuning_curves(args.corner)
    if args.blocks_folder:
        phase_noise(args.corner, args.blocks_folder)
    else:
        print("phase noise plot not drawn: no --blocks-folder given")


if __name__ == "__main__":
    main()
