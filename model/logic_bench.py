#!/usr/bin/env python3
# Logic bench around the loop model

import argparse
import inspect
import math
import numbers
import os
import re
import resource
import shutil
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import behaviour  # noqa: E402
import cosim  # noqa: E402
import measure  # noqa: E402
from blocks import log  # noqa: E402
from cosim import BenchError, build_logic, phase_window_ps, run_logged  # noqa: E402,F401
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "model", "txpll_model.sp")
OSCILLATOR = os.path.join(ROOT, "model", "vco.va")
INCLUDE = os.path.join(ROOT, "model", "typical.inc")
RESET_TEST = os.path.join(ROOT, "tb", "txpll_ctrl_reset_tb.sv")
REGISTER_TEST = os.path.join(ROOT, "tb", "txpll_ctrl_register_tb.sv")

WORKERS = 4
DIVISION = 32

# Logic sequence in control cycles, as rtl/txpll_ctrl.sv runs it
START_CYCLES = 112
TRIAL_CYCLES = 16 + 256
SETTLE_CYCLES = 16
WINDOW_CYCLES = 32
TIMEOUT_WINDOWS = 20
TRIES = 2
TARGET = 256

# Register map
CTRL, STATUS, BAND, ICP, COUNT_LO = 0x0, 0x1, 0x2, 0x3, 0x5
ENABLE, MANUAL_BAND, MANUAL_ICP, AUTO_RECAL, RESTART = 0x01, 0x02, 0x04, 0x08, 0x10

# Bus timing. rst_n rises at RESET_RELEASE, and the release reaches the
# control clock two REFCK edges later.
RESET_RELEASE = 10e-9
WRITE_PERIODS = 2

# Output grid of the model for this bench: the logic is read, not the phase
OUT_STEP = 2e-9

LOCK_LIMIT = 20e-6
OSCILLATOR_STOPPED_GHZ = 8.64

# Cases that must lock take the shortest window of their corner, and cases
# that must not lock the longest. Most cases here must lock, and the typical
# cases that must not lock are held 0.1% off or more, far outside either end.
TYPICAL_WINDOW_PS = phase_window_ps("tt")


# Parameter include

def read_include(path):
    """Parameters of a .param include, in file order."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    parameters = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
        if not match:
            raise BenchError(f"{path}:{number}: not a .param line: {line!r}")
        try:
            parameters[match.group(1).lower()] = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"{path}:{number}: garbled value {match.group(2)!r}") from error
    for name in ["fref", "vdd", "division", "ref_delay"] + [f"f{band}" for band in range(16)]:
        if name not in parameters:
            raise BenchError(f"{path}: no parameter {name}")
    if parameters["division"] != DIVISION:
        raise BenchError(f"{path}: division {parameters['division']:g}, the logic counts for {DIVISION}")
    return parameters


def write_include(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f".param {name}={value:.12g}\n")


# Sequence times

class Sequence:
    """When the logic takes each step at one reference, from the reset release."""

    def __init__(self, fref, ref_delay=0.0):
        self.fref = fref
        self.ref_period = 1.0 / fref
        self.cycle = 2.0 / fref
        # Two REF edges of reset release, then the first control edge
        first_edge = ref_delay + math.ceil((RESET_RELEASE - ref_delay) * fref) / fref
        self.clock_start = first_edge + 2 * self.ref_period
        self.search = self.clock_start + START_CYCLES * self.cycle
        self.window = WINDOW_CYCLES * self.cycle

    def trial(self, index):
        """Start and end of the count window of trial index (0 to 4)."""
        start = self.search + (index * TRIAL_CYCLES + SETTLE_CYCLES) * self.cycle
        return start, start + 256 * self.cycle

    def pump_enable(self, windows=4):
        return self.search + (windows * TRIAL_CYCLES + 1) * self.cycle


def band_counts(parameters, fref):
    """Count each band would give over a search window at VMID."""
    target = DIVISION * fref
    return [TARGET * parameters[f"f{band}"] / target for band in range(16)]


def binary_search(counts):
    """Band the logic should pick from true counts, and the trials it runs."""
    result, trials = 0, []
    for bit in (8, 4, 2, 1):
        trial = result | bit
        trials.append(trial)
        if counts[trial] <= TARGET:
            result = trial
    return result, trials


# Register bus

def bus_vectors(writes, fref, ref_delay, stop_time, reads=()):
    """d_source lines for rst_n and the bus, and the spans in which STATUS is not on it.

    Each write is (time, address, data) and each read (start, end, address).
    The bus rests on STATUS.
    """
    period = 1.0 / fref

    def state(rst_n, write, address, data):
        bits = [rst_n, write] + [(address >> bit) & 1 for bit in (3, 2, 1, 0)]
        bits += [(data >> bit) & 1 for bit in range(7, -1, -1)]
        return " ".join(f"{bit}s" for bit in bits)

    def after_edge(when):
        # A quarter period after a REF rising edge, away from the control edge
        return ref_delay + math.ceil((when - ref_delay) / period) * period + period / 4

    spans = [(after_edge(when), after_edge(when) + WRITE_PERIODS * period, address, data, 1)
             for when, address, data in writes]
    spans += [(after_edge(start), after_edge(end), address, 0, 0) for start, end, address in reads]
    spans.sort()

    lines = [f"0 {state(0, 0, STATUS, 0)}", f"{RESET_RELEASE:.9e} {state(1, 0, STATUS, 0)}"]
    last = RESET_RELEASE
    for start, end, address, data, write in spans:
        if start <= last + period:
            raise BenchError(f"bus access at {start:.3e} s overlaps the one before")
        if end >= stop_time:
            raise BenchError(f"bus access at {start:.3e} s ends after the run")
        lines.append(f"{start:.9e} {state(1, write, address, data)}")
        lines.append(f"{end:.9e} {state(1, 0, STATUS, 0)}")
        last = end
    return "\n".join(lines) + "\n", [(start, end) for start, end, *_ in spans]


# Reading a run

class Run:
    """Logic outputs of one model run."""

    def __init__(self, table, vdd, other_spans=()):
        self.time = table["time"]
        self.lock = table["v(lock)"] > 0.5
        self.force = table["v(force)"] > 0.5
        self.icp = 2 * (table["v(icp1)"] > 0.5) + (table["v(icp0)"] > 0.5)
        self.band = sum((table[f"v(b{bit})"] > vdd / 2).astype(int) << bit for bit in range(4))
        self.rdata = sum((table[f"v(rd{bit})"] > 0.5).astype(int) << bit for bit in range(8))
        self.vctrl = table["v(vctrl)"]
        self.phase = table["v(phase)"]

        # STATUS is on the bus except while an access drives another address
        self.status_valid = np.ones_like(self.time, dtype=bool)
        for start, end in other_spans:
            self.status_valid &= ~((self.time >= start) & (self.time <= end + 20e-9))

    @classmethod
    def read(cls, path, vdd, other_spans=()):
        names = ["time", "v(lock)", "v(force)", "v(icp1)", "v(icp0)", "v(vctrl)", "v(phase)"]
        names += [f"v(b{bit})" for bit in range(4)] + [f"v(rd{bit})" for bit in range(8)]
        return cls(measure.read_table(path, names), vdd, other_spans)

    def status(self, bit):
        """STATUS bit over time, False where the bus shows another register."""
        return self.status_valid & (((self.rdata >> bit) & 1) == 1)

    def first(self, signal, after=0.0):
        """First time at or after 'after' at which signal is set, or None."""
        index = np.flatnonzero(signal & (self.time >= after))
        return float(self.time[index[0]]) if len(index) else None

    def at(self, signal, when):
        index = np.searchsorted(self.time, when)
        if index >= len(self.time):
            raise MeasureError(f"no sample at {when:.3e} s")
        return signal[index]

    def slip(self, fref, start):
        """FB cycles gained on REF from 'start' to the end of the run."""
        if start >= self.time[-1]:
            raise MeasureError(f"no samples after {start:.3e} s")
        phase = np.interp([start, self.time[-1]], self.time, self.phase)
        return float(phase[1] - phase[0] - fref * (self.time[-1] - start))

    def falls(self, signal, after=0.0):
        changes = np.flatnonzero(np.diff(signal.astype(int)) == -1) + 1
        return [float(self.time[i]) for i in changes if self.time[i] >= after]


def parse_figure(text, name):
    """Value of a 'name = number' line, or an error when there is none or several."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of {name} in the output")
    try:
        return float(values[0])
    except ValueError as error:
        raise BenchError(f"{name}: garbled value {values[0]!r}") from error


