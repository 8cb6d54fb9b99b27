# Logic bench measurement tests

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import logic_bench as bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2


def table(time, lock=None, force=None, band=0, icp=1, rdata=None):
    """Model output columns as the deck writes them."""
    zeros = np.zeros_like(time)

    def level(value):
        return zeros + value if np.isscalar(value) else np.asarray(value, dtype=float)

    band = level(band).astype(int)
    rdata = level(0 if rdata is None else rdata).astype(int)
    columns = {"time": time, "v(vctrl)": zeros + 0.6, "v(phase)": zeros,
               "v(lock)": level(0 if lock is None else lock), "v(force)": level(0 if force is None else force),
               "v(icp1)": zeros + (icp >> 1 & 1), "v(icp0)": zeros + (icp & 1)}
    for bit in range(4):
        columns[f"v(b{bit})"] = VDD * ((band >> bit) & 1)
    for bit in range(8):
        columns[f"v(rd{bit})"] = 1.0 * ((rdata >> bit) & 1)
    return columns


def step(time, at):
    return (time >= at).astype(float)


# Phase window

def test_phase_window_ends():
    print("shortest and longest window at each corner")
    assert bench.phase_window_ps("tt") == 345
    assert bench.phase_window_ps("tt", longest=True) == 423
    assert bench.phase_window_ps("slow", longest=True) == 664
    assert bench.phase_window_ps("fast") == 240
    for corner in ("tt", "slow", "fast"):
        assert bench.phase_window_ps(corner) < bench.phase_window_ps(corner, longest=True)
    assert bench.phase_window_ps("fast", longest=True) < bench.phase_window_ps("tt") \
        < bench.phase_window_ps("tt", longest=True) < bench.phase_window_ps("slow")


def test_phase_window_unknown_corner_fails():
    print("window of a corner that has none")
    for corner in ("nokit", "", None):
        with pytest.raises(BenchError, match="no phase window"):
            bench.phase_window_ps(corner)


@pytest.mark.parametrize("window", [0.4, 400.0, 0, 20000, "345"])
def test_build_refuses_garbled_window(tmp_path, window):
    print("logic build with window", repr(window))
    with pytest.raises(BenchError):
        bench.build_logic(tmp_path, window)


def band_parameters(step=0.0105, start=6.8e9):
    """Include parameters with bands a share 'step' apart from 'start', 400 MHz/V at band 8."""
    parameters = {"fref": 234.375e6, "vdd": 1.2, "division": 32, "ref_delay": 1e-9, "vmid": 0.6,
                  "kvco": 400e6, "kvco_curve": 0.0, "vmon_low": 0.5, "vmon_high": 0.7, "pv0": 0.3, "pv2": 0.9}
    parameters.update({f"f{band}": start * (1 + step) ** band for band in range(16)})
    parameters["fit_freq"] = parameters["f8"]
    return parameters


def test_cases_take_their_windows():
    print("slow case on the longest slow window, fast case on the shortest fast one")
    windows = {case.name: case.window for case in bench.build_cases(band_parameters())}
    assert windows["held_0.05_slow_window"] == 664
    assert windows["held_0.05_locked_slow_window"] == 664
    assert windows["lock_fast_window"] == 240
    assert windows["lock_fast_window_234.375"] == 240
    assert windows["lock_225"] == 345


def test_slow_window_loss_deadline():
    print("held 0.05% off after lock: deadline 126 windows after the hold starts")
    cases = {case.name: case for case in bench.build_cases(band_parameters())}
    case = cases["held_0.05_locked_slow_window"]
    sequence = bench.Sequence(225e6, 1e-9)
    start, deadline = case.arguments["start"], case.arguments["deadline"]
    assert case.stimulus["hold_start"] == start
    assert deadline - start == pytest.approx(126 * sequence.window + 4 * sequence.cycle)
    assert case.stimulus["hold_ghz"] == pytest.approx(32 * 225e6 * 1.0005 / 1e9)
    assert case.stop_time > deadline
    assert cases["lock_fast_window_234.375"].fref == 234.375e6


# Parameter include

