#!/usr/bin/env python3
# Crossing corners

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

CONFIG = "signoff/crossings.toml"
LIMITS = ("signoff/txpll.limits.toml", "signoff/cmldiv.limits.toml")
BENCHES = ("vco", "div", "pump", "vctrl_mon")
CORNERS = ("slow_cold", "fast_hot", "ss_bcs", "ff_wcs")
WORKERS = 2
OUT = Path("build/crossings")
TABLE = Path("build/crossings.csv")

# Figures tabulated beside those that rows judge
REPORTED = {
    "vco": ("fmin_ghz", "fmax_ghz", "overlap_pct", "reach_steps", "kvco_mhz_per_v", "kvco_band", "monotonic",
            "step_min_pct", "step_max_pct", "swing_min_v", "power_mw", "vctrl_load_ff", "stress_oxide_v",
            "stress_switch_vgd_v", "stress_pair_vdb_v"),
    "div": ("fmax_ghz", "fmin_ghz", "power_mw"),
    "pump": ("spe_ps", "gain_ratio", "overlap_ps", "iup_ua", "idn_ua", "mismatch_pct"),
    "vctrl_mon": ("vhigh_mid_mv", "vlow_mid_mv", "hysteresis_high_mv", "hysteresis_low_mv", "supply_ua",
                  "supply_off_na", "vctrl_load_ff", "vctrl_leak_pa"),
}

# Netlist of each bench: the divider is drawn, and the rest stays schematic
NETLIST = {"vco": "schematic, extracted divider", "div": "schematic, extracted divider",
           "pump": "schematic", "vctrl_mon": "schematic"}

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)

lock = threading.Lock()


class CrossingError(Exception):
    pass


def log(message):
    with lock:
        print(message, flush=True)


def command_of(bench, corner):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner]


def read_figures(text):
    """Every value printed as 'name = number', a list for each name, None where the number is garbled."""
    figures = {}
    for name, word in LINE.findall(text):
        try:
            value = float(word)
        except ValueError:
            value = None
        if value is not None and not math.isfinite(value):
            value = None
        figures.setdefault(name, []).append(value)
    return figures


def load_rows(paths, benches):
    """Rows of the limits files whose figure one of the benches prints, each with the reason where it is not judged."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        for row in table.get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            if bench not in benches:
                continue
            if "min" not in row and "max" not in row:
                raise CrossingError(f"row {row['name']} in {path} has no limit")
            skip = ""
            if row.get("samples"):
                skip = "a mismatch row, and these runs have no mismatch"
            elif row.get("corners"):
                skip = "the row holds at " + ", ".join(row["corners"]) + " alone"
            rows.append({"name": row["name"], "bench": bench, "figure": figure, "min": row.get("min"),
                         "max": row.get("max"), "unit": row.get("unit", ""), "stretch": bool(row.get("stretch")),
                         "skip": skip, "source": path})
    return rows


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row["unit"] else "")


def judge(values, row):
    """Verdict of every value printed under a row's figure: meets, misses, missing or unparsed."""
    if not values:
        return "missing"
    if any(value is None for value in values):
        return "unparsed"
    for value in values:
        if row["min"] is not None and value < row["min"]:
            return "misses"
        if row["max"] is not None and value > row["max"]:
            return "misses"
    return "meets"


def save_run(folder, bench, corner, code, cpu, wall, output):
    # Keep the logs before the next run of this bench empties its folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(output)
    source = Path(f"build/signoff/crossings.sim.{bench}/spec/{bench}/{corner}")
    for name in ("run.log", "post.log", "vco_table.txt"):
        path = folder / name
        path.unlink(missing_ok=True)
        if (source / name).exists():
            path.write_text((source / name).read_text(errors="replace"))
    status = {"command": " ".join(command_of(bench, corner)), "exit": code, "cpu_s": cpu, "wall_s": wall}
    (folder / "status.json").write_text(json.dumps(status, indent=1) + "\n")


def run(bench, corner):
    folder = OUT / bench / corner

    # Drop the last status first, so that a run that cannot start reads as not run
    (folder / "status.json").unlink(missing_ok=True)
    log(f"start {bench} at {corner}: {' '.join(command_of(bench, corner))}")
    start = time.monotonic()
    output_path = folder.with_suffix(".out")
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(output_path, "w") as output:
        process = subprocess.Popen(command_of(bench, corner), stdout=output, stderr=subprocess.STDOUT)

        # Wait on the process itself, so that its CPU time and its simulators' come back with it
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime
    text = output_path.read_text(errors="replace")
    output_path.unlink()
    save_run(folder, bench, corner, process.returncode, cpu, wall, text)
    log(f"done  {bench} at {corner}: exit {process.returncode}, {cpu:.0f} CPU s, {wall:.0f} s")


def read_run(folder):
    """Status and figures of one saved run; a run with no status reads as not run."""
    path = folder / "status.json"
    if not path.exists():
        return {"exit": None, "cpu_s": 0.0, "wall_s": 0.0, "figures": {}, "fault": "not run"}
    status = json.loads(path.read_text())
    text = "".join((folder / name).read_text(errors="replace") for name in ("run.log", "post.log")
                   if (folder / name).exists())
    fault = ""
    if status["exit"] != 0:
        fault = f"signoff exited {status['exit']}"
        for line in (folder / "signoff.log").read_text(errors="replace").splitlines():
            if re.search(r"failed|error", line, re.I):
                fault += f": {line.strip()}"
                break
    elif not text:
        fault = "no log"
    return {**status, "figures": read_figures(text), "fault": fault}