# Case checks

class Checks:
    """Collects the failed checks of one case."""

    def __init__(self, name):
        self.name = name
        self.failed = []
        self.notes = []

    def expect(self, condition, message):
        if not condition:
            self.failed.append(message)
        return condition

    def note(self, message):
        self.notes.append(message)


def us(value):
    return "never" if value is None else f"{value * 1e6:.2f} us"


def check_locks(run, checks, before):
    """LOCK set before 'before' and held, no flag and no CAL_FAIL; return the lock time."""
    locked = run.first(run.lock)
    checks.note(f"LOCK at {us(locked)}")
    checks.expect(locked is not None and locked < before, f"LOCK at {us(locked)}, wanted before {us(before)}")
    if locked is not None:
        fell = run.falls(run.lock, locked)
        checks.expect(not fell, f"LOCK fell at {us(fell[0] if fell else None)}")
    flagged = run.first(run.status(1))
    checks.expect(flagged is None, f"loss-of-lock flag at {us(flagged)}")
    failed = run.first(run.status(3))
    checks.expect(failed is None, f"CAL_FAIL at {us(failed)}")
    return locked


def check_cal_fail(run, checks):
    """CAL_FAIL set, loop left open (force high) from then on, LOCK never set."""
    failed = run.first(run.status(3))
    checks.note(f"CAL_FAIL at {us(failed)}")
    checks.expect(failed is not None, "no CAL_FAIL")
    if failed is not None:
        checks.expect(bool(np.all(run.force[run.time >= failed])), "force released after CAL_FAIL")
    locked = run.first(run.lock)
    checks.expect(locked is None, f"LOCK at {us(locked)}")
    return failed


def check_loss(run, checks, start, deadline):
    """Locked at 'start', then LOCK falls and the flag sets by 'deadline'."""
    checks.expect(bool(run.at(run.lock, start)), f"not locked at {us(start)} when the disturbance starts")
    fell = run.falls(run.lock, start)
    fell = fell[0] if fell else None
    flagged = run.first(run.status(1), start)
    checks.note(f"LOCK fell at {us(fell)}, flag at {us(flagged)}, deadline {us(deadline)}")
    checks.expect(fell is not None and fell <= deadline, f"LOCK fell at {us(fell)}, wanted by {us(deadline)}")
    checks.expect(flagged is not None and flagged <= deadline, f"flag at {us(flagged)}, wanted by {us(deadline)}")
    return fell


def check_band_at_lock(run, checks, before, band):
    """LOCK as check_locks, on the given band."""
    locked = check_locks(run, checks, before)
    if locked is not None:
        found = run.at(run.band, locked)
        checks.expect(found == band, f"locked on band {found}, wanted {band}")


def check_trial_cut_short(run, checks, band, count):
    """CAL_FAIL after FB stops during the second trial, which would clear its bit with FB running."""
    checks.expect(count > TARGET, f"set-up: the second trial (band {band}) keeps its bit with FB running")
    check_cal_fail(run, checks)


