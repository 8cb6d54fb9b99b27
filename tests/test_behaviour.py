# Behavioural model tests

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import behaviour  # noqa: E402
import loop_equations  # noqa: E402
import measure  # noqa: E402

FREF = 234.375e6
VDD = 1.2


# Loop equations

def test_crossover_matches_the_asymptote_of_a_wide_filter():
    print("crossover of a filter with its zero and pole three decades apart")
    icp, r, c1, c2, kvco = 100e-6, 18e3, 100e-12, 0.1e-12, 400e6
    frequency, margin = loop_equations.crossover(icp, r, c1, c2, kvco, 32)
    assert frequency == pytest.approx(icp * r * kvco / (2 * np.pi * 32), rel=0.01)
    expected = np.degrees(np.arctan(2 * np.pi * frequency * r * c1)
                          - np.arctan(2 * np.pi * frequency * r * c1 * c2 / (c1 + c2)))
    assert margin == pytest.approx(expected, abs=0.01)
    assert 85 < margin < 88


def test_crossover_of_the_design_centre():
    print("crossover and margin of 100 uA, 18 kohm, 10 pF, 0.67 pF, 400 MHz/V")
    frequency, margin = loop_equations.crossover(100e-6, 18e3, 10e-12, 0.67e-12, 400e6, 32)
    gain = loop_equations.open_loop(frequency, 100e-6, 18e3, 10e-12, 0.67e-12, 400e6, 32)
    assert abs(gain) == pytest.approx(1, rel=1e-6)
    assert 3.0e6 < frequency < 3.8e6
    assert 55 < margin < 65


def test_crossover_follows_the_pump_current():
    low, _ = loop_equations.crossover(50e-6, 18e3, 100e-12, 0.1e-12, 400e6, 32)
    high, _ = loop_equations.crossover(100e-6, 18e3, 100e-12, 0.1e-12, 400e6, 32)
    assert high / low == pytest.approx(2, rel=0.02)


def test_margin_falls_as_c2_grows():
    _, small = loop_equations.crossover(100e-6, 18e3, 10e-12, 0.4e-12, 400e6, 32)
    _, large = loop_equations.crossover(100e-6, 18e3, 10e-12, 0.8e-12, 400e6, 32)
    assert small > large


@pytest.mark.parametrize("name", ["icp", "r", "c1", "c2", "kvco"])
def test_crossover_rejects_a_missing_parameter(name):
    values = {"icp": 100e-6, "r": 18e3, "c1": 10e-12, "c2": 0.67e-12, "kvco": 400e6}
    values[name] = 0.0
    with pytest.raises(measure.MeasureError):
        loop_equations.crossover(values["icp"], values["r"], values["c1"], values["c2"], values["kvco"], 32)
    values[name] = float("nan")
    with pytest.raises(measure.MeasureError):
        loop_equations.crossover(values["icp"], values["r"], values["c1"], values["c2"], values["kvco"], 32)


SHARE = 110e-15
DUMMY = (19e6, 0.16)


def design_include(ratio):
    parameters = {"vmid": 0.6, "fit_freq": 7.5e9, "kvco": 400e6, "kvco_curve": 0.0, "f10": 7.5e9,
                  "r_filter": 18e3, "c1": 10e-12, "c2": 0.37e-12, "cload": 0.3e-12, "division": 32, "fref": FREF,
                  "loop_delay": 0.6e-9, "share": SHARE, "dummy_fn": DUMMY[0], "dummy_zeta": DUMMY[1]}
    parameters.update(behaviour.pump_parameters([0.3, 0.6, 0.9], [100e-6] * 3, [100e-6] * 3))
    if ratio is not None:
        parameters["gain_ratio"] = ratio
    return parameters


def test_loop_figures_use_the_slope_at_lock():
    print("100 uA of long pulses with a slope of 8.6 times it: the loop of 860 uA")
    loop = behaviour.loop_figures(design_include(8.6), 1, 10, 0.6)
    expected = loop_equations.sampled_crossover(860e-6, 18e3, 10e-12, 0.67e-12, 400e6, 32, FREF, 0.6e-9, SHARE,
                                                DUMMY)
    assert (loop["bandwidth"], loop["margin"]) == pytest.approx(expected, rel=1e-9)
    continuous = loop_equations.crossover(860e-6, 18e3, 10e-12, 0.67e-12, 400e6, 32)
    assert loop["continuous"] == pytest.approx(continuous, rel=1e-9)
    assert loop["icp"] == pytest.approx(100e-6) and loop["gain"] == pytest.approx(860e-6)
    plain = behaviour.loop_figures(design_include(1.0), 1, 10, 0.6)
    assert 3.0e6 < plain["bandwidth"] < 3.8e6
    assert loop["bandwidth"] > 3 * plain["bandwidth"] and loop["margin"] < plain["margin"] - 10


