# Measurement code tests

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def square(time, period, delay, rise=20e-12, vdd=1.2):
    """A trapezoidal clock with its first rising edge centred on delay."""
    phase = np.mod(time - delay + rise / 2, period)
    high = np.clip(phase / rise, 0, 1)
    fall = np.clip((phase - period / 2) / rise, 0, 1)
    return vdd * (high - fall)


# Edges

def test_edges_of_sine_interpolate():
    print("sine crossings")
    time = np.linspace(0, 3e-9, 3001)
    value = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * time)
    rising = measure.edges(time, value, 0.6, "rise")
    falling = measure.edges(time, value, 0.6, "fall")
    assert np.allclose(rising, [1e-9, 2e-9], atol=1e-14)
    assert np.allclose(falling, [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-14)


def test_edges_threshold_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.edges(time, value, 0.25, "rise") == pytest.approx([1.25])
    assert measure.edges(time, value, 0.25, "fall").size == 0


def test_edges_reject_bad_input():
    with pytest.raises(MeasureError):
        measure.edges([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.edges([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.edges([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.edges([0, 1, 2], [0, 1, 0], 0.5, "up")


# Frequency

def test_frequency_of_clock():
    print("frequency of a 234.375 MHz clock")
    period = 1 / 234.375e6
    time = np.linspace(0, 20 * period, 20001)
    rising = measure.edges(time, square(time, period, 1e-9), 0.6)
    assert measure.frequency(rising) == pytest.approx(234.375e6, rel=1e-6)


def test_frequency_needs_two_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9])
    with pytest.raises(MeasureError):
        measure.frequency([2e-9, 1e-9])


# Phase error

def test_phase_error_sign_and_size():
    print("feedback 30 ps late, then 40 ps early")
    period = 4e-9
    reference = np.arange(10) * period + 1e-9
    late = reference + 30e-12
    early = reference - 40e-12
    times, error = measure.phase_error(reference, late)
    assert len(times) == 10
    assert np.allclose(error, 30e-12)
    times, error = measure.phase_error(reference, early)
    assert np.allclose(error, -40e-12)


def test_phase_error_pairs_nearest_edge():
    period = 4e-9
    reference = np.arange(10) * period + 1e-9
    feedback = reference[1:] + 0.3 * period
    times, error = measure.phase_error(reference, feedback)
    assert np.allclose(error, 0.3 * period)
    assert times[0] == pytest.approx(reference[1])


def test_phase_error_rejects_missing_edges():
    with pytest.raises(MeasureError):
        measure.phase_error([1e-9], [1e-9])
    with pytest.raises(MeasureError):
        measure.phase_error([1e-9, 5e-9], [])
    with pytest.raises(MeasureError):
        measure.phase_error([1e-9, 5e-9, 9e-9], [5e-9, 1e-9])


# Worst and lock error

def test_worst_in_both_orders():
    assert measure.worst([-30, 10]) == -30
    assert measure.worst([10, -30]) == -30
    assert measure.worst([30, -10]) == 30
    assert measure.worst([-10, 30]) == 30
    with pytest.raises(MeasureError):
        measure.worst([])


def test_lock_error_reads_only_last_cycles():
    print("large error early, 12 ps and then -20 ps late")
    period = 1 / 234.375e6
    reference = np.arange(200) * period
    error = np.full(200, 12e-12)
    error[:100] = 400e-12
    error[180] = -20e-12
    assert measure.lock_error(reference, reference + error) == pytest.approx(20e-12)
    error[180] = 12e-12
    error[190] = 25e-12
    assert measure.lock_error(reference, reference + error) == pytest.approx(25e-12)


def test_lock_error_fails_on_missing_feedback():
    period = 1 / 234.375e6
    reference = np.arange(100) * period
    with pytest.raises(MeasureError):
        measure.lock_error(reference[:40], reference[:40])
    with pytest.raises(MeasureError):
        measure.lock_error(reference, reference[:60])


# Averages and power

def test_average_of_ramp_window():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 2.0])
    assert measure.average(time, value, 0.0, 1.0) == pytest.approx(1.0)
    assert measure.average(time, value, 0.5, 2.0) == pytest.approx((0.75 + 2.0) / 1.5)
    with pytest.raises(MeasureError):
        measure.average(time, value, 1.5, 3.0)
    with pytest.raises(MeasureError):
        measure.average(time, value, 1.0, 1.0)


def test_cycle_average_of_steps():
    print("cycle averages of a staircase")
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 2.0, 2.0 + 1e-9, 4.0])
    value = np.array([1.0, 1.0, 3.0, 3.0, -2.0, -2.0])
    result = measure.cycle_average(time, value, [0.0, 1.0, 2.0, 4.0])
    assert result == pytest.approx([1.0, 3.0, -2.0], abs=1e-6)
    with pytest.raises(MeasureError):
        measure.cycle_average(time, value, [1.0])
    with pytest.raises(MeasureError):
        measure.cycle_average(time, value, [2.0, 1.0])
    with pytest.raises(MeasureError):
        measure.cycle_average(time, value, [1.0, 5.0])


def test_average_power_of_pulsed_current():
    print("20 mA for a quarter of each period at 1.2 V")
    time = np.linspace(0, 8e-9, 8001)
    current = np.where(np.mod(time, 2e-9) < 0.5e-9, 20e-3, 0.0)
    voltage = np.full_like(time, 1.2)
    power = measure.average_power(time, voltage, current, 0.0, 8e-9)
    assert power == pytest.approx(1.2 * 5e-3, rel=2e-3)
    with pytest.raises(MeasureError):
        measure.average_power(time, voltage[:-1], current, 0.0, 8e-9)


# Crossing of a sampled curve

def test_interpolate_crossing_both_slopes():
    assert measure.interpolate_crossing([0.3, 0.6, 0.9], [7.2, 7.32, 7.47], 7.35) == pytest.approx(0.66)
    assert measure.interpolate_crossing([0.9, 0.6, 0.3], [7.47, 7.32, 7.2], 7.35) == pytest.approx(0.66)
    assert measure.interpolate_crossing([0.3, 0.9], [2.0, 1.0], 1.25) == pytest.approx(0.75)


def test_interpolate_crossing_rejects_bad_curve():
    with pytest.raises(MeasureError):
        measure.interpolate_crossing([0.3, 0.6, 0.9], [7.2, 7.4, 7.3], 7.35)
    with pytest.raises(MeasureError):
        measure.interpolate_crossing([0.3, 0.6, 0.9], [7.2, 7.3, 7.4], 7.5)
    with pytest.raises(MeasureError):
        measure.interpolate_crossing([0.3], [7.2], 7.2)


# Reader of ngspice tables

def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_table_columns(tmp_path):
    print("wrdata table with a repeated breakpoint")
    path = write(tmp_path / "run.txt",
                 " time            v(ref)          i(vdd)\n"
                 " 0.00000000e+00  0.00000000e+00 -1.00000000e-03\n"
                 " 1.00000000e-12  1.20000000e+00 -2.00000000e-03\n"
                 " 1.00000000e-12  1.20000000e+00 -2.00000000e-03\n"
                 " 2.00000000e-12  6.00000000e-01 -3.00000000e-03\n")
    table = measure.read_table(path, ["v(ref)", "I(VDD)"])
    assert np.allclose(table["time"], [0, 1e-12, 2e-12])
    assert np.allclose(table["v(ref)"], [0, 1.2, 0.6])
    assert np.allclose(table["i(vdd)"], [-1e-3, -2e-3, -3e-3])


def test_read_table_failures(tmp_path):
    header = " time v(a)\n"
    with pytest.raises(MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"))
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "empty.txt", ""))
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "short.txt", header + "0 1\n"))
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "garbled.txt", header + "0 1\n1e-12 1.2x\n"))
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "ragged.txt", header + "0 1\n1e-12\n"))
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "notime.txt", " v(a) v(b)\n0 1\n1 2\n"))
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "nan.txt", header + "0 1\n1e-12 nan\n"))
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "back.txt", header + "0 1\n2e-12 1\n1e-12 1\n"))
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "ok.txt", header + "0 1\n1e-12 1\n"), ["v(b)"])


