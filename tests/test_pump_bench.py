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
# puts the zero of the net charge at the point's skew.
CIRCUIT = """synthetic detector and pump
.param period=4.266667n skew=0 point=1 start=0.5n
.param iu={up} id={down} w={width} edge={edge}
.param z={{point==0 ? {z0} : point==1 ? {z1} : {z2}}}
.param packet={packet}
.param tr={{start}} tf={{start+skew}} tend={{max(start, start+skew)+w}} tp1={{start+2n}} tp2={{start+2.2n}}
vdd vdd 0 1.2
vctrl vctrl 0 0.6
vsense pump vctrl 0
bpump 0 pump i = {{iu}}*min(1, max(0, (time-{{tr}})/{{edge}}))*min(1, max(0, ({{tend}}-time)/{{edge}}))
+ - {{id}}*min(1, max(0, (time-{{tf}})/{{edge}}))*min(1, max(0, ({{tend}}-time)/{{edge}}))
+ + {{packet/(200e-12-edge)}}*min(1, max(0, (time-{{tp1}})/{{edge}}))*min(1, max(0, ({{tp2}}-time)/{{edge}}))
bup up 0 v = 1.2*min(1, max(0, (time-{{tr}})/{{edge}}))*min(1, max(0, ({{tend}}-time)/{{edge}}))
bdn dn 0 v = 1.2*min(1, max(0, (time-{{tf}})/{{edge}}))*min(1, max(0, ({{tend}}-time)/{{edge}}))
rup up 0 1meg
rdn dn 0 1meg
"""


def bench_control():
    text = open(BENCH).read()
    start, stop = text.index(".control"), text.index(".endc")
    return text[start:stop + len(".endc")]


def run_bench(tmp_path, zeros, packet=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    z0, z1, z2 = zeros

    # Q(s) is (iu - id) (w - edge) plus iu s above zero skew or id s below it, so this packet puts its zero at z
    packet = packet or "{-(iu-id)*(w-edge) - (z > 0 ? iu : id)*z}"
    circuit = CIRCUIT.format(up=UP, down=DOWN, width=WIDTH, edge=EDGE, z0=z0, z1=z1, z2=z2, packet=packet)
    deck = tmp_path / "bench.sp"
    deck.write_text(circuit + bench_control() + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)\s*$", output, re.MULTILINE):
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError:
            pass
    return figures, output


def test_gain_and_zero_at_each_point(tmp_path):
    print("100 uA up, 90 uA down, zeros at +20, -12 and +8 ps")
    figures, output = run_bench(tmp_path, (20e-12, -12e-12, 8e-12))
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
    figures, _ = run_bench(tmp_path, zeros)
    assert figures["spe_ps"][0] == pytest.approx(25, abs=0.2)
    assert len(figures["gain_ratio"]) == 3


def test_no_zero_fails(tmp_path):
    print("100 fC of net charge at every skew, no zero to find")
    figures, output = run_bench(tmp_path, (0, 0, 0), packet="100f")
    assert "gain_ratio" not in figures
    assert "spe_ps" not in figures
    assert "no zero of the net charge" in output
