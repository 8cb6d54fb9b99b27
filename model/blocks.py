# Block measurements for the loop

import os
import re
import resource
import subprocess
import sys

import numpy as np

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "txpll.spice")
OSCILLATOR_MODEL = os.path.join(ROOT, "model", "txpll_osc.va")
DIVISION = 32
BANDS = 16
STEPS_PER_CYCLE = 50
REFINE_SHARE = 1e-3

# Kick the oscillator off its balanced operating point.  The tank nodes are
# held apart during the operating point and let go at t = 0, so the tank
# starts near its full swing instead of growing from noise for 8 ns.  The
# coil current that this sets is large: 0.1 V stalls the transient at the
# varactors, 20 mV is enough.
KICK_VOLTS = 0.02

# Divider state at t = 0, stages 1 to 3 high and stage 4 low.  FB must start
# low: with FB high the detector settles at the operating point with DN on,
# and DN then pulls VCTRL down until the first reference edge.  Each TSPC
# stage holds its state on FIRST, SECOND and QB in a form that depends on
# the level of its clock.
TSPC_STAGES = ["xt1", "xt2", "xt3", "xt4"]
TSPC_START = [1, 1, 1, 0]
CML_SWING = 0.48


# Varactor load ramps, 0.1 V in 2 ns, up, down and up after 3 ns of start-up
LOAD_SPAN = 0.1
LOAD_START = 3e-9
LOAD_RAMP = 2e-9
LOAD_SETTLE = 0.2e-9
LOAD_CYCLES = 10


class SimulationError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


class Setup:
    """Corner, files and folder of one run, as signoff passes them."""

    def __init__(self, header, netlist, directory, vdd, fref_hz, corner="tt"):
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.directory = os.path.abspath(directory)
        self.vdd = float(vdd)
        self.fref = float(fref_hz)
        self.corner = corner

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_FREF_MHZ"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError("not set: " + ", ".join(missing))
        environment = os.environ
        return cls(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], environment["SIGNOFF_DIR"],
                   environment["SIGNOFF_VDD"], float(environment["SIGNOFF_FREF_MHZ"]) * 1e6,
                   environment.get("SIGNOFF_CORNER", "tt"))

    @property
    def target(self):
        return DIVISION * self.fref

    @property
    def max_step(self):
        return 1.0 / (STEPS_PER_CYCLE * self.target)


