# Pump bench measurement on a synthetic detector and pump

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "pump.sp")

UP = 100e-6
DOWN = 90e-6
WIDTH = 150e-12
EDGE = 20e-12

# An ideal detector and pump: UP from the REF edge and DN from the FB edge, both
# ending WIDTH after the later one, with linear edges, and a fixed packet that
# puts the zero of the net charge at the point's skew. FB's delay is the voltage
# of skew in picoseconds, as in the benches. A fault term can be added to the
# pump current and the height of UP changed to garble a point.
CIRCUIT = """synthetic detector and pump
.param period=4.266667n point=1 start=0.2n
.param iu={up} id={down} w={width} edge={edge}
.param z={{point==0 ? {z0} : point==1 ? {z1} : {z2}}}
.param packet={packet}
.param tp1={{start+0.6n}} tp2={{start+0.8n}} on={{start<1n ? 1 : 0}}
vskew skew 0 0
vdd vdd 0 1.2
vctrl vctrl 0 0.6
vsense pump vctrl 0
bpump 0 pump i = {fault} + {{iu}}*min(1, max(0, (time-{{start}})/{{edge}}))
+ *min(1, max(0, (max({{start}}, {{start}}+1e-12*v(skew))+{{w}}-time)/{{edge}}))
+ - {{id}}*min(1, max(0, (time-{{start}}-1e-12*v(skew))/{{edge}}))
+ *min(1, max(0, (max({{start}}, {{start}}+1e-12*v(skew))+{{w}}-time)/{{edge}}))
+ + {{on*packet/(200e-12-edge)}}*min(1, max(0, (time-{{tp1}})/{{edge}}))*min(1, max(0, ({{tp2}}-time)/{{edge}}))
bup up 0 v = {up_level}*min(1, max(0, (time-{{start}})/{{edge}}))
+ *min(1, max(0, (max({{start}}, {{start}}+1e-12*v(skew))+{{w}}-time)/{{edge}}))
bdn dn 0 v = 1.2*min(1, max(0, (time-{{start}}-1e-12*v(skew))/{{edge}}))
+ *min(1, max(0, (max({{start}}, {{start}}+1e-12*v(skew))+{{w}}-time)/{{edge}}))
rup up 0 1meg
rdn dn 0 1meg
"""

# Q(s) is (iu - id) (w - edge) plus iu s above zero skew or id s below it, so this packet puts its zero at z
PACKET = "{-(iu-id)*(w-edge) - (z > 0 ? iu : id)*z}"


def bench_control(bench):
    text = open(bench).read()
    start, stop = text.index(".control"), text.index(".endc")
    return text[start:stop + len(".endc")]