def test_include_round_trip(tmp_path):
    print("include written and read back")
    values = {"vdd": 1.2, "fref": 225e6, "division": 32, "ref_delay": 1e-9}
    values.update({f"f{band}": 7e9 + band * 75e6 for band in range(16)})
    path = tmp_path / "a.inc"
    bench.write_include(path, values)
    assert bench.read_include(path) == pytest.approx(values, rel=1e-12)


@pytest.mark.parametrize("text, reason", [
    (".param vdd=1.2\n", "no parameter"),
    (".param vdd=1.2x\n", "garbled"),
    ("vdd 1.2\n", "not a .param"),
])
def test_include_faults_fail(tmp_path, text, reason):
    print("bad include:", reason)
    path = tmp_path / "bad.inc"
    path.write_text(text)
    with pytest.raises(BenchError, match=reason):
        bench.read_include(path)


def test_include_missing_fails(tmp_path):
    print("missing include")
    with pytest.raises(BenchError):
        bench.read_include(tmp_path / "none.inc")


def test_include_wrong_division_fails(tmp_path):
    print("division other than 32")
    values = {"vdd": 1.2, "fref": 225e6, "division": 16, "ref_delay": 0}
    values.update({f"f{band}": 7e9 for band in range(16)})
    path = tmp_path / "a.inc"
    bench.write_include(path, values)
    with pytest.raises(BenchError, match="division"):
        bench.read_include(path)


# Figures

def test_parse_figure():
    print("figure lines")
    assert bench.parse_figure("x\nreset_unknowns = 3\n", "reset_unknowns") == 3
    for text in ("nothing here\n", "reset_unknowns = 1\nreset_unknowns = 2\n"):
        with pytest.raises(BenchError):
            bench.parse_figure(text, "reset_unknowns")
    with pytest.raises(BenchError, match="garbled"):
        bench.parse_figure("reset_unknowns = x1\n", "reset_unknowns")


# Search arithmetic

def test_band_counts_known_answer():
    print("count of a band at the target")
    parameters = {f"f{band}": 32 * 225e6 * (1 + 0.01 * (band - 5)) for band in range(16)}
    counts = bench.band_counts(parameters, 225e6)
    assert counts[5] == pytest.approx(256)
    assert counts[6] == pytest.approx(258.56)


def test_binary_search_trials():
    print("binary search from known counts")
    counts = [250 + 1.5 * band for band in range(16)]
    assert bench.binary_search(counts) == (4, [8, 4, 6, 5])
    assert bench.binary_search([300] * 16) == (0, [8, 4, 2, 1])
    assert bench.binary_search([200] * 16) == (15, [8, 12, 14, 15])


def test_sequence_times():
    print("sequence times at 225 MHz")
    sequence = bench.Sequence(225e6, 1e-9)
    cycle = 2 / 225e6
    assert sequence.cycle == pytest.approx(cycle)
    assert sequence.window == pytest.approx(32 * cycle)
    assert sequence.trial(1)[0] - sequence.trial(0)[0] == pytest.approx(272 * cycle)
    assert sequence.trial(0)[1] - sequence.trial(0)[0] == pytest.approx(256 * cycle)
    assert sequence.pump_enable() - sequence.search == pytest.approx((4 * 272 + 1) * cycle)
    # First REF edge after the reset release, two edges of synchroniser, then
    # the first control edge
    assert sequence.clock_start == pytest.approx(1e-9 + 5 / 225e6)
    assert sequence.search - sequence.clock_start == pytest.approx(112 * cycle)


# Centring targets and trimmed windows

def test_lock_vctrl_known_answer():
    print("VCTRL on the tuning curve, at the measured band and one 10% lower")
    parameters = band_parameters()
    fit = parameters["fit_freq"]
    assert bench.lock_vctrl(parameters, 8, fit + 40e6) == pytest.approx(0.7)
    assert bench.lock_vctrl(parameters, 8, fit - 20e6) == pytest.approx(0.55)

    # The varactor's relative gain scales as the square of the frequency
    parameters["f3"] = 0.9 * fit
    assert bench.lock_vctrl(parameters, 3, 0.9 * fit * (1 + 0.81 * 40e6 / fit)) == pytest.approx(0.7)

    # Curvature: 1e8 x^2 + 4e8 x = 4e7
    parameters["kvco_curve"] = 1e8
    assert bench.lock_vctrl(parameters, 8, fit + 40e6) == pytest.approx(0.6 + (math.sqrt(17.6) - 4) / 2)


