import argparse
import math
import pathlib
import re
import resource
import sys

import numpy as np

import spicerun

DECK = "benches/pump_noise_tb.sp"
STATES = ("on", "off")
GROUPS = ("pump", "bias", "other")
INSTANCES = {"xcp": "pump", "xbias": "bias"}
SENSE_OHMS = 1.0  # Hsense turns the current in Vhold into volts
CODES = range(32)

# GRID
LOWEST_HZ = 1e3
HIGHEST_HZ = 1e9
PER_DECADE = 5
SPOT_HZ = 1e6

OP_FILES = {state: f"op_{state}.dat" for state in STATES}
RAIL_MARGIN = 0.1  # V beyond either rail that a node of the operating point may sit
DERIVED = {"sense"}  # Hsense output, a current in volts

SUM_TOLERANCE = 1e-4  # on the PSD, far above the 8 digits that wrdata keeps
IREF_RANGE = (5e-6, 20e-6)  # 10 uA nominal
FLICKER_SLOPE = (-1.3, -0.7)  # log-log slope of the PSD above its floor over the lowest decade
FLOOR_TOP_HZ = 10e6  # highest frequency at which the white floor is read

SUBCIRCUIT_DEVICE = re.compile(r"^[a-z]\.(x[^.]+)\.")


class NoiseError(ValueError):
    pass


# OPERATING POINT
def check_operating_point(path, vdd, margin=RAIL_MARGIN):
    """Number of node voltages checked. Fails unless every node of the deck's operating point,
    device nodes included, lies between the rails. Branch currents are left out."""
    path = pathlib.Path(path)
    if not path.exists():
        raise NoiseError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise NoiseError(f"{path}: not one named row of node voltages")
    checked = 0
    for name, word in zip(*lines):
        if name.endswith("#branch") or name in DERIVED:
            continue
        try:
            value = float(word)
        except ValueError:
            raise NoiseError(f"{path}: unparsed value {word!r} for {name}") from None
        if not -margin <= value <= vdd + margin:
            raise NoiseError(f"{path}: operating point puts {name} at {value:.3g} V, outside 0 to {vdd:g} V")
        checked += 1
    if "vctrl" not in lines[0]:
        raise NoiseError(f"{path}: operating point lists no vctrl")
    return checked


# NOISE OUTPUT
def read_noise(path):
    """Column names and rows of a noise plot written by wrdata with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise NoiseError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path}: fewer than two rows")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        raise NoiseError(f"{path}: a row does not fit the header of {len(names)} names")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as err:
        raise NoiseError(f"{path}: unparsed line ({err})") from None
    if not np.all(np.isfinite(data)) or np.any(data < 0):
        raise NoiseError(f"{path}: a density is negative or not finite")
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError(f"{path}: not a noise density plot")
    return names, data


def device_columns(names):
    """Column of each device's own total. ngspice adds a column for each noise source of a
    device, named as the device's total followed by _ and the source."""
    vectors = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    present = set(vectors)
    columns = {}
    for index, name in enumerate(names):
        if name not in present:
            continue
        cuts = [m.start() for m in re.finditer("_", name) if m.start() > len("onoise")]
        if any(name[:cut] in present for cut in cuts):
            continue
        device = name[len("onoise_"):]
        if device in columns:
            raise NoiseError(f"device {device} has two total columns")
        columns[device] = index
    if not columns:
        raise NoiseError("no device contributions in the noise plot")
    return columns


def group_of(device):
    match = SUBCIRCUIT_DEVICE.match(device)
    return INSTANCES.get(match.group(1), "other") if match else "other"


