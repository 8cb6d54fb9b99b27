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


def write_loop_table(path, error, current=-20e-3, stop=loop.STOP):
    """A loop.txt with reference edges every period and FB offset by error."""
    period = 1 / FREF
    reference = np.arange(2e-9, stop - period, period)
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
    spike = loop.STOP - 20 * period

    def error(times):
        value = 400e-12 * np.exp(-times / 100e-9) + 3e-12
        value[np.argmin(np.abs(times - spike))] = -14e-12
        return value

    path = tmp_path / "loop.txt"
    write_loop_table(path, error)
    lock_error, power, trajectory = loop.lock_figures(setup_in(tmp_path), str(path))
    assert lock_error == pytest.approx(14e-12, abs=0.2e-12)
    assert power == pytest.approx(24e-3, rel=1e-3)
    assert trajectory[0] == pytest.approx(400e-12 * np.exp(-2e-9 / 100e-9) + 3e-12, abs=0.5e-12)
    assert os.path.exists(tmp_path / "phase.txt")


def test_lock_figures_sign_of_power_and_late_error(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop_table(path, lambda times: np.where(times > 0.9e-6, 30e-12, 0.0), current=-10e-3)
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
    deck = loop.loop_deck(setup_in(tmp_path), 10, 0.6255, 4.9e-9)
    assert "XDUT ref en b3 b2 b1 b0 icp1 icp0 force ckp ckn refck fbck vdd 0 txpll" in deck
    assert "RREF ref_s ref 50" in deck
    assert "pulse(0 1.2 4.9e-09 100p 100p" in deck
    assert "v(xdut.vctrl)=0.6255" in deck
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
    assert loop.main(["loop.py", "model"]) == 2