def test_loop_figures_of_every_code():
    print("codes 0 to 3 scale 100 uA by 0.75, 1, 1.25 and 1.5, each times the slope's share")
    loop = behaviour.loop_figures(design_include(1.2), 3, 10, 0.6)
    for code, scale in enumerate(behaviour.ICP_SCALE):
        expected = loop_equations.sampled_crossover(100e-6 * scale * 1.2, 18e3, 10e-12, 0.67e-12, 400e6, 32,
                                                    FREF, 0.6e-9, SHARE, DUMMY)
        assert loop["codes"][code] == pytest.approx(expected, rel=1e-9)
        continuous = loop_equations.crossover(100e-6 * scale * 1.2, 18e3, 10e-12, 0.67e-12, 400e6, 32)
        assert loop["continuous_codes"][code] == pytest.approx(continuous, rel=1e-9)
        assert loop["codes"][code][1] < continuous[1]
    assert (loop["bandwidth"], loop["margin"]) == pytest.approx(loop["codes"][3], rel=1e-9)
    bandwidths = [bandwidth for bandwidth, _ in loop["codes"]]
    assert bandwidths == sorted(bandwidths) and bandwidths[0] < bandwidths[3]


def test_loop_figures_need_the_slope():
    with pytest.raises(measure.MeasureError):
        behaviour.loop_figures(design_include(None), 1, 10, 0.6)


@pytest.mark.parametrize("name", ["share", "dummy_fn", "dummy_zeta"])
def test_loop_figures_need_the_switch_nodes(name):
    parameters = design_include(1.2)
    del parameters[name]
    with pytest.raises(measure.MeasureError, match="share"):
        behaviour.loop_figures(parameters, 1, 10, 0.6)
    parameters[name] = 0.0
    with pytest.raises(measure.MeasureError, match="share"):
        behaviour.loop_figures(parameters, 1, 10, 0.6)


def test_switch_nodes_take_margin_from_a_ringing_dummy_node():
    print("110 fF a join and a dummy node at 19 MHz, damping 0.16, against none")
    parameters = design_include(1.2)
    loop = behaviour.loop_figures(parameters, 1, 10, 0.6)
    none = loop_equations.sampled_crossover(120e-6, 18e3, 10e-12, 0.67e-12, 400e6, 32, FREF, 0.6e-9)
    assert loop["margin"] < none[1] - 1


@pytest.mark.parametrize("delay", [None, -1e-12, 5e-9, float("nan")])
def test_loop_figures_need_a_delay_within_a_period(delay):
    parameters = design_include(1.2)
    if delay is None:
        del parameters["loop_delay"]
    else:
        parameters["loop_delay"] = delay
    with pytest.raises(measure.MeasureError, match="loop_delay"):
        behaviour.loop_figures(parameters, 1, 10, 0.6)


# Tuning curves and temperature tracking

def linear_curve(fmid=7.5e9, gain=400e6, curve=0.0):
    voltage = np.array([0.3, 0.45, 0.6, 0.75, 0.9])
    offset = voltage - 0.6
    return behaviour.TuningCurve(voltage, fmid + gain * offset + curve * offset ** 2, 0.6)


def test_curve_fit_returns_its_own_parabola():
    fitted = linear_curve(7.4e9, 410e6, -60e6)
    assert fitted.fmid == pytest.approx(7.4e9, rel=1e-9)
    assert fitted.gain == pytest.approx(410e6, rel=1e-6)
    assert fitted.curve == pytest.approx(-60e6, rel=1e-6)
    assert fitted.slope(0.7) == pytest.approx(410e6 - 2 * 60e6 * 0.1, rel=1e-6)


def test_curve_voltage_for_a_target_with_curvature():
    fitted = linear_curve(7.4e9, 410e6, -60e6)
    vctrl = fitted.voltage_for(7.45e9)
    assert fitted.frequency(vctrl) == pytest.approx(7.45e9, rel=1e-12)
    assert 0.6 < vctrl < 0.8


