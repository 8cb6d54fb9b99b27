#!/usr/bin/env python3
# txpll reference sweep

import copy
import csv
import inspect
import json
import os
import resource
import shutil
import subprocess
import sys
import time
import traceback

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import behaviour  # noqa: E402
import blocks  # noqa: E402
import monitor  # noqa: E402
from blocks import ROOT  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
REFERENCES_MHZ = [225.0 + 0.625 * index for index in range(16)]
SWEEP = os.path.join(ROOT, "build", "sweep")
TABLE = os.path.join(ROOT, "build", "reference_sweep.csv")
COLUMNS = ["corner", "fref_mhz", "band", "vctrl_v", "inside", "lock_us", "track_margin_mv", "error"]
CORNER_TABLE = "rows.csv"
CORNER_LOG = "sweep.log"
JOBS = 2

NO_LOCK = "LOCK did not rise, or the phase error did not settle, before the drift"


class TableError(ValueError):
    pass


def progress(message):
    print(message, flush=True)


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Netlist of a corner, as signoff writes it

def stage_netlist():
    """Keep the header and cells that signoff wrote for this corner, with its supply and temperature."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        blocks.log("not set: " + ", ".join(missing))
        return 1
    corner = os.environ["SIGNOFF_CORNER"]
    folder = os.path.join(SWEEP, corner)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.environ["SIGNOFF_HEADER"], os.path.join(folder, "header.spice"))
    shutil.copy(os.environ["SIGNOFF_NETLIST"], os.path.join(folder, "cells.spice"))
    with open(os.path.join(folder, "corner.json"), "w") as handle:
        json.dump({"corner": corner, "vdd": float(os.environ["SIGNOFF_VDD"]),
                   "temperature": float(os.environ["SIGNOFF_TEMP"])}, handle)
    blocks.log(f"header and cells of {corner} kept in {os.path.relpath(folder, ROOT)}")
    print(f"cells_bytes = {os.path.getsize(os.path.join(folder, 'cells.spice'))}")
    return 0


# Block runs shared by the references of a corner

def frozen(value):
    """A hashable form of a call argument, floats rounded to 1e-9."""
    if isinstance(value, float):
        return round(value, 9)
    if isinstance(value, (list, tuple)) or hasattr(value, "tolist"):
        return tuple(frozen(item) for item in (value.tolist() if hasattr(value, "tolist") else value))
    return value


class SharedRuns:
    """Block measurements that no reference changes, run once a corner and handed to every later call.

    Each function is keyed by all of its arguments except the run's setup,
    so a band, control voltage or temperature that differs still runs anew.
    The functions are restored on leaving.
    """

    def __init__(self, targets):
        self.targets = targets
        self.saved = []
        self.runs = 0
        self.reuses = 0

    def wrap(self, function):
        signature = inspect.signature(function)
        results = {}

        def shared(*arguments, **options):
            bound = signature.bind(*arguments, **options)
            bound.apply_defaults()
            key = tuple((name, frozen(value)) for name, value in bound.arguments.items() if name != "setup")
            if key not in results:
                results[key] = function(*arguments, **options)
                self.runs += 1
            else:
                self.reuses += 1
                blocks.log(f"  shared {function.__name__} " + ", ".join(f"{name} {value}" for name, value in key))
            return copy.deepcopy(results[key])
        shared.__name__ = function.__name__
        return shared

    def __enter__(self):
        for module, name in self.targets:
            function = getattr(module, name)
            self.saved.append((module, name, function))
            setattr(module, name, self.wrap(function))
        return self

    def __exit__(self, *exception):
        for module, name, function in reversed(self.saved):
            setattr(module, name, function)
        self.saved = []
        return False


# The tuning runs take their step from the target, so a shared run keeps the
# step of the first reference that made it, at most 4% finer than its own.
# The pump deck spaces its cycles by the reference period, and every charge
# is read over one period, so its table does not depend on the spacing.
SHARED = [(blocks, "oscillator_point"), (blocks, "settled_curve"), (blocks, "settled_point"), (blocks, "pump_table"),
          (blocks, "filter_values"), (monitor, "thresholds")]


# One reference

def run_reference(setup, temperature, builds):
    """The model bench's steps at one reference, without the spur and the noise budget."""
    bench = behaviour.ModelBench(setup, temperature)
    bench.measure_oscillator()
    bench.measure_loop()
    drifts = bench.measure_drift(bench.band)
    for name in ("vco.osdi", "txpll_ctrl_cosim.so"):
        shutil.copy(os.path.join(builds, name), os.path.join(setup.directory, name))
    table, result, drifts, _ = bench.run_locked(drifts)

    # Mark the margin failed when the drift run lost lock, as the bench does
    failures = bench.drift_failures(table, result["edges"], result["error"])
    margin = min(value for _, value, _, _ in drifts)
    if failures:
        margin = min(margin, -1e-3)
    if result["lock"] is None:
        failures.insert(0, NO_LOCK)
    far = "  ".join(f"{far_temperature:g} C needs {vctrl:.4f} V" for far_temperature, _, vctrl, _ in drifts)
    blocks.log(f"  drift  {far}")
    inside = bool(bench.low <= result["vctrl"] <= bench.high)
    return {"band": result["band"], "vctrl_v": result["vctrl"], "inside": inside,
            "lock_us": None if result["lock"] is None else result["lock"] * 1e6,
            "track_margin_mv": margin * 1e3, "error": "; ".join(failures)}