# Rise time

def test_rise_time_of_trapezoid():
    print("30 ps full edges, 20 to 80% is 18 ps")
    period = 1e-9
    time = np.linspace(0, 5e-9, 50001)
    value = square(time, period, 0.5e-9, rise=30e-12)
    assert measure.rise_time(time, value, 0.24, 0.96) == pytest.approx(18e-12, rel=1e-3)
    slow = square(time, period, 0.5e-9, rise=60e-12)
    assert measure.rise_time(time, slow, 0.24, 0.96) == pytest.approx(36e-12, rel=1e-3)


def test_rise_time_ignores_falling_edges_and_averages():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 7.0, 8.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 0.0, 1.0, 1.0])
    assert measure.rise_time(time, value, 0.2, 0.8) == pytest.approx((0.6 + 1.2) / 2)


def test_rise_time_fails_without_edge():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.rise_time(time, np.zeros_like(time), 0.2, 0.8)
    with pytest.raises(MeasureError):
        measure.rise_time(time, time, 0.8, 0.2)
    with pytest.raises(MeasureError):
        measure.rise_time(time, 0.5 * np.ones_like(time) + 0.1 * time, 0.2, 0.8)


# Windows of whole cycles

def test_cycle_window_of_crossings():
    crossings = np.arange(20) * 0.1 + 0.05
    start, stop = measure.cycle_window(crossings, 0.5, 10)
    assert start == pytest.approx(0.55)
    assert stop == pytest.approx(1.55)
    with pytest.raises(MeasureError):
        measure.cycle_window(crossings, 1.5, 10)
    with pytest.raises(MeasureError):
        measure.cycle_window(crossings, 0.0, 0)