def check_held_pump(run, checks, timing, pump, timeout):
    """No LOCK, pump enabled at 'pump', flag and a new search at the time-out, then CAL_FAIL after every try."""
    locked = run.first(run.lock)
    checks.expect(locked is None, f"LOCK at {us(locked)}")
    released = run.first(~run.force, pump - 10 * timing.cycle)
    checks.expect(released is not None and abs(released - pump) < 4 * timing.cycle,
                  f"pump enabled at {us(released)}, due at {us(pump)}")
    flagged = run.first(run.status(1))
    checks.note(f"flag at {us(flagged)}, time-out due at {us(timeout)}")
    checks.expect(flagged is not None and abs(flagged - timeout) < timing.window,
                  f"flag at {us(flagged)}, time-out due at {us(timeout)}")
    searched = run.first(run.force, timeout - timing.window)
    checks.note(f"new search at {us(searched)}")
    checks.expect(searched is not None and searched < timeout + timing.window,
                  f"new search at {us(searched)}, wanted at the time-out")
    check_cal_fail(run, checks)
    tries = len(run.falls(run.force))
    checks.expect(tries == TRIES, f"{tries} tries before CAL_FAIL, wanted {TRIES}")


def check_slow_window(run, checks, timing, vdd, pump, hold, timeout, wanted_slip):
    """No LOCK through a whole pass of the detector from up to down pulses, loop kept closed, flag at the time-out."""
    slip = run.slip(timing.fref, hold)
    checks.note(f"FB gained {slip:.3f} cycles on REF under the hold, {wanted_slip:.3f} wanted")
    checks.expect(slip >= wanted_slip, f"set-up: FB gained {slip:.3f} cycles, not a whole pass")
    held = run.time >= hold
    high = run.first(held & (run.vctrl > vdd - 0.35))
    low = run.first(held & (run.vctrl < 0.35), high or 0.0)
    checks.note(f"VCTRL at the top at {us(high)}, at the bottom at {us(low)}")
    checks.expect(high is not None and low is not None,
                  "set-up: VCTRL did not run from the top of the window to its bottom, so the detector did not"
                  " pass from up to down pulses")
    locked = run.first(run.lock)
    checks.expect(locked is None, f"LOCK at {us(locked)}")
    released = run.first(~run.force, pump - 10 * timing.cycle)
    checks.expect(released is not None and abs(released - pump) < 4 * timing.cycle,
                  f"pump enabled at {us(released)}, due at {us(pump)}")
    if released is not None:
        checks.expect(not np.any(run.force[run.time > released + 20e-9]), "loop opened again")
    flagged = run.first(run.status(1))
    checks.note(f"flag at {us(flagged)}, time-out due at {us(timeout)}")
    checks.expect(flagged is not None and abs(flagged - timeout) < timing.window,
                  f"flag at {us(flagged)}, time-out due at {us(timeout)}")


def check_relock(run, checks, timing, start, deadline):
    """Loss of lock by 'deadline', then a new search and LOCK again within the limit, no CAL_FAIL."""
    check_loss(run, checks, start, deadline)
    searched = run.first(run.force, start)
    again = run.first(run.lock, start + 2 * timing.window)
    checks.note(f"new search at {us(searched)}, LOCK again at {us(again)}")
    checks.expect(searched is not None, "no new search")
    checks.expect(again is not None and again - start < LOCK_LIMIT, f"LOCK again at {us(again)}")
    failed = run.first(run.status(3))
    checks.expect(failed is None, f"CAL_FAIL at {us(failed)}")


def check_manual(run, checks, timing, written, selected, band, icp):
    """Band and ICP written early act only once CTRL selects them, and the loop still locks."""
    before = (run.time > written + 20e-9) & (run.time < selected)
    checks.expect(bool(np.all(run.icp[before] == 1)), "ICP changed before CTRL selected it")
    checks.expect(bool(np.all(run.band[before] == 0)), "band changed before CTRL selected it")
    after = run.time > selected + 20e-9
    checks.expect(bool(np.all(run.icp[after] == icp)), f"ICP not {icp} while selected")
    checks.expect(bool(np.all(run.band[after] == band)), f"band not {band} while selected")
    released = run.first(~run.force)
    checks.expect(released is not None and released < timing.search + 4 * timing.cycle,
                  f"pump enabled at {us(released)}, after a search")
    check_locks(run, checks, LOCK_LIMIT)


def check_restart(run, checks, timing, start):
    """LOCK falls on a restart at 'start', a new search runs and LOCK returns with no flag."""
    checks.expect(bool(run.at(run.lock, start)), f"not locked at {us(start)}")
    fell = run.falls(run.lock, start)
    checks.expect(bool(fell) and fell[0] < start + 10 * timing.cycle, "LOCK held after restart")
    searched = run.first(run.band == 8, start)
    again = run.first(run.lock, start + 10 * timing.cycle)
    checks.note(f"search from {us(searched)}, LOCK again at {us(again)}")
    checks.expect(searched is not None, "no new search after restart")
    checks.expect(again is not None and again - start < LOCK_LIMIT, f"LOCK again at {us(again)}")
    flagged = run.first(run.status(1))
    checks.expect(flagged is None, f"loss-of-lock flag at {us(flagged)} on a restart")


def window_counts(run, timing, trials):
    """Counts read from COUNT_LO after each trial, as band: count."""
    counts = {}
    for index, band in enumerate(trials):
        low = int(run.at(run.rdata, timing.trial(index)[1] + 4 * timing.cycle))
        counts[band] = low if low >= 128 else 256 + low
    return counts, ", ".join(f"band {band}: {count}" for band, count in counts.items())


def check_centring(run, checks, pump, picked):
    """One band move toward VMID after pump enable at 'pump', before LOCK."""
    locked = run.first(run.lock)
    span = (run.time > pump + 50e-9) & (run.time < (locked or run.time[-1]))
    moves = [int(band) for band in run.band[span][np.flatnonzero(np.diff(run.band[span])) + 1]]
    checks.note(f"bands after pump enable {moves}")
    checks.expect(moves == [picked + 1], f"band moves {moves} before LOCK, wanted one move to {picked + 1}")


