#!/usr/bin/env python3
# Phase noise and jitter budget

import os
import re
import sys
import textwrap
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loop_equations  # noqa: E402
import blocks  # noqa: E402
import measure  # noqa: E402
from blocks import log  # noqa: E402

BOLTZMANN = 1.380649e-23
BAND = (10e3, 100e6)
GRID_POINTS = 2000

# Impulse sensitivity run
# A kick leaves an amplitude transient that moves the phase by some 15% of
# its step and dies out over about 1.3 ns (10 cycles), so each kick is read
# from 10 cycles after it, and the kicks are 13 cycles apart.  The first
# cycles of the run are left alone while the amplitude settles.  Ten kicks
# over the cycle and four harmonics give the 1 MHz level of twenty kicks
# and six harmonics within 0.03 dB at tt, so the run stops at ten.
KICKS = 10
LINEARITY_KICKS = 4
KICK_CHARGE = 10e-15
KICK_SPACING = 13
KICK_RISE = 1e-12
KICK_FLAT = 2e-12
RECOVERY = 10
ISF_SETTLE = 6e-9
ISF_STEPS_PER_CYCLE = 100
HARMONICS = 4
LINEARITY_LIMIT = 0.10

# Frequency pushing by the tail current, read after the kicks.  Some 70%
# of the shift comes within 0.5 ns of a step, the rest over about 4 ns as
# the bias of the tail and the gates settles, so the shift is read from 8 ns
# after the step, where it is within 3% of its final value.
PUSH_CURRENT = 0.4e-3
PUSH_BEFORE = 2e-9
PUSH_RECOVERY = 8e-9
PUSH_AFTER = 3e-9

# Bias points on the cycle and the offset of the device noise read there.
# Twelve points give the 1 MHz level of 24 within 0.03 dB at tt.
NOISE_POINTS = 12
EDGE_NOISE_FREQUENCY = 1e9
SPECTRUM_POINTS_PER_DECADE = 10

# The oscillator is the top level's partition txpll_vco, copied whole so that
# every block in it is simulated, with its tail coil returned through a port
# of its own for the sense source.  Every node of a nonlinear device that
# swings with the tank is held at each point of the cycle: the tank nodes by
# ideal sources whose currents are the noise into the tank, the others
# through 1 H, so that only their operating point is set and the network at
# the carrier stays intact.  The nodes inside the core and buffer are named
# below, in the instance that the partition gives each cell.
PARTITION = "txpll_vco"
SENSED = "txpll_vco_sensed"
INSTANCE = "xosc"
PARTITION_NETS = {"vctrl": "vctrl", "b3": "b3", "b2": "b2", "b1": "b1", "b0": "b0", "en": "en", "ckp": "ckp",
                  "ckn": "ckn", "ibvco": "ibvco", "ibbuf": "ibbuf", "vdd": "vdd", "vss": "0"}
CORE_NODES = ["gp", "gn", "cs", "vgp", "vgn", "xp0", "xn0", "xp1", "xn1", "xp2", "xn2", "xp3", "xn3"]
BUFFER_NODES = ["gp", "gn", "cs"]

SOURCES = ["oscillator", "pfd_pump", "filter_resistor", "dividers_reference_buffer", "bias_supply_kvco"]

# Supply noise at the oscillator's VDD.  Nothing in the IP sets it, so the
# budget takes an assumed density, white over the whole band: 100 nV/rtHz is
# 1 mV rms from 10 kHz to 100 MHz.  Only the oscillator's pushing is counted.
SUPPLY_NOISE = 100e-9
SUPPLY_STEP = 30e-3
SIDEBAND_DBC = -40.0
TITLES = {"oscillator": "Oscillator, high-passed by the loop",
          "pfd_pump": "PFD and pump",
          "filter_resistor": "Filter resistor through Kvco",
          "dividers_reference_buffer": "Dividers and reference buffer",
          "bias_supply_kvco": "Bias and supply into Kvco"}

LOOP_FIELDS = {"icp": "detector and pump gain, the slope of the net charge against skew at lock (A)",
               "r": "filter resistor (ohm)", "c1": "zero capacitor (F)",
               "c2": "capacitance on VCTRL in total (F)", "cload": "varactor load on VCTRL (F)",
               "kvco": "oscillator gain (Hz/V)", "n": "division", "fref": "reference frequency (Hz)",
               "band": "band code", "vctrl": "lock VCTRL (V)", "overlap": "PFD overlap pulse (s)",
               "delay": "delay from the oscillator's phase to the pump's net charge (s)",
               "share": "charge of the pump's switch nodes' join per volt of dummy node offset (F), 0 for none",
               "dummy_fn": "natural frequency of the dummy node's response to VCTRL (Hz)",
               "dummy_zeta": "damping of the dummy node's response to VCTRL"}


class NoiseError(RuntimeError):
    pass


class Loop:
    """Loop parameters at the lock point, in SI units."""

    def __init__(self, source):
        values = {}
        for name in LOOP_FIELDS:
            value = source.get(name) if isinstance(source, dict) else getattr(source, name, None)
            if value is None:
                raise NoiseError(f"loop field {name} ({LOOP_FIELDS[name]}) is missing")
            try:
                values[name] = float(value)
            except (TypeError, ValueError) as error:
                raise NoiseError(f"loop field {name} is not a number: {value!r}") from error
            if not np.isfinite(values[name]):
                raise NoiseError(f"loop field {name} is not finite")
        for name in ("icp", "r", "c1", "c2", "kvco", "n", "fref", "overlap"):
            if values[name] <= 0:
                raise NoiseError(f"loop field {name} must be positive, not {values[name]:g}")
        if not 0 <= values["delay"] * values["fref"] < 1:
            raise NoiseError("the loop delay must lie within a reference period")
        if values["share"] < 0 or values["dummy_fn"] <= 0 or values["dummy_zeta"] <= 0:
            raise NoiseError("the switch-node share must not be negative, and the dummy node's response positive")
        if not 0 <= values["cload"] < values["c2"]:
            raise NoiseError("the varactor load must lie between 0 and the total C2")
        if values["overlap"] * values["fref"] >= 0.5:
            raise NoiseError("the overlap pulse is not short against the reference period")
        self.__dict__.update(values)
        self.band = int(round(values["band"]))
        if self.band != values["band"] or not 0 <= self.band < blocks.BANDS:
            raise NoiseError(f"band {values['band']:g} is not a code from 0 to {blocks.BANDS - 1}")

    @property
    def output(self):
        return self.n * self.fref


def architecture_loop(fref, band, vctrl):
    """Design-centre loop of the architecture, for runs before the model measures its own."""
    return {"icp": 100e-6, "r": 18e3, "c1": 10e-12, "c2": 0.67e-12, "cload": 287e-15, "kvco": 413e6,
            "n": blocks.DIVISION, "fref": fref, "band": band, "vctrl": vctrl, "overlap": 127e-12, "delay": 0.8e-9,
            "share": 0.0, "dummy_fn": 1e9, "dummy_zeta": 1.0}


# Loop transfer functions

def open_loop(loop, frequency):
    """The sampled open loop with its delay, as the model bench's rows take it."""
    return loop_equations.sampled_open_loop(frequency, loop.icp, loop.r, loop.c1, loop.c2, loop.kvco, loop.n,
                                            loop.fref, loop.delay, loop.share, (loop.dummy_fn, loop.dummy_zeta))


def shaping(loop, frequency):
    """|1/(1+G)|^2 for the oscillator side and |N G/(1+G)|^2 for the detector side."""
    gain = open_loop(loop, frequency)
    high = np.abs(1 / (1 + gain)) ** 2
    low = np.abs(loop.n * gain / (1 + gain)) ** 2
    return high, low


def crossover(loop):
    """Open-loop unity-gain frequency, as the model bench finds it."""
    return loop_equations.sampled_crossover(loop.icp, loop.r, loop.c1, loop.c2, loop.kvco, loop.n, loop.fref,
                                            loop.delay, loop.share, (loop.dummy_fn, loop.dummy_zeta))[0]


def offset_grid(points=GRID_POINTS):
    return np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), points)


