#!/usr/bin/env python3
# txpll loop bench

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import measure  # noqa: E402
from blocks import SimulationError, log  # noqa: E402

STOP = 1.0e-6
STEP_SHARE = 0.10
LAST_CYCLES = 50
REFINE_SHARE = 1e-3


def loop_deck(setup, band, vctrl, reference_delay):
    """Whole transistor loop, started near lock with a phase error."""
    lines = blocks.preamble(setup, f"txpll closed loop, band {band}")
    lines += blocks.reference_source(setup, reference_delay)
    lines += blocks.control_sources(setup, band, {"icp1": 0, "icp0": 1, "force": 0})
    lines += ["XDUT ref en b3 b2 b1 b0 icp1 icp0 force ckp ckn refck fbck vdd 0 txpll",
              "CLP ckp 0 100f",
              "CLN ckn 0 100f",
              "CREF refck 0 10f",
              "CFB fbck 0 5f",
              f".ic v(xdut.vctrl)={vctrl:.6g} v(xdut.up)=0 v(xdut.dn)=0"]
    lines += blocks.initial_state(setup, "xdut.")
    lines += [".options method=trap",
              f".tran {setup.max_step:.4g} {STOP:.4g} 0 {setup.max_step:.4g}",
              ".control",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata loop.txt v(refck) v(fbck) v(xdut.vctrl) v(vdd) i(vdd)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def start_point(setup):
    """Band, VCTRL and reference delay for the transistor run."""
    band, vctrl, voltage, frequency = blocks.lock_point(setup)
    log(f"band {band}, VCTRL {vctrl:.4f} V by interpolation")

    # Check the start and correct VCTRL once along the measured slope
    log("open-loop start at the lock point")
    measured, _, first_edge, buffer_delay = blocks.start_run(setup, band, vctrl)
    error = measured / setup.target - 1
    if abs(error) > REFINE_SHARE:
        slope = np.polyfit(voltage, frequency, 1)[0]
        vctrl += (setup.target - measured) / slope
        log(f"off by {error * 100:.2f}%, VCTRL moved to {vctrl:.4f} V")
        measured, _, first_edge, buffer_delay = blocks.start_run(setup, band, vctrl)

    # Put the reference a tenth of a period after the first FB edge
    period = 1.0 / setup.fref
    reference_delay = first_edge + STEP_SHARE * period - 50e-12 - buffer_delay
    if reference_delay <= 0:
        raise SimulationError(f"first FB edge at {first_edge * 1e12:.0f} ps leaves no room for the reference")
    return band, vctrl, reference_delay


def lock_figures(setup, path):
    """Lock error, power and phase-error trajectory of the closed-loop run."""
    table = measure.read_table(path, ["v(refck)", "v(fbck)", "v(xdut.vctrl)", "v(vdd)", "i(vdd)"])
    time = table["time"]
    if time[-1] < 0.999 * STOP:
        raise SimulationError(f"loop run stopped at {time[-1] * 1e9:.1f} ns")
    threshold = setup.vdd / 2
    reference = measure.edges(time, table["v(refck)"], threshold, "rise")
    feedback = measure.edges(time, table["v(fbck)"], threshold, "rise")
    lock_error = measure.lock_error(reference, feedback, LAST_CYCLES)

    start, stop = reference[-(LAST_CYCLES + 1)], reference[-1]
    power = -measure.average_power(time, table["v(vdd)"], table["i(vdd)"], start, stop)

    # Keep the phase error and the VCTRL of each cycle for plots and the model
    edge_times, error = measure.phase_error(reference, feedback)
    vctrl = measure.cycle_average(time, table["v(xdut.vctrl)"], edge_times)
    np.savetxt(os.path.join(setup.directory, "phase.txt"),
               np.column_stack([edge_times[:-1], error[:-1], vctrl]),
               header="time phase_error vctrl", fmt="%.9e")
    return lock_error, power, error


def bench_loop():
    setup = blocks.Setup.from_environment()
    os.makedirs(setup.directory, exist_ok=True)
    log(f"loop bench at {setup.corner}, fref {setup.fref / 1e6:.3f} MHz, vdd {setup.vdd:g} V")

    band, vctrl, reference_delay = start_point(setup)

    # Run the whole transistor loop
    log(f"closed loop on transistors for {STOP * 1e6:.1f} us")
    cpu = blocks.run_ngspice(setup, "loop", loop_deck(setup, band, vctrl, reference_delay))
    log(f"  CPU {cpu:.0f} s")
    lock_error, power, error = lock_figures(setup, os.path.join(setup.directory, "loop.txt"))

    # Print the figures for signoff
    log(f"  initial phase error {error[0] * 1e12:.0f} ps, last {error[-1] * 1e12:.1f} ps")

    print(f"lock_error_ps = {lock_error * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"cpu_s = {cpu:.1f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("loop",):
        print("usage: loop.py loop", file=sys.stderr)
        return 2
    try:
        bench_loop()
    except (SimulationError, measure.MeasureError, OSError) as error:
        log(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