def check_tie(run, checks, timing, trials, band):
    """Counts of 255 and 257 on bands 'band' and the next, the lower taken, one centring move, LOCK."""
    counts, note = window_counts(run, timing, trials)
    checks.note("trial counts " + note)
    lower, upper = band, band + 1
    checks.expect(counts.get(lower) == 255 and counts.get(upper) == 257,
                  f"set-up: bands {lower} and {upper} read {counts.get(lower)} and {counts.get(upper)}, "
                  "not the tie 255 and 257")
    picked = int(run.at(run.band, timing.pump_enable() + 4 * timing.cycle))
    checks.note(f"band {picked} taken, band {lower} is the farther neighbour")
    checks.expect(picked == lower, f"band {picked} taken on the tie, wanted {lower}")
    check_centring(run, checks, timing.pump_enable(), lower)
    check_locks(run, checks, LOCK_LIMIT)


def check_fifth(run, checks, timing):
    """Every trial cleared and band 0 read 255 in a fifth window, band 0 taken, one centring move, LOCK."""
    counts, note = window_counts(run, timing, [8, 4, 2, 1, 0])
    checks.note("trial counts " + note)
    checks.expect(counts[0] == 255 and all(counts[band] > TARGET for band in (8, 4, 2, 1)),
                  "set-up: not every trial cleared, or band 0 did not read 255")
    picked = int(run.at(run.band, timing.pump_enable(5) + 4 * timing.cycle))
    checks.expect(picked == 0, f"band {picked} taken, wanted 0")
    check_centring(run, checks, timing.pump_enable(5), 0)
    check_locks(run, checks, LOCK_LIMIT)


# Cases

class Case:
    def __init__(self, name, fref, stop_time, check, arguments, writes, reads, stimulus, about, window):
        self.name = name
        self.fref = fref
        self.stop_time = stop_time
        self.check = check
        self.arguments = arguments
        self.writes = writes
        self.reads = reads
        self.stimulus = stimulus
        self.about = about
        self.window = window


# Case record fields and defaults
REQUIRED_FIELDS = ("name", "fref", "stop", "check", "about")
OPTIONAL_FIELDS = {"arguments": {}, "stimulus": {}, "writes": [], "reads": [], "window": TYPICAL_WINDOW_PS}

# Deck stimulus, idle in the include
STIMULUS = ["hold_ghz", "hold_start", "hold_stop", "stop_start", "stop_stop", "drift_1", "drift_2"]
STIMULUS += [f"drift_t{index}" for index in range(1, 6)]


def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def make_case(record):
    """Case from one record of the table; a garbled record raises BenchError."""
    if not isinstance(record, dict):
        raise BenchError(f"case record {record!r} is not a dict")
    name = record.get("name")
    if not (isinstance(name, str) and re.fullmatch(r"[\w.]+", name)):
        raise BenchError(f"case record with a garbled name {name!r}")
    unknown = set(record) - set(REQUIRED_FIELDS) - set(OPTIONAL_FIELDS)
    if unknown:
        raise BenchError(f"{name}: unknown fields {', '.join(sorted(unknown))}")
    missing = [field for field in REQUIRED_FIELDS if field not in record]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)}")
    fields = dict(OPTIONAL_FIELDS, **record)

    # Check reference, stop, window, description
    for field in ("fref", "stop"):
        if not (is_number(fields[field]) and fields[field] > 0):
            raise BenchError(f"{name}: {field} {fields[field]!r} is not a positive number")
    window = fields["window"]
    if not (isinstance(window, int) and not isinstance(window, bool)):
        raise BenchError(f"{name}: window {window!r} is not a whole number of ps")
    if not (isinstance(fields["about"], str) and fields["about"]):
        raise BenchError(f"{name}: no description")

    # Bind the check's arguments now, so that a wrong or missing one fails before any run
    check, arguments = fields["check"], fields["arguments"]
    if not callable(check):
        raise BenchError(f"{name}: check {check!r} is not a function")
    if not isinstance(arguments, dict):
        raise BenchError(f"{name}: arguments {arguments!r} are not a dict")
    try:
        inspect.signature(check).bind(None, None, **arguments)
    except TypeError as error:
        raise BenchError(f"{name}: {check.__name__} does not take {sorted(arguments)}: {error}") from error

    # Check stimulus and bus accesses
    stimulus = fields["stimulus"]
    if not isinstance(stimulus, dict):
        raise BenchError(f"{name}: stimulus {stimulus!r} is not a dict")
    for key, value in stimulus.items():
        if key not in STIMULUS:
            raise BenchError(f"{name}: {key!r} is no stimulus of the deck")
        if not is_number(value):
            raise BenchError(f"{name}: stimulus {key} = {value!r} is not a number")
    for field in ("writes", "reads"):
        for access in fields[field]:
            if not (isinstance(access, tuple) and len(access) == 3 and all(map(is_number, access))):
                raise BenchError(f"{name}: {field} entry {access!r} is not three numbers")

    return Case(name, fields["fref"], fields["stop"], check, dict(arguments), list(fields["writes"]),
                list(fields["reads"]), dict(stimulus), fields["about"], window)


def make_cases(records):
    """Cases from the records of a table, each name used once."""
    cases = [make_case(record) for record in records]
    names = [case.name for case in cases]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise BenchError(f"case names used more than once: {', '.join(repeated)}")
    return cases


def build_cases(parameters):
    return make_cases(case_table(parameters))