def empty_row(corner, fref_mhz, error=""):
    return {"corner": corner, "fref_mhz": fref_mhz, "band": None, "vctrl_v": None, "inside": None, "lock_us": None,
            "track_margin_mv": None, "error": error}


def sweep_corner(corner):
    """Every reference at one corner in turn, writing the corner's table after each."""
    folder = os.path.join(SWEEP, corner)
    with open(os.path.join(folder, "corner.json")) as handle:
        state = json.load(handle)
    started, cpu_start = time.time(), behaviour.total_cpu()
    progress(f"[{corner}] {len(REFERENCES_MHZ)} references, {state['vdd']:g} V, {state['temperature']:g} C,"
             f" log in {os.path.relpath(os.path.join(folder, CORNER_LOG), ROOT)}")

    # Clear the runs of an earlier sweep
    for name in os.listdir(folder):
        if name.startswith("fref_") or name == "builds":
            shutil.rmtree(os.path.join(folder, name))

    # Build the oscillator and the logic once a corner
    builds = os.path.join(folder, "builds")
    os.makedirs(builds, exist_ok=True)
    behaviour.compile_oscillator(builds)
    behaviour.build_logic(builds, corner)

    rows = []
    with SharedRuns(SHARED) as shared:
        for index, fref_mhz in enumerate(REFERENCES_MHZ):
            label = f"[{corner} {index + 1:2d}/{len(REFERENCES_MHZ)}] {fref_mhz:.4f} MHz"
            blocks.log(f"{label}")
            reference_start, reference_cpu = time.time(), behaviour.total_cpu()
            setup = blocks.Setup(os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice"),
                                 os.path.join(folder, f"fref_{fref_mhz:.4f}"), state["vdd"], fref_mhz * 1e6, corner)
            os.makedirs(setup.directory, exist_ok=True)
            row = empty_row(corner, fref_mhz)
            try:
                row.update(run_reference(setup, state["temperature"], builds))
            except Exception as error:
                # Record a crash and go on, because the other references still count
                blocks.log(traceback.format_exc())
                row["error"] = f"{type(error).__name__}: {error}"
            rows.append(row)
            write_table(rows, os.path.join(folder, CORNER_TABLE))
            progress(f"{label}  {describe(row)}  CPU {behaviour.total_cpu() - reference_cpu:.0f} s,"
                     f" {time.time() - reference_start:.0f} s")
    progress(f"[{corner}] done: {sum(failed(row) for row in rows)} of {len(rows)} failed,"
             f" {shared.runs} block measurements made and {shared.reuses} shared,"
             f" CPU {behaviour.total_cpu() - cpu_start:.0f} s, wall {time.time() - started:.0f} s")
    return 1 if any(failed(row) for row in rows) else 0


