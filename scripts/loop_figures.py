import numpy as np

import waveform


def window_edges(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges <= stop)]


def last_cycles(ref_edges, cycles):
    """Start and end of the last `cycles` whole reference periods."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise waveform.WaveformError(f"{ref_edges.size} reference edges, need {cycles + 1}")
    return ref_edges[-(cycles + 1)], ref_edges[-1]


def frequency_error_ppm(out_edges, target_hz, start, stop):
    """Mean output frequency over [start, stop] against the target, as an unsigned ppm figure."""
    edges = window_edges(out_edges, start, stop)
    if edges.size < 3:
        raise waveform.WaveformError(f"{edges.size} output edges in the window")
    mean = (edges.size - 1) / (edges[-1] - edges[0])
    return abs(mean / target_hz - 1.0) * 1e6, mean


def phase_errors_ps(ref_edges, div_edges, start, stop):
    """Signed divider-minus-reference edge offsets, each reference edge paired with its nearest divider edge."""
    refs = window_edges(ref_edges, start, stop)
    divs = np.asarray(div_edges, dtype=float)
    if refs.size == 0 or divs.size == 0:
        raise waveform.WaveformError("no edges to pair")
    nearest = divs[np.abs(divs[None, :] - refs[:, None]).argmin(axis=1)]
    return (nearest - refs) * 1e12


def worst_phase_error_ps(ref_edges, div_edges, start, stop):
    return float(np.max(np.abs(phase_errors_ps(ref_edges, div_edges, start, stop))))


def reference_spur_dbc(out_edges, ref_hz, start, stop):
    """Reference spur from the output's edge-time deviation.

    The rising edges over a whole number of reference periods give the time
    error against a straight line; its component at the reference rate is a
    phase modulation of index beta, and each sideband sits at beta/2.
    """
    edges = window_edges(out_edges, start, stop)
    if edges.size < 8:
        raise waveform.WaveformError(f"{edges.size} output edges in the window")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    deviation = edges - (offset + slope * index)
    carrier = 1.0 / slope
    tone = np.exp(-2j * np.pi * ref_hz * edges)
    amplitude = 2.0 * abs(np.mean(deviation * tone))
    beta = 2.0 * np.pi * carrier * amplitude
    if beta <= 0.0:
        raise waveform.WaveformError("no modulation measured")
    return 20.0 * np.log10(beta / 2.0)


def mean_power_mw(time, supply_current, vdd, start, stop):
    """Mean supply power over [start, stop]; the current is the source's, negative when it delivers."""
    time, current = waveform.check_trace(time, supply_current)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise waveform.WaveformError("too few points in the power window")
    energy = np.trapezoid(-current[inside] * vdd, time[inside])
    return energy / (time[inside][-1] - time[inside][0]) * 1e3