def check_grid(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("noise frequencies do not rise from above zero")
    if frequency[0] > LOWEST_HZ * (1 + 1e-6) or frequency[-1] < HIGHEST_HZ * (1 - 1e-6):
        raise NoiseError(f"noise grid {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                         f"{LOWEST_HZ:g} to {HIGHEST_HZ:g} Hz")
    decades = math.log10(frequency[-1] / frequency[0])
    if (frequency.size - 1) < PER_DECADE * decades - 1e-6:
        raise NoiseError(f"{frequency.size} noise points over {decades:.1f} decades")
    return frequency


def group_psd(names, data):
    """Frequency and each group's one-sided current PSD in A^2/Hz. The sum of the groups must
    give ngspice's own total."""
    frequency = check_grid(data[:, 0])
    psd = {group: np.zeros_like(frequency) for group in GROUPS}
    found = {group: 0 for group in GROUPS}
    for device, column in device_columns(names).items():
        group = group_of(device)
        psd[group] += (data[:, column] / SENSE_OHMS) ** 2
        found[group] += 1
    missing = [group for group in GROUPS if found[group] == 0]
    if missing:
        raise NoiseError(f"no devices in group {', '.join(missing)}")
    total = (data[:, names.index("onoise_spectrum")] / SENSE_OHMS) ** 2
    if np.any(total <= 0):
        raise NoiseError("total output noise is not positive")
    error = np.abs(sum(psd.values()) / total - 1)
    if error.max() > SUM_TOLERANCE:
        worst = int(np.argmax(error))
        raise NoiseError(f"groups sum to {error[worst] * 100:.3g}% off the total at {frequency[worst]:g} Hz")
    return frequency, psd


def spectra_from(on_path, off_path):
    """Both states' group PSDs on one frequency grid."""
    spectra = {}
    for state, path in zip(STATES, (on_path, off_path)):
        frequency, psd = group_psd(*read_noise(path))
        if "frequency" in spectra:
            if frequency.shape != spectra["frequency"].shape or not np.allclose(frequency, spectra["frequency"]):
                raise NoiseError("the two states differ in frequency")
        else:
            spectra["frequency"] = frequency
        for group in GROUPS:
            spectra[f"{state}_{group}"] = psd[group]
    return spectra


# FIGURES
def spot(frequency, psd, at=SPOT_HZ):
    """Amplitude density at one frequency, log-log between grid points."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseError(f"{at:g} Hz lies outside the noise grid")
    if np.any(psd <= 0):
        raise NoiseError("a PSD on the grid is not positive")
    return float(np.sqrt(np.exp(np.interp(np.log(at), np.log(frequency), np.log(psd)))))


def flicker_corner(frequency, psd):
    """Frequency at which the PSD is twice its floor, below the floor.

    The floor is the least PSD up to FLOOR_TOP_HZ. A PSD of A/f + B gives A/B. The excess over
    the floor must fall close to 1/f over the lowest decade, so a missing or mis-shaped flicker
    part fails.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 3 or np.any(psd <= 0):
        raise NoiseError("flicker corner needs matching positive columns")

    # The white part can roll off above 10 MHz, so the floor is not looked for there. At ff,
    # 0.665 V and -40 C the cascode gate switches add white noise that falls to a fifth by
    # 100 MHz, and a floor taken there counted their plateau as flicker.
    band = int(np.searchsorted(frequency, FLOOR_TOP_HZ * (1 + 1e-9)))
    if band < 3:
        raise NoiseError(f"flicker corner needs three points up to {FLOOR_TOP_HZ:g} Hz")
    lowest = int(np.argmin(psd[:band]))
    floor = psd[lowest]
    above = np.nonzero(psd[:lowest] >= 2 * floor)[0]
    if above.size == 0 or above[0] != 0:
        raise NoiseError("PSD at the lowest frequency is under twice its floor, so no 1/f part shows")
    last = int(above[-1])
    decade = int(np.argmin(np.abs(np.log10(frequency / (10 * frequency[0])))))
    excess = psd[[0, decade]] - floor
    if decade == 0 or excess[1] <= 0:
        raise NoiseError("no excess over the floor a decade above the lowest frequency")
    slope = math.log(excess[1] / excess[0]) / math.log(frequency[decade] / frequency[0])
    if not FLICKER_SLOPE[0] <= slope <= FLICKER_SLOPE[1]:
        raise NoiseError(f"low-frequency excess falls as f^{slope:.2f}, not 1/f")
    x = np.log(frequency[last:last + 2])
    y = np.log(psd[last:last + 2])
    return float(np.exp(x[0] + (math.log(2 * floor) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def figures_from(spectra):
    frequency = spectra["frequency"]
    figures = {}
    for group in GROUPS:
        for state in STATES:
            figures[f"{group}_noise_{state}_1mhz_pa_rthz"] = spot(frequency, spectra[f"{state}_{group}"]) * 1e12
    figures["pump_flicker_corner_on_mhz"] = flicker_corner(frequency, spectra["on_pump"]) / 1e6
    return figures


# RUN
def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(folder, header, netlist, code, vctrl):
    """Figures and group spectra of the pump and bias generator with vctrl held at the lock point."""
    if int(code) != code or code not in CODES:
        raise NoiseError(f"pump code {code!r} is not a 5-bit code")
    vdd = spicerun.supply_voltage(header)
    if not (math.isfinite(vctrl) and 0 < vctrl < vdd):
        raise NoiseError(f"vctrl of {vctrl!r} V lies outside the supply")
    folder = pathlib.Path(folder)
    for state in STATES:
        (folder / f"noise_{state}.dat").unlink(missing_ok=True)
        (folder / OP_FILES[state]).unlink(missing_ok=True)
    spicerun.prepare(folder, header, netlist)
    before = cpu_seconds()
    printed, _ = spicerun.run(DECK, folder, {"code": int(code), "vhold": f"{vctrl:.6g}"})
    cpu = cpu_seconds() - before

    # Newton can accept a node far outside the rails with no error line, so every node is read.
    for state in STATES:
        check_operating_point(folder / OP_FILES[state], vdd)
    if "iref_ua" not in printed:
        raise NoiseError("noise bench printed no iref_ua")
    iref = printed["iref_ua"] * 1e-6
    if not IREF_RANGE[0] <= iref <= IREF_RANGE[1]:
        raise NoiseError(f"the bias generator gives the pump {iref * 1e6:.3g} uA")
    spectra = spectra_from(folder / "noise_on.dat", folder / "noise_off.dat")
    figures = figures_from(spectra)
    figures["pump_noise_iref_ua"] = iref * 1e6
    figures["pump_noise_cpu_s"] = cpu
    return figures, spectra


def main(argv):
    parser = argparse.ArgumentParser(description="pump and bias noise into vctrl at one lock point")
    parser.add_argument("--corner", default="tt", choices=sorted(spicerun.corners()))
    parser.add_argument("--code", type=int, required=True, help="pump current code")
    parser.add_argument("--vctrl", type=float, required=True, help="lock voltage in volts")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    header, netlist, corner = spicerun.environment(args.corner)
    folder = pathlib.Path(args.folder or spicerun.ROOT / "build/run/pump_noise" / corner)
    figures, _ = measure(folder, header, netlist, args.code, args.vctrl)
    for key in sorted(figures):
        print(f"{key} = {figures[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