def rms_jitter(frequency, phase_psd, carrier, band=BAND):
    """RMS jitter in seconds from a one-sided phase PSD (rad^2/Hz) over the band."""
    frequency = np.asarray(frequency, dtype=float)
    phase_psd = np.asarray(phase_psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != phase_psd.shape or len(frequency) < 2:
        raise NoiseError("frequency and phase PSD differ in shape or hold fewer than two points")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(phase_psd)) or np.any(phase_psd < 0):
        raise NoiseError("phase PSD is not finite and positive on increasing frequencies")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise NoiseError("the spectrum does not cover the integration band")
    if carrier <= 0:
        raise NoiseError("carrier frequency must be positive")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    f, s = frequency[inside], phase_psd[inside]

    # Integrate the power law between points, exact for f^-2 and flat pieces
    variance = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s0 > 0 and s1 > 0 and abs(np.log(s1 / s0)) > 1e-12:
            slope = np.log(s1 / s0) / np.log(f1 / f0)
            if abs(slope + 1) < 1e-9:
                variance += s0 * f0 * np.log(f1 / f0)
            else:
                variance += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
        else:
            variance += 0.5 * (s0 + s1) * (f1 - f0)
    return float(np.sqrt(variance) / (2 * np.pi * carrier))


def dbc(phase_psd):
    """L(f) in dBc/Hz from a one-sided phase PSD."""
    return 10 * np.log10(np.asarray(phase_psd, dtype=float) / 2)


def edge_phase_psd(variance, fref):
    """One-sided phase PSD at the detector of white edge-timing noise of one variance per reference edge."""
    if variance < 0 or fref <= 0:
        raise NoiseError("edge variance and reference must be positive")
    return 8 * np.pi ** 2 * fref * variance


def transition_variance(noise_psd, current, capacitance, swing):
    """Timing variance of one switching node.

    White noise current of one-sided PSD S integrates on the node capacitance
    while the driving current I carries it over the swing to the threshold:
    sigma^2 = (S/2) t / I^2 with t = C dV / I.
    """
    if current <= 0 or capacitance <= 0 or swing <= 0 or noise_psd < 0:
        raise NoiseError(f"switching node out of range (I {current:g} A, C {capacitance:g} F, dV {swing:g} V)")
    return noise_psd * capacitance * swing / (2 * current ** 3)


def interpolate_spectrum(frequency, density, grid):
    """Log-log interpolation of a PSD onto the grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise NoiseError("noise spectrum is empty, not positive or not finite")
    if frequency[0] > grid[0] * (1 + 1e-6) or frequency[-1] < grid[-1] * (1 - 1e-6):
        raise NoiseError("noise spectrum does not cover the band")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


# Impulse sensitivity function

def kick_schedule(period, start=ISF_SETTLE):
    """Kick times and charges: one kick a phase step over a cycle, then larger ones for linearity."""
    times, charges = [], []
    for index in range(KICKS + LINEARITY_KICKS):
        if index < KICKS:
            phase, charge = index / KICKS, KICK_CHARGE
        else:
            phase, charge = (index - KICKS) * KICKS // LINEARITY_KICKS / KICKS, 2 * KICK_CHARGE
        times.append(start + (index * KICK_SPACING + phase) * period)
        charges.append(charge)
    return np.array(times), np.array(charges)


def kick_source(times, charges, node):
    """One PWL current into a tank node, trapezoids centred on the kick times."""
    width = 2 * KICK_RISE + KICK_FLAT
    points = ["0 0"]
    for centre, charge in zip(times, charges):
        level = charge / (KICK_RISE + KICK_FLAT)
        start = centre - width / 2
        for offset, value in ((0, 0), (KICK_RISE, level), (KICK_RISE + KICK_FLAT, level), (width, 0)):
            points.append(f"{start + offset:.6e} {value:.6e}")
    return f"IKICK 0 {node} pwl(" + " ".join(points) + ")"


def periodic_fit(phase, value, harmonics=HARMONICS):
    """Least-squares Fourier series of a function of phase (cycles)."""
    phase = np.asarray(phase, dtype=float)
    value = np.asarray(value, dtype=float)
    if phase.shape != value.shape or len(phase) < 2 * harmonics + 1:
        raise NoiseError(f"a fit of {harmonics} harmonics needs {2 * harmonics + 1} points")

    def basis(x):
        x = np.asarray(x, dtype=float)
        columns = [np.ones_like(x)]
        for k in range(1, harmonics + 1):
            columns += [np.cos(2 * np.pi * k * x), np.sin(2 * np.pi * k * x)]
        return np.column_stack(columns)

    coefficients, *_ = np.linalg.lstsq(basis(phase), value, rcond=None)
    return lambda x: basis(np.atleast_1d(x)) @ coefficients


def crossing_fit(crossings, falling, step_at, exclude):
    """Fit crossing times with a slow quadratic drift and a step at one instant.

    Returns the step in time and the half period.
    """
    index = np.arange(len(crossings), dtype=float)
    keep = ~((crossings > exclude[0]) & (crossings < exclude[1]))
    after = (crossings > step_at).astype(float)
    if np.sum(keep & (after > 0)) < 4 or np.sum(keep & (after == 0)) < 4:
        raise NoiseError(f"too few crossings around {step_at * 1e9:.3f} ns to fit a step")
    m = index - index[keep].mean()
    design = np.column_stack([np.ones_like(m), m, m ** 2, falling.astype(float), after])[keep]
    solution, *_ = np.linalg.lstsq(design, crossings[keep], rcond=None)
    return solution[4], solution[1]


def zero_crossings(time, value):
    rising = measure.edges(time, value, 0.0, "rise")
    falling = measure.edges(time, value, 0.0, "fall")
    crossings = np.concatenate([rising, falling])
    order = np.argsort(crossings)
    return crossings[order], np.concatenate([np.zeros(len(rising), bool), np.ones(len(falling), bool)])[order]


def extract_isf(time, difference, kick_times, kick_charges, recovery=RECOVERY):
    """Phase and phase shift per charge (rad/C) of each kick, from the tank's zero crossings.

    Returns the phase, the sensitivity and the local period of each kick.
    Each kick is fitted over the crossings from one recovery after the
    previous kick to the next kick, with a quadratic for the slow drift of
    the free-running frequency.  The phase is the kick's place in the cycle
    after a rising crossing of the tank voltage.  A kick that delays the
    crossings gives a negative phase shift.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    kick_charges = np.asarray(kick_charges, dtype=float)
    if len(kick_times) != len(kick_charges) or len(kick_times) < 1 or np.any(np.diff(kick_times) <= 0):
        raise NoiseError("kick times must be increasing, one charge each")
    if np.any(kick_charges == 0):
        raise NoiseError("a kick has no charge")
    crossings, falling = zero_crossings(time, difference)
    rising = crossings[~falling]
    if len(rising) < 4:
        raise NoiseError("the tank does not oscillate")
    period = float(np.median(np.diff(rising)))
    bounds = np.concatenate([[kick_times[0] - KICK_SPACING * period], kick_times,
                                [kick_times[-1] + KICK_SPACING * period]])
    if crossings[0] > bounds[0] or crossings[-1] < bounds[-1]:
        raise NoiseError("the run does not cover every kick with its fitting windows")

    phases, sensitivity, periods = [], [], []
    for k, (kick, charge) in enumerate(zip(kick_times, kick_charges)):
        begin = bounds[k] + (recovery * period if k else 0.0)
        end = bounds[k + 2] - 0.05 * period
        window = (crossings >= begin) & (crossings <= end)
        step, half = crossing_fit(crossings[window], falling[window], kick,
                                  (kick - 0.05 * period, kick + recovery * period))
        before = rising[rising <= kick]
        later = rising[rising > kick]
        if len(before) < 1 or len(later) < 1:
            raise NoiseError(f"kick at {kick * 1e9:.3f} ns has no rising crossing on both sides")
        phases.append((kick - before[-1]) / (2 * half))
        sensitivity.append(-2 * np.pi * step / (2 * half) / charge)
        periods.append(2 * half)
    return np.mod(np.array(phases), 1.0), np.array(sensitivity), np.array(periods)


