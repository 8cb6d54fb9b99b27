# Behavioural loop model

import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import cosim  # noqa: E402
import measure  # noqa: E402
from loop_equations import crossover, sampled_crossover  # noqa: E402
from blocks import ROOT, SimulationError, log  # noqa: E402

DECK = os.path.join(ROOT, "model", "txpll_model.sp")
PUMP_MODEL = os.path.join(ROOT, "model", "txpll_pump.sp")
OSCILLATOR = os.path.join(ROOT, "model", "vco.va")
INCLUDE = "txpll_model.inc"
TABLE = "model.txt"

# Model edges and steps
# The detector's bridges read an edge at the first time point past its
# threshold, and ngspice puts points only at the ends of a source's edge.  A
# 1 ps reference edge was read at its middle when FB's fine steps covered it
# and at its end otherwise, so the detector's skew jumped by 0.5 ps near lock.
# The pump's 20 ps ramps ended between time points up to 0.2 ns apart, so
# each pulse's charge carried an error.  Both left a wander of some tenths of
# a picosecond that a small phase step read as overshoot.
REFERENCE_EDGE = 0.01e-12
PUMP_EDGE = 2e-12
KICK_EDGE = 1e-12
FB_RISE = 30e-12

# The pump's switch nodes reach VCTRL within a few join times of a join
JOIN_TIME = 10e-12
OUTPUT_STEPS_PER_CYCLE = 16
MAX_STEPS_PER_CYCLE = 20

# Up current ends this far above the window and down current this far below
# it, so the model's VCTRL stays where the pump was measured
GUARD = 5e-3

# The force switch is a transmission gate of 2 um and 4 um devices
FORCE_RON = 1e3

# Pump table points over the window
PUMP_POINTS = 3
ICP_SCALE = [0.75, 1.0, 1.25, 1.5]
ICP_DEFAULT = 1

# Check of the model's detector and pump against the transistors' charge
# scan, at 1 ps steps because a 5 ps lead must be resolved
PUMP_CHECK = "pump_check"
PUMP_CHECK_STEP = 1e-12

# Register bus
CTRL = 0x0
STATUS = 0x1
CTRL_ENABLE = 0x01
CTRL_AUTO_RECAL = 0x08
RESET_SYNC_CYCLES = 4
RESET_RELEASE = 30e-9
FIRST_WRITE_CYCLES = 10

# Lock and drift runs
PHASE_WINDOW = 25e-12
DRIFT_START = 21e-6
DRIFT_RAMP = 1e-6
DRIFT_HOLD = 1.5e-6
SLIP_SHARE = 0.25

TEMPERATURE_RANGE = (-40.0, 125.0)
SEARCH_COUNT = 256


# Tuning curves

class TuningCurve:
    """Frequency as a parabola in VCTRL about VMID, least squares over the measured points."""

    def __init__(self, voltage, frequency, vmid):
        voltage = np.asarray(voltage, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
        if voltage.shape != frequency.shape or len(np.unique(np.round(voltage, 6))) < 3:
            raise measure.MeasureError("a tuning curve needs three distinct control voltages or more")
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(frequency)) and np.all(frequency > 0)):
            raise measure.MeasureError("tuning curve points are not finite and positive")
        self.vmid = float(vmid)
        self.curve, self.gain, self.fmid = (float(value) for value in np.polyfit(voltage - vmid, frequency, 2))
        if self.gain <= 0:
            raise measure.MeasureError(f"tuning gain {self.gain / 1e6:.0f} MHz/V is not positive")

    def frequency(self, vctrl):
        offset = np.asarray(vctrl, dtype=float) - self.vmid
        return self.fmid + self.gain * offset + self.curve * offset ** 2

    def slope(self, vctrl):
        return self.gain + 2 * self.curve * (np.asarray(vctrl, dtype=float) - self.vmid)

    def voltage_for(self, target):
        """VCTRL that gives the target, on the branch through VMID, with no clamp."""
        a, b, c = self.curve, self.gain, self.fmid - target
        discriminant = b * b - 4 * a * c
        if discriminant < 0:
            raise measure.MeasureError(f"the curve never reaches {target / 1e9:.4f} GHz")
        return float(self.vmid - 2 * c / (b + np.sqrt(discriminant)))

    def moved_to(self, fmid):
        """The same curve on a band of another frequency at VMID, as the oscillator model moves it."""
        scale = (fmid / self.fmid) ** 2
        moved = TuningCurve.__new__(TuningCurve)
        moved.vmid = self.vmid
        moved.fmid = float(fmid)
        moved.gain = self.gain * scale * fmid / self.fmid
        moved.curve = self.curve * scale * fmid / self.fmid
        return moved


def band_frequencies(measured):
    """Frequency at VMID of all 16 bands: the measured ones kept, the rest from a bank linear in 1/f^2."""
    if len(measured) < 2:
        raise measure.MeasureError("the band table needs two measured bands or more")
    codes = np.array(sorted(measured), dtype=float)
    values = np.array([measured[int(code)] for code in codes], dtype=float)
    if np.any(values <= 0) or np.any(np.diff(values) <= 0):
        raise measure.MeasureError("measured band frequencies do not rise with the code")
    slope, offset = np.polyfit(codes, values ** -2.0, 1)
    table = []
    for code in range(blocks.BANDS):
        if code in measured:
            table.append(float(measured[code]))
        else:
            inverse_square = offset + slope * code
            if inverse_square <= 0:
                raise measure.MeasureError(f"band {code} cannot be extrapolated")
            table.append(float(inverse_square ** -0.5))
    if np.any(np.diff(table) <= 0):
        raise measure.MeasureError("band table does not rise with the code")
    return table


def search_count(frequency, target):
    """The logic's count of FB/2 over its window, for a steady oscillator."""
    return int(round(SEARCH_COUNT * frequency / target))


def predicted_band(table, target):
    """Binary search, MSB first, then the neighbour with the smaller count error."""
    band = 0
    for bit in (8, 4, 2, 1):
        if search_count(table[band | bit], target) <= SEARCH_COUNT:
            band |= bit
    neighbours = [candidate for candidate in (band, band + 1) if candidate < blocks.BANDS]
    return min(neighbours, key=lambda candidate: abs(search_count(table[candidate], target) - SEARCH_COUNT))


def centred_band(band, curve, table, target, low, high):
    """The band after the logic's centring move, from the lock VCTRL on the model's curve."""
    vctrl = curve.moved_to(table[band]).voltage_for(target)
    if vctrl > high and band < blocks.BANDS - 1:
        return band + 1
    if vctrl < low and band > 0:
        return band - 1
    return band


def track_margin(curve, target, low, high):
    """Signed margin of the VCTRL that the curve needs for the target, against the nearer window edge."""
    vctrl = curve.voltage_for(target)
    return float(min(vctrl - low, high - vctrl)), float(vctrl)