# Table

def failed(row):
    return bool(row["error"]) or row["band"] is None or row["vctrl_v"] is None or row["inside"] is not True \
        or row["lock_us"] is None or row["track_margin_mv"] is None or row["track_margin_mv"] < 0


def describe(row):
    if row["band"] is None:
        return "failed: " + (row["error"] or "no result")
    lock = "no lock" if row["lock_us"] is None else f"lock {row['lock_us']:.2f} us"
    margin = "no margin" if row["track_margin_mv"] is None else f"margin {row['track_margin_mv']:+.1f} mV"
    text = f"band {row['band']:2d}  VCTRL {row['vctrl_v']:.4f} V {'inside' if row['inside'] else 'OUTSIDE'}" \
           f"  {lock}  {margin}"
    return text + (f"  ({row['error']})" if row["error"] else "")


def least_margin(rows):
    """The row with the least tracking margin, None when no row has one."""
    measured = [row for row in rows if row["track_margin_mv"] is not None]
    return min(measured, key=lambda row: row["track_margin_mv"]) if measured else None


def text_of(value, digits):
    if value is None:
        return ""
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, float):
        return f"{value:.{digits}f}"
    return str(value)


def write_table(rows, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    digits = {"fref_mhz": 4, "vctrl_v": 4, "lock_us": 3, "track_margin_mv": 1}
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: text_of(row[name], digits.get(name, 4)) for name in COLUMNS})


def read_table(path):
    """Rows of a table that write_table wrote; a missing file, column or garbled value raises TableError."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != COLUMNS:
                raise TableError(f"{path}: columns {reader.fieldnames} are not {COLUMNS}")
            entries = list(reader)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error

    def number(entry, name, kind, line):
        text = entry[name]
        if text is None:
            raise TableError(f"{path}, line {line}: {name} is missing")
        if text == "":
            return None
        try:
            value = kind(text)
        except ValueError as error:
            raise TableError(f"{path}, line {line}: {name} is not a number: {text!r}") from error
        if kind is float and value != value:
            raise TableError(f"{path}, line {line}: {name} is not a number: {text!r}")
        return value

    rows = []
    for line, entry in enumerate(entries, start=2):
        if None in entry or entry["corner"] not in CORNERS:
            raise TableError(f"{path}, line {line}: garbled row")
        inside = {"yes": True, "no": False, "": None}.get(entry["inside"])
        if inside is None and entry["inside"] != "":
            raise TableError(f"{path}, line {line}: inside is {entry['inside']!r}, not yes or no")
        row = {"corner": entry["corner"], "fref_mhz": number(entry, "fref_mhz", float, line),
               "band": number(entry, "band", int, line), "vctrl_v": number(entry, "vctrl_v", float, line),
               "inside": inside, "lock_us": number(entry, "lock_us", float, line),
               "track_margin_mv": number(entry, "track_margin_mv", float, line), "error": entry["error"] or ""}
        if row["fref_mhz"] is None:
            raise TableError(f"{path}, line {line}: no reference frequency")
        if row["band"] is not None and not 0 <= row["band"] < blocks.BANDS:
            raise TableError(f"{path}, line {line}: band {row['band']} out of range")
        rows.append(row)
    return rows


def corner_rows(corner, path, status):
    """The corner's rows, each reference that its process left out recorded as a failure."""
    try:
        rows = read_table(path)
    except TableError as error:
        rows = []
        reason = f"no table from the corner's process ({error})"
    else:
        reason = "the corner's process ended before this reference"
    if status != 0 and len(rows) < len(REFERENCES_MHZ):
        reason += f", exit status {status}"
    done = {round(row["fref_mhz"], 4) for row in rows if row["corner"] == corner}
    rows = [row for row in rows if row["corner"] == corner]
    rows += [empty_row(corner, fref_mhz, reason) for fref_mhz in REFERENCES_MHZ if round(fref_mhz, 4) not in done]
    return sorted(rows, key=lambda row: row["fref_mhz"])


