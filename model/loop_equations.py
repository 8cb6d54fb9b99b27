# txpll loop equations

import numpy as np

import measure


def filter_impedance(frequency, r, c1, c2):
    """Z(s) of the filter, R in series with C1, and C2 across."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = c1 * c2 / (c1 + c2)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))


def open_loop(frequency, icp, r, c1, c2, kvco, division):
    """Icp/2pi * Z(s) * 2pi Kvco/s / N."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return icp * filter_impedance(frequency, r, c1, c2) * kvco / (division * s)


def crossover(icp, r, c1, c2, kvco, division):
    """Unity-gain frequency of the open loop and the phase margin there."""
    for name, value in (("icp", icp), ("r", r), ("c1", c1), ("c2", c2), ("kvco", kvco), ("division", division)):
        if not (np.isfinite(value) and value > 0):
            raise measure.MeasureError(f"loop parameter {name} = {value!r} is not positive")
    low, high = 1e3, 1e10
    if abs(open_loop(low, icp, r, c1, c2, kvco, division)) < 1 or \
            abs(open_loop(high, icp, r, c1, c2, kvco, division)) > 1:
        raise measure.MeasureError("the open loop does not cross unity between 1 kHz and 10 GHz")

    # Bisect on a log scale, the magnitude falls monotonically
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(open_loop(middle, icp, r, c1, c2, kvco, division)) > 1:
            low = middle
        else:
            high = middle
    frequency = np.sqrt(low * high)
    margin = 180 + np.degrees(np.angle(open_loop(frequency, icp, r, c1, c2, kvco, division)))
    return float(frequency), float(margin)


def step_overshoot(icp, r, c1, c2, kvco, division, cycles=400, fref=234.375e6):
    """Peak overshoot of the phase error after a reference phase step, as a share of the step.

    The error follows 1 / (1 + G(s)) of the continuous loop, over the given
    number of reference cycles.
    """
    from scipy import signal

    crossover(icp, r, c1, c2, kvco, division)
    series = c1 * c2 / (c1 + c2)
    numerator = icp * kvco * np.array([r * c1, 1.0])
    denominator = division * (c1 + c2) * np.array([r * series, 1.0, 0.0, 0.0])
    closed = np.polyadd(denominator, numerator)
    time = np.arange(cycles) / fref
    _, error = signal.step(signal.lti(denominator, closed), T=time)
    return float(max(0.0, -np.min(error)))