def window_frequency(crossings, falling, start, stop):
    """Mean frequency and centre time of the crossings in a window, rise and fall offset apart."""
    inside = (crossings >= start) & (crossings <= stop)
    if np.sum(inside) < 6:
        raise NoiseError(f"too few crossings from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    index = np.arange(np.sum(inside), dtype=float)
    design = np.column_stack([np.ones_like(index), index, falling[inside].astype(float)])
    solution, *_ = np.linalg.lstsq(design, crossings[inside], rcond=None)
    return 1 / (2 * solution[1]), float(np.mean(crossings[inside]))


def frequency_push(time, difference, at, current, drift=0.0):
    """Frequency change per ampere from a step of tail current at one instant.

    The free-running drift (Hz/s), measured elsewhere in the run, is taken
    out between the windows before and after the step.
    """
    if current == 0:
        raise NoiseError("the push step has no current")
    crossings, falling = zero_crossings(time, difference)
    period = float(np.median(np.diff(crossings[~falling])))
    before, centre_before = window_frequency(crossings, falling, at - PUSH_BEFORE, at - 0.05 * period)
    after, centre_after = window_frequency(crossings, falling, at + PUSH_RECOVERY,
                                           at + PUSH_RECOVERY + PUSH_AFTER)
    return (after - before - drift * (centre_after - centre_before)) / current


def drift_rate(kick_times, periods):
    """Slope of the free-running frequency over the later half of the kicks (Hz/s)."""
    kick_times = np.asarray(kick_times, dtype=float)
    periods = np.asarray(periods, dtype=float)
    later = slice(len(kick_times) // 2, None)
    if len(kick_times[later]) < 3:
        raise NoiseError("too few kicks to read the frequency drift")
    return float(np.polyfit(kick_times[later], 1 / periods[later], 1)[0])


def spice_lines(text):
    """Lines of a netlist with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NoiseError("a netlist starts with a continuation")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(lines, name):
    """Ports, parameters and body lines of one .subckt among joined lines."""
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise NoiseError(f"{len(starts)} definitions of {name}, one expected")
    words = lines[starts[0]].split()[2:]
    ports = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    body = []
    for line in lines[starts[0] + 1:]:
        if line.split()[0] == ".ends":
            return ports, parameters, body
        body.append(line)
    raise NoiseError(f"{name} has no .ends")


def instance_nodes(line):
    """Name, nodes and subcircuit of an X line."""
    words = [word for word in line.split() if "=" not in word]
    if not words[0].startswith("x") or len(words) < 3:
        raise NoiseError(f"not a subcircuit instance: {line!r}")
    return words[0], words[1:-1], words[-1]


class Partition:
    """The oscillator partition of the top level, its tail coil returned through a port of its own.

    top is the top level's netlist and cells the netlist of the cells,
    where vco_core's ports name the tank and tail nets.
    """

    def __init__(self, top, cells):
        try:
            with open(top) as handle:
                top_lines = spice_lines(handle.read())
            with open(cells) as handle:
                cell_lines = spice_lines(handle.read())
        except OSError as error:
            raise NoiseError(f"cannot read the netlists: {error}") from error
        self.ports, self.parameters, body = subcircuit(top_lines, PARTITION)
        missing = [port for port in self.ports if port not in PARTITION_NETS]
        if missing or "vss" not in self.ports:
            raise NoiseError(f"{PARTITION} has ports with no net in the noise decks: {', '.join(missing) or 'vss'}")
        for name in ("ltank", "ltail"):
            if name not in self.parameters:
                raise NoiseError(f"no {name} on {PARTITION}")

        instances = [instance_nodes(line) for line in body if line.startswith("x")]
        core = [instance for instance in instances if instance[2] == "vco_core"]
        buffer = [instance for instance in instances if instance[2] == "vco_buf"]
        if len(core) != 1 or len(buffer) != 1:
            raise NoiseError(f"{PARTITION} holds {len(core)} vco_core and {len(buffer)} vco_buf, one of each expected")
        core_ports, _, _ = subcircuit(cell_lines, "vco_core")
        if len(core_ports) != len(core[0][1]):
            raise NoiseError(f"vco_core has {len(core_ports)} ports and its instance {len(core[0][1])} nodes")
        nets = dict(zip(core_ports, core[0][1]))
        if not all(port in nets for port in ("tp", "tn", "ts")):
            raise NoiseError("vco_core has no ports TP, TN and TS")
        self.core, self.buffer = core[0][0], buffer[0][0]
        self.tank_nets = [nets["tp"], nets["tn"]]
        self.tail_net = nets["ts"]

        # Return the tail coil through the port TAIL
        tails = [index for index, line in enumerate(body) if line.startswith("x")
                 and instance_nodes(line)[2] == "coil" and set(instance_nodes(line)[1]) == {self.tail_net, "vss"}]
        if len(tails) != 1:
            raise NoiseError(f"{len(tails)} coils from {self.tail_net} to vss in {PARTITION}, one expected")
        words = body[tails[0]].split()
        body[tails[0]] = " ".join("tail" if word == "vss" else word for word in words)
        header = " ".join([".subckt", SENSED] + self.ports + ["tail"]
                          + [f"{key}={value}" for key, value in self.parameters.items()])
        self.text = "\n".join([header] + body + [f".ends {SENSED}"])

    def node(self, net):
        return f"{INSTANCE}.{net}"

    @property
    def tank(self):
        return [self.node(net) for net in self.tank_nets]

    @property
    def held(self):
        """Nodes held at each point of the cycle besides the tank's."""
        return ([f"{INSTANCE}.{self.core}.{node}" for node in CORE_NODES] + [self.node(self.tail_net), "ckp", "ckn"]
                + [f"{INSTANCE}.{self.buffer}.{node}" for node in BUFFER_NODES])

    @property
    def common_source(self):
        return f"{INSTANCE}.{self.core}.cs"

    @property
    def varactor_gates(self):
        return [f"{INSTANCE}.{self.core}.vgp", f"{INSTANCE}.{self.core}.vgn"]

    def instance(self):
        return " ".join([INSTANCE.upper()] + [PARTITION_NETS[port] for port in self.ports] + ["tail", SENSED])

    def inductance(self, name):
        return spice_number(self.parameters[name])


def spice_number(text):
    """A SPICE number with its scale letter."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise NoiseError(f"not a number: {text!r}")
    return float(found.group(1)) * scales.get(found.group(2), 1.0)


def partition(setup):
    return Partition(blocks.TOP, setup.netlist)


def header_value(setup, pattern, name):
    with open(setup.header) as handle:
        found = re.search(pattern, handle.read(), re.IGNORECASE | re.MULTILINE)
    if not found:
        raise NoiseError(f"no {name} in {setup.header}")
    return float(found.group(1))


def oscillator_lines(setup, loop, control, oscillator):
    """Bias and the oscillator partition, its tail coil returned through a sense source."""
    lines = blocks.control_sources(setup, loop.band)
    lines += control
    lines += ["XBIAS en ibvco ibbuf ibdiv ibc2c ibamp iref vmid vdd 0 bias",
              "XLDIV ibdiv ibdiv 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u",
              "XLC2C ibc2c ibc2c 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
              "XLAMP ibamp ibamp 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
              "XLREF iref iref 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
              oscillator.text,
              oscillator.instance(),
              "VTAIL tail 0 0",
              "CLP ckp 0 100f",
              "CLN ckn 0 100f"]
    return lines


def held_control(loop):
    """VCTRL on the filter, fed through a noiseless 1 kohm as in the tuning runs."""
    return [f"VC vctrl_s 0 dc {loop.vctrl:.6g} ac 1",
            "RC vctrl_s vctrl 1k noisy=0",
            "XLPF vctrl 0 vctrl vdd 0 lpf",
            "XW5 vctrl 0 cparasitic c=5f"]


def isf_deck(setup, loop, kick_times, kick_charges, push_at, stop, oscillator):
    period = 1 / loop.output
    step = period / ISF_STEPS_PER_CYCLE
    positive, negative = oscillator.tank
    lines = blocks.preamble(setup, f"txpll oscillator impulse sensitivity, band {loop.band}")
    lines += oscillator_lines(setup, loop, held_control(loop), oscillator)
    lines += [kick_source(kick_times, kick_charges, positive),
              f"IPUSH 0 {oscillator.common_source} pwl(0 0 {push_at:.6e} 0 {push_at + 20e-12:.6e} {PUSH_CURRENT:.6e})",
              f".ic v({positive})={setup.vdd - blocks.KICK_VOLTS:.4g}"
              f" v({negative})={setup.vdd + blocks.KICK_VOLTS:.4g}",
              blocks.TRANSIENT_OPTIONS,
              f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              ".control",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata noise_isf.txt " + " ".join(f"v({node})" for node in oscillator.tank + oscillator.held),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def impulse_sensitivity(setup, loop, oscillator):
    """One transient of kicks, then the tail-current step.  Returns the ISF and the bias waveforms."""
    period = 1 / loop.output
    kick_times, kick_charges = kick_schedule(period)
    push_at = kick_times[-1] + (KICK_SPACING + 1) * period + PUSH_BEFORE
    stop = push_at + PUSH_RECOVERY + PUSH_AFTER + 2 * period
    log(f"impulse sensitivity: {len(kick_times)} kicks of {KICK_CHARGE * 1e15:.0f} and "
        f"{2 * KICK_CHARGE * 1e15:.0f} fC into TP, {stop * 1e9:.1f} ns at {ISF_STEPS_PER_CYCLE} steps a cycle")
    cpu = blocks.run_ngspice(setup, "noise_isf",
                             isf_deck(setup, loop, kick_times, kick_charges, push_at, stop, oscillator))
    nodes = oscillator.tank + oscillator.held
    table = measure.read_table(os.path.join(setup.directory, "noise_isf.txt"), [f"v({node})" for node in nodes])
    if table["time"][-1] < 0.999 * stop:
        raise blocks.SimulationError(f"impulse run stopped at {table['time'][-1] * 1e9:.2f} ns")
    time_axis = table["time"]
    difference = table[f"v({oscillator.tank[0]})"] - table[f"v({oscillator.tank[1]})"]

    phases, sensitivity, periods = extract_isf(time_axis, difference, kick_times, kick_charges)
    period = float(np.median(periods))
    base = slice(0, KICKS)
    isf = periodic_fit(phases[base], sensitivity[base])
    residual = sensitivity[base] - isf(phases[base])
    scale = float(np.sqrt(np.mean(sensitivity[base] ** 2)))
    if not scale > 0:
        raise NoiseError("the kicks left no phase shift")

    # Check linearity with the double kicks against the fit of the single ones
    double = sensitivity[KICKS:]
    linearity = float(np.sqrt(np.mean((double - isf(phases[KICKS:])) ** 2)) / scale)
    log(f"  CPU {cpu:.0f} s, {1e-9 / period:.4f} GHz, ISF rms {scale:.4g} rad/C, fit residual "
        f"{np.sqrt(np.mean(residual ** 2)) / scale * 100:.1f}%, double kicks off by {linearity * 100:.1f}%")
    if linearity > LINEARITY_LIMIT:
        raise NoiseError(f"the phase shift is not linear in the kick: double kicks off by {linearity * 100:.0f}%")

    drift = drift_rate(kick_times, periods)
    push = frequency_push(time_axis, difference, push_at + 10e-12, PUSH_CURRENT, drift)
    log(f"  pushing by the tail current {push / 1e9:.3f} MHz/mA, free-running drift {drift / 1e15:.4f} MHz/ns")

    # Bias points over the last clean cycle before the first kick
    crossings = measure.edges(time_axis, difference, 0.0, "rise")
    clean = crossings[crossings < kick_times[0] - 0.1 * period]
    if len(clean) < 2:
        raise NoiseError("no clean cycle before the first kick")
    start, end = clean[-2], clean[-1]
    point_phases = np.arange(NOISE_POINTS) / NOISE_POINTS
    point_times = start + point_phases * (end - start)
    bias = {node: np.interp(point_times, time_axis, table[f"v({node})"]) for node in nodes}
    swing = float(np.max(np.abs(difference[(time_axis >= start) & (time_axis <= end)])))
    return {"phases": phases, "sensitivity": sensitivity, "isf": isf, "period": period, "push": push,
            "point_phases": point_phases, "bias": bias, "swing": swing, "cpu": cpu, "linearity": linearity}


def forced_noise_deck(setup, loop, bias, frequency, oscillator):
    """Noise into the tank nodes with the whole oscillator held at each bias point in turn."""
    positive, negative = oscillator.tank
    lines = blocks.preamble(setup, f"txpll oscillator noise at {NOISE_POINTS} points of the cycle")
    lines += oscillator_lines(setup, loop, held_control(loop), oscillator)
    lines += [f"VFP {positive} 0 dc {bias[positive][0]:.6g}", "HSP sp 0 VFP 1",
              f"VFN {negative} 0 dc {bias[negative][0]:.6g}", "HSN sn 0 VFN 1"]
    for index, node in enumerate(oscillator.held):
        lines += [f"VH{index} hold{index} 0 dc {bias[node][0]:.6g}", f"LH{index} hold{index} {node} 1"]
    lines += [".options method=trap", ".control", "set noaskquit", "echo > noise_points.txt"]
    for point in range(NOISE_POINTS):
        lines.append(f"alter VFP dc = {bias[positive][point]:.6g}")
        lines.append(f"alter VFN dc = {bias[negative][point]:.6g}")
        lines += [f"alter VH{index} dc = {bias[node][point]:.6g}" for index, node in enumerate(oscillator.held)]
        for label, output in (("pp", "v(sp)"), ("nn", "v(sn)"), ("dd", "v(sp,sn)")):
            lines += [f"noise {output} VC lin 1 {frequency:.6g} {frequency:.6g}",
                      f"echo \"{label} {point} $&onoise_spectrum\" >> noise_points.txt",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_labelled(path, labels, count):
    """Read 'label index value' lines into one array a label, every index present once."""
    values = {label: np.full(count, np.nan) for label in labels}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) != 3 or words[0] not in values:
                    continue
                values[words[0]][int(words[1])] = float(words[2])
    except (OSError, ValueError, IndexError) as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    for label, array in values.items():
        if not np.all(np.isfinite(array)):
            raise NoiseError(f"{path}: {label} is missing or not finite at {int(np.sum(~np.isfinite(array)))} points")
    return values


def cyclostationary_level(isf, phases, pp, nn, dd):
    """L(f) f^2 (Hz^2) from the ISF of a charge into TP and the noise into both tank nodes.

    The ISF into TN is that into TP half a cycle later.  With one-sided noise
    PSDs S_pp, S_nn and the PSD S_dd of their difference, the phase walks at
    the rate <h_p^2 S_pp + h_n^2 S_nn + h_p h_n (S_pp + S_nn - S_dd)> / 2.
    """
    phases = np.asarray(phases, dtype=float)
    h_p = isf(phases)
    h_n = isf(phases + 0.5)
    rate = h_p ** 2 * pp + h_n ** 2 * nn + h_p * h_n * (pp + nn - dd)
    if np.any(pp < 0) or np.any(nn < 0) or np.any(dd < 0):
        raise NoiseError("negative noise density")
    return float(np.mean(rate) / (2 * (2 * np.pi) ** 2))


def oscillator_noise(setup, loop, sensitivity, oscillator):
    """Phase noise of the free-running oscillator in the 1/f^2 region, L(f) = level / f^2."""
    frequency = 1 / sensitivity["period"]
    log(f"device noise at {NOISE_POINTS} bias points of the cycle, at {frequency / 1e9:.4f} GHz")
    deck = forced_noise_deck(setup, loop, sensitivity["bias"], frequency, oscillator)
    cpu = blocks.run_ngspice(setup, "noise_points", deck)
    values = read_labelled(os.path.join(setup.directory, "noise_points.txt"), ("pp", "nn", "dd"), NOISE_POINTS)
    pp, nn, dd = (values[label] ** 2 for label in ("pp", "nn", "dd"))
    level = cyclostationary_level(sensitivity["isf"], sensitivity["point_phases"], pp, nn, dd)

    # TN at one point should carry what TP carries half a cycle later
    half = NOISE_POINTS // 2
    symmetry = float(np.max(np.abs(np.roll(pp, -half) - nn)) / np.max(pp))
    log(f"  CPU {cpu:.0f} s, noise into TP {np.sqrt(pp.min()) * 1e12:.1f} to {np.sqrt(pp.max()) * 1e12:.1f} pA/rtHz,"
        f" TP/TN asymmetry {symmetry * 100:.1f}%, L(1 MHz) {10 * np.log10(level / 1e12):.1f} dBc/Hz")
    return level, cpu


def leeson_factor(setup, level, frequency, swing, oscillator):
    """Noise factor F of the Leeson form that gives the same 1/f^2 level, with the coil's Q."""
    inductance = oscillator.inductance("ltank")
    q = header_value(setup, r"^\.param\s+coil_q\s*=\s*([0-9.eE+-]+)", "coil_q")
    celsius = header_value(setup, r"^\.temp\s+([0-9.eE+-]+)", ".temp")
    resistance = 2 * q * 2 * np.pi * frequency * inductance
    power = swing ** 2 / (2 * resistance)
    return level * power * (2 * q / frequency) ** 2 / (2 * BOLTZMANN * (celsius + 273.15)), q


# Noise on VCTRL and in the pump

def spectrum_command(output, source):
    return f"noise {output} {source} dec {SPECTRUM_POINTS_PER_DECADE} {BAND[0] / 2:.6g} {BAND[1] * 2:.6g}"


def write_spectrum(name):
    # A swept noise run leaves its integrated plot current, so step back to the spectrum
    return ["setplot noise1", f"wrdata {name} onoise_spectrum", "destroy all"]


def read_spectrum(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 2:
        raise NoiseError(f"{path}: not a noise spectrum")
    frequency, density = data[:, 0], data[:, 1] ** 2
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise NoiseError(f"{path}: noise density not finite and positive")
    return frequency, density


def vctrl_noise_deck(setup, loop, oscillator):
    """Filter alone with the varactor load, and the oscillator at rest with VCTRL held."""
    lines = blocks.preamble(setup, "txpll noise on VCTRL, varactor bias and tail current")

    # Filter with the pump off, held at the lock point only at DC
    lines += ["VF vf 0 dc {0:.6g} ac 1".format(loop.vctrl),
              "RF vf fctrl 1e12 noisy=0",
              "XFLPF fctrl 0 fctrl vdd 0 lpf",
              "XFW fctrl 0 cparasitic c=5f",
              f"CFVAR fctrl 0 {loop.cload:.6g}"]

    # Oscillator at its operating point, VCTRL ideal
    lines += oscillator_lines(setup, loop, [f"VC vctrl 0 dc {loop.vctrl:.6g} ac 1"], oscillator)
    lines += ["BGATE gate 0 v = (v({}) + v({})) / 2".format(*oscillator.varactor_gates),
              "HTAIL tailsense 0 VTAIL 1",
              ".control",
              spectrum_command("v(fctrl)", "VF"), *write_spectrum("noise_filter.txt"),
              spectrum_command("v(gate)", "VC"), *write_spectrum("noise_gate.txt"),
              spectrum_command("v(tailsense)", "VC"), *write_spectrum("noise_tail.txt"),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def pump_noise_deck(setup, loop):
    """Pump with its bias and dummy buffer, both switches on, output held at the lock point."""
    lines = blocks.preamble(setup, "txpll pump noise, up and down on")
    lines += blocks.logic_sources(setup, {"en": 1, "icp1": 0, "icp0": 1, "force": 0, "up": 1, "dn": 1})
    lines += ["XBIAS en ibvco ibbuf ibdiv ibc2c ibamp iref vmid vdd 0 bias",
              "XLVCO ibvco ibvco 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u",
              "XLBUF ibbuf ibbuf 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u",
              "XLDIV ibdiv ibdiv 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u",
              "XLC2C ibc2c ibc2c 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
              "XCP up dn icp1 icp0 force vmid vctrl dummy iref vdd 0 cp",
              "XAMP vctrl dummy ibamp vdd 0 cp_amp",
              f"VOUT vctrl 0 dc {loop.vctrl:.6g} ac 1",
              "HOUT pumpsense 0 VOUT 1",
              ".control",
              spectrum_command("v(pumpsense)", "VOUT"), *write_spectrum("noise_pump.txt"),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def vctrl_noise(setup, loop, oscillator):
    log("noise on VCTRL: filter resistor, varactor bias and tail current; pump with both switches on")
    cpu = blocks.run_ngspice(setup, "noise_vctrl", vctrl_noise_deck(setup, loop, oscillator))
    cpu += blocks.run_ngspice(setup, "noise_pump", pump_noise_deck(setup, loop))
    spectra = {name: read_spectrum(os.path.join(setup.directory, f"noise_{name}.txt"))
               for name in ("filter", "gate", "tail", "pump")}
    for name, (frequency, density) in spectra.items():
        at = np.interp(np.log(1e6), np.log(frequency), np.sqrt(density))
        unit = "nV/rtHz" if name in ("filter", "gate") else "pA/rtHz"
        log(f"  {name:6s} at 1 MHz {at * 1e9 if unit == 'nV/rtHz' else at * 1e12:.3g} {unit}")
    return spectra, cpu


# Edge timing noise of the detector, pump drivers, dividers and reference buffer

def edge_nodes(vdd):
    """Switching nodes on the paths of the REF and FB edges.

    Each entry holds the row, the name, its weight, the instance lines (with
    {p} for the copy's prefix), the inputs at their levels, the nodes held
    through 1 H at their level before the edge, the forced node (two for a
    CML pair) and the swing from the rail to the threshold.  A held node
    must agree with its own drivers, or their noise lands on a node that
    nothing holds at the noise frequency.  Detector nodes and the pump's
    enable NANDs weigh 2, because the turn-off edges are taken to be as noisy
    as the turn-on edges.  In the pump each switch pair is driven from an
    inverter copy and a pass-gate copy of its NAND, through a pre-driver and a
    driver each, and a pulse starts and ends on the edges of both paths, so
    each path's stages weigh 1; the pass gates are no switching nodes.  The
    first three divider stages are alike and weigh 3 as one.
    """
    half = vdd / 2
    cml = blocks.CML_SWING
    pfd = ["X{p}PFD {p}ref {p}fb {p}up {p}dn vdd 0 pfd",
           "X{p}CP {p}up {p}dn 0 0 0 {p}vmid {p}out {p}out 0 vdd 0 cp",
           "X{p}TAP {p}up {p}dn {p}upo {p}dno vdd 0 phase_buf"]
    pump = {"{p}vmid": half, "{p}out": half}
    reference = ["X{p}RB {p}in {p}ref vdd 0 ref_buf", "X{p}W {p}ref 0 cparasitic c=10f"] + pfd
    converter = ["X{p}C {p}inp {p}inn {p}out {p}ib vdd 0 cml2cmos", "I{p}B vdd {p}ib 50u",
                 "X{p}W {p}out 0 cparasitic c=3f", "X{p}T {p}out {p}q vdd 0 tspc_div2"]
    converter_inputs = {"{p}inp": vdd, "{p}inn": vdd - cml}
    divider = "dividers_reference_buffer"
    entries = [
        (divider, "ref_buf mid", 1, reference, {"{p}in": vdd, "{p}fb": 0, **pump}, {}, ["x{p}rb.mid"], half),
        (divider, "ref_buf OUT", 1, reference, {"{p}in": vdd, "{p}fb": 0, **pump},
         {"x{p}pfd.refa": vdd, "x{p}pfd.fbb": vdd}, ["{p}ref"], half),
        ("pfd_pump", "pfd refb", 2, pfd, {"{p}ref": vdd, "{p}fb": 0, **pump},
         {"x{p}pfd.refa": vdd, "x{p}pfd.fbb": vdd}, ["x{p}pfd.refb"], half),
        ("pfd_pump", "pfd UP", 2, pfd, {"{p}ref": vdd, "{p}fb": 0, **pump},
         {"x{p}pfd.refa": vdd, "x{p}pfd.refb": 0, "x{p}pfd.fbb": vdd}, ["{p}up"], half),
        ("pfd_pump", "pfd fbb", 2, pfd, {"{p}ref": 0, "{p}fb": vdd, **pump},
         {"x{p}pfd.fba": vdd, "x{p}pfd.refb": vdd}, ["x{p}pfd.fbb"], half),
        ("pfd_pump", "pfd DN", 2, pfd, {"{p}ref": 0, "{p}fb": vdd, **pump},
         {"x{p}pfd.fba": vdd, "x{p}pfd.fbb": 0, "x{p}pfd.refb": vdd}, ["{p}dn"], half),
        ("pfd_pump", "cp upin", 2, pfd[1:], {"{p}up": vdd, "{p}dn": 0, **pump}, {}, ["x{p}cp.upin"], half),
        ("pfd_pump", "cp upc", 1, pfd[1:], {"{p}up": vdd, "{p}dn": 0, **pump},
         {"x{p}cp.upin": 0}, ["x{p}cp.upc"], half),
        ("pfd_pump", "cp upd", 1, pfd[1:], {"{p}up": vdd, "{p}dn": 0, **pump},
         {"x{p}cp.upin": 0, "x{p}cp.upc": vdd}, ["x{p}cp.upd"], half),
        ("pfd_pump", "cp upt", 1, pfd[1:], {"{p}up": vdd, "{p}dn": 0, **pump},
         {"x{p}cp.upin": 0, "x{p}cp.upc": vdd, "x{p}cp.upd": 0}, ["x{p}cp.upt"], half),
        ("pfd_pump", "cp upo", 1, pfd[1:], {"{p}up": vdd, "{p}dn": 0, **pump},
         {"x{p}cp.upin": 0, "x{p}cp.upx": 0}, ["x{p}cp.upo"], half),
        ("pfd_pump", "cp upb", 1, pfd[1:], {"{p}up": vdd, "{p}dn": 0, **pump},
         {"x{p}cp.upin": 0, "x{p}cp.upx": 0, "x{p}cp.upo": vdd}, ["x{p}cp.upb"], half),
        ("pfd_pump", "cp dnoff", 2, pfd[1:], {"{p}up": 0, "{p}dn": vdd, **pump}, {}, ["x{p}cp.dnoff"], half),
        ("pfd_pump", "cp dnc", 1, pfd[1:], {"{p}up": 0, "{p}dn": vdd, **pump},
         {"x{p}cp.dnoff": 0}, ["x{p}cp.dnc"], half),
        ("pfd_pump", "cp dno", 1, pfd[1:], {"{p}up": 0, "{p}dn": vdd, **pump},
         {"x{p}cp.dnoff": 0, "x{p}cp.dnc": vdd}, ["x{p}cp.dno"], half),
        ("pfd_pump", "cp dnt", 1, pfd[1:], {"{p}up": 0, "{p}dn": vdd, **pump},
         {"x{p}cp.dnoff": 0, "x{p}cp.dnc": vdd, "x{p}cp.dno": 0}, ["x{p}cp.dnt"], half),
        ("pfd_pump", "cp dnd", 1, pfd[1:], {"{p}up": 0, "{p}dn": vdd, **pump},
         {"x{p}cp.dnoff": 0, "x{p}cp.dnx": 0}, ["x{p}cp.dnd"], half),
        ("pfd_pump", "cp dnb", 1, pfd[1:], {"{p}up": 0, "{p}dn": vdd, **pump},
         {"x{p}cp.dnoff": 0, "x{p}cp.dnx": 0, "x{p}cp.dnd": vdd}, ["x{p}cp.dnb"], half),
        (divider, "cml_div2 QP/QN", 1,
         ["X{p}D2 {p}ckp {p}ckn {p}qp {p}qn {p}ib vdd 0 cml_div2", "I{p}B vdd {p}ib 50u",
          "X{p}W1 {p}qp 0 cparasitic c=5f", "X{p}W2 {p}qn 0 cparasitic c=5f",
          "X{p}C {p}qp {p}qn {p}d2 {p}ibc vdd 0 cml2cmos", "I{p}C vdd {p}ibc 50u"],
         {"{p}ckp": vdd - cml / 2, "{p}ckn": vdd - cml / 2},
         {"x{p}d2.mp": vdd, "x{p}d2.mn": vdd - cml}, ["{p}qp", "{p}qn"], cml),
        (divider, "cml2cmos AMP", 1, converter, converter_inputs, {}, ["x{p}c.amp"], half),
        (divider, "cml2cmos SHARP", 1, converter, converter_inputs, {"x{p}c.slice": 0}, ["x{p}c.sharp"], half),
        (divider, "cml2cmos FLAT", 1, converter, converter_inputs,
         {"x{p}c.slice": 0, "x{p}c.sharp": vdd}, ["x{p}c.flat"], half),
        (divider, "cml2cmos OUT", 1, converter, converter_inputs,
         {"x{p}c.slice": 0, "x{p}c.sharp": vdd, "x{p}c.flat": 0}, ["{p}out"], half),
    ]
    stages = {"tspc 1 to 3": (3, ["X{p}L {p}q {p}lq vdd 0 tspc_div2"]),
              "tspc 4": (1, ["X{p}W {p}q 0 cparasitic c=10f", "C{p}FB {p}q 0 5f",
                             "X{p}PFD {p}r {p}q {p}up {p}dn vdd 0 pfd"])}
    for name, (weight, load) in stages.items():
        lines = ["X{p}T {p}ck {p}q vdd 0 tspc_div2"] + load
        inputs = {"{p}ck": vdd, "{p}r": 0}
        entries += [
            (divider, f"{name} QB", weight, lines, inputs, {"x{p}t.first": 0, "x{p}t.second": vdd}, ["x{p}t.qb"],
             half),
            (divider, f"{name} Q", weight, lines, inputs,
             {"x{p}t.first": 0, "x{p}t.second": vdd, "x{p}t.qb": 0}, ["{p}q"], half),
        ]
    return entries


def edge_deck(setup, entries, output):
    """One copy of each stage, its switching node forced to the threshold."""
    lines = blocks.preamble(setup, "txpll edge timing noise at forced switching nodes")
    lines += ["VIN nin 0 dc 0 ac 1", "RIN nin 0 1k noisy=0"]
    control = [".control", "set noaskquit", f"echo > {output}", "op"]
    for index, (_, name, _, instances, inputs, held, forced, _) in enumerate(entries):
        prefix = f"e{index}"
        lines.append(f"* {name}")
        lines += [line.format(p=prefix) for line in instances]
        lines += [f"V{prefix}i{k} {node.format(p=prefix)} 0 dc {level:.6g}"
                  for k, (node, level) in enumerate(inputs.items())]
        for k, (node, level) in enumerate(held.items()):
            lines += [f"V{prefix}h{k} {prefix}h{k} 0 dc {level:.6g}",
                      f"L{prefix}h{k} {prefix}h{k} {node.format(p=prefix)} 1"]
        for k, node in enumerate(forced):
            level = setup.vdd / 2 if len(forced) == 1 else setup.vdd - blocks.CML_SWING / 2
            lines += [f"V{prefix}f{k} {node.format(p=prefix)} 0 dc {level:.6g} ac {1 if k == 0 else 0}",
                      f"H{prefix}s{k} {prefix}s{k} 0 V{prefix}f{k} 1"]
        current = f"i(v{prefix}f0)" if len(forced) == 1 else f"i(v{prefix}f0)-i(v{prefix}f1)"
        control += [f"let current{index} = {current}",
                    f"echo \"current {index} $&current{index}\" >> {output}"]
    control += [f"ac lin 1 {EDGE_NOISE_FREQUENCY:g} {EDGE_NOISE_FREQUENCY:g}"]
    for index in range(len(entries)):
        control += [f"let cap{index} = abs(imag(i(ve{index}f0))) / {2 * np.pi * EDGE_NOISE_FREQUENCY:.6g}",
                    f"echo \"cap {index} $&cap{index}\" >> {output}"]
    control.append("destroy all")
    for index, (*_, forced, _) in enumerate(entries):
        node = f"v(e{index}s0)" if len(forced) == 1 else f"v(e{index}s0,e{index}s1)"
        control += [f"noise {node} VIN lin 1 {EDGE_NOISE_FREQUENCY:g} {EDGE_NOISE_FREQUENCY:g}",
                    f"echo \"noise {index} $&onoise_spectrum\" >> {output}",
                    "destroy all"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def edge_noise(setup):
    """Edge timing variance a reference cycle, by row.

    Each node gets a deck of its own, because the operating point of many
    copies in one deck needs gmin stepping that grows with the deck, and
    every noise run repeats it.
    """
    entries = edge_nodes(setup.vdd)
    log(f"edge timing noise at {len(entries)} switching nodes")
    variance, cpu = {}, 0.0
    for index, entry in enumerate(entries):
        row, name, weight, *_, swing = entry
        output = f"noise_edge{index}.txt"
        cpu += blocks.run_ngspice(setup, f"noise_edge{index}", edge_deck(setup, [entry], output))
        values = read_labelled(os.path.join(setup.directory, output), ("current", "cap", "noise"), 1)
        current, capacitance, density = abs(values["current"][0]), values["cap"][0], values["noise"][0]
        sigma2 = transition_variance(density ** 2, current, capacitance, swing)
        variance[row] = variance.get(row, 0.0) + weight * sigma2
        log(f"  {name:18s} x{weight}  {current * 1e6:5.0f} uA  {capacitance * 1e15:5.1f} fF  "
            f"{density * 1e12:6.2f} pA/rtHz  {np.sqrt(sigma2) * 1e15:6.1f} fs")
    return variance, cpu


# Budget

class Table:
    """Jitter by source and the output phase noise that gives it."""

    def __init__(self, loop, offset, spectra, rows, figures, free_running):
        self.loop = loop
        self.offset = offset
        self.spectra = spectra
        self.rows = rows
        self.figures = figures
        self.free_running = free_running

    @property
    def total(self):
        return float(np.sqrt(sum(value ** 2 for value in self.rows.values())))

    def lines(self):
        figures = self.figures
        text = [f"Jitter estimate (schematic), {BAND[0] / 1e3:.0f} kHz to {BAND[1] / 1e6:.0f} MHz at "
                f"{self.loop.output / 1e9:.4f} GHz, from simulated sensitivities and device noise, because "
                f"ngspice has no periodic noise analysis. The reference's own noise is left out. The supply term "
                f"assumes {SUPPLY_NOISE * 1e9:.0f} nV/rtHz of white noise on the oscillator's VDD over the band, "
                f"through the oscillator's pushing of {figures['pushing'] / 1e6:.1f} MHz/V alone.",
                f"{'Source':38s} {'fs rms':>8s}"]
        text += [f"{TITLES[name]:38s} {value * 1e15:8.1f}" for name, value in self.rows.items()]
        text += [f"{'Total, root sum of squares':38s} {self.total * 1e15:8.1f}",
                 f"Free-running oscillator at 1 MHz: {figures['oscillator_1mhz']:.1f} dBc/Hz "
                 f"(Leeson F {figures['leeson_f']:.2f} with the coil Q {figures['coil_q']:g}); "
                 f"loop crossover {figures['crossover'] / 1e6:.2f} MHz; CPU {figures['cpu']:.0f} s",
                 f"A supply tone of {figures['supply_tone'] * 1e3:.2f} mV at {figures['supply_tone_offset'] / 1e6:.2f}"
                 f" MHz, the least at any offset, makes a {SIDEBAND_DBC:.0f} dBc sideband",
                 "Parts: " + ", ".join(f"{name} {value * 1e15:.0f} fs" for name, value in figures["details"].items())]
        return text


def supply_tone(offset, high, pushing, sideband_dbc=SIDEBAND_DBC):
    """Least supply tone (V peak) over the offsets that makes a sideband of sideband_dbc, and its offset.

    A tone of A at f moves the oscillator by pushing A, a modulation index of
    pushing A / f, which the loop takes down by |1/(1+L)|; each sideband is
    half the index.
    """
    offset, high = np.asarray(offset, dtype=float), np.asarray(high, dtype=float)
    if offset.shape != high.shape or len(offset) < 2 or np.any(offset <= 0) or np.any(high <= 0):
        raise NoiseError("offsets and the loop's shaping must be positive and match")
    if not (np.isfinite(pushing) and pushing != 0):
        raise NoiseError(f"the oscillator's pushing ({pushing!r} Hz/V) must be finite and not zero")
    amplitude = 2 * 10 ** (sideband_dbc / 20) * offset / (abs(pushing) * np.sqrt(high))
    index = int(np.argmin(amplitude))
    return float(amplitude[index]), float(offset[index])


def budget(setup, loop, pushing):
    """Jitter budget at the setup's corner, with the oscillator's supply pushing (Hz/V).

    Returns the total rms jitter (s) and the table by source.
    """
    loop = Loop(loop)
    if not (np.isfinite(pushing) and pushing != 0):
        raise NoiseError(f"the oscillator's pushing ({pushing!r} Hz/V) must be finite and not zero")
    if abs(loop.fref - setup.fref) > 1e-6 * setup.fref:
        raise NoiseError(f"loop reference {loop.fref:g} Hz differs from the run's {setup.fref:g} Hz")
    os.makedirs(setup.directory, exist_ok=True)
    started = time.process_time()
    log(f"noise budget at {setup.corner}, fref {setup.fref / 1e6:.3f} MHz, band {loop.band}, "
        f"VCTRL {loop.vctrl:.4f} V, Kvco {loop.kvco / 1e6:.0f} MHz/V")

    oscillator = partition(setup)
    sensitivity = impulse_sensitivity(setup, loop, oscillator)
    level, points_cpu = oscillator_noise(setup, loop, sensitivity, oscillator)
    spectra_in, vctrl_cpu = vctrl_noise(setup, loop, oscillator)
    variance, edge_cpu = edge_noise(setup)

    # Shape every source by the loop
    offset = offset_grid()
    high, low = shaping(loop, offset)
    on_share = loop.overlap * loop.fref
    parts = {
        "pump current": interpolate_spectrum(*spectra_in["pump"], offset) * on_share
        * (2 * np.pi / loop.icp) ** 2 * low,
        "detector and pump edges": edge_phase_psd(variance["pfd_pump"], loop.fref) * low,
        "varactor bias": loop.kvco ** 2 * interpolate_spectrum(*spectra_in["gate"], offset) / offset ** 2 * high,
        "tail current": sensitivity["push"] ** 2 * interpolate_spectrum(*spectra_in["tail"], offset)
        / offset ** 2 * high,
        "supply": pushing ** 2 * SUPPLY_NOISE ** 2 / offset ** 2 * high,
    }
    spectra = {
        "oscillator": 2 * level / offset ** 2 * high,
        "pfd_pump": parts["pump current"] + parts["detector and pump edges"],
        "filter_resistor": loop.kvco ** 2 * interpolate_spectrum(*spectra_in["filter"], offset) / offset ** 2 * high,
        "dividers_reference_buffer": edge_phase_psd(variance["dividers_reference_buffer"], loop.fref) * low,
        "bias_supply_kvco": parts["varactor bias"] + parts["tail current"] + parts["supply"],
    }
    rows = {name: rms_jitter(offset, spectra[name], loop.output) for name in SOURCES}
    details = {name: rms_jitter(offset, value, loop.output) for name, value in parts.items()}

    f0 = 1 / sensitivity["period"]
    leeson, coil_q = leeson_factor(setup, level, f0, sensitivity["swing"], oscillator)
    tone, tone_offset = supply_tone(offset, high, pushing)
    cpu = sensitivity["cpu"] + points_cpu + vctrl_cpu + edge_cpu + time.process_time() - started
    figures = {"oscillator_1mhz": 10 * np.log10(level / 1e12), "leeson_f": leeson, "coil_q": coil_q,
               "crossover": crossover(loop), "cpu": cpu, "free_running": f0, "push": sensitivity["push"],
               "linearity": sensitivity["linearity"], "details": details, "pushing": pushing,
               "supply_tone": tone, "supply_tone_offset": tone_offset}
    table = Table(loop, offset, spectra, rows, figures, 2 * level / offset ** 2)
    for line in table.lines():
        log(line)
    return table.total, table


def plot(table, path, run=""):
    """Output phase noise by source, a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6.4, 4.2))
    axis.semilogx(table.offset, dbc(table.free_running), ":", color="0.5", linewidth=1,
                  label="oscillator, free running")
    for name in SOURCES:
        axis.semilogx(table.offset, dbc(table.spectra[name]), linewidth=1.2,
                      label=f"{TITLES[name]}, {table.rows[name] * 1e15:.0f} fs")
    total = sum(table.spectra.values())
    axis.semilogx(table.offset, dbc(total), "k", linewidth=1.8, label=f"total, {table.total * 1e15:.0f} fs rms")
    axis.set_xlim(*BAND)
    axis.set_ylim(-170, -80)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at the output (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6.5, loc="upper right")
    axis.set_title(f"txpll phase noise estimate from the model, {table.loop.output / 1e9:.3f} GHz, "
                   f"reference noise left out", fontsize=8.5)
    if run:
        figure.text(0.01, 0.01, textwrap.fill("run: " + run, 130), fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def supply_pushing(setup, band, vctrl):
    """Oscillator frequency per volt of supply at fixed VCTRL, VDD stepped SUPPLY_STEP either side (Hz/V)."""
    frequencies, cpu = [], 0.0
    for sign, label in ((-1, "low"), (1, "high")):
        stepped = blocks.Setup(setup.header, setup.netlist, setup.directory, setup.vdd + sign * SUPPLY_STEP,
                               setup.fref, setup.corner)
        run = blocks.settled_point(stepped, band, vctrl, name=f"supply_{label}_b{band}")
        frequencies.append(run["frequency"])
        cpu += run["cpu"]
    pushing = (frequencies[1] - frequencies[0]) / (2 * SUPPLY_STEP)
    log(f"  supply pushing at VCTRL {vctrl:.4f} V in band {band}: {pushing / 1e6:+.1f} MHz/V, CPU {cpu:.1f} s")
    return pushing


def bench():
    """Blocks at the lock point on transistors, the supply pushing, then the noise budget."""
    import behaviour

    setup = blocks.Setup.from_environment()
    os.makedirs(setup.directory, exist_ok=True)
    if not os.environ.get("SIGNOFF_TEMP"):
        raise blocks.SimulationError("not set: SIGNOFF_TEMP")
    log(f"noise bench at {setup.corner}, fref {setup.fref / 1e6:.3f} MHz, vdd {setup.vdd:g} V")
    measured = behaviour.ModelBench(setup, float(os.environ["SIGNOFF_TEMP"]))
    if not measured.measure_blocks():
        return

    log(f"supply pushing, VDD {setup.vdd - SUPPLY_STEP:g} and {setup.vdd + SUPPLY_STEP:g} V")
    pushing = supply_pushing(setup, measured.band, measured.vlock)
    measured.clock.lap("pushing")

    filter_values, pump = measured.filter, measured.pump
    loop = {"icp": measured.lock["slope"], "r": filter_values["r"], "c1": filter_values["c1"],
            "c2": filter_values["c2"] + filter_values["side"] + measured.cload, "cload": measured.cload,
            "kvco": float(measured.band_curve(measured.band).slope(measured.vlock)), "n": blocks.DIVISION,
            "fref": setup.fref, "band": measured.band, "vctrl": measured.vlock, "overlap": pump["overlap"],
            "delay": measured.div_delay + pump["charge_delay"], "share": measured.share["share"],
            "dummy_fn": measured.share["fn"], "dummy_zeta": measured.share["damping"]}
    jitter, table = budget(setup, loop, pushing)
    measured.clock.lap("noise")
    plot(table, os.path.join(setup.directory, "phase_noise.png"),
         run=f"signoff sim signoff/txpll.toml noise --corner {setup.corner}, fref {setup.fref / 1e6:g} MHz,"
             " loop and oscillator on the schematic blocks and the extracted divider")

    figures = table.figures
    print(f"jitter_ps = {jitter * 1e12:.3f}")
    for name, value in table.rows.items():
        print(f"jitter_{name}_fs = {value * 1e15:.1f}")
    for name, value in figures["details"].items():
        print(f"jitter_part_{name.replace(' ', '_')}_fs = {value * 1e15:.1f}")
    print(f"oscillator_1mhz_dbc = {figures['oscillator_1mhz']:.2f}")
    print(f"pushing_mhz_per_v = {pushing / 1e6:.1f}")
    print(f"supply_noise_nv_per_rthz = {SUPPLY_NOISE * 1e9:.0f}")
    print(f"supply_tone_mv = {figures['supply_tone'] * 1e3:.3f}")
    print(f"supply_tone_offset_mhz = {figures['supply_tone_offset'] / 1e6:.2f}")
    print(f"bw_mhz = {figures['crossover'] / 1e6:.3f}")
    print(f"loop_delay_ps = {loop['delay'] * 1e12:.1f}")
    print(f"band = {loop['band']}")
    print(f"vctrl_v = {loop['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {loop['kvco'] / 1e6:.1f}")
    print(f"icp_ua = {loop['icp'] * 1e6:.2f}")
    print(f"c2_total_ff = {loop['c2'] * 1e15:.1f}")
    print(f"noise_cpu_s = {figures['cpu']:.1f}")
    print(f"cpu_s = {measured.clock.total:.1f}")
    log("CPU by stage: " + ", ".join(f"{name} {value:.1f} s" for name, value in measured.clock.stages.items()))


def main(argv):
    if argv[1:] == ["bench"]:
        try:
            bench()
        except (NoiseError, blocks.SimulationError, measure.MeasureError, OSError) as error:
            log(f"error: {error}")
            return 1
        return 0
    return design_centre(argv)


def design_centre(argv):
    import argparse

    parser = argparse.ArgumentParser(description="txpll jitter budget at one corner, design-centre loop;"
                                                 " 'noise.py bench' is the sign-off's noise bench")
    parser.add_argument("header")
    parser.add_argument("cells")
    parser.add_argument("folder")
    parser.add_argument("fref_mhz", type=float)
    parser.add_argument("--band", type=int, help="band in use; searched with the lock VCTRL when left out")
    parser.add_argument("--vctrl", type=float, help="lock VCTRL (V), with --band")
    parser.add_argument("--plot", help="PNG of the phase noise by source")
    parser.add_argument("--run", help="the run named on the plot, by default this command")
    arguments = parser.parse_args(argv[1:])
    if (arguments.band is None) != (arguments.vctrl is None):
        parser.error("give --band and --vctrl together")

    fref = arguments.fref_mhz * 1e6
    try:
        probe = blocks.Setup(arguments.header, arguments.cells, arguments.folder, 1.2, fref)
        vdd = header_value(probe, r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", "vdd")
        with open(probe.header) as handle:
            corner = re.sub(r"^\*\s*(\S+).*", r"\1", handle.readline().strip())
        setup = blocks.Setup(arguments.header, arguments.cells, arguments.folder, vdd, fref, corner)
        if arguments.band is not None:
            loop = architecture_loop(fref, arguments.band, arguments.vctrl)
        else:
            band, vctrl, voltage, frequency = blocks.lock_point(setup)
            loop = architecture_loop(fref, band, vctrl)

            # Take the gain at the lock point from the band's parabola
            curve, slope, _ = np.polyfit(voltage, frequency, 2)
            loop["kvco"] = 2 * curve * vctrl + slope
        jitter, table = budget(setup, loop, supply_pushing(setup, loop["band"], loop["vctrl"]))
        if arguments.plot:
            plot(table, arguments.plot, run=arguments.run or " ".join(["model/noise.py"] + argv[1:]))
    except (NoiseError, blocks.SimulationError, measure.MeasureError, OSError) as error:
        log(f"error: {error}")
        return 1

    print(f"jitter_ps = {jitter * 1e12:.4f}")
    for name, value in table.rows.items():
        print(f"jitter_{name}_fs = {value * 1e15:.2f}")
    print(f"oscillator_1mhz_dbc = {table.figures['oscillator_1mhz']:.2f}")
    print(f"band = {loop['band']}")
    print(f"vctrl_v = {loop['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {loop['kvco'] / 1e6:.1f}")
    print(f"cpu_s = {table.figures['cpu']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
