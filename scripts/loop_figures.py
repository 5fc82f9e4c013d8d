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


# PRESET
def next_preset(points, target_hz, gain_hz_per_v):
    """vctrl for the next free-running run, from the (vctrl, frequency) pairs measured so far.

    The step is taken from the run nearest the target: on the predicted gain after one run, on
    the secant through the two nearest after two, and on the parabola through the three nearest
    after three, which follows the curve's bend too. A secant or parabola whose slope there has
    the other sign than the prediction is noise on close runs, so the next simpler rule is kept.
    """
    if not points:
        raise waveform.WaveformError("no free-running run to step from")
    if not np.isfinite(gain_hz_per_v) or gain_hz_per_v == 0:
        raise waveform.WaveformError(f"gain of {gain_hz_per_v} Hz/V")
    nearest = sorted(points, key=lambda point: abs(point[1] - target_hz))
    vctrl, frequency = nearest[0]
    if len(nearest) >= 3 and len({v for v, _ in nearest[:3]}) == 3:
        offsets = np.array([v - vctrl for v, _ in nearest[:3]])
        errors = np.array([f - target_hz for _, f in nearest[:3]])
        a, b, c = np.polyfit(offsets, errors, 2)
        steps = parabola_roots(a, b, c)
        steps = [step for step in steps if (2 * a * step + b) * gain_hz_per_v > 0]
        if steps:
            return vctrl + min(steps, key=abs)
    if len(nearest) >= 2:
        v0, f0 = nearest[1]
        if v0 != vctrl and (frequency - f0) / (vctrl - v0) * gain_hz_per_v > 0:
            return vctrl + (target_hz - frequency) / ((frequency - f0) / (vctrl - v0))
    return vctrl + (target_hz - frequency) / gain_hz_per_v


def parabola_roots(a, b, c):
    """Real roots of a x^2 + b x + c, in the form that keeps the small root exact."""
    if a == 0:
        return [-c / b] if b != 0 else []
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        return []
    q = -0.5 * (b + np.copysign(np.sqrt(discriminant), b))
    return [q / a, c / q] if q != 0 else [0.0]


def fitted_frequency(edges, start, stop):
    """Frequency of the edges in [start, stop] from a straight line through their times against
    their count, which weighs every edge and not only the two at the ends."""
    edges = window_edges(edges, start, stop)
    if edges.size < 10:
        raise waveform.WaveformError(f"{edges.size} edges in the window, need 10")
    periods = np.diff(edges)
    typical = np.median(periods)
    if typical <= 0 or np.any(np.abs(periods - typical) > 0.5 * typical):
        raise waveform.WaveformError("an edge is missing or doubled in the window")
    return 1.0 / np.polyfit(np.arange(edges.size), edges, 1)[0]


# PHASE-STEP RESPONSE
STEP_LAST_CYCLES = 20
SETTLE_SHARE = 0.10
STEP_TERMS = ("peak", "crossing", "cycle")
PRINTED_FIGURES = (("peak", "peak_ps", 1e12), ("crossing_time", "crossing_ns", 1e9),
                   ("peak_time", "peak_time_ns", 1e9), ("settle_time", "settle_ns", 1e9))


def phase_series(ref_edges, div_edges):
    """Reference edge times and divider-minus-reference offsets in seconds, for every reference
    edge that divider edges surround, each with its nearest divider edge."""
    refs = np.asarray(ref_edges, dtype=float)
    divs = np.asarray(div_edges, dtype=float)
    if refs.size < 3 or divs.size == 0:
        raise waveform.WaveformError(f"{refs.size} reference and {divs.size} divider edges")
    half = np.median(np.diff(refs)) / 2
    refs = refs[(refs >= divs[0] - half) & (refs <= divs[-1] + half)]
    if refs.size == 0:
        raise waveform.WaveformError("no reference edge among the divider edges")
    offsets = divs[np.abs(divs[None, :] - refs[:, None]).argmin(axis=1)] - refs
    if np.any(np.abs(offsets) >= half):
        raise waveform.WaveformError("a reference edge has no divider edge within half a period")
    return refs, offsets


def step_response(times, offsets, last=STEP_LAST_CYCLES, share=SETTLE_SHARE):
    """Figures of a phase-step response sampled once a cycle, taken less its mean over the last
    cycles, so the step is its first sample. Times count from the first sample.

    The peak is that of the divider's phase as it follows the step, the step plus the
    overshoot, located on a parabola through the three samples around the largest one. The
    crossing time is the first time the response reaches its final value, interpolated between
    the samples either side. The settling time is the last time the response lies outside
    share of the step. A response that still lies outside that share over the last cycles has
    not settled and fails.
    """
    times, offsets = waveform.check_trace(times, offsets)
    if times.size < last + 3:
        raise waveform.WaveformError(f"{times.size} cycles of response, need {last + 3}")
    response = offsets - offsets[-last:].mean()
    step = response[0]
    if step == 0:
        raise waveform.WaveformError("the response shows no step")
    band = share * abs(step)
    if np.max(np.abs(response[-last:])) > band:
        raise waveform.WaveformError("the response has not settled by the end of the record")

    # PEAK
    follow = (step - response) * np.sign(step)
    k = int(np.argmax(follow))
    if k == 0 or k == follow.size - 1:
        raise waveform.WaveformError("the response peaks at an end of the record")
    y0, y1, y2 = follow[k - 1:k + 2]
    t0, t1, t2 = times[k - 1:k + 2]
    curvature = y0 - 2 * y1 + y2
    shift = 0.5 * (y0 - y2) / curvature if curvature < 0 else 0.0
    peak = y1 - 0.25 * (y0 - y2) * shift
    peak_time = t1 + shift * ((t2 - t0) / 2)

    # FIRST CROSSING OF THE FINAL VALUE
    crossed = np.nonzero(response * np.sign(step) <= 0)[0]
    if crossed.size == 0:
        raise waveform.WaveformError("the response never reaches its final value")
    j = crossed[0]
    a, b = response[j - 1], response[j]
    crossing = times[j - 1] + a / (a - b) * (times[j] - times[j - 1])

    # SETTLING
    j = np.nonzero(np.abs(response) > band)[0][-1]
    a, b = abs(response[j]), abs(response[j + 1])
    settle = times[j] + (a - band) / (a - b) * (times[j + 1] - times[j])
    return {"step": abs(step), "peak": peak, "peak_time": peak_time - times[0],
            "crossing_time": crossing - times[0], "settle_time": settle - times[0],
            "response": response}


