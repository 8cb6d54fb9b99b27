# Block measurement tests

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import blocks  # noqa: E402
import measure  # noqa: E402

FREF = 234.375e6
VDD = 1.2


def setup_in(directory):
    return blocks.Setup("header.spice", "cells.spice", str(directory), VDD, FREF)


def trapezoid(time, rises, width, edge=30e-12):
    """A clock crossing VDD/2 at each rise and width later, with linear edges."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((rise + width - time) / edge + 0.5, 0, 1)
        value = np.maximum(value, VDD * up * down)
    return value


def write_columns(path, columns, scale="time"):
    names = [scale] + [name for name in columns if name != scale]
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")


# Decks

def test_icp_bits_and_clock_source():
    assert blocks.icp_bits(1) == {"icp1": 0, "icp0": 1}
    assert blocks.icp_bits(2) == {"icp1": 1, "icp0": 0}
    with pytest.raises(ValueError):
        blocks.icp_bits(4)
    text = blocks.clock_pwl([2e-9], 1e-9, 5e-9, VDD)
    assert text.startswith("pwl(0 0 1.95e-09 0 2.05e-09 1.2 2.95e-09 1.2 3.05e-09 0 5e-09 0")
    with pytest.raises(ValueError):
        blocks.clock_pwl([2e-9, 2.5e-9], 1e-9, 5e-9, VDD)


def test_pump_deck_holds_and_senses(tmp_path):
    deck, reference = blocks.pump_deck(setup_in(tmp_path), "pump", 1, [0.3, 0.6, 0.9], blocks.PUMP_SKEWS)
    assert "VSENSE pump vctrl 0" in deck
    assert "XCP up dn icp1 icp0 force vmid pump dummy iref vdd 0 cp" in deck
    assert "XLPF vctrl force vmid vdd 0 lpf" in deck and "XAMP vctrl dummy ibamp vdd 0 cp_amp" in deck
    assert "RREF ref_s ref 50" in deck and "RFB fb_s fb 50" in deck
    assert "XTAP up dn upo dno vdd 0 phase_buf" in deck and "XW5 upo 0 cparasitic c=10f" in deck
    assert deck.count("sg13_lv_pmos w=0.42u") == 2 and deck.count("sg13_lv_nmos w=0.64u") == 2
    assert deck.count("alter vhold dc=") == 3 and "alter vhold dc=0.9" in deck
    assert len(reference) == len(blocks.PUMP_SKEWS)
    assert " m=" not in deck


def test_pump_deck_lets_fb_precharge_before_every_edge(tmp_path):
    setup = setup_in(tmp_path)
    deck, reference = blocks.pump_deck(setup, "pump", 1, [0.6], blocks.PUMP_SKEWS)
    line = next(line for line in deck.splitlines() if line.startswith("VFB fb_s 0 pwl("))
    values = [float(value) for value in line[len("VFB fb_s 0 pwl("):-1].split()]
    points = list(zip(values[::2], values[1::2]))
    rises = [time for (time, level), (_, after) in zip(points, points[1:]) if level == 0 and after > 0]
    falls = [time for (time, level), (_, after) in zip(points, points[1:]) if level > 0 and after == 0]
    assert len(rises) == len(falls) == len(blocks.PUMP_SKEWS)
    lows = [rise - fall for fall, rise in zip(falls, rises[1:])]
    assert min(lows) > 1.4e-9
    highs = [fall - rise for rise, fall in zip(rises, falls)]
    assert highs[0] == pytest.approx(0.25 / setup.fref, rel=1e-6)


def test_tuning_deck_temperature_follows_the_header(tmp_path):
    deck = blocks.tuning_deck(setup_in(tmp_path), "tune", 10, 0.6, 8e-9, temperature=-40)
    lines = deck.splitlines()
    assert lines.index(".temp -40") > max(index for index, line in enumerate(lines) if line.startswith(".include"))
    assert ".temp" not in blocks.tuning_deck(setup_in(tmp_path), "tune", 10, 0.6, 8e-9)
    assert "v(xdiv.d16)" in deck


def test_tuning_deck_gives_the_coils_the_q_of_its_temperature(tmp_path):
    print("coil Q 12 at -40 C, 11 at 25 C, 10 at 125 C, after the header's own")
    for temperature, q in ((-40, 12), (125, 10), (25, 11), (75, 10.5)):
        lines = blocks.tuning_deck(setup_in(tmp_path), "tune", 10, 0.6, 8e-9, temperature=temperature).splitlines()
        assert lines.index(f".param coil_q={q:g}") > max(index for index, line in enumerate(lines)
                                                          if line.startswith(".include"))
        assert sum(line.startswith(".param coil_q") for line in lines) == 1
    assert "coil_q" not in blocks.tuning_deck(setup_in(tmp_path), "tune", 10, 0.6, 8e-9)
    for temperature in (-41, 126, float("nan")):
        with pytest.raises(blocks.SimulationError):
            blocks.tuning_deck(setup_in(tmp_path), "tune", 10, 0.6, 8e-9, temperature=temperature)


# Pump table from a synthetic detector and pump

UP_CURRENT = 100e-6
DOWN_CURRENT = 90e-6
OVERLAP = 130e-12
DELAY = 80e-12


def source_rises(deck, name):
    """Times at which a PWL clock source of the deck crosses its middle going up."""
    words = deck.split(f"{name} ")[1].split("pwl(")[1].split(")")[0].split()
    points = np.array(words, dtype=float).reshape(-1, 2)
    return np.array([0.5 * (points[index, 0] + points[index + 1, 0]) for index in range(len(points) - 1)
                     if points[index, 1] == 0 and points[index + 1, 1] > 0])


def fake_pump_run(setup, name, deck):
    """Ideal detector and pump: each output rises DELAY after its input, both reset OVERLAP after the later."""
    period = 1 / setup.fref
    reference, feedback = source_rises(deck, "VREF"), source_rises(deck, "VFB")
    stop = reference[-1] + period - blocks.PUMP_LEAD + 0.1e-9
    time = np.arange(0, stop, 1e-12)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    for ref_edge, fb_edge in zip(reference, feedback):
        reset = max(ref_edge, fb_edge) + DELAY + OVERLAP
        up = np.maximum(up, trapezoid(time, [ref_edge + DELAY], reset - ref_edge - DELAY, 10e-12))
        down = np.maximum(down, trapezoid(time, [fb_edge + DELAY], reset - fb_edge - DELAY, 10e-12))
    current = UP_CURRENT * up / VDD - DOWN_CURRENT * down / VDD
    columns = {"time": time, "v(refck)": trapezoid(time, reference, period / 2),
               "v(fbck)": trapezoid(time, feedback, period / 2), "v(up)": up, "v(dn)": down, "i(vsense)": current}
    for index in range(deck.count("alter vhold")):
        write_columns(os.path.join(setup.directory, f"{name}_{index}.txt"), columns)
    return 1.0


def test_pump_table_known_currents(tmp_path, monkeypatch):
    print("ideal pump, 100 uA up and 90 uA down, 130 ps overlap")
    monkeypatch.setattr(blocks, "run_ngspice", fake_pump_run)
    table = blocks.pump_table(setup_in(tmp_path), 1, [0.3, 0.6])
    assert table["up"] == pytest.approx([UP_CURRENT] * 2, rel=1e-3)
    assert table["down"] == pytest.approx([DOWN_CURRENT] * 2, rel=1e-3)
    assert table["up_flat"] == pytest.approx([UP_CURRENT] * 2, rel=1e-3)
    assert table["down_flat"] == pytest.approx([DOWN_CURRENT] * 2, rel=1e-3)
    assert table["overlap"] == pytest.approx(OVERLAP, abs=1e-13)
    assert table["ref_delay"] == pytest.approx(DELAY, abs=1e-13)

    # 40 ps more skew moves the DN pulse's start by 40 ps about the edge, and
    # the mismatch's share 20 ps later at the reset
    share = (UP_CURRENT - DOWN_CURRENT) / (UP_CURRENT + DOWN_CURRENT)
    assert table["charge_delay"] == pytest.approx(DELAY + share * (OVERLAP + 10e-12), abs=0.3e-12)

    # The up current is larger, so FB must come early by the overlap's share
    expected = -(UP_CURRENT - DOWN_CURRENT) * OVERLAP / DOWN_CURRENT
    assert table["zero_skew"] == pytest.approx([expected] * 2, abs=2e-14)


def test_pump_table_without_detector_cycles(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_ngspice", fake_pump_run)
    table = blocks.pump_table(setup_in(tmp_path), 1, [0.6], detector=False)
    assert table["up"] == pytest.approx([UP_CURRENT], rel=1e-3)
    assert table["down"] == pytest.approx([DOWN_CURRENT], rel=1e-3)
    assert "overlap" not in table


def test_charge_scan_of_ideal_pump(tmp_path, monkeypatch):
    print("net charge at -10, 0 and +10 ps with 100 and 90 uA, at the scan's fine step")
    decks = []

    def run(setup, name, deck):
        decks.append(deck)
        return fake_pump_run(setup, name, deck)

    monkeypatch.setattr(blocks, "run_ngspice", run)
    skews, charges, _ = blocks.charge_scan(setup_in(tmp_path), 0.6, [-10e-12, 0.0, 10e-12])
    assert skews == pytest.approx([-10e-12, 0.0, 10e-12], abs=1e-14)
    base = (UP_CURRENT - DOWN_CURRENT) * OVERLAP
    expected = [base - DOWN_CURRENT * 10e-12, base, base + UP_CURRENT * 10e-12]
    assert charges == pytest.approx(expected, rel=2e-3)
    assert f"tran {blocks.SCAN_STEP:.3g} " in decks[0] and blocks.SCAN_STEP <= 2e-12


def test_lock_gain_centres_its_scan_on_zero_charge():
    print("steep pump whose zero charge lies 2 ps from the guess: scanned again about it")
    scans = []

    def scan(skews):
        scans.append(list(skews))
        skews = np.asarray(skews)
        return skews, 840e-6 * (skews - 2e-12) - 600e-6 * np.maximum(np.abs(skews - 2e-12) - 8e-12, 0), 1.0

    result = blocks.centred_slope(scan, 0.0)
    assert len(scans) == 2
    assert scans[1] == pytest.approx([-3e-12, 7e-12], abs=1e-16)
    assert result["zero_skew"] == pytest.approx(2e-12, abs=1e-16)
    assert result["slope"] == pytest.approx(840e-6, rel=1e-9)
    assert result["cpu"] == 2.0


def test_lock_gain_keeps_a_centred_scan():
    scans = []

    def scan(skews):
        scans.append(list(skews))
        skews = np.asarray(skews)
        return skews, 100e-6 * (skews + 0.3e-12), 1.0

    result = blocks.centred_slope(scan, 0.0)
    assert len(scans) == 1
    assert result["zero_skew"] == pytest.approx(-0.3e-12, abs=1e-16)
    assert result["slope"] == pytest.approx(100e-6, rel=1e-9)


def test_lock_gain_scans_again_when_the_measured_skews_fall_short():
    print("set skews +-5 ps, measured 0.1 ps inside them, zero 0.45 ps off the guess")
    scans = []

    def scan(skews):
        scans.append(list(skews))
        measured = np.asarray(skews) * 0.98
        return measured, 100e-6 * (measured + 0.45e-12), 1.0

    result = blocks.centred_slope(scan, 0.0)
    assert len(scans) == 2
    assert result["zero_skew"] == pytest.approx(-0.45e-12, abs=1e-16)
    assert result["slope"] == pytest.approx(100e-6, rel=1e-9)


def test_lock_gain_of_ideal_pump(tmp_path, monkeypatch):
    print("ideal pump of 100 and 90 uA with 130 ps overlap, read at the lock point")
    monkeypatch.setattr(blocks, "run_ngspice", fake_pump_run)
    result = blocks.lock_gain(setup_in(tmp_path), 0.6, 0.0)
    assert result["zero_skew"] == pytest.approx(-(UP_CURRENT - DOWN_CURRENT) * OVERLAP / DOWN_CURRENT, abs=2e-14)
    # Zero charge lies 14 ps on the DN side, so only the down current moves it there
    assert result["slope"] == pytest.approx(DOWN_CURRENT, rel=0.01)
    assert result["vctrl"] == 0.6


def test_pump_table_fails_on_missing_output(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_ngspice", lambda setup, name, deck: 1.0)
    with pytest.raises(measure.MeasureError):
        blocks.pump_table(setup_in(tmp_path), 1, [0.6])


# Loop filter from an analytic AC table

def test_filter_values_of_known_network(tmp_path, monkeypatch):
    print("18 kohm, 10 pF, 0.35 pF and 0.2 pF on the pump side")
    resistance, c1, c2, side = 18e3, 10e-12, 0.35e-12, 0.2e-12
    area, perimeter = 1.5e-3, 4e-11

    def fake_run(setup, name, deck):
        frequency = np.geomspace(blocks.FILTER_START, blocks.FILTER_STOP, 21)
        omega = 2 * np.pi * frequency
        branch = resistance + 1 / (1j * omega * c1)
        zero_node = (1 / (1j * omega * c1)) / branch
        current = 1j * omega * c2 + 1 / branch
        mim = [area * side ** 2 + 4 * perimeter * side for side in blocks.MIM_SIDES]
        write_columns(os.path.join(setup.directory, name + ".txt"),
                      {"frequency": frequency, "current_real": current.real, "current_imag": current.imag,
                       "zero_real": zero_node.real, "zero_imag": zero_node.imag, "side_imag": omega * side,
                       "small_imag": omega * mim[0], "large_imag": omega * mim[1]}, scale="frequency")
        return 0.1

    monkeypatch.setattr(blocks, "run_ngspice", fake_run)
    values = blocks.filter_values(setup_in(tmp_path))
    assert values["r"] == pytest.approx(resistance, rel=1e-6)
    assert values["c1"] == pytest.approx(c1, rel=1e-6)
    assert values["c2"] == pytest.approx(c2, rel=1e-6)
    assert values["side"] == pytest.approx(side, rel=1e-6)
    assert values["mim_area"] == pytest.approx(area, rel=1e-6)
    assert values["mim_perimeter"] == pytest.approx(perimeter, rel=1e-6)


# Divider delay from a synthetic chain

def test_divider_delay_of_known_stages(tmp_path):
    print("cml_div2 37 ps, cml2cmos 175 ps, TSPC stages 60, 75, 75, 80 ps")
    period = 1 / 7.5e9
    time = np.arange(0, 12e-9, 0.5e-12)
    vout = 0.4 * np.sin(2 * np.pi * (time - 0.3e-9) / period)
    falls = 0.3e-9 + period / 2 + np.arange(0, 90) * period
    d2_rises = falls[::2] + 37e-12
    differential = np.where(trapezoid(time, d2_rises, period, 5e-12) > 0.6, 0.25, -0.25)
    columns = {"time": time, "vout": vout, "v(xdiv.d2p)": 0.95 + differential / 2,
               "v(xdiv.d2n)": 0.95 - differential / 2}
    rises = d2_rises + 175e-12
    width = period
    for node, delay in zip(blocks.DIVIDER_NODES, [0.0, 60e-12, 75e-12, 75e-12, 80e-12]):
        rises = rises[::2] + delay if delay else rises
        columns[f"v({node})"] = trapezoid(time, rises, width)
        width *= 2
    path = tmp_path / "tune.txt"
    write_columns(path, columns)
    total, stages = blocks.divider_delay(setup_in(tmp_path), str(path))
    assert total == pytest.approx(37e-12 + 175e-12 + 60e-12 + 150e-12 + 80e-12, abs=1e-13)
    assert stages == pytest.approx([37e-12, 175e-12, 60e-12, 75e-12, 75e-12, 80e-12], abs=1e-13)


def test_divider_delay_needs_an_fb_edge(tmp_path):
    time = np.arange(0, 2e-9, 1e-12)
    columns = {"time": time, "vout": np.sin(2 * np.pi * 7.5e9 * time), "v(xdiv.d2p)": np.ones_like(time),
               "v(xdiv.d2n)": np.zeros_like(time)}
    for node in blocks.DIVIDER_NODES:
        columns[f"v({node})"] = np.zeros_like(time)
    path = tmp_path / "tune.txt"
    write_columns(path, columns)
    with pytest.raises(blocks.SimulationError):
        blocks.divider_delay(setup_in(tmp_path), str(path))


# Reference spur from a synthetic ripple

def test_spur_run_reads_ripple_drift_and_charge(tmp_path, monkeypatch):
    print("150 uV ripple at fref on a 2 mV/us drift, 0.3 fC a cycle into VCTRL")
    values = {"c1": 10e-12, "c2": 0.35e-12, "side": 5e-15, "mim_area": 1.5e-3, "mim_perimeter": 4e-11}

    def fake_run(setup, name, deck):
        assert "XVAR vctrl 0 cap_cmim w=13.7" in deck
        assert "v(xlpf.nz)=0.64" in deck and "VSENSE pump vctrl 0" in deck
        period = 1 / setup.fref
        stop = blocks.PUMP_START + (blocks.SPUR_SETTLE + blocks.SPUR_CYCLES) * period
        time = np.arange(0, stop, 2e-12)
        ripple = 150e-6 * np.cos(2 * np.pi * setup.fref * time + 1.0)
        write_columns(os.path.join(setup.directory, name + ".txt"),
                      {"time": time, "v(vctrl)": 0.64 + 2e3 * time + ripple,
                       "v(refck)": trapezoid(time, blocks.PUMP_START + np.arange(8) * period, period / 2),
                       "i(vsense)": np.full_like(time, 0.3e-15 * setup.fref)})
        return 2.0

    monkeypatch.setattr(blocks, "run_ngspice", fake_run)
    result = blocks.spur_run(setup_in(tmp_path), 0.64, 287e-15, 0.0, values, 1)
    assert result["amplitude"] == pytest.approx(150e-6, rel=2e-3)
    assert result["drift"] == pytest.approx(2e3, rel=1e-3)
    assert result["net_charge"] == pytest.approx(0.3e-15, rel=1e-6)


def test_reference_spur_takes_the_ripple_at_zero_charge(tmp_path, monkeypatch):
    print("net charge of 0.8 fC/ps about a zero at -1 ps, the gain given as twice and half of it")
    calls = []
    zero_phasor = 100e-6 + 60e-6j

    def fake_spur_run(setup, vctrl, load, skew, values, code):
        calls.append(skew)
        charge = 0.8e-15 / 1e-12 * (skew + 1e-12)
        phasor = zero_phasor + charge * (200e-6 / 1e-15) * (1 - 0.5j)
        return {"phasor": phasor, "amplitude": abs(phasor), "drift": 0.0, "net_charge": charge, "skew": skew,
                "side": 14e-6, "cpu": 7.0}

    monkeypatch.setattr(blocks, "spur_run", fake_spur_run)
    values = {"mim_area": 1.5e-3, "mim_perimeter": 4e-11}
    result = blocks.reference_spur(setup_in(tmp_path), 0.64, 287e-15, -0.5e-12, 1.6e-15 / 1e-12, values)
    assert calls == pytest.approx([-0.5e-12, -1.5e-12], abs=1e-16)
    assert result["amplitude"] == pytest.approx(abs(zero_phasor), rel=1e-9)
    assert result["cpu"] == pytest.approx(14.0)

    # Two runs far from zero charge get a third where their line crosses it
    calls.clear()
    result = blocks.reference_spur(setup_in(tmp_path), 0.64, 287e-15, 2e-12, 0.2e-15 / 1e-12, values)
    assert calls == pytest.approx([2e-12, -10e-12, -1e-12], abs=1e-16)
    assert result["amplitude"] == pytest.approx(abs(zero_phasor), rel=1e-9) and len(result["runs"]) == 3

    # A first run at zero charge still gets a second one step away
    calls.clear()
    blocks.reference_spur(setup_in(tmp_path), 0.64, 287e-15, -1e-12, 0.8e-15 / 1e-12, values)
    assert calls == pytest.approx([-1e-12, -1e-12 + blocks.SPUR_STEP], abs=1e-16)
    with pytest.raises(measure.MeasureError):
        blocks.reference_spur(setup_in(tmp_path), 0.64, 287e-15, 1e-12, -1.0, values)


# Settled tuning from a synthetic oscillator

def test_settled_point_extrapolates_the_settling(tmp_path, monkeypatch):
    print("7.62 GHz reached with 5 ns from 14 MHz below, FB still low")
    final, step, tau = 7.62e9, 14e6, 5e-9

    def fake_run(setup, name, deck):
        assert ".temp -40" in deck
        time = np.arange(0, 8e-9, 1e-12)
        phase = 2 * np.pi * (final * time + step * tau * np.exp(-time / tau))
        write_columns(os.path.join(setup.directory, name + ".txt"),
                      {"time": time, "vout": 0.4 * np.sin(phase), "v(vctrl)": np.full_like(time, 0.9),
                       "v(fbck)": np.zeros_like(time)})
        return 7.0

    monkeypatch.setattr(blocks, "run_ngspice", fake_run)
    result = blocks.settled_point(setup_in(tmp_path), 10, 0.9, temperature=-40)
    assert result["frequency"] == pytest.approx(final, abs=50e3)
    early = final - step * tau / 2e-9 * (np.exp(-3e-9 / tau) - np.exp(-5e-9 / tau))
    assert result["early"] == pytest.approx(early, abs=0.3e6)
    assert result["divider_delay"] is None and result["vctrl"] == pytest.approx(0.9)


def test_settled_curve_without_feedback_runs_again_then_fails(tmp_path, monkeypatch):
    print("FB never rises: the point nearest VMID runs again at twice the length, then NoFeedback")
    stops = []

    def fake_run(setup, name, deck):
        stop = float(deck.split(".tran ")[1].split()[1])
        stops.append(stop)
        time = np.arange(0, stop, 1e-12)
        write_columns(os.path.join(setup.directory, name + ".txt"),
                      {"time": time, "vout": 0.4 * np.sin(2 * np.pi * 7.5e9 * time),
                       "v(vctrl)": np.full_like(time, 0.6), "v(fbck)": np.zeros_like(time)})
        return 1.0

    monkeypatch.setattr(blocks, "run_ngspice", fake_run)
    with pytest.raises(blocks.NoFeedback):
        blocks.settled_curve(setup_in(tmp_path), 10)
    assert stops.count(blocks.DELAY_STOP) == 1 and stops.count(2 * blocks.DELAY_STOP) == 1
    assert stops.count(blocks.SETTLED_STOP) == 2


# Switch-node sharing

SHARE = 110e-15
DUMMY_FN, DUMMY_ZETA = 150e6, 1.3


def dummy_step(time, start):
    omega = 2 * np.pi * DUMMY_FN
    root = omega * np.sqrt(DUMMY_ZETA ** 2 - 1)
    slow, fast = DUMMY_ZETA * omega - root, DUMMY_ZETA * omega + root
    elapsed = np.maximum(time - start, 0.0)
    return 1 - (fast * np.exp(-slow * elapsed) - slow * np.exp(-fast * elapsed)) / (fast - slow)


def fake_share_run(setup, name, deck):
    """Held and stepped runs of a pump whose joins move SHARE times the dummy node's offset, 100 ps after REF."""
    period = 1 / FREF
    cycles = blocks.SHARE_BEFORE + blocks.SHARE_STEPS * blocks.SHARE_HOLD
    reference = blocks.PUMP_START + np.arange(cycles) * period
    stop = reference[-1] + period - blocks.PUMP_LEAD
    time = np.linspace(0, stop, 200001)
    joins = reference + 100e-12
    up = trapezoid(time, joins, 150e-12)
    steps = [(reference[blocks.SHARE_BEFORE + index * blocks.SHARE_HOLD] - blocks.SHARE_LEAD,
              blocks.SHARE_STEP * (-1) ** index) for index in range(blocks.SHARE_STEPS)]
    assert f"tran {blocks.PUMP_STEP:.3g} " in deck and deck.count("alterparam step=") == 2
    for index, scale in enumerate([0.0, 1.0]):
        control = 0.6 + scale * sum(size * np.clip((time - start) / blocks.SHARE_RAMP, 0, 1) for start, size in steps)
        dummy = 0.6 + scale * sum(size * dummy_step(time, start + blocks.SHARE_RAMP / 2) for start, size in steps)
        current = np.zeros_like(time)
        for join in joins:
            offset = np.interp(join, time, dummy - control)
            current += SHARE * offset / 20e-12 * np.clip(1 - np.abs(time - join - 10e-12) / 10e-12, 0, None)
        write_columns(os.path.join(setup.directory, f"{name}_{index}.txt"),
                      {"time": time, "v(up)": up, "v(dummy)": dummy, "v(vctrl)": control, "i(vsense)": current})
    return 1.0


def test_switch_share_of_a_known_pump(tmp_path, monkeypatch):
    print("110 fF a join, dummy node at 150 MHz with damping 1.3, three 20 mV steps")
    monkeypatch.setattr(blocks, "run_ngspice", fake_share_run)
    result = blocks.switch_share(setup_in(tmp_path), 0.6)
    assert result["share"] == pytest.approx(SHARE, rel=0.03)
    assert result["fn"] == pytest.approx(DUMMY_FN, rel=0.03)
    assert result["damping"] == pytest.approx(DUMMY_ZETA, rel=0.03)
    assert result["offset"] == pytest.approx(0.0, abs=1e-9)


def test_switch_share_fails_without_its_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_ngspice", lambda setup, name, deck: 1.0)
    with pytest.raises(measure.MeasureError):
        blocks.switch_share(setup_in(tmp_path), 0.6)
