# Phase condition of LOCK in Icarus

import os
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_lock_needs_the_phase_condition():
    for tool in ("make", "iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    print("running make logic-phase: pulses of 200 ps must lock, pulses of 550 ps must not")
    result = subprocess.run(["make", "-s", "logic-phase"], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("pass") == 2
    assert "LOCK expected" in result.stdout and "LOCK not expected" in result.stdout
