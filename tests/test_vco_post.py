# Oscillator post-processing tests

import os
import random
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "vco_post.py")
VOLTAGES = (0.3, 0.45, 0.6, 0.75, 0.9)


def linear_band(band, vctrl, gain=400e6):
    return 6.8e9 + 80e6 * band + gain * (vctrl - 0.6)


def table_lines(curve=linear_band, loads=(100e-15, 150e-15), power=(6e-3, 5e-3)):
    lines = ["vdd 1.2"]
    for band in range(16):
        for vctrl in VOLTAGES:
            lines.append(f"freq {band} {vctrl} {curve(band, vctrl):.9e} 0.9")
    lines.append(f"power {power[0]} {power[1]}")
    lines.append(f"load 0.3 {loads[0]}")
    lines.append(f"load 0.9 {loads[1]}")
    return lines


def run(tmp_path, lines):
    path = tmp_path / "vco_table.txt"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return result.returncode, values


def test_linear_curves(tmp_path):
    code, values = run(tmp_path, table_lines())
    assert code == 0
    assert values["fmin_ghz"] == pytest.approx(6.68, abs=1e-4)
    assert values["fmax_ghz"] == pytest.approx(8.12, abs=1e-4)
    assert values["overlap_pct"] == pytest.approx(200, abs=0.1)
    assert values["reach_steps"] == pytest.approx(1.5, abs=1e-3)
    assert values["kvco_mhz_per_v"] == pytest.approx(400, abs=0.5)
    assert values["monotonic"] == 1
    assert values["power_mw"] == pytest.approx(11, abs=1e-3)


def test_line_order_does_not_matter(tmp_path):
    lines = table_lines()
    random.Random(7).shuffle(lines)
    code, values = run(tmp_path, lines)
    assert code == 0
    assert values["fmin_ghz"] == pytest.approx(6.68, abs=1e-4)
    assert values["overlap_pct"] == pytest.approx(200, abs=0.1)


def test_swapped_bands_break_overlap(tmp_path):
    def swapped(band, vctrl):
        return linear_band({7: 8, 8: 7}.get(band, band), vctrl)
    code, values = run(tmp_path, table_lines(swapped))
    assert code == 0
    assert values["monotonic"] == 0
    assert values["overlap_pct"] == 0


@pytest.mark.parametrize("wide", [2, 12])
def test_least_overlap_is_found(tmp_path, wide):
    # Widen one step to 200 MHz, which leaves 40 MHz of overlap there
    def curve(band, vctrl):
        return linear_band(band, vctrl) + (120e6 if band > wide else 0)
    code, values = run(tmp_path, table_lines(curve))
    assert code == 0
    assert values["overlap_pct"] == pytest.approx(20, abs=0.1)


@pytest.mark.parametrize("gains", [(200e6, 400e6), (400e6, 200e6)])
def test_least_reach_either_side(tmp_path, gains):
    def curve(band, vctrl):
        gain = gains[0] if vctrl < 0.6 else gains[1]
        return 6.8e9 + 80e6 * band + gain * (vctrl - 0.6)
    code, values = run(tmp_path, table_lines(curve))
    assert code == 0
    assert values["reach_steps"] == pytest.approx(0.75, abs=1e-3)


def test_gain_taken_in_band_nearest_centre(tmp_path):
    def curve(band, vctrl):
        return linear_band(band, vctrl, gain=300e6 + 10e6 * band)
    code, values = run(tmp_path, table_lines(curve))
    assert code == 0
    assert values["kvco_band"] == 7
    assert values["kvco_mhz_per_v"] == pytest.approx(370, abs=0.5)


@pytest.mark.parametrize("loads", [(100e-15, 150e-15), (150e-15, 100e-15)])
def test_larger_load_reported(tmp_path, loads):
    code, values = run(tmp_path, table_lines(loads=loads))
    assert code == 0
    assert values["vctrl_load_ff"] == pytest.approx(150, abs=1e-3)
    assert values["vctrl_load_low_ff"] == pytest.approx(loads[0] * 1e15, abs=1e-3)
    assert values["vctrl_load_high_ff"] == pytest.approx(loads[1] * 1e15, abs=1e-3)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("bad", ["freq 3 0.45 7.0e9", "freq 3 0.45 seven 0.9", "load 0.3 nan", "clock 3"])
def test_garbled_line_fails(tmp_path, bad):
    lines = table_lines()
    lines[20] = bad
    code, values = run(tmp_path, lines)
    assert code != 0
    assert values == {}


def test_missing_band_fails(tmp_path):
    lines = [line for line in table_lines() if not line.startswith("freq 15 ")]
    code, _ = run(tmp_path, lines)
    assert code != 0


def test_failed_measurement_fails(tmp_path):
    lines = table_lines()
    lines[12] = "freq 2 0.45 -4.0e9 0.01"
    code, _ = run(tmp_path, lines)
    assert code != 0


def test_negative_load_fails(tmp_path):
    code, _ = run(tmp_path, table_lines(loads=(-100e-15, 150e-15)))
    assert code != 0
