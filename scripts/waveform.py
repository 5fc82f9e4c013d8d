import pathlib

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise WaveformError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as err:
        raise WaveformError(f"{path}: unparsed line ({err})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: {data.shape} does not fit the header {names}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: value not finite")
    table = {}
    for name in columns:
        if name not in names:
            raise WaveformError(f"{path}: no column {name}")
        table[name] = data[:, names.index(name)]
    return table


def check_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise WaveformError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("trace is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    return time, value


def crossings(time, value, level, rising=True):
    """Interpolated times at which value passes level in the given direction."""
    time, value = check_trace(time, value)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, last=None, minimum=3):
    """Mean frequency over the last rising crossings of level."""
    edges = crossings(time, value, level, rising=True)
    if last:
        edges = edges[-(last + 1):]
    if edges.size < minimum + 1:
        raise WaveformError(f"{edges.size} rising edges, need {minimum + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, minimum=3):
    """High share of each whole period, averaged over the complete periods."""
    rise = crossings(time, value, level, rising=True)
    fall = crossings(time, value, level, rising=False)
    if rise.size < minimum + 1:
        raise WaveformError(f"{rise.size} rising edges, need {minimum + 1}")
    shares = []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise WaveformError("not one falling edge in a period")
        shares.append((inside[0] - start) / (stop - start))
    return float(np.mean(shares))