# Capacitance from ramps

def test_ramp_capacitance_known_load():
    print("300 fF ramped at 50 mV/ns, with drifting leakage and carrier ripple")
    capacitance, slope, carrier = 300e-15, 5e7, 7.5e9
    time = np.linspace(0, 6e-9, 60001)
    falling = (time >= 2e-9) & (time < 4e-9)
    current = np.where(falling, -capacitance * slope, capacitance * slope)
    current = current + 2e-6 + 1e-6 * time / 1e-9 + 1e-3 * np.sin(2 * np.pi * 2 * carrier * time)
    windows = [(start, start + 10 / carrier) for start in (0.2e-9, 2.2e-9, 4.2e-9)]
    assert measure.ramp_capacitance(time, current, *windows, slope) == pytest.approx(capacitance, rel=1e-3)
    swapped = [windows[1], windows[0], windows[1]]
    assert measure.ramp_capacitance(time, current, *swapped, slope) < 0
    with pytest.raises(MeasureError):
        measure.ramp_capacitance(time, current, *windows, 0.0)
    with pytest.raises(MeasureError):
        measure.ramp_capacitance(time, current, windows[0], windows[1], (5.9e-9, 6.5e-9), slope)


# Counting events

def test_counts_between_marks():
    events = np.arange(100) + 0.5
    assert list(measure.counts_between(events, [0, 32, 64, 95])) == [32, 32, 31]
    assert list(measure.counts_between(events, [95, 96.6])) == [2]
    with pytest.raises(MeasureError):
        measure.counts_between(events, [0])
    with pytest.raises(MeasureError):
        measure.counts_between(events, [32, 0])
    with pytest.raises(MeasureError):
        measure.counts_between(events[::-1], [0, 32])


# Trajectories

def test_trajectory_difference_share_of_step():
    print("runs 430 ps and 400 ps at the step, 21.5 ps apart at most afterwards")
    transistors = np.array([-430, -300, -200, -100, -50]) * 1e-12
    settling = np.array([-400, -310, -178.5, -100, -60]) * 1e-12
    assert measure.trajectory_difference(transistors, settling, 5) == pytest.approx(30 / 430)
    assert measure.trajectory_difference(transistors, settling, 1) == pytest.approx(30 / 430)
    assert measure.trajectory_difference(transistors[1:], settling[1:], 4) == pytest.approx(21.5 / 300)
    assert measure.trajectory_difference(settling, transistors, 5) == pytest.approx(30 / 400)


def test_trajectory_difference_needs_cycles():
    with pytest.raises(MeasureError):
        measure.trajectory_difference([1e-12, 2e-12], [1e-12], 2)
    with pytest.raises(MeasureError):
        measure.trajectory_difference([0.0, 2e-12], [1e-12, 1e-12], 2)
    with pytest.raises(MeasureError):
        measure.trajectory_difference([1e-12], [1e-12], 0)


# Pump charge and detector pulses

def test_integral_of_ramp():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, 100e-6, 100e-6])
    assert measure.integral(time, current, 0.0, 2e-9) == pytest.approx(150e-15)
    assert measure.integral(time, current, 1e-9, 2e-9) == pytest.approx(100e-15)