def case_table(parameters):
    """Every case of the bench as a record. Cases of equal stop time run in this order."""
    delay = parameters["ref_delay"]

    def timing(fref):
        return Sequence(fref, delay)

    def lock_stop(fref):
        """End of a run that must lock within the limit, two windows after it."""
        return LOCK_LIMIT + 2 * timing(fref).window

    def search_stop(fref):
        """End of a run that must end its first search in CAL_FAIL, four windows after a search of five trials."""
        return timing(fref).pump_enable(5) + 4 * timing(fref).window

    def held_ghz(fref, share):
        return DIVISION * fref * (1 + share) / 1e9

    typical = 225e6
    sequence = timing(typical)
    latency = 4 * sequence.cycle
    auto_recal = [(sequence.clock_start + 4 * sequence.cycle, CTRL, ENABLE | AUTO_RECAL)]
    locks = {"before": LOCK_LIMIT}

    # Band 0 just inside the margin, and beyond its reach by more than a count
    inside = parameters["f0"] / DIVISION / (257.6 / TARGET)
    beyond = parameters["f0"] / DIVISION / (262.0 / TARGET)

    # Disturbances start here, once the loop has had 16 windows from pump
    # enable to acquire and qualify
    after_lock = sequence.pump_enable() + 16 * sequence.window
    loss = {"start": after_lock, "deadline": after_lock + 2 * sequence.window + latency}

    # Feedback stopped through most of the second trial's count, where the
    # search would clear the trial bit. The short count keeps it instead.
    fb_fref = 234.375e6
    fb_timing = timing(fb_fref)
    fb_counts = band_counts(parameters, fb_fref)
    _, fb_trials = binary_search(fb_counts)
    second_start, second_end = fb_timing.trial(1)

    # Loop held off frequency from pump enable, with AUTO_RECAL. The run ends
    # two windows after the second try's time-out, which comes at the latest
    # after a search of five trials.
    pump = sequence.pump_enable()
    timeout = pump + TIMEOUT_WINDOWS * sequence.window
    held_stop = timeout + (5 * TRIAL_CYCLES + 1) * sequence.cycle + (TIMEOUT_WINDOWS + 2) * sequence.window

    # Loop held 0.05% off from pump enable with the longest slow window, on a
    # manual band so that no search or centring move comes first. The count
    # stays within a count through the qualification, so only the phase
    # condition can refuse LOCK. FB starts late and the hold makes it fast, so
    # the detector's up pulses shrink through zero into down pulses, the
    # longest pass through the window that a held loop makes (later passes
    # give down pulses alone). The run lasts until FB has gained one cycle and
    # two windows on REF.
    slow_fref = 234.375e6
    slow_timing = timing(slow_fref)
    slow_window = phase_window_ps("slow", longest=True)
    slow_share = 0.0005
    slow_counts = band_counts(parameters, slow_fref)
    slow_band = min(range(16), key=lambda band: abs(slow_counts[band] - TARGET))
    slow_pump = slow_timing.search
    slow_hold = slow_pump + 2 * slow_timing.cycle
    slow_timeout = slow_pump + TIMEOUT_WINDOWS * slow_timing.window
    slip_wanted = 1 + 2 * slow_window * 1e-12 * slow_fref
    slow_stop = slow_hold + slip_wanted / (slow_share * slow_fref) + 2 * slow_timing.window
    slow_written = slow_timing.clock_start + 40 * slow_timing.cycle

    # Loop held off frequency after lock. Two counts of slip, the window in
    # which they complete, and the synchroniser's latency.
    def loss_windows(share):
        return math.ceil(2 / (WINDOW_CYCLES * share)) + 1

    def loss_deadline(share):
        return after_lock + loss_windows(share) * sequence.window + latency

    # Loop held 0.05% off after lock with the longest slow window. Once LOCK
    # is set the logic watches only the accumulated count, so the phase window
    # neither hastens nor delays the loss. The hold slips 0.016 counts a
    # window, and two counts take 125 windows, so the deadline is 126 windows
    # and the synchroniser's latency after the hold starts (35.9 us at 225 MHz).
    slow_locked_share = 0.0005

    # Manual band and ICP, written during the start-up wait. The values
    # must not act until CTRL selects them.
    counts = band_counts(parameters, typical)
    manual = min(range(16), key=lambda band: abs(counts[band] - TARGET))
    written = sequence.clock_start + 40 * sequence.cycle
    selected = sequence.clock_start + 70 * sequence.cycle

    # Count tie between neighbours. The target sits between band R and the
    # next, placed so that R locks above the monitor's upper threshold and
    # needs the centring move. The trimmed windows read exactly 255 and 257, a
    # tie that the logic settles on the lower and farther band.
    tie = tie_setup(parameters)
    tie_timing = timing(tie["fref"])

    # Longest sequence: every trial clears, band 0 is counted in a fifth
    # window and then needs a centring move. Band 1 is trimmed to 257 and band
    # 0 to 255. Below 225 MHz every window is longer than at 225 MHz.
    fifth = fifth_setup(parameters)
    fifth_fref = fifth["fref"]
    fifth_timing = timing(fifth_fref)

    return [
        # Lock at both ends of the reference range, and with the shortest fast window
        dict(name="lock_225", fref=225e6, stop=lock_stop(225e6), check=check_locks, arguments=locks,
             about="reset to lock within 20 us"),
        dict(name="lock_234.375", fref=234.375e6, stop=lock_stop(234.375e6), check=check_locks, arguments=locks,
             about="reset to lock within 20 us"),
        dict(name="lock_fast_window", fref=typical, stop=lock_stop(typical), check=check_locks, arguments=locks,
             window=phase_window_ps("fast"), about="reset to lock within 20 us with the fast window"),
        dict(name="lock_fast_window_234.375", fref=234.375e6, stop=lock_stop(234.375e6), check=check_locks,
             arguments=locks, window=phase_window_ps("fast"),
             about="reset to lock within 20 us with the fast window"),

        # No band reaches 32 x 190 MHz
        dict(name="cal_fail_190", fref=190e6, stop=search_stop(190e6), check=check_cal_fail,
             about="CAL_FAIL, loop open"),

        # Band 0 just inside its reach, and beyond it
        dict(name="band0_inside", fref=inside, stop=lock_stop(inside), check=check_band_at_lock,
             arguments={"before": LOCK_LIMIT, "band": 0}, about="band 0 reads 257.6 counts, locks"),
        dict(name="band0_beyond", fref=beyond, stop=search_stop(beyond), check=check_cal_fail,
             about="band 0 reads 262 counts, CAL_FAIL"),

        # Feedback stopped while locked, and during the search
        dict(name="fb_stopped_locked", fref=typical, stop=after_lock + 3e-6, check=check_loss, arguments=loss,
             stimulus={"stop_start": after_lock, "stop_stop": 1.0}, about="LOCK falls within 2 windows"),
        dict(name="fb_stopped_search", fref=fb_fref, stop=search_stop(fb_fref), check=check_trial_cut_short,
             arguments={"band": fb_trials[1], "count": fb_counts[fb_trials[1]]},
             stimulus={"stop_start": second_start + 20 * fb_timing.cycle, "stop_stop": second_end},
             about="CAL_FAIL"),

        # Oscillator stopped with the CML divider running free
        dict(name="osc_stopped_locked", fref=typical, stop=after_lock + 3e-6, check=check_loss, arguments=loss,
             stimulus={"hold_ghz": OSCILLATOR_STOPPED_GHZ, "hold_start": after_lock, "hold_stop": 1.0},
             about="FB near 270 MHz, LOCK falls"),
        dict(name="osc_stopped_search", fref=typical, stop=search_stop(typical), check=check_cal_fail,
             stimulus={"hold_ghz": OSCILLATOR_STOPPED_GHZ, "hold_start": sequence.search - 50e-9, "hold_stop": 1.0},
             about="FB near 270 MHz from the search, CAL_FAIL"),

        # Loop held off frequency from pump enable, and with the slow window
        *[dict(name=f"held_{share:.1%}_pump".replace("%", ""), fref=typical, stop=held_stop, check=check_held_pump,
               arguments={"timing": sequence, "pump": pump, "timeout": timeout}, writes=auto_recal,
               stimulus={"hold_ghz": held_ghz(typical, share), "hold_start": pump + 2 * sequence.cycle,
                         "hold_stop": 1.0},
               about=f"held {share:.1%} off from pump enable, AUTO_RECAL")
          for share in (0.001, 0.003, 0.005)],
        dict(name="held_0.05_slow_window", fref=slow_fref, stop=slow_stop, check=check_slow_window,
             arguments={"timing": slow_timing, "vdd": parameters["vdd"], "pump": slow_pump, "hold": slow_hold,
                        "timeout": slow_timeout, "wanted_slip": slip_wanted},
             writes=[(slow_written, BAND, slow_band),
                     (slow_written + 30 * slow_timing.cycle, CTRL, ENABLE | MANUAL_BAND)],
             stimulus={"hold_ghz": held_ghz(slow_fref, slow_share), "hold_start": slow_hold, "hold_stop": 1.0},
             window=slow_window, about="held 0.05% off on a manual band with the slow window, no LOCK"),

        # Loop held off frequency after lock, and with the slow window
        *[dict(name=f"held_{share:.1%}_locked".replace("%", ""), fref=typical, stop=loss_deadline(share) + 1e-6,
               check=check_loss, arguments={"start": after_lock, "deadline": loss_deadline(share)},
               stimulus={"hold_ghz": held_ghz(typical, share), "hold_start": after_lock, "hold_stop": 1.0},
               about=f"held {share:.1%} off after lock, loss within {loss_windows(share)} windows")
          for share in (0.001, 0.003, 0.005)],
        dict(name="held_0.05_locked_slow_window", fref=typical, stop=loss_deadline(slow_locked_share) + 1e-6,
             check=check_loss, arguments={"start": after_lock, "deadline": loss_deadline(slow_locked_share)},
             stimulus={"hold_ghz": held_ghz(typical, slow_locked_share), "hold_start": after_lock, "hold_stop": 1.0},
             window=slow_window,
             about=f"held 0.05% off after lock with the slow window, loss within {loss_windows(slow_locked_share)}"
                   " windows"),

        # AUTO_RECAL relocks after FB stops for 150 ns, which is over before the new search counts
        dict(name="auto_recal_relock", fref=typical, stop=after_lock + 18e-6, check=check_relock,
             arguments=dict(loss, timing=sequence), writes=auto_recal,
             stimulus={"stop_start": after_lock, "stop_stop": after_lock + 150e-9},
             about="FB stopped 150 ns after lock, relocks"),

        # Long locked run
        dict(name="locked_100us", fref=typical, stop=100e-6, check=check_locks, arguments=locks,
             about="no flag over 100 us"),

        # Manual band and ICP, then a restart after lock
        dict(name="manual_band_icp", fref=typical, stop=12e-6, check=check_manual,
             arguments={"timing": sequence, "written": written, "selected": selected, "band": manual, "icp": 3},
             writes=[(written, BAND, manual), (written + 8 * sequence.cycle, ICP, 3),
                     (selected, CTRL, ENABLE | MANUAL_BAND | MANUAL_ICP)],
             about=f"band {manual} and ICP 3 by hand"),
        dict(name="restart", fref=typical, stop=after_lock + 18e-6, check=check_restart,
             arguments={"timing": sequence, "start": after_lock}, writes=[(after_lock, CTRL, ENABLE | RESTART)],
             about="restart relocks"),

        # Count tie, and the longest sequence
        dict(name="count_tie", fref=tie["fref"], stop=lock_stop(tie["fref"]), check=check_tie,
             arguments={"timing": tie_timing, "trials": tie["trials"], "band": tie["band"]},
             reads=[(tie_timing.search, tie_timing.pump_enable() + 8 * tie_timing.cycle, COUNT_LO)],
             stimulus=tie["stimulus"], about=f"tie of bands {tie['band']} and {tie['band'] + 1}, then a centring move"),
        dict(name="fifth_window_centring", fref=fifth_fref, stop=lock_stop(fifth_fref), check=check_fifth,
             arguments={"timing": fifth_timing},
             reads=[(fifth_timing.search, fifth_timing.pump_enable(5) + 8 * fifth_timing.cycle, COUNT_LO)],
             stimulus=fifth["stimulus"], about="five windows and a centring move within 20 us"),
    ]