# Model waveforms

def reference_edges(fref, ref_delay, stop):
    first = ref_delay + REFERENCE_EDGE / 2
    return first + np.arange(int(np.floor((stop - first) * fref)) + 1) / fref


def phase_errors(time, phase, fref, ref_delay, div_delay):
    """FB edge minus REF edge at every reference edge, from the oscillator's phase state.

    FB rises when the phase less the divider delay crosses a whole cycle, so
    the phase short of a whole cycle at the REF edge is the time that FB lags.
    """
    time, phase = measure._check_signal(time, phase)
    edges = reference_edges(fref, ref_delay, time[-1])
    if len(edges) < 2:
        raise measure.MeasureError("fewer than two reference edges in the run")
    cycles = np.interp(edges, time, phase) - div_delay * fref
    return edges, -(cycles - np.round(cycles)) / fref


def settle_entry(edges, error, window=PHASE_WINDOW):
    """Time of the phase error's last entry into the window, None if it ends outside."""
    inside = np.abs(np.asarray(error)) <= window
    if len(inside) == 0 or not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    return float(edges[outside[-1] + 1] if len(outside) else edges[0])


def rising_edges(time, level, threshold=0.5):
    above = np.asarray(level) > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0] + 1
    return np.asarray(time)[index]


def lock_time(time, lock, edges, error, release):
    """Reset release to the later of the final LOCK rise and the phase error's last entry into +-25 ps."""
    lock = np.asarray(lock)
    if lock[-1] <= 0.5:
        return None
    rises = rising_edges(time, lock)
    if len(rises) == 0:
        return None
    entry = settle_entry(edges, error)
    if entry is None:
        return None
    return max(float(rises[-1]), entry) - release


def band_codes(table, vdd):
    return sum((table[f"v(b{bit})"] > vdd / 2).astype(int) << bit for bit in range(4))


def band_sequence(codes):
    codes = np.asarray(codes)
    changes = np.concatenate(([0], np.nonzero(np.diff(codes))[0] + 1))
    return [int(codes[index]) for index in changes]


def read_model(path):
    names = ["v(refck)", "v(phase)", "v(vctrl)", "v(b3)", "v(b2)", "v(b1)", "v(b0)", "v(icp1)", "v(icp0)",
             "v(force)", "v(lock)"] + [f"v(rd{bit})" for bit in range(8)]
    return measure.read_table(path, names)


def include_curve(parameters, band):
    """The model's tuning curve of a band, from the include."""
    curve = TuningCurve.__new__(TuningCurve)
    curve.vmid, curve.fmid = parameters["vmid"], parameters["fit_freq"]
    curve.gain, curve.curve = parameters["kvco"], parameters["kvco_curve"]
    return curve.moved_to(parameters[f"f{band}"])


def include_pump(parameters, code, vctrl):
    """Mean of the up and down currents of an ICP code at VCTRL, from the include."""
    points = [parameters[f"pv{index}"] for index in range(PUMP_POINTS)]
    up = [parameters[f"up{code}_{index}"] for index in range(PUMP_POINTS)]
    down = [parameters[f"dn{code}_{index}"] for index in range(PUMP_POINTS)]
    return 0.5e-6 * (np.interp(vctrl, points, up) + np.interp(vctrl, points, down))


def model_figures(parameters, table, stop):
    """Band, ICP code, lock time, lock VCTRL and the loop equations there, up to the stop time."""
    time = table["time"]
    if time[-1] < stop or stop - 1e-6 < RESET_RELEASE:
        raise measure.MeasureError(f"the run ends before {stop * 1e6:.2f} us")
    early = time < stop
    codes = band_codes(table, parameters["vdd"])
    sequence = band_sequence(codes[early])
    band = int(codes[early][-1])
    icp_code = int(2 * (table["v(icp1)"][early][-1] > 0.5) + (table["v(icp0)"][early][-1] > 0.5))
    edges, error = phase_errors(time, table["v(phase)"], parameters["fref"], parameters["ref_delay"],
                                parameters["div_delay"])
    settled = edges < stop
    lock = lock_time(time[early], table["v(lock)"][early], edges[settled], error[settled], RESET_RELEASE)
    vctrl = measure.average(time, table["v(vctrl)"], stop - 1e-6, stop)
    log(f"  bands {' '.join(str(code) for code in sequence)}, LOCK "
        + (f"{lock * 1e6:.2f} us after reset" if lock is not None else "not reached with the phase settled")
        + f", VCTRL {vctrl:.4f} V, ICP code {icp_code}")

    loop = loop_figures(parameters, icp_code, band, vctrl)
    return dict(loop, band=band, sequence=sequence, icp_code=icp_code, lock=lock, vctrl=vctrl, edges=edges,
                error=error)


def loop_figures(parameters, icp_code, band, vctrl):
    """Bandwidth and margin at the lock point, for the ICP code that the logic set and for every code.

    The detector and pump's gain is the long-pulse current of the code times
    the slope's share of it, measured at the lock point.  The loop is the
    sampled one, its charge loop_delay after the edge that the divider's
    delay and the detector and pump's put together, with the pump's
    switch-node sharing; the continuous loop's figures stand beside it.
    """
    icp = float(include_pump(parameters, icp_code, vctrl))
    kvco = float(include_curve(parameters, band).slope(vctrl))
    c2_total = parameters["c2"] + parameters["cload"]
    ratio = gain_ratio(parameters)
    delay = loop_delay(parameters)
    share, dummy = switch_share(parameters)
    loop = (parameters["r_filter"], parameters["c1"], c2_total, kvco, parameters["division"])

    def sampled(gain):
        return sampled_crossover(gain, *loop, parameters["fref"], delay, share, dummy)

    gains = [float(include_pump(parameters, code, vctrl)) * ratio for code in range(4)]
    bandwidth, margin = sampled(icp * ratio)
    return {"icp": icp, "gain": icp * ratio, "gain_ratio": ratio, "kvco": kvco, "c2_total": c2_total,
            "delay": delay, "bandwidth": bandwidth, "margin": margin, "codes": [sampled(gain) for gain in gains],
            "continuous": crossover(icp * ratio, *loop), "continuous_codes": [crossover(gain, *loop) for gain in gains]}


def loop_delay(parameters):
    """Delay from the oscillator's phase to the pump's net charge, from the include."""
    delay = parameters.get("loop_delay")
    if delay is None or not (np.isfinite(delay) and 0 <= delay < 1 / parameters["fref"]):
        raise measure.MeasureError("the include gives no loop_delay within a reference period (divider and"
                                   " detector and pump delays)")
    return float(delay)