def test_lock_vctrl_faults_fail():
    print("tuning curve without its gain, with no reach, and with a negative gain")
    parameters = band_parameters()
    del parameters["kvco"]
    with pytest.raises(BenchError, match="no parameter kvco"):
        bench.lock_vctrl(parameters, 8, 7.5e9)
    parameters = band_parameters()
    parameters["kvco_curve"] = -1e9
    with pytest.raises(BenchError, match="cannot reach"):
        bench.lock_vctrl(parameters, 8, parameters["f8"] + 100e6)
    parameters["kvco"] = -400e6
    with pytest.raises(BenchError, match="not positive"):
        bench.lock_vctrl(parameters, 8, parameters["f8"])


def test_centring_target_margins():
    print("target between two bands with equal least margins")
    parameters = band_parameters(step=0.009)
    target, margin = bench.centring_target(parameters, 5)
    assert parameters["f5"] < target < parameters["f6"]
    lower = bench.lock_vctrl(parameters, 5, target)
    upper = bench.lock_vctrl(parameters, 6, target)
    margins = [lower - 0.7, 0.9 - lower, 0.6 - upper, upper - 0.5]
    assert min(margins) == pytest.approx(margin, abs=1e-6)
    # One rising and one falling margin meet at the target
    assert sorted(margins)[1] == pytest.approx(margin, abs=1e-6)
    assert 0.02 < margin < 0.05


def test_tie_setup_trims_to_255_and_257():
    print("count tie from two band tables, the upper band counted first and last")
    orders = set()
    for start in (6.8e9, 6.86e9):
        parameters = band_parameters(start=start)
        tie = bench.tie_setup(parameters)
        band, trials, stimulus = tie["band"], tie["trials"], tie["stimulus"]
        target = 32 * tie["fref"]
        assert 225e6 <= tie["fref"] <= 234.375e6
        assert target - parameters[f"f{band}"] > parameters[f"f{band + 1}"] - target
        assert tie["margin"] >= bench.CENTRING_MARGIN
        in_range = [bench.centring_target(parameters, pair) for pair in range(15)]
        in_range = [margin for target, margin in in_range if 225e6 <= target / 32 <= 234.375e6]
        assert len(in_range) >= 2 and tie["margin"] == max(in_range)
        counts = bench.band_counts(parameters, tie["fref"])
        first, second = sorted([band, band + 1], key=trials.index)
        orders.add(first)
        wanted = {band: 255, band + 1: 257}

        # Drift on the earlier window, held frequency on the later one, both around their windows
        sequence = bench.Sequence(tie["fref"], 1e-9)
        assert counts[first] * (1 + stimulus["drift_1"]) == pytest.approx(wanted[first], abs=1e-9)
        assert stimulus["hold_ghz"] * 1e9 / target * 256 == pytest.approx(wanted[second], abs=1e-9)
        start_first, end_first = sequence.trial(trials.index(first))
        start_second, end_second = sequence.trial(trials.index(second))
        assert stimulus["drift_t2"] < start_first and stimulus["drift_t3"] > end_first
        assert stimulus["drift_2"] == 0 and stimulus["drift_t5"] < stimulus["hold_start"] < start_second
        assert end_second < stimulus["hold_stop"] < sequence.pump_enable() + sequence.cycle
    assert len(orders) == 2


