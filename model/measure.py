# Waveform measurements

import numpy as np


class MeasureError(ValueError):
    pass


class SettlingError(MeasureError):
    pass


def read_table(path, names=None, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    header = [name.lower() for name in lines[0]]
    if header[0] != scale:
        raise MeasureError(f"{path}: first column is {header[0]!r}, not {scale}")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: garbled number ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} names of the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")

    # Drop repeated time points, which ngspice writes at breakpoints
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: {scale} goes backwards")
    keep = np.concatenate(([True], np.diff(time) > 0))
    table = {name: data[keep, column] for column, name in enumerate(header)}

    for name in names or []:
        if name.lower() not in table:
            raise MeasureError(f"{path}: no column {name}")
    return table


def _check_signal(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value differ in shape")
    if len(time) < 2:
        raise MeasureError("signal has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("signal is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, value


def edges(time, value, threshold, direction="rise"):
    """Times at which the signal crosses the threshold, by linear interpolation."""
    time, value = _check_signal(time, value)
    above = value >= threshold
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def frequency(edge_times):
    """Mean frequency of a list of edges of one direction."""
    edge_times = np.asarray(edge_times, dtype=float)
    if len(edge_times) < 2:
        raise MeasureError("frequency needs at least two edges")
    span = edge_times[-1] - edge_times[0]
    if span <= 0:
        raise MeasureError("edges are not in time order")
    return (len(edge_times) - 1) / span


def phase_error(reference, feedback):
    """Feedback edge minus the nearest reference edge, for each reference edge.

    Positive values mean that the feedback lags the reference.  Reference edges
    with no feedback edge within half a reference period are skipped.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if len(reference) < 2 or len(feedback) < 1:
        raise MeasureError("phase error needs two reference edges and one feedback edge")
    half_period = 0.5 / frequency(reference)

    if np.any(np.diff(feedback) <= 0):
        raise MeasureError("feedback edges are not in time order")

    index = np.clip(np.searchsorted(feedback, reference), 1, max(len(feedback) - 1, 1))
    before = feedback[np.minimum(index - 1, len(feedback) - 1)]
    after = feedback[np.minimum(index, len(feedback) - 1)]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    error = nearest - reference
    valid = np.abs(error) <= half_period
    return reference[valid], error[valid]


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


def lock_error(reference, feedback, cycles=50):
    """Largest |feedback - reference| over the last reference cycles."""
    reference = np.asarray(reference, dtype=float)
    if len(reference) < cycles + 1:
        raise MeasureError(f"lock error needs {cycles + 1} reference edges, got {len(reference)}")
    window = reference[-(cycles + 1):]
    times, error = phase_error(window, feedback)
    if len(times) < cycles:
        raise MeasureError(f"feedback missed {cycles + 1 - len(times)} of the last reference edges")
    return abs(worst(error))


def average(time, value, start, stop):
    """Time average of a piecewise-linear signal over [start, stop]."""
    time, value = _check_signal(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the signal")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def cycle_average(time, value, edge_times):
    """Time average of the signal between each pair of successive edges."""
    time, value = _check_signal(time, value)
    edge_times = np.asarray(edge_times, dtype=float)
    if len(edge_times) < 2 or np.any(np.diff(edge_times) <= 0):
        raise MeasureError("cycle average needs two or more edges in time order")
    if edge_times[0] < time[0] or edge_times[-1] > time[-1]:
        raise MeasureError("edges lie outside the signal")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    at_edges = np.interp(edge_times, time, integral)
    return np.diff(at_edges) / np.diff(edge_times)


def average_power(time, voltage, current, start, stop):
    """Average of voltage times current over [start, stop]."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape:
        raise MeasureError("voltage and current differ in shape")
    return average(time, voltage * current, start, stop)


def interpolate_crossing(x, y, target):
    """The x at which a monotonic sampled y(x) reaches target."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or x.shape != y.shape:
        raise MeasureError("crossing needs two matching points or more")
    order = np.argsort(x)
    x, y = x[order], y[order]
    slope = np.diff(y)
    if not (np.all(slope > 0) or np.all(slope < 0)):
        raise MeasureError("curve is not monotonic")
    if slope[0] < 0:
        x, y = x[::-1], y[::-1]
    if not (y[0] <= target <= y[-1]):
        raise MeasureError(f"target {target:g} lies outside {y[0]:g} to {y[-1]:g}")
    return float(np.interp(target, y, x))



def rise_time(time, value, low, high):
    """Mean time from the low to the high threshold over every complete rising edge."""
    if not low < high:
        raise MeasureError("the low threshold must lie below the high one")
    starts = edges(time, value, low, "rise")
    ends = edges(time, value, high, "rise")
    durations = []
    for index, start in enumerate(starts):
        following = starts[index + 1] if index + 1 < len(starts) else np.inf
        inside = ends[(ends > start) & (ends < following)]
        if len(inside):
            durations.append(inside[0] - start)
    if not durations:
        raise MeasureError("no complete rising edge")
    return float(np.mean(durations))


def cycle_window(crossings, start, cycles):
    """From the first crossing at or after start to the crossing a whole number of cycles later."""
    crossings = np.asarray(crossings, dtype=float)
    if cycles < 1:
        raise MeasureError("a window needs at least one cycle")
    later = crossings[crossings >= start]
    if len(later) < cycles + 1:
        raise MeasureError(f"fewer than {cycles} cycles after {start:g}")
    return float(later[0]), float(later[cycles])


def ramp_capacitance(time, current, first_rise, fall, second_rise, slope):
    """dQ/dV from the mean current into a load over rising, falling and rising ramps of equal slope.

    Weighting the middle ramp twice cancels a constant and a linearly drifting
    current.
    """
    if slope <= 0:
        raise MeasureError("the ramp slope must be positive")
    first = average(time, current, *first_rise)
    middle = average(time, current, *fall)
    last = average(time, current, *second_rise)
    return (first - 2 * middle + last) / (4 * slope)


def counts_between(events, marks):
    """Number of events in each interval [marks[k], marks[k + 1])."""
    events = np.asarray(events, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if len(marks) < 2:
        raise MeasureError("counting needs two marks or more")
    if np.any(np.diff(marks) <= 0) or np.any(np.diff(events) <= 0):
        raise MeasureError("events and marks must be in time order")
    return np.diff(np.searchsorted(events, marks, side="left"))


def trajectory_difference(reference_run, other_run, cycles):
    """Largest difference of two phase-error trajectories over their first cycles, as a share of the first's step."""
    reference_run = np.asarray(reference_run, dtype=float)
    other_run = np.asarray(other_run, dtype=float)
    if cycles < 1 or len(reference_run) < cycles or len(other_run) < cycles:
        raise MeasureError(f"comparison needs {cycles} cycles of each run")
    if reference_run[0] == 0:
        raise MeasureError("the reference run has no step")
    return float(np.max(np.abs(other_run[:cycles] - reference_run[:cycles])) / abs(reference_run[0]))


def overshoot(error):
    """Largest excursion of a phase-error trajectory past zero, as a share of its first value."""
    error = np.asarray(error, dtype=float)
    if len(error) < 2 or not np.all(np.isfinite(error)):
        raise MeasureError("overshoot needs a finite trajectory of two or more cycles")
    if error[0] == 0:
        raise MeasureError("the trajectory has no step")
    return float(max(0.0, -np.min(error / error[0])))


def integral(time, value, start, stop):
    """Integral of a piecewise-linear signal over [start, stop]."""
    return average(time, value, start, stop) * (stop - start)


def charge_slope(short_charge, long_charge, short_skew, long_skew):
    """Current from the charges of two pulses of one sign and different widths."""
    width = long_skew - short_skew
    if abs(width) < 1e-12:
        raise MeasureError("the two pulses have the same width")
    current = (long_charge - short_charge) / width
    if current <= 0:
        raise MeasureError(f"pulse charge does not grow with its width ({current:g} A)")
    return float(current)


def zero_crossing(x, y):
    """The x at which y(x) crosses zero, between the bracketing points or beyond the nearest two."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or x.shape != y.shape:
        raise MeasureError("a zero crossing needs two matching points or more")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("points share one x")
    if not (np.all(np.diff(y) > 0) or np.all(np.diff(y) < 0)):
        raise MeasureError("y is not monotonic in x")
    index = int(np.clip(np.searchsorted(np.sign(np.diff(y[:2]))[0] * y, 0.0), 1, len(x) - 1))
    x0, x1, y0, y1 = x[index - 1], x[index], y[index - 1], y[index]
    return float(x0 - y0 * (x1 - x0) / (y1 - y0))


def lock_slope(skews, charges, half_width=5e-12, reach=0.1):
    """Skew of zero net charge and the slope of the charge over +-half_width about it.

    The zero is interpolated between the two points that bracket it, and the
    charge at each end of the span between the points beside it.  An end may
    lie beyond the outermost point by reach of the half width, where the
    outer two points are extended.  Returns the skew (s) and the slope (C/s).
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.ndim != 1 or skews.shape != charges.shape or len(skews) < 2:
        raise MeasureError("a charge scan needs two matching skews and charges or more")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise MeasureError("charge scan is not finite")
    if half_width <= 0:
        raise MeasureError("the half width must be positive")
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    if np.any(np.diff(skews) <= 0):
        raise MeasureError("two cycles of the scan share one skew")
    if np.any(np.diff(charges) <= 0):
        raise MeasureError("the net charge does not grow as FB comes later")
    if not charges[0] < 0 < charges[-1]:
        raise MeasureError("the scan does not cross zero net charge")
    zero = zero_crossing(skews, charges)

    def charge_at(skew):
        if skew < skews[0] - reach * half_width or skew > skews[-1] + reach * half_width:
            raise MeasureError(f"the scan does not reach {skew * 1e12:.2f} ps")
        index = int(np.clip(np.searchsorted(skews, skew), 1, len(skews) - 1))
        x0, x1, y0, y1 = skews[index - 1], skews[index], charges[index - 1], charges[index]
        return y0 + (y1 - y0) * (skew - x0) / (x1 - x0)

    slope = (charge_at(zero + half_width) - charge_at(zero - half_width)) / (2 * half_width)
    return float(zero), float(slope)


def detector_pulses(time, reference, feedback, up, down, threshold, start, stop):
    """Overlap of UP and DN and the delays from each input to its output, for one cycle at zero skew."""
    names = ["REFCK", "FBCK", "UP", "DN"]
    signals = [reference, feedback, up, down]
    rises, falls = [], []
    for name, signal in zip(names, signals):
        rise = edges(time, signal, threshold, "rise")
        fall = edges(time, signal, threshold, "fall")
        rise = rise[(rise >= start) & (rise < stop)]
        fall = fall[(fall >= start) & (fall < stop)]
        if len(rise) != 1:
            raise MeasureError(f"{name} rises {len(rise)} times in the cycle")
        rises.append(rise[0])
        falls.append(fall)
    for name, rise, fall in zip(names[2:], rises[2:], falls[2:]):
        if not np.any(fall > rise):
            raise MeasureError(f"{name} does not fall after it rises")
    up_fall = falls[2][falls[2] > rises[2]][0]
    down_fall = falls[3][falls[3] > rises[3]][0]
    overlap = min(up_fall, down_fall) - max(rises[2], rises[3])
    if overlap <= 0:
        raise MeasureError("UP and DN are never high together")
    return {"overlap": float(overlap), "ref_delay": float(rises[2] - rises[0]),
            "fb_delay": float(rises[3] - rises[1]), "skew": float(rises[1] - rises[0])}


def charge_delay(time, current, early, late, before, after, points=4001):
    """Centroid of the charge that a later FB puts on VCTRL, from the reference edge.

    early and late are the reference edges of two cycles whose FB skews
    differ; the current of each is read from before ahead of its edge to
    after it, and the earlier cycle's is taken from the later's.  The
    common charge of the two (the overlap pulse, the switches' spikes)
    cancels, and what is left is the net charge of the skew alone.  Returns
    the delay of its centroid (s) and the charge (C).
    """
    time, current = _check_signal(time, current)
    if not (before > 0 and after > 0):
        raise MeasureError("the window must reach both sides of the edge")
    for edge in (early, late):
        if edge - before < time[0] or edge + after > time[-1]:
            raise MeasureError(f"the window about {edge * 1e9:.3f} ns leaves the run")
    grid = np.linspace(-before, after, points)
    difference = np.interp(late + grid, time, current) - np.interp(early + grid, time, current)
    charge = float(_trapezoid(difference, grid))
    if charge == 0:
        raise MeasureError("the two cycles carry the same charge")
    return float(_trapezoid(difference * grid, grid) / charge), charge


def filter_elements(frequency, current, zero_node):
    """R, C1 and C2 of the loop filter from one AC point.

    The filter is driven with 1 V at VCTRL.  current is the complex current
    into VCTRL and zero_node the complex voltage at the node between R and
    C1.  C1 carries the resistor's current, so its real part gives C1, the
    rest of the imaginary current gives C2, and the drop across R gives R.
    """
    omega = 2 * np.pi * float(frequency)
    current = complex(current)
    zero_node = complex(zero_node)
    if omega <= 0 or zero_node.imag >= 0:
        raise MeasureError("the zero node must lag the drive at a positive frequency")
    c1 = -current.real / (omega * zero_node.imag)
    c2 = current.imag / omega - c1 * zero_node.real
    resistance = ((1 - zero_node) / (1j * omega * c1 * zero_node)).real
    if c1 <= 0 or c2 <= 0 or resistance <= 0:
        raise MeasureError(f"filter elements not positive (R {resistance:g}, C1 {c1:g}, C2 {c2:g})")
    return float(resistance), float(c1), float(c2)


def latest_before(edge_times, marks):
    """For each mark, the latest edge strictly before it."""
    edge_times = np.asarray(edge_times, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if np.any(np.diff(edge_times) <= 0):
        raise MeasureError("edges are not in time order")
    index = np.searchsorted(edge_times, marks, side="left") - 1
    if len(marks) and (len(edge_times) == 0 or np.any(index < 0)):
        raise MeasureError("a mark has no edge before it")
    return edge_times[index]


def stage_delays(chain):
    """Delays along a chain of stages, walked back from each edge of the last.

    chain lists the edge times of the input first and of the output last,
    each in the direction that triggers the next stage.  Each output edge is
    traced to the latest edge before it at every earlier stage.  Returns an
    array with one row for each output edge and one column for each stage.
    A stage slower than 0.9 of its input period cannot be traced and fails.
    """
    if len(chain) < 2:
        raise MeasureError("a chain needs an input and an output")
    marks = np.asarray(chain[-1], dtype=float)
    if len(marks) == 0:
        raise MeasureError("the chain's output has no edge")
    delays = []
    for stage in range(len(chain) - 2, -1, -1):
        edge_times = np.asarray(chain[stage], dtype=float)
        before = latest_before(edge_times, marks)
        if len(edge_times) >= 2:
            period = np.median(np.diff(edge_times))
            if np.any(marks - before > 0.9 * period):
                raise MeasureError(f"stage {stage + 1} takes more than 0.9 of its input period")
        delays.append(marks - before)
        marks = before
    return np.column_stack(delays[::-1])


def settling_fit(times, values, taus=None):
    """Final value of values(t) = final + amplitude exp(-t / tau), fitted by least squares.

    tau is searched over a grid and final and amplitude are solved for each.
    Returns final, amplitude and tau.  The fit fails when tau reaches the
    top of the grid and more than 5e-4 of the final value is still to come,
    because the run then shows too little of a slow settling to place its end.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < 4 or times.shape != values.shape:
        raise MeasureError("a settling fit needs four matching points or more")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times are not increasing")
    taus = np.geomspace(0.5e-9, 10e-9, 300) if taus is None else np.asarray(taus, dtype=float)

    def fit(tau):
        basis = np.column_stack([np.ones_like(times), np.exp(-(times - times[0]) / tau)])
        coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
        return float(np.sum((basis @ coefficients - values) ** 2)), float(tau), coefficients

    # Search the grid, then refine about its best point
    best = min((fit(tau) for tau in taus), key=lambda result: result[0])
    index = int(np.argmin(np.abs(taus - best[1])))
    fine = np.linspace(taus[max(index - 1, 0)], taus[min(index + 1, len(taus) - 1)], 101)
    best = min([best] + [fit(tau) for tau in fine], key=lambda result: result[0])
    _, tau, (final, amplitude) = best
    remaining = abs(final - values[-1])
    if tau >= taus[-1] and remaining > 5e-4 * abs(final):
        raise SettlingError(f"the run shows too little of its settling ({remaining:g} still to come)")
    return float(final), float(amplitude * np.exp(times[0] / tau)), tau


def slope_at(x, y, point):
    """Slope at point of the parabola through three samples, or of the line through two."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) not in (2, 3) or len(np.unique(x)) != len(x):
        raise MeasureError("a slope needs two or three samples at distinct points")
    if len(x) == 2:
        return float((y[1] - y[0]) / (x[1] - x[0]))
    curve, slope, _ = np.polyfit(x, y, 2)
    return float(2 * curve * point + slope)


def mim_density(sides, capacitances):
    """Capacitance per area and per perimeter from two square capacitors."""
    sides = np.asarray(sides, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if sides.shape != (2,) or capacitances.shape != (2,) or sides[0] == sides[1] or np.any(sides <= 0):
        raise MeasureError("two squares of different sides are needed")
    matrix = np.column_stack([sides ** 2, 4 * sides])
    area, perimeter = np.linalg.solve(matrix, capacitances)
    if area <= 0:
        raise MeasureError("MIM capacitance per area is not positive")
    return float(area), float(perimeter)


def mim_side(capacitance, area, perimeter):
    """Side of the square MIM capacitor of the given capacitance."""
    if capacitance <= 0 or area <= 0:
        raise MeasureError("capacitance and area density must be positive")
    return float((-4 * perimeter + np.sqrt(16 * perimeter ** 2 + 4 * area * capacitance)) / (2 * area))


def _trapezoid(value, time):
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)))


def tone_phasor(time, value, frequency, start, cycles):
    """Complex amplitude of the component at frequency over whole cycles from start, with a linear drift removed.

    Returns the phasor (its magnitude is the peak amplitude) and the drift
    (per second), which moves each cycle's mean by the drift times a period.
    """
    time, value = _check_signal(time, value)
    if frequency <= 0 or cycles < 1:
        raise MeasureError("a tone needs a positive frequency and one cycle or more")
    period = 1 / frequency
    stop = start + cycles * period
    if not (time[0] <= start and stop <= time[-1] * (1 + 1e-12)):
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the signal")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))

    # Remove the drift, then the mean
    if cycles >= 2:
        means = [average(t, v, start + index * period, start + (index + 1) * period) for index in range(cycles)]
        drift = float(np.polyfit(np.arange(cycles) * period, means, 1)[0])
    else:
        drift = float((v[-1] - v[0]) / period)
    v = v - drift * (t - start)
    v = v - _trapezoid(v, t) / (stop - start)

    phase = 2 * np.pi * frequency * (t - start)
    phasor = 2 * complex(_trapezoid(v * np.cos(phase), t), -_trapezoid(v * np.sin(phase), t)) / (stop - start)
    return phasor, drift


def at_zero(charges, phasors):
    """The phasor at zero net charge, on the line through two runs."""
    (first, second), (one, other) = charges, phasors
    if first == second:
        raise MeasureError("two runs of the same net charge cannot be interpolated")
    return complex(one + (other - one) * (0 - first) / (second - first))


def spur_dbc(kvco, amplitude, fref):
    """Reference sideband below the carrier from a ripple amplitude at fref (small modulation index)."""
    if kvco <= 0 or amplitude <= 0 or fref <= 0:
        raise MeasureError("Kvco, amplitude and fref must be positive")
    beta = kvco * amplitude / fref
    return float(20 * np.log10(beta / 2))


def cycle_peaks(time, value, crossings):
    """Start and largest value of each cycle between successive crossings."""
    time, value = _check_signal(time, value)
    crossings = np.asarray(crossings, dtype=float)
    if len(crossings) < 2:
        raise MeasureError("cycle peaks need two crossings or more")
    if np.any(np.diff(crossings) <= 0) or crossings[0] < time[0] or crossings[-1] > time[-1]:
        raise MeasureError("crossings are not in time order inside the signal")
    index = np.searchsorted(time, crossings)
    peaks = np.array([np.max(value[first:last]) if last > first else -np.inf
                      for first, last in zip(index[:-1], index[1:])])
    ends = np.interp(crossings, time, value)
    peaks = np.maximum(peaks, np.maximum(ends[:-1], ends[1:]))
    return crossings[:-1], peaks


def settling_time(time, value, final, tolerance):
    """Time of the last entry of value into final +- tolerance, interpolated at the band's edge.

    A signal inside the band from its first sample settles at that sample.  One
    that ends outside the band fails.
    """
    time, value = _check_signal(time, value)
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    deviation = value - final
    outside = np.nonzero(np.abs(deviation) > tolerance)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError(f"the signal ends {deviation[-1]:g} from {final:g}, outside +-{tolerance:g}")
    edge = np.sign(deviation[last]) * tolerance
    d0, d1 = deviation[last], deviation[last + 1]
    return float(time[last] + (edge - d0) * (time[last + 1] - time[last]) / (d1 - d0))


def steady_from(counts, expected, minimum):
    """Index of the first count from which every count to the end equals expected.

    Fails when fewer than minimum counts close the list at that value.
    """
    counts = np.asarray(counts)
    if counts.ndim != 1 or minimum < 1:
        raise MeasureError("a steady run needs a list of counts and a positive minimum")
    wrong = np.nonzero(counts != expected)[0]
    first = int(wrong[-1]) + 1 if len(wrong) else 0
    if len(counts) - first < minimum:
        raise MeasureError(f"only {len(counts) - first} counts of {expected} close the list, {minimum} needed")
    return first


def second_order_fit(times, response, start=0.0):
    """Natural frequency (Hz) and damping of a unit step response 1 - exp(-z w t)(cos + sin), by least squares.

    start is the step's time, or a list of (time, size) of steps whose
    responses add.  The fit fails when the response does not rise to half
    the first step, or when its misfit is more than 0.08 of it (rms).
    """
    from scipy.optimize import least_squares

    times = np.asarray(times, dtype=float)
    response = np.asarray(response, dtype=float)
    if len(times) < 20 or times.shape != response.shape or np.any(np.diff(times) <= 0):
        raise MeasureError("a step response fit needs twenty increasing points or more")
    steps = [(float(start), 1.0)] if np.isscalar(start) else [(float(time), float(size)) for time, size in start]
    if not steps or steps[0][1] == 0:
        raise MeasureError("no step to fit")
    first = (times >= steps[0][0]) & (times < (steps[1][0] if len(steps) > 1 else np.inf))
    if not np.all(np.isfinite(response)) or np.max(response[first] / steps[0][1]) < 0.5:
        raise MeasureError("the response does not rise to half its step")

    def model(values):
        return sum(size * unit(values, np.maximum(times - time, 0.0)) for time, size in steps)

    def unit(values, elapsed):
        omega, damping = values[0] * 1e8, values[1]
        if damping < 1:
            ringing = omega * np.sqrt(1 - damping ** 2)
            shape = np.cos(ringing * elapsed) + damping * omega / ringing * np.sin(ringing * elapsed)
            return 1 - np.exp(-damping * omega * elapsed) * shape
        if damping == 1:
            return 1 - np.exp(-omega * elapsed) * (1 + omega * elapsed)

        # Overdamped: two real poles, written so that neither term overflows
        root = omega * np.sqrt(damping ** 2 - 1)
        slow, fast = damping * omega - root, damping * omega + root
        return 1 - (fast * np.exp(-slow * elapsed) - slow * np.exp(-fast * elapsed)) / (fast - slow)

    span = times[-1] - steps[0][0]
    starts = [(2 * np.pi / (span * share) / 1e8, damping) for share in (0.05, 0.2, 0.8) for damping in (0.2, 0.7)]
    fits = [least_squares(lambda values: model(values) - response, guess, bounds=([1e-4, 0.02], [1e3, 5.0]))
            for guess in starts]
    best = min(fits, key=lambda fit: fit.cost)
    misfit = float(np.sqrt(np.mean(best.fun ** 2)) / abs(steps[0][1]))
    if misfit > 0.08:
        raise MeasureError(f"a second-order step response misses the run by {misfit:.3f} of the step (rms)")
    return float(best.x[0] * 1e8 / (2 * np.pi)), float(best.x[1])


def share_capacitance(charges, offsets, least=2e-3):
    """Charge moved per volt between the dummy node and VCTRL, fitted through zero over the cycles.

    Only cycles whose offset is at least least (V) count; two or more are needed.
    """
    charges = np.asarray(charges, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if charges.shape != offsets.shape or charges.ndim != 1:
        raise MeasureError("charges and offsets must match")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(offsets))):
        raise MeasureError("charges or offsets are not finite")
    used = np.abs(offsets) >= least
    if np.count_nonzero(used) < 2:
        raise MeasureError(f"fewer than two cycles with the dummy node {least * 1e3:g} mV or more off VCTRL")
    share = float(np.dot(charges[used], offsets[used]) / np.dot(offsets[used], offsets[used]))
    if share <= 0:
        raise MeasureError(f"the shared charge does not follow the dummy node's offset ({share:g} F)")
    return share
