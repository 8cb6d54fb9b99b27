#!/usr/bin/env python3
# Control logic flow bench

import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
BASE = Path("ihp-sg13g2") / "txpll_ctrl" / "base"
RESULTS = WORK / "results" / BASE
REPORTS = WORK / "reports" / BASE
LOGS = WORK / "logs" / BASE
SDC = ROOT / "flow" / "constraint.sdc"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
WINDOW_CELLS = r"sg13g2_dly\w+"

# A slack this large means that no path was timed.
LARGEST_SLACK_NS = 1000.0

# The platform's deck declares 61 rules without its density rules.
FEWEST_RULES = 50


class BenchError(Exception):
    pass


def progress(text):
    print(f"flow bench: {text}", file=sys.stderr, flush=True)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from error


def router_violations(log):
    """Violations left by the detailed router, from the last count of its log."""
    found = re.findall(r"Number of violations = (.*)$", log, re.MULTILINE)
    if not found:
        raise BenchError("the router log has no violation count")
    if "Complete detail routing" not in log:
        raise BenchError("the router log does not reach the end of detailed routing")
    count = re.fullmatch(r"(\d+)\.", found[-1].strip())
    if not count:
        raise BenchError(f"the router's last violation count is garbled: {found[-1]}")
    return int(count.group(1))


def drc_violations(lyrdb):
    """Markers in a KLayout report database, and the number of rules that it ran."""
    try:
        database = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise BenchError(f"the DRC report is not readable: {error}") from error
    if database.tag != "report-database":
        raise BenchError("the DRC report is no KLayout report database")
    categories = database.find("categories")
    items = database.find("items")
    if categories is None or items is None:
        raise BenchError("the DRC report has no rule list or no marker list")
    return len(items.findall("item")), len(categories.findall("category"))


def tagged(text, name):
    """The value printed as 'txpll NAME VALUE' by the flow's Tcl scripts."""
    found = re.findall(rf"^txpll {re.escape(name)} (\S.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name}' line, found {len(found)}")
    return found[0].strip()


def tagged_number(text, name):
    value = tagged(text, name)
    try:
        number = float(value)
    except ValueError as error:
        raise BenchError(f"'{name}' is not a number: {value}") from error
    if number != number or abs(number) == float("inf"):
        raise BenchError(f"'{name}' is not finite: {value}")
    return number


def slack(text, name):
    value = tagged_number(text, name)
    if abs(value) >= LARGEST_SLACK_NS:
        raise BenchError(f"'{name}' is {value}, so no path was timed")
    return value


def window_cells(netlist):
    """Delay cell instances of the phase check: name to its cell and (pin, net) pairs."""
    cells = {}
    pattern = rf"^\s*({WINDOW_CELLS})\s+(\\\S+|\S+)\s*\((.*?)\);"
    for master, name, body in re.findall(pattern, netlist, re.MULTILINE | re.DOTALL):
        if "phase_check" not in name:
            continue
        pins = re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^\s)]+)\s*\)", body)
        cells[name.strip()] = (master, tuple(sorted((pin, net.strip()) for pin, net in pins)))
    return cells


def window_kept(synthesised, final):
    """The phase window cells of synthesis, each still in the final netlist as it was."""
    cells = window_cells(synthesised)
    if not cells:
        raise BenchError("synthesis left no phase window cell")
    left = window_cells(final)
    for name, pins in sorted(cells.items()):
        if name not in left:
            raise BenchError(f"phase window cell {name} is gone from the final netlist")
        if left[name] != pins:
            raise BenchError(f"phase window cell {name} was changed: {pins} became {left[name]}")
    return sorted(cells)


def openroad(script, corner, log):
    environment = dict(os.environ, TXPLL_RESULTS=str(RESULTS), TXPLL_SDC=str(SDC),
                       TXPLL_LIBERTY=str(Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib"
                                         / LIBERTY[corner]))
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / script)],
                                cwd=ROOT, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"openroad {script} at {corner} exited with {result.returncode}, see {log}")
    return read(log)


def main():
    started = time.time()
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set")

    # Run the flow and the DRC from an empty build folder
    progress("running flow/run.sh")
    if subprocess.run([str(ROOT / "flow" / "run.sh")]).returncode != 0:
        raise BenchError("flow/run.sh failed")

    # Count router and DRC violations
    routed = router_violations(read(LOGS / "5_2_route.log"))
    drc, rules = drc_violations(read(REPORTS / "6_drc.lyrdb"))
    progress(f"router violations {routed}, DRC violations {drc} over {rules} rules")
    if rules < FEWEST_RULES:
        raise BenchError(f"the DRC report lists only {rules} rules, so the deck did not run whole")

    # Check the phase window cells
    kept = window_kept(read(RESULTS / "1_2_yosys.v"), read(RESULTS / "6_final.v"))
    progress(f"phase window cells kept as synthesised: {', '.join(kept)}")

    # Time each corner alone with a 5% derate
    figures = {"violations": routed + drc, "router_violations": routed, "drc_violations": drc}
    for corner in ("slow", "fast"):
        progress(f"timing the final layout at the {corner} corner, 5% derate")
        text = openroad("timing.tcl", corner, WORK / f"timing_{corner}.log")
        for side in ("setup", "hold"):
            figures[f"{side}_{corner}_ns"] = slack(text, f"{side}_slack_ns")
            progress(f"{corner} {side} {figures[f'{side}_{corner}_ns']:.4f} ns, worst path "
                     f"{tagged(text, f'{side}_path')}")

    # Power, cells and area at typical
    progress("power, cells and area at the typical corner")
    text = openroad("power.tcl", "typical", WORK / "power_typical.log")
    figures["power_mw"] = tagged_number(text, "power_mw")
    figures["cells"] = int(tagged_number(text, "cells"))
    figures["cell_area_um2"] = tagged_number(text, "cell_area_um2")
    figures["die_area_um2"] = tagged_number(text, "die_area_um2")

    # Print the figures
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"wall {time.time() - started:.0f} s, CPU of child processes {usage.ru_utime + usage.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        progress(f"FAIL: {error}")
        sys.exit(1)
