# Waveform measurements

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not time")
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
        raise MeasureError(f"{path}: time goes backwards")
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