def test_curve_rejects_too_few_points():
    with pytest.raises(measure.MeasureError):
        behaviour.TuningCurve([0.3, 0.3, 0.9], [7.3e9, 7.3e9, 7.6e9], 0.6)
    with pytest.raises(measure.MeasureError):
        behaviour.TuningCurve([0.3, 0.6], [7.3e9, 7.4e9], 0.6)


def test_track_margin_inside_the_window_is_positive():
    print("the far curve needs 0.85 V: 50 mV inside the top edge")
    margin, vctrl = behaviour.track_margin(linear_curve(), 7.5e9 + 400e6 * 0.25, 0.3, 0.9)
    assert vctrl == pytest.approx(0.85, abs=1e-9)
    assert margin == pytest.approx(0.05, abs=1e-9)


def test_track_margin_beyond_the_reach_is_negative():
    print("a drift that needs 0.95 V, beyond the top edge, reads -50 mV; 0.25 V reads -50 mV at the bottom")
    margin, vctrl = behaviour.track_margin(linear_curve(), 7.5e9 + 400e6 * 0.35, 0.3, 0.9)
    assert vctrl == pytest.approx(0.95, abs=1e-9)
    assert margin == pytest.approx(-0.05, abs=1e-9)
    margin, vctrl = behaviour.track_margin(linear_curve(), 7.5e9 - 400e6 * 0.35, 0.3, 0.9)
    assert vctrl == pytest.approx(0.25, abs=1e-9)
    assert margin == pytest.approx(-0.05, abs=1e-9)


def test_track_margin_takes_the_nearer_edge():
    low, _ = behaviour.track_margin(linear_curve(), 7.5e9 - 400e6 * 0.2, 0.3, 0.9)
    high, _ = behaviour.track_margin(linear_curve(), 7.5e9 + 400e6 * 0.1, 0.3, 0.9)
    assert low == pytest.approx(0.1, abs=1e-9)
    assert high == pytest.approx(0.2, abs=1e-9)


def test_far_temperatures():
    assert behaviour.far_temperatures(25) == [125, -40]
    assert behaviour.far_temperatures(125) == [-40]
    assert behaviour.far_temperatures(-40) == [125]


def far_runs(curve, runs):
    """A settled run of a known far curve, which records each VCTRL it is asked for."""
    def settled(vctrl):
        runs.append(vctrl)
        return {"vctrl": vctrl + 0.2e-3, "frequency": float(curve.frequency(vctrl + 0.2e-3))}
    return settled


def test_far_voltage_of_a_known_curve_in_two_runs():
    print("far curve 0.36% lower with 9% less gain and its own bow: the secant lands within 0.1 mV")
    calibrated = linear_curve(7.5e9, 420e6, 70e6)
    far = linear_curve(7.5e9 * (1 - 0.0036), 382e6, 80e6)
    runs = []
    found = behaviour.far_voltage(far_runs(far, runs), calibrated, 7.5e9, (0.2, 1.0))
    expected = far.voltage_for(7.5e9)
    print(f"  {found:.5f} V against {expected:.5f} V, runs at " + ", ".join(f"{v:.4f}" for v in runs))
    assert len(runs) == 2 and runs[0] == pytest.approx(0.6, abs=1e-9)
    assert found == pytest.approx(expected, abs=0.1e-3)
    assert abs(found - 0.6) > 0.05


def test_far_voltage_beyond_the_window_is_not_clamped():
    calibrated = linear_curve(7.5e9, 420e6, 0.0)
    far = linear_curve(7.5e9 * (1 - 0.02), 400e6, 0.0)
    runs = []
    found = behaviour.far_voltage(far_runs(far, runs), calibrated, 7.5e9, (0.2, 1.0))
    assert found == pytest.approx(far.voltage_for(7.5e9), abs=1e-6) and found > 0.9
    assert max(runs) <= 1.0


def test_far_voltage_takes_a_second_run_apart_from_the_first():
    calibrated = linear_curve(7.5e9, 420e6, 0.0)
    runs = []
    found = behaviour.far_voltage(far_runs(calibrated, runs), calibrated, 7.5e9, (0.2, 1.0))
    assert abs(runs[1] - runs[0]) >= behaviour.FAR_SPACING * 0.9
    assert found == pytest.approx(0.6, abs=1e-6)


