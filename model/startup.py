#!/usr/bin/env python3
# txpll start-up bench

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import measure  # noqa: E402
from blocks import SimulationError, log  # noqa: E402

# Sequencer's wait after EN, 112 control cycles of REFCK / 2.  It is shortest
# at the top of the reference range, so the shares are taken against that.
WAIT_CYCLES = 112
FREF_TOP = 234.375e6
WAIT = WAIT_CYCLES * 2 / FREF_TOP

# EN rises through 1 kohm with a 100 ps edge, after the operating point with EN low
EN_TIME = 2e-9
EN_EDGE = 100e-12

# Seed the oscillator with a train of 2 fC kicks into one tank node, one every 5 ns from EN on.
# ngspice devices are silent, and a single kick at EN rings down in the unbiased tank within a
# nanosecond, long before the tail current arrives, so the train stands in for the tank's noise.
KICK_CURRENT = 100e-6
KICK_WIDTH = 20e-12
KICK_PERIOD = 5e-9

# Bands run from EN low: 8 is the first trial, and 0, which the logic holds through the wait,
# has the whole bank on and the weakest start
BANDS = (8, 0)
OSCILLATOR_STOP = 400e-9

# The amplitude counts as settled within 10% of its final value, the mean of the last
# 20 ns, and the final value must hold within 2% against the 20 ns before it.
AMPLITUDE_SHARE = 0.10
FINAL_WINDOW = 20e-9
FINAL_DRIFT = 0.02

# Tie every node to ground through 1 Tohm, because with EN low the dividers' unbiased nodes
# leave the operating point without a solution.  At fast and -40 C the converter's output
# still does, so a failed operating point is tried once more at 10 Gohm.
SHUNT = 1e12
SHUNT_RETRY = 1e10

# FB counts as divided once every FB period to the end holds 32 oscillator cycles,
# and at least this many periods must follow.
STEADY_PERIODS = 8

# VCTRL run: txpll_pump with FORCE high from a filter at 0 V and at vdd
# The first trial counts from 128 control cycles after EN for 256 cycles.  VCTRL is
# held against VMID's value at the end of the run, and must stay there for the last
# quarter of the run at least.
PUMP_STOP = 4e-6
PUMP_STEP = 1e-9
VCTRL_STARTS = ("low", "high")
COUNT_START = (WAIT_CYCLES + 16) * 2 / FREF_TOP
COUNT_STOP = COUNT_START + 256 * 2 / FREF_TOP
HOLD_SHARE = 0.25

# Pump bias runs: txpll_pump from no operating point, the supply up in 1 ns, REF and FBCK idle,
# FORCE low, ICP code 1 and VCTRL held at vdd/2.  EN rises 1 us after the supply ("late"), as the
# logic raises it after reset, or with the supply ("tied").  The pump is read at the end of the wait.
SUPPLY_EDGE = 1e-9
BIAS_CASES = {"late": 1e-6, "tied": 0.0}
BIAS_CODE = 1
BIAS_STEP = 2e-9
BIAS_TAIL = 50e-9

# The up source, the sink main and the bias's copy of the pump reference (xpass matches xiref)
UP_SOURCE = "@n.xpump.xcp.xppu.nsg13_lv_pmos[ids]"
SINK = "@n.xpump.xcp.xnsm.nsg13_lv_nmos[ids]"
REFERENCE = "@n.xpump.xbias.xpass.nsg13_lv_pmos[ids]"

# Running means both currents at 90% of the code's units of the reference or more.  The loop's
# bandwidth follows Icp, and at 90% it stays inside 2.5 to 5 MHz at every corner.
RUNNING_SHARE = 0.9

# The pump reference reads 21 to 30 uA at the corners.  Under 1 uA the bias itself has not
# started, and leakage currents would give a share of any size, so such a point never counts.
REFERENCE_FLOOR = 1e-6

