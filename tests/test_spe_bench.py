# Static phase error bench on the synthetic detector and pump of the pump bench's tests

import os
import re

import pytest

from test_pump_bench import BROKEN, ROOT, cube_root_charge, run_bench

BENCH = os.path.join(ROOT, "benches", "spe.sp")


def test_zero_at_each_point(tmp_path):
    print("100 uA up, 90 uA down, zeros at +20, -12 and +8 ps")
    figures, output, status = run_bench(tmp_path, (20e-12, -12e-12, 8e-12), bench=BENCH)
    assert status == 0, output[-2000:]
    assert "Error" not in output, output[-2000:]
    assert figures["spe_low_ps"][0] == pytest.approx(20, abs=0.2)
    assert figures["spe_mid_ps"][0] == pytest.approx(-12, abs=0.2)
    assert figures["spe_high_ps"][0] == pytest.approx(8, abs=0.2)
    assert figures["spe_ps"] == pytest.approx([20], abs=0.2)

    # Three secant steps at most a point on a straight charge curve
    runs = int(re.search(r"^spe: (\d+) charge runs$", output, re.MULTILINE)[1])
    assert runs <= 9


@pytest.mark.parametrize("zeros", [(-25e-12, 6e-12, 10e-12), (10e-12, 6e-12, -25e-12), (3e-12, -17e-12, 9e-12)])
def test_worst_zero_in_any_order(tmp_path, zeros):
    worst = max(abs(zero) for zero in zeros) * 1e12
    print(f"zeros at {[round(zero * 1e12) for zero in zeros]} ps, worst {worst:.0f} ps")
    figures, output, status = run_bench(tmp_path, zeros, bench=BENCH)
    assert status == 0, output[-2000:]
    assert figures["spe_ps"] == pytest.approx([worst], abs=0.2)


def test_matched_pump_near_zero(tmp_path):
    print("100 uA up and down, zeros at +0.3, -0.5 and +0.8 ps")
    figures, output, status = run_bench(tmp_path, (0.3e-12, -0.5e-12, 0.8e-12), bench=BENCH, up=100e-6, down=100e-6)
    assert status == 0, output[-2000:]
    assert figures["spe_low_ps"][0] == pytest.approx(0.3, abs=0.1)
    assert figures["spe_mid_ps"][0] == pytest.approx(-0.5, abs=0.1)
    assert figures["spe_high_ps"][0] == pytest.approx(0.8, abs=0.1)
    assert figures["spe_ps"] == pytest.approx([0.8], abs=0.1)


def test_no_zero_fails(tmp_path):
    print("100 fC of net charge at every skew, no zero to find")
    figures, output, status = run_bench(tmp_path, (0, 0, 0), bench=BENCH, packet="100f")
    assert status != 0
    assert re.search(r"^spe: first step of \S+ ps at point 0, the charge is far from zero$", output, re.MULTILINE)
    assert "spe_ps" not in figures


def test_falling_charge_fails(tmp_path):
    print("charge that falls with skew at point 1")
    falling = "(point==1 ? -2 : 0)*(" + \
        "{iu}*min(1, max(0, (time-{start})/{edge}))" \
        "*min(1, max(0, (max({start}, {start}+1e-12*v(skew))+{w}-time)/{edge}))" \
        " - {id}*min(1, max(0, (time-{start}-1e-12*v(skew))/{edge}))" \
        "*min(1, max(0, (max({start}, {start}+1e-12*v(skew))+{w}-time)/{edge})))"
    figures, output, status = run_bench(tmp_path, (6e-12, 4e-12, 2e-12), bench=BENCH, fault=falling)
    assert status != 0
    assert re.search(r"^spe: net charge does not rise with skew at point 1$", output, re.MULTILINE), output[-2000:]
    assert "spe_ps" not in figures


def test_unsettled_search_fails(tmp_path):
    print("net charge on the cube root of the skew alone")
    figures, output, status = run_bench(tmp_path, (0, 0, 0), bench=BENCH, up=0, down=0, fault=cube_root_charge(0))
    assert status != 0
    assert re.search(r"^spe: zero of the net charge not found in 6 runs at point 0$", output, re.MULTILINE), \
        output[-2000:]
    assert "spe_ps" not in figures


GARBLED = [
    ("every charge run at point 2", f"(point==2 ? {BROKEN} : 0)", r"charge run at skew \S+ ps failed at point 2"),
    ("the second run at point 0", f"(point==0 && v(skew)>2 ? {BROKEN} : 0)", r"charge run at skew \S+ ps failed at point 0"),
]


@pytest.mark.parametrize("garble, fault, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_point_fails(tmp_path, garble, fault, message):
    print(f"{garble} garbled")
    figures, output, status = run_bench(tmp_path, (6e-12, -4e-12, 11e-12), bench=BENCH, fault=fault)
    assert status != 0
    assert re.search(r"^spe: " + message + "$", output, re.MULTILINE), output[-2000:]
    for name in ("spe_ps", "spe_low_ps", "spe_mid_ps", "spe_high_ps"):
        assert name not in figures
