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

# Every transient runs on KLU, which gives the same waveforms as the default
# solver for about 4% less CPU in a tuning run. Noise runs keep the default,
# because KLU breaks .noise.
TRANSIENT_OPTIONS = ".options method=trap klu"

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

# Divider stages from the oscillator to FB, saved in every tuning run
DIVIDER_NODES = ["xdiv.d2", "xdiv.d4", "xdiv.d8", "xdiv.d16", "fbck"]
DIVIDER_PROBES = "v(xdiv.d2p) v(xdiv.d2n) v(xdiv.d2) v(xdiv.d4) v(xdiv.d8) v(xdiv.d16)"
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


class NoFeedback(SimulationError):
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


def build_verilog_a(source, directory, name):
    """Build a Verilog-A model with OpenVAF in the run's folder."""
    os.makedirs(directory, exist_ok=True)
    target = os.path.join(directory, name)
    result = subprocess.run(["openvaf", source, "-o", target], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(target):
        detail = (result.stderr or result.stdout).strip().splitlines()
        raise SimulationError("openvaf: " + (detail[-1] if detail else f"exit status {result.returncode}"))
    return target


def compile_oscillator(setup):
    """Build the settling run's oscillator in the run's folder."""
    return build_verilog_a(OSCILLATOR_MODEL, setup.directory, "txpll_osc.osdi")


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


# Coil Q at the corners' junction temperatures.  The drift runs give the coils
# the Q of the far temperature, because the header's Q is the corner's own.
COIL_Q = {-40.0: 12.0, 25.0: 11.0, 125.0: 10.0}


def coil_q_at(temperature):
    """Q of the coils at a junction temperature, between the corners' and never beyond them."""
    points = sorted(COIL_Q)
    if not (np.isfinite(temperature) and points[0] <= temperature <= points[-1]):
        raise SimulationError(f"no coil Q at {temperature!r} C, outside {points[0]:g} to {points[-1]:g} C")
    return float(np.interp(temperature, points, [COIL_Q[point] for point in points]))


def tuning_deck(setup, name, band, vctrl, stop, reference_delay=None, control=None, probes="", temperature=None,
                enable=None):
    """Oscillator and divider of the top level, VCTRL held on the loop filter.

    With a reference delay the deck also carries the reference buffer and the
    detector, so that REFCK and FBCK see the loads that they see in the loop.
    Other control lines replace the source and filter on VCTRL.  A temperature
    replaces the corner's own and the coils' Q with it, because the last
    .temp and .param lines of a deck win.
    Enable lines replace the static EN level and the initial state, so that
    the run starts from the operating point with EN low.
    """
    lines = preamble(setup, f"txpll oscillator tuning, band {band}, VCTRL {vctrl:.4g} V")
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
        lines.append(f".param coil_q={coil_q_at(temperature):g}")
    if enable is None:
        lines += control_sources(setup, band)
    else:
        lines += logic_sources(setup, dict(zip(["b3", "b2", "b1", "b0"], band_bits(band))))
        lines += enable
    probes = " ".join(["vout v(fbck) v(vctrl)", DIVIDER_PROBES, probes]).strip()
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
                   "XLPF vctrl 0 vctrl vdd 0 lpf",
                   "XW1 vctrl 0 cparasitic c=5f"]
    lines += control
    lines += ["XBIAS en ibvco ibbuf ibdiv ibc2c ibamp iref vmid vdd 0 bias",
              "XOSC vctrl b3 b2 b1 b0 en ckp ckn ibvco ibbuf vdd 0 txpll_vco",
              "XDIV ckp ckn fbck ibdiv ibc2c vdd 0 txpll_div",
              "CLP ckp 0 100f",
              "CLN ckn 0 100f",
              "CFB fbck 0 5f"]
    if enable is None:
        lines += initial_state(setup, "")
    lines += [TRANSIENT_OPTIONS,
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
    cpu = run_ngspice(setup, name, tuning_deck(setup, name, band, vctrl, settle + window))
    table = measure.read_table(os.path.join(setup.directory, name + ".txt"), ["vout", "v(vctrl)"])
    crossings = measure.edges(table["time"], table["vout"], 0.0, "rise")
    crossings = crossings[crossings >= settle]
    if len(crossings) < 5:
        raise SimulationError(f"{name}: the oscillator did not run ({len(crossings)} cycles in the window)")
    frequency = measure.frequency(crossings)
    mean = measure.average(table["time"], table["v(vctrl)"], crossings[0], crossings[-1])
    log(f"  band {band:2d}  VCTRL {mean:.4f} V  {frequency / 1e9:.4f} GHz  CPU {cpu:.1f} s")
    return frequency, mean


def select_band(setup, settle=3e-9, window=2e-9):
    """The band whose frequency at VMID lies nearest the target, searched MSB first."""
    vmid = setup.vdd / 2
    at_vmid = {}

    def frequency_at(band):
        if band not in at_vmid:
            at_vmid[band] = oscillator_point(setup, band, vmid, settle, window)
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


# Detector and pump
# VCTRL is held by a source and the pump current is sensed apart from the
# filter's.  A first cycle at zero skew sets the detector's state; then come
# cycles at 0 and +-20 ps, and DN-only and UP-only pulses of two widths.  The
# charge difference of a long and a short pulse is the current times their
# width difference, free of the switching charge at the edges.  FB keeps the
# divider's half-period high time, because the detector resets differently
# when FB is already low.
# Zero charge is interpolated from the cycles at 0 and +-20 ps.  A DN pulse
# leaves the dummy branch some millivolts off its level for some
# nanoseconds, so no DN pulse follows another.
PUMP_NEAR = 20e-12
PUMP_SHORT = 0.5e-9
PUMP_LONG = 1.2e-9
PUMP_SKEWS = [0.0, 0.0, -PUMP_NEAR, PUMP_NEAR, -PUMP_SHORT, PUMP_SHORT, -PUMP_LONG, PUMP_LONG]
CURRENT_SKEWS = [0.0, -PUMP_SHORT, PUMP_SHORT, -PUMP_LONG, PUMP_LONG]
PUMP_START = 2.5e-9
PUMP_FLAT = 0.3e-9
PUMP_EDGE = 100e-12
PUMP_STEP = 10e-12

# Scans near zero skew read fractions of a femtocoulomb. At 10 ps steps two
# skews 0.5 ps apart came out in the wrong order (fast, 0.625 V), at 2 ps they
# rise in order.
SCAN_STEP = 2e-12

# Each cycle's charge is counted from this long before its reference edge, so
# that the early FB edge and the tail of the late UP pulse fall in one window
PUMP_LEAD = 1.6e-9

# FB stays high for a quarter period in the pump runs. The late 0.5 ns pulse
# followed by the early 1.2 ns one left FB low for 0.43 ns at half a period,
# too short for the detector's FB half to precharge, so DN rose 58 ps late
# and the long down pulse read 10% less current (tt).
FEEDBACK_HIGH = 0.25

# Mirror inputs of vco_core, vco_buf, cml_div2 and cml2cmos on the bias outputs
BIAS_LOADS = ["XLVCO ibvco ibvco 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u",
              "XLBUF ibbuf ibbuf 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u",
              "XLDIV ibdiv ibdiv 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u",
              "XLC2C ibc2c ibc2c 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"]


def clear_outputs(setup, *names):
    """Remove a run's old tables, so that a run that writes none cannot pass on stale data."""
    for name in names:
        path = os.path.join(setup.directory, name)
        if os.path.exists(path):
            os.remove(path)


def icp_bits(code):
    if code not in (0, 1, 2, 3):
        raise ValueError(f"ICP code {code} outside 0 to 3")
    return {"icp1": code >> 1, "icp0": code & 1}


def window_points(setup):
    return [0.3, setup.vdd / 2, setup.vdd - 0.3]


def clock_pwl(rising, high, stop, vdd, edge=PUMP_EDGE):
    """PWL of a clock whose source crosses vdd/2 at the given rising times."""
    points = [(0.0, 0.0)]
    for time in rising:
        start = time - edge / 2
        points += [(start, 0.0), (start + edge, vdd), (start + high, vdd), (start + high + edge, 0.0)]
    points.append((stop, 0.0))
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times[1:-1], times[2:-1])) or times[1] <= 0:
        raise ValueError("clock pulses overlap")
    return "pwl(" + " ".join(f"{time:.9g} {level:.6g}" for time, level in points) + ")"