# VCTRL error allowed at the end of the wait, 5 mV.  At the largest oscillator gain of
# the vco bench (523 MHz/V, slow) that is 2.6 MHz, a tenth of one count of a search
# window (0.39% of 7.35 GHz) and 3% of a band step.
VCTRL_BOUND = 5e-3

# Varactors' load on VCTRL, the top of the 0.24 to 0.44 pF that the vco bench measures
VARACTOR_SIDE = 17.1e-6


def enable_step(setup, at=EN_TIME):
    """EN low through the operating point, then high through 1 kohm at time at."""
    low, high = at - EN_EDGE / 2, at + EN_EDGE / 2
    return [f"VEN en_s 0 pwl(0 0 {low:.6g} 0 {high:.6g} {setup.vdd:g})",
            "REN en_s en 1k"]


def kick_train():
    return [f"IKICK 0 xosc.tp pulse(0 {KICK_CURRENT:g} {EN_TIME:.6g} 10p 10p {KICK_WIDTH:.6g} {KICK_PERIOD:.6g})"]


def oscillator_deck(setup, name, band, stop=OSCILLATOR_STOP, shunt=SHUNT):
    """Bias, oscillator, buffer and dividers from EN low, VCTRL held at VMID on the filter."""
    control = [f".options rshunt={shunt:g}",
               f"VC vctrl_s 0 {setup.vdd / 2:.6g}",
               "RC vctrl_s vctrl 1k",
               "XLPF vctrl 0 vctrl vdd 0 lpf",
               "XW1 vctrl 0 cparasitic c=5f"] + kick_train()
    deck = blocks.tuning_deck(setup, name, band, setup.vdd / 2, stop, control=control,
                              probes="v(xosc.tp) v(xosc.tn) v(en)", enable=enable_step(setup))
    return deck.replace("* txpll oscillator tuning", "* txpll start-up from EN low", 1)