# Trimmed count windows and centring targets

# Least distance of a centring case's lock points from the monitor's
# thresholds, VMID and the pump's window. Once locked, VCTRL sits on the
# tuning curve, and this covers what is left of the acquisition when the
# centring move is decided.
CENTRING_MARGIN = 0.02


def include_value(parameters, name):
    if name not in parameters:
        raise BenchError(f"the include has no parameter {name}")
    return parameters[name]


def lock_vctrl(parameters, band, frequency):
    """VCTRL at which a band runs at a frequency, on the model's tuning curve."""
    for name in ("vmid", "fit_freq", "kvco", "kvco_curve", f"f{band}"):
        include_value(parameters, name)
    if parameters["kvco"] <= 0:
        raise BenchError(f"oscillator gain {parameters['kvco']:g} Hz/V is not positive")
    try:
        return behaviour.include_curve(parameters, band).voltage_for(frequency)
    except MeasureError as error:
        raise BenchError(f"band {band} cannot reach {frequency / 1e9:.4f} GHz on its tuning curve") from error


def centring_target(parameters, band):
    """Target between a band and the next that leaves the most margin for a centring move from one to the other.

    Band 'band' must lock above the monitor's upper threshold and inside the
    pump's window, and the next band must count above the target at VMID and
    lock above the lower threshold. Returns the target and its least margin in V.
    """
    vmid = include_value(parameters, "vmid")
    high = include_value(parameters, "vmon_high")
    low = include_value(parameters, "vmon_low")
    top = include_value(parameters, "pv2")

    def margins(frequency):
        lower = lock_vctrl(parameters, band, frequency)
        upper = lock_vctrl(parameters, band + 1, frequency)
        rising = min(lower - high, upper - low)
        falling = min(top - lower, vmid - upper)
        return rising, falling

    # Rising margins grow with the target and falling ones shrink, so bisect for where they meet
    below, above = parameters[f"f{band}"], parameters[f"f{band + 1}"]
    for _ in range(60):
        middle = 0.5 * (below + above)
        rising, falling = margins(middle)
        if rising < falling:
            below = middle
        else:
            above = middle
    target = 0.5 * (below + above)
    return target, min(margins(target))