def phase_loads(up, down):
    """The logic's phase check on the buffered UP and DN.

    Each output carries the inputs of the kit's delay cell and AND gate
    (sg13g2_dlygate4sd3_1 and sg13g2_and2_1), whose sizes these devices copy.
    The wire to the logic is in txpll_pump, or in detector_tap where the
    detector stands alone.
    """
    lines = []
    for net in (up, down):
        lines += [f"XLD{net} {net}_dly {net} vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p"
                  " ps=1.52u pd=1.52u",
                  f"XLE{net} {net}_dly {net} 0 0 sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p"
                  " ps=1.52u pd=1.52u",
                  f"XLA{net} {net}_and {net} vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p"
                  " ps=2.36u pd=2.36u",
                  f"XLB{net} {net}_and {net} 0 0 sg13_lv_nmos w=0.64u l=0.13u as=0.2176p ad=0.2176p"
                  " ps=1.96u pd=1.96u"]
    return lines


def detector_tap():
    """UP and DN buffered to the logic as in txpll_pump, so that the detector sees its own load."""
    return ["XTAP up dn upo dno vdd 0 phase_buf",
            "XW5 upo 0 cparasitic c=10f",
            "XW6 dno 0 cparasitic c=10f"] + phase_loads("upo", "dno")


def detector_front(setup, reference, feedback, stop, feedback_high=None):
    """Reference and FB through 50 ohm sources and ref_buf cells into the detector."""
    if feedback_high is None:
        feedback_high = 0.5 / setup.fref
    return [f"VREF ref_s 0 {clock_pwl(reference, 0.5 / setup.fref, stop, setup.vdd)}",
            "RREF ref_s ref 50",
            f"VFB fb_s 0 {clock_pwl(feedback, feedback_high, stop, setup.vdd)}",
            "RFB fb_s fb 50",
            "XREF ref refck vdd 0 ref_buf",
            "XFB fb fbck vdd 0 ref_buf",
            "XW1 refck 0 cparasitic c=10f",
            "XW4 fbck 0 cparasitic c=10f",
            "XPFD refck fbck up dn vdd 0 pfd"] + detector_tap()


def held_pump_lines(setup, title, code, reference, feedback, stop, *hold):
    """Deck lines up to .control of the detector and pump with VCTRL held by the hold lines, its current in VSENSE."""
    lines = preamble(setup, title)
    lines += logic_sources(setup, {"en": 1, "force": 0, **icp_bits(code)})
    lines += ["XBIAS en ibvco ibbuf ibdiv ibc2c ibamp iref vmid vdd 0 bias"] + BIAS_LOADS
    lines += detector_front(setup, reference, feedback, stop, FEEDBACK_HIGH / setup.fref)
    lines += ["XCP up dn icp1 icp0 force vmid pump dummy iref vdd 0 cp",
              "VSENSE pump vctrl 0",
              *hold,
              "XAMP vctrl dummy ibamp vdd 0 cp_amp",
              "XLPF vctrl force vmid vdd 0 lpf",
              "XW2 vctrl 0 cparasitic c=5f",
              ".ic v(up)=0 v(dn)=0",
              TRANSIENT_OPTIONS,
              ".control",
              "set wr_singlescale",
              "set wr_vecnames"]
    return lines