def test_far_voltage_refuses_a_falling_band():
    calibrated = linear_curve(7.5e9, 420e6, 0.0)

    class Falling:
        @staticmethod
        def frequency(vctrl):
            return 7.49e9 - 420e6 * (vctrl - 0.6)

    with pytest.raises(measure.MeasureError):
        behaviour.far_voltage(far_runs(Falling, []), calibrated, 7.5e9, (0.2, 1.0))


# Band table and search

def bank(codes):
    low, high = 6.7e9, 7.95e9
    step = (low ** -2 - high ** -2) / 15
    return {code: (low ** -2 - step * code) ** -0.5 for code in codes}


def test_band_table_fills_an_ideal_bank():
    exact = bank(range(16))
    table = behaviour.band_frequencies(bank([6, 7, 8, 12]))
    assert table == pytest.approx([exact[code] for code in range(16)], rel=1e-9)


def test_band_table_keeps_measured_bands():
    measured = bank([4, 6, 7, 8])
    measured[6] *= 1.001
    table = behaviour.band_frequencies(measured)
    assert table[6] == measured[6]


def test_band_table_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        behaviour.band_frequencies({8: 7.3e9})
    with pytest.raises(measure.MeasureError):
        behaviour.band_frequencies({8: 7.3e9, 12: 7.2e9})


def test_predicted_band_takes_the_nearer_neighbour():
    table = [7.0e9 + 0.08e9 * code for code in range(16)]
    assert behaviour.predicted_band(table, 7.5e9) == 6
    assert behaviour.predicted_band(table, 7.53e9) == 7
    assert behaviour.predicted_band(table, 6.9e9) == 0
    assert behaviour.predicted_band(table, 8.5e9) == 15


def test_centring_moves_one_band_toward_vmid():
    table = [7.0e9 + 0.08e9 * code for code in range(16)]
    curve = behaviour.TuningCurve([0.3, 0.6, 0.9], [7.4e9 - 0.12e9, 7.4e9, 7.4e9 + 0.12e9], 0.6)
    assert behaviour.centred_band(5, curve, table, 7.45e9, 0.5, 0.7) == 6
    assert behaviour.centred_band(6, curve, table, 7.38e9, 0.5, 0.7) == 5
    assert behaviour.centred_band(6, curve, table, 7.49e9, 0.5, 0.7) == 6


# Phase error from the phase state

def test_phase_errors_of_a_lagging_feedback():
    print("FB 0.1 cycle behind the reference reads +427 ps; ahead reads -427 ps")
    ref_delay = 1e-9
    time = np.linspace(0, 100e-9, 20001)
    first = ref_delay + behaviour.REFERENCE_EDGE / 2
    for share in (0.1, -0.1):
        phase = (time - first) * FREF - share
        edges, error = behaviour.phase_errors(time, phase, FREF, ref_delay, 0.0)
        assert edges[0] == pytest.approx(first)
        assert np.allclose(error, share / FREF, atol=1e-15)


def test_phase_errors_count_the_divider_delay():
    ref_delay = 1e-9
    time = np.linspace(0, 50e-9, 10001)
    phase = (time - ref_delay - behaviour.REFERENCE_EDGE / 2) * FREF
    _, error = behaviour.phase_errors(time, phase, FREF, ref_delay, 200e-12)
    assert np.allclose(error, 200e-12, atol=1e-15)


def test_phase_errors_wrap_to_half_a_period():
    time = np.linspace(0, 50e-9, 10001)
    phase = (time - 1e-9 - behaviour.REFERENCE_EDGE / 2) * FREF - 0.7
    _, error = behaviour.phase_errors(time, phase, FREF, 1e-9, 0.0)
    assert np.allclose(error, -0.3 / FREF, atol=1e-15)


