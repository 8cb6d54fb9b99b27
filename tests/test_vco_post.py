# Oscillator post-processing tests

import os
import random
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "vco_post.py")
VOLTAGES = (0.3, 0.45, 0.6, 0.75, 0.9)

# vgs vgd vds vgb vdb vsb of each device group
STRESS = {"pair": (1.1, 1.2, 1.3, 1.6, 1.8, 0.6), "varactor": (1.2, 1.2, 0.0, 1.5, 0.9, 0.9),
          "switch": (1.4, 1.55, 1.1, 0.1, 1.75, 1.7), "buffer": (1.4, 1.1, 0.8, 1.3, 1.2, 0.4),
          "tail": (0.7, 1.05, 1.5, 0.75, 1.55, 0.2), "mirror": (0.6, 0.45, 1.2, 1.25, 0.62, 0.3),
          "enable": (1.21, 1.19, 1.18, 1.22, 1.17, 0.01), "driver": (1.25, 0.65, 0.9, 1.26, 1.22, 0.61),
          "buffer_tail": (0.62, 0.4, 1.0, 0.63, 1.02, 0.0)}
DEVICES = {"xcore.xm1": "pair", "xcore.xm2": "pair",
           "xcore.xvarp1": "varactor", "xcore.xvarp2": "varactor", "xcore.xvarp3": "varactor",
           "xcore.xvarp4": "varactor", "xcore.xvarp5": "varactor",
           "xcore.xvarn1": "varactor", "xcore.xvarn2": "varactor", "xcore.xvarn3": "varactor",
           "xcore.xvarn4": "varactor", "xcore.xvarn5": "varactor",
           "xcore.xs0": "switch", "xcore.xs1": "switch", "xcore.xs2": "switch", "xcore.xs3": "switch",
           "xbuf.xm1": "buffer", "xbuf.xm2": "buffer",
           "xcore.xtail": "tail",
           "xcore.xdiode": "mirror", "xcore.xpassn": "mirror", "xcore.xpassp": "mirror", "xcore.xoff": "mirror",
           "xcore.xeni": "enable", "xcore.xenp": "enable",
           "xcore.xb0in": "driver", "xcore.xb0ip": "driver", "xcore.xb0bn": "driver", "xcore.xb0bp": "driver",
           "xcore.xb1in": "driver", "xcore.xb1ip": "driver", "xcore.xb1bn": "driver", "xcore.xb1bp": "driver",
           "xcore.xb2in": "driver", "xcore.xb2ip": "driver", "xcore.xb2bn": "driver", "xcore.xb2bp": "driver",
           "xcore.xb3in": "driver", "xcore.xb3ip": "driver", "xcore.xb3bn": "driver", "xcore.xb3bp": "driver",
           "xbuf.xtail": "buffer_tail", "xbuf.xdiode": "buffer_tail"}


def linear_band(band, vctrl, gain=400e6):
    return 6.8e9 + 80e6 * band + gain * (vctrl - 0.6)


def steady_stress(band, device):
    return STRESS[DEVICES[device]]


def steady_swing(band, vctrl):
    return 0.9


def table_lines(curve=linear_band, loads=(100e-15, 150e-15), power=(6e-3, 5e-3), stress=steady_stress,
                swing=steady_swing):
    lines = ["vdd 1.2"]
    for band in range(16):
        for vctrl in VOLTAGES:
            lines.append(f"freq {band} {vctrl} {curve(band, vctrl):.9e} {swing(band, vctrl):g}")
        for device, group in DEVICES.items():
            lines.append(f"stress {band} {group} {device} "
                         + " ".join(f"{value:g}" for value in stress(band, device)))
    lines.append(f"power {power[0]} {power[1]}")
    lines.append(f"load 0.3 {loads[0]}")
    lines.append(f"load 0.9 {loads[1]}")
    return lines


def point_line(lines, band, vctrl):
    return next(index for index, line in enumerate(lines) if line.startswith(f"freq {band} {vctrl} "))


def run_logged(tmp_path, lines):
    path = tmp_path / "vco_table.txt"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return result.returncode, values, result.stderr


def run(tmp_path, lines):
    code, values, _ = run_logged(tmp_path, lines)
    return code, values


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


def test_stress_peaks(tmp_path):
    code, values = run(tmp_path, table_lines())
    assert code == 0
    assert values["stress_pair_vgs_v"] == pytest.approx(1.1)
    assert values["stress_pair_vgd_v"] == pytest.approx(1.2)
    assert values["stress_pair_vds_v"] == pytest.approx(1.3)
    assert values["stress_pair_vgb_v"] == pytest.approx(1.6)
    assert values["stress_pair_vdb_v"] == pytest.approx(1.8)
    assert values["stress_varactor_vds_v"] == 0
    assert values["stress_switch_vgd_v"] == pytest.approx(1.55)
    assert values["stress_buffer_vgs_v"] == pytest.approx(1.4)


