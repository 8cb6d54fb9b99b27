# txpll loop equations

import numpy as np

import measure

LOOP_NAMES = ("icp", "r", "c1", "c2", "kvco", "division")


def filter_impedance(frequency, r, c1, c2):
    """Z(s) of the filter, R in series with C1, and C2 across."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = c1 * c2 / (c1 + c2)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))


def open_loop(frequency, icp, r, c1, c2, kvco, division):
    """Icp/2pi * Z(s) * 2pi Kvco/s / N."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return icp * filter_impedance(frequency, r, c1, c2) * kvco / (division * s)


def check_loop(icp, r, c1, c2, kvco, division):
    for name, value in zip(LOOP_NAMES, (icp, r, c1, c2, kvco, division)):
        if not (np.isfinite(value) and value > 0):
            raise measure.MeasureError(f"loop parameter {name} = {value!r} is not positive")


def unity_crossing(gain, low, high):
    """Frequency where |gain(f)| falls through 1 between low and high, bisected on a log scale."""
    if abs(gain(low)) < 1 or abs(gain(high)) > 1:
        raise measure.MeasureError(f"the open loop does not cross unity between {low:.3g} and {high:.3g} Hz")
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def crossover(icp, r, c1, c2, kvco, division):
    """Unity-gain frequency of the continuous open loop and the phase margin there."""
    check_loop(icp, r, c1, c2, kvco, division)
    frequency = unity_crossing(lambda f: open_loop(f, icp, r, c1, c2, kvco, division), 1e3, 1e10)
    margin = 180 + np.degrees(np.angle(open_loop(frequency, icp, r, c1, c2, kvco, division)))
    return float(frequency), float(margin)


# Sampled loop
# The detector compares the edges once a reference period and the pump puts
# its net charge, Icp times the skew, on the filter a delay after the
# reference edge.  The delay holds every lag between the oscillator's phase
# and that charge: the divider's (FB is the phase of d earlier) and the
# detector's and pump's.  The open loop from one reference edge to the next
# is T times the continuous loop's impulse response g(t), sampled at k T less
# the delay, as a series in 1/z:  L(z) = T sum g(kT - delay) z^-k.

def impulse_terms(icp, r, c1, c2, kvco, division):
    """g(t) = a t + b + c exp(-p t) for t >= 0, the continuous open loop's impulse response.

    Returns a, b, c and p, where p is the filter's ripple pole (rad/s).
    """
    check_loop(icp, r, c1, c2, kvco, division)
    gain = icp * kvco / (division * (c1 + c2))
    zero = r * c1
    pole = 1 / (r * c1 * c2 / (c1 + c2))
    scale = gain * pole
    slope = scale / pole
    offset = scale * (zero * pole - 1) / pole ** 2
    return slope, offset, -offset, pole


def sampled_open_loop(frequency, icp, r, c1, c2, kvco, division, fref, delay=0.0, share=0.0, dummy=None):
    """L(z) on the unit circle, z = exp(j 2 pi f / fref), of the sampled loop with a charge delay.

    With a share (F) and the dummy node's response (natural frequency in Hz,
    damping) the pump's switch nodes join VCTRL once a cycle, as
    share_system sets out.
    """
    if not (np.isfinite(fref) and fref > 0) or not (np.isfinite(delay) and delay >= 0):
        raise measure.MeasureError(f"reference {fref!r} Hz or delay {delay!r} s out of range")
    if share:
        return share_open_loop(frequency, icp, r, c1, c2, kvco, division, fref, delay, share, dummy)
    slope, offset, decay, pole = impulse_terms(icp, r, c1, c2, kvco, division)
    period = 1 / fref
    whole = int(np.floor(delay * fref + 1e-12))
    part = max(delay - whole * period, 0.0)
    w = np.exp(-2j * np.pi * np.asarray(frequency) * period)
    ramp = slope * period * w / (1 - w) ** 2
    step = (offset - slope * part) * w / (1 - w)
    fall = np.exp(-pole * period)
    tail = decay * np.exp(-pole * (period - part)) * w / (1 - fall * w)
    return period * w ** whole * (ramp + step + tail)


# Switch-node sharing
# While its switch is off, each of the pump's current sources keeps its
# drain on the dummy node, which cp_amp holds near VCTRL but follows only
# with its own dynamics.  Once a cycle the switches join the drains to
# VCTRL: share, the charge that one volt between the dummy node and VCTRL
# moves at that join (the drains' capacitance and the switch pairs'
# make-before-break), comes onto VCTRL, and the drains leave again with
# their part of the pulse's charge.  The dummy node follows VCTRL as a
# second-order response of natural frequency fn and damping zeta.  The
# states are the C1 node, VCTRL, the FB phase (s), the dummy node and its
# rate; at each join
#   V_c <- (c2 V_c + share V_d + Q) / (c2 + share).

