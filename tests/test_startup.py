# Start-up bench tests

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import blocks  # noqa: E402
import measure  # noqa: E402
import startup  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.14
FOSC = 7.35e9


def setup_in(directory):
    return blocks.Setup("header.spice", "cells.spice", str(directory), VDD, startup.FREF_TOP)


def write_columns(path, columns):
    names = ["time"] + [name for name in columns if name != "time"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.12e")


def growing_sine(time, start, tau, amplitude):
    """A sine at FOSC whose envelope rises as 1 - exp(-(t - start) / tau) from start."""
    envelope = amplitude * np.clip(1 - np.exp(-(time - start) / tau), 0, None)
    return envelope * np.sin(2 * np.pi * FOSC * time)


# Measurement helpers

def test_cycle_peaks_follow_the_envelope():
    print("peaks of a sine growing from 0.1 to 0.5 V")
    time = np.linspace(0, 20 / FOSC, 20001)
    envelope = 0.1 + 0.4 * time / time[-1]
    value = envelope * np.sin(2 * np.pi * FOSC * time + 0.3)
    starts, peaks = measure.cycle_peaks(time, value, measure.edges(time, value, 0.0, "rise"))
    assert len(starts) == 19
    assert np.allclose(peaks, np.interp(starts + 0.25 / FOSC, time, envelope), rtol=2e-3)


def test_cycle_peaks_reject_bad_crossings():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.cycle_peaks(time, time, [0.5])
    with pytest.raises(MeasureError):
        measure.cycle_peaks(time, time, [0.6, 0.4])
    with pytest.raises(MeasureError):
        measure.cycle_peaks(time, time, [0.5, 1.5])


def test_settling_time_from_below_and_above():
    print("entry of 1 -+ exp(-t / tau) into 10%")
    tau = 100e-9
    time = np.linspace(0, 1e-6, 10001)
    rising = 1 - np.exp(-time / tau)
    falling = 1 + 0.5 * np.exp(-time / tau)
    assert measure.settling_time(time, rising, 1.0, 0.1) == pytest.approx(tau * np.log(10), rel=1e-4)
    assert measure.settling_time(time, falling, 1.0, 0.1) == pytest.approx(tau * np.log(5), rel=1e-4)


def test_settling_time_takes_the_last_entry():
    time = np.arange(8.0)
    value = np.array([0.0, 1.0, 1.0, 0.0, 1.0, 1.0, 1.0, 1.0])
    assert measure.settling_time(time, value, 1.0, 0.1) == pytest.approx(3.9)
    assert measure.settling_time(time, np.ones(8), 1.0, 0.1) == 0.0


def test_settling_time_fails_outside_at_the_end():
    time = np.arange(5.0)
    with pytest.raises(MeasureError):
        measure.settling_time(time, np.array([1.0, 1.0, 1.0, 1.0, 1.5]), 1.0, 0.1)
    with pytest.raises(MeasureError):
        measure.settling_time(time, np.ones(5), 1.0, 0.0)


def test_steady_from_finds_the_last_break():
    counts = [0, 5, 32, 31, 32, 32, 32]
    assert measure.steady_from(counts, 32, 3) == 4
    assert measure.steady_from([32] * 5, 32, 5) == 0
    with pytest.raises(MeasureError):
        measure.steady_from(counts, 32, 4)
    with pytest.raises(MeasureError):
        measure.steady_from([32, 32, 32, 16], 32, 1)
    with pytest.raises(MeasureError):
        measure.steady_from([], 32, 1)


# Bench measurements

def test_amplitude_settling_of_a_known_start():
    print("tank starting 50 ns after EN with a 20 ns envelope")
    time = np.arange(0, 300e-9, 1 / (50 * FOSC))
    start, tau = 2e-9, 20e-9
    value = growing_sine(time, start + 50e-9, tau, 0.8)
    settled, final = startup.amplitude_settling(time, value, start)
    # Samples at 50 a cycle read the peak up to 0.2% low
    assert final == pytest.approx(0.8, rel=3e-3)
    assert settled == pytest.approx(50e-9 + tau * np.log(10), abs=0.3e-9)


def test_amplitude_settling_fails_while_growing():
    time = np.arange(0, 200e-9, 1 / (50 * FOSC))
    value = (0.2 + 3e6 * time) * np.sin(2 * np.pi * FOSC * time)
    with pytest.raises(MeasureError):
        startup.amplitude_settling(time, value, 0.0)


def test_division_settling_of_a_known_divider():
    print("FB dividing by 27 for four periods, then by 32")
    period = 1 / FOSC
    step = period / 50
    marks = [10 * period + 27 * period * index for index in range(5)]
    marks += [marks[-1] + 32 * period * index for index in range(1, 14)]
    time = np.arange(0, marks[-1] + 20 * period, step)
    oscillator = np.sin(2 * np.pi * (time / period - 0.25))
    feedback = np.zeros_like(time)
    for mark in marks:
        feedback[(time >= mark) & (time < mark + 8 * period)] = VDD
    settled, periods = startup.division_settling(time, oscillator, feedback, 2e-9, VDD)
    assert settled == pytest.approx(marks[4] - 2e-9, abs=2 * step)
    assert periods == 13


def test_division_settling_needs_enough_periods():
    period = 1 / FOSC
    marks = [10 * period + 32 * period * index for index in range(5)]
    time = np.arange(0, marks[-1] + 20 * period, period / 50)
    oscillator = np.sin(2 * np.pi * (time / period - 0.25))
    feedback = np.zeros_like(time)
    for mark in marks:
        feedback[(time >= mark) & (time < mark + 8 * period)] = VDD
    with pytest.raises(MeasureError):
        startup.division_settling(time, oscillator, feedback, 0.0, VDD)


def test_vctrl_settling_from_either_rail():
    print("VCTRL settling on VMID with a 400 ns time constant")
    tau, start, vmid = 400e-9, 2e-9, 0.57
    time = np.linspace(0, startup.PUMP_STOP, 40001)
    elapsed = np.clip(time - start, 0, None)
    middle = np.full_like(time, vmid)
    count = (start + startup.COUNT_START, start + startup.COUNT_STOP)
    for level in (0.0, VDD):
        vctrl = vmid + (level - vmid) * np.exp(-elapsed / tau)
        settled, target, error = startup.vctrl_settling(time, vctrl, middle, start)
        assert target == vmid
        assert settled == pytest.approx(tau * np.log(abs(level - vmid) / startup.VCTRL_BOUND), rel=1e-3)
        expected = (level - vmid) * tau * (np.exp(-(count[0] - start) / tau) - np.exp(-(count[1] - start) / tau))
        assert error == pytest.approx(expected / (count[1] - count[0]), rel=1e-3)


def test_vctrl_settling_fails_when_held_too_briefly():
    tau, start, vmid = 1.2e-6, 2e-9, 0.57
    time = np.linspace(0, startup.PUMP_STOP, 40001)
    vctrl = vmid - vmid * np.exp(-np.clip(time - start, 0, None) / tau)
    with pytest.raises(MeasureError):
        startup.vctrl_settling(time, vctrl, np.full_like(time, vmid), start)


def test_enable_time_needs_one_rise():
    time = np.linspace(0, 10e-9, 1001)
    assert startup.enable_time(time, VDD * (time > 2e-9), VDD) == pytest.approx(2e-9, abs=1e-11)
    with pytest.raises(MeasureError):
        startup.enable_time(time, np.zeros_like(time), VDD)


def pump_ramp(time, start, tau, final):
    """A current rising as 1 - exp(-(t - start) / tau) from start."""
    return final * np.clip(1 - np.exp(-(time - start) / tau), 0, None)


def test_pump_share_takes_the_smaller_current():
    print("up 98 uA and down 102 uA against 4 x 25 uA, both orders")
    time = np.linspace(0, 2e-6, 2001)
    reference = np.full_like(time, 25e-6)
    low, high = np.full_like(time, 98e-6), np.full_like(time, 102e-6)
    assert startup.pump_share(time, low, high, reference, 4, 1.5e-6) == pytest.approx(0.98)
    assert startup.pump_share(time, high, low, reference, 4, 1.5e-6) == pytest.approx(0.98)
    assert startup.pump_share(time, high, low, reference, 6, 1.5e-6) == pytest.approx(98 / 150)
    assert startup.pump_share(time, high, low, 2 * reference, 4, 1.5e-6) == pytest.approx(0.49)


def test_pump_share_reads_at_the_given_time():
    print("a pump starting 300 ns after EN, read before and after")
    time = np.linspace(0, 2e-6, 20001)
    reference = np.full_like(time, 25e-6)
    up = pump_ramp(time, 1.3e-6, 50e-9, 100e-6)
    share = startup.pump_share(time, up, up, reference, 4, 1.4e-6)
    assert share == pytest.approx(1 - np.exp(-2), rel=1e-4)
    assert startup.pump_share(time, up, up, reference, 4, 1.2e-6) == 0.0


def test_pump_share_fails_without_a_reference_or_outside_the_run():
    time = np.linspace(0, 1e-6, 101)
    current = np.full_like(time, 100e-6)
    with pytest.raises(MeasureError):
        startup.pump_share(time, current, current, np.zeros_like(time), 4, 0.5e-6)
    print("a bias that never started: 10 pA of pump leakage against 1 pA of reference")
    with pytest.raises(MeasureError):
        startup.pump_share(time, np.full_like(time, 10e-12), np.full_like(time, 10e-12),
                           np.full_like(time, 1e-12), 4, 0.5e-6)
    with pytest.raises(MeasureError):
        startup.pump_share(time, current, current, np.full_like(time, 25e-6), 4, 1.5e-6)


def test_running_time_of_a_known_start():
    print("both currents rising with 40 ns, the down one 100 ns later")
    time = np.linspace(0, 2e-6, 20001)
    reference = np.full_like(time, 25e-6)
    start, tau = 1e-6, 40e-9
    early, late = pump_ramp(time, start, tau, 100e-6), pump_ramp(time, start + 100e-9, tau, 100e-6)
    expected = 100e-9 + tau * np.log(10)
    assert startup.running_time(time, early, late, reference, 4, start) == pytest.approx(expected, abs=2e-10)
    assert startup.running_time(time, late, early, reference, 4, start) == pytest.approx(expected, abs=2e-10)
    assert startup.running_time(time, late, early, reference / 2, 8, start) == pytest.approx(expected, abs=2e-10)


def test_running_time_fails_for_a_pump_that_stays_off():
    time = np.linspace(0, 2e-6, 2001)
    reference = np.full_like(time, 25e-6)
    off = np.full_like(time, 0.05e-6)
    assert startup.running_time(time, reference * 4, reference * 4, reference, 4, 0.0) == 0.0
    with pytest.raises(MeasureError):
        startup.running_time(time, off, reference * 4, reference, 4, 1e-6)
    with pytest.raises(MeasureError):
        startup.running_time(time, reference * 4, 0.85 * reference * 4, reference, 4, 1e-6)
    print("leakage currents on a bias that never started never count as running")
    leak = np.full_like(time, 1e-12)
    with pytest.raises(MeasureError):
        startup.running_time(time, 10 * leak, 10 * leak, leak, 4, 1e-6)
    print("a reference that starts late counts from its start")
    late = np.where(time >= 1.2e-6, 25e-6, 1e-12)
    assert startup.running_time(time, 4 * late, 4 * late, late, 4, 1e-6) == pytest.approx(0.2e-6, abs=2e-9)


def test_code_units():
    assert [startup.code_units(code) for code in range(4)] == [3, 4, 5, 6]
    with pytest.raises(ValueError):
        startup.code_units(4)


# Decks

def test_oscillator_deck_starts_from_en_low(tmp_path):
    deck = startup.oscillator_deck(setup_in(tmp_path), "start_b0", 0)
    assert deck.startswith("* txpll start-up from EN low, band 0")
    assert "VEN en_s 0 pwl(0 0 1.95e-09 0 2.05e-09 1.14)" in deck and "REN en_s en 1k" in deck
    assert "Ven en_s" not in deck and ".ic" not in deck
    assert "IKICK 0 xosc.tp pulse(" in deck and "Rb3 b3_s b3 1k" in deck
    assert "v(xosc.tp) v(xosc.tn) v(en)" in deck
    assert "Vb3 b3_s 0 1.14" in startup.oscillator_deck(setup_in(tmp_path), "start_b8", 8)


def test_pump_deck_forces_from_the_rail(tmp_path):
    deck = startup.pump_deck(setup_in(tmp_path), "vctrl_high", VDD)
    assert "Vforce force_s 0 1.14" in deck and "Vicp0 icp0_s 0 1.14" in deck
    assert ".ic v(vctrl)=1.14" in deck and "txpll_pump" in deck and "XVAR vctrl 0 cap_cmim" in deck
    assert "txpll_vco" not in deck and "txpll_div" not in deck


def test_bias_deck_starts_without_an_operating_point(tmp_path):
    late = startup.bias_deck(setup_in(tmp_path), "pump_bias_late", 1e-6, 2e-6)
    assert late.startswith("* txpll pump bias start-up, EN at 1 us")
    assert "VDD vdd 0 pwl(0 0 1e-09 1.14)" in late and " uic" in late and ".ic" not in late
    assert "VEN en_s 0 pwl(0 0 9.9995e-07 0 1.00005e-06 1.14)" in late and "REN en_s en 1k" in late
    assert "Vforce force_s 0 pwl(0 0 1e-09 0)" in late and "Vicp0 icp0_s 0 pwl(0 0 1e-09 1.14)" in late
    assert "Vicp1 icp1_s 0 pwl(0 0 1e-09 0)" in late and "VCTRL vctrl 0 pwl(0 0 1e-09 0.57)" in late
    assert "txpll_pump" in late and "txpll_vco" not in late and "XLVCO ibvco ibvco" in late
    for probe in (startup.UP_SOURCE, startup.SINK, startup.REFERENCE):
        assert probe in late.split(".save")[1].splitlines()[0]
    tied = startup.bias_deck(setup_in(tmp_path), "pump_bias_tied", 0.0, 1e-6)
    assert "VEN en_s 0 pwl(0 0 1e-09 1.14)" in tied


def test_pump_bench_prints_the_share_of_a_pump_that_stays_off(tmp_path, monkeypatch, capsys):
    print("a pump bench whose up current stays off after EN")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")

    def table(setup, name, deck, osdi=()):
        enable_at = startup.BIAS_CASES[name.split("_")[-1]]
        stop = enable_at + startup.WAIT + startup.BIAS_TAIL
        time = np.linspace(0, stop, 4001)
        reference = np.full_like(time, 25e-6)
        write_columns(os.path.join(setup.directory, name + ".txt"),
                      {"time": time, "v(en)": VDD * (time >= enable_at),
                       startup.UP_SOURCE: 0.1 * reference if enable_at else 4.1 * reference,
                       startup.SINK: 4.0 * reference, startup.REFERENCE: reference})
        return 1.0

    monkeypatch.setattr(blocks, "run_ngspice", table)
    assert startup.main(["pump"]) == 0
    output = capsys.readouterr().out
    assert "late_share_pct = 2.50" in output and "late_running_ns" not in output
    assert "tied_share_pct = 100.00" in output and "tied_running_ns = 0.0" in output
    assert "share_pct = 2.50" in output.splitlines()


def test_main_rejects_unknown_arguments():
    assert startup.main(["pumps"]) == 2


def test_bench_fails_without_a_figure(tmp_path, monkeypatch, capsys):
    print("an oscillator run that writes no table")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]:
        monkeypatch.setenv(name, str(tmp_path) if name == "SIGNOFF_DIR" else "1.14")
    monkeypatch.setattr(blocks, "run_ngspice", lambda setup, name, deck, osdi=(): 1.0)
    assert startup.main([]) == 1
    output = capsys.readouterr().out
    assert "worst_share_pct" not in output and "tank_b8_ns" not in output


def test_oscillator_run_retries_only_a_failed_operating_point(tmp_path, monkeypatch):
    print("a failed operating point runs once more with a stronger shunt")
    calls = []

    def failing(setup, name, deck, osdi=()):
        calls.append((name, deck))
        message = "The operating point could not be simulated successfully." if len(calls) == 1 else "aborted"
        raise blocks.SimulationError(f"{name}: {message}")

    monkeypatch.setattr(blocks, "run_ngspice", failing)
    with pytest.raises(blocks.SimulationError, match="aborted"):
        startup.oscillator_run(setup_in(tmp_path), 8)
    assert [name for name, _ in calls] == ["start_b8", "start_b8_shunt"]
    assert ".options rshunt=1e+12" in calls[0][1] and ".options rshunt=1e+10" in calls[1][1]

    calls.clear()
    calls.append(("earlier", ""))
    with pytest.raises(blocks.SimulationError, match="aborted"):
        startup.oscillator_run(setup_in(tmp_path), 8)
    assert len(calls) == 2