def test_stress_peaks_of_bias_and_logic(tmp_path):
    code, values = run(tmp_path, table_lines())
    assert code == 0
    assert values["stress_tail_vgd_v"] == pytest.approx(1.05)
    assert values["stress_tail_vds_v"] == pytest.approx(1.5)
    assert values["stress_tail_vdb_v"] == pytest.approx(1.55)
    assert values["stress_mirror_vgs_v"] == pytest.approx(0.6)
    assert values["stress_mirror_vgb_v"] == pytest.approx(1.25)
    assert values["stress_enable_vgs_v"] == pytest.approx(1.21)
    assert values["stress_enable_vgd_v"] == pytest.approx(1.19)
    assert values["stress_driver_vgb_v"] == pytest.approx(1.26)
    assert values["stress_driver_vdb_v"] == pytest.approx(1.22)
    assert values["stress_buffer_tail_vds_v"] == pytest.approx(1.0)
    assert values["stress_buffer_tail_vdb_v"] == pytest.approx(1.02)


def test_oxide_known_answer(tmp_path):
    # The pair's 1.6 V gate to bulk is the largest oxide voltage; its 1.8 V drain to bulk is no oxide voltage
    code, values = run(tmp_path, table_lines())
    assert code == 0
    assert values["stress_oxide_v"] == pytest.approx(1.6)


@pytest.mark.parametrize("order", [("xbuf.xm2", "xcore.xs3"), ("xcore.xs3", "xbuf.xm2")])
def test_oxide_worst_of_two_devices(tmp_path, order):
    # One device's gate to bulk in band 3, another's gate to drain in band 12, each above the rest
    def stress(band, device):
        values = list(STRESS[DEVICES[device]])
        if (band, device) == (3, order[0]):
            values[3] = 1.72
        if (band, device) == (12, order[1]):
            values[1] = 1.66
        return values
    code, values = run(tmp_path, table_lines(stress=stress))
    assert code == 0
    assert values["stress_oxide_v"] == pytest.approx(1.72)


@pytest.mark.parametrize("order", [("xcore.xtail", "xcore.xb2bp"), ("xcore.xb2bp", "xcore.xtail"),
                                   ("xbuf.xdiode", "xcore.xenp"), ("xcore.xenp", "xbuf.xdiode")])
def test_oxide_worst_in_bias_or_logic(tmp_path, order):
    # The largest gate-oxide voltage sits in a bias or logic device, the next largest in another
    def stress(band, device):
        values = list(STRESS[DEVICES[device]])
        if (band, device) == (5, order[0]):
            values[1] = 1.74
        if (band, device) == (11, order[1]):
            values[3] = 1.68
        return values
    code, values, log = run_logged(tmp_path, table_lines(stress=stress))
    assert code == 0
    assert values["stress_oxide_v"] == pytest.approx(1.74)
    assert values[f"stress_{DEVICES[order[0]]}_vgd_v"] == pytest.approx(1.74)
    assert values[f"stress_{DEVICES[order[1]]}_vgb_v"] == pytest.approx(1.68)
    assert f"vgd of {order[0]} in band 5" in log


@pytest.mark.parametrize("terminal", [0, 1, 3])
def test_oxide_counts_every_gate_pair(tmp_path, terminal):
    def stress(band, device):
        values = list(STRESS[DEVICES[device]])
        if (band, device) == (9, "xcore.xvarn4"):
            values[terminal] = 1.7
        return values
    code, values = run(tmp_path, table_lines(stress=stress))
    assert code == 0
    assert values["stress_oxide_v"] == pytest.approx(1.7)


def test_oxide_leaves_out_drain_and_bulk(tmp_path):
    # Drain to source and drain to bulk above every gate pair
    def stress(band, device):
        values = list(STRESS[DEVICES[device]])
        values[2], values[4], values[5] = 1.95, 1.9, 1.85
        return values
    code, values = run(tmp_path, table_lines(stress=stress))
    assert code == 0
    assert values["stress_oxide_v"] == pytest.approx(1.6)


@pytest.mark.parametrize("worst", [2, 12])
def test_stress_peak_from_any_band(tmp_path, worst):
    # Raise one band's pair above the rest, and another band's a little less
    def stress(band, device):
        values = list(STRESS[DEVICES[device]])
        if DEVICES[device] == "pair" and band in (worst, 14 - worst):
            values[2] = 1.9 if band == worst else 1.5
        return values
    code, values = run(tmp_path, table_lines(stress=stress))
    assert code == 0
    assert values["stress_pair_vds_v"] == pytest.approx(1.9)
    assert values["stress_switch_vds_v"] == pytest.approx(1.1)