def pump_deck(setup, name, start_level, stop=PUMP_STOP):
    """txpll_pump from EN low with FORCE high, the filter and VCTRL starting at start_level."""
    lines = blocks.preamble(setup, f"txpll VCTRL start-up from EN low, FORCE high, VCTRL from {start_level:g} V")
    lines += blocks.logic_sources(setup, {"force": 1, **blocks.icp_bits(1)})
    lines += enable_step(setup)
    lines += ["VREF ref_s 0 0",
              "RREF ref_s ref 50",
              "VFB fb_s 0 0",
              "RFB fb_s fbck 1k",
              "XPUMP ref en icp1 icp0 force fbck refck vctrl vhigh vlow upo dno ibvco ibbuf ibdiv ibc2c vdd 0 txpll_pump"]
    lines += blocks.phase_loads("upo", "dno")
    lines += blocks.BIAS_LOADS
    lines += [f"XVAR vctrl 0 cap_cmim w={VARACTOR_SIDE * 1e6:.4g}u l={VARACTOR_SIDE * 1e6:.4g}u",
              "CFB fbck 0 5f",
              f".ic v(vctrl)={start_level:.6g}",
              ".options method=trap",
              f".tran {PUMP_STEP:.3g} {stop:.4g} 0 {PUMP_STEP:.3g}",
              ".control",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {name}.txt v(vctrl) v(xpump.vmid) v(en)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def code_units(code):
    """Reference units of the pump current: three, one for ICP0 and two for ICP1."""
    bits = blocks.icp_bits(code)
    return 3 + bits["icp0"] + 2 * bits["icp1"]


def bias_deck(setup, name, enable_at, stop):
    """txpll_pump from no operating point, the supply and the logic levels up in SUPPLY_EDGE, EN at enable_at."""
    vdd = setup.vdd
    bits = blocks.icp_bits(BIAS_CODE)
    lines = [f"* txpll pump bias start-up, EN at {enable_at * 1e6:g} us",
             f".include {setup.header}",
             f".include {setup.netlist}",
             f".include {blocks.TOP}",
             f"VDD vdd 0 pwl(0 0 {SUPPLY_EDGE:.6g} {vdd:g})"]
    if enable_at > 0:
        lines += enable_step(setup, enable_at)
    else:
        lines += [f"VEN en_s 0 pwl(0 0 {SUPPLY_EDGE:.6g} {vdd:g})", "REN en_s en 1k"]
    for net, level in {"force": 0, **bits}.items():
        lines += [f"V{net} {net}_s 0 pwl(0 0 {SUPPLY_EDGE:.6g} {level * vdd:g})",
                  f"R{net} {net}_s {net} 1k"]
    lines += ["VREF ref_s 0 0",
              "RREF ref_s ref 50",
              "VFB fb_s 0 0",
              "RFB fb_s fbck 1k",
              f"VCTRL vctrl 0 pwl(0 0 {SUPPLY_EDGE:.6g} {vdd / 2:g})",
              "XPUMP ref en icp1 icp0 force fbck refck vctrl vhigh vlow upo dno ibvco ibbuf ibdiv ibc2c vdd 0 txpll_pump"]
    lines += blocks.phase_loads("upo", "dno")
    lines += blocks.BIAS_LOADS
    probes = f"{UP_SOURCE} {SINK} {REFERENCE}"
    lines += ["CFB fbck 0 5f",
              f".save v(en) {probes}",
              ".options method=trap",
              f".tran {BIAS_STEP:.3g} {stop:.4g} 0 {BIAS_STEP:.3g} uic",
              ".control",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {name}.txt v(en) {probes}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def pump_share(time, up, down, reference, units, at):
    """The smaller of the up and down currents at time at, as a share of units times the reference."""
    if not time[0] <= at <= time[-1]:
        raise measure.MeasureError(f"read-out at {at * 1e9:.1f} ns outside the run")
    current = float(np.interp(at, time, reference))
    if current < REFERENCE_FLOOR:
        raise measure.MeasureError(f"bias reference {current * 1e6:.3g} uA at the read-out, not running")
    expected = units * current
    return min(float(np.interp(at, time, up)), float(np.interp(at, time, down))) / expected


def running_time(time, up, down, reference, units, start):
    """Time after start from which both currents hold RUNNING_SHARE of units times the reference."""
    short = np.nonzero((np.minimum(up, down) < RUNNING_SHARE * units * reference)
                       | (reference < REFERENCE_FLOOR))[0]
    if len(short) == 0:
        return 0.0
    if short[-1] == len(time) - 1:
        raise measure.MeasureError(f"pump below {RUNNING_SHARE:.0%} of its current at the end of the run")
    return max(float(time[short[-1] + 1]) - start, 0.0)


def bias_run(setup, which):
    """One pump bias case; currents at the end of the wait after EN, and the time the pump runs from."""
    enable_at = BIAS_CASES[which]
    stop = enable_at + WAIT + BIAS_TAIL
    name = f"pump_bias_{which}"
    blocks.clear_outputs(setup, name + ".txt")
    cpu = blocks.run_ngspice(setup, name, bias_deck(setup, name, enable_at, stop))
    table = measure.read_table(os.path.join(setup.directory, name + ".txt"), ["v(en)", UP_SOURCE, SINK, REFERENCE])
    time = table["time"]
    if time[-1] < 0.999 * stop:
        raise SimulationError(f"{name}: run stopped at {time[-1] * 1e9:.1f} ns")
    up, down, reference = table[UP_SOURCE.lower()], table[SINK.lower()], table[REFERENCE.lower()]
    units = code_units(BIAS_CODE)
    start = enable_time(time, table["v(en)"], setup.vdd) if enable_at > 0 else 0.0
    at = start + WAIT
    share = pump_share(time, up, down, reference, units, at)
    result = {"share": share, "up": float(np.interp(at, time, up)), "down": float(np.interp(at, time, down)),
              "reference": float(np.interp(at, time, reference)), "cpu": cpu}
    try:
        result["running"] = running_time(time, up, down, reference, units, start)
    except measure.MeasureError as error:
        log(f"  {error}")
    running = f"running from {result['running'] * 1e9:.0f} ns" if "running" in result else "not running"
    log(f"  EN {which}  at the end of the wait: up {result['up'] * 1e6:.2f} uA, down {result['down'] * 1e6:.2f} uA,"
        f"  {share:.1%} of {units} x {result['reference'] * 1e6:.2f} uA,  {running},  CPU {cpu:.1f} s")
    return result


def bias_bench(setup):
    """Both pump bias cases, each printing its figures.

    Returns the running times, the cases whose run or measurement failed and
    the cases in which the pump was not running at the end of the run.
    """
    times, failures, idle, shares = [], [], [], []
    for which in BIAS_CASES:
        log(f"pump bias, EN {which}, from no operating point")
        try:
            result = bias_run(setup, which)
        except (SimulationError, measure.MeasureError) as error:
            log(f"  error: {error}")
            failures.append(f"pump bias {which}")
            continue
        print(f"{which}_share_pct = {100 * result['share']:.2f}")
        print(f"{which}_up_ua = {result['up'] * 1e6:.3f}")
        print(f"{which}_down_ua = {result['down'] * 1e6:.3f}")
        print(f"{which}_reference_ua = {result['reference'] * 1e6:.3f}")
        print(f"cpu_bias_{which}_s = {result['cpu']:.1f}")
        shares.append(result["share"])
        if "running" in result:
            print(f"{which}_running_ns = {result['running'] * 1e9:.1f}")
            times.append(result["running"])
        else:
            idle.append(f"pump bias {which}")
    if len(shares) == len(BIAS_CASES):
        print(f"share_pct = {100 * min(shares):.2f}")
    return times, failures, idle


def enable_time(time, enable, vdd):
    """The EN rise at vdd/2, which must be the only one."""
    rises = measure.edges(time, enable, vdd / 2, "rise")
    if len(rises) != 1:
        raise measure.MeasureError(f"EN rises {len(rises)} times")
    return float(rises[0])


def amplitude_settling(time, value, start):
    """Time after start until the cycle peaks of value stay within AMPLITUDE_SHARE of their final mean.

    Returns the time and the final amplitude.  Fails when the final mean drifts
    by more than FINAL_DRIFT against the window before it.
    """
    crossings = measure.edges(time, value, 0.0, "rise")
    starts, peaks = measure.cycle_peaks(time, value, crossings)
    end = time[-1]
    last = peaks[starts >= end - FINAL_WINDOW]
    before = peaks[(starts >= end - 2 * FINAL_WINDOW) & (starts < end - FINAL_WINDOW)]
    if len(last) < 10 or len(before) < 10:
        raise measure.MeasureError("too few oscillator cycles at the end of the run")
    final, earlier = float(np.mean(last)), float(np.mean(before))
    if final <= 0 or abs(final - earlier) > FINAL_DRIFT * final:
        raise measure.MeasureError(f"amplitude still moving at the end of the run ({earlier:.4g} then {final:.4g} V)")
    settled = measure.settling_time(starts, peaks, final, AMPLITUDE_SHARE * final)
    return settled - start, final


def division_settling(time, oscillator, feedback, start, vdd, division=blocks.DIVISION):
    """Time after start to the first FB period after which every period holds division oscillator cycles.

    Returns the time and the number of periods counted from there.
    """
    cycles = measure.edges(time, oscillator, 0.0, "rise")
    marks = measure.edges(time, feedback, vdd / 2, "rise")
    counts = measure.counts_between(cycles, marks)
    first = measure.steady_from(counts, division, STEADY_PERIODS)
    return float(marks[first] - start), len(counts) - first


def oscillator_run(setup, band):
    """Start one band from EN low; figures in seconds after EN."""
    name = f"start_b{band}"
    blocks.clear_outputs(setup, name + ".txt")
    try:
        cpu = blocks.run_ngspice(setup, name, oscillator_deck(setup, name, band))
    except SimulationError as error:
        if "operating point" not in str(error):
            raise
        log(f"  no operating point, run again with {SHUNT_RETRY:g} ohm on every node")
        name += "_shunt"
        blocks.clear_outputs(setup, name + ".txt")
        cpu = blocks.run_ngspice(setup, name, oscillator_deck(setup, name, band, shunt=SHUNT_RETRY))
    table = measure.read_table(os.path.join(setup.directory, name + ".txt"),
                               ["vout", "v(fbck)", "v(xosc.tp)", "v(xosc.tn)", "v(en)"])
    time = table["time"]
    if time[-1] < 0.999 * OSCILLATOR_STOP:
        raise SimulationError(f"{name}: run stopped at {time[-1] * 1e9:.1f} ns")
    start = enable_time(time, table["v(en)"], setup.vdd)
    tank = table["v(xosc.tp)"] - table["v(xosc.tn)"]
    tank_time, tank_amplitude = amplitude_settling(time, tank, start)
    buffer_time, buffer_amplitude = amplitude_settling(time, table["vout"], start)
    division_time, periods = division_settling(time, tank, table["v(fbck)"], start, setup.vdd)
    log(f"  band {band:2d}  tank {tank_amplitude:.3f} V peak within 10% at {tank_time * 1e9:.1f} ns,"
        f"  buffer {buffer_amplitude:.3f} V at {buffer_time * 1e9:.1f} ns,"
        f"  FB at 32 from {division_time * 1e9:.1f} ns ({periods} periods),  CPU {cpu:.1f} s")
    return {"tank": tank_time, "tank_amplitude": tank_amplitude, "buffer": buffer_time,
            "buffer_amplitude": buffer_amplitude, "division": division_time, "cpu": cpu}


def vctrl_settling(time, vctrl, vmid, start):
    """Time after start until VCTRL stays within VCTRL_BOUND of VMID's final value.

    Returns that time, VMID's final value and VCTRL's mean error over the first
    trial's count.  The run must hold VCTRL inside the bound for its last
    HOLD_SHARE at least.
    """
    target = float(vmid[-1])
    settled = measure.settling_time(time, vctrl, target, VCTRL_BOUND)
    if time[-1] - settled < HOLD_SHARE * (time[-1] - start):
        raise measure.MeasureError(f"VCTRL enters the bound only {(time[-1] - settled) * 1e9:.0f} ns before the end")
    error = measure.average(time, vctrl - target, start + COUNT_START, start + COUNT_STOP)
    return settled - start, target, error


def pump_run(setup, which):
    level = 0.0 if which == "low" else setup.vdd
    name = f"vctrl_{which}"
    blocks.clear_outputs(setup, name + ".txt")
    cpu = blocks.run_ngspice(setup, name, pump_deck(setup, name, level))
    table = measure.read_table(os.path.join(setup.directory, name + ".txt"), ["v(vctrl)", "v(xpump.vmid)", "v(en)"])
    time = table["time"]
    if time[-1] < 0.999 * PUMP_STOP:
        raise SimulationError(f"{name}: run stopped at {time[-1] * 1e9:.1f} ns")
    start = enable_time(time, table["v(en)"], setup.vdd)
    settled, vmid, error = vctrl_settling(time, table["v(vctrl)"], table["v(xpump.vmid)"], start)
    at_wait = float(np.interp(start + WAIT, time, table["v(vctrl)"])) - vmid
    log(f"  VCTRL from {level:g} V  within {VCTRL_BOUND * 1e3:g} mV of VMID {vmid:.4f} V at {settled * 1e9:.0f} ns,"
        f"  {at_wait * 1e3:+.1f} mV at the end of the wait,  mean {error * 1e3:+.2f} mV over the first count,"
        f"  CPU {cpu:.1f} s")
    return {"settled": settled, "vmid": vmid, "at_wait": at_wait, "count_error": error, "cpu": cpu}


def bench():
    """Every run in turn, each printing its own figures; a run that fails prints none and fails the bench."""
    # Step the runs at 50 a cycle of 32 times the top reference, when no row sets one
    os.environ.setdefault("SIGNOFF_FREF_MHZ", f"{FREF_TOP / 1e6:g}")
    setup = blocks.Setup.from_environment()
    os.makedirs(setup.directory, exist_ok=True)
    log(f"start-up bench at {setup.corner}, vdd {setup.vdd:g} V, wait {WAIT * 1e9:.1f} ns")
    times, failures = [], []

    # Start each band from EN low
    for band in BANDS:
        log(f"band {band} from EN low, {OSCILLATOR_STOP * 1e9:.0f} ns")
        try:
            result = oscillator_run(setup, band)
        except (SimulationError, measure.MeasureError) as error:
            log(f"  error: {error}")
            failures.append(f"band {band}")
            continue
        for key in ("tank", "buffer", "division"):
            print(f"{key}_b{band}_ns = {result[key] * 1e9:.1f}")
            times.append(result[key])
        print(f"tank_b{band}_v = {result['tank_amplitude']:.4f}")
        print(f"cpu_b{band}_s = {result['cpu']:.1f}")

    # Settle VCTRL on VMID from either rail
    for which in VCTRL_STARTS:
        log(f"VCTRL from {which}, FORCE high, {PUMP_STOP * 1e6:.1f} us")
        try:
            result = pump_run(setup, which)
        except (SimulationError, measure.MeasureError) as error:
            log(f"  error: {error}")
            failures.append(f"VCTRL from {which}")
            continue
        print(f"vctrl_{which}_ns = {result['settled'] * 1e9:.1f}")
        print(f"vctrl_{which}_wait_mv = {result['at_wait'] * 1e3:.2f}")
        print(f"vctrl_{which}_count_mv = {result['count_error'] * 1e3:.3f}")
        print(f"vmid_{which}_v = {result['vmid']:.4f}")
        print(f"cpu_vctrl_{which}_s = {result['cpu']:.1f}")
        times.append(result["settled"])

    # Read the pump's currents after EN
    bias_times, bias_failures, idle = bias_bench(setup)
    times += bias_times
    failures += bias_failures

    # Compare the latest with the wait, only when every figure was measured
    print(f"wait_ns = {WAIT * 1e9:.1f}")
    if idle:
        log("pump not running at the end of the run: " + ", ".join(idle))
    if failures or idle:
        raise SimulationError("no figure from " + ", ".join(failures + idle) + ", so no worst case")
    print(f"worst_ns = {max(times) * 1e9:.1f}")
    print(f"worst_share_pct = {100 * max(times) / WAIT:.1f}")


def pump_bench():
    """The pump bias cases alone; a pump that is not running still prints its share."""
    os.environ.setdefault("SIGNOFF_FREF_MHZ", f"{FREF_TOP / 1e6:g}")
    setup = blocks.Setup.from_environment()
    os.makedirs(setup.directory, exist_ok=True)
    log(f"pump bias start-up at {setup.corner}, vdd {setup.vdd:g} V, read {WAIT * 1e9:.1f} ns after EN")
    _, failures, idle = bias_bench(setup)
    if idle:
        log("pump not running at the end of the run: " + ", ".join(idle))
    if failures:
        raise SimulationError("no figure from " + ", ".join(failures))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments not in ([], ["pump"]):
        log("usage: startup.py [pump]")
        return 2
    try:
        pump_bench() if arguments else bench()
    except (SimulationError, measure.MeasureError, OSError) as error:
        log(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
