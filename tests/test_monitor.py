# VCTRL monitor parsing tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import blocks  # noqa: E402
import measure  # noqa: E402
import monitor  # noqa: E402

# Lines as ngspice prints them, with the meas results above the figures
OUTPUT = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
vhigh_set           =  6.868960e-01
vlow_set            =  5.123540e-01
isup_high           =  -4.394088e-06 from=  1.203000e-03 to=  1.204000e-03
vhigh_v = 0.686896
vlow_v = 0.512354
hysteresis_high_mv = 3.8924
"""


def test_thresholds_read():
    vhigh, vlow = monitor.parse_thresholds(OUTPUT, 1.2)
    assert vhigh == pytest.approx(0.686896)
    assert vlow == pytest.approx(0.512354)


def test_threshold_order_in_output_does_not_matter():
    lines = OUTPUT.splitlines()
    lines.reverse()
    assert monitor.parse_thresholds("\n".join(lines), 1.2) == pytest.approx((0.686896, 0.512354))


def test_meas_lines_are_not_figures():
    figures = monitor.read_figures(OUTPUT)
    assert "vhigh_set" not in figures
    assert figures["hysteresis_high_mv"] == pytest.approx(3.8924)


@pytest.mark.parametrize("name", ["vhigh_v", "vlow_v"])
def test_missing_threshold_fails(name):
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(name))
    with pytest.raises(measure.MeasureError):
        monitor.parse_thresholds(text, 1.2)


@pytest.mark.parametrize("value", ["0.68o", "nan", "inf"])
def test_garbled_threshold_fails(value):
    with pytest.raises(measure.MeasureError):
        monitor.parse_thresholds(OUTPUT.replace("vhigh_v = 0.686896", f"vhigh_v = {value}"), 1.2)


def test_swapped_thresholds_fail():
    with pytest.raises(measure.MeasureError):
        monitor.parse_thresholds("vhigh_v = 0.512354\nvlow_v = 0.686896\n", 1.2)


def test_thresholds_judged_at_the_run_supply():
    # At 1.4 V, VMID is 0.7 V, so both thresholds read below it
    with pytest.raises(measure.MeasureError):
        monitor.parse_thresholds(OUTPUT, 1.4)


def test_netlist_without_monitor_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt lpf VCTRL VSS\n.ends lpf\n")
    setup = blocks.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, 234.375e6)
    with pytest.raises(blocks.SimulationError):
        monitor.monitor_deck(setup)


def test_deck_uses_run_files(tmp_path):
    (tmp_path / "cells.spice").write_text(".SUBCKT vctrl_mon VCTRL EN VHIGH VLOW VDD VSS\n.ends\n")
    setup = blocks.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, 234.375e6)
    deck = monitor.monitor_deck(setup).splitlines()
    assert deck[1] == f".include {tmp_path / 'header.spice'}"
    assert deck[2] == f".include {tmp_path / 'cells.spice'}"
    assert any(line.startswith("xmon vctrl en vhigh vlow") for line in deck)


def test_sweep_cut_to_the_thresholds(tmp_path):
    print("VMID +-0.15 V at 0.5 mV/us: 0.6 ms ramps, the run 1.21 ms")
    (tmp_path / "cells.spice").write_text(".SUBCKT vctrl_mon VCTRL EN VHIGH VLOW VDD VSS\n.ends\n")
    setup = blocks.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, 234.375e6)
    full = monitor.monitor_deck(setup).splitlines()
    cut = monitor.monitor_deck(setup, 0.15).splitlines()
    assert monitor.SWEEP_PARAMETERS in full and monitor.SWEEP_RUN in full
    assert ".param vlo={vdd/2 - 0.15} vhi={vdd/2 + 0.15} tsettle=2e-06 tramp=0.0006" in cut
    assert "tran 10n 0.00121 0 0.25u" in cut
    assert "let slope = 0.3/tramp" in cut
    assert len(cut) == len(full)


def test_sweep_cut_fails_on_another_deck(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(".SUBCKT vctrl_mon VCTRL EN VHIGH VLOW VDD VSS\n.ends\n")
    (tmp_path / "deck.sp").write_text("* monitor\n.param vlo=0.2\n")
    monkeypatch.setattr(monitor, "DECK", str(tmp_path / "deck.sp"))
    setup = blocks.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, 234.375e6)
    with pytest.raises(blocks.SimulationError):
        monitor.monitor_deck(setup, 0.15)
