import argparse
import json
import math
import pathlib
import re
import sys

import numpy as np

BAND_COUNT = 32
PUMP_POINTS = 15
NOMINAL_CODE = 16
REF_HZ = 250e6
WINDOW_MARGIN = 0.20
COMPLIANCE_SHARE = 0.10
HOLD_BAND = 1e-3  # settling band of the filter bench
GRID_TOLERANCE = 1e-6
RING_STEPS = 36  # ring grid step of vdd/36 across the window
SWEEP_REACH = 0.011  # the pump's 10 mV sweep may stop one step short of a rail

SUPPLY_LOW = 0.9  # drooped supply of the corner, as a share of its vdd
SUPPLY_TOP_V = 0.735  # top of the voltage-scaling range
SUPPLY_STEP = 0.06  # largest supply step above the corner's vdd, as a share of it
SUPPLY_BANDS = 3
SUPPLY_VCTRLS = 5
SUPPLY_MAX = 8

RING_TABLE = "ring_table.json"
PUMP_TABLE = "pump_table.json"
SUPPLY_TABLE = "supply_table.json"
FIGURES = "figures.json"
PARAMS = "model.params"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class ParamsError(ValueError):
    pass


def finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ParamsError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ParamsError(f"{name} is not finite")
    return value


# RING TABLE
def ring_grid(vdd):
    """The rails, the window ends, and steps of vdd/36 across the window, which hold the taps. The
    ring's gain swings by about 10% within 40 mV there, and the model's local gain must follow
    it to 3% at every lock point. A step within half a step of a window end is left out."""
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    step = vdd / RING_STEPS
    inside = [step * k for k in range(RING_STEPS + 1) if low + step / 2 < step * k < high - step / 2]
    return [0.0, low] + inside + [high, vdd]


def write_ring_table(path, vdd, bands, vctrls, table_ghz, partial=False):
    table = np.asarray(table_ghz, dtype=float)
    record = {"vdd_v": float(vdd), "bands": [int(band) for band in bands],
              "vctrl_v": [float(v) for v in vctrls], "freq_ghz": table.tolist()}
    if partial:
        record["partial"] = True
    check_ring(record)
    pathlib.Path(path).write_text(json.dumps(record, indent=1) + "\n")