def switch_share(parameters):
    """The pump's switch-node share (F) and the dummy node's natural frequency (Hz) and damping, from the include."""
    values = [parameters.get(name) for name in ("share", "dummy_fn", "dummy_zeta")]
    if any(value is None or not (np.isfinite(value) and value > 0) for value in values):
        raise measure.MeasureError("the include gives no positive share, dummy_fn and dummy_zeta (the pump's"
                                   " switch-node sharing and the dummy node's response)")
    return float(values[0]), (float(values[1]), float(values[2]))


def share_parameters(share):
    """Include values of a switch_share measurement."""
    return {"share": share["share"], "dummy_fn": share["fn"], "dummy_zeta": share["damping"]}


def gain_ratio(parameters):
    """The detector and pump's slope at the lock point as a share of the long-pulse current, from the include."""
    ratio = parameters.get("gain_ratio")
    if ratio is None or not (np.isfinite(ratio) and ratio > 0):
        raise measure.MeasureError("the include gives no positive gain_ratio (slope at the lock point over the"
                                   " long-pulse current)")
    return float(ratio)


# Parameter include and bus

def write_include(path, parameters, comments=()):
    with open(path, "w") as handle:
        for line in comments:
            handle.write(f"* {line}\n")
        for name, value in parameters.items():
            if not np.isfinite(value):
                raise measure.MeasureError(f"parameter {name} is not finite")
            handle.write(f".param {name}={value:.10g}\n")


def read_include(path):
    """The .param values of an include that write_include wrote."""
    parameters = {}
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip() and not line.startswith("*")]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    for line in lines:
        name, equals, value = line.removeprefix(".param ").partition("=")
        if not line.startswith(".param ") or not equals:
            raise measure.MeasureError(f"{path}: not a parameter line: {line!r}")
        try:
            parameters[name] = float(value)
        except ValueError as error:
            raise measure.MeasureError(f"{path}: garbled value of {name}") from error
    return parameters


def pump_parameters(vctrl, up, down, code_scale=None):
    """Pump table of the include: points over the window, up and down currents in uA per ICP code.

    Only the code that was measured is taken from transistors. The other codes
    scale it by the register's ratios.
    """
    vctrl, up, down = (np.asarray(values, dtype=float) for values in (vctrl, up, down))
    if not (len(vctrl) == len(up) == len(down) == PUMP_POINTS):
        raise measure.MeasureError(f"the pump table needs {PUMP_POINTS} points")
    if np.any(np.diff(vctrl) <= 0) or np.any(up <= 0) or np.any(down <= 0):
        raise measure.MeasureError("pump table points out of order or currents not positive")
    measured, scale = code_scale or (ICP_DEFAULT, ICP_SCALE)
    parameters = {f"pv{index}": value for index, value in enumerate(vctrl)}
    for code in range(4):
        ratio = scale[code] / scale[measured]
        for index in range(PUMP_POINTS):
            parameters[f"up{code}_{index}"] = up[index] * ratio * 1e6
            parameters[f"dn{code}_{index}"] = down[index] * ratio * 1e6
    return parameters


def edge_charge(pump, vctrl, slope):
    """Extra current and time of the pump switches' charge packet.

    The table holds the net charge of cycles at skews of about 0, -20 ps,
    +20 ps, -0.5 ns, +0.5 ns, -1.2 ns and +1.2 ns. The packet is what the long
    pulses carry beyond the pump current at the table's point nearest vctrl,
    and the extra current brings the charge's slope near zero skew up to the
    slope measured at the lock point. A pump without a packet gets none.
    """
    index = int(np.argmin(np.abs(np.asarray(pump["vctrl"]) - vctrl)))
    skews = np.asarray(pump["skews"][index], dtype=float)
    charges = np.asarray(pump["charges"][index], dtype=float)
    if skews.shape != (7,) or charges.shape != (7,) or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("the pump table has no charge of each of its seven skews")
    if not (skews[1] < 0 < skews[2] and skews[5] < skews[3] < 0 < skews[4] < skews[6]):
        raise measure.MeasureError("the pump table's skews are out of order")
    if not (np.isfinite(slope) and slope > 0):
        raise measure.MeasureError(f"the slope at the lock point ({slope!r} C/s) is not positive")
    up, down = pump["up"][index], pump["down"][index]
    leading = [charges[4] - up * skews[4], charges[6] - up * skews[6]]
    trailing = [charges[3] - down * skews[3], charges[5] - down * skews[5]]
    packet = 0.5 * (np.mean(leading) - np.mean(trailing))
    current = slope - long_pulse_current(pump, vctrl)
    if packet <= 0 or current <= 0:
        return 0.0, 1e-12
    return float(current), float(packet / current)


def long_pulse_current(pump, vctrl):
    """Mean of the up and down currents of the long pulses at vctrl, from the pump table."""
    return float(0.5 * (np.interp(vctrl, pump["vctrl"], pump["up"]) + np.interp(vctrl, pump["vctrl"], pump["down"])))


def stimulus_idle():
    parameters = {"hold_ghz": 0.0, "hold_start": 0.0, "hold_stop": 0.0, "stop_start": 0.0, "stop_stop": 0.0,
                  "drift_1": 0.0, "drift_2": 0.0}
    parameters.update({f"drift_t{index}": index * 1.0 for index in range(1, 6)})
    return parameters


def drift_schedule(shares):
    """Relative drift steps, one or two, each ramped and held after the loop has locked."""
    if not 1 <= len(shares) <= 2:
        raise ValueError("one or two drift steps")
    first = shares[0]
    second = shares[1] if len(shares) == 2 else shares[0]
    t1 = DRIFT_START
    t2 = t1 + DRIFT_RAMP
    t3 = t2 + DRIFT_HOLD
    if len(shares) == 2:
        t4 = t3 + 2 * DRIFT_RAMP
        t5 = t4 + DRIFT_HOLD
    else:
        t4 = t3 + DRIFT_RAMP
        t5 = t4 + DRIFT_RAMP
    return {"drift_t1": t1, "drift_t2": t2, "drift_t3": t3, "drift_t4": t4, "drift_t5": t5,
            "drift_1": first, "drift_2": second}, [(t2, t3), (t4, t5)] if len(shares) == 2 else [(t2, t5)]