def test_charge_slope_gives_current():
    print("100 uA pulses of 0.5 and 1.2 ns over a 7 fC edge charge")
    short, long = 7e-15 + 100e-6 * 0.5e-9, 7e-15 + 100e-6 * 1.2e-9
    assert measure.charge_slope(short, long, 0.5e-9, 1.2e-9) == pytest.approx(100e-6)
    assert measure.charge_slope(long, short, 1.2e-9, 0.5e-9) == pytest.approx(100e-6)
    with pytest.raises(MeasureError):
        measure.charge_slope(short, long, 0.5e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        measure.charge_slope(long, short, 0.5e-9, 1.2e-9)


def test_zero_crossing_interpolates_and_extrapolates():
    print("net charge against skew, both slopes")
    assert measure.zero_crossing([-20e-12, 0.0, 20e-12], [-15e-15, -5e-15, 10e-15]) == pytest.approx(20e-12 / 3)
    assert measure.zero_crossing([20e-12, 0.0, -20e-12], [-10e-15, 5e-15, 15e-15]) == pytest.approx(20e-12 / 3)
    assert measure.zero_crossing([-20e-12, 0.0, 20e-12], [-30e-15, -20e-15, -10e-15]) == pytest.approx(40e-12)
    assert measure.zero_crossing([-20e-12, 0.0, 20e-12], [10e-15, 20e-15, 30e-15]) == pytest.approx(-40e-12)
    with pytest.raises(MeasureError):
        measure.zero_crossing([-20e-12, 0.0, 20e-12], [-1e-15, 2e-15, 1e-15])
    with pytest.raises(MeasureError):
        measure.zero_crossing([0.0, 0.0], [-1e-15, 1e-15])


# First-cut scan at tt and 0.6 V: net charge (fC) at skews of 2 to 100 ps, mirrored
STEEP_SKEWS = np.array([2, 5, 10, 20, 40, 100]) * 1e-12
STEEP_CHARGES = np.array([1.6, 4.3, 8.5, 13.8, 17.9, 25.5]) * 1e-15


def steep_scan(shift=0.0):
    skews = np.concatenate([-STEEP_SKEWS[::-1], [0.0], STEEP_SKEWS]) + shift
    charges = np.concatenate([-STEEP_CHARGES[::-1], [0.0], STEEP_CHARGES])
    return skews, charges


def test_lock_slope_of_a_linear_pump():
    print("100 uA pump whose charge crosses zero at +3 ps")
    skews = np.array([-10, -5, 0, 5, 10, 15]) * 1e-12
    zero, slope = measure.lock_slope(skews, 100e-6 * (skews - 3e-12))
    assert zero == pytest.approx(3e-12, abs=1e-16)
    assert slope == pytest.approx(100e-6, rel=1e-9)


def test_lock_slope_of_the_steep_first_cut():
    print("first-cut scan: 4.3 fC at +-5 ps, so 0.86 fC/ps, 8.6 times 100 uA")
    zero, slope = measure.lock_slope(*steep_scan())
    assert zero == pytest.approx(0.0, abs=1e-16)
    assert slope == pytest.approx(0.86e-15 / 1e-12, rel=1e-9)
    assert slope / 100e-6 == pytest.approx(8.6, rel=1e-9)


def test_lock_slope_is_taken_about_the_zero_charge_skew():
    print("the same scan moved 30 ps later: 0.86 fC/ps at +30 ps, 0.205 fC/ps about zero skew")
    skews, charges = steep_scan(30e-12)
    zero, slope = measure.lock_slope(skews, charges)
    assert zero == pytest.approx(30e-12, abs=1e-16)
    assert slope == pytest.approx(860e-6, rel=1e-9)
    about_zero = (np.interp(5e-12, skews, charges) - np.interp(-5e-12, skews, charges)) / 10e-12
    assert about_zero == pytest.approx(205e-6, rel=1e-9)


def test_lock_slope_with_an_offset_charge():
    print("6 fC of mismatch charge: zero at -7.02 ps, 0.795 fC/ps about it")
    skews, charges = steep_scan()
    zero, slope = measure.lock_slope(skews, charges + 6e-15)
    assert zero == pytest.approx(-5e-12 - 5e-12 * 1.7 / 4.2, rel=1e-9)
    low = -8.5e-15 - 5.3e-15 * (-10e-12 - (zero - 5e-12)) / 10e-12
    high = -1.6e-15 - 2.7e-15 * (-2e-12 - (zero + 5e-12)) / 3e-12
    assert slope == pytest.approx((high - low) / 10e-12, rel=1e-9)
    assert slope == pytest.approx(795e-6, rel=2e-3)


def test_lock_slope_ignores_the_order_of_the_cycles():
    skews, charges = steep_scan()
    order = np.array([3, 10, 0, 7, 12, 1, 5, 9, 2, 11, 4, 8, 6])
    assert measure.lock_slope(skews[order], charges[order]) == pytest.approx(measure.lock_slope(skews, charges))


def test_lock_slope_extends_a_little_beyond_the_scan():
    print("scan of +-5 ps about a zero 0.3 ps off its centre")
    skews = np.array([-5.3, -0.3, 4.7]) * 1e-12
    zero, slope = measure.lock_slope(skews, 100e-6 * skews)
    assert zero == pytest.approx(0.0, abs=1e-16)
    assert slope == pytest.approx(100e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.lock_slope(np.array([-5.0, -1.0, 3.0]) * 1e-12, 100e-6 * np.array([-5.0, -1.0, 3.0]) * 1e-12)


def test_lock_slope_rejects_a_garbled_scan():
    skews, charges = steep_scan()
    with pytest.raises(MeasureError):
        measure.lock_slope(skews, -charges)
    with pytest.raises(MeasureError):
        measure.lock_slope(skews, charges + 30e-15)
    with pytest.raises(MeasureError):
        measure.lock_slope(skews[:-1], charges)
    with pytest.raises(MeasureError):
        measure.lock_slope(skews[:2], charges[:2])
    broken = charges.copy()
    broken[4] = np.nan
    with pytest.raises(MeasureError):
        measure.lock_slope(skews, broken)
    bent = charges.copy()
    bent[8] = bent[7]
    with pytest.raises(MeasureError):
        measure.lock_slope(skews, bent)
    with pytest.raises(MeasureError):
        measure.lock_slope(np.array([-1e-12, 0.0, 1e-12]), np.array([-1e-15, 0.0, 1e-15]))


def pulse(time, rise, fall, edge=20e-12, vdd=1.2):
    """A trapezoid crossing vdd/2 at rise and fall."""
    return vdd * np.clip((time - rise) / edge + 0.5, 0, 1) * np.clip((fall - time) / edge + 0.5, 0, 1)


def test_detector_pulses_known_overlap():
    time = np.linspace(0, 4e-9, 40001)
    for up_rise, down_rise in [(1.08e-9, 1.10e-9), (1.10e-9, 1.08e-9)]:
        print(f"UP at {up_rise * 1e12:.0f} ps, DN at {down_rise * 1e12:.0f} ps, both reset at 1230 ps")
        reference = pulse(time, 1.0e-9, 3.0e-9)
        feedback = pulse(time, 1.01e-9, 3.0e-9)
        up = pulse(time, up_rise, 1.23e-9)
        down = pulse(time, down_rise, 1.23e-9)
        result = measure.detector_pulses(time, reference, feedback, up, down, 0.6, 0.5e-9, 3.5e-9)
        assert result["overlap"] == pytest.approx(1.23e-9 - max(up_rise, down_rise), abs=1e-13)
        assert result["ref_delay"] == pytest.approx(up_rise - 1.0e-9, abs=1e-13)
        assert result["fb_delay"] == pytest.approx(down_rise - 1.01e-9, abs=1e-13)
        assert result["skew"] == pytest.approx(10e-12, abs=1e-13)


def test_detector_pulses_fail_without_reset():
    time = np.linspace(0, 4e-9, 4001)
    clock = pulse(time, 1.0e-9, 3.0e-9)
    stuck = pulse(time, 1.1e-9, 5e-9)
    with pytest.raises(MeasureError):
        measure.detector_pulses(time, clock, clock, stuck, clock, 0.6, 0.5e-9, 3.5e-9)
    with pytest.raises(MeasureError):
        measure.detector_pulses(time, clock, np.zeros_like(time), clock, clock, 0.6, 0.5e-9, 3.5e-9)


# Loop filter and MIM capacitors

def filter_point(frequency, resistance=18e3, c1=10e-12, c2=0.67e-12):
    omega = 2 * np.pi * frequency
    branch = resistance + 1 / (1j * omega * c1)
    zero_node = (1 / (1j * omega * c1)) / branch
    return 1j * omega * c2 + 1 / branch, zero_node


def test_filter_elements_from_ac_point():
    for frequency in (0.3e6, 3e6, 30e6):
        print(f"18 kohm, 10 pF, 0.67 pF at {frequency / 1e6:g} MHz")
        current, zero_node = filter_point(frequency)
        resistance, c1, c2 = measure.filter_elements(frequency, current, zero_node)
        assert resistance == pytest.approx(18e3, rel=1e-9)
        assert c1 == pytest.approx(10e-12, rel=1e-9)
        assert c2 == pytest.approx(0.67e-12, rel=1e-9)


def test_filter_elements_reject_bad_point():
    current, zero_node = filter_point(1e6)
    with pytest.raises(MeasureError):
        measure.filter_elements(1e6, current, zero_node.conjugate())
    with pytest.raises(MeasureError):
        measure.filter_elements(0.0, current, zero_node)
    with pytest.raises(MeasureError):
        measure.filter_elements(1e6, -current, zero_node)


def test_mim_density_and_side():
    area, perimeter = 1.5e-3, 4e-11
    sides = [10e-6, 20e-6]
    capacitances = [area * side ** 2 + 4 * perimeter * side for side in sides]
    assert measure.mim_density(sides, capacitances) == pytest.approx((area, perimeter))
    assert measure.mim_density(sides[::-1], capacitances[::-1]) == pytest.approx((area, perimeter))
    side = measure.mim_side(area * 15e-6 ** 2 + 4 * perimeter * 15e-6, area, perimeter)
    assert side == pytest.approx(15e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.mim_density([10e-6, 10e-6], capacitances)
    with pytest.raises(MeasureError):
        measure.mim_side(-1e-15, area, perimeter)


# Divider chain

def test_stage_delays_of_known_chain():
    print("three stages of 40, 180 and 70 ps, each halving")
    clock = np.arange(0, 20e-9, 136e-12)
    first = clock[::2] + 40e-12
    second = first[::2] + 180e-12
    third = second[::2] + 70e-12
    delays = measure.stage_delays([clock, first, second, third])
    assert delays.shape == (len(third), 3)
    assert np.allclose(delays, [40e-12, 180e-12, 70e-12], atol=1e-15)


def test_stage_delays_fail_on_slow_stage_or_missing_edge():
    clock = np.arange(0, 10e-9, 100e-12)
    slow = clock[5:] + 95e-12
    with pytest.raises(MeasureError):
        measure.stage_delays([clock, slow])
    with pytest.raises(MeasureError):
        measure.stage_delays([clock[50:], clock[:10] + 10e-12])
    with pytest.raises(MeasureError):
        measure.stage_delays([clock, np.array([])])


# Settling, slopes and tones

def test_settling_fit_finds_final_value():
    print("7.62 GHz approached with 5 ns from 14 MHz below")
    times = np.arange(3.5e-9, 8e-9, 0.5e-9)
    values = 7.62e9 - 14e6 * np.exp(-times / 5e-9) / np.exp(-3e-9 / 5e-9)
    final, amplitude, tau = measure.settling_fit(times, values)
    assert final == pytest.approx(7.62e9, abs=1e4)
    assert tau == pytest.approx(5e-9, rel=0.02)
    assert amplitude < 0


def test_settling_fit_fails_when_little_is_seen():
    times = np.arange(3.5e-9, 8e-9, 0.5e-9)
    values = 7.62e9 - 200e6 * np.exp(-times / 15e-9)
    with pytest.raises(MeasureError):
        measure.settling_fit(times, values)
    with pytest.raises(MeasureError):
        measure.settling_fit(times[:3], values[:3])


def test_slope_at_parabola_and_line():
    x = [0.3, 0.6, 0.9]
    y = [7.2e9 + 400e6 * (v - 0.6) + 50e6 * (v - 0.6) ** 2 for v in x]
    assert measure.slope_at(x, y, 0.6) == pytest.approx(400e6)
    assert measure.slope_at(x, y, 0.7) == pytest.approx(410e6)
    assert measure.slope_at([0.9, 0.3], [7.5e9, 7.2e9], 0.6) == pytest.approx(500e6)
    with pytest.raises(MeasureError):
        measure.slope_at([0.3, 0.3], [7.2e9, 7.3e9], 0.3)


def test_tone_phasor_removes_drift_and_harmonics():
    print("100 uV at fref, 300 uV at 2 fref, 1 mV/us drift")
    fref = 234.375e6
    time = np.linspace(0, 6 / fref, 60001)
    value = (0.6 + 1e3 * time + 100e-6 * np.sin(2 * np.pi * fref * time + 0.4)
             + 300e-6 * np.cos(4 * np.pi * fref * time))
    phasor, drift = measure.tone_phasor(time, value, fref, 1 / fref, 4)
    assert abs(phasor) == pytest.approx(100e-6, rel=2e-3)
    assert drift == pytest.approx(1e3, rel=2e-3)
    with pytest.raises(MeasureError):
        measure.tone_phasor(time, value, fref, 3 / fref, 4)


def test_spur_dbc_of_known_ripple():
    print("100 uV at 234.375 MHz through 400 MHz/V")
    beta = 400e6 * 100e-6 / 234.375e6
    assert measure.spur_dbc(400e6, 100e-6, 234.375e6) == pytest.approx(20 * np.log10(beta / 2))
    assert measure.spur_dbc(400e6, 200e-6, 234.375e6) - measure.spur_dbc(400e6, 100e-6, 234.375e6) \
        == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.spur_dbc(400e6, 0.0, 234.375e6)


def test_tone_phasor_and_zero_charge_line():
    fref = 234.375e6
    time = np.linspace(0, 4 / fref, 40001)
    phasor, drift = measure.tone_phasor(time, 0.6 + 80e-6 * np.cos(2 * np.pi * fref * time + 0.5), fref, 0.0, 4)
    assert phasor == pytest.approx(80e-6 * np.exp(0.5j), rel=1e-4)
    assert drift == pytest.approx(0.0, abs=1e-3)
    assert measure.at_zero([0.5e-15, -0.3e-15], [50e-6, 130e-6]) == pytest.approx(100e-6)
    assert measure.at_zero([-0.3e-15, 0.5e-15], [130e-6, 50e-6]) == pytest.approx(100e-6)
    with pytest.raises(MeasureError):
        measure.at_zero([0.1e-15, 0.1e-15], [50e-6, 130e-6])


# Overshoot of a step's trajectory

def test_overshoot_of_a_damped_step_in_either_direction():
    print("step of 5 ps decaying through a 20% overshoot, and its mirror image")
    index = np.arange(200)
    response = np.exp(-index / 40) * np.cos(index / 20)
    late = 5e-12 * response
    assert measure.overshoot(late) == pytest.approx(-np.min(response), rel=1e-9)
    assert measure.overshoot(-late) == pytest.approx(-np.min(response), rel=1e-9)
    assert measure.overshoot(5e-12 * np.exp(-index / 10)) == 0.0


def test_overshoot_refuses_a_missing_step():
    with pytest.raises(MeasureError):
        measure.overshoot([0.0, 1e-12, -1e-12])
    with pytest.raises(MeasureError):
        measure.overshoot([5e-12])
    with pytest.raises(MeasureError):
        measure.overshoot([5e-12, np.nan, 1e-12])


# Charge delay

def two_cycles(extra_start=100e-12, extra_width=200e-12):
    """Two cycles 4 ns apart with the same spike at each edge; the later adds a 50 uA block."""
    time = np.linspace(0, 10e-9, 100001)
    early, late = 2e-9, 6e-9
    current = np.zeros_like(time)
    for edge in (early, late):
        current += 300e-6 * np.exp(-((time - edge - 40e-12) / 10e-12) ** 2)
    block = (time >= late + extra_start) & (time < late + extra_start + extra_width)
    current[block] += 50e-6
    return time, current, early, late


def test_charge_delay_of_a_known_block():
    print("a 50 uA block from 100 to 300 ps after the later edge: centroid 200 ps, 10 fC")
    time, current, early, late = two_cycles()
    delay, charge = measure.charge_delay(time, current, early, late, 1.5e-9, 2.5e-9)
    assert delay == pytest.approx(200e-12, abs=1e-12)
    assert charge == pytest.approx(10e-15, rel=2e-3)


def test_charge_delay_follows_the_block():
    time, current, early, late = two_cycles(400e-12, 100e-12)
    delay, _ = measure.charge_delay(time, current, early, late, 1.5e-9, 2.5e-9)
    assert delay == pytest.approx(450e-12, abs=1e-12)


def test_charge_delay_in_either_order():
    time, current, early, late = two_cycles()
    forward = measure.charge_delay(time, current, early, late, 1.5e-9, 2.5e-9)
    backward = measure.charge_delay(time, current, late, early, 1.5e-9, 2.5e-9)
    assert backward[0] == pytest.approx(forward[0], abs=1e-15)
    assert backward[1] == pytest.approx(-forward[1], rel=1e-9)


def test_charge_delay_refuses_a_window_off_the_run_or_no_difference():
    time, current, early, late = two_cycles()
    with pytest.raises(MeasureError):
        measure.charge_delay(time, current, early, late, 2.5e-9, 2.5e-9)
    with pytest.raises(MeasureError):
        measure.charge_delay(time, current, early, late, 1.5e-9, 4.5e-9)
    with pytest.raises(MeasureError):
        measure.charge_delay(time, current, early, early, 1.5e-9, 2.5e-9)
    garbled = current.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        measure.charge_delay(time, garbled, early, late, 1.5e-9, 2.5e-9)


# Dummy node's step response and switch-node sharing

def step_response(time, natural, damping, start):
    omega = 2 * np.pi * natural
    elapsed = np.maximum(time - start, 0.0)
    ringing = omega * np.sqrt(1 - damping ** 2)
    return 1 - np.exp(-damping * omega * elapsed) * (np.cos(ringing * elapsed)
                                                      + damping * omega / ringing * np.sin(ringing * elapsed))


@pytest.mark.parametrize("natural, damping", [(13e6, 0.19), (80e6, 0.7), (27e6, 0.12)])
def test_second_order_fit_reads_a_known_response(natural, damping):
    print(f"a step response of {natural / 1e6:g} MHz and damping {damping}, 77 ns from 10 ns")
    time = np.linspace(10e-9, 87e-9, 3000)
    found = measure.second_order_fit(time, step_response(time, natural, damping, 10.1e-9), 10.1e-9)
    assert found == pytest.approx((natural, damping), rel=1e-3)


def test_second_order_fit_of_an_overdamped_response():
    time = np.linspace(0, 80e-9, 2000)
    omega, damping = 2 * np.pi * 40e6, 1.6
    root = omega * np.sqrt(damping ** 2 - 1)
    response = 1 - np.exp(-damping * omega * time) * (np.cosh(root * time) + damping * omega / root * np.sinh(root * time))
    assert measure.second_order_fit(time, response) == pytest.approx((40e6, 1.6), rel=1e-3)


def test_second_order_fit_refuses_what_is_not_a_response():
    time = np.linspace(0, 80e-9, 2000)
    with pytest.raises(measure.MeasureError, match="half"):
        measure.second_order_fit(time, 0.3 * step_response(time, 20e6, 0.5, 0.0))
    with pytest.raises(measure.MeasureError, match="misses"):
        measure.second_order_fit(time, step_response(time, 20e6, 0.5, 0.0) + 0.3 * np.sin(2 * np.pi * 300e6 * time))
    with pytest.raises(measure.MeasureError):
        measure.second_order_fit(time[:10], step_response(time[:10], 20e6, 0.5, 0.0))


def test_share_capacitance_through_zero():
    print("105 fF a join over offsets of both signs, two cycles too small to count")
    offsets = np.array([-0.014, -0.009, 0.001, 0.006, 0.011, -0.0015])
    charges = 105e-15 * offsets + np.array([1e-18, -1e-18, 5e-17, 0.0, 0.0, -5e-17])
    assert measure.share_capacitance(charges, offsets) == pytest.approx(105e-15, rel=1e-3)


def test_share_capacitance_refuses_too_few_cycles_and_a_wrong_sign():
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.share_capacitance([1e-15, 2e-15], [0.01, 0.001])
    with pytest.raises(measure.MeasureError, match="does not follow"):
        measure.share_capacitance([-1e-15, -2e-15], [0.01, 0.02])
    with pytest.raises(measure.MeasureError):
        measure.share_capacitance([1e-15, float("nan")], [0.01, 0.02])


def test_second_order_fit_of_three_steps():
    print("steps up, down and up at 10, 36 and 62 ns through a 150 MHz, damping 1.3 response")
    time = np.linspace(10e-9, 88e-9, 4000)
    omega, damping = 2 * np.pi * 150e6, 1.3
    root = omega * np.sqrt(damping ** 2 - 1)
    slow, fast = damping * omega - root, damping * omega + root

    def unit(start):
        elapsed = np.maximum(time - start, 0.0)
        return 1 - (fast * np.exp(-slow * elapsed) - slow * np.exp(-fast * elapsed)) / (fast - slow)

    response = 0.02 * (unit(10.1e-9) - unit(36.1e-9) + unit(62.1e-9))
    steps = [(10.1e-9, 0.02), (36.1e-9, -0.02), (62.1e-9, 0.02)]
    assert measure.second_order_fit(time, response, steps) == pytest.approx((150e6, 1.3), rel=1e-3)
    with pytest.raises(measure.MeasureError, match="half"):
        measure.second_order_fit(time, response, [(10.1e-9, -0.02), (36.1e-9, 0.02), (62.1e-9, -0.02)])