def test_fifth_setup_trims_band_1_and_band_0():
    print("fifth window: band 1 drifted to 257, band 0 held at 255")
    parameters = band_parameters(step=0.008)
    fifth = bench.fifth_setup(parameters)
    target = 32 * fifth["fref"]
    counts = bench.band_counts(parameters, fifth["fref"])
    stimulus = fifth["stimulus"]
    assert parameters["f0"] < target < parameters["f1"]
    assert bench.lock_vctrl(parameters, 0, target) >= 0.7 + bench.CENTRING_MARGIN
    assert counts[1] * (1 + stimulus["drift_1"]) == pytest.approx(257, abs=1e-9)
    assert stimulus["hold_ghz"] * 1e9 / target * 256 == pytest.approx(255, abs=1e-9)
    sequence = bench.Sequence(fifth["fref"], 1e-9)
    assert stimulus["drift_t3"] > sequence.trial(3)[1] and stimulus["hold_start"] < sequence.trial(4)[0]
    assert all(counts[band] >= 258 for band in (8, 4, 2))


@pytest.mark.parametrize("step", [0.006, 0.0065])
def test_small_band_steps_cannot_give_the_cases(step):
    print(f"bands {step:.2%} apart leave too little for a centring move")
    parameters = band_parameters(step=step, start=7.0e9)
    with pytest.raises(BenchError, match="count tie.*mV"):
        bench.tie_setup(parameters)
    with pytest.raises(BenchError, match="fifth window.*mV"):
        bench.fifth_setup(parameters)
    with pytest.raises(BenchError):
        bench.build_cases(parameters)


def test_tie_outside_the_reference_range_fails():
    print("no band pair inside 225 to 234.375 MHz")
    with pytest.raises(BenchError, match="reference range"):
        bench.tie_setup(band_parameters(start=7.6e9))


def test_monitor_thresholds_missing_fails():
    print("include without the monitor's thresholds")
    parameters = band_parameters()
    del parameters["vmon_high"]
    with pytest.raises(BenchError, match="no parameter vmon_high"):
        bench.tie_setup(parameters)


def test_trim_stimulus_order_and_near_counts_fail():
    print("trimmed windows out of order, and an untrimmed count next to 256")
    sequence = bench.Sequence(225e6, 1e-9)
    with pytest.raises(BenchError, match="not in order"):
        bench.trim_stimulus(sequence, (3, 254.2, 255), (1, 256.4, 257))
    counts = [260.0] * 16
    bench.require_clear_trials(counts, [8, 4, 2, 1], (1,))
    for near in (255.5, 256.0, 257.9):
        counts[4] = near
        with pytest.raises(BenchError, match="band 4"):
            bench.require_clear_trials(counts, [8, 4, 2, 1], (1,))
    counts[4] = 255.0
    bench.require_clear_trials(counts, [8, 4, 2, 1], (1,))


# Register bus

def test_bus_vectors_write_timing_and_bits():
    print("one write to COUNT_LO")
    period = 1 / 225e6
    text, spans = bench.bus_vectors([(100e-9, 0x5, 0xA3)], 225e6, 1e-9, 1e-6)
    lines = [line.split() for line in text.splitlines()]
    assert lines[0][1:] == ["0s", "0s", "0s", "0s", "0s", "1s"] + ["0s"] * 8
    start, end = float(lines[2][0]), float(lines[3][0])
    phase = (start - 1e-9) / period
    assert phase - math.floor(phase) == pytest.approx(0.25, abs=1e-5)
    assert end - start == pytest.approx(2 * period, rel=1e-6)
    assert lines[2][1:] == ["1s", "1s", "0s", "1s", "0s", "1s", "1s", "0s", "1s", "0s", "0s", "0s", "1s", "1s"]
    assert spans == [pytest.approx((start, end))]


def test_bus_vectors_overlap_fails():
    print("writes too close")
    with pytest.raises(BenchError, match="overlaps"):
        bench.bus_vectors([(100e-9, 0, 1), (105e-9, 0, 1)], 225e6, 0, 1e-6)
    with pytest.raises(BenchError, match="after the run"):
        bench.bus_vectors([(990e-9, 0, 1)], 225e6, 0, 1e-6)


# Reading a run

def test_run_decodes_band_icp_and_status():
    print("band 1 against band 8, ICP 2, STATUS bits")
    time = np.linspace(0, 1e-6, 101)
    run = bench.Run(table(time, band=1, icp=2, rdata=0b1010), VDD)
    assert np.all(run.band == 1)
    assert np.all(run.icp == 2)
    assert np.all(run.status(1)) and np.all(run.status(3))
    assert not np.any(run.status(0)) and not np.any(run.status(2))


