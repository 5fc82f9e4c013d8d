import math

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BAND_LOW = 10e3
BAND_HIGH = 100e6
POINTS_PER_DECADE = 200
SOURCES = ("ring", "pump", "bias", "filter", "vctrl")


class JitterError(ValueError):
    pass


def check_positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise JitterError(f"{name} must be a positive number, got {value!r}")


# LOOP
def filter_impedance(frequency, r, c1, c2):
    """vctrl per unit of current into the filter: R in series with C1, C2 across."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(frequency, loop):
    """Open-loop gain Icp Kvco Z / (N s), with the PFD's half-period sample and its delay."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    z = filter_impedance(frequency, loop["r"], loop["c1"], loop["c2"])
    lag = 0.5 / loop["ref_hz"] + loop.get("delay_s", 0.0)
    return loop["icp"] * abs(loop["kvco"]) * z / (loop["n"] * s) * np.exp(-s * lag)


def check_loop(loop):
    for key in ("kvco", "n", "icp", "r", "c1", "c2", "ref_hz"):
        if key not in loop:
            raise JitterError(f"loop has no {key}")
    check_positive(**{key: abs(loop[key]) if key == "kvco" else loop[key]
                      for key in ("kvco", "n", "icp", "r", "c1", "c2", "ref_hz")})
    delay = loop.get("delay_s", 0.0)
    if not (math.isfinite(delay) and delay >= 0):
        raise JitterError(f"loop delay of {delay!r}")


def transfers(frequency, loop):
    """Squared magnitude from each kind of source to the output phase.

    ring: the free-running ring's phase, high-passed by the loop
    current: current into vctrl (A), through the filter and the ring's gain, then the loop
    resistor: a voltage in series with the filter's R (V), which reaches vctrl through C2
    """
    check_loop(loop)
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    high_pass = 1 / (1 + open_loop(frequency, loop))
    to_phase = 2 * np.pi * abs(loop["kvco"]) / s
    z = filter_impedance(frequency, loop["r"], loop["c1"], loop["c2"])
    divider = loop["c1"] / (loop["c1"] + loop["c2"] + s * loop["r"] * loop["c1"] * loop["c2"])
    return {
        "ring": np.abs(high_pass) ** 2,
        "current": np.abs(z * to_phase * high_pass) ** 2,
        "resistor": np.abs(divider * to_phase * high_pass) ** 2,
    }


# SOURCES
def interpolate_psd(frequency, table_frequency, table_psd):
    """PSD of a table at other frequencies, log-log between points and flat beyond its ends.
    Beyond the top the noise is white; below the bottom the flat value understates flicker,
    so the table must reach below every frequency asked for."""
    table_frequency = np.asarray(table_frequency, dtype=float)
    table_psd = np.asarray(table_psd, dtype=float)
    if table_frequency.ndim != 1 or table_frequency.shape != table_psd.shape or table_frequency.size < 2:
        raise JitterError("a noise table needs matching frequency and PSD columns of two points or more")
    if np.any(np.diff(table_frequency) <= 0) or table_frequency[0] <= 0:
        raise JitterError("a noise table's frequencies must rise from above zero")
    if not np.all(np.isfinite(table_psd)) or np.any(table_psd < 0):
        raise JitterError("a noise table holds a negative or missing PSD")
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency < table_frequency[0] * (1 - 1e-9)):
        raise JitterError(f"a noise table starts at {table_frequency[0]:g} Hz, above the band asked for")
    if not table_psd.any():
        return np.zeros_like(frequency)
    floor = np.maximum(table_psd, 1e-300)
    return np.exp(np.interp(np.log(np.clip(frequency, table_frequency[0], table_frequency[-1])),
                            np.log(table_frequency), np.log(floor)))