# Whole sweep

def run_sweep(corners, jobs=JOBS):
    """Each corner in its own process, at most jobs at a time, then one table."""
    missing = [corner for corner in corners if not os.path.exists(os.path.join(SWEEP, corner, "cells.spice"))]
    if missing:
        blocks.log("no header and cells for " + ", ".join(missing)
                   + ": run signoff sim signoff/txpll.toml sweep_netlist --corner CORNER first")
        return 2
    started = time.time()
    progress(f"reference sweep: {len(REFERENCES_MHZ)} references from {REFERENCES_MHZ[0]:g} to"
             f" {REFERENCES_MHZ[-1]:g} MHz at {', '.join(corners)}, {jobs} corners at a time")

    # Start each corner as a slot frees, its block log in its own folder
    waiting, running, finished = list(corners), {}, {}
    while waiting or running:
        while waiting and len(running) < jobs:
            corner = waiting.pop(0)
            folder = os.path.join(SWEEP, corner)
            for name in (CORNER_TABLE, CORNER_LOG):
                if os.path.exists(os.path.join(folder, name)):
                    os.remove(os.path.join(folder, name))
            with open(os.path.join(folder, CORNER_LOG), "w") as log_file:
                process = subprocess.Popen([sys.executable, os.path.abspath(__file__), "corner", corner],
                                           stderr=log_file, cwd=ROOT)
            running[process.pid] = (corner, time.time())
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        corner, start = running.pop(pid)
        finished[corner] = (os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime, time.time() - start)

    rows = []
    for corner in corners:
        rows += corner_rows(corner, os.path.join(SWEEP, corner, CORNER_TABLE), finished[corner][0])
    write_table(rows, TABLE)
    return report(rows, corners, finished, time.time() - started)


def report(rows, corners, finished, wall):
    """Print the table, the least margin and every failure; 1 if any reference failed."""
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "a tree outside git"
    print(f"\nreference sweep at {commit}, model fitted to the schematic blocks and the extracted divider,"
          f" table in {os.path.relpath(TABLE, ROOT)}")
    for row in rows:
        print(f"{row['corner']:5s} {row['fref_mhz']:9.4f} MHz  {describe(row)}")
    for corner in corners:
        status, cpu, seconds = finished[corner]
        print(f"{corner:5s} CPU {cpu:.0f} s, wall {seconds:.0f} s, exit status {status}")
    total = sum(cpu for _, cpu, _ in finished.values())
    print(f"whole sweep: CPU {total:.0f} s ({total / 3600:.2f} h), wall {wall:.0f} s")
    least = least_margin(rows)
    if least is None:
        print("least tracking margin: none measured")
    else:
        print(f"least tracking margin {least['track_margin_mv']:+.1f} mV at {least['corner']},"
              f" {least['fref_mhz']:.4f} MHz, band {least['band']}")
    failures = [row for row in rows if failed(row)]
    if failures:
        print(f"{len(failures)} of {len(rows)} references failed:")
        for row in failures:
            print(f"  {row['corner']} {row['fref_mhz']:.4f} MHz: {describe(row)}")
        return 1
    print(f"all {len(rows)} references locked inside the window with a tracking margin of zero or more")
    return 0


USAGE = """usage: sweep.py netlist               (as a signoff command bench: keep its header and cells)
       sweep.py run [CORNER ...]       (the sweep, every corner unless named)
       sweep.py corner CORNER          (one corner's references, as run starts it)"""


def main(argv):
    arguments = argv[1:]
    if arguments == ["netlist"]:
        return stage_netlist()
    if arguments[:1] == ["run"] and arguments[1:] and all(corner in CORNERS for corner in arguments[1:]):
        return run_sweep(arguments[1:])
    if arguments == ["run"]:
        return run_sweep(CORNERS)
    if len(arguments) == 2 and arguments[0] == "corner" and arguments[1] in CORNERS:
        return sweep_corner(arguments[1])
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