def require_clear_trials(counts, trials, trimmed):
    """Check that every untrimmed trial keeps or clears its bit by a count whatever the phase of FB."""
    for code in trials:
        if code not in trimmed and TARGET - 1 < counts[code] < TARGET + 2:
            raise BenchError(f"band {code} counts {counts[code]:.2f}, too near {TARGET} to keep or clear its bit surely")


def trim_stimulus(sequence, first, second):
    """Stimulus that makes two count windows read whole counts.

    Each window is (trial index, count at VMID, count wanted). The drift input
    trims the earlier window and returns to zero before the later one, which
    the held frequency sets, so the oscillator runs on its own band table
    once the search has ended. A whole count reads the same whatever the
    phase of FB at the window's start.
    """
    (first_trial, first_count, first_wanted), (second_trial, _, second_wanted) = first, second
    if not first_trial < second_trial:
        raise BenchError(f"trimmed trials {first_trial} and {second_trial} are not in order")
    first_start, first_end = sequence.trial(first_trial)
    second_start, second_end = sequence.trial(second_trial)
    lead = 4 * sequence.cycle
    held_ghz = second_wanted / TARGET * DIVISION * sequence.fref / 1e9
    return {"drift_t1": first_start - 12 * sequence.cycle, "drift_t2": first_start - lead,
            "drift_t3": first_end + sequence.cycle, "drift_t4": first_end + 2 * sequence.cycle,
            "drift_t5": first_end + 3 * sequence.cycle, "drift_1": first_wanted / first_count - 1, "drift_2": 0.0,
            "hold_ghz": held_ghz, "hold_start": second_start - lead, "hold_stop": second_end + sequence.cycle}


def tie_setup(parameters):
    """Reference, band and stimulus for the count tie."""
    delay = parameters["ref_delay"]
    choices = []
    for band in range(15):
        if parameters[f"f{band + 1}"] < DIVISION * 225e6 or parameters[f"f{band}"] > DIVISION * 234.375e6:
            continue
        target, margin = centring_target(parameters, band)
        fref = target / DIVISION
        if 225e6 <= fref <= 234.375e6:
            choices.append((margin, band, fref))
    if not choices:
        raise BenchError("count tie: no band pair inside the reference range")
    margin, band, fref = max(choices)
    if margin < CENTRING_MARGIN:
        raise BenchError(f"count tie: the best band pair, {band} and {band + 1}, leaves {margin * 1e3:.1f} mV for the"
                         f" centring move, less than {CENTRING_MARGIN * 1e3:.0f} mV")
    lower, upper = parameters[f"f{band}"], parameters[f"f{band + 1}"]
    if not DIVISION * fref - lower > upper - DIVISION * fref:
        raise BenchError(f"count tie: band {band} is not the farther of {band} and {band + 1} from the target")

    counts = band_counts(parameters, fref)
    result, trials = binary_search(counts)
    if result != band or band + 1 not in trials:
        raise BenchError(f"count tie: the search would end on band {result}, not {band}")
    wanted = {band: TARGET - 1, band + 1: TARGET + 1}
    require_clear_trials(counts, trials, wanted)
    sequence = Sequence(fref, delay)
    windows = sorted((trials.index(code), counts[code], count) for code, count in wanted.items())
    return {"fref": fref, "band": band, "trials": trials, "margin": margin,
            "stimulus": trim_stimulus(sequence, *windows)}


def fifth_setup(parameters):
    """Reference and stimulus for the fifth window, on band 0 with a centring move to band 1."""
    target, margin = centring_target(parameters, 0)
    if margin < CENTRING_MARGIN:
        raise BenchError(f"fifth window: bands 0 and 1 leave {margin * 1e3:.1f} mV for the centring move, less than"
                         f" {CENTRING_MARGIN * 1e3:.0f} mV")
    fref = target / DIVISION
    counts = band_counts(parameters, fref)
    trials = [8, 4, 2, 1, 0]
    require_clear_trials(counts, trials, (1, 0))
    if any(counts[code] <= TARGET for code in (8, 4, 2)):
        raise BenchError("fifth window: a trial above band 1 keeps its bit")
    sequence = Sequence(fref, parameters["ref_delay"])
    stimulus = trim_stimulus(sequence, (3, counts[1], TARGET + 1), (4, counts[0], TARGET - 1))
    return {"fref": fref, "margin": margin, "stimulus": stimulus}