def test_phase_errors_reject_a_garbled_signal():
    with pytest.raises(measure.MeasureError):
        behaviour.phase_errors([0, 1e-9, 0.5e-9], [0, 1, 2], FREF, 0.1e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        behaviour.phase_errors([0, 1e-9], [0, float("nan")], FREF, 0.1e-9, 0.0)


# Lock time

def lock_case(lock_at, settle_at):
    time = np.linspace(0, 20e-6, 20001)
    lock = (time >= lock_at).astype(float)
    edges = np.arange(1e-9, 20e-6, 1 / FREF)
    error = np.where(edges < settle_at, 100e-12, 5e-12)
    error[10] = 0.0
    return time, lock, edges, error


def test_lock_time_takes_the_later_of_lock_and_settling():
    print("LOCK at 12 us, phase inside 25 ps from 13 us, and the other way round")
    time, lock, edges, error = lock_case(12e-6, 13e-6)
    entry = edges[np.searchsorted(edges, 13e-6)]
    assert behaviour.lock_time(time, lock, edges, error, 20e-9) == pytest.approx(entry - 20e-9, abs=1e-12)
    time, lock, edges, error = lock_case(13e-6, 12e-6)
    assert behaviour.lock_time(time, lock, edges, error, 20e-9) == pytest.approx(13e-6 - 20e-9, abs=2e-9)


def test_lock_time_is_none_without_lock_or_settling():
    time, lock, edges, error = lock_case(12e-6, 13e-6)
    assert behaviour.lock_time(time, np.zeros_like(lock), edges, error, 20e-9) is None
    error[-1] = 30e-12
    assert behaviour.lock_time(time, lock, edges, error, 20e-9) is None


def test_lock_time_uses_the_last_rise_of_lock():
    time, lock, edges, error = lock_case(12e-6, 5e-6)
    lock[(time > 14e-6) & (time < 15e-6)] = 0
    assert behaviour.lock_time(time, lock, edges, error, 0.0) == pytest.approx(15e-6, abs=2e-9)


# Include and bus

def test_include_rejects_a_value_that_is_not_finite(tmp_path):
    with pytest.raises(measure.MeasureError):
        behaviour.write_include(tmp_path / "model.inc", {"vdd": 1.2, "kvco": float("nan")})


def test_pump_table_scales_the_other_codes():
    points = np.array([0.3, 0.6, 0.9])
    up = np.full(3, 100e-6)
    down = np.array([98e-6, 100e-6, 102e-6])
    parameters = behaviour.pump_parameters(points, up, down)
    assert parameters["up1_0"] == pytest.approx(100.0)
    assert parameters["up3_1"] == pytest.approx(150.0)
    assert parameters["up0_2"] == pytest.approx(75.0)
    assert parameters["dn1_0"] == pytest.approx(98.0)
    assert parameters["dn1_2"] == pytest.approx(102.0)
    with pytest.raises(measure.MeasureError):
        behaviour.pump_parameters(points[::-1], up, down)
    with pytest.raises(measure.MeasureError):
        behaviour.pump_parameters(points[:2], up[:2], down[:2])


def test_bus_vectors_reset_pulse_and_ctrl_write(tmp_path):
    path = tmp_path / "bus.vec"
    behaviour.bus_vectors(path, FREF, 1e-9, [(0x0, 0x09)])
    rows = [line.split() for line in path.read_text().splitlines()]
    times = [float(row[0]) for row in rows]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert [row[1] for row in rows[:4]] == ["0s", "1s", "0s", "1s"]
    write = rows[4]
    assert write[2] == "1s"
    assert write[3:7] == ["0s"] * 4
    assert write[7:] == ["0s", "0s", "0s", "0s", "1s", "0s", "0s", "1s"]
    idle = rows[5]
    assert idle[2] == "0s" and idle[3:7] == ["0s", "0s", "0s", "1s"]
    assert float(idle[0]) - float(write[0]) == pytest.approx(2 / FREF)


def test_drift_schedule_holds_each_step():
    schedule, windows = behaviour.drift_schedule([0.004, -0.003])
    assert schedule["drift_1"] == 0.004 and schedule["drift_2"] == -0.003
    times = [schedule[f"drift_t{index}"] for index in range(1, 6)]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert windows == [(times[1], times[2]), (times[3], times[4])]
    schedule, windows = behaviour.drift_schedule([0.004])
    assert schedule["drift_2"] == 0.004 and len(windows) == 1


def test_read_model_rejects_a_missing_column(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text(" time v(refck) v(phase)\n 0 0 0\n 1e-9 1 0.2\n")
    with pytest.raises(measure.MeasureError):
        behaviour.read_model(str(path))
    with pytest.raises(measure.MeasureError):
        behaviour.read_model(str(tmp_path / "absent.txt"))


def test_include_round_trip_and_garbled_line(tmp_path):
    path = tmp_path / "model.inc"
    behaviour.write_include(path, {"vdd": 1.2, "kvco": 413.5e6}, ["a comment"])
    assert behaviour.read_include(path) == {"vdd": 1.2, "kvco": 413.5e6}
    path.write_text(".param vdd=1.2\n.param kvco=4x\n")
    with pytest.raises(measure.MeasureError):
        behaviour.read_include(path)
    path.write_text(".param vdd=1.2\nR1 a b 1k\n")
    with pytest.raises(measure.MeasureError):
        behaviour.read_include(path)


# Edge-order charge of the pump

def pump_with_packet(packet, extra, up=100e-6, down=98e-6, flip=False):
    """Charges of the seven skews for a pump whose switches add extra current for packet / extra."""
    skews = np.array([0.0, -20e-12, 20e-12, -0.5e-9, 0.5e-9, -1.2e-9, 1.2e-9])
    window = packet / extra if extra > 0 else 0.0
    kick = np.sign(skews) * extra * np.minimum(np.abs(skews), window)
    charges = np.where(skews > 0, up * skews, down * skews) + (-kick if flip else kick)
    return {"vctrl": [0.3, 0.6, 0.9], "up": [up] * 3, "down": [down] * 3,
            "skews": [skews.tolist()] * 3, "charges": [charges.tolist()] * 3}


def test_edge_charge_of_a_known_packet():
    print("15 fC carried beyond the pump current, slope at lock 839 uA over 99 uA of long pulses")
    current, time = behaviour.edge_charge(pump_with_packet(15e-15, 560e-6), 0.6, 839e-6)
    assert current == pytest.approx(740e-6, rel=1e-6)
    assert time * current == pytest.approx(15e-15, rel=0.01)


def test_edge_charge_takes_the_current_at_its_vctrl():
    pump = pump_with_packet(15e-15, 560e-6)
    pump["up"], pump["down"] = [80e-6, 100e-6, 120e-6], [78e-6, 98e-6, 118e-6]
    current, _ = behaviour.edge_charge(pump, 0.75, 839e-6)
    assert current == pytest.approx(839e-6 - 109e-6, rel=1e-6)
    assert behaviour.long_pulse_current(pump, 0.75) == pytest.approx(109e-6, rel=1e-9)


def test_edge_charge_of_a_plain_pump_is_none():
    current, time = behaviour.edge_charge(pump_with_packet(0.0, 0.0), 0.6, 120e-6)
    assert current == 0.0
    current, _ = behaviour.edge_charge(pump_with_packet(15e-15, 560e-6), 0.6, 90e-6)
    assert current == 0.0
    current, _ = behaviour.edge_charge(pump_with_packet(15e-15, 560e-6, flip=True), 0.6, 839e-6)
    assert current == 0.0


def test_edge_charge_rejects_a_garbled_table():
    pump = pump_with_packet(15e-15, 560e-6)
    pump["skews"] = [list(reversed(row)) for row in pump["skews"]]
    with pytest.raises(measure.MeasureError):
        behaviour.edge_charge(pump, 0.6, 839e-6)
    pump = pump_with_packet(15e-15, 560e-6)
    pump["charges"] = [row[:5] for row in pump["charges"]]
    with pytest.raises(measure.MeasureError):
        behaviour.edge_charge(pump, 0.6, 839e-6)
    for slope in (0.0, -839e-6, float("nan")):
        with pytest.raises(measure.MeasureError):
            behaviour.edge_charge(pump_with_packet(15e-15, 560e-6), 0.6, slope)


def test_gain_ratio_must_be_in_the_include():
    assert behaviour.gain_ratio({"gain_ratio": 8.4}) == 8.4
    for parameters in ({}, {"gain_ratio": 0.0}, {"gain_ratio": float("nan")}):
        with pytest.raises(measure.MeasureError):
            behaviour.gain_ratio(parameters)


# The model's own detector and pump, in ngspice

def pump_model_parameters(up=100e-6, down=100e-6, kick_current=0.0, kick_time=1e-12):
    parameters = behaviour.base_parameters(VDD, FREF)
    parameters.update(behaviour.pump_parameters([0.3, 0.6, 0.9], [up] * 3, [down] * 3))
    parameters.update({"overlap": 127e-12, "kick_current": kick_current, "kick_time": kick_time, "share": SHARE,
                       "dummy_fn": DUMMY[0], "dummy_zeta": DUMMY[1]})
    return parameters


def test_model_pump_of_plain_currents(tmp_path):
    print("model pump of 100 uA up and 90 uA down, no packet: I times the skew beyond 127 ps of overlap")
    parameters = pump_model_parameters(down=90e-6)
    skews, charges, _ = behaviour.model_charges(tmp_path, parameters, 0.6, [-40e-12, 0.0, 40e-12])
    assert skews == pytest.approx([-40e-12, 0.0, 40e-12], abs=0.05e-12)
    offset = 10e-6 * 127e-12
    assert charges == pytest.approx([offset - 90e-6 * 40e-12, offset, offset + 100e-6 * 40e-12], abs=0.05e-15)


def test_model_pump_slope_with_a_packet(tmp_path):
    print("740 uA packet for 20 ps over 100 uA: 0.84 fC/ps about zero charge, then 0.1 fC/ps")
    parameters = pump_model_parameters(kick_current=740e-6, kick_time=20e-12)
    result = behaviour.model_lock_gain(tmp_path, parameters, 0.6)
    assert result["zero_skew"] == pytest.approx(0.0, abs=0.1e-12)
    assert result["slope"] == pytest.approx(840e-6, rel=0.03)
    _, charges, _ = behaviour.model_charges(tmp_path, parameters, 0.6, [-100e-12, 100e-12])
    assert charges == pytest.approx([-(100e-6 * 100e-12 + 740e-6 * 20e-12), 100e-6 * 100e-12 + 740e-6 * 20e-12],
                                    rel=0.03)


# Drift run

def drift_case(lock_drop=False, sticky=False, vctrl_top=0.7, slip=False):
    bench = behaviour.ModelBench.__new__(behaviour.ModelBench)
    bench.setup = type("Setup", (), {"fref": FREF})()
    bench.low, bench.high = 0.3, 0.9
    schedule, bench.hold_windows = behaviour.drift_schedule([-0.004])
    time = np.linspace(0, schedule["drift_t5"], 30001)
    table = {"time": time, "v(lock)": np.ones_like(time), "v(rd1)": np.zeros_like(time),
             "v(vctrl)": np.where(time > schedule["drift_t2"], vctrl_top, 0.6)}
    if lock_drop:
        table["v(lock)"][time > 23e-6] = 0.0
    if sticky:
        table["v(rd1)"][time > 23e-6] = 1.0
    edges = np.arange(1e-9, time[-1], 1 / FREF)
    error = np.where((edges > 22e-6) & slip, 0.3 / FREF, 2e-12)
    return bench.drift_failures(table, edges, error)


def test_drift_run_that_holds_lock_has_no_failure():
    assert drift_case() == []


def test_drift_run_failures_are_each_seen():
    print("LOCK falling, the sticky flag, a slip and VCTRL beyond the window each fail the drift run")
    assert drift_case(lock_drop=True) == ["LOCK fell"]
    assert drift_case(sticky=True) == ["the sticky flag set"]
    assert drift_case(slip=True) == ["the phase error left a quarter period"]
    assert drift_case(vctrl_top=0.91) == ["VCTRL ran out of the window"]
    assert drift_case(vctrl_top=0.9) == []


@pytest.mark.parametrize("target", [-4.95e-12, 3.0e-12])
def test_model_pump_zero_moved_to_the_transistors(tmp_path, target):
    print(f"100 uA up and 90 uA down, zero near -14.1 ps of its own, moved to {target * 1e12:+.2f} ps")
    parameters = pump_model_parameters(down=90e-6)
    own = behaviour.model_lock_gain(tmp_path, parameters, 0.6)
    assert own["zero_skew"] == pytest.approx(-10e-6 * 127e-12 / 90e-6, abs=0.1e-12)
    behaviour.match_zero(tmp_path, parameters, {"vctrl": 0.6, "zero_skew": target})
    assert parameters["skew_offset"] == pytest.approx(target - own["zero_skew"], abs=1e-15)
    moved = behaviour.model_lock_gain(tmp_path, parameters, 0.6)
    assert moved["zero_skew"] == pytest.approx(target, abs=0.1e-12)
    assert moved["slope"] == pytest.approx(own["slope"], rel=0.02)
