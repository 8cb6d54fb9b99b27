# Loop bench tests

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import blocks  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

FREF = 234.375e6
VDD = 1.2


def setup_in(directory):
    return blocks.Setup("header.spice", "cells.spice", str(directory), VDD, FREF)


def clock_points(edges, period, rise=50e-12):
    """Breakpoints of a clock whose rising edges cross VDD/2 at the given times."""
    points = []
    for edge in edges:
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, VDD),
                   (edge + period / 2 - rise / 2, VDD), (edge + period / 2 + rise / 2, 0.0)]
    return points


def write_loop_table(path, error, current=-20e-3, stop=loop.STOP, last=None):
    """A loop.txt with reference edges every period and FB offset by error.

    last puts the last reference edge at that time instead of a period or
    more before the end.
    """
    period = 1 / FREF
    reference = np.arange(2e-9, stop - period, period)
    if last is not None:
        reference = last - period * np.arange(len(reference))[::-1]
    feedback = reference + error(reference)
    ref_points = clock_points(reference, period)
    fb_points = clock_points(feedback, period)
    time = np.unique(np.concatenate(([0.0, stop], [t for t, _ in ref_points], [t for t, _ in fb_points])))
    time = time[(time >= 0) & (time <= stop)]
    ref = np.interp(time, *zip(*ref_points))
    fb = np.interp(time, *zip(*fb_points))
    vctrl = np.full_like(time, 0.62)
    supply = np.full_like(time, VDD)
    with open(path, "w") as handle:
        handle.write(" time v(refck) v(fbck) v(xdut.vctrl) v(vdd) i(vdd)\n")
        for row in zip(time, ref, fb, vctrl, supply, np.full_like(time, current)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return reference


# Lock figures

def test_lock_figures_known_answer(tmp_path):
    print("settling error with a 14 ps spike in the last 50 cycles")
    period = 1 / FREF
    spike = loop.FULL_STOP - 20 * period

    def error(times):
        value = 400e-12 * np.exp(-times / 100e-9) + 3e-12
        value[np.argmin(np.abs(times - spike))] = -14e-12
        return value

    path = tmp_path / "loop.txt"
    write_loop_table(path, error, stop=loop.FULL_STOP)
    lock_error, power, trajectory = loop.lock_figures(setup_in(tmp_path), str(path))
    assert lock_error == pytest.approx(14e-12, abs=0.2e-12)
    assert power == pytest.approx(24e-3, rel=1e-3)
    assert trajectory[0] == pytest.approx(400e-12 * np.exp(-2e-9 / 100e-9) + 3e-12, abs=0.5e-12)
    assert os.path.exists(tmp_path / "full_phase.txt")


def test_lock_figures_sign_of_power_and_late_error(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop_table(path, lambda times: np.where(times > 0.9e-6, 30e-12, 0.0), current=-10e-3, stop=loop.FULL_STOP)
    lock_error, power, _ = loop.lock_figures(setup_in(tmp_path), str(path))
    assert lock_error == pytest.approx(30e-12, abs=0.2e-12)
    assert power == pytest.approx(12e-3, rel=1e-3)


def test_lock_figures_reject_short_run(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop_table(path, lambda times: np.zeros_like(times), stop=0.5e-6)
    with pytest.raises(blocks.SimulationError):
        loop.lock_figures(setup_in(tmp_path), str(path))


def test_lock_figures_reject_missing_column(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" time v(refck)\n0 0\n1e-6 0\n")
    with pytest.raises(measure.MeasureError):
        loop.lock_figures(setup_in(tmp_path), str(path))


# Decks

def test_loop_deck_starts_near_lock(tmp_path):
    deck = loop.loop_deck(setup_in(tmp_path), 10, 0.6255, 4.9e-9, 1e-6)
    assert "XDUT ref en b3 b2 b1 b0 icp1 icp0 force ckp ckn refck fbck vhigh vlow upo dno vdd 0 txpll" in deck
    assert "XLDupo upo_dly upo vdd vdd sg13_lv_pmos w=0.42u" in deck and "XLBdno dno_and dno 0 0" in deck
    assert "RREF ref_s ref 50" in deck
    assert "pulse(0 1.2 4.9e-09 100p 100p" in deck
    assert "v(xdut.vctrl)=0.6255" in deck
    assert "v(xdut.xpump.up)=0 v(xdut.xpump.dn)=0" in deck
    assert "v(xdut.xdiv.xt4.qb)=1.2" in deck
    assert "v(xdut.xdiv.xt1.qb)=0" in deck
    assert "method=trap" in deck
    step = float(deck.split(".tran ")[1].split()[0])
    assert step <= 1 / (50 * 32 * FREF) * 1.001
    assert " m=" not in deck


def test_band_bits_order():
    assert blocks.band_bits(10) == [1, 0, 1, 0]
    assert blocks.band_bits(1) == [0, 0, 0, 1]
    with pytest.raises(ValueError):
        blocks.band_bits(16)


def test_control_sources_through_resistors(tmp_path):
    lines = blocks.control_sources(setup_in(tmp_path), 5, {"force": 0})
    assert "Vb2 b2_s 0 1.2" in lines and "Vb3 b3_s 0 0" in lines
    assert "Rforce force_s force 1k" in lines


def test_spiceinit_has_one_thread(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    folder = kit / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    blocks.write_spiceinit(str(tmp_path))
    text = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in text
    assert f"osdi '{kit}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'" in text
    (folder / ".spiceinit").write_text("* nothing\n")
    with pytest.raises(blocks.SimulationError):
        blocks.write_spiceinit(str(tmp_path))


def test_bench_fails_without_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_FREF_MHZ"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main(["loop.py", "loop"]) == 1
    assert loop.main(["loop.py", "loop", "--run", "full"]) == 1
    assert loop.main(["loop.py", "model"]) == 1
    assert loop.main(["loop.py", "model", "--run", "full"]) == 2
    assert loop.main(["loop.py", "loop", "--run", "half"]) == 2


# Fitted oscillator

def parabola_points(gain=400e6, curve=100e6):
    voltage = np.array([0.3, 0.6, 0.9])
    return voltage, 7.4e9 + gain * (voltage - 0.6) + curve * (voltage - 0.6) ** 2


def test_fit_takes_slope_at_the_start_point():
    print("parabola 400 MHz/V at 0.6 V, curvature 100 MHz/V2, fitted at 0.65 V")
    voltage, frequency = parabola_points()
    fit = blocks.OscillatorFit(10, voltage, frequency, 0.65, 7.5e9, 300e-15, 30e-12)
    assert fit.gain == pytest.approx(410e6, rel=1e-9)
    assert fit.curve == pytest.approx(100e6, rel=1e-9)
    words = fit.model_card("oscillator").split()
    assert words[:3] == [".model", "oscillator", "txpll_osc"]
    values = {name: float(value) for name, value in (word.split("=") for word in words[3:])}
    assert values == pytest.approx({"freq_fit": 7.5e9, "vfit": 0.65, "gain": 410e6, "curve": 100e6,
                                    "division": 32, "cload": 300e-15, "rise": 30e-12})


def test_fit_keeps_a_falling_curve():
    voltage, frequency = parabola_points()
    fit = blocks.OscillatorFit(10, voltage, frequency[::-1], 0.6, 7.4e9, 0, 30e-12)
    assert fit.gain == pytest.approx(-400e6)


def test_fit_order_of_points_does_not_matter():
    voltage, frequency = parabola_points()
    forward = blocks.OscillatorFit(10, voltage, frequency, 0.5, 7.3e9, 0, 30e-12)
    backward = blocks.OscillatorFit(10, voltage[::-1], frequency[::-1], 0.5, 7.3e9, 0, 30e-12)
    assert forward.gain == pytest.approx(backward.gain) == pytest.approx(380e6)


def test_fit_rejects_bad_points():
    voltage, frequency = parabola_points()
    with pytest.raises(measure.MeasureError):
        blocks.OscillatorFit(10, [0.3, 0.3, 0.9], frequency, 0.6, 7.4e9, 0, 30e-12)
    with pytest.raises(measure.MeasureError):
        blocks.OscillatorFit(10, voltage[:2], frequency[:2], 0.6, 7.4e9, 0, 30e-12)
    with pytest.raises(measure.MeasureError):
        blocks.OscillatorFit(10, voltage, frequency, 0.6, 7.4e9, -1e-15, 30e-12)


def test_settling_deck_starts_fb_low_before_its_first_edge(tmp_path):
    voltage, frequency = parabola_points()
    fit = blocks.OscillatorFit(10, voltage, frequency, 0.62, 7.5e9, 300e-15, 30e-12)
    deck = loop.settling_deck(setup_in(tmp_path), fit, 1.2e-9)
    assert "XPUMP ref en icp1 icp0 force fbck refck vctrl vhigh vlow upo dno ibvco ibbuf ibdiv ibc2c vdd 0 txpll_pump" in deck
    assert "XLEdno dno_dly dno 0 0 sg13_lv_nmos w=0.42u" in deck and "XLAupo upo_and upo vdd vdd" in deck
    assert "NOSC vctrl fbck fbphase vdd 0 oscillator" in deck
    assert fit.model_card("oscillator") in deck
    phase = float(deck.split("v(fbphase)=")[1].split()[0])
    assert -0.5 < phase < 0
    assert -phase * 32 / 7.5e9 == pytest.approx(fit.first_edge)
    fit.division = 16
    assert "division=16" in loop.settling_deck(setup_in(tmp_path), fit, 1.2e-9)
    assert fit.first_edge == pytest.approx(-phase * 16 / 7.5e9)
    assert "v(vctrl)=0.62" in deck and "v(xpump.up)=0" in deck
    assert "pulse(0 1.2 1.2e-09 100p 100p" in deck
    step = float(deck.split(".tran ")[1].split()[0])
    assert step == pytest.approx(1 / (200 * FREF), rel=1e-3)
    assert " m=" not in deck


def test_reference_delay_puts_step_a_tenth_late(tmp_path):
    setup = setup_in(tmp_path)
    delay = loop.reference_delay_for(setup, 5e-9, 90e-12)
    assert delay + 50e-12 + 90e-12 - 5e-9 == pytest.approx(0.1 / FREF)
    with pytest.raises(blocks.SimulationError):
        loop.reference_delay_for(setup, 0.0, 500e-12)


def test_reference_delay_takes_a_measured_step(tmp_path):
    setup = setup_in(tmp_path)
    early = loop.reference_delay_for(setup, 5e-9, 90e-12, -180e-12)
    late = loop.reference_delay_for(setup, 5e-9, 90e-12, 120e-12)
    assert early + 50e-12 + 90e-12 - 5e-9 == pytest.approx(180e-12)
    assert late + 50e-12 + 90e-12 - 5e-9 == pytest.approx(-120e-12)


# First FB edge of the closed loop

def write_first_table(path, edge, stop):
    time = np.linspace(0, stop, 2001)
    fb = np.where(time > edge, VDD, 0.0) if edge is not None else np.zeros_like(time)
    with open(path, "w") as handle:
        handle.write(" time v(refck) v(fbck)\n")
        for row in zip(time, np.zeros_like(time), fb):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_first_fb_edge_found_and_missing(tmp_path):
    path = tmp_path / "first.txt"
    write_first_table(path, 10.9e-9, 12e-9)
    assert loop.first_fb_edge(setup_in(tmp_path), str(path), 12e-9) == pytest.approx(10.9e-9, abs=10e-12)
    write_first_table(path, None, 12e-9)
    with pytest.raises(blocks.SimulationError):
        loop.first_fb_edge(setup_in(tmp_path), str(path), 12e-9)
    write_first_table(path, 10.9e-9, 11e-9)
    with pytest.raises(blocks.SimulationError):
        loop.first_fb_edge(setup_in(tmp_path), str(path), 12e-9)


# Short transistor run

def write_transistor_table(path, step=-430e-12, settle=0.05, slip=None, vctrl_slope=-1e6, cycles=10):
    """A loop.txt of a loop correcting its step, with 32 oscillator cycles in every FB period.

    slip drops one oscillator cycle from that FB period.
    """
    period = 1 / FREF
    first = 6e-9
    reference = first + np.arange(cycles + 1) * period
    error = step * (1 - settle) ** np.arange(cycles + 1)
    feedback = np.concatenate(([reference[0] + error[0] - period], reference + error))
    stop = reference[-1] + 0.5 * period
    time = np.linspace(0, stop, 60001)

    # Oscillator phase runs 32 cycles an FB period, less one in the slipped period
    counts = np.full(len(feedback) - 1, 32.0)
    if slip is not None:
        counts[slip] = 31.0
    marks = np.concatenate(([0.0], np.cumsum(counts)))
    start = feedback[0] - period
    phase = np.interp(time, np.concatenate(([start], feedback, [feedback[-1] + period])),
                      np.concatenate(([-32.0], marks, [marks[-1] + 32.0])))
    vout = 0.3 * np.sin(2 * np.pi * (phase - 0.25))

    ref = np.interp(time, *zip(*clock_points(reference, period)))
    fb = np.interp(time, *zip(*clock_points(feedback, period)))
    vctrl = 0.62 + vctrl_slope * np.clip(time - first, 0, None)
    with open(path, "w") as handle:
        handle.write(" time v(refck) v(fbck) v(xdut.vctrl) v(vdd) i(vdd) vout\n")
        for row in zip(time, ref, fb, vctrl, np.full_like(time, VDD), np.full_like(time, -15e-3), vout):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return stop


def test_transistor_run_counts_and_corrects(tmp_path):
    print("FB leading by 430 ps, 5% less each cycle, VCTRL falling")
    path = tmp_path / "loop.txt"
    stop = write_transistor_table(path)
    short = loop.transistor_figures(setup_in(tmp_path), str(path), stop)
    assert list(short["counts"]) == [32] * 11
    assert short["missing"] == 0
    assert loop.divider_ratio(short["counts"]) == 32
    assert short["right_sign"]
    assert short["error"][0] == pytest.approx(-430e-12, abs=0.5e-12)
    assert short["error"][-1] == pytest.approx(-430e-12 * 0.95 ** 10, abs=0.5e-12)
    assert short["power"] == pytest.approx(18e-3, rel=1e-3)
    assert short["vctrl_change"] == pytest.approx(-9 / FREF * 1e6, rel=1e-3)


def test_transistor_run_finds_a_lost_cycle(tmp_path):
    path = tmp_path / "loop.txt"
    stop = write_transistor_table(path, slip=4)
    counts = loop.transistor_figures(setup_in(tmp_path), str(path), stop)["counts"]
    assert list(counts) == [32] * 4 + [31] + [32] * 6
    assert loop.divider_ratio(counts) == 32


def test_divider_ratio_is_the_common_count():
    assert loop.divider_ratio([16, 16, 16, 17]) == 16
    assert loop.divider_ratio([33, 32, 32]) == 32
    with pytest.raises(measure.MeasureError):
        loop.divider_ratio([])
    with pytest.raises(measure.MeasureError):
        loop.divider_ratio([32, 0])


def test_transistor_run_wrong_sign(tmp_path):
    print("VCTRL rising while FB leads, then the error growing")
    path = tmp_path / "loop.txt"
    stop = write_transistor_table(path, vctrl_slope=1e6)
    assert not loop.transistor_figures(setup_in(tmp_path), str(path), stop)["right_sign"]
    stop = write_transistor_table(path, settle=-0.05)
    assert not loop.transistor_figures(setup_in(tmp_path), str(path), stop)["right_sign"]
    stop = write_transistor_table(path, step=430e-12, vctrl_slope=1e6)
    assert loop.transistor_figures(setup_in(tmp_path), str(path), stop)["right_sign"]


def test_transistor_run_too_short(tmp_path):
    path = tmp_path / "loop.txt"
    stop = write_transistor_table(path, cycles=8)
    with pytest.raises(blocks.SimulationError):
        loop.transistor_figures(setup_in(tmp_path), str(path), stop)
    with pytest.raises(blocks.SimulationError):
        loop.transistor_figures(setup_in(tmp_path), str(path), stop + 5e-9)


# Settling run

def test_settling_figures_lock_error_and_slip(tmp_path):
    print("settling run 7 ps off at the end, then one that slips")
    path = tmp_path / "settle.txt"
    write_loop_table(path, lambda times: -430e-12 * np.exp(-times / 50e-9) + 7e-12)
    text = path.read_text().replace("v(xdut.vctrl)", "v(vctrl)")
    path.write_text(text)
    lock_error, trajectory = loop.settling_figures(setup_in(tmp_path), str(path))
    assert lock_error == pytest.approx(7e-12, abs=0.2e-12)
    assert trajectory[0] == pytest.approx(-430e-12 * np.exp(-2e-9 / 50e-9) + 7e-12, abs=0.5e-12)
    assert os.path.exists(tmp_path / "settle_phase.txt")

    # A last reference edge 1 ps before the end, its FB edge after it
    write_loop_table(path, lambda times: np.full_like(times, 2.5e-12), last=loop.STOP - 1e-12)
    path.write_text(path.read_text().replace("v(xdut.vctrl)", "v(vctrl)"))
    lock_error, _ = loop.settling_figures(setup_in(tmp_path), str(path))
    assert lock_error == pytest.approx(2.5e-12, abs=0.2e-12)

    # Slow FB leaves reference edges with no FB edge near them
    period = 1 / FREF
    reference = np.arange(2e-9, loop.STOP - period, period)
    feedback = np.arange(2.1e-9, loop.STOP - period, 1.3 * period)
    time = np.linspace(0, loop.STOP, 200001)
    ref = np.interp(time, *zip(*clock_points(reference, period)))
    fb = np.interp(time, *zip(*clock_points(feedback, 1.3 * period)))
    with open(path, "w") as handle:
        handle.write(" time v(refck) v(fbck) v(vctrl)\n")
        for row in zip(time, ref, fb, np.full_like(time, 0.3)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    lock_error, _ = loop.settling_figures(setup_in(tmp_path), str(path))
    assert lock_error is None


# Agreement of the model with the two runs

def step_response(cycles, scale=1.0, late=0.0):
    index = np.arange(cycles)
    return -430e-12 * np.exp(-index / (15 * scale)) * np.cos(index / 12) + late * (index > 20)


def test_model_agreement_takes_the_worse_comparison():
    print("model 10% of the step off the settling run after cycle 20, equal to the transistor run")
    settle = step_response(234)
    model = step_response(234, late=43e-12)
    transistor = step_response(11)
    assert loop.model_agreement(transistor, settle, model, 233) == pytest.approx(0.10, abs=1e-6)

    print("and the other way round: 12% off the transistor run in its ten cycles")
    transistor = step_response(11) + np.where(np.arange(11) == 5, 0.12 * 430e-12, 0.0)
    assert loop.model_agreement(transistor, settle, step_response(234), 233) == pytest.approx(0.12, rel=0.01)


def test_model_agreement_of_a_slower_model():
    settle = step_response(234)
    slower = step_response(234, scale=2.0)
    assert loop.model_agreement(settle[:11], settle, slower, 233) > 0.2


def test_model_agreement_needs_every_cycle():
    settle = step_response(234)
    with pytest.raises(measure.MeasureError):
        loop.model_agreement(settle[:11], settle, settle[:100], 233)
    with pytest.raises(measure.MeasureError):
        loop.model_agreement(settle[:8], settle, settle, 233)


def test_step_response_takes_out_the_baseline():
    # A baseline still settling by 2 ps, and a 5 ps step that overshoots by 1 ps on top of it
    baseline = np.array([3.0, 2.5, 2.0, 1.5, 1.2, 1.0]) * 1e-12
    step = np.array([5.0, 2.0, -1.0, -0.5, 0.0, 0.0]) * 1e-12
    response = loop.step_response(baseline + step, baseline)
    assert np.allclose(response, step)
    assert measure.overshoot(response) == pytest.approx(0.2)


def test_step_response_rejects_runs_of_different_length():
    with pytest.raises(measure.MeasureError):
        loop.step_response(np.zeros(10), np.zeros(6))
    with pytest.raises(measure.MeasureError):
        loop.step_response(np.zeros(1), np.zeros(1))
