import concurrent.futures
import pathlib
import re

import numpy as np

import model_params
import spicerun
import waveform

REFERENCE_PERIOD = 4e-9
FIRST_EDGE = 1e-9
NOMINAL_CODE = 16
PUMP_UNIT = 2e-6  # Icp = PUMP_UNIT * (code + 9)
WINDOW_MARGIN = 0.20  # control window is vdd/2 +- (vdd/2 - margin)

# PFD BENCH SCHEDULE
ZERO_CYCLES = (1, 10)
SWEEP_CYCLES = (1, 2, 3, 4, 5, 6, 7)
HELD_CYCLE = 8  # ref edge with no div edge, then rst
RST_CLEAR_LIMIT = 1e-9

# OPERATING POINT STARTS
# The pump deck includes one of these as start.spice, the next one only when the last stopped.
OP_STARTS = (".option noopiter\n", "* plain Newton ahead of gmin stepping\n")
START_FILE = "start.spice"
SWEEP_FILES = ("up_low.dat", "up_high.dat", "both_low.dat", "both_high.dat")

# MISMATCH
SEEDS = range(1, 17)
SIGMA_ONE_FIN = 0.015

# TEMPERATURE RANGE
COLD_C = -40.0
HOT_C = 125.0
TEMP_LINE = re.compile(r"^([ \t]*\.temp[ \t]+)(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
TEMP_OPTION = re.compile(r"^([ \t]*\.options?\b[^\n]*?\btemp[ \t]*=[ \t]*)([^\s,]+)", re.IGNORECASE | re.MULTILINE)

PFD_COLUMNS = ["time", "v(ref)", "v(div)", "v(rst)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "pump"]


class MeasureError(ValueError):
    pass


def finite(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def worst(values):
    """Index and value of the largest entry. Equal entries keep the first."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("nothing to pick a worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a candidate for the worst is not finite")
    index = int(np.argmax(values))
    return index, float(values[index])


# PFD PULSES
def pulse(time, value, level, start, stop):
    """First rising crossing in [start, stop) and the falling crossing after it."""
    rises = waveform.crossings(time, value, level, rising=True)
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size == 0:
        return None
    falls = waveform.crossings(time, value, level, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError(f"pulse rising at {rises[0]:.4e} s never falls")
    return float(rises[0]), float(falls[0])


def cycle_window(cycle):
    start = FIRST_EDGE + cycle * REFERENCE_PERIOD - REFERENCE_PERIOD / 4
    return start, start + REFERENCE_PERIOD / 2


def cycle_pulses(table, level, cycle):
    start, stop = cycle_window(cycle)
    time = table["time"]
    found = {name: pulse(time, table[f"v({name})"], level, start, stop) for name in ("ref", "div", "up", "dn")}
    for name, edges in found.items():
        if edges is None:
            raise MeasureError(f"no {name} pulse in cycle {cycle}")
    return found


def overlap(up, dn):
    """Time both pulses are high, from (rise, fall) pairs."""
    width = min(up[1], dn[1]) - max(up[0], dn[0])
    if width <= 0:
        raise MeasureError("up and dn never overlap")
    return width


def net_width(up, dn):
    return (up[1] - up[0]) - (dn[1] - dn[0])


def dead_zone(offsets, widths, zero_offset, zero_width):
    """Worst gap between the net width and the phase offset, both taken from the zero-offset cycle.

    A dead zone of D shows as a gap near D at every offset smaller than D, so the worst gap
    over small offsets gives its size, and a linear detector gives the solver's noise only.
    """
    offsets = np.asarray(offsets, dtype=float) - zero_offset
    widths = np.asarray(widths, dtype=float) - zero_width
    if offsets.shape != widths.shape or offsets.size < 4:
        raise MeasureError("dead zone needs at least four offsets with one width each")
    if np.count_nonzero(offsets > 0) < 2 or np.count_nonzero(offsets < 0) < 2:
        raise MeasureError("dead zone needs two offsets on each side of zero")
    _, gap = worst(np.abs(widths - offsets))
    return gap


def pfd_figures(table, vdd):
    level = vdd / 2
    pulses = {cycle: cycle_pulses(table, level, cycle) for cycle in set(ZERO_CYCLES) | set(SWEEP_CYCLES)}
    resets = [overlap(pulses[c]["up"], pulses[c]["dn"]) for c in ZERO_CYCLES]
    zero = pulses[ZERO_CYCLES[0]]
    offsets = [pulses[c]["div"][0] - pulses[c]["ref"][0] for c in SWEEP_CYCLES]
    widths = [net_width(pulses[c]["up"], pulses[c]["dn"]) for c in SWEEP_CYCLES]
    zone = dead_zone(offsets, widths, zero["div"][0] - zero["ref"][0], net_width(zero["up"], zero["dn"]))
    up_delay = zero["up"][0] - zero["ref"][0]
    dn_delay = zero["dn"][0] - zero["div"][0]

    # RST CLEARS A HELD UP
    time = table["time"]
    start, _ = cycle_window(HELD_CYCLE)
    rst_rise, rst_fall = pulse(time, table["v(rst)"], level, start, start + 2 * REFERENCE_PERIOD) or (None, None)
    if rst_rise is None:
        raise MeasureError("rst never rises")
    held = pulse(time, table["v(up)"], level, start, rst_rise)
    if held is None:
        raise MeasureError("up was not set before rst")
    clear = held[1] - rst_rise
    if not 0 < clear < RST_CLEAR_LIMIT:
        raise MeasureError(f"rst did not clear up ({clear:.3e} s)")
    edges = 0
    for name in ("up", "dn"):
        rises = waveform.crossings(time, table[f"v({name})"], level, rising=True)
        edges += int(np.count_nonzero((rises > rst_rise) & (rises < rst_fall)))
    charges = [cycle_charge(table, c) for c in SWEEP_CYCLES]
    return {
        "charge_offsets": offsets,
        "charges": charges,
        "pfd_reset_ps": max(resets) * 1e12,
        "pfd_reset_spread_ps": (max(resets) - min(resets)) * 1e12,
        "pfd_dead_zone_ps": zone * 1e12,
        "pfd_up_delay_ps": up_delay * 1e12,
        "pfd_dn_delay_ps": dn_delay * 1e12,
        "pfd_rst_clear_ps": clear * 1e12,
        "pfd_rst_edges": edges,
    }


def cycle_charge(table, cycle):
    """Charge into vctrl over one cycle window, positive when the pump sources."""
    start, stop = cycle_window(cycle)
    time, current = waveform.check_trace(table["time"], table["pump"])
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"cycle {cycle} lies outside the trace")
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(current[inside], time[inside]))


def charge_line(offsets, charges, icp):
    """Slope of charge against phase offset as a share of Icp, and the offset that gives no charge."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.size < 3 or np.ptp(offsets) <= 0:
        raise MeasureError("charge line needs three or more distinct offsets with one charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))) or icp <= 0:
        raise MeasureError("charge line inputs are not sensible")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasureError("pump charge does not rise with the phase offset")
    return slope / icp, -intercept / slope


# PUMP CURRENTS
def window_figures(vctrl, i_up, i_dn, nominal, low, high):
    """Worst deviation from nominal and worst up-down mismatch inside [low, high], in percent."""
    vctrl = np.asarray(vctrl, dtype=float)
    i_up = np.asarray(i_up, dtype=float)
    i_dn = np.asarray(i_dn, dtype=float)
    if not (vctrl.shape == i_up.shape == i_dn.shape) or vctrl.ndim != 1:
        raise MeasureError("vctrl, up and down currents differ in shape")
    if nominal <= 0 or not low < high:
        raise MeasureError("nominal current or window is not sensible")
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    if np.count_nonzero(inside) < 3 or vctrl[inside].min() > low + 0.011 or vctrl[inside].max() < high - 0.011:
        raise MeasureError("sweep does not cover the control window")
    deviation = np.concatenate([np.abs(i_up[inside] - nominal), np.abs(i_dn[inside] - nominal)]) / nominal
    mismatch = np.abs(i_up[inside] - i_dn[inside]) / nominal
    return {"compliance_pct": worst(deviation)[1] * 100, "icp_mismatch_pct": worst(mismatch)[1] * 100}


def static_phase_error(reset_width, i_up, i_dn, i_leak, period=REFERENCE_PERIOD):
    """Locked phase offset t_reset |Iup - Idn| / Icp + |Ileak| Tref / Icp, with Icp the mean of up and down."""
    i_up = np.asarray(i_up, dtype=float)
    i_dn = np.asarray(i_dn, dtype=float)
    i_leak = np.asarray(i_leak, dtype=float)
    if not (i_up.shape == i_dn.shape == i_leak.shape):
        raise MeasureError("currents differ in shape")
    if reset_width <= 0 or period <= 0:
        raise MeasureError("reset width and period must be positive")
    if not (np.all(np.isfinite(i_up)) and np.all(np.isfinite(i_dn)) and np.all(np.isfinite(i_leak))):
        raise MeasureError("a current is not finite")
    if np.any(i_up <= 0) or np.any(i_dn <= 0):
        raise MeasureError("up and down currents must both be positive")
    icp = (i_up + i_dn) / 2
    return reset_width * np.abs(i_up - i_dn) / icp + np.abs(i_leak) * period / icp


# MISMATCH NETLIST
def offset_subcircuit(netlist, subcircuit, offset_of, error=None):
    """Netlist with a threshold offset, offset_of(name, fins), on every device of one subcircuit."""
    error = error or MeasureError
    lines = netlist.splitlines()
    inside, count = False, 0
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == subcircuit.lower():
            inside = True
            continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words and words[0][0] in "Nn":
            match = re.search(r"\bnfin\s*=\s*(\d+)", line)
            if not match or "delvtrand" in line.lower():
                raise error(f"device line without a plain nfin: {line}")
            body, _, comment = line.partition("$")
            offset = offset_of(words[0], int(match.group(1)))
            lines[i] = f"{body.rstrip()} delvtrand={offset:.6e}" + (f" ${comment}" if comment else "")
            count += 1
    if count == 0:
        raise error(f"no devices found in subcircuit {subcircuit}")
    return "\n".join(lines) + "\n"


def mismatch_netlist(netlist, subcircuit, seed, sigma=SIGMA_ONE_FIN):
    """Netlist with a random threshold offset on every device of one subcircuit."""
    rng = np.random.default_rng(seed)
    return offset_subcircuit(netlist, subcircuit, lambda name, fins: rng.normal(0.0, sigma / np.sqrt(fins)))


# RUNS
def started(folder, run, starts=OP_STARTS):
    """What run() gives with the first start that does not stop, written to the folder's start
    file, and the index of that start."""
    for index, text in enumerate(starts):
        (pathlib.Path(folder) / START_FILE).write_text(text)
        try:
            return run(), index
        except spicerun.SpiceError:
            if index + 1 == len(starts):
                raise
    raise MeasureError("no start of the operating point to try")


def pump_sweep(folder, header, netlist, code=NOMINAL_CODE, pulses=1):
    """The deck's printed figures, which hold the reference current it mirrored
    (pump_iref_ua), and its up and down currents over vctrl."""
    spicerun.prepare(folder, header, netlist)
    folder = pathlib.Path(folder)

    def run():
        for name in SWEEP_FILES:
            (folder / name).unlink(missing_ok=True)
        return spicerun.run("benches/charge_pump_tb.sp", folder, {"code": code, "pulses": pulses})[0]

    figures, start = started(folder, run)
    figures["pump_op_start"] = start
    if "pump_iref_ua" not in figures:
        raise MeasureError("pump bench printed no pump_iref_ua")
    if not finite(figures["pump_iref_ua"], "pump_iref_ua") > 0:
        raise MeasureError(f"pump bench mirrored {figures['pump_iref_ua']} uA")
    up_low = waveform.read_table(folder / "up_low.dat", ["v-sweep", "iup"])
    up_high = waveform.read_table(folder / "up_high.dat", ["v-sweep", "iup"])
    both_low = on_grid(waveform.read_table(folder / "both_low.dat", ["v-sweep", "inet"]), up_low["v-sweep"])
    both_high = waveform.read_table(folder / "both_high.dat", ["v-sweep", "inet"])
    if not (np.allclose(up_low["v-sweep"], both_low["v-sweep"]) and np.allclose(up_high["v-sweep"], both_high["v-sweep"])):
        raise MeasureError("pump sweeps differ in vctrl")
    vctrl = joined(up_low["v-sweep"], up_high["v-sweep"])
    i_up = joined(up_low["iup"], up_high["iup"])
    i_dn = joined(up_low["iup"] - both_low["inet"], up_high["iup"] - both_high["inet"])
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("pump sweep is not an increasing vctrl")
    return figures, vctrl, i_up, i_dn


def on_grid(table, grid):
    """The rows of a finer sweep that lie on a coarser sweep's points. The deck steps the
    sweep with both switches on below vhold at half the UP sweep's step, because at ss,
    0.6 V and -40 C a 10 mV step leaves the down side's next point out of Newton's reach."""
    swept = np.asarray(table["v-sweep"], dtype=float)
    keep = np.array([np.any(np.isclose(v, grid, rtol=0, atol=1e-6)) for v in swept], dtype=bool)
    if np.count_nonzero(keep) != len(grid):
        raise MeasureError(f"finer sweep holds {np.count_nonzero(keep)} of the {len(grid)} points of the coarser one")
    return {name: np.asarray(column, dtype=float)[keep] for name, column in table.items()}


def joined(low, high):
    """One increasing sweep from a half that runs down and a half that runs up from one start."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.ndim != 1 or high.ndim != 1 or low.size < 2 or high.size < 2:
        raise MeasureError("sweep halves are too short")
    return np.concatenate([low[::-1], high[1:]])


def leak_on(vctrl, swept, current):
    """Leakage on the current sweep's points, not a number outside the leakage sweep."""
    swept = np.asarray(swept, dtype=float)
    if swept.ndim != 1 or swept.size < 2 or np.any(np.diff(swept) <= 0):
        raise MeasureError("leakage sweep is not an increasing vctrl")
    vctrl = np.asarray(vctrl, dtype=float)
    inside = (vctrl >= swept[0] - 1e-9) & (vctrl <= swept[-1] + 1e-9)
    return np.where(inside, np.interp(vctrl, swept, current), np.nan)


def other_temperature(header):
    """The end of the temperature range the header is not at, and the header moved there.

    A corner above the cold end goes to the cold end, and a corner at the cold end to the hot end.
    """
    found = [m.group(2) for m in TEMP_LINE.finditer(header)] + [m.group(2) for m in TEMP_OPTION.finditer(header)]
    if len(found) != 1:
        raise MeasureError(f"header sets the temperature {len(found)} times, not once")
    try:
        temp = finite(found[0], "header temperature")
    except ValueError:
        raise MeasureError(f"header temperature {found[0]!r} is not a number") from None
    other = HOT_C if temp <= COLD_C else COLD_C
    moved = TEMP_LINE.sub(lambda m: f"{m.group(1)}{other:g}", header)
    moved = TEMP_OPTION.sub(lambda m: f"{m.group(1)}{other:g}", moved)
    return other, moved


def pulse_figures(printed, vctrl, i_up, i_dn, low, mid, high):
    """Worst zero-phase charge as time at Icp, and leakage at the three pulse points."""
    points = (low, mid, high)
    values = {}
    for name in ("zero_charge_low_fc", "zero_charge_mid_fc", "zero_charge_high_fc",
                 "leak_low_na", "leak_mid_na", "leak_high_na"):
        if name not in printed:
            raise MeasureError(f"pump bench printed no {name}")
        values[name] = finite(printed[name], name)
    zero = []
    for name, at in zip(("zero_charge_low_fc", "zero_charge_mid_fc", "zero_charge_high_fc"), points):
        icp = (np.interp(at, vctrl, i_up) + np.interp(at, vctrl, i_dn)) / 2
        zero.append(abs(values[name]) * 1e-15 / icp)
    leak = [values[name] * 1e-9 for name in ("leak_low_na", "leak_mid_na", "leak_high_na")]
    return worst(zero)[1], leak, leak_on(vctrl, points, leak)


def seed_sweeps(base, header, netlist, vctrl):
    """Up and down currents of each mismatch seed over the nominal sweep's vctrl, and how many
    seeds ran with the second start."""
    sweeps, second = [], 0
    for seed in SEEDS:
        varied = mismatch_netlist(netlist, "charge_pump", seed)
        printed, seed_vctrl, i_up, i_dn = pump_sweep(pathlib.Path(f"{base}_seed{seed}"), header, varied, pulses=0)
        if not np.allclose(seed_vctrl, vctrl):
            raise MeasureError(f"seed {seed} sweep differs in vctrl")
        sweeps.append((i_up, i_dn))
        second += printed["pump_op_start"] > 0
    return sweeps, second


def seed_errors(sweeps, vctrl, reset_width, i_leak, nominal, low, high):
    """Worst static phase error and worst up-down mismatch of each seed inside the window."""
    errors, mismatches = [], []
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    for i_up, i_dn in sweeps:
        errors.append(worst(static_phase_error(reset_width, i_up[inside], i_dn[inside], i_leak[inside]))[1])
        mismatches.append(window_figures(vctrl, i_up, i_dn, nominal, low, high)["icp_mismatch_pct"])
    return errors, mismatches


def pfd_run(base, header, netlist):
    """Supply and PFD figures at the header's corner, with the charge points of its bench."""
    folder = base / "pfd"
    spicerun.prepare(folder, header, netlist)
    printed, _ = spicerun.run("benches/pfd_tb.sp", folder)
    if "supply_v" not in printed:
        raise MeasureError("PFD bench printed no supply_v")
    vdd = finite(printed["supply_v"], "supply")
    return vdd, pfd_figures(waveform.read_table(folder / "pfd.dat", PFD_COLUMNS), vdd)


def measure_corner(base_folder, header, netlist, seeds=True):
    """PFD, nominal pump and, with seeds, the mismatch seeds at the header's corner."""
    base = pathlib.Path(base_folder)
    figures = {}

    # PFD BESIDE THE PUMP RUNS
    # The PFD deck is the longest of the three, and the pump runs need nothing from it.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        pfd = pool.submit(pfd_run, base, header, netlist)
        printed, vctrl, i_up, i_dn = pump_sweep(base / "pump", header, netlist)
        sweeps, second = seed_sweeps(base / "pump", header, netlist, vctrl) if seeds else ([], 0)
        vdd, pfd_printed = pfd.result()

    # PFD
    figures.update(pfd_printed)
    reset_width = figures["pfd_reset_ps"] * 1e-12
    offsets, charges = figures.pop("charge_offsets"), figures.pop("charges")

    # PUMP, NOMINAL
    figures["compliance_low_v"], figures["compliance_high_v"] = model_params.write_pump_table(
        base / model_params.PUMP_TABLE, vdd, vctrl, i_up, i_dn, printed["pump_iref_ua"])
    nominal = PUMP_UNIT * (NOMINAL_CODE + 9)
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    figures["icp_up_ua"] = float(np.interp(vdd / 2, vctrl, i_up)) * 1e6
    figures["icp_dn_ua"] = float(np.interp(vdd / 2, vctrl, i_dn)) * 1e6
    figures.update(window_figures(vctrl, i_up, i_dn, nominal, low, high))
    names = ("pump_off_na", "pump_noise_pa", "dac0_ua", "dac15_ua", "dac31_ua")
    for name in names:
        if name not in printed:
            raise MeasureError(f"pump bench printed no {name}")
        figures[name] = finite(printed[name], name)
    figures["icp_code0_ua"] = figures.pop("dac0_ua")
    figures["icp_code31_ua"] = figures.pop("dac31_ua")
    figures["icp_step_pct"] = (figures["icp_up_ua"] - figures.pop("dac15_ua")) / figures["icp_up_ua"] * 100
    zero, leak_points, i_leak = pulse_figures(printed, vctrl, i_up, i_dn, low, vdd / 2, high)
    figures["pump_zero_charge_ps"] = zero * 1e12
    figures["pump_leak_na"] = leak_points[1] * 1e9
    gain, offset = charge_line(offsets, charges, (figures["icp_up_ua"] + figures["icp_dn_ua"]) / 2 * 1e-6)
    figures["pfd_charge_gain"] = gain
    figures["pfd_charge_offset_ps"] = offset * 1e12
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    figures["spe_nominal_ps"] = worst(static_phase_error(
        reset_width, i_up[inside], i_dn[inside], i_leak[inside]))[1] * 1e12
    figures["pump_second_starts"] = float(second + (printed["pump_op_start"] > 0))
    if not seeds:
        return figures

    # PUMP, MISMATCH SEEDS
    # Seeds reuse the nominal leakage, which is three orders below the mismatch term.
    errors, mismatches = seed_errors(sweeps, vctrl, reset_width, i_leak, nominal, low, high)
    seed_index, spe = worst(errors)
    figures["spe_ps"] = spe * 1e12
    figures["spe_seed"] = SEEDS[seed_index]
    figures["icp_mismatch_seed_pct"] = worst(mismatches)[1]
    return figures


def measure_other_temperature(base_folder, header, netlist):
    """Nominal pump and mismatch seeds at the other end of the temperature range."""
    base = pathlib.Path(base_folder)
    temp, moved = other_temperature(header)

    # The PFD bench is not run again there, so the static phase error keeps the corner's reset width.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        pfd = pool.submit(pfd_run, base, header, netlist)
        printed, vctrl, i_up, i_dn = pump_sweep(base / "pump_other", moved, netlist)
        sweeps, second = seed_sweeps(base / "pump_other", moved, netlist, vctrl)
        vdd, pfd_printed = pfd.result()
    reset_width = pfd_printed["pfd_reset_ps"] * 1e-12
    nominal = PUMP_UNIT * (NOMINAL_CODE + 9)
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    figures = {"pfd_reset_ps": pfd_printed["pfd_reset_ps"]}

    figures["other_temp_c"] = temp
    window = window_figures(vctrl, i_up, i_dn, nominal, low, high)
    figures["compliance_other_temp_pct"] = window["compliance_pct"]
    figures["icp_mismatch_other_temp_pct"] = window["icp_mismatch_pct"]
    zero, _, i_leak = pulse_figures(printed, vctrl, i_up, i_dn, low, vdd / 2, high)
    figures["pump_zero_charge_other_temp_ps"] = zero * 1e12
    errors, mismatches = seed_errors(sweeps, vctrl, reset_width, i_leak, nominal, low, high)
    seed_index, spe = worst(errors)
    figures["spe_other_temp_ps"] = spe * 1e12
    figures["spe_other_temp_seed"] = SEEDS[seed_index]
    figures["icp_mismatch_seed_other_temp_pct"] = worst(mismatches)[1]
    figures["pump_second_starts_other_temp"] = float(second + (printed["pump_op_start"] > 0))
    return figures


def measure(base_folder, header, netlist, corner):
    figures = measure_corner(base_folder, header, netlist)
    other = measure_other_temperature(base_folder, header, netlist)
    other.pop("pfd_reset_ps")
    figures.update(other)
    return figures
