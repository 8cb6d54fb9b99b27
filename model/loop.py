#!/usr/bin/env python3
# txpll loop bench

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import behaviour  # noqa: E402
import blocks  # noqa: E402
import loop_equations  # noqa: E402
import measure  # noqa: E402
from blocks import SimulationError, log  # noqa: E402

# The settling run and the model's step run last 0.8 us: the step settles inside
# +-25 ps within about 0.35 us at tt, and the last 50 cycles take 0.21 us.
STOP = 0.8e-6
FULL_STOP = 1.0e-6
STEP_SHARE = 0.10
LAST_CYCLES = 50

# Ten reference cycles on transistors, started in lock
TRANSISTOR_CYCLES = 10

# A 10 ps step from lock stays within the model pump's linear region (its
# charge packets last 60 to 93 ps), so the model's response to it is the
# small-signal loop that the rows describe, and it stands well above the
# model's numerical wander of some hundredths of a picosecond
SMALL_STEP = 10e-12

# The closed loop's first FB edge is looked for up to a quarter of a reference
# period (eight oscillator cycles) after the open-loop start run's
FIRST_EDGE_SEARCH = 0.25

# The settling run follows the transistors over those cycles within the
# specification's 20% agreement bar, or its lock error stands for nothing.
FOLLOW_SHARE = 0.20

# The settling run's FB comes from a phase state, so its step is set by the
# detector and pump.  200 steps a reference cycle keep trap integration from
# ringing on VCTRL.
SETTLING_STEPS_PER_CYCLE = 200