def bus_vectors(path, fref, ref_delay, writes, read_address=STATUS):
    """rst_n and register writes for the d_source, then the bus left reading one register.

    The logic's flops start at zero in Verilator and reset only on a falling
    reset_n. rst_n is therefore held high until the logic's synchroniser has
    released reset_n, then pulled low and released. Each write is held for two
    reference periods, which is one ctrl_clk edge, and changes a quarter
    period after a REF edge.
    """
    period = 1 / fref
    rows = [(0.0, 0, 0, 0, 0), (1e-9, 1, 0, 0, 0), (1e-9 + RESET_SYNC_CYCLES * period, 0, 0, 0, 0),
            (RESET_RELEASE, 1, 0, 0, 0)]
    cycle = int(np.ceil((RESET_RELEASE - ref_delay) * fref)) + FIRST_WRITE_CYCLES
    for address, data in writes:
        start = ref_delay + (cycle + 0.25) * period
        rows.append((start, 1, 1, address, data))
        rows.append((start + 2 * period, 1, 0, read_address, 0))
        cycle += 4
    with open(path, "w") as handle:
        for time, reset, write, address, data in rows:
            bits = [reset, write] + [(address >> bit) & 1 for bit in (3, 2, 1, 0)] + \
                   [(data >> bit) & 1 for bit in range(7, -1, -1)]
            handle.write(f"{time:.9e} " + " ".join(f"{bit}s" for bit in bits) + "\n")


# Builds and runs

def compile_oscillator(directory):
    return blocks.build_verilog_a(OSCILLATOR, directory, "vco.osdi")


def build_logic(directory, corner):
    """Verilator library of the logic for d_cosim, built as the logic bench builds it.

    The phase window is the shortest delay of the kit's cell at the corner,
    because the model must show the lock time there.
    """
    cosim.build_logic(directory, cosim.phase_window_ps(corner))


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def total_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return child_cpu() + usage.ru_utime + usage.ru_stime


class StageClock:
    """CPU time of the bench and its simulations, stage by stage."""

    def __init__(self):
        self.start = self.mark = total_cpu()
        self.stages = {}

    def lap(self, name):
        now = total_cpu()
        self.stages[name] = self.stages.get(name, 0.0) + now - self.mark
        self.mark = now

    @property
    def total(self):
        return total_cpu() - self.start


def run_model(directory, parameters, comments=(), writes=None):
    """Write the include (and the bus for the logic), run the deck and read its table."""
    directory = os.path.abspath(directory)
    os.makedirs(directory, exist_ok=True)
    write_include(os.path.join(directory, INCLUDE), parameters, comments)
    if parameters["logic"]:
        bus_vectors(os.path.join(directory, "bus.vec"), parameters["fref"], parameters["ref_delay"], writes or [])
    blocks.write_spiceinit(directory, [os.path.join(directory, "vco.osdi")])
    with open(os.path.join(directory, ".spiceinit"), "a") as handle:
        handle.write("set norefvalue\n")

    log_path = os.path.join(directory, "model.log")
    table_path = os.path.join(directory, TABLE)
    if os.path.exists(table_path):
        os.remove(table_path)
    before = child_cpu()
    # Point ngspice at this folder's .spiceinit, because signoff points it at its own
    environment = dict(os.environ, SPICE_USERINIT_DIR=directory)
    with open(log_path, "w") as output:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=directory, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    cpu = child_cpu() - before
    with open(log_path) as handle:
        text = handle.read()
    problems = [line for line in text.splitlines()
                if ("error" in line.lower() and "errors" not in line.lower()) or "aborted" in line.lower()
                or "too small" in line.lower()]
    if result.returncode != 0 or problems:
        raise SimulationError("model: " + ("; ".join(problems[:3]) or f"exit status {result.returncode}")
                              + f" (see {log_path})")
    table = read_model(table_path)
    if table["time"][-1] < 0.999 * parameters["stop_time"]:
        raise SimulationError(f"model run stopped at {table['time'][-1] * 1e6:.3f} us")
    return table, cpu