def share_system(icp, r, c1, c2, kvco, division, fref, delay, share, dummy):
    """One reference period of the sampled loop with switch-node sharing, as x' = M x + B e.

    Returns M, B (for a unit phase error, in seconds), the output row that
    reads the FB phase, and the whole periods of the delay.
    """
    from scipy.linalg import expm

    check_loop(icp, r, c1, c2, kvco, division)
    natural, damping = dummy if dummy is not None else (float("nan"), float("nan"))
    if not all(np.isfinite(value) and value > 0 for value in (share, natural, damping)):
        raise measure.MeasureError(f"switch-node share {share!r} F or dummy response {dummy!r} is not positive")
    period = 1 / fref
    omega = 2 * np.pi * natural
    system = np.zeros((5, 5))
    system[0, :2] = [-1 / (r * c1), 1 / (r * c1)]
    system[1, :2] = [1 / (r * c2), -1 / (r * c2)]
    system[2, 1] = kvco / (division * fref)
    system[3, 4] = 1.0
    system[4, [1, 3, 4]] = [omega ** 2, -omega ** 2, -2 * damping * omega]
    whole = int(np.floor(delay * fref + 1e-12))
    part = max(delay - whole * period, 0.0)
    join = np.eye(5)
    join[1, 1] = c2 / (c2 + share)
    join[1, 3] = share / (c2 + share)
    charge = np.zeros(5)
    charge[1] = icp / (c2 + share)
    after = expm(system * (period - part))
    output = np.zeros(5)
    output[2] = 1.0
    return after @ join @ expm(system * part), after @ charge, output, whole


def share_open_loop(frequency, icp, r, c1, c2, kvco, division, fref, delay, share, dummy):
    """L(z) of the sampled loop with switch-node sharing: z^-whole c (zI - M)^-1 B."""
    step, charge, output, whole = share_system(icp, r, c1, c2, kvco, division, fref, delay, share, dummy)
    frequency = np.asarray(frequency, dtype=float)
    values = []
    for point in np.atleast_1d(frequency):
        z = np.exp(2j * np.pi * point / fref)
        values.append(z ** -whole * output @ np.linalg.solve(z * np.eye(5) - step, charge))
    values = np.array(values)
    return values if frequency.ndim else values[0]


def sampled_crossover(icp, r, c1, c2, kvco, division, fref, delay=0.0, share=0.0, dummy=None):
    """Unity-gain frequency of the sampled loop and the phase margin there, below half the reference."""
    def gain(f):
        return sampled_open_loop(f, icp, r, c1, c2, kvco, division, fref, delay, share, dummy)

    frequency = unity_crossing(gain, 1e3, 0.49 * fref)
    margin = 180 + np.degrees(np.angle(gain(frequency)))
    return float(frequency), float(margin)


def sampled_step_error(icp, r, c1, c2, kvco, division, fref, delay=0.0, cycles=400, share=0.0, dummy=None):
    """Phase error at each reference edge after a unit step of the reference, the sampled loop.

    The filter and oscillator are integrated exactly between the charges:
    the states are the C1 node, VCTRL and the FB phase in seconds, and with
    a share the dummy node and its rate (share_system).
    """
    from scipy.linalg import expm

    check_loop(icp, r, c1, c2, kvco, division)
    period = 1 / fref
    if not 0 <= delay < cycles * period:
        raise measure.MeasureError(f"delay {delay!r} s out of range")
    if share:
        step, charge, output, whole = share_system(icp, r, c1, c2, kvco, division, fref, delay, share, dummy)
        state = np.zeros(5)
        pending = [0.0] * whole
        error = np.empty(cycles)
        for cycle in range(cycles):
            error[cycle] = 1.0 - output @ state
            pending.append(error[cycle])
            state = step @ state + charge * pending.pop(0)
        return error
    system = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0],
                       [1 / (r * c2), -1 / (r * c2), 0.0],
                       [0.0, kvco / (division * fref), 0.0]])
    whole = int(np.floor(delay * fref + 1e-12))
    part = max(delay - whole * period, 0.0)
    before, after = expm(system * part), expm(system * (period - part))
    state = np.zeros(3)
    pending = [0.0] * whole
    error = np.empty(cycles)
    for cycle in range(cycles):
        error[cycle] = 1.0 - state[2]
        pending.append(icp * error[cycle])
        charge = pending.pop(0)
        state = before @ state
        state[1] += charge / c2
        state = after @ state
    return error


def step_overshoot(icp, r, c1, c2, kvco, division, cycles=400, fref=234.375e6, delay=None, share=0.0,
                   dummy=None):
    """Peak overshoot of the phase error after a reference phase step, as a share of the step.

    Without a delay the error follows 1 / (1 + G(s)) of the continuous loop;
    with one (0 included) it is the sampled loop's, read at the reference
    edges.
    """
    if delay is not None:
        error = sampled_step_error(icp, r, c1, c2, kvco, division, fref, delay, cycles, share, dummy)
        return float(max(0.0, -np.min(error)))
    from scipy import signal

    crossover(icp, r, c1, c2, kvco, division)
    series = c1 * c2 / (c1 + c2)
    numerator = icp * kvco * np.array([r * c1, 1.0])
    denominator = division * (c1 + c2) * np.array([r * series, 1.0, 0.0, 0.0])
    closed = np.polyadd(denominator, numerator)
    time = np.arange(cycles) / fref
    _, error = signal.step(signal.lti(denominator, closed), T=time)
    return float(max(0.0, -np.min(error)))
