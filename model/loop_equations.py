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