def loop_deck(setup, band, vctrl, reference_delay, stop, probes="", table="loop"):
    """Whole transistor loop, started near lock with a phase error."""
    lines = blocks.preamble(setup, f"txpll closed loop, band {band}")
    lines += blocks.reference_source(setup, reference_delay)
    lines += blocks.control_sources(setup, band, {"icp1": 0, "icp0": 1, "force": 0})
    lines += ["XDUT ref en b3 b2 b1 b0 icp1 icp0 force ckp ckn refck fbck vhigh vlow upo dno vdd 0 txpll",
              *blocks.phase_loads("upo", "dno"),
              "CLP ckp 0 100f",
              "CLN ckn 0 100f",
              "CREF refck 0 10f",
              "CFB fbck 0 5f",
              f".ic v(xdut.vctrl)={vctrl:.6g} v(xdut.xpump.up)=0 v(xdut.xpump.dn)=0"]
    lines += blocks.initial_state(setup, "xdut.")
    lines += [blocks.TRANSIENT_OPTIONS,
              f".tran {setup.max_step:.4g} {stop:.4g} 0 {setup.max_step:.4g}",
              ".control",
              "run",
              "let vout = v(ckp) - v(ckn)",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {table}.txt v(refck) v(fbck) v(xdut.vctrl) v(vdd) i(vdd) {probes}".rstrip(),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def settling_deck(setup, fit, reference_delay):
    """Transistor reference path, detector, pump, filter and bias around the fitted oscillator."""
    step = 1 / (SETTLING_STEPS_PER_CYCLE * setup.fref)
    lines = blocks.preamble(setup, f"txpll settling run, band {fit.band}, behavioural oscillator and dividers")
    lines += blocks.reference_source(setup, reference_delay)
    lines += blocks.logic_sources(setup, {"en": 1, "icp1": 0, "icp0": 1, "force": 0})
    lines += ["XPUMP ref en icp1 icp0 force fbck refck vctrl vhigh vlow upo dno ibvco ibbuf ibdiv ibc2c vdd 0 txpll_pump",
              *blocks.phase_loads("upo", "dno"),
              "",
              "* Mirror inputs of vco_core, vco_buf, cml_div2 and cml2cmos on the bias outputs",
              "XLVCO ibvco ibvco 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u",
              "XLBUF ibbuf ibbuf 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u",
              "XLDIV ibdiv ibdiv 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u",
              "XLC2C ibc2c ibc2c 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
              "",
              "* Oscillator and dividers, fitted at this corner",
              fit.model_card("oscillator"),
              "NOSC vctrl fbck fbphase vdd 0 oscillator",
              "XW1 fbck 0 cparasitic c=10f",
              "CREF refck 0 10f",
              "CFB fbck 0 5f",
              f".ic v(vctrl)={fit.vfit:.6g} v(fbphase)={fit.phase_start:.9g} v(xpump.up)=0 v(xpump.dn)=0",
              blocks.TRANSIENT_OPTIONS,
              f".tran {step:.4g} {STOP:.4g} 0 {step:.4g}",
              ".control",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata settle.txt v(refck) v(fbck) v(vctrl)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def trajectory(setup, table, name, vctrl_name):
    """Reference and FB edges, phase error and VCTRL of each cycle, kept for plots."""
    threshold = setup.vdd / 2
    time = table["time"]
    reference = measure.edges(time, table["v(refck)"], threshold, "rise")
    feedback = measure.edges(time, table["v(fbck)"], threshold, "rise")
    edge_times, error = measure.phase_error(reference, feedback)
    vctrl = measure.cycle_average(time, table[vctrl_name], edge_times)
    np.savetxt(os.path.join(setup.directory, name + "_phase.txt"),
               np.column_stack([edge_times[:-1], error[:-1], vctrl]),
               header="time phase_error vctrl", fmt="%.9e")
    return reference, feedback, error, vctrl


def check_length(table, stop, name):
    if table["time"][-1] < 0.999 * stop:
        raise SimulationError(f"{name} run stopped at {table['time'][-1] * 1e9:.1f} ns")


def settling_figures(setup, path):
    """Lock error over the last cycles and the phase-error trajectory of the settling run.

    The lock error is None when FB has slipped, so that a reference edge of
    the last cycles has no FB edge within half a period.
    """
    table = measure.read_table(path, ["v(refck)", "v(fbck)", "v(vctrl)"])
    check_length(table, STOP, "settling")
    reference, feedback, error, _ = trajectory(setup, table, "settle", "v(vctrl)")

    # Drop reference edges whose FB edge can fall after the end of the run
    reference = reference[reference <= table["time"][-1] - 0.5 / setup.fref]
    if len(reference) < LAST_CYCLES + 1:
        raise SimulationError(f"settling run holds {len(reference)} reference edges")
    paired, _ = measure.phase_error(reference[-(LAST_CYCLES + 1):], feedback)
    if len(paired) < LAST_CYCLES + 1:
        return None, error
    return measure.lock_error(reference, feedback, LAST_CYCLES), error


def first_fb_edge(setup, path, stop):
    """First rising FB edge of a closed-loop run with the reference held low."""
    table = measure.read_table(path, ["v(refck)", "v(fbck)"])
    check_length(table, stop, "first-edge")
    feedback = measure.edges(table["time"], table["v(fbck)"], setup.vdd / 2, "rise")
    if len(feedback) == 0:
        raise SimulationError(f"no FB edge in the first {stop * 1e9:.1f} ns")
    return float(feedback[0])


def transistor_figures(setup, path, stop):
    """Cycle counts, correction and power of the short transistor run.

    counts holds the oscillator cycles in each whole FB period up to the last
    reference edge, and missing the reference edges with no FB edge within
    half a period.  The correction has the right sign when VCTRL moves the way
    that cuts the phase error and the error is smaller after the last cycle
    than at the first edge.
    """
    table = measure.read_table(path, ["v(refck)", "v(fbck)", "v(xdut.vctrl)", "v(vdd)", "i(vdd)", "vout"])
    check_length(table, stop, "transistor")
    time = table["time"]
    reference, feedback, error, vctrl = trajectory(setup, table, "transistor", "v(xdut.vctrl)")
    if len(reference) < TRANSISTOR_CYCLES + 1 or len(vctrl) < TRANSISTOR_CYCLES:
        raise SimulationError(f"transistor run holds {len(reference)} reference edges")
    reference = reference[:TRANSISTOR_CYCLES + 1]
    paired, error = measure.phase_error(reference, feedback)

    # Count oscillator cycles in each whole FB period
    oscillator = measure.edges(time, table["vout"], 0.0, "rise")
    counts = measure.counts_between(oscillator, feedback[feedback <= reference[-1]])

    power = -measure.average_power(time, table["v(vdd)"], table["i(vdd)"], reference[0], reference[-1])
    vctrl_change = vctrl[TRANSISTOR_CYCLES - 1] - vctrl[0]
    right_sign = np.sign(vctrl_change) == np.sign(error[0]) and abs(error[-1]) < abs(error[0])
    return {"counts": counts, "missing": len(reference) - len(paired), "power": power, "error": error,
            "vctrl_change": vctrl_change, "right_sign": bool(right_sign)}


def model_agreement(transistor_error, settle_error, model_error, settle_cycles):
    """Largest difference of the model's phase-error trajectory, as a share of the initial step.

    The model is compared with the transistor run over its ten cycles and with
    the settling run over its 0.5 us, and the worse of the two counts.
    """
    return max(measure.trajectory_difference(transistor_error, model_error, TRANSISTOR_CYCLES + 1),
               measure.trajectory_difference(settle_error, model_error, settle_cycles))


def model_lock_state(setup, edges, error):
    """Phase error and VCTRL of the model's step run, averaged over its last cycles."""
    if len(edges) < LAST_CYCLES + 1:
        raise SimulationError(f"model step run holds {len(edges)} reference edges")
    table = measure.read_table(os.path.join(setup.directory, behaviour.TABLE), ["v(vctrl)"])
    vctrl = measure.average(table["time"], table["v(vctrl)"], edges[-(LAST_CYCLES + 1)], edges[-1])
    return {"error": float(np.mean(error[-LAST_CYCLES:])), "vctrl": vctrl}


def step_response(stepped, baseline):
    """Phase error of a run with a step less that of the same run without it, cycle by cycle."""
    stepped, baseline = np.asarray(stepped, dtype=float), np.asarray(baseline, dtype=float)
    cycles = min(len(stepped), len(baseline))
    if cycles < 2 or abs(len(stepped) - len(baseline)) > 1:
        raise measure.MeasureError(f"step and baseline runs hold {len(stepped)} and {len(baseline)} cycles")
    return stepped[:cycles] - baseline[:cycles]


def divider_ratio(counts):
    """The oscillator cycles that most FB periods hold."""
    counts = np.asarray(counts, dtype=int)
    if counts.size == 0 or np.any(counts < 1):
        raise measure.MeasureError("no whole FB period to count")
    return int(np.bincount(counts).argmax())


def start_point(setup):
    """Lock point of the transistors and the behavioural oscillator fitted there."""
    band, vctrl, voltage, frequency = blocks.lock_point(setup)
    fit, vctrl, first_edge, buffer_delay = blocks.fit_oscillator(setup, band, vctrl, voltage, frequency)
    return fit, vctrl, first_edge, buffer_delay


def reference_delay_for(setup, first_edge, buffer_delay, step=None):
    """Source delay that puts REFCK a step after the first FB edge, a tenth of a period unless given."""
    if step is None:
        step = -STEP_SHARE / setup.fref
    delay = first_edge - step - 50e-12 - buffer_delay
    if delay <= 0:
        raise SimulationError(f"first FB edge at {first_edge * 1e12:.0f} ps leaves no room for the reference")
    return delay


def loop_blocks(setup, vctrl):
    """Pump table over the window, the detector and pump's slope and switch-node sharing at the lock VCTRL, and the
    filter, on transistors."""
    points = list(np.linspace(0.3, setup.vdd - 0.3, behaviour.PUMP_POINTS))
    pump = blocks.pump_table(setup, behaviour.ICP_DEFAULT, points)
    lock = blocks.lock_gain(setup, vctrl, float(np.interp(vctrl, pump["vctrl"], pump["zero_skew"])))
    return pump, lock, blocks.switch_share(setup, vctrl), blocks.filter_values(setup)


def model_step(setup, fit, vctrl, step, pump, lock, share, filter_values, stop):
    """The model run of a phase step from the transistors' band and VCTRL: its parameters, edges, errors and CPU."""
    behaviour.compile_oscillator(setup.directory)
    parameters = behaviour.step_parameters(setup, fit, vctrl, step, pump, lock, share, filter_values, stop)
    behaviour.match_zero(setup.directory, parameters, lock)
    edges, error, cpu = behaviour.step_run(setup.directory, parameters)
    return parameters, edges, error, cpu


def bench_loop():
    """Ten cycles on transistors, then the settling run with the fitted oscillator and dividers."""
    setup = blocks.Setup.from_environment()
    os.makedirs(setup.directory, exist_ok=True)
    log(f"loop bench at {setup.corner}, fref {setup.fref / 1e6:.3f} MHz, vdd {setup.vdd:g} V")
    clock = behaviour.StageClock()
    osdi = blocks.compile_oscillator(setup)
    fit, vctrl, first_edge, buffer_delay = start_point(setup)
    # A divider whose stages cannot be traced back to the oscillator divides
    # wrongly: that is a design failure that the transistor run's count shows,
    # so the bench goes on and gives no lock figure, rather than stopping here.
    try:
        divider_delay, _ = blocks.divider_delay(setup, os.path.join(setup.directory, "start.txt"))
    except measure.MeasureError as failure:
        divider_delay = None
        log(f"  div    the stages cannot be traced back to the oscillator: {failure}")
    clock.lap("band, curve, start and load")

    # Find the closed loop's own first FB edge. VCTRL floats on the filter while
    # the oscillator starts, so the CML divider's first edge can come a cycle or
    # two of the oscillator later than in the open-loop start run, which holds
    # VCTRL on a source. The reference stays low through this run.
    edge_stop = first_edge + FIRST_EDGE_SEARCH / setup.fref
    deck = loop_deck(setup, fit.band, vctrl, 2 * edge_stop, edge_stop, table="first")
    edge_cpu = blocks.run_ngspice(setup, "first", deck)
    closed_edge = first_fb_edge(setup, os.path.join(setup.directory, "first.txt"), edge_stop)
    clock.lap("first edge")
    log(f"  first FB edge of the closed loop {closed_edge * 1e9:.3f} ns, open loop {first_edge * 1e9:.3f} ns,"
        f" CPU {edge_cpu:.0f} s")

    # Run the phase step on transistors alone for ten reference cycles
    reference_delay = reference_delay_for(setup, closed_edge, buffer_delay)
    stop = reference_delay + (TRANSISTOR_CYCLES + 0.5) / setup.fref
    log(f"transistor run, {TRANSISTOR_CYCLES} reference cycles, {stop * 1e9:.1f} ns")
    deck = loop_deck(setup, fit.band, vctrl, reference_delay, stop, probes="vout")
    transistor_cpu = blocks.run_ngspice(setup, "loop", deck)
    short = transistor_figures(setup, os.path.join(setup.directory, "loop.txt"), stop)
    clock.lap("transistor run")
    error, counts = short["error"], short["counts"]
    fit.division = divider_ratio(counts)
    log(f"  CPU {transistor_cpu:.0f} s, step {error[0] * 1e12:.0f} ps, after {TRANSISTOR_CYCLES} cycles"
        f" {error[-1] * 1e12:.0f} ps, VCTRL moved {short['vctrl_change'] * 1e3:.1f} mV,"
        f" FB periods of {' '.join(str(count) for count in counts)} cycles")

    # Settle from the step that the transistors met
    log(f"settling run, behavioural oscillator and dividers, {STOP * 1e6:.1f} us")
    deck = settling_deck(setup, fit, reference_delay_for(setup, fit.first_edge, buffer_delay, error[0]))
    settle_cpu = blocks.run_ngspice(setup, "settle", deck, osdi=[osdi])
    lock_error, settle_error = settling_figures(setup, os.path.join(setup.directory, "settle.txt"))
    clock.lap("settling run")
    log(f"  CPU {settle_cpu:.0f} s, step {settle_error[0] * 1e12:.0f} ps, lock error "
        + (f"{lock_error * 1e12:.2f} ps" if lock_error is not None else "none, FB slips cycles"))

    # Run the same step on the model, from the same band and VCTRL, with the
    # pump, detector and filter measured here
    log("model run of the same step, pump and filter on transistors")
    pump, lock, share, filter_values = loop_blocks(setup, vctrl)
    clock.lap("pump, lock scan, sharing and filter")
    parameters, model_edges, model_error, model_cpu = model_step(setup, fit, vctrl, error[0], pump, lock, share,
                                                                 filter_values, STOP)
    settled = model_lock_state(setup, model_edges, model_error)
    log(f"  CPU {model_cpu:.0f} s, step {model_error[0] * 1e12:.0f} ps")
    model_lock = behaviour.model_lock_gain(setup.directory, parameters, vctrl)
    log(f"  model pump: slope {model_lock['slope'] * 1e3:.3f} fC/ps,"
        f" {model_lock['slope'] / lock['slope']:.3f} of the transistors'")

    agreement = model_agreement(error, settle_error, model_error, int(STOP * setup.fref) - 1)

    # Run a small step from the model's own lock, against the loop's equations.
    # The same run without the step is the baseline: what the model still
    # settles at the end of its step run is in both, so their difference is
    # the response to the small step alone.
    base = behaviour.step_parameters(setup, fit, settled["vctrl"], settled["error"], pump, lock, share,
                                     filter_values, STOP)
    base["skew_offset"] = parameters["skew_offset"]
    _, base_error, base_cpu = behaviour.step_run(setup.directory, base)
    small = behaviour.step_parameters(setup, fit, settled["vctrl"], settled["error"] + SMALL_STEP, pump, lock,
                                      share, filter_values, STOP)
    small["skew_offset"] = parameters["skew_offset"]
    _, small_error, small_cpu = behaviour.step_run(setup.directory, small)
    small_overshoot = measure.overshoot(step_response(small_error, base_error))

    # Predict it from the model's own loop: its pump's slope and charge delay,
    # its gain at the settled VCTRL, C2 with the varactors' load
    model_delay = behaviour.model_charge_delay(setup.directory, parameters, lock["vctrl"])
    model_gain = small["kvco"] + 2 * small["kvco_curve"] * (settled["vctrl"] - small["vmid"])
    model_loop = (model_lock["slope"], small["r_filter"], small["c1"], small["c2"] + small["cload"], model_gain,
                  fit.division)
    share_values, dummy = behaviour.switch_share(small)
    predicted = loop_equations.step_overshoot(*model_loop, fref=setup.fref, delay=model_delay + small["div_delay"],
                                              share=share_values, dummy=dummy)
    continuous = loop_equations.step_overshoot(*model_loop, fref=setup.fref)
    log(f"  model run of a {SMALL_STEP * 1e12:.0f} ps step less its baseline: overshoot {100 * small_overshoot:.1f}%,"
        f" its sampled loop {100 * predicted:.1f}% with {model_delay * 1e12:.1f} ps of delay, the continuous loop"
        f" {100 * continuous:.1f}%, baseline drift {1e12 * (base_error[-1] - base_error[0]):+.2f} ps,"
        f" CPU {small_cpu + base_cpu:.0f} s")

    # Bandwidth and margin of the transistors' loop: their slope and gain, the
    # divider's delay and the detector and pump's
    transistor_loop = (lock["slope"], filter_values["r"], filter_values["c1"], small["c2"] + small["cload"], fit.gain,
                       fit.division)
    equations_bandwidth, equations_margin = loop_equations.crossover(*transistor_loop)
    if divider_delay is not None:
        transistor_delay = divider_delay + pump["charge_delay"]
        bandwidth, margin = loop_equations.sampled_crossover(*transistor_loop, setup.fref, transistor_delay,
                                                             share_values, dummy)
        log(f"  transistors' loop at {bandwidth / 1e6:.2f} MHz and {margin:.1f} deg, with the divider's"
            f" {divider_delay * 1e12:.0f} ps and the detector and pump's {pump['charge_delay'] * 1e12:.0f} ps;"
            f" continuous {equations_bandwidth / 1e6:.2f} MHz and {equations_margin:.1f} deg")

    clock.lap("model runs")

    # Check that the two runs tell the same story
    difference = measure.trajectory_difference(error, settle_error, TRANSISTOR_CYCLES + 1)
    problems = []
    if divider_delay is None:
        problems.append("the transistor divider's stages cannot be traced")
    if np.any(counts != fit.division) or short["missing"]:
        problems.append("the transistor divider does not hold one ratio")
    elif fit.division != blocks.DIVISION:
        problems.append(f"the transistor divider divides by {fit.division}, not {blocks.DIVISION}")
    if not short["right_sign"]:
        problems.append("the transistor run corrects with the wrong sign")
    if difference > FOLLOW_SHARE:
        problems.append(f"the settling run leaves the transistor run by {100 * difference:.1f}% of the step")

    # Print the figures, each from its run
    if lock_error is not None and not problems:
        print(f"lock_error_ps = {lock_error * 1e12:.3f}")
    print(f"power_mw = {short['power'] * 1e3:.3f}")
    print(f"band = {fit.band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {fit.gain / 1e6:.1f}")
    print(f"vctrl_load_ff = {fit.cload * 1e15:.1f}")
    print(f"fb_rise_ps = {fit.rise * 1e12:.1f}")
    print(f"division = {fit.division}")
    print(f"step_ps = {error[0] * 1e12:.1f}")
    print(f"count_errors = {int(np.sum(counts != blocks.DIVISION)) + short['missing']}")
    print(f"correction_pct = {100 * (1 - error[-1] / error[0]):.1f}")
    print(f"vctrl_change_mv = {short['vctrl_change'] * 1e3:.2f}")
    print(f"early_difference_pct = {100 * difference:.1f}")
    print(f"agreement_pct = {100 * agreement:.1f}")
    print(f"slope_fc_per_ps = {lock['slope'] * 1e3:.4f}")
    print(f"gain_ratio = {parameters['gain_ratio']:.3f}")
    print(f"share_ff = {share['share'] * 1e15:.1f}")
    print(f"dummy_fn_mhz = {share['fn'] / 1e6:.1f}")
    print(f"dummy_zeta = {share['damping']:.2f}")
    print(f"small_step_overshoot_pct = {100 * small_overshoot:.1f}")
    print(f"predicted_overshoot_pct = {100 * predicted:.1f}")
    print(f"equations_overshoot_pct = {100 * continuous:.1f}")
    print(f"model_delay_ps = {model_delay * 1e12:.1f}")
    if divider_delay is not None:
        print(f"loop_bw_mhz = {bandwidth / 1e6:.3f}")
        print(f"loop_pm_deg = {margin:.2f}")
        print(f"loop_delay_ps = {transistor_delay * 1e12:.1f}")
    print(f"equations_bw_mhz = {equations_bandwidth / 1e6:.3f}")
    print(f"equations_pm_deg = {equations_margin:.2f}")
    print(f"model_slope_share = {model_lock['slope'] / lock['slope']:.3f}")
    print(f"model_zero_skew_ps = {model_lock['zero_skew'] * 1e12:.2f}")
    print(f"zero_skew_ps = {lock['zero_skew'] * 1e12:.2f}")
    print(f"model_settled_error_ps = {settled['error'] * 1e12:.2f}")
    print(f"model_cpu_s = {model_cpu + base_cpu + small_cpu:.1f}")
    print(f"pump_cpu_s = {pump['cpu'] + lock['cpu']:.1f}")
    print(f"settle_cpu_s = {settle_cpu:.1f}")
    print(f"transistor_cpu_s = {transistor_cpu + edge_cpu:.1f}")
    print(f"cpu_s = {clock.total:.1f}")
    log("CPU by stage: " + ", ".join(f"{name} {value:.1f} s" for name, value in clock.stages.items()))
    if problems:
        log("lock_error_ps is not given: " + "; ".join(problems))


def bench_full():
    """The whole transistor loop for 1.0 us, outside CI, and the model run from the same start.

    The model starts from the same band, VCTRL and phase step, with the pump,
    detector and filter measured at this corner, and its phase-error
    trajectory is compared with the transistors' over every cycle of the run.
    """
    setup = blocks.Setup.from_environment()
    os.makedirs(setup.directory, exist_ok=True)
    log(f"full transistor loop at {setup.corner}, fref {setup.fref / 1e6:.3f} MHz, vdd {setup.vdd:g} V")
    fit, vctrl, first_edge, buffer_delay = start_point(setup)

    log(f"closed loop on transistors for {FULL_STOP * 1e6:.1f} us")
    deck = loop_deck(setup, fit.band, vctrl, reference_delay_for(setup, first_edge, buffer_delay), FULL_STOP)
    cpu = blocks.run_ngspice(setup, "loop", deck)
    lock_error, power, error = lock_figures(setup, os.path.join(setup.directory, "loop.txt"))
    log(f"  CPU {cpu:.0f} s, initial phase error {error[0] * 1e12:.0f} ps, last {error[-1] * 1e12:.1f} ps")

    log(f"model run of the same step for {FULL_STOP * 1e6:.1f} us, pump and filter on transistors")
    pump, lock, share, filter_values = loop_blocks(setup, vctrl)
    _, _, model_error, model_cpu = model_step(setup, fit, vctrl, error[0], pump, lock, share, filter_values,
                                              FULL_STOP)
    if len(model_error) < LAST_CYCLES:
        raise SimulationError(f"model step run holds {len(model_error)} reference edges")
    model_lock_error = float(np.max(np.abs(model_error[-LAST_CYCLES:])))
    cycles = min(len(error), len(model_error))
    agreement = measure.trajectory_difference(error, model_error, cycles)
    log(f"  CPU {model_cpu:.0f} s, step {model_error[0] * 1e12:.0f} ps, {cycles} cycles compared")

    print(f"lock_error_ps = {lock_error * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"band = {fit.band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"step_ps = {error[0] * 1e12:.1f}")
    print(f"model_step_ps = {model_error[0] * 1e12:.1f}")
    print(f"compared_cycles = {cycles}")
    print(f"agreement_pct = {100 * agreement:.1f}")
    print(f"model_lock_error_ps = {model_lock_error * 1e12:.3f}")
    print(f"lock_error_difference_ps = {(model_lock_error - lock_error) * 1e12:+.3f}")
    print(f"transistor_cpu_s = {cpu:.1f}")
    print(f"model_cpu_s = {model_cpu + pump['cpu'] + lock['cpu']:.1f}")


def lock_figures(setup, path):
    """Lock error, power and phase-error trajectory of the whole transistor loop."""
    table = measure.read_table(path, ["v(refck)", "v(fbck)", "v(xdut.vctrl)", "v(vdd)", "i(vdd)"])
    check_length(table, FULL_STOP, "loop")
    reference, feedback, error, _ = trajectory(setup, table, "full", "v(xdut.vctrl)")
    lock_error = measure.lock_error(reference, feedback, LAST_CYCLES)
    start, stop = reference[-(LAST_CYCLES + 1)], reference[-1]
    power = -measure.average_power(table["time"], table["v(vdd)"], table["i(vdd)"], start, stop)
    return lock_error, power, error


USAGE = """usage: loop.py model | loop [--run split|full]
  model  block runs, then the behavioural model from reset to lock and through the temperature drift
  split  ten cycles on transistors, then the settling run with the fitted oscillator (sign-off)
  full   the whole transistor loop for 1.0 us"""


def main(argv):
    arguments = argv[1:]
    if arguments == ["model"]:
        try:
            behaviour.bench_model()
        except (RuntimeError, measure.MeasureError, OSError) as error:
            log(f"error: {error}")
            return 1
        return 0
    run = "split"
    if arguments[1:2] == ["--run"] and len(arguments) == 3:
        run = arguments[2]
        arguments = arguments[:1]
    if arguments != ["loop"] or run not in ("split", "full"):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        if run == "full":
            bench_full()
        else:
            bench_loop()
    except (SimulationError, measure.MeasureError, OSError) as error:
        log(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