# Builds

def icarus_test(directory, testbench, name, figure):
    """Run one Icarus testbench of the logic and read its figure."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} not found")
    sources = [testbench] + cosim.rtl_sources()
    run_logged(["iverilog", "-g2012", "-I", os.path.dirname(testbench), "-o", name + ".vvp"] + sources, directory,
               name + "_build")
    output = run_logged(["vvp", "-n", name + ".vvp"], directory, name + "_test")
    for line in output.splitlines():
        if line.startswith("FAIL"):
            log(f"{name}: {line}")
    return int(parse_figure(output, figure))


def reset_test(directory):
    """Icarus reset test; the count of outputs unknown after reset."""
    return icarus_test(directory, RESET_TEST, "reset", "reset_unknowns")


def build_oscillator(directory):
    if not shutil.which("openvaf"):
        raise BenchError("openvaf not found")
    run_logged(["openvaf", OSCILLATOR, "-o", "vco.osdi"], directory, "oscillator_build")
    return os.path.join(directory, "vco.osdi")


# One case

def run_case(case, parameters, directory, library, oscillator):
    folder = os.path.join(directory, case.name)
    os.makedirs(folder, exist_ok=True)
    for name in ("model.txt", "model.log"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))

    values = dict(parameters)
    values.update({"fref": case.fref, "logic": 1, "stop_time": case.stop_time, "out_step": OUT_STEP,
                   "hold_ghz": 0, "hold_start": 0, "hold_stop": 0, "stop_start": 0, "stop_stop": 0})
    values.update(case.stimulus)
    write_include(os.path.join(folder, "txpll_model.inc"), values)
    vectors, spans = bus_vectors(case.writes, case.fref, values["ref_delay"], case.stop_time, case.reads)
    with open(os.path.join(folder, "bus.vec"), "w") as handle:
        handle.write(vectors)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi '{oscillator}'\n")
    link = os.path.join(folder, cosim.LIBRARY + ".so")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(library, link)

    log(f"{case.name}: running, {case.fref / 1e6:.3f} MHz, {case.stop_time * 1e6:.1f} us, {case.window} ps window"
        f" ({case.about})")
    started = clock.time()
    # ngspice reads .spiceinit from SPICE_USERINIT_DIR when it is set, as under signoff
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment)
    wall = clock.time() - started
    checks = Checks(case.name)
    if result.returncode != 0:
        checks.failed.append(f"ngspice exited with {result.returncode}, see {case.name}/model.log")
        return checks, wall, False
    try:
        run = Run.read(os.path.join(folder, "model.txt"), values["vdd"], spans)
        if run.time[-1] < 0.99 * case.stop_time:
            raise MeasureError(f"run ended at {us(run.time[-1])}")
        case.check(run, checks, **case.arguments)
    except (MeasureError, BenchError) as error:
        checks.failed.append(f"cannot read the run: {error}")
        return checks, wall, False
    return checks, wall, True


def main():
    parser = argparse.ArgumentParser(description="Self-checking logic bench around the typical loop model")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic")))
    parser.add_argument("--include", default=INCLUDE)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--case", action="append", help="run only the named case (repeatable)")
    arguments = parser.parse_args()

    directory = os.path.abspath(arguments.dir)
    os.makedirs(directory, exist_ok=True)
    started = clock.time()
    broken = []

    # Reset test first, so its figure stands even if the model cannot run
    log("reset test: Icarus")
    try:
        unknowns = reset_test(directory)
        print(f"reset_unknowns = {unknowns}", flush=True)
    except BenchError as error:
        log(f"reset test: cannot run: {error}")
        broken.append("reset test")

    # Register block in Icarus: reset values, unused addresses, manual values
    log("register test: Icarus")
    register_errors = icarus_test(directory, REGISTER_TEST, "register", "register_errors")
    log(f"register test: {register_errors} errors")

    parameters = read_include(arguments.include)
    cases = build_cases(parameters)
    if arguments.case:
        unknown = set(arguments.case) - {case.name for case in cases}
        if unknown:
            raise BenchError(f"no case {', '.join(sorted(unknown))}")
        cases = [case for case in cases if case.name in arguments.case]

    # Build the logic once for each phase window in use
    log("building the logic and the oscillator")
    oscillator = build_oscillator(directory)
    windows = sorted({case.window for case in cases})
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        builds = [pool.submit(build_logic, os.path.join(directory, f"logic_{window}ps"), window) for window in windows]
        libraries = {window: build.result() for window, build in zip(windows, builds)}
    log(f"{len(cases)} cases in {arguments.workers} workers")

    # Longest runs first, so that the pool ends together
    cases.sort(key=lambda case: -case.stop_time)
    failures = ["registers"] if register_errors else []
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        jobs = [(case, pool.submit(run_case, case, parameters, directory, libraries[case.window], oscillator))
                for case in cases]
        for case, job in jobs:
            checks, wall, ran = job.result()
            for note in checks.notes:
                log(f"{case.name}: {note}")
            if checks.failed:
                failures.append(case.name)
                for message in checks.failed:
                    log(f"{case.name}: FAIL: {message}")
            else:
                log(f"{case.name}: pass ({wall:.0f} s)")
            if not ran:
                broken.append(case.name)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"failed cases: {', '.join(failures) if failures else 'none'}")
    log(f"wall {clock.time() - started:.0f} s, CPU of child processes {cpu.ru_utime + cpu.ru_stime:.0f} s")
    print(f"failures = {len(failures)}", flush=True)
    if broken:
        log(f"could not run: {', '.join(broken)}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError) as error:
        log(f"logic bench: {error}")
        sys.exit(1)
