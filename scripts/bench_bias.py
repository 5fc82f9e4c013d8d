import pathlib

import numpy as np

import spicerun
import waveform

SETTLE_BAND = 1e-3  # volts either side of the tap
START_LIMIT = 100e-9  # currents up this long after vdd reaches 90%

# BENCH TIMING
BIAS_TIMING = {"ramp": 50e-9, "settle": 150e-9, "dwell": 80e-9}
FILTER_TIMING = {"ramp": 20e-9, "window": 64e-9, "start": 60e-9, "leak": 250e-9, "width": 2e-9}

BIAS_COLUMNS = ["time", "v(vdd)", "i(Viref)", "i(Vibias)", "v(vset)", "v(xbias.pbias)", "supply_current"]
FILTER_COLUMNS = ["time", "v(vset)", "v(vctrl)", "v(xlf.zero)", "v(ideal)"]


class MeasureError(ValueError):
    pass


def window(time, value, start, stop):
    time, value = waveform.check_trace(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s lies outside the trace")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {start:.3g} to {stop:.3g} s")
    return time[inside], value[inside]


def level_at(time, value, at):
    time, value = waveform.check_trace(time, value)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.3g} s lies outside the trace")
    return float(np.interp(at, time, value))


def mean_over(time, value, start, stop):
    """Time-weighted mean, so the solver's uneven steps carry no weight of their own."""
    time, value = window(time, value, start, stop)
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def settle_time(time, value, target, start, stop, band=SETTLE_BAND):
    """Time from start until value last leaves target +- band. A trace still outside at stop gives stop - start."""
    time, value = window(time, value, start, stop)
    outside = np.nonzero(np.abs(value - target) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        return stop - start
    v0, v1 = value[last], value[last + 1]
    edge = target + band if v0 > target else target - band
    t0, t1 = time[last], time[last + 1]
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start)


def rise_time(time, value, final, start, share=0.9):
    """Time from start until value first reaches share of final."""
    if final <= 0:
        raise MeasureError(f"final value {final:.3g} is not positive")
    time, value = waveform.check_trace(time, value)
    late = time >= start
    reached = np.nonzero(late & (value >= share * final))[0]
    if reached.size == 0:
        raise MeasureError("value never reaches its share of the final value")
    return float(time[reached[0]] - start)


def drift(time, value, start, span):
    return level_at(time, value, start + span) - level_at(time, value, start)


def response_error(time, real, ideal, start, span):
    """Largest deviation of the real step from the ideal one, as a share of the ideal peak."""
    _, v_real = window(time, real, start, start + span)
    _, v_ideal = window(time, ideal, start, start + span)
    v_real = v_real - v_real[0]
    v_ideal = v_ideal - v_ideal[0]
    peak = np.max(np.abs(v_ideal))
    if peak <= 0:
        raise MeasureError("ideal response is flat")
    return float(np.max(np.abs(v_real - v_ideal)) / peak)


# BIAS GENERATOR FIGURES
def bias_figures(table, timing=BIAS_TIMING):
    time = table["time"]
    vdd = table["v(vdd)"]
    ramp, dwell = timing["ramp"], timing["dwell"]
    tsel = ramp + timing["settle"]
    ends = [tsel + (k + 1) * dwell - 1e-9 for k in range(4)]
    off = tsel + 7 * dwell - 1e-9  # disabled for three dwells, so the divider node has charged

    vdd_final = level_at(time, vdd, tsel)
    vdd_up = waveform.crossings(time, vdd, 0.9 * vdd_final, rising=True)
    if vdd_up.size == 0:
        raise MeasureError("vdd never reaches 90% of its final value")
    iref = level_at(time, table["i(Viref)"], ends[1])
    ibias = level_at(time, table["i(Vibias)"], ends[1])
    start = max(rise_time(time, table["i(Viref)"], iref, vdd_up[0]),
                rise_time(time, table["i(Vibias)"], ibias, vdd_up[0]))
    supply = table["supply_current"]
    power = vdd_final * mean_over(time, supply, ends[1] - dwell / 2, ends[1])
    power_off = vdd_final * mean_over(time, supply, off - dwell / 4, off)

    return {
        "iref_ua": iref * 1e6,
        "ibias_ua": ibias * 1e6,
        "vset_low_v": level_at(time, table["v(vset)"], ends[0]),
        "vset_mid_v": level_at(time, table["v(vset)"], ends[1]),
        "vset_high_v": level_at(time, table["v(vset)"], ends[2]),
        "vset_mid11_v": level_at(time, table["v(vset)"], ends[3]),
        "vdd_v": vdd_final,
        "pbias_v": level_at(time, table["v(xbias.pbias)"], ends[1]),
        "bias_start_ns": start * 1e9,
        "bias_start_ok": 1.0 if start <= START_LIMIT else 0.0,
        "bias_power_uw": power * 1e6,
        "bias_off_nw": power_off * 1e9,
        "iref_off_na": level_at(time, table["i(Viref)"], off) * 1e9,
        "ibias_off_na": level_at(time, table["i(Vibias)"], off) * 1e9,
    }


# LOOP FILTER FIGURES
def filter_figures(table, timing=FILTER_TIMING):
    time = table["time"]
    span, start = timing["window"], timing["start"]
    release = start + 3 * span
    pulse = release + timing["leak"] + 20e-9

    settle = []
    for k in range(3):
        begin, end = start + k * span, start + (k + 1) * span - 1e-9
        target = level_at(time, table["v(vset)"], end)
        for node in ("v(vctrl)", "v(xlf.zero)"):
            settle.append(settle_time(time, table[node], target, begin, end))
    leak = drift(time, table["v(vctrl)"], release + 10e-9, timing["leak"])
    error = response_error(time, table["v(vctrl)"], table["v(ideal)"], pulse - 1e-9, 100e-9)

    return {
        "hold_settle_ns": max(settle) * 1e9,
        "filter_leak_mv": abs(leak) * 1e3,
        "filter_response_err_pct": error * 100,
    }


def spice_number(value):
    return f"{value:.6g}"


def measure(base, header, netlist, corner):
    base = pathlib.Path(base)
    figures = {}

    folder = spicerun.prepare(base / f"bias_gen_tb_{corner}", header, netlist)
    spicerun.run("benches/bias_gen_tb.sp", folder, {k: spice_number(v) for k, v in BIAS_TIMING.items()})
    figures.update(bias_figures(waveform.read_table(folder / "bias_trace.txt", BIAS_COLUMNS)))

    folder = spicerun.prepare(base / f"loop_filter_tb_{corner}", header, netlist)
    spicerun.run("benches/loop_filter_tb.sp", folder, {k: spice_number(v) for k, v in FILTER_TIMING.items()})
    figures.update(filter_figures(waveform.read_table(folder / "filter_trace.txt", FILTER_COLUMNS)))
    return figures