def worker(queue, busy):
    while True:
        job = None
        with lock:
            if not queue:
                return
            # Take the first run whose bench is idle, because signoff empties a bench's folder at each run
            for index, (bench, corner) in enumerate(queue):
                if bench not in busy:
                    busy.add(bench)
                    job = queue.pop(index)
                    break
        if job is None:
            time.sleep(1)
            continue
        try:
            run(*job)
        except OSError as error:
            log(f"done  {job[0]} at {job[1]}: could not run ({error})")
        finally:
            with lock:
                busy.discard(job[0])


def tabulate(benches, corners, rows, runs):
    """CSV lines of every judged and reported figure, and the list of failures."""
    lines, failures = [], []
    for bench in benches:
        judged = [row for row in rows if row["bench"] == bench]
        names = list(dict.fromkeys([row["figure"] for row in judged] + list(REPORTED[bench])))
        for corner in corners:
            result = runs[(bench, corner)]
            command = " ".join(command_of(bench, corner))
            if result["fault"]:
                failures.append(f"{bench} at {corner}: run failed ({result['fault']})")
            for name in names:
                values = result["figures"].get(name, [])
                numbers = [value for value in values if value is not None]
                least = f"{min(numbers):.5g}" if numbers else ""
                greatest = f"{max(numbers):.5g}" if numbers else ""
                base = [bench, corner, name, least, greatest]
                verdict = "missing" if not values else "unparsed" if len(numbers) < len(values) else "printed"
                if result["fault"]:
                    verdict = "run failed"
                elif verdict != "printed":
                    failures.append(f"{bench} at {corner}: {name} {verdict}")
                figure_rows = [row for row in judged if row["figure"] == name]
                if not figure_rows:
                    lines.append(base + ["", "", verdict, NETLIST[bench], command])
                for row in figure_rows:
                    if row["skip"]:
                        lines.append(base + [row["name"], limit_text(row), f"not judged: {row['skip']}",
                                             NETLIST[bench], command])
                        continue
                    row_verdict = "run failed" if result["fault"] else judge(values, row)
                    if row["stretch"] and row_verdict == "misses":
                        row_verdict = "misses (stretch)"
                    elif row_verdict != "meets" and not result["fault"]:
                        failures.append(f"{bench} at {corner}: row {row['name']} {row_verdict}"
                                        f" ({least}..{greatest} against {limit_text(row)})")
                    lines.append(base + [row["name"], limit_text(row), row_verdict, NETLIST[bench], command])
    return lines, failures


def main(argv):
    parser = argparse.ArgumentParser(description="Run the block benches at the crossing corners and judge them")
    parser.add_argument("benches", nargs="*", metavar="BENCH", help="these benches alone: " + ", ".join(BENCHES))
    parser.add_argument("--corner", action="append", choices=CORNERS, help="this corner alone (repeatable)")
    parser.add_argument("--table", action="store_true", help="judge the last saved runs again without running")
    args = parser.parse_args(argv)
    if unknown := [bench for bench in args.benches if bench not in BENCHES]:
        parser.error(f"no bench {', '.join(unknown)}")
    benches = [bench for bench in BENCHES if bench in args.benches] or list(BENCHES)
    corners = [corner for corner in CORNERS if corner in (args.corner or CORNERS)]
    rows = load_rows(LIMITS, benches)

    # Run the queue, two at a time
    if not args.table:
        queue = [(bench, corner) for bench in benches for corner in corners]
        log(f"crossings: {len(queue)} runs of {', '.join(benches)} at {', '.join(corners)}, {WORKERS} at a time")
        started = time.monotonic()
        busy = set()
        threads = [threading.Thread(target=worker, args=(queue, busy)) for _ in range(WORKERS)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        log(f"crossings: every run done in {time.monotonic() - started:.0f} s")

    # Judge every run
    runs = {(bench, corner): read_run(OUT / bench / corner) for bench in benches for corner in corners}
    lines, failures = tabulate(benches, corners, rows, runs)
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "figure", "least", "greatest", "row", "limit", "verdict", "netlist",
                         "run"])
        writer.writerows(lines)

    # Print the rows, the run times and the failures
    for line in lines:
        if line[5]:
            print(f"{line[0]:9} {line[1]:9} {line[5]:27} {line[3]:>9} {line[4]:>9}  {line[6]:22} {line[7]}")
    cpu = sum(result["cpu_s"] for result in runs.values())
    for (bench, corner), result in runs.items():
        print(f"{bench:9} {corner:9} {result['cpu_s']:7.0f} CPU s {result['wall_s']:7.0f} s")
    print(f"crossings: {cpu:.0f} CPU s in all; table in {TABLE}")
    for failure in failures:
        print(f"FAILED {failure}")
    print(f"crossings: {len(failures)} failures in {len(runs)} runs")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