def pump_deck(setup, name, code, points, skews, step=PUMP_STEP):
    period = 1 / setup.fref
    reference = [PUMP_START + index * period for index in range(len(skews))]
    feedback = [time + skew for time, skew in zip(reference, skews)]
    stop = reference[-1] + period - PUMP_LEAD + 0.1e-9
    lines = held_pump_lines(setup, f"txpll pump current, ICP code {code}", code, reference, feedback, stop,
                            f"VHOLD vctrl 0 {points[0]:.6g}")
    for index, vctrl in enumerate(points):
        lines += [f"alter vhold dc={vctrl:.6g}",
                  f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
                  f"wrdata {name}_{index}.txt v(refck) v(fbck) v(up) v(dn) i(vsense)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", reference


def pump_table(setup, code=1, points=None, detector=True):
    """Pump currents over the control window, and the detector's pulses.

    Returns a dict of lists over the control voltages: vctrl, up and down
    currents from the pulse charges and on the flat top of the long pulses
    (A, both positive), and with the detector cycles the net charge of each
    cycle against FB skew, the skew of zero net charge and the charge's slope
    there (C/s), and from the point nearest VMID the overlap pulse, the
    delays from REFCK to UP and from FBCK to DN, and charge_delay, the
    centroid after REFCK of the net charge that 40 ps more skew adds (s).
    Without them the run is about a third shorter.
    """
    points = list(points or window_points(setup))
    skews = PUMP_SKEWS if detector else CURRENT_SKEWS
    name = f"pump_icp{code}"
    deck, reference = pump_deck(setup, name, code, points, skews)
    clear_outputs(setup, *[f"{name}_{index}.txt" for index in range(len(points))])
    cpu = run_ngspice(setup, name, deck)
    period = 1 / setup.fref
    threshold = setup.vdd / 2
    table = {"vctrl": points, "up": [], "down": [], "up_flat": [], "down_flat": [], "cpu": cpu}
    if detector:
        table.update({"zero_skew": [], "zero_gain": [], "skews": [], "charges": []})
    pulses = []
    for index, vctrl in enumerate(points):
        path = os.path.join(setup.directory, f"{name}_{index}.txt")
        data = measure.read_table(path, ["v(refck)", "v(fbck)", "v(up)", "v(dn)", "i(vsense)"])
        time = data["time"]
        ref_edges = measure.edges(time, data["v(refck)"], threshold, "rise")
        fb_edges = measure.edges(time, data["v(fbck)"], threshold, "rise")
        if len(ref_edges) != len(skews) or len(fb_edges) != len(skews):
            raise SimulationError(f"{name}: {len(ref_edges)} REFCK and {len(fb_edges)} FBCK edges,"
                                  f" {len(skews)} expected")
        measured = fb_edges - ref_edges
        current = data["i(vsense)"]
        charges = [measure.integral(time, current, start - PUMP_LEAD, start + period - PUMP_LEAD)
                   for start in reference]

        # Currents from the long and short pulses, the last four cycles
        down = measure.charge_slope(-charges[-4], -charges[-2], -measured[-4], -measured[-2])
        up = measure.charge_slope(charges[-3], charges[-1], measured[-3], measured[-1])
        table["up"].append(up)
        table["down"].append(down)

        # Flat top of each long pulse, just before the later edge
        down_end, up_end = ref_edges[-2], fb_edges[-1]
        table["up_flat"].append(measure.average(time, current, up_end - PUMP_FLAT, up_end))
        table["down_flat"].append(-measure.average(time, current, down_end - PUMP_FLAT, down_end))
        text = (f"  pump   ICP {code}  VCTRL {vctrl:.3f} V  up {up * 1e6:.2f} uA  down {down * 1e6:.2f} uA"
                f"  flat {table['up_flat'][-1] * 1e6:.2f} and {table['down_flat'][-1] * 1e6:.2f} uA")

        # Net charge near zero skew, the cycles after the first
        if detector:
            table["skews"].append(list(measured[1:]))
            table["charges"].append(charges[1:])
            table["zero_skew"].append(measure.zero_crossing(measured[1:4], charges[1:4]))
            table["zero_gain"].append((charges[3] - charges[2]) / (measured[3] - measured[2]))
            pulses.append(measure.detector_pulses(time, data["v(refck)"], data["v(fbck)"], data["v(up)"],
                                                  data["v(dn)"], threshold, reference[1] - PUMP_LEAD,
                                                  reference[1] + period - PUMP_LEAD))
            pulses[-1]["charge_delay"], _ = measure.charge_delay(time, current, ref_edges[2], ref_edges[3],
                                                                 PUMP_LEAD, period - PUMP_LEAD)
            text += f"  zero charge at {table['zero_skew'][-1] * 1e12:.2f} ps"
        log(text)

    if detector:
        middle = int(np.argmin(np.abs(np.array(points) - setup.vdd / 2)))
        table.update(pulses[middle])
        log(f"  pfd    overlap {table['overlap'] * 1e12:.1f} ps  REFCK to UP {table['ref_delay'] * 1e12:.1f} ps"
            f"  FBCK to DN {table['fb_delay'] * 1e12:.1f} ps  net charge of the skew"
            f" {table['charge_delay'] * 1e12:.1f} ps after REFCK")
    log(f"  pump   CPU {cpu:.1f} s")
    return table


def charge_scan(setup, vctrl, skews, code=1):
    """Net charge into VCTRL of one cycle at each FB skew, VCTRL held at vctrl.

    A first cycle at zero skew sets the detector's state.  Returns the skews
    measured at the detector inputs and the charges (C), in the order given.
    """
    name = f"scan_v{round(vctrl * 1000)}"
    cycles = [0.0] + list(skews)
    deck, reference = pump_deck(setup, name, code, [vctrl], cycles, step=SCAN_STEP)
    clear_outputs(setup, name + "_0.txt")
    cpu = run_ngspice(setup, name, deck)
    data = measure.read_table(os.path.join(setup.directory, name + "_0.txt"), ["v(refck)", "v(fbck)", "i(vsense)"])
    time = data["time"]
    ref_edges = measure.edges(time, data["v(refck)"], setup.vdd / 2, "rise")
    fb_edges = measure.edges(time, data["v(fbck)"], setup.vdd / 2, "rise")
    if len(ref_edges) != len(cycles) or len(fb_edges) != len(cycles):
        raise SimulationError(f"{name}: {len(ref_edges)} REFCK and {len(fb_edges)} FBCK edges, {len(cycles)} expected")
    period = 1 / setup.fref
    charges = [measure.integral(time, data["i(vsense)"], start - PUMP_LEAD, start + period - PUMP_LEAD)
               for start in reference[1:]]
    return (fb_edges - ref_edges)[1:], np.array(charges), cpu


# Small-signal gain at the lock point
# A locked loop keeps its skew within a picosecond of zero charge, so its
# gain is the charge's slope there.  The slope is read over +-5 ps about the
# zero-charge skew, as the detector_gain row reads it.  The first scan is
# centred on the pump table's zero, which is interpolated over a curve that
# is far from straight, so when the first scan's zero, +-5 ps, leaves the
# skews measured by more than 0.08 of the span (inside the tenth that
# measure.lock_slope allows), a second scan adds cycles at +-5 ps about it.
# The test is on the measured skews, which differ from the set ones by the
# edges' own timing.
LOCK_SPAN = 5e-12
LOCK_CENTRING = 0.08


def lock_gain(setup, vctrl, zero_guess, code=1):
    """Zero-charge skew and the net charge's slope over +-LOCK_SPAN about it, VCTRL held at vctrl.

    Returns a dict: zero_skew (s, positive = FB late), slope (C/s), the
    skews and charges of every cycle scanned, and the CPU time.
    """
    result = centred_slope(lambda skews: charge_scan(setup, vctrl, skews, code), zero_guess)
    log(f"  lock   VCTRL {vctrl:.4f} V  zero charge at {result['zero_skew'] * 1e12:.2f} ps"
        f"  slope {result['slope'] * 1e3:.3f} fC/ps over +-{LOCK_SPAN * 1e12:.0f} ps  charges "
        + " ".join(f"{charge * 1e15:.2f}" for charge in result["charges"]) + f" fC  CPU {result['cpu']:.1f} s")
    return dict(result, vctrl=vctrl)


def centred_slope(scan, zero_guess):
    """Slope over +-LOCK_SPAN about the zero-charge skew, from scans centred on it.

    scan takes a list of skews and returns the skews measured, the charges
    and the CPU time.  The first scan's two cycles at +-LOCK_SPAN about the
    guess give the zero on their secant, and a second scan is centred there
    when the span about it leaves the measured skews by more than
    LOCK_CENTRING of the span.
    """
    skews, charges, cpu = scan([zero_guess - LOCK_SPAN, zero_guess + LOCK_SPAN])
    zero = measure.zero_crossing(skews, charges)
    margin = LOCK_CENTRING * LOCK_SPAN
    if zero - LOCK_SPAN < min(skews) - margin or zero + LOCK_SPAN > max(skews) + margin:
        log(f"  lock   zero charge near {zero * 1e12:.2f} ps, {(zero - zero_guess) * 1e12:+.2f} ps from the guess,"
            " scan again at +-5 ps about it")
        more_skews, more_charges, more = scan([zero - LOCK_SPAN, zero + LOCK_SPAN])
        skews = np.concatenate([skews, more_skews])
        charges = np.concatenate([charges, more_charges])
        cpu += more
    zero, slope = measure.lock_slope(skews, charges, LOCK_SPAN)
    return {"zero_skew": zero, "slope": slope, "skews": [float(value) for value in skews],
            "charges": [float(value) for value in charges], "cpu": cpu}


# Switch-node sharing
# Each cycle the pump's switches join its current sources' drains, which rest
# on the dummy node while the switches are off, to VCTRL.  Two runs with
# VCTRL held, one of them stepped up, down and up again by SHARE_STEP, each
# time just before a cycle's pulses, give the charge that each join moves
# per volt between the dummy node and VCTRL, and the dummy node's response
# to VCTRL.  A dummy node that follows within a cycle is off VCTRL at only
# the first join after each step, so three steps give three such joins.
SHARE_STEP = 0.02
SHARE_RAMP = 0.2e-9
SHARE_BEFORE = 3
SHARE_STEPS = 3
SHARE_HOLD = 6
SHARE_LEAD = 0.6e-9
SHARE_WINDOW = (-0.3e-9, 0.9e-9)
SHARE_MAX_STEP = 20e-12


def share_deck(setup, name, vctrl, code=1):
    period = 1 / setup.fref
    cycles = SHARE_BEFORE + SHARE_STEPS * SHARE_HOLD
    reference = [PUMP_START + index * period for index in range(cycles)]
    stop = reference[-1] + period - PUMP_LEAD
    steps = [(reference[SHARE_BEFORE + index * SHARE_HOLD] - SHARE_LEAD, SHARE_STEP * (-1) ** index)
             for index in range(SHARE_STEPS)]
    held = [(0.0, vctrl)]
    for time, size in steps:
        held += [(time, held[-1][1]), (time + SHARE_RAMP, held[-1][1] + size)]
    source = " ".join(f"{time:.9g} {{{vctrl:.6g}+step*{(level - vctrl) / SHARE_STEP:.0f}}}" for time, level in held)
    lines = held_pump_lines(setup, f"txpll pump switch-node sharing, ICP code {code}", code, reference, reference,
                            stop, ".param step=0", f"VHOLD vctrl 0 pwl({source})")
    for index, step in enumerate([0.0, SHARE_STEP]):
        lines += [f"alterparam step={step:g}",
                  "reset",
                  f"tran {PUMP_STEP:.3g} {stop:.6g} 0 {SHARE_MAX_STEP:.3g}",
                  f"wrdata {name}_{index}.txt v(up) v(dummy) v(vctrl) i(vsense)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", reference, steps


def switch_share(setup, vctrl, code=1):
    """Charge that the pump's switches move per volt of dummy node offset, and the dummy node's response.

    Returns a dict: share (F), fn (Hz) and damping of the dummy node's step
    response to VCTRL, offset (V, the dummy node less VCTRL before the step)
    and the CPU time.
    """
    name = f"share_v{round(vctrl * 1000)}"
    deck, reference, steps = share_deck(setup, name, vctrl, code)
    clear_outputs(setup, *[f"{name}_{index}.txt" for index in range(2)])
    cpu = run_ngspice(setup, name, deck)
    names = ["v(up)", "v(dummy)", "v(vctrl)", "i(vsense)"]
    held, stepped = (measure.read_table(os.path.join(setup.directory, f"{name}_{index}.txt"), names)
                     for index in range(2))

    # Differences of the stepped run from the held one
    time = held["time"]
    start = steps[0][0]
    late = time >= start

    def difference(signal):
        return np.interp(time, stepped["time"], stepped[signal]) - held[signal]

    dummy, control, current = difference("v(dummy)"), difference("v(vctrl)"), difference("i(vsense)")
    final = sum(size for _, size in steps)
    if abs(control[-1] - final) > 0.01 * SHARE_STEP:
        raise SimulationError(f"{name}: VCTRL moved {control[-1] * 1e3:.2f} mV, {final * 1e3:g} mV expected")
    fn, damping = measure.second_order_fit(time[late], dummy[late] / SHARE_STEP,
                                           [(when + SHARE_RAMP / 2, size / SHARE_STEP) for when, size in steps])

    # Charge of each join after the step against the offset as the switches close
    joins = measure.edges(time, held["v(up)"], setup.vdd / 2, "rise")
    charges, offsets = [], []
    for edge in reference[SHARE_BEFORE:]:
        closing = joins[(joins > edge - 0.2e-9) & (joins < edge + 0.5e-9)]
        if len(closing) != 1:
            raise SimulationError(f"{name}: {len(closing)} UP edges near the reference edge at {edge * 1e9:.2f} ns")
        charges.append(measure.integral(time, current, edge + SHARE_WINDOW[0], edge + SHARE_WINDOW[1]))
        offsets.append(float(np.interp(closing[0], time, dummy - control)))
    share = measure.share_capacitance(charges, offsets)
    offset = float(np.interp(start, time, held["v(dummy)"] - held["v(vctrl)"]))
    log(f"  share  VCTRL {vctrl:.4f} V  {share * 1e15:.1f} fF a join  dummy node {fn / 1e6:.1f} MHz,"
        f" damping {damping:.2f}, {offset * 1e3:+.2f} mV off VCTRL  CPU {cpu:.1f} s")
    return {"share": share, "fn": fn, "damping": damping, "offset": offset, "cpu": cpu}


# Loop filter, read over two decades about the loop bandwidth
FILTER_START = 0.3e6
FILTER_STOP = 30e6
MIM_SIDES = [10e-6, 20e-6]


def filter_values(setup, vctrl=None):
    """R, C1 and C2 of lpf and the pump side's load on VCTRL, from an AC run at the corner.

    Returns a dict with r, c1, c2 and side (the capacitance that the idle
    pump, cp_amp, vctrl_mon and the wire put on VCTRL, about 0.2 pF, which
    moves with frequency because cp_amp follows VCTRL), each the median over
    the AC points, the spread of each over the points as
    a share of it, and the CPU time.  C2 is the MIM part alone; the
    varactors' load and the pump side stand beside it.  Two square cap_cmim of 10
    and 20 um give the corner's MIM capacitance per area and per perimeter
    (mim_area, mim_perimeter), which size a stand-in for the varactors.
    """
    vctrl = setup.vdd / 2 if vctrl is None else vctrl
    name = "filter"
    lines = preamble(setup, "txpll loop filter impedance")
    lines += [f"VAC vctrl 0 dc {vctrl:.6g} ac 1",
              "XLPF vctrl 0 vctrl vdd 0 lpf",
              "",
              "* Pump side of VCTRL: the idle pump at code 1, its amplifier, the monitor and the wire",
              f"VEN en 0 {setup.vdd:g}",
              "XBIAS en ibvco ibbuf ibdiv ibc2c ibamp iref vmid vdd 0 bias",
              *BIAS_LOADS,
              f"VSIDE side 0 dc {vctrl:.6g} ac 1",
              "XCP 0 0 0 vdd 0 vmid side dummy iref vdd 0 cp",
              "XAMP side dummy ibamp vdd 0 cp_amp",
              "XMON side en vhigh vlow vdd 0 vctrl_mon",
              "XW2 side 0 cparasitic c=5f",
              "",
              f"VSMALL small 0 dc {vctrl:.6g} ac 1",
              f"XSMALL small 0 cap_cmim w={MIM_SIDES[0] * 1e6:g}u l={MIM_SIDES[0] * 1e6:g}u",
              f"VLARGE large 0 dc {vctrl:.6g} ac 1",
              f"XLARGE large 0 cap_cmim w={MIM_SIDES[1] * 1e6:g}u l={MIM_SIDES[1] * 1e6:g}u",
              ".control",
              f"ac dec 10 {FILTER_START:.6g} {FILTER_STOP:.6g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "let current_real = -real(i(vac))",
              "let current_imag = -imag(i(vac))",
              "let zero_real = real(v(xlpf.nz))",
              "let zero_imag = imag(v(xlpf.nz))",
              "let side_imag = -imag(i(vside))",
              "let small_imag = -imag(i(vsmall))",
              "let large_imag = -imag(i(vlarge))",
              f"wrdata {name}.txt current_real current_imag zero_real zero_imag side_imag small_imag large_imag",
              ".endc",
              ".end"]
    clear_outputs(setup, name + ".txt")
    cpu = run_ngspice(setup, name, "\n".join(lines) + "\n")
    table = measure.read_table(os.path.join(setup.directory, name + ".txt"),
                               ["current_real", "current_imag", "zero_real", "zero_imag", "side_imag",
                                "small_imag", "large_imag"], scale="frequency")
    if len(table["frequency"]) < 10:
        raise SimulationError(f"{name}: {len(table['frequency'])} AC points")
    values = {"r": [], "c1": [], "c2": [], "side": [], "mim_area": [], "mim_perimeter": []}
    for index, frequency in enumerate(table["frequency"]):
        omega = 2 * np.pi * frequency
        area, perimeter = measure.mim_density(MIM_SIDES, [table["small_imag"][index] / omega,
                                                          table["large_imag"][index] / omega])
        values["mim_area"].append(area)
        values["mim_perimeter"].append(perimeter)
        current = complex(table["current_real"][index], table["current_imag"][index])
        zero_node = complex(table["zero_real"][index], table["zero_imag"][index])
        resistance, c1, c2 = measure.filter_elements(frequency, current, zero_node)
        values["r"].append(resistance)
        values["c1"].append(c1)
        values["c2"].append(c2)
        values["side"].append(table["side_imag"][index] / (2 * np.pi * frequency))
    result = {"cpu": cpu}
    for key, series in values.items():
        series = np.array(series)
        result[key] = float(np.median(series))
        result[key + "_spread"] = float((series.max() - series.min()) / abs(result[key]))
    log(f"  lpf    R {result['r'] / 1e3:.2f} kohm  C1 {result['c1'] * 1e12:.3f} pF  C2 {result['c2'] * 1e15:.1f} fF"
        f"  spread {100 * max(result[key + '_spread'] for key in ('r', 'c1', 'c2')):.2f}%"
        f"  pump side {result['side'] * 1e15:.1f} fF (spread {100 * result['side_spread']:.0f}%)"
        f"  CPU {cpu:.1f} s")
    return result


# Divider delay
def divider_delay(setup, path, start=0.0):
    """Delay from the oscillator to each FB rising edge after start, in a tuning run's table.

    The chain is traced back through the four TSPC stages (each toggles on
    its clock's rising edge), cml2cmos (which follows D2P - D2N) and
    cml_div2 (whose outputs change as CKN rises, so at a falling crossing
    of v(ckp) - v(ckn)).  Returns the mean delay from that falling crossing
    to FB rising at vdd/2, and the mean delay of each stage from the
    oscillator up (cml_div2, cml2cmos, four TSPC stages).
    """
    names = ["vout", "v(xdiv.d2p)", "v(xdiv.d2n)"] + [f"v({node})" for node in DIVIDER_NODES]
    table = measure.read_table(path, names)
    time = table["time"]
    threshold = setup.vdd / 2
    chain = [measure.edges(time, table["vout"], 0.0, "fall"),
             measure.edges(time, table["v(xdiv.d2p)"] - table["v(xdiv.d2n)"], 0.0, "rise")]
    chain += [measure.edges(time, table[f"v({node})"], threshold, "rise") for node in DIVIDER_NODES]
    chain[-1] = chain[-1][chain[-1] >= start]
    if len(chain[-1]) == 0:
        raise SimulationError(f"{os.path.basename(path)}: no FB rising edge after {start * 1e9:.1f} ns")
    delays = measure.stage_delays(chain)
    total = float(np.mean(np.sum(delays, axis=1)))
    stages = [float(value) for value in np.mean(delays, axis=0)]
    log(f"  div    {total * 1e12:.1f} ps over {len(delays)} FB edges, stages "
        + " ".join(f"{value * 1e12:.1f}" for value in stages) + " ps")
    return total, stages


# Settled tuning
# The oscillator's amplitude and the tail and varactor biases settle for some
# tens of nanoseconds after start-up, mostly with a time constant near 5 ns,
# which moves the frequency at the top of the window far more than at the
# bottom.  A run of 8 ns is read in windows of 1 ns and the frequency fitted
# to an exponential and taken at its end.  At tt this gives the gain of an
# 80 ns run within 0.5%, where the window at 3 to 5 ns reads 6% low.
SETTLED_STOP = 8e-9
SETTLED_FROM = 3e-9
SETTLED_RETRY = 1.5

# At slow cml2cmos starts switching some 6 ns after start-up, and the first FB
# rising edge comes near 11 ns, so the run that gives the divider delay is longer
DELAY_STOP = 12.5e-9
SETTLED_WINDOW = 1e-9
SETTLED_HOP = 0.5e-9
EARLY_STOP = 5e-9


def settled_point(setup, band, vctrl, temperature=None, stop=SETTLED_STOP, name=None):
    """Settled frequency of one band at one control voltage, and the early reading.

    Returns a dict: frequency (settled), early (3 to 5 ns, as oscillator_point
    reads it), last (the last window), vctrl (mean over the run after 3 ns),
    tau, divider delay and stage delays from the run's FB edges (None when FB
    has not risen), the table's path and the CPU time.
    """
    name = name or f"settle_b{band}_v{round(vctrl * 1000)}"
    if temperature is not None:
        name += f"_t{round(temperature)}"
    try:
        return settled_run(setup, name, band, vctrl, temperature, stop)
    except measure.SettlingError as error:
        # Run once more at half as long again, because a slow point (cold, at
        # the window's ends) can still be settling when the first run ends.
        # 12 ns read the 0.3 V point at tt within 0.0003% of 16 ns.
        log(f"  band {band:2d}  VCTRL {vctrl:.4f} V  {error}, run again for {SETTLED_RETRY * stop * 1e9:.0f} ns")
        return settled_run(setup, name + "_long", band, vctrl, temperature, SETTLED_RETRY * stop)


def settled_run(setup, name, band, vctrl, temperature, stop):
    clear_outputs(setup, name + ".txt")
    cpu = run_ngspice(setup, name, tuning_deck(setup, name, band, vctrl, stop, temperature=temperature))
    path = os.path.join(setup.directory, name + ".txt")
    table = measure.read_table(path, ["vout", "v(vctrl)", "v(fbck)"])
    time = table["time"]
    crossings = measure.edges(time, table["vout"], 0.0, "rise")
    middles, frequencies = [], []
    for start in np.arange(SETTLED_FROM, stop - SETTLED_WINDOW + 1e-12, SETTLED_HOP):
        window = crossings[(crossings >= start) & (crossings < start + SETTLED_WINDOW)]
        if len(window) < 4:
            raise SimulationError(f"{name}: the oscillator did not run ({len(window)} cycles at {start * 1e9:.1f} ns)")
        middles.append(0.5 * (window[0] + window[-1]))
        frequencies.append(measure.frequency(window))
    final, _, tau = measure.settling_fit(middles, frequencies)
    early = measure.frequency(crossings[(crossings >= SETTLED_FROM) & (crossings < EARLY_STOP)])
    late = crossings[crossings >= SETTLED_FROM]
    mean = measure.average(time, table["v(vctrl)"], late[0], late[-1])
    if len(measure.edges(time, table["v(fbck)"], setup.vdd / 2, "rise")):
        delay, stages = divider_delay(setup, path)
    else:
        delay, stages = None, None
    log(f"  band {band:2d}  VCTRL {mean:.4f} V  settled {final / 1e9:.4f} GHz  early {early / 1e9:.4f} GHz"
        f"  tau {tau * 1e9:.1f} ns" + (f"  at {temperature:g} C" if temperature is not None else "")
        + f"  CPU {cpu:.1f} s")
    return {"frequency": final, "early": early, "last": frequencies[-1], "vctrl": mean, "tau": tau,
            "divider_delay": delay, "stage_delays": stages, "path": path, "cpu": cpu}


def settled_curve(setup, band, points=None, temperature=None, delay=True):
    """Settled tuning curve of one band, at the corner's temperature or another.

    Returns a dict: vctrl, frequency (settled) and early over the points
    (default 0.3 V, VMID and vdd - 0.3 V), gain and early_gain (the slope at
    VMID of the parabola through the points, or of the line through two),
    with delay the divider delay and stage delays from the run nearest VMID,
    which then runs to DELAY_STOP, and the CPU time.
    """
    points = list(points or window_points(setup))
    nearest = int(np.argmin(np.abs(np.array(points) - setup.vdd / 2)))
    runs = [settled_point(setup, band, vctrl, temperature,
                          DELAY_STOP if delay and index == nearest else SETTLED_STOP)
            for index, vctrl in enumerate(points)]
    if delay and runs[nearest]["divider_delay"] is None:
        # Run the point once more at twice the length, because a slow start
        # (slow corner, weak bias) can put the first FB edge past the run
        log(f"  band {band:2d}  FB did not rise within {DELAY_STOP * 1e9:.1f} ns, run again for"
            f" {2 * DELAY_STOP * 1e9:.0f} ns")
        runs[nearest] = settled_point(setup, band, points[nearest], temperature, 2 * DELAY_STOP)
        if runs[nearest]["divider_delay"] is None:
            raise NoFeedback(f"band {band}: FB did not rise within {2 * DELAY_STOP * 1e9:.1f} ns")
    voltage = np.array([run["vctrl"] for run in runs])
    settled = np.array([run["frequency"] for run in runs])
    early = np.array([run["early"] for run in runs])
    vmid = setup.vdd / 2
    result = {"band": band, "temperature": temperature, "vctrl": voltage, "frequency": settled, "early": early,
              "gain": measure.slope_at(voltage, settled, vmid), "early_gain": measure.slope_at(voltage, early, vmid),
              "divider_delay": runs[nearest]["divider_delay"], "stage_delays": runs[nearest]["stage_delays"],
              "cpu": sum(run["cpu"] for run in runs)}
    log(f"  band {band:2d}  gain at VMID {result['gain'] / 1e6:.1f} MHz/V settled,"
        f" {result['early_gain'] / 1e6:.1f} MHz/V early, CPU {result['cpu']:.1f} s")
    return result


# Reference spur
# The detector, pump and filter run free on VCTRL with the varactors' load
# as a MIM capacitor, FB near the skew of zero net charge.  The ripple decays
# with R C1 C2 / (C1 + C2), near 11 ns, so three cycles settle it and four
# more are read.  A net charge of 0.1 fC a cycle adds tens of microvolts at
# fref, while a picosecond of skew moves it by about 0.1 fC, so no run sits
# close enough to zero charge.  The ripple is linear in the net charge, so
# two runs near zero, each with its net charge measured on a sense source,
# give the ripple at zero charge on the line through them.
SPUR_SETTLE = 3
SPUR_CYCLES = 4
SPUR_STEP = 1e-12

# Two runs that both miss zero by more than this leave the ripple a small
# difference of large ones, so a third run is made where their line crosses zero
SPUR_NEAR = 0.5e-15


def reference_spur(setup, vctrl, load, skew, gain, filter_result=None, code=1):
    """Ripple on VCTRL at the reference frequency, in steady state at zero net charge.

    vctrl is the lock point, load the varactors' capacitance on VCTRL there
    (F), skew the FB skew of zero net charge at the detector inputs (s,
    positive = FB late) and gain the net charge's slope against skew there
    (C/s), both from pump_table.  The second run is placed by the first's net
    charge and gain, at least SPUR_STEP from it, and a third where their line
    crosses zero when both miss it by more than SPUR_NEAR; the two runs
    nearest zero charge are used.  filter_result (from
    filter_values) gives the corner's MIM density; without it an AC run is
    made.  Returns a dict: amplitude (V peak at fref, at zero net charge),
    runs (skew, net charge a cycle, amplitude and drift of each), side (m, of
    the stand-in capacitor) and cpu.
    """
    if gain <= 0:
        raise measure.MeasureError("the net charge must grow as FB comes later")
    values = filter_result or filter_values(setup, vctrl)
    first = spur_run(setup, vctrl, load, skew, values, code)
    move = -first["net_charge"] / gain
    if abs(move) < SPUR_STEP:
        move = SPUR_STEP if move >= 0 else -SPUR_STEP
    runs = [first, spur_run(setup, vctrl, load, skew + move, values, code)]
    if min(abs(run["net_charge"]) for run in runs) > SPUR_NEAR:
        crossing = measure.zero_crossing([run["skew"] for run in runs], [run["net_charge"] for run in runs])
        runs.append(spur_run(setup, vctrl, load, crossing, values, code))
    nearest = sorted(runs, key=lambda run: abs(run["net_charge"]))[:2]
    phasor = measure.at_zero([run["net_charge"] for run in nearest], [run["phasor"] for run in nearest])
    cpu = sum(run["cpu"] for run in runs)
    log(f"  spur   {abs(phasor) * 1e6:.2f} uV at fref at zero net charge, CPU {cpu:.1f} s")
    return {"amplitude": abs(phasor), "side": first["side"], "cpu": cpu,
            "runs": [{key: run[key] for key in ("skew", "net_charge", "amplitude", "drift")} for run in runs]}


def spur_run(setup, vctrl, load, skew, values, code):
    """One steady-state run of the spur deck with FB at the given skew."""
    side = measure.mim_side(load, values["mim_area"], values["mim_perimeter"])
    period = 1 / setup.fref
    cycles = SPUR_SETTLE + SPUR_CYCLES
    reference = [PUMP_START + index * period for index in range(cycles + 1)]
    feedback = [time + skew for time in reference]
    stop = reference[-1]
    name = "spur"
    lines = preamble(setup, "txpll reference spur, detector, pump and filter free on VCTRL")
    lines += logic_sources(setup, {"en": 1, "force": 0, **icp_bits(code)})
    lines += ["XBIAS en ibvco ibbuf ibdiv ibc2c ibamp iref vmid vdd 0 bias"] + BIAS_LOADS
    lines += detector_front(setup, reference, feedback, stop)
    lines += ["XCP up dn icp1 icp0 force vmid pump dummy iref vdd 0 cp",
              "VSENSE pump vctrl 0",
              "XAMP vctrl dummy ibamp vdd 0 cp_amp",
              "XLPF vctrl force vmid vdd 0 lpf",
              "XW2 vctrl 0 cparasitic c=5f",
              f"XVAR vctrl 0 cap_cmim w={side * 1e6:.4g}u l={side * 1e6:.4g}u",
              f".ic v(vctrl)={vctrl:.6g} v(xlpf.nz)={vctrl:.6g} v(up)=0 v(dn)=0",
              TRANSIENT_OPTIONS,
              f".tran {PUMP_STEP:.3g} {stop:.6g} 0 {PUMP_STEP:.3g}",
              ".control",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {name}.txt v(vctrl) v(refck) i(vsense)",
              ".endc",
              ".end"]
    clear_outputs(setup, name + ".txt")
    cpu = run_ngspice(setup, name, "\n".join(lines) + "\n")
    table = measure.read_table(os.path.join(setup.directory, name + ".txt"), ["v(vctrl)", "v(refck)", "i(vsense)"])
    time = table["time"]
    edges = measure.edges(time, table["v(refck)"], setup.vdd / 2, "rise")
    if len(edges) < cycles:
        raise SimulationError(f"{name}: {len(edges)} reference edges, {cycles} expected")

    # Read whole cycles from just before a reference edge
    start = edges[SPUR_SETTLE] - PUMP_LEAD
    phasor, drift = measure.tone_phasor(time, table["v(vctrl)"], setup.fref, start, SPUR_CYCLES)
    net_charge = measure.integral(time, table["i(vsense)"], start, start + SPUR_CYCLES * period) / SPUR_CYCLES
    log(f"  spur   VCTRL {vctrl:.4f} V  load {load * 1e15:.0f} fF ({side * 1e6:.2f} um)  FB skew {skew * 1e12:.2f} ps"
        f"  {abs(phasor) * 1e6:.2f} uV at fref  {net_charge * 1e15:.3f} fC a cycle  CPU {cpu:.1f} s")
    return {"phasor": phasor, "amplitude": abs(phasor), "drift": drift, "net_charge": net_charge, "skew": skew,
            "side": side, "cpu": cpu}