def test_run_masks_other_registers():
    print("STATUS read only where the bus rests on it")
    time = np.linspace(0, 1e-6, 101)
    run = bench.Run(table(time, rdata=0b10), VDD, [(0.2e-6, 0.4e-6)])
    assert not run.status(1)[30]
    assert run.status(1)[60]
    assert run.first(run.status(1)) == pytest.approx(0.0)
    assert run.first(run.status(1), 0.3e-6) == pytest.approx(0.43e-6)


def test_run_edges_in_order():
    print("first and falls")
    time = np.linspace(0, 10e-6, 1001)
    lock = step(time, 3e-6) - step(time, 7e-6)
    run = bench.Run(table(time, lock=lock), VDD)
    assert run.first(run.lock) == pytest.approx(3e-6)
    assert run.falls(run.lock) == [pytest.approx(7e-6)]
    assert run.first(run.lock, 8e-6) is None
    with pytest.raises(MeasureError):
        run.at(run.lock, 11e-6)


def test_run_read_fails_on_missing_and_garbled(tmp_path):
    print("missing and garbled model output")
    with pytest.raises(MeasureError):
        bench.Run.read(tmp_path / "none.txt", VDD)
    path = tmp_path / "model.txt"
    path.write_text("time v(lock)\n0 0\n1e-9 zz\n2e-9 1\n")
    with pytest.raises(MeasureError):
        bench.Run.read(path, VDD)


def test_run_slip_known_answer():
    print("FB 0.05% fast gains 0.5 cycle in 4.267 us at 234.375 MHz, and loses it when slow")
    fref = 234.375e6
    time = np.linspace(0, 6e-6, 6001)
    for share, sign in ((5e-4, 1), (-5e-4, -1)):
        columns = table(time)
        columns["v(phase)"] = 3.0 + fref * (1 + share) * time
        run = bench.Run(columns, VDD)
        wanted = share * fref * (6e-6 - 1.733e-6)
        assert run.slip(fref, 1.733e-6) == pytest.approx(wanted, rel=1e-6)
        assert np.sign(run.slip(fref, 1.733e-6)) == sign
    with pytest.raises(MeasureError):
        run.slip(fref, 7e-6)


# Case checks

def test_check_locks_passes_and_fails():
    print("lock at 12 us against 20 us, and at 21 us")
    time = np.linspace(0, 24e-6, 2401)
    checks = bench.Checks("a")
    locked = bench.check_locks(bench.Run(table(time, lock=step(time, 12e-6)), VDD), checks, 20e-6)
    assert locked == pytest.approx(12e-6) and not checks.failed

    checks = bench.Checks("b")
    bench.check_locks(bench.Run(table(time, lock=step(time, 21e-6)), VDD), checks, 20e-6)
    assert checks.failed

    checks = bench.Checks("c")
    lock = step(time, 12e-6) - step(time, 15e-6)
    bench.check_locks(bench.Run(table(time, lock=lock), VDD), checks, 20e-6)
    assert any("fell" in message for message in checks.failed)

    checks = bench.Checks("d")
    bench.check_locks(bench.Run(table(time, lock=step(time, 12e-6), rdata=0b10), VDD), checks, 20e-6)
    assert any("flag" in message for message in checks.failed)


def test_check_cal_fail_needs_open_loop():
    print("CAL_FAIL with force held, then with force released")
    time = np.linspace(0, 20e-6, 2001)
    failed = (step(time, 15e-6) * 8).astype(int)
    checks = bench.Checks("a")
    assert bench.check_cal_fail(bench.Run(table(time, force=1, rdata=failed), VDD), checks) == pytest.approx(15e-6)
    assert not checks.failed

    checks = bench.Checks("b")
    bench.check_cal_fail(bench.Run(table(time, force=1 - step(time, 17e-6), rdata=failed), VDD), checks)
    assert any("force" in message for message in checks.failed)

    checks = bench.Checks("c")
    bench.check_cal_fail(bench.Run(table(time, force=1), VDD), checks)
    assert checks.failed