def step_comparison(transistor, model):
    """Terms of the model's agreement in percent, and the name of the worst: the peak's
    difference against the transistors' peak, the crossing time's against theirs, and the
    largest difference of the two responses cycle by cycle against their step."""
    for name in ("step", "peak", "crossing_time", "response"):
        if name not in transistor or name not in model:
            raise waveform.WaveformError(f"no {name} to compare")
    for name in ("step", "peak", "crossing_time"):
        if not transistor[name] > 0:
            raise waveform.WaveformError(f"transistor {name} of {transistor[name]:.3g} is not positive")
    ours, theirs = (np.asarray(result["response"], dtype=float) for result in (transistor, model))
    if ours.shape != theirs.shape:
        raise waveform.WaveformError(f"responses of {ours.size} and {theirs.size} cycles")
    terms = {
        "peak": abs(model["peak"] - transistor["peak"]) / transistor["peak"] * 100,
        "crossing": abs(model["crossing_time"] - transistor["crossing_time"]) / transistor["crossing_time"] * 100,
        "cycle": float(np.max(np.abs(theirs - ours))) / transistor["step"] * 100,
    }
    worst = max(STEP_TERMS, key=lambda name: terms[name])
    return terms, worst


def step_figures(transistor, model, ref_hz):
    """Step figures of both runs, in ps and ns, the model's agreement terms and its worst, from
    (times, offsets) pairs. The model's run is cut to the transistor run's count of cycles, and
    its cycles must fall on the transistors' within a quarter period."""
    times, offsets = (np.asarray(x, dtype=float) for x in model)
    count = len(transistor[0])
    if times.shape != offsets.shape or times.size < count:
        raise waveform.WaveformError(f"the model's step run gave {times.size} cycles, not {count}")
    times, offsets = times[:count], offsets[:count]
    if np.any(np.abs(offsets) >= 0.5 / ref_hz):
        raise waveform.WaveformError("the model's step run has a cycle without a divider edge")
    reference = np.asarray(transistor[0], dtype=float)
    if np.any(np.abs((times - times[0]) - (reference - reference[0])) > 0.25 / ref_hz):
        raise waveform.WaveformError("the model's cycles do not fall on the transistor run's")
    ours = step_response(*transistor)
    theirs = step_response(times, offsets)
    terms, _ = step_comparison(ours, theirs)
    figures = {"model_error_pct": max(terms.values())}
    for name in STEP_TERMS:
        figures[f"model_{name}_error_pct"] = terms[name]
    for prefix, result in (("step", ours), ("model_step", theirs)):
        for name, suffix, scale in PRINTED_FIGURES:
            figures[f"{prefix}_{suffix}"] = result[name] * scale
    return figures


# DROOP SEQUENCE
def freeze_edge(late_high, arm):
    """Index of the first reference edge from arm on whose sample of late is high, or None."""
    for index in range(arm, len(late_high)):
        if late_high[index]:
            return index
    return None


def close_read(counts, target, tolerance=1):
    """Index of the read that closes the loop: the second of two reads in a row that lie within
    tolerance of the target. None if no read does."""
    near = [abs(count - target) <= tolerance for count in counts]
    for index in range(1, len(near)):
        if near[index] and near[index - 1]:
            return index
    return None


def locked_period(out_edges, start, stop):
    """Mean output period over the edges in [start, stop]."""
    edges = window_edges(out_edges, start, stop)
    if edges.size < 3:
        raise waveform.WaveformError(f"{edges.size} output edges in the window")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def overclock_pct(out_edges, period, start):
    """Largest shortfall of an output period below period, in percent of it, over every period
    that begins at or after start. Negative when every one of them is longer."""
    edges = np.asarray(out_edges, dtype=float)
    periods = np.diff(edges)[edges[:-1] >= start]
    if periods.size == 0:
        raise waveform.WaveformError("no output period after the start")
    return float(np.max(1.0 - periods / period) * 100.0)


def cycle_frequencies(out_edges, ref_edges):
    """Start of each reference period and the mean output frequency over the edges inside it."""
    edges = np.asarray(out_edges, dtype=float)
    starts, values = [], []
    for first, last in zip(ref_edges[:-1], ref_edges[1:]):
        inside = edges[(edges >= first) & (edges < last)]
        if inside.size >= 3:
            starts.append(first)
            values.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(starts), np.array(values)


def recovery_time(starts, frequencies, target_hz, after, ppm=100.0, hold=5):
    """Time from after to the start of the first reference period from which every period to
    the end lies within ppm of the target, with at least hold such periods. None if the run
    ends before that."""
    starts = np.asarray(starts, dtype=float)
    errors = np.abs(np.asarray(frequencies, dtype=float) / target_hz - 1.0) * 1e6
    later = starts >= after
    starts, errors = starts[later], errors[later]
    outside = np.nonzero(errors > ppm)[0]
    first = outside[-1] + 1 if outside.size else 0
    if starts.size - first < hold:
        return None
    return float(starts[first] - after)