def run_bench(tmp_path, zeros, bench=BENCH, packet=None, up=UP, down=DOWN, fault="0", up_level="1.2"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    z0, z1, z2 = zeros
    circuit = CIRCUIT.format(up=up, down=down, width=WIDTH, edge=EDGE, z0=z0, z1=z1, z2=z2,
                             packet=packet or PACKET, fault=fault, up_level=up_level)
    deck = tmp_path / "bench.sp"
    deck.write_text(circuit + bench_control(bench) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)\s*$", output, re.MULTILINE):
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError:
            pass
    return figures, output, result.returncode


def test_gain_and_zero_at_each_point(tmp_path):
    print("100 uA up, 90 uA down, zeros at +20, -12 and +8 ps")
    figures, output, status = run_bench(tmp_path, (20e-12, -12e-12, 8e-12))
    assert status == 0, output[-2000:]
    assert "Error" not in output, output[-2000:]

    # Above zero skew the up pulse grows, below it the down pulse
    mean = (UP + DOWN) / 2
    assert figures["gain_ratio"] == pytest.approx([UP / mean, DOWN / mean, UP / mean], rel=1e-2)
    assert figures["spe_low_ps"][0] == pytest.approx(20, abs=0.2)
    assert figures["spe_mid_ps"][0] == pytest.approx(-12, abs=0.2)
    assert figures["spe_high_ps"][0] == pytest.approx(8, abs=0.2)
    assert figures["spe_ps"][0] == pytest.approx(20, abs=0.2)
    assert figures["iup_ua"][0] == pytest.approx(100, rel=1e-3)
    assert figures["idn_ua"][0] == pytest.approx(90, rel=1e-3)
    assert figures["mismatch_pct"][0] == pytest.approx(200 * 10 / 190, rel=1e-3)
    assert figures["overlap_ps"][0] == pytest.approx((WIDTH - EDGE) * 1e12, abs=1)


@pytest.mark.parametrize("zeros", [(-25e-12, 6e-12, 10e-12), (10e-12, 6e-12, -25e-12)])
def test_worst_zero_in_either_order(tmp_path, zeros):
    print(f"zeros at {[round(zero * 1e12) for zero in zeros]} ps, worst 25 ps")
    figures, _, _ = run_bench(tmp_path, zeros)
    assert figures["spe_ps"][0] == pytest.approx(25, abs=0.2)
    assert len(figures["gain_ratio"]) == 3


# Down current of each point, the worst mismatch at the first point or at the last
DOWN_BY_POINT = [("{point==0 ? 90e-6 : point==1 ? 96e-6 : 100e-6}", 200 * 10 / 190),
                 ("{point==0 ? 100e-6 : point==1 ? 96e-6 : 90e-6}", 200 * 10 / 190)]


@pytest.mark.parametrize("down, worst", DOWN_BY_POINT)
def test_worst_mismatch_in_either_order(tmp_path, down, worst):
    print(f"100 uA up, down {down} A, worst mismatch {worst:.2f}%")
    figures, output, status = run_bench(tmp_path, (6e-12, -4e-12, 11e-12), down=down)
    assert status == 0, output[-2000:]
    assert figures["mismatch_pct"] == pytest.approx([worst], rel=1e-3)
    assert figures["idn_ua"] == pytest.approx([96], rel=1e-3)
    assert figures["spe_ps"] == pytest.approx([11], abs=0.2)


# Net charge that follows the cube root of the skew from a zero at 8 ps, on which secant steps run away
def cube_root_charge(cancel):
    window = "min(1, max(0, (time-{tp1})/{edge}))*min(1, max(0, ({tp2}-time)/{edge}))/({tp2}-{tp1}-{edge})"
    return f"{{on}}*{window}*(0.11e-15*pwr(v(skew)-8, 1/3) - {cancel}*1e-16*v(skew))"


def test_unsettled_zero_fails(tmp_path):
    print("matched pump, net charge on the cube root of the skew")
    figures, output, status = run_bench(tmp_path, (0, 0, 0), up=100e-6, down=100e-6, fault=cube_root_charge(1))
    assert status != 0
    assert re.search(r"^pump: the zero of the net charge does not settle at point 0$", output, re.MULTILINE), \
        output[-2000:]
    assert "gain_ratio" not in figures
    assert "spe_ps" not in figures


def test_no_zero_fails(tmp_path):
    print("100 fC of net charge at every skew, no zero to find")
    figures, output, status = run_bench(tmp_path, (0, 0, 0), packet="100f")
    assert status != 0
    assert "gain_ratio" not in figures
    assert "spe_ps" not in figures
    assert "no zero of the net charge" in output


def test_matched_pump_reads_one(tmp_path):
    print("100 uA up and down, zeros at +6, -4 and +11 ps")
    figures, output, status = run_bench(tmp_path, (6e-12, -4e-12, 11e-12), up=100e-6, down=100e-6)
    assert status == 0, output[-2000:]
    assert "Error" not in output, output[-2000:]

    # The 2 ps steps read a 1 fC charge difference to within 1%, against 5% for the 100/90 pump
    assert len(figures["gain_ratio"]) == 3
    for gain in figures["gain_ratio"]:
        assert gain == pytest.approx(1, abs=0.015)
    assert figures["spe_low_ps"][0] == pytest.approx(6, abs=0.2)
    assert figures["spe_mid_ps"][0] == pytest.approx(-4, abs=0.2)
    assert figures["spe_high_ps"][0] == pytest.approx(11, abs=0.2)
    assert figures["spe_ps"][0] == pytest.approx(11, abs=0.2)
    assert figures["iup_ua"][0] == pytest.approx(100, rel=1e-3)
    assert figures["idn_ua"][0] == pytest.approx(100, rel=1e-3)
    assert figures["mismatch_pct"][0] == pytest.approx(0, abs=0.01)


# Each fault breaks the runs that it names with a current the simulator cannot evaluate, or keeps UP below
# the level at which the bench finds its edges.
BROKEN = "sqrt(-1)"
GARBLED = [
    ("every charge run at point 2", {"fault": f"(point==2 && start<1n ? {BROKEN} : 0)"},
     r"charge run at skew 0 failed at point 2"),
    ("charge runs with FB late at point 1", {"fault": f"(point==1 && start<1n && v(skew)>0.5 ? {BROKEN} : 0)"},
     r"charge run at skew \d\S* failed at point 1"),
    ("the upper gain run at point 0", {"fault": f"(point==0 && start<1n && v(skew)>8 ? {BROKEN} : 0)"},
     r"charge run at skew \d\S* failed at point 0"),
    ("long up pulse at point 0", {"fault": f"(point==0 && start>1n && v(skew)>0 ? {BROKEN} : 0)"},
     r"up current run failed at point 0"),
    ("long down pulse at point 1", {"fault": f"(point==1 && start>1n && v(skew)<0 ? {BROKEN} : 0)"},
     r"down current run failed at point 1"),
    ("UP at 0.5 V at point 1", {"up_level": "{point==1 ? 0.5 : 1.2}"},
     r"overlap pulse edges not found at point 1"),
]


@pytest.mark.parametrize("garble, change, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_point_fails(tmp_path, garble, change, message):
    print(f"matched pump, {garble} garbled")
    figures, output, status = run_bench(tmp_path, (6e-12, -4e-12, 11e-12), up=100e-6, down=100e-6, **change)
    assert status != 0
    assert re.search(r"^pump: " + message + "$", output, re.MULTILINE), output[-2000:]
    for name in ("gain_ratio", "spe_ps", "spe_low_ps", "iup_ua", "mismatch_pct", "overlap_ps"):
        assert name not in figures