@pytest.mark.parametrize("diffusions", [(1.75, 1.95), (1.95, 1.75)])
def test_stress_either_diffusion(tmp_path, diffusions):
    def stress(band, device):
        values = list(STRESS[DEVICES[device]])
        if DEVICES[device] == "switch":
            values[4:6] = diffusions
        return values
    code, values = run(tmp_path, table_lines(stress=stress))
    assert code == 0
    assert values["stress_switch_vdb_v"] == pytest.approx(1.95)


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
    lines[point_line(lines, 3, 0.45)] = bad
    code, values = run(tmp_path, lines)
    assert code != 0
    assert values == {}


def test_missing_band_fails(tmp_path):
    lines = [line for line in table_lines() if not line.startswith("freq 15 ")]
    code, _ = run(tmp_path, lines)
    assert code != 0


def test_failed_measurement_fails(tmp_path):
    lines = table_lines()
    lines[point_line(lines, 2, 0.45)] = "freq 2 0.45 -4.0e9 0.01"
    code, _ = run(tmp_path, lines)
    assert code != 0


def test_negative_load_fails(tmp_path):
    code, _ = run(tmp_path, table_lines(loads=(-100e-15, 150e-15)))
    assert code != 0


@pytest.mark.parametrize("device", ["xcore.xs2", "xbuf.xm1", "xcore.xtail", "xcore.xb3bp", "xbuf.xdiode"])
def test_missing_stress_line_fails(tmp_path, device):
    lines = [line for line in table_lines() if not line.startswith(f"stress 9 {DEVICES[device]} {device} ")]
    assert len(lines) == len(table_lines()) - 1
    code, values = run(tmp_path, lines)
    assert code != 0
    assert values == {}


@pytest.mark.parametrize("group", ["tail", "mirror", "enable", "driver", "buffer_tail"])
def test_missing_group_fails(tmp_path, group):
    lines = [line for line in table_lines() if not line.startswith(f"stress 7 {group} ")]
    assert len(lines) < len(table_lines())
    code, values = run(tmp_path, lines)
    assert code != 0
    assert values == {}


@pytest.mark.parametrize("bad", ["stress 4 pair xcore.xm1 1.1 1.2 -1 1.6 1.8 0.6",
                                 "stress 4 pair xcore.xm1 1.1 1.2 1.3 1.6 1.8",
                                 "stress 4 load xbuf.xrp 1.1 1.2 1.3 1.6 1.8 0.6",
                                 "stress 4 tail xcore.xoff 1.1 1.2 1.3 1.6 1.8 0.6",
                                 "stress 4 driver xcore.xtail 1.1 1.2 1.3 1.6 1.8 0.6",
                                 "stress 4 switch xcore.xm1 1.1 1.2 1.3 1.6 1.8 0.6",
                                 "stress 16 pair xcore.xm1 1.1 1.2 1.3 1.6 1.8 0.6",
                                 "stress 4 pair xcore.xm1 1.1 1.2 x 1.6 1.8 0.6",
                                 "stress 4 pair 1.1 1.2 1.3 1.6 1.8 0.6"])
def test_bad_stress_line_fails(tmp_path, bad):
    lines = table_lines()
    lines.append(bad)
    code, values = run(tmp_path, lines)
    assert code != 0
    assert values == {}


def test_least_swing(tmp_path):
    def swing(band, vctrl):
        return 0.8 + 0.02 * band + 0.1 * vctrl - (0.2 if (band, vctrl) == (6, 0.45) else 0)
    code, values = run(tmp_path, table_lines(swing=swing))
    assert code == 0
    assert values["swing_min_v"] == pytest.approx(0.765, abs=1e-6)


def test_failed_swing_fails(tmp_path):
    lines = table_lines()
    lines[point_line(lines, 5, 0.75)] = f"freq 5 0.75 {linear_band(5, 0.75):.9e} 0"
    code, values = run(tmp_path, lines)
    assert code != 0
    assert values == {}


@pytest.mark.parametrize("amplitude", [0.0001, 0.05, 0.099])
def test_tank_that_does_not_start_fails(tmp_path, amplitude):
    lines = table_lines()
    lines[point_line(lines, 0, 0.3)] = f"freq 0 0.3 {linear_band(0, 0.3):.9e} {amplitude:g}"
    code, values = run(tmp_path, lines)
    assert code != 0
    assert values == {}


def test_weak_but_running_tank_passes(tmp_path):
    def swing(band, vctrl):
        return 0.12 if band == 0 else 0.8
    code, values = run(tmp_path, table_lines(swing=swing))
    assert code == 0
    assert values["swing_min_v"] == pytest.approx(0.12, abs=1e-6)
