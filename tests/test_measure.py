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