def check_ring(record):
    """Ring table with every band once, or some of them where it says it is partial, and every
    point positive, on the model's grid. The table comes back in band order, with its bands."""
    try:
        vdd = finite(record["vdd_v"], "ring table vdd_v")
        bands = [int(band) for band in record["bands"]]
        vctrls = np.asarray(record["vctrl_v"], dtype=float)
        table = np.asarray(record["freq_ghz"], dtype=float)
    except (KeyError, TypeError, ValueError) as err:
        raise ParamsError(f"ring table garbled: {err}") from None
    if record.get("partial") is not True and sorted(bands) != list(range(BAND_COUNT)):
        raise ParamsError(f"ring table holds bands {bands}, not 0..{BAND_COUNT - 1} once each")
    if not bands or len(set(bands)) != len(bands) or not all(0 <= band < BAND_COUNT for band in bands):
        raise ParamsError(f"ring table holds bands {bands}, not some of 0..{BAND_COUNT - 1} once each")
    grid = ring_grid(vdd)
    if vctrls.shape != (len(grid),) or np.max(np.abs(vctrls - grid)) > GRID_TOLERANCE:
        raise ParamsError(f"ring table vctrl {vctrls.tolist()} is not the grid {grid}")
    if table.shape != (len(bands), len(grid)):
        raise ParamsError(f"ring table of shape {table.shape}, not {(len(bands), len(grid))}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ParamsError("ring table holds a missing or non-positive frequency")
    order = np.argsort(bands)
    return vdd, grid, table[order] * 1e9, sorted(bands)


def read_json(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise ParamsError(f"{path}: missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise ParamsError(f"{path}: garbled ({err})") from None


# PUMP TABLE
def compliance_range(vctrl, up, dn, vdd, share=COMPLIANCE_SHARE):
    """Lowest and highest vctrl around vdd/2 at which both currents stay within share of their
    vdd/2 values, interpolated between sweep points."""
    vctrl, up, dn = pump_arrays(vctrl, up, dn)
    error = np.zeros(vctrl.size)
    for current in (up, dn):
        middle = np.interp(vdd / 2, vctrl, current)
        if middle <= 0:
            raise ParamsError("pump current at vdd/2 is not positive")
        error = np.maximum(error, np.abs(current / middle - 1.0))
    inside = error <= share
    centre = int(np.argmin(np.abs(vctrl - vdd / 2)))
    if not inside[centre]:
        raise ParamsError("pump current is out of compliance at vdd/2")

    def edge(step):
        k = centre
        while 0 <= k + step < vctrl.size and inside[k + step]:
            k += step
        if not 0 <= k + step < vctrl.size:
            return float(vctrl[k])
        out = k + step
        share_of_step = (share - error[k]) / (error[out] - error[k])
        return float(vctrl[k] + share_of_step * (vctrl[out] - vctrl[k]))

    return edge(-1), edge(1)


def pump_arrays(vctrl, up, dn):
    try:
        vctrl, up, dn = (np.asarray(x, dtype=float) for x in (vctrl, up, dn))
    except (TypeError, ValueError) as err:
        raise ParamsError(f"pump table garbled: {err}") from None
    if vctrl.ndim != 1 or vctrl.size < 3 or not vctrl.shape == up.shape == dn.shape:
        raise ParamsError("pump vctrl, up and down currents differ in shape")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise ParamsError("pump table holds a value that is not finite")
    if np.any(np.diff(vctrl) <= 0):
        raise ParamsError("pump sweep is not an increasing vctrl")
    return vctrl, up, dn


def write_pump_table(path, vdd, vctrl, up, dn, iref_ua):
    """Nominal pump sweep with its compliance range and the reference current it mirrored;
    returns the range."""
    low, high = compliance_range(vctrl, up, dn, vdd)
    if not finite(iref_ua, "pump reference") > 0:
        raise ParamsError(f"pump reference of {iref_ua} uA")
    record = {"vdd_v": float(vdd), "iref_ua": float(iref_ua), "vctrl_v": [float(v) for v in vctrl],
              "up_a": [float(i) for i in up], "dn_a": [float(i) for i in dn], "compliance_v": [low, high]}
    pathlib.Path(path).write_text(json.dumps(record, indent=1) + "\n")
    return low, high


def check_pump(record, vdd):
    """Pump currents resampled on the model's grid, the compliance range and the reference
    current of the sweep in uA."""
    try:
        vctrl, up, dn = pump_arrays(record["vctrl_v"], record["up_a"], record["dn_a"])
        low, high = (finite(v, "pump compliance") for v in record["compliance_v"])
    except (KeyError, TypeError) as err:
        raise ParamsError(f"pump table garbled: {err}") from None
    if "iref_ua" not in record:
        raise ParamsError("pump table records no reference current iref_ua")
    iref = finite(record["iref_ua"], "pump table iref_ua")
    if iref <= 0:
        raise ParamsError(f"pump table iref_ua of {iref} is not positive")
    if vctrl[0] > SWEEP_REACH or vctrl[-1] < vdd - SWEEP_REACH:
        raise ParamsError(f"pump sweep {vctrl[0]:.3f} to {vctrl[-1]:.3f} V does not reach both rails")
    # Both currents fall to zero at their rail and may cross it by solver noise, so only the
    # value at vdd/2 is held to a sign.
    if np.interp(vdd / 2, vctrl, up) <= 0 or np.interp(vdd / 2, vctrl, dn) <= 0:
        raise ParamsError("pump current at vdd/2 is not positive")
    if not vctrl[0] <= low < vdd / 2 < high <= vctrl[-1]:
        raise ParamsError(f"pump compliance {low:.3f} to {high:.3f} V does not hold vdd/2")
    grid = np.linspace(0.0, vdd, PUMP_POINTS)
    return grid, np.interp(grid, vctrl, up), np.interp(grid, vctrl, dn), (low, high), iref


# SUPPLY TABLE
def supply_grid(vdd):
    """Supplies of the ring's supply table: 0.9, 0.95 and 1 times vdd, then even steps of no
    more than 6% of vdd up to the larger of 1.05 vdd and the top of the voltage-scaling range."""
    vdd = finite(vdd, "vdd")
    if vdd <= 0:
        raise ParamsError(f"supply grid of vdd {vdd}")
    top = max(1.05 * vdd, SUPPLY_TOP_V)
    steps = math.ceil((top - vdd) / (SUPPLY_STEP * vdd) - 1e-9)
    return [SUPPLY_LOW * vdd, (1 + SUPPLY_LOW) / 2 * vdd, vdd] + [vdd + (top - vdd) * k / steps for k in range(1, steps + 1)]


def supply_vctrls(vdd, count=SUPPLY_VCTRLS):
    """vctrl points of the supply table, even across the control window."""
    return [float(v) for v in np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, count)]


def supply_bands(band, count=SUPPLY_BANDS):
    """count neighbouring band codes centred on band, moved inwards at the ends of the range."""
    if not 0 <= band < BAND_COUNT or int(band) != band:
        raise ParamsError(f"band {band} is not a band code")
    first = min(max(int(band) - count // 2, 0), BAND_COUNT - count)
    return list(range(first, first + count))


def check_supply(record, vdd):
    """Ring frequency over vdd's at every tabled band, supply and vctrl, the detector's t_late at
    each supply, and the PFD and pump at the drooped supply."""
    try:
        supplies = np.asarray(record["supplies_v"], dtype=float)
        vctrls = np.asarray(record["vctrl_v"], dtype=float)
        bands = [int(band) for band in record["bands"]]
        table = np.asarray(record["freq_ghz"], dtype=float)
        t_late = np.asarray(record["t_late_ps"], dtype=float)
        drooped = record["drooped"]
        low = finite(drooped["vdd_v"], "drooped vdd_v")
        pfd = [finite(drooped[name], name) for name in ("pfd_up_delay_ps", "pfd_dn_delay_ps", "pfd_reset_ps")]
        pump = drooped["pump"]
    except (KeyError, TypeError, ValueError) as err:
        raise ParamsError(f"supply table garbled: {err}") from None
    if abs(finite(record.get("vdd_v"), "supply table vdd_v") - vdd) > GRID_TOLERANCE:
        raise ParamsError("supply and ring tables were taken at different supplies")
    grid = supply_grid(vdd)
    if supplies.shape != (len(grid),) or np.max(np.abs(supplies - grid)) > GRID_TOLERANCE:
        raise ParamsError(f"supply table supplies {supplies.tolist()} are not the grid {grid}")
    if vctrls.ndim != 1 or not 2 <= vctrls.size <= SUPPLY_MAX or np.any(np.diff(vctrls) <= 0):
        raise ParamsError("supply table vctrl is not an increasing row of 2 to 8 points")
    if len(bands) != SUPPLY_BANDS or len(set(bands)) != SUPPLY_BANDS or not all(0 <= b < BAND_COUNT for b in bands):
        raise ParamsError(f"supply table bands {bands} are not {SUPPLY_BANDS} band codes")
    if table.shape != (SUPPLY_BANDS, supplies.size, vctrls.size):
        raise ParamsError(f"supply table of shape {table.shape}, not {(SUPPLY_BANDS, supplies.size, vctrls.size)}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ParamsError("supply table holds a missing or non-positive frequency")
    if t_late.shape != supplies.shape or not np.all(np.isfinite(t_late)) or np.any(t_late <= 0):
        raise ParamsError("supply table holds no positive t_late at every supply")
    if abs(low - SUPPLY_LOW * vdd) > GRID_TOLERANCE:
        raise ParamsError(f"drooped supply {low} V is not {SUPPLY_LOW} vdd")
    if min(pfd) < 0 or pfd[2] <= 0:
        raise ParamsError("drooped PFD delays are negative or its reset pulse is not positive")
    at_vdd = int(np.argmin(np.abs(supplies - vdd)))
    ratio = table / table[:, at_vdd:at_vdd + 1, :]
    return supplies, vctrls, bands, ratio, t_late * 1e-12, low, [d * 1e-12 for d in pfd], pump


def write_supply_table(path, vdd, bands, vctrls, table_ghz, t_late_ps, drooped_vdd, pfd_ps, pump):
    """The supply table, from rings at every supply of the grid, the detector at each and the
    PFD figures and pump record at the drooped supply."""
    record = {"vdd_v": float(vdd), "supplies_v": supply_grid(vdd), "vctrl_v": [float(v) for v in vctrls],
              "bands": [int(band) for band in bands], "freq_ghz": np.asarray(table_ghz, dtype=float).tolist(),
              "t_late_ps": [float(t) for t in t_late_ps],
              "drooped": {"vdd_v": float(drooped_vdd), "pump": pump,
                          **{name: float(pfd_ps[name]) for name in ("pfd_up_delay_ps", "pfd_dn_delay_ps", "pfd_reset_ps")}}}
    check_supply(record, vdd)
    check_pump(pump, drooped_vdd)
    pathlib.Path(path).write_text(json.dumps(record, indent=1) + "\n")


def supply_lines(record, vdd, iref_scale, shares):
    """Parameter lines of the supply keys. The drooped pump is scaled to the product's reference
    as the nominal one is, and the model scales both with the supply itself."""
    supplies, vctrls, bands, ratio, t_late, low, pfd, pump = check_supply(record, vdd)
    _, up, dn, compliance, iref = check_pump(pump, low)
    scale = iref_scale * finite(record["drooped"]["pump"]["iref_ua"], "drooped iref") / iref
    lines = [("supply_v", supplies), ("supply_vctrl_v", vctrls), ("supply_bands", bands)]
    lines += [(f"supply_ratio_{k}", ratio[k].ravel()) for k in range(SUPPLY_BANDS)]
    lines += [("t_late_s", t_late), ("drooped_vdd_v", [low]), ("drooped_pfd_s", pfd),
              ("drooped_pump_up_a", up * scale), ("drooped_pump_dn_a", dn * scale),
              ("drooped_pump_compliance_v", compliance), ("filter_supply_share", shares)]
    return lines


# FILTER
def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", text.strip(), re.I)
    if not match:
        raise ParamsError(f"value {text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def header_param(header, name):
    """A .param value of the corner header; a line may set several."""
    found = []
    for line in header.splitlines():
        if line.strip().lower().startswith(".param"):
            found += re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)", line, re.I)
    if len(found) != 1:
        raise ParamsError(f"corner header sets {name} {len(found)} times, not once")
    return finite(found[0], name)


def filter_elements(netlist, header):
    """R1 and the capacitors of loop_filter at the corner: netlist value times rscale or cscale."""
    body = re.search(r"^\s*\.subckt\s+loop_filter\b(.*?)^\s*\.ends\b", netlist, re.I | re.M | re.S)
    if not body:
        raise ParamsError("netlist holds no loop_filter")
    scales = {name: header_param(header, name) for name in ("rscale", "cscale")}
    values = {}
    for element, scale in (("R1", "rscale"), ("C1", "cscale"), ("C1s", "cscale"), ("C2", "cscale"), ("C2s", "cscale")):
        pattern = rf"^\s*{element}\s+\S+\s+\S+\s+\{{\s*(\S+?)\s*\*\s*{scale}\s*\}}"
        match = re.findall(pattern, body.group(1), re.I | re.M)
        if len(match) != 1:
            raise ParamsError(f"loop_filter has no single {element} scaled by {scale}")
        values[element] = spice_value(match[0]) * scales[scale]
    return values


def filter_values(netlist, header):
    """R1, C1 and C2 as the loop sees them, each with its part to vdd."""
    values = filter_elements(netlist, header)
    return values["R1"], values["C1"] + values["C1s"], values["C2"] + values["C2s"]


def filter_supply_share(netlist, header):
    """Share of a supply step that a held vctrl follows, and the shares by which a supply ramp
    carries the C1 node and vctrl up before R1 can move charge between them."""
    values = filter_elements(netlist, header)
    total = sum(values[name] for name in ("C1", "C1s", "C2", "C2s"))
    held = (values["C1s"] + values["C2s"]) / total
    return held, values["C1s"] / (values["C1"] + values["C1s"]), values["C2s"] / (values["C2"] + values["C2s"])


# PARAMETER TEXT
def figure(figures, name, scale=1.0):
    if name not in figures:
        raise ParamsError(f"block figures hold no {name}")
    return finite(figures[name], name) * scale


def params_text(figures, ring, pump, filter_rc, comments=(), ring_scale=1.0, supply=None, shares=None):
    """Parameter file text of the model from the block figures, the two tables and the filter,
    and with a supply table and the filter's supply shares, the supply keys. ring_scale
    multiplies every ring frequency, for a case that no band can hold."""
    vdd, grid, ring_hz, bands = check_ring(ring)
    ring_hz = ring_hz * finite(ring_scale, "ring scale")
    pump_grid, up, dn, compliance, pump_iref = check_pump(pump, vdd)

    # The pump bench mirrors an ideal reference, while the product's pump mirrors the bias
    # generator's Vref/R, which spreads with rscale. Every pump current scales by the ratio, which
    # keeps Icp R of the loop as the product has it.
    iref_scale = figure(figures, "iref_ua") / pump_iref
    if iref_scale <= 0:
        raise ParamsError("the bias generator's iref_ua is not positive")
    up, dn = up * iref_scale, dn * iref_scale
    if abs(finite(pump["vdd_v"], "pump table vdd_v") - vdd) > GRID_TOLERANCE:
        raise ParamsError("ring and pump tables were taken at different supplies")
    r, c1, c2 = (finite(v, name) for v, name in zip(filter_rc, ("filter R", "filter C1", "filter C2")))
    first = (figure(figures, "first_edge_min_cycles"), figure(figures, "first_edge_max_cycles"))
    if first[0] > first[1]:
        raise ParamsError("first divider edge range runs backwards")

    # The hold pulls vctrl to the tap along an exponential, so the bench's time to the 1 mV band
    # from its largest step, vdd/2 from zero, gives the time constant as t / ln(step / band).
    hold_tau = figure(figures, "hold_settle_ns", 1e-9) / math.log(vdd / 2 / HOLD_BAND)

    lines = [("vdd_v", [vdd]), ("ref_hz", [REF_HZ]), ("ring_vctrl_v", grid)]
    lines += [(f"ring_hz_{band}", row) for band, row in zip(bands, ring_hz)]
    lines += [
        ("pump_vctrl_v", pump_grid), ("pump_up_a", up), ("pump_dn_a", dn),
        ("pump_nominal_code", [NOMINAL_CODE]),
        ("pump_code0_a", [figure(figures, "icp_code0_ua", 1e-6) * iref_scale]),
        ("pump_code31_a", [figure(figures, "icp_code31_ua", 1e-6) * iref_scale]),
        ("pump_leak_a", [figure(figures, "pump_leak_na", 1e-9)]),
        ("pump_compliance_v", compliance),
        ("pfd_up_delay_s", [figure(figures, "pfd_up_delay_ps", 1e-12)]),
        ("pfd_dn_delay_s", [figure(figures, "pfd_dn_delay_ps", 1e-12)]),
        ("pfd_reset_s", [figure(figures, "pfd_reset_ps", 1e-12)]),
        ("filter_r_ohm", [r]), ("filter_c1_f", [c1]), ("filter_c2_f", [c2]),
        ("hold_tau_s", [hold_tau]),
        ("vset_v", [figure(figures, name) for name in ("vset_low_v", "vset_mid_v", "vset_high_v")]),
        ("divider_first_cycles", first),
        ("buffer_delay_s", [figure(figures, "buffer_delay_ps", 1e-12)]),
    ]
    if supply is not None:
        if shares is None or len(shares) != 2:
            raise ParamsError("a supply table needs the filter's two supply shares")
        lines += supply_lines(supply, vdd, iref_scale, [finite(s, "filter supply share") for s in shares])
    text = [f"# {comment}" for comment in comments]
    text += [f"{key} " + " ".join(f"{float(v):.9g}" for v in values) for key, values in lines]
    return "\n".join(text) + "\n"


def read_params(text):
    """Key to values of a parameter text, for the scripts that read the model's own inputs."""
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *values = line.split()
        if key in params:
            raise ParamsError(f"line {number}: {key} repeated")
        params[key] = [finite(v, f"{key} on line {number}") for v in values]
        if not values:
            raise ParamsError(f"line {number}: {key} has no value")
    return params


# RUN FOLDER
def folder_text(base, comments=(), ring_scale=1.0, supply=False):
    """Parameter text from a finished blocks run: its figures, tables, header and netlist, and
    with supply, its supply table."""
    base = pathlib.Path(base)
    for name in ("header.spice", "cells.spice"):
        if not (base / name).exists():
            raise ParamsError(f"{base / name}: missing")
    figures = read_json(base / FIGURES)
    ring = read_json(base / "bench_ring" / RING_TABLE)
    pump = read_json(base / "bench_pump" / PUMP_TABLE)
    netlist, header = (base / "cells.spice").read_text(), (base / "header.spice").read_text()
    filter_rc = filter_values(netlist, header)
    table = shares = None
    if supply:
        table = read_json(base / "bench_supply" / SUPPLY_TABLE)
        shares = filter_supply_share(netlist, header)[1:]
    return params_text(figures, ring, pump, filter_rc, comments, ring_scale, table, shares)


def main(argv):
    parser = argparse.ArgumentParser(description="model parameter file from a finished blocks run")
    parser.add_argument("folder", help="run folder of bench blocks")
    parser.add_argument("--out", help="file to write, default model.params in the folder")
    parser.add_argument("--comment", action="append", default=[], help="comment line at the top")
    parser.add_argument("--ring-scale", type=float, default=1.0, help="factor on every ring frequency")
    parser.add_argument("--supply", action="store_true", help="add the supply keys from the run's supply table")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out or pathlib.Path(args.folder) / PARAMS)
    try:
        text = folder_text(args.folder, args.comment, args.ring_scale, args.supply)
    except ParamsError as err:
        print(f"model_params: {err}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
