import cmath
import math
import sys

REFERENCE = 250e6


def check_positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")


def sampling_lag(crossover, reference=REFERENCE):
    """Phase lost to the once-a-period PFD sample, in degrees."""
    return math.degrees(math.pi * crossover / reference)


def fit(kvco, n, icp, crossover=10e6, ratio=20.0, reference=REFERENCE):
    """R, C1 and C2 that put the phase peak of the second-order passive filter at the crossover.

    The sign of kvco only sets the pump polarity, so its magnitude is used.
    """
    gain = abs(kvco) / n if n else 0.0
    check_positive(kvco_over_n=gain, icp=icp, crossover=crossover, ratio=ratio, reference=reference)
    wc = 2 * math.pi * crossover
    spread = math.sqrt(1 + ratio)

    total = icp * gain * spread / wc**2
    c1 = total * ratio / (1 + ratio)
    c2 = total / (1 + ratio)
    r = spread / (wc * c1)

    continuous = math.degrees(math.atan(spread) - math.atan(1 / spread))
    return {
        "r": r,
        "c1": c1,
        "c2": c2,
        "phase_margin_continuous": continuous,
        "phase_margin": continuous - sampling_lag(crossover, reference),
    }


def open_loop(frequency, kvco, n, icp, r, c1, c2):
    """Complex open-loop gain of the charge-pump loop at a frequency in Hz."""
    check_positive(frequency=frequency, icp=icp, r=r, c1=c1, c2=c2)
    gain = abs(kvco) / n if n else 0.0
    check_positive(kvco_over_n=gain)
    s = 2j * math.pi * frequency
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp * gain * impedance / s


def margins(kvco, n, icp, r, c1, c2, reference=REFERENCE, delay=0.0, points=4000):
    """Crossover (Hz) and phase margin with the sampling lag (degrees) of a given filter.
    A pure loop delay in seconds, such as the PFD's, costs its own phase at the crossover."""
    if not (isinstance(delay, (int, float)) and math.isfinite(delay) and delay >= 0):
        raise ValueError(f"delay must be a number of seconds, got {delay!r}")
    low, high = 1e4, reference / 2
    previous = None
    for k in range(points + 1):
        frequency = low * (high / low) ** (k / points)
        magnitude = abs(open_loop(frequency, kvco, n, icp, r, c1, c2))
        if previous and previous[1] >= 1 > magnitude:
            f0, m0 = previous
            share = math.log(m0) / (math.log(m0) - math.log(magnitude))
            crossover = f0 * (frequency / f0) ** share
            phase = math.degrees(cmath.phase(open_loop(crossover, kvco, n, icp, r, c1, c2)))
            lag = sampling_lag(crossover, reference) + 360 * crossover * delay
            return crossover, 180 + phase - lag
        previous = (frequency, magnitude)
    raise ValueError("no unity-gain crossing below half the reference")


def main(argv):
    kvco, n, icp = (float(x) for x in argv[:3])
    crossover = float(argv[3]) if len(argv) > 3 else 10e6
    for key, value in fit(kvco, n, icp, crossover).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