def test_check_loss_deadline_both_sides():
    print("loss of lock before and after its deadline")
    time = np.linspace(0, 30e-6, 3001)
    for fall, late in ((20e-6, False), (23e-6, True)):
        lock = step(time, 12e-6) - step(time, fall)
        flag = (step(time, fall) * 2).astype(int)
        checks = bench.Checks("x")
        bench.check_loss(bench.Run(table(time, lock=lock, rdata=flag), VDD), checks, 18e-6, 21e-6)
        assert bool(checks.failed) == late

    checks = bench.Checks("y")
    bench.check_loss(bench.Run(table(time, lock=step(time, 19e-6)), VDD), checks, 18e-6, 21e-6)
    assert any("not locked" in message for message in checks.failed)


# Case table

def record(**fields):
    """A lock case record, with some fields replaced and those given as ... left out."""
    fields = dict({"name": "lock", "fref": 225e6, "stop": 21e-6, "check": bench.check_locks,
                   "arguments": {"before": 20e-6}, "about": "locks"}, **fields)
    return {key: value for key, value in fields.items() if value is not ...}


def test_table_makes_every_case_once():
    print("every record of the table makes a case, and no name repeats")
    cases = bench.build_cases(band_parameters())
    names = [case.name for case in cases]
    assert len(names) == 25 and len(set(names)) == len(names)
    assert names[:2] == ["lock_225", "lock_234.375"] and names[-1] == "fifth_window_centring"
    assert {"held_0.1_pump", "held_0.5_locked", "count_tie"} <= set(names)


def test_record_fields_reach_the_case():
    print("record fields and defaults, and the check called with its arguments")
    case = bench.make_case(record(stimulus={"hold_ghz": 7.3}, writes=[(1e-7, bench.BAND, 3)]))
    assert (case.name, case.fref, case.stop_time, case.about) == ("lock", 225e6, 21e-6, "locks")
    assert case.window == bench.TYPICAL_WINDOW_PS and case.reads == []
    assert case.stimulus == {"hold_ghz": 7.3} and case.writes == [(1e-7, bench.BAND, 3)]

    time = np.linspace(0, 24e-6, 2401)
    for lock_at, late in ((12e-6, False), (21e-6, True)):
        checks = bench.Checks(case.name)
        case.check(bench.Run(table(time, lock=step(time, lock_at)), VDD), checks, **case.arguments)
        assert bool(checks.failed) == late


def test_repeated_name_fails():
    print("two records of one name")
    with pytest.raises(BenchError, match="more than once"):
        bench.make_cases([record(), record(name="other"), record(fref=230e6)])


@pytest.mark.parametrize("fields", [{"check": ...}, {"check": None}, {"check": "check_locks"}])
def test_missing_check_fails(fields):
    print("record with check", fields["check"])
    with pytest.raises(BenchError, match="check"):
        bench.make_case(record(**fields))


@pytest.mark.parametrize("fields, reason", [
    ({"name": ...}, "name"),
    ({"name": "a/b"}, "name"),
    ({"fref": ...}, "no fref"),
    ({"fref": -225e6}, "fref"),
    ({"fref": "225e6"}, "fref"),
    ({"stop": float("nan")}, "stop"),
    ({"window": 345.0}, "window"),
    ({"about": ""}, "description"),
    ({"stimulas": {}}, "unknown"),
    ({"arguments": {}}, "does not take"),
    ({"arguments": {"befor": 20e-6}}, "does not take"),
    ({"arguments": {"before": 20e-6, "band": 0}}, "does not take"),
    ({"stimulus": {"hold_gz": 7.3}}, "no stimulus"),
    ({"stimulus": {"hold_ghz": "7.3"}}, "not a number"),
    ({"writes": [(1e-7, bench.BAND)]}, "three numbers"),
])
def test_garbled_record_fails(fields, reason):
    print("garbled record:", reason)
    with pytest.raises(BenchError, match=reason):
        bench.make_case(record(**fields))


def test_record_not_a_dict_fails():
    print("record as a tuple")
    with pytest.raises(BenchError, match="not a dict"):
        bench.make_case(tuple(record().values()))