def pump_check_deck(parameters, vctrl, code, skews):
    """The model's detector and pump alone, VCTRL held, one reference cycle at each FB skew.

    The cycles are timed as in the transistor pump deck, with a first cycle
    at zero skew that sets the detector's state.
    """
    fref, vdd = parameters["fref"], parameters["vdd"]
    period = 1 / fref
    reference = [blocks.PUMP_START + index * period for index in range(len(skews) + 1)]
    feedback = [time + skew for time, skew in zip(reference, [0.0] + list(skews))]
    stop = reference[-1] + period - blocks.PUMP_LEAD + 0.1e-9
    edge = parameters["ref_edge"]
    lines = ["* txpll model detector and pump, net charge against skew",
             f".include {PUMP_CHECK}.inc",
             f".include {PUMP_MODEL}",
             f"VREF refck 0 {blocks.clock_pwl(reference, period / 2, stop, vdd, edge)}",
             f"VFB fb 0 {blocks.clock_pwl(feedback, period / 2, stop, vdd, edge)}",
             f"VHOLD vctrl 0 {vctrl:.6g}",
             "VFORCE force 0 0",
             f"VICP1 icp1 0 {code >> 1}",
             f"VICP0 icp0 0 {code & 1}",
             f".tran {PUMP_CHECK_STEP:.3g} {stop:.6g} 0 {PUMP_CHECK_STEP:.3g}",
             ".control",
             "run",
             "set wr_singlescale",
             "set wr_vecnames",
             f"wrdata {PUMP_CHECK}.txt v(refck) v(fb) i(vhold)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n", reference


def model_charges(directory, parameters, vctrl, skews, code=ICP_DEFAULT, centroid=False):
    """Net charge into VCTRL of the model's pump in one cycle at each FB skew, VCTRL held at vctrl.

    Returns the skews at the detector's inputs, the charges (C) and the CPU
    time, and with centroid the charge delay of the first two skews
    (measure.charge_delay).
    """
    folder = os.path.join(os.path.abspath(directory), PUMP_CHECK)
    os.makedirs(folder, exist_ok=True)
    write_include(os.path.join(folder, PUMP_CHECK + ".inc"), parameters, ["txpll model parameters, pump check"])
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    deck, reference = pump_check_deck(parameters, vctrl, code, skews)
    deck_path = os.path.join(folder, PUMP_CHECK + ".sp")
    table_path = os.path.join(folder, PUMP_CHECK + ".txt")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    if os.path.exists(table_path):
        os.remove(table_path)
    before = child_cpu()
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    with open(os.path.join(folder, PUMP_CHECK + ".log"), "w") as output:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    cpu = child_cpu() - before
    with open(os.path.join(folder, PUMP_CHECK + ".log")) as handle:
        problems = [line for line in handle.read().splitlines()
                    if ("error" in line.lower() and "errors" not in line.lower()) or "aborted" in line.lower()]
    if result.returncode != 0 or problems:
        raise SimulationError(f"{PUMP_CHECK}: " + ("; ".join(problems[:3]) or f"exit status {result.returncode}")
                              + f" (see {folder})")
    table = measure.read_table(table_path, ["v(refck)", "v(fb)", "i(vhold)"])
    time = table["time"]
    threshold = parameters["vdd"] / 2
    ref_edges = measure.edges(time, table["v(refck)"], threshold, "rise")
    fb_edges = measure.edges(time, table["v(fb)"], threshold, "rise")
    if len(ref_edges) != len(reference) or len(fb_edges) != len(reference):
        raise SimulationError(f"{PUMP_CHECK}: {len(ref_edges)} REF and {len(fb_edges)} FB edges,"
                              f" {len(reference)} expected")
    period = 1 / parameters["fref"]
    charges = [measure.integral(time, table["i(vhold)"], start - blocks.PUMP_LEAD, start + period - blocks.PUMP_LEAD)
               for start in reference[1:]]
    if centroid:
        delay, _ = measure.charge_delay(time, table["i(vhold)"], ref_edges[1], ref_edges[2], blocks.PUMP_LEAD,
                                        period - blocks.PUMP_LEAD)
        return (fb_edges - ref_edges)[1:], np.array(charges), cpu, delay
    return (fb_edges - ref_edges)[1:], np.array(charges), cpu


def model_charge_delay(directory, parameters, vctrl, code=ICP_DEFAULT):
    """Centroid after REF of the model pump's net charge that 40 ps more skew adds, as pump_table reads it."""
    *_, delay = model_charges(directory, parameters, vctrl, [-blocks.PUMP_NEAR, blocks.PUMP_NEAR], code, True)
    return delay


def model_lock_gain(directory, parameters, vctrl, code=ICP_DEFAULT):
    """Zero-charge skew and slope over +-5 ps about it of the model's own pump, as the transistors' are read."""
    up = float(include_pump(parameters, code, vctrl))
    points = [parameters[f"pv{index}"] for index in range(PUMP_POINTS)]
    mismatch = 1e-6 * (np.interp(vctrl, points, [parameters[f"up{code}_{index}"] for index in range(PUMP_POINTS)])
                       - np.interp(vctrl, points, [parameters[f"dn{code}_{index}"] for index in range(PUMP_POINTS)]))
    guess = -mismatch * parameters["overlap"] / (up + parameters["kick_current"])
    return blocks.centred_slope(lambda skews: model_charges(directory, parameters, vctrl, skews, code), guess)


def match_zero(directory, parameters, lock, code=ICP_DEFAULT):
    """Set skew_offset so that the model's pump has its zero net charge at the transistors' skew.

    The model's own zero comes from its current tables and charge packet
    alone; the transistors' also holds the switches' and drivers' charge
    injection, some picoseconds at slow.
    """
    parameters["skew_offset"] = 0.0
    own = model_lock_gain(directory, parameters, lock["vctrl"], code)
    parameters["skew_offset"] = float(lock["zero_skew"] - own["zero_skew"])
    log(f"  model  zero charge at {own['zero_skew'] * 1e12:.2f} ps of its own, held back by"
        f" {parameters['skew_offset'] * 1e12:+.2f} ps to the transistors' {lock['zero_skew'] * 1e12:.2f} ps")
    return parameters


def base_parameters(vdd, fref):
    parameters = {"vdd": vdd, "fref": fref, "ref_delay": 1e-9, "ref_edge": REFERENCE_EDGE,
                  "pump_edge": PUMP_EDGE, "kick_edge": KICK_EDGE, "guard": GUARD, "vmid": vdd / 2,
                  "force_ron": FORCE_RON, "division": blocks.DIVISION, "fb_rise": FB_RISE,
                  "out_step": 1 / (OUTPUT_STEPS_PER_CYCLE * fref), "max_step": 1 / (MAX_STEPS_PER_CYCLE * fref),
                  "logic": 1, "fixed_b3": 0, "fixed_b2": 0, "fixed_b1": 0, "fixed_b0": 0,
                  "fixed_icp1": ICP_DEFAULT >> 1, "fixed_icp0": ICP_DEFAULT & 1,
                  "vctrl_start": vdd / 2, "phase_start": -0.4, "join_time": JOIN_TIME, "skew_offset": 0.0}
    parameters.update(stimulus_idle())
    return parameters


def oscillator_parameters(table, curve):
    parameters = {f"f{band}": value for band, value in enumerate(table)}
    parameters.update({"fit_freq": curve.fmid, "kvco": curve.gain, "kvco_curve": curve.curve})
    return parameters


# Model bench

def far_temperatures(temperature):
    """Far ends of the junction range from the run's temperature, both when it lies inside."""
    low, high = TEMPERATURE_RANGE
    if temperature <= low:
        return [high]
    if temperature >= high:
        return [low]
    return [high, low]


def window(vdd):
    return 0.3, vdd - 0.3


# The far temperature's VCTRL is found by two settled runs and the secant
# through them: the first at the calibrated lock VCTRL, the second a Newton
# step along the calibrated slope, which lands within about a tenth of the
# drift.  A parabola through three runs over the window missed the VCTRL that
# 16 ns runs beside it give by 9 mV at 125 C and 7 mV at -40 C (tt, band 10),
# because the curve is no parabola there; the secant came within 2 mV.  The
# second run keeps FAR_SPACING from the first so that the secant stays well
# posed, and both stay within FAR_REACH of the window.
FAR_SPACING = 10e-3
FAR_REACH = 0.1


def far_voltage(settled, calibrated, target, limits):
    """VCTRL at which a band reaches the target at another temperature, without a clamp.

    settled(vctrl) runs the band at that temperature and returns a dict with
    frequency (settled) and vctrl (its mean).  calibrated is the band's
    curve at the calibration temperature, whose slope places the second run.
    """
    low, high = limits
    start = float(np.clip(calibrated.voltage_for(target), low, high))
    first = settled(start)
    step = (target - first["frequency"]) / calibrated.slope(first["vctrl"])
    if abs(step) < FAR_SPACING:
        step = FAR_SPACING if (step >= 0) == (start + FAR_SPACING <= high) else -FAR_SPACING
    second = settled(float(np.clip(first["vctrl"] + step, low, high)))
    voltages = [first["vctrl"], second["vctrl"]]
    frequencies = [first["frequency"], second["frequency"]]
    if abs(voltages[1] - voltages[0]) < FAR_SPACING / 2 or frequencies[1] == frequencies[0]:
        raise measure.MeasureError(f"the runs at {voltages[0]:.4f} and {voltages[1]:.4f} V give no slope")
    slope = (frequencies[1] - frequencies[0]) / (voltages[1] - voltages[0])
    if slope <= 0:
        raise measure.MeasureError(f"the band falls with VCTRL between {voltages[0]:.4f} and {voltages[1]:.4f} V")
    nearer = int(np.argmin(np.abs(np.array(frequencies) - target)))
    return float(voltages[nearer] + (target - frequencies[nearer]) / slope)


class ModelBench:
    """Block measurements at the run's corner, the model built from them and its figures."""

    def __init__(self, setup, temperature):
        self.setup = setup
        self.temperature = temperature
        self.vmid = setup.vdd / 2
        self.low, self.high = window(setup.vdd)
        self.clock = StageClock()

    def measure_oscillator(self):
        setup = self.setup
        log(f"band search on transistors for {setup.target / 1e9:.4f} GHz")
        search_band, at_vmid = blocks.select_band(setup)
        self.clock.lap("band search")

        # Read the search result's curve after its varactor gates settle, and
        # move the other bands by the same start-up shift at VMID
        log(f"tuning curve of band {search_band}, varactor gates settled")
        settled = blocks.settled_curve(setup, search_band)
        self.clock.lap("tuning curve")
        self.curve = TuningCurve(settled["vctrl"], settled["frequency"], self.vmid)
        self.div_delay = settled["divider_delay"]
        shift = self.curve.fmid / at_vmid[search_band][0]
        self.table = band_frequencies({band: value * shift for band, (value, _) in at_vmid.items()})
        log(f"  fit    {self.curve.fmid / 1e9:.4f} GHz at VMID  {self.curve.gain / 1e6:.0f} MHz/V"
            f"  {self.curve.curve / 1e6:.0f} MHz/V2  start-up shift {100 * (shift - 1):+.2f}%")

        # Thresholds of the VCTRL monitor on transistors. Only this bench needs
        # the monitor, so the loop bench imports none of it.
        import monitor
        high, low = monitor.thresholds(setup)
        self.vmon = (low, high)
        self.clock.lap("monitor")

        band = predicted_band(self.table, setup.target)
        self.band = centred_band(band, self.curve, self.table, setup.target, *self.vmon)
        self.vlock = self.band_curve(self.band).voltage_for(setup.target)
        log(f"  model  search band {band}, after centring band {self.band}, lock VCTRL {self.vlock:.4f} V")

    def band_curve(self, band):
        return self.curve.moved_to(self.table[band])

    def measure_blocks(self):
        """The oscillator, then the load, pump, lock slope and filter at the lock point; False without FB.

        A divider that gives no FB is a design failure, not a failed run: the
        bench then gives no figure, so every row of the bench fails.
        """
        try:
            self.measure_oscillator()
        except blocks.NoFeedback as error:
            log(f"no figure is given: the transistor divider gives no FB ({error})")
            return False
        self.measure_loop()
        return True

    def measure_loop(self):
        setup = self.setup
        # Keep the load run's 0.1 V ramp inside the window
        log("varactor load at the lock point")
        self.cload = blocks.load_run(setup, self.band, min(max(self.vlock, self.low + 0.05), self.high - 0.05))
        self.clock.lap("load")
        log("pump current over the window, ICP code 1")
        self.pump = blocks.pump_table(setup, ICP_DEFAULT, [self.low, self.vmid, self.high])
        self.clock.lap("pump")
        self.measure_lock_gain()
        log(f"pump switch-node sharing at the lock point, VCTRL {self.vlock:.4f} V")
        self.share = blocks.switch_share(setup, self.vlock)
        self.clock.lap("share")
        log("filter")
        self.filter = blocks.filter_values(setup)
        self.clock.lap("filter")
        log(f"  divider {self.div_delay * 1e12:.1f} ps  R {self.filter['r'] / 1e3:.2f} kohm"
            f"  C1 {self.filter['c1'] * 1e12:.2f} pF  C2 {self.filter['c2'] * 1e15:.0f} fF"
            f" and {self.filter['side'] * 1e15:.0f} fF on the pump side")

    def measure_lock_gain(self):
        """Slope of the transistor pump's charge at the lock VCTRL, and its share of the long-pulse current."""
        log(f"detector and pump gain at the lock point, VCTRL {self.vlock:.4f} V")
        guess = float(np.interp(self.vlock, self.pump["vctrl"], self.pump["zero_skew"]))
        self.lock = blocks.lock_gain(self.setup, self.vlock, guess, ICP_DEFAULT)
        self.long_current = long_pulse_current(self.pump, self.vlock)
        self.gain_ratio = self.lock["slope"] / self.long_current
        log(f"  lock   long-pulse current {self.long_current * 1e6:.2f} uA, slope {self.gain_ratio:.2f} times it")
        self.clock.lap("lock slope")

    def measure_drift(self, band):
        """Signed tracking margin at each far temperature for the band, and the model's drift to it."""
        setup = self.setup
        calibrated = self.band_curve(band)
        results = []
        for temperature in far_temperatures(self.temperature):
            log(f"band {band} at {temperature:g} C, settled runs about the VCTRL it needs")
            vctrl = far_voltage(lambda voltage: blocks.settled_point(setup, band, voltage, temperature),
                                calibrated, setup.target, (self.low - FAR_REACH, self.high + FAR_REACH))
            margin = float(min(vctrl - self.low, self.high - vctrl))
            drift = float(setup.target / calibrated.frequency(vctrl) - 1)
            log(f"  {temperature:g} C  needs VCTRL {vctrl:.4f} V  margin {margin * 1e3:+.1f} mV"
                f"  model drift {100 * drift:+.3f}%")
            results.append((temperature, margin, vctrl, drift))
        self.clock.lap("drift")
        return results

    def parameters(self, drifts):
        setup = self.setup
        parameters = base_parameters(setup.vdd, setup.fref)
        parameters.update(oscillator_parameters(self.table, self.curve))
        parameters.update(pump_parameters(self.pump["vctrl"], self.pump["up"], self.pump["down"]))
        parameters.update({"overlap": self.pump["overlap"], "r_filter": self.filter["r"], "c1": self.filter["c1"],
                           "c2": self.filter["c2"] + self.filter["side"], "vmon_low": self.vmon[0],
                           "vmon_high": self.vmon[1], "div_delay": self.div_delay, "cload": self.cload})
        parameters["gain_ratio"] = self.gain_ratio
        parameters.update(share_parameters(self.share))
        parameters["loop_delay"] = self.div_delay + self.pump["charge_delay"]
        parameters["kick_current"], parameters["kick_time"] = edge_charge(self.pump, self.vlock, self.lock["slope"])

        # Start FB low, 0.4 of a period before its first rising edge
        parameters["phase_start"] = -0.4 + self.div_delay * setup.fref
        schedule, self.hold_windows = drift_schedule([drift for _, _, _, drift in drifts])
        parameters.update(schedule)
        parameters["stop_time"] = schedule["drift_t5"]
        return parameters

    def run(self, drifts):
        parameters = match_zero(self.setup.directory, self.parameters(drifts), self.lock)
        comments = [f"txpll model at {self.setup.corner}, {self.setup.fref / 1e6:.3f} MHz,"
                    f" written by model/behaviour.py"]
        log(f"model from reset, {parameters['stop_time'] * 1e6:.1f} us, drift after {DRIFT_START * 1e6:.0f} us")
        table, cpu = run_model(self.setup.directory, parameters, comments, [(CTRL, CTRL_ENABLE | CTRL_AUTO_RECAL)])
        self.parameters_used = parameters
        return table, cpu

    def drift_failures(self, table, edges, error):
        """Reasons that the drift run lost lock: LOCK falling, the sticky flag, or a cycle slip."""
        time = table["time"]
        after = time >= DRIFT_START
        reasons = []
        if np.any(table["v(lock)"][after] < 0.5):
            reasons.append("LOCK fell")
        if np.any(table["v(rd1)"][after] > 0.5):
            reasons.append("the sticky flag set")
        late = edges >= DRIFT_START
        if np.any(np.abs(error[late]) > SLIP_SHARE / self.setup.fref):
            reasons.append("the phase error left a quarter period")
        for start, stop in self.hold_windows:
            inside = (time >= start) & (time <= stop)
            vctrl = table["v(vctrl)"][inside]
            if len(vctrl) and (vctrl.max() > self.high + GUARD / 2 or vctrl.min() < self.low - GUARD / 2):
                reasons.append("VCTRL ran out of the window")
                break
        return reasons

    def figures(self, table):
        return model_figures(self.parameters_used, table, DRIFT_START)

    def run_locked(self, drifts):
        """Run the model, again with the gain and drift of the band it chose if that differs.

        Returns the table, its figures, the drift results of the band in use
        and the model's CPU time.
        """
        table, cpu = self.run(drifts)
        result = self.figures(table)
        self.clock.lap("model")
        if result["band"] != self.band:
            log(f"the model locked on band {result['band']}, not {self.band}: gain and drift measured again for it")
            self.band = result["band"]
            self.vlock = self.band_curve(self.band).voltage_for(self.setup.target)
            self.measure_lock_gain()
            drifts = self.measure_drift(self.band)
            table, extra = self.run(drifts)
            cpu += extra
            result = self.figures(table)
            self.clock.lap("model")
        return table, result, drifts, cpu


def bench_model():
    """Block runs at the corner, then the model from reset to lock and through the temperature drift."""
    setup = blocks.Setup.from_environment()
    os.makedirs(setup.directory, exist_ok=True)
    if not os.environ.get("SIGNOFF_TEMP"):
        raise SimulationError("not set: SIGNOFF_TEMP")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    log(f"model bench at {setup.corner}, fref {setup.fref / 1e6:.3f} MHz, vdd {setup.vdd:g} V, {temperature:g} C")
    bench = ModelBench(setup, temperature)

    if not bench.measure_blocks():
        return
    drifts = bench.measure_drift(bench.band)
    # Start the spur runs at the zero charge and slope of the lock scan, so that
    # the first run lands near zero charge and no third run is needed
    log("reference spur from the transistor detector, pump and filter")
    ripple = blocks.reference_spur(setup, bench.vlock, bench.cload, bench.lock["zero_skew"], bench.lock["slope"],
                                   bench.filter)["amplitude"]
    bench.clock.lap("spur")
    blocks_cpu = bench.clock.total

    report(bench, drifts, ripple, blocks_cpu)


def report(bench, drifts, ripple, blocks_cpu):
    """Run the model, again with the drift of the band it chose if that differs, and print its figures."""
    setup = bench.setup
    compile_oscillator(setup.directory)
    build_logic(setup.directory, setup.corner)
    table, result, drifts, model_cpu = bench.run_locked(drifts)
    log(f"  model CPU {model_cpu:.1f} s")
    failures = bench.drift_failures(table, result["edges"], result["error"])

    # Check the model's own detector and pump against the transistors' slope
    log(f"model detector and pump at VCTRL {bench.lock['vctrl']:.4f} V, against the transistors' slope")
    model_lock = model_lock_gain(setup.directory, bench.parameters_used, bench.lock["vctrl"])
    log(f"  model  zero charge at {model_lock['zero_skew'] * 1e12:.2f} ps  slope {model_lock['slope'] * 1e3:.3f}"
        f" fC/ps, {model_lock['slope'] / bench.lock['slope']:.3f} of the transistors'  CPU {model_lock['cpu']:.1f} s")
    bench.clock.lap("model pump check")

    # Print the figures, each from the model fitted at this corner
    if result["lock"] is not None:
        print(f"bw_mhz = {result['bandwidth'] / 1e6:.3f}")
        print(f"pm_deg = {result['margin']:.2f}")
        print(f"lock_us = {result['lock'] * 1e6:.3f}")
        print(f"equations_bw_mhz = {result['continuous'][0] / 1e6:.3f}")
        print(f"equations_pm_deg = {result['continuous'][1]:.2f}")
    else:
        log("bw_mhz, pm_deg and lock_us are not given: LOCK did not rise, or the phase error did not settle,"
            " before the drift")
    print(f"slope_fc_per_ps = {bench.lock['slope'] * 1e3:.4f}")
    print(f"gain_ratio = {bench.gain_ratio:.3f}")
    print(f"zero_skew_ps = {bench.lock['zero_skew'] * 1e12:.2f}")
    print(f"long_pulse_ua = {bench.long_current * 1e6:.2f}")
    print(f"share_ff = {bench.share['share'] * 1e15:.1f}")
    print(f"dummy_fn_mhz = {bench.share['fn'] / 1e6:.1f}")
    print(f"dummy_zeta = {bench.share['damping']:.2f}")
    print(f"dummy_offset_mv = {bench.share['offset'] * 1e3:.2f}")
    if result["lock"] is not None:
        for code, (bandwidth, margin) in enumerate(result["codes"]):
            print(f"bw_code{code}_mhz = {bandwidth / 1e6:.3f}")
            print(f"pm_code{code}_deg = {margin:.2f}")
        for code, (bandwidth, margin) in enumerate(result["continuous_codes"]):
            print(f"equations_bw_code{code}_mhz = {bandwidth / 1e6:.3f}")
            print(f"equations_pm_code{code}_deg = {margin:.2f}")
    print(f"loop_delay_ps = {result['delay'] * 1e12:.1f}")
    print(f"charge_delay_ps = {bench.pump['charge_delay'] * 1e12:.1f}")
    print(f"model_slope_fc_per_ps = {model_lock['slope'] * 1e3:.4f}")
    print(f"model_slope_share = {model_lock['slope'] / bench.lock['slope']:.3f}")
    print(f"model_zero_skew_ps = {model_lock['zero_skew'] * 1e12:.2f}")
    print(f"skew_offset_ps = {bench.parameters_used['skew_offset'] * 1e12:.2f}")
    kvco = float(bench.band_curve(bench.band).slope(bench.vlock))
    print(f"spur_dbc = {measure.spur_dbc(kvco, ripple, setup.fref):.2f}")
    worst = min(margin for _, margin, _, _ in drifts)
    if failures:
        log("the drift run lost lock (" + ", ".join(failures) + "), so track_margin_mv fails")
        worst = min(worst, -1e-3)
    print(f"track_margin_mv = {worst * 1e3:.1f}")
    for temperature_far, margin, vctrl, drift in drifts:
        label = f"{temperature_far:g}".replace("-", "m")
        print(f"track_vctrl_{label}_v = {vctrl:.4f}")
    print(f"band = {result['band']}")
    print(f"vctrl_v = {result['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {result['kvco'] / 1e6:.1f}")
    print(f"icp_code = {result['icp_code']}")
    print(f"icp_ua = {result['icp'] * 1e6:.2f}")
    print(f"c2_total_ff = {result['c2_total'] * 1e15:.1f}")
    print(f"cload_ff = {bench.cload * 1e15:.1f}")
    print(f"overlap_ps = {bench.pump['overlap'] * 1e12:.1f}")
    print(f"div_delay_ps = {bench.div_delay * 1e12:.1f}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"cpu_s = {bench.clock.total:.1f}")
    stages = dict(bench.clock.stages)
    stages["builds"] = stages["model"] - model_cpu
    stages["model"] = model_cpu
    log("CPU by stage: " + ", ".join(f"{name} {value:.1f} s" for name, value in stages.items()))


# Phase step from lock, for the loop bench

def step_parameters(setup, fit, vctrl, step, pump, lock, share, filter_values, stop):
    """The model with the band and ICP code fixed, started at VCTRL with FB leading or lagging by the step.

    The fitted oscillator's curve is written about VMID for every band, and
    FB starts 0.4 of its period before its first rising edge, which the
    reference then follows by minus the step. The pump's charge packet
    takes the slope at the lock point from lock (lock_gain), and its
    switch nodes the share (blocks.switch_share).
    """
    vmid = setup.vdd / 2
    offset = fit.vfit - vmid
    gain = fit.gain - 2 * fit.curve * offset
    fmid = fit.freq_fit - gain * offset - fit.curve * offset ** 2
    parameters = base_parameters(setup.vdd, setup.fref)
    parameters.update({f"f{band}": fmid for band in range(blocks.BANDS)})
    parameters.update({"fit_freq": fmid, "kvco": gain, "kvco_curve": fit.curve, "division": fit.division,
                       "div_delay": 0.0, "cload": fit.cload, "logic": 0, "vctrl_start": vctrl,
                       "overlap": pump["overlap"], "r_filter": filter_values["r"], "c1": filter_values["c1"],
                       "c2": filter_values["c2"] + filter_values["side"], "vmon_low": vmid - 0.1, "vmon_high": vmid + 0.1,
                       "stop_time": stop})
    parameters.update(dict(zip(["fixed_b3", "fixed_b2", "fixed_b1", "fixed_b0"], blocks.band_bits(fit.band))))
    parameters.update(pump_parameters(pump["vctrl"], pump["up"], pump["down"]))
    parameters["gain_ratio"] = lock["slope"] / long_pulse_current(pump, lock["vctrl"])
    parameters["kick_current"], parameters["kick_time"] = edge_charge(pump, lock["vctrl"], lock["slope"])
    parameters.update(share_parameters(share))
    first_edge = -parameters["phase_start"] * fit.division / model_frequency(parameters, vctrl)
    parameters["ref_delay"] = first_edge - step - REFERENCE_EDGE / 2
    if parameters["ref_delay"] <= 0:
        raise measure.MeasureError(f"a step of {step * 1e12:.0f} ps leaves no room for the reference")
    return parameters


def model_frequency(parameters, vctrl):
    offset = vctrl - parameters["vmid"]
    return parameters["fit_freq"] + parameters["kvco"] * offset + parameters["kvco_curve"] * offset ** 2


def step_run(directory, parameters):
    """Phase-error trajectory of the model's step run, one value a reference cycle."""
    table, cpu = run_model(directory, parameters, ["txpll model, phase step from lock, written by model/loop.py"])
    edges, error = phase_errors(table["time"], table["v(phase)"], parameters["fref"], parameters["ref_delay"],
                                parameters["div_delay"])
    return edges, error, cpu


# Typical include for the logic bench, and a model run from it

TYPICAL_INCLUDE = os.path.join(ROOT, "model", "typical.inc")
TYPICAL_RUN = os.path.join(ROOT, "build", "model_typical")
TYPICAL_STOP = 20e-6


def idle_include(source, target, command, run):
    """Copy a bench's include with the stimulus idle and a 20 us run, naming its generator."""
    parameters = read_include(source)
    parameters.update(stimulus_idle())
    parameters["stop_time"] = TYPICAL_STOP
    write_include(target, parameters,
                  ["txpll behavioural model parameters, generated: do not edit",
                   f"Generator: {command}",
                   f"Run: {run}",
                   "Stimulus idle, 20 us from reset (model/behaviour.py idle-include)"])


def run_typical(include=TYPICAL_INCLUDE, directory=TYPICAL_RUN):
    """The model from reset with the logic, from a committed include, and its figures."""
    parameters = read_include(include)
    os.makedirs(directory, exist_ok=True)
    log(f"model from reset with {os.path.relpath(include, ROOT)}, {parameters['stop_time'] * 1e6:.0f} us")
    compile_oscillator(directory)
    build_logic(directory, "tt")
    table, cpu = run_model(directory, parameters, [f"copy of {os.path.relpath(include, ROOT)}"],
                           [(CTRL, CTRL_ENABLE | CTRL_AUTO_RECAL)])
    result = model_figures(parameters, table, parameters["stop_time"])
    if result["lock"] is not None:
        print(f"lock_us = {result['lock'] * 1e6:.3f}")
    print(f"band = {result['band']}")
    print(f"vctrl_v = {result['vctrl']:.4f}")
    print(f"bw_mhz = {result['bandwidth'] / 1e6:.3f}")
    print(f"pm_deg = {result['margin']:.2f}")
    print(f"model_cpu_s = {cpu:.1f}")
    return 0 if result["lock"] is not None else 1


USAGE = """usage: behaviour.py typical [INCLUDE]
       behaviour.py idle-include SOURCE TARGET COMMAND RUN"""


def main(argv):
    try:
        if argv[1:2] == ["typical"] and len(argv) <= 3:
            return run_typical(*[os.path.abspath(path) for path in argv[2:]])
        if argv[1:2] == ["idle-include"] and len(argv) == 6:
            idle_include(*argv[2:])
            return 0
    except (SimulationError, measure.MeasureError, OSError) as error:
        log(f"error: {error}")
        return 1
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