def write_spiceinit(directory, osdi=()):
    """Copy the kit's model libraries into a .spiceinit of one thread."""
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    source = os.path.join(kit, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    with open(source) as handle:
        for line in handle:
            if line.strip().startswith("osdi"):
                line = line.replace("$PDK_ROOT", kit).replace("$PDK", "ihp-sg13g2")
                lines.append(line.strip())
    if not any(line.startswith("osdi") for line in lines):
        raise SimulationError(f"no osdi lines in {source}")
    lines += [f"osdi '{path}'" for path in osdi]
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_ngspice(setup, name, deck, osdi=()):
    """Run one deck in batch mode and return its CPU time in seconds."""
    os.makedirs(setup.directory, exist_ok=True)
    write_spiceinit(setup.directory, osdi)
    deck_path = os.path.join(setup.directory, name + ".sp")
    log_path = os.path.join(setup.directory, name + ".log")
    with open(deck_path, "w") as handle:
        handle.write(deck)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=setup.directory,
                                stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # Read failures from the log, because ngspice -b exits 0 after many of
    # them and ignores an .ic on a renamed node with only a warning
    with open(log_path) as handle:
        text = handle.read()
    problems = [line for line in text.splitlines()
                if re.search(r"\berror\b|aborted|too small|non-existent node", line, re.IGNORECASE)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit status {result.returncode}"
        raise SimulationError(f"{name}: {detail} (see {log_path})")
    return cpu


def compile_oscillator(setup):
    """Build the behavioural oscillator with OpenVAF in the run's folder."""
    os.makedirs(setup.directory, exist_ok=True)
    target = os.path.join(setup.directory, "txpll_osc.osdi")
    result = subprocess.run(["openvaf", OSCILLATOR_MODEL, "-o", target], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(target):
        detail = (result.stderr or result.stdout).strip().splitlines()
        raise SimulationError("openvaf: " + (detail[-1] if detail else f"exit status {result.returncode}"))
    return target


def band_bits(band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
    return [(band >> bit) & 1 for bit in (3, 2, 1, 0)]


def control_sources(setup, band, extra=()):
    """Band code, enable and any other control levels."""
    levels = dict(zip(["b3", "b2", "b1", "b0"], band_bits(band)))
    levels["en"] = 1
    levels.update(extra)
    return logic_sources(setup, levels)


def logic_sources(setup, levels):
    """Static logic levels through 1 kohm, as the logic drives them."""
    lines = []
    for net, level in levels.items():
        lines.append(f"V{net} {net}_s 0 {level * setup.vdd:g}")
        lines.append(f"R{net} {net}_s {net} 1k")
    return lines


def preamble(setup, title):
    return [f"* {title}",
            f".include {setup.header}",
            f".include {setup.netlist}",
            f".include {TOP}",
            f"VDD vdd 0 {setup.vdd:g}"]


def initial_state(setup, prefix):
    """.ic lines for the oscillator kick and the divider state."""
    vdd = setup.vdd
    nodes = {f"{prefix}xosc.tp": vdd - KICK_VOLTS, f"{prefix}xosc.tn": vdd + KICK_VOLTS}
    nodes.update({f"{prefix}xdiv.d2p": vdd, f"{prefix}xdiv.d2n": vdd - CML_SWING,
                  f"{prefix}xdiv.xd2.mp": vdd - CML_SWING, f"{prefix}xdiv.xd2.mn": vdd})
    nodes[f"{prefix}xdiv.d2"] = 0.0
    clock = 0
    for stage, q in zip(TSPC_STAGES, TSPC_START):
        path = f"{prefix}xdiv.{stage}."
        if clock:
            first, second = (0, 1) if q else (1, 0)
        else:
            first, second = (1, 1) if q else (0, 1)
        nodes.update({path + "qb": (1 - q) * vdd, path + "first": first * vdd, path + "second": second * vdd})
        clock = q
    return [".ic " + " ".join(f"v({node})={value:.4g}" for node, value in nodes.items())]


def reference_source(setup, delay):
    """Reference clock through 50 ohm with 100 ps edges, low until delay."""
    period = 1.0 / setup.fref
    return [f"VREF ref_s 0 pulse(0 {setup.vdd:g} {delay:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
            "RREF ref_s ref 50"]


def tuning_deck(setup, name, band, vctrl, stop, reference_delay=None, control=None, probes=""):
    """Oscillator and divider of the top level, VCTRL held on the loop filter.

    With a reference delay the deck also carries the reference buffer and the
    detector, so that REFCK and FBCK see the loads that they see in the loop.
    Other control lines replace the source and filter on VCTRL.
    """
    lines = preamble(setup, f"txpll oscillator tuning, band {band}, VCTRL {vctrl:.4g} V")
    lines += control_sources(setup, band)
    probes = " ".join(["vout v(fbck) v(vctrl)", probes]).strip()
    if reference_delay is not None:
        lines += reference_source(setup, reference_delay)
        lines += ["XREF ref refck vdd 0 ref_buf",
                  "XW2 refck 0 cparasitic c=10f",
                  "CREF refck 0 10f",
                  "XPFD refck fbck up dn vdd 0 pfd"]
        probes += " v(refck) v(up) v(dn)"
    if control is None:
        control = [f"VC vctrl_s 0 {vctrl:.6g}",
                   "RC vctrl_s vctrl 1k",
                   "XLPF vctrl 0 lpf",
                   "XW1 vctrl 0 cparasitic c=5f"]
    lines += control
    lines += ["XBIAS en ibvco ibbuf ibdiv ibc2c ibamp iref vmid vdd 0 bias",
              "XOSC vctrl b3 b2 b1 b0 en ckp ckn ibvco ibbuf vdd 0 txpll_vco",
              "XDIV ckp ckn fbck ibdiv ibc2c vdd 0 txpll_div",
              "CLP ckp 0 100f",
              "CLN ckn 0 100f",
              "CFB fbck 0 5f"]
    lines += initial_state(setup, "")
    lines += [".options method=trap",
              f".tran {setup.max_step:.4g} {stop:.4g} 0 {setup.max_step:.4g}",
              ".control",
              "run",
              "let vout = v(ckp) - v(ckn)",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {name}.txt {probes}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def oscillator_point(setup, band, vctrl, settle=3e-9, window=2e-9):
    """Frequency and mean VCTRL of one band at one control voltage."""
    name = f"tune_b{band}_v{round(vctrl * 1000)}"
    run_ngspice(setup, name, tuning_deck(setup, name, band, vctrl, settle + window))
    table = measure.read_table(os.path.join(setup.directory, name + ".txt"), ["vout", "v(vctrl)"])
    crossings = measure.edges(table["time"], table["vout"], 0.0, "rise")
    crossings = crossings[crossings >= settle]
    if len(crossings) < 5:
        raise SimulationError(f"{name}: the oscillator did not run ({len(crossings)} cycles in the window)")
    frequency = measure.frequency(crossings)
    mean = measure.average(table["time"], table["v(vctrl)"], crossings[0], crossings[-1])
    log(f"  band {band:2d}  VCTRL {mean:.4f} V  {frequency / 1e9:.4f} GHz")
    return frequency, mean


def select_band(setup):
    """The band whose frequency at VMID lies nearest the target, searched MSB first."""
    vmid = setup.vdd / 2
    at_vmid = {}

    def frequency_at(band):
        if band not in at_vmid:
            at_vmid[band] = oscillator_point(setup, band, vmid)
        return at_vmid[band][0]

    # Search MSB first as the logic does, then take the nearer neighbour
    band = 0
    for bit in (8, 4, 2, 1):
        if frequency_at(band | bit) <= setup.target:
            band |= bit
    neighbours = [candidate for candidate in (band, band + 1) if candidate < BANDS]
    best = min(neighbours, key=lambda candidate: abs(frequency_at(candidate) - setup.target))
    return best, at_vmid


def tuning_curve(setup, band, points):
    """Frequency against mean VCTRL at the given control voltages."""
    results = [oscillator_point(setup, band, vctrl) for vctrl in points]
    voltage = np.array([mean for _, mean in results])
    frequency = np.array([value for value, _ in results])
    return voltage, frequency


def start_run(setup, band, vctrl, stop=14e-9, window=4e-9):
    """Open-loop start from the loop's initial state.

    Returns the frequency over the last window, the mean VCTRL there, the
    first FB rising edge, the delay of the reference buffer and the 20 to 80%
    rise time of FB at the detector.  Until the first detector event the
    closed loop follows this run closely, so the first FB edge places the
    reference for the wanted phase error.
    """
    name = "start"
    reference_delay = 1e-9
    run_ngspice(setup, name, tuning_deck(setup, name, band, vctrl, stop, reference_delay))
    table = measure.read_table(os.path.join(setup.directory, name + ".txt"),
                               ["vout", "v(fbck)", "v(vctrl)", "v(refck)"])
    time = table["time"]
    crossings = measure.edges(time, table["vout"], 0.0, "rise")
    crossings = crossings[crossings >= stop - window]
    if len(crossings) < 5:
        raise SimulationError("start: the oscillator did not run")
    frequency = measure.frequency(crossings)
    mean = measure.average(time, table["v(vctrl)"], crossings[0], crossings[-1])

    feedback = measure.edges(time, table["v(fbck)"], setup.vdd / 2, "rise")
    reference = measure.edges(time, table["v(refck)"], setup.vdd / 2, "rise")
    if len(feedback) < 1 or len(reference) < 1:
        raise SimulationError("start: no FB or REFCK edge")
    buffer_delay = reference[0] - (reference_delay + 50e-12)
    rise = measure.rise_time(time, table["v(fbck)"], 0.2 * setup.vdd, 0.8 * setup.vdd)
    log(f"  start  VCTRL {mean:.4f} V  {frequency / 1e9:.4f} GHz  first FB edge {feedback[0] * 1e9:.3f} ns"
        f"  ref_buf delay {buffer_delay * 1e12:.1f} ps  FB rise {rise * 1e12:.1f} ps")
    return frequency, mean, feedback[0], buffer_delay, rise


def load_run(setup, band, vctrl):
    """Varactor load on VCTRL at the lock point, dQ/dVCTRL.

    VCTRL is driven stiffly through 100 ohm and ramped 0.1 V up, down and up
    again.  Weighting the mean currents of the three ramps cancels leakage and
    the drift of the varactor bias after start-up, and windows of whole cycles
    cancel the varactors' current at twice the carrier.  The sense source
    keeps the filter capacitor's stand-in out of the figure.
    """
    name = "load"
    low, high = vctrl - LOAD_SPAN / 2, vctrl + LOAD_SPAN / 2
    turns = [LOAD_START + index * LOAD_RAMP for index in range(4)]
    levels = [low, high, low, high]
    corners = " ".join(f"{time:.6g} {level:.6g}" for time, level in zip(turns, levels))
    control = [f"VC vctrl_s 0 pwl(0 {low:.6g} {corners})",
               "RC vctrl_s vctrl 100",
               "VS vctrl c2 0",
               "XC2 c2 0 cap_cmim w=15u l=15u"]
    run_ngspice(setup, name, tuning_deck(setup, name, band, vctrl, turns[-1], control=control,
                                         probes="i(vc) i(vs)"))
    table = measure.read_table(os.path.join(setup.directory, name + ".txt"), ["vout", "i(vc)", "i(vs)"])
    time = table["time"]
    into_varactors = -(table["i(vc)"] + table["i(vs)"])
    crossings = measure.edges(time, table["vout"], 0.0, "rise")
    windows = [measure.cycle_window(crossings, start + LOAD_SETTLE, LOAD_CYCLES) for start in turns[:3]]
    if any(window[1] > end for window, end in zip(windows, turns[1:])):
        raise SimulationError(f"{name}: {LOAD_CYCLES} cycles do not fit in a ramp")
    capacitance = measure.ramp_capacitance(time, into_varactors, *windows, LOAD_SPAN / LOAD_RAMP)
    log(f"  load   VCTRL {low:.3f} to {high:.3f} V  {capacitance * 1e15:.0f} fF")
    return capacitance


def lock_point(setup):
    """Band and VCTRL that put the oscillator at the target frequency."""
    log(f"band search for {setup.target / 1e9:.4f} GHz")
    band, at_vmid = select_band(setup)
    vmid = setup.vdd / 2
    window = [0.3, vmid, setup.vdd - 0.3]
    log(f"tuning curve of band {band}")
    points = [oscillator_point(setup, band, vctrl) if vctrl != vmid else None for vctrl in window]
    points[1] = at_vmid[band]
    voltage = np.array([mean for _, mean in points])
    frequency = np.array([value for value, _ in points])
    vctrl = measure.interpolate_crossing(voltage, frequency, setup.target)
    return band, vctrl, voltage, frequency


class OscillatorFit:
    """Behavioural oscillator and dividers, fitted to the transistor runs of one corner.

    The tuning curve is the parabola through the band's three window points,
    moved to pass through the open-loop start point, where the loop starts.
    The division is the count of the transistor dividers.  FB starts low, 0.4
    of its period before its first rising edge.
    """

    phase_start = -0.4

    def __init__(self, band, voltage, frequency, vfit, freq_fit, cload, rise):
        voltage = np.asarray(voltage, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
        if len(voltage) != 3 or len(np.unique(np.round(voltage, 6))) != 3:
            raise measure.MeasureError("the tuning fit needs three distinct control voltages")
        curve, slope, _ = np.polyfit(voltage, frequency, 2)
        self.band = band
        self.vfit = float(vfit)
        self.freq_fit = float(freq_fit)
        self.gain = float(2 * curve * vfit + slope)
        self.curve = float(curve)
        self.cload = float(cload)
        self.rise = float(rise)
        self.division = DIVISION
        if self.cload < 0 or self.rise <= 0:
            raise measure.MeasureError("varactor load or FB rise time out of range")

    @property
    def first_edge(self):
        return -self.phase_start * self.division / self.freq_fit

    def model_card(self, name):
        return (f".model {name} txpll_osc freq_fit={self.freq_fit:.9g} vfit={self.vfit:.6g} gain={self.gain:.6g}"
                f" curve={self.curve:.6g} division={self.division} cload={self.cload:.6g} rise={self.rise:.6g}")


def fit_oscillator(setup, band, vctrl, voltage, frequency):
    """Start the band at its lock point and fit the behavioural oscillator there.

    Returns the fit, the lock VCTRL, the first FB edge of the transistor start
    and the reference buffer's delay.
    """
    log(f"band {band}, VCTRL {vctrl:.4f} V by interpolation")

    # Check the start and correct VCTRL once along the measured slope
    log("open-loop start at the lock point")
    measured, _, first_edge, buffer_delay, rise = start_run(setup, band, vctrl)
    error = measured / setup.target - 1
    if abs(error) > REFINE_SHARE:
        slope = np.polyfit(voltage, frequency, 1)[0]
        vctrl += (setup.target - measured) / slope
        log(f"off by {error * 100:.2f}%, VCTRL moved to {vctrl:.4f} V")
        measured, _, first_edge, buffer_delay, rise = start_run(setup, band, vctrl)

    log("varactor load at the lock point")
    cload = load_run(setup, band, vctrl)
    fit = OscillatorFit(band, voltage, frequency, vctrl, measured, cload, rise)
    log(f"  fit    {fit.freq_fit / 1e9:.4f} GHz at {fit.vfit:.4f} V  {fit.gain / 1e6:.0f} MHz/V"
        f"  {fit.curve / 1e6:.0f} MHz/V2  load {fit.cload * 1e15:.0f} fF  FB rise {fit.rise * 1e12:.1f} ps")
    return fit, vctrl, first_edge, buffer_delay