def gated_psd(frequency, table_frequency, table_psd, duty, ref_hz, complement=False, harmonics=None):
    """Baseband PSD of noise that reaches the output only a share duty of each reference period
    (or the rest of it, with complement). A rectangular gate's Fourier coefficients are
    duty sinc(k duty), so noise near each harmonic k of the reference folds down with that
    weight squared: white noise is scaled by the duty and slow flicker by its square."""
    if not (0 < duty < 1):
        raise JitterError(f"duty of {duty!r}")
    check_positive(ref_hz=ref_hz)
    frequency = np.asarray(frequency, dtype=float)
    count = harmonics or int(math.ceil(20 / duty))
    k = np.arange(1, count + 1)
    weight = (duty * np.sinc(k * duty)) ** 2
    dc = (1 - duty) ** 2 if complement else duty ** 2
    total = dc * interpolate_psd(frequency, table_frequency, table_psd)
    for sign in (1, -1):
        shifted = np.abs(frequency[:, None] + sign * k[None, :] * ref_hz)
        total += (weight[None, :] * interpolate_psd(shifted, table_frequency, table_psd)).sum(axis=1)

    # Harmonics past the last one carry white noise at the table's top value. Their weights
    # sin^2(pi k duty) / (pi k)^2 average to 1 / (2 pi^2 k^2), which sums to 1 / (pi^2 count)
    # over both signs.
    top = interpolate_psd(np.full_like(frequency, table_frequency[-1]), table_frequency, table_psd)
    return total + top / (np.pi ** 2 * count)


def ring_psd(frequency, white, flicker):
    """Free-running phase noise of the ring, one-sided rad^2/Hz: white / f^2 + flicker / f^3."""
    frequency = np.asarray(frequency, dtype=float)
    if not (math.isfinite(white) and white >= 0 and math.isfinite(flicker) and flicker >= 0):
        raise JitterError(f"ring noise coefficients {white!r}, {flicker!r}")
    return white / frequency ** 2 + flicker / frequency ** 3


def resistor_psd(r, temperature_c):
    """Thermal voltage noise of the filter resistor, V^2/Hz."""
    check_positive(r=r, kelvin=temperature_c + KELVIN)
    return 4 * BOLTZMANN * (temperature_c + KELVIN) * r


# INTEGRATION
def band(low=BAND_LOW, high=BAND_HIGH, per_decade=POINTS_PER_DECADE):
    check_positive(low=low, high=high)
    if high <= low:
        raise JitterError("the band's top lies below its bottom")
    count = int(math.ceil(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def integrate(frequency, psd):
    """Integral of a PSD over its frequencies, trapezoidal in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2 or not np.all(np.isfinite(psd)):
        raise JitterError("integration needs matching finite columns")
    x = np.log(frequency)
    y = psd * frequency
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def rms_jitter_s(phase_variance, carrier_hz):
    check_positive(carrier_hz=carrier_hz)
    if not (math.isfinite(phase_variance) and phase_variance >= 0):
        raise JitterError(f"phase variance of {phase_variance!r}")
    return math.sqrt(phase_variance) / (2 * math.pi * carrier_hz)


# FOLDING
def output_spectra(frequency, loop, ring, pump, duty, temperature_c):
    """Output phase noise of each source, one-sided rad^2/Hz.

    ring: (white, flicker) coefficients of the free-running ring
    pump: tables "frequency", "on_pump", "on_bias", "on_other", "off_pump", "off_bias", "off_other"
    of current noise (A^2/Hz) into vctrl held at the lock point, with UP and DN both on, which
    lasts a share duty of each reference period, and both off for the rest
    """
    gains = transfers(frequency, loop)
    for key in ("frequency", "on_pump", "on_bias", "on_other", "off_pump", "off_bias", "off_other"):
        if key not in pump:
            raise JitterError(f"pump noise has no {key} table")

    def on(name):
        return gated_psd(frequency, pump["frequency"], pump[name], duty, loop["ref_hz"])

    def off(name):
        return gated_psd(frequency, pump["frequency"], pump[name], duty, loop["ref_hz"], complement=True)

    return {
        "ring": ring_psd(frequency, *ring) * gains["ring"],
        "pump": (on("on_pump") + on("on_other")) * gains["current"],
        "bias": (on("on_bias") + off("off_bias")) * gains["current"],
        "vctrl": (off("off_pump") + off("off_other")) * gains["current"],
        "filter": resistor_psd(loop["r"], temperature_c) * gains["resistor"],
    }


def estimate(loop, ring, pump, duty, temperature_c, carrier_hz):
    """Integrated jitter of every source and of their sum (uncorrelated), in ps."""
    frequency = band()
    spectra = output_spectra(frequency, loop, ring, pump, duty, temperature_c)
    figures = {}
    total = 0.0
    for name in SOURCES:
        variance = integrate(frequency, spectra[name])
        total += variance
        figures[f"jitter_{name}_ps"] = rms_jitter_s(variance, carrier_hz) * 1e12
    figures["jitter_ps"] = rms_jitter_s(total, carrier_hz) * 1e12
    return figures, frequency, spectra
