#!/usr/bin/env python3
# VCTRL monitor thresholds

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import measure  # noqa: E402
from blocks import SimulationError, log  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "vctrl_mon.sp")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*) = (\S+)\s*$")


def read_figures(text):
    """Figures printed as 'name = number', the last one of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise measure.MeasureError(f"{name} = {value} is not a number")
        if not math.isfinite(number):
            raise measure.MeasureError(f"{name} = {value} is not finite")
        figures[name] = number
    return figures


def parse_thresholds(text, vdd):
    """VHIGH and VLOW thresholds from the bench's output.

    VHIGH's is where it sets on rising VCTRL and VLOW's where it sets on
    falling VCTRL, because the loop settles on the lock point from VMID.
    """
    figures = read_figures(text)
    missing = [name for name in ("vhigh_v", "vlow_v") if name not in figures]
    if missing:
        raise measure.MeasureError("no " + " or ".join(missing) + " in the monitor's output")
    vhigh, vlow = figures["vhigh_v"], figures["vlow_v"]
    if not 0.3 < vlow < vdd / 2 < vhigh < vdd - 0.3:
        raise measure.MeasureError(f"thresholds {vlow:.4f} V and {vhigh:.4f} V do not straddle VMID"
                                   f" inside the window")
    return vhigh, vlow


# The loop needs only VHIGH's threshold on rising VCTRL and VLOW's on
# falling VCTRL, so its sweep covers VMID +-0.15 V at the bench's 0.5 mV/us,
# which leaves at least 50 mV beyond each threshold and moves neither.
THRESHOLD_SPAN = 0.15
RAMP_RATE = 0.5e-3 / 1e-6
SETTLE = 2e-6
OFF_TIME = 4e-6

# Lines of the bench deck that set the sweep
SWEEP_PARAMETERS = ".param vlo=0.3 vhi={vdd-0.3} tsettle=2u tramp=1.2m"
SWEEP_RUN = "tran 10n 2.41m 0 0.25u"
SWEEP_SLOPE = "let slope = (vdd_now - 0.6)/tramp"


def monitor_deck(setup, span=None):
    """The monitor bench on the run's models and cells, with its sweep cut to VMID +- span if given."""
    with open(setup.netlist) as handle:
        if not re.search(r"^\s*\.subckt\s+vctrl_mon\b", handle.read(), re.IGNORECASE | re.MULTILINE):
            raise SimulationError(f"vctrl_mon is not in {setup.netlist}")
    with open(DECK) as handle:
        body = handle.read().split("\n", 1)[1]
    if span is not None:
        ramp = 2 * span / RAMP_RATE
        stop = 3 * SETTLE + 2 * ramp + OFF_TIME
        lines = body.splitlines()
        for old, new in ((SWEEP_PARAMETERS, f".param vlo={{vdd/2 - {span:g}}} vhi={{vdd/2 + {span:g}}}"
                                            f" tsettle={SETTLE:g} tramp={ramp:g}"),
                         (SWEEP_RUN, f"tran 10n {stop:g} 0 0.25u"),
                         (SWEEP_SLOPE, f"let slope = {2 * span:g}/tramp")):
            if lines.count(old) != 1:
                raise SimulationError(f"{DECK} has no line '{old}' to cut its sweep")
            lines[lines.index(old)] = new
        body = "\n".join(lines) + "\n"
    return "\n".join(["* txpll control voltage monitor", f".include {setup.header}",
                      f".include {setup.netlist}", body])


def thresholds(setup):
    """Run vctrl_mon at the run's corner and return (vhigh, vlow) in volts."""
    log(f"vctrl_mon thresholds at {setup.corner}, vdd {setup.vdd:g} V")
    cpu = blocks.run_ngspice(setup, "vctrl_mon", monitor_deck(setup, THRESHOLD_SPAN))
    with open(os.path.join(setup.directory, "vctrl_mon.log")) as handle:
        vhigh, vlow = parse_thresholds(handle.read(), setup.vdd)
    log(f"  VHIGH above {vhigh:.4f} V, VLOW below {vlow:.4f} V, VMID {setup.vdd / 2:.4f} V, {cpu:.1f} CPU s")
    return vhigh, vlow


def main():
    try:
        vhigh, vlow = thresholds(blocks.Setup.from_environment())
    except (SimulationError, measure.MeasureError, OSError) as error:
        log(f"error: {error}")
        return 1
    print(f"vhigh_v = {vhigh:.6g}")
    print(f"vlow_v = {vlow:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
