# Bring-up program tests

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PROGRAM = os.path.join(ROOT, "bringup", "txpll_bringup")

EXIT_ERROR, EXIT_USAGE, EXIT_CAL_FAIL = 1, 2, 3


def log(message):
    print(message, file=sys.stderr, flush=True)


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    """Program built with g++, and the oscillator and logic built once for the module."""
    log("bring-up: building the program")
    subprocess.run(["make", "-C", os.path.join(ROOT, "bringup")], check=True, capture_output=True)
    directory = tmp_path_factory.mktemp("models")
    log("bring-up: building the oscillator and the logic")
    subprocess.run([sys.executable, os.path.join(ROOT, "bringup", "prepare.py"), str(directory)], check=True)
    return str(directory)


def bringup(arguments, models=None, run_dir=None):
    command = [PROGRAM] + arguments
    if models:
        command += ["--models", models]
    if run_dir:
        command += ["--run-dir", str(run_dir)]
    log("bring-up: " + " ".join(arguments))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def result_line(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("result:")]
    assert len(lines) == 1, stdout
    return lines[0]


# Command line

@pytest.mark.parametrize("arguments, message", [
    (["--fref-mhz", "234.375", "--cycles", "1000", "--speed", "2"], "unknown option '--speed'"),
    (["--fref-mhz", "5000", "--cycles", "1000"], "outside 100 to 300 MHz"),
    (["--fref-mhz", "0.19", "--cycles", "1000"], "outside 100 to 300 MHz"),
    (["--fref-mhz", "190MHz", "--cycles", "1000"], "is not a number"),
    (["--fref-mhz", "190", "--cycles", "20e-6"], "not a whole number"),
    (["--fref-mhz", "190", "--cycles", "50"], "outside 100 to 200000"),
    (["--fref-mhz", "190"], "--cycles is required"),
    (["--cycles", "1000"], "--fref-mhz is required"),
    (["--fref-mhz", "190", "--cycles", "1000", "--stop-reference-after", "1000"], "must be less than"),
    (["--fref-mhz", "190", "--cycles", "1000", "--include", "tests/cases/none.inc"], "no parameter include"),
    (["--fref-mhz", "190", "--cycles", "1000", "--deck", "tests/cases/none.sp"], "no model deck"),
])
def test_bad_command_line_fails(models, arguments, message):
    status, _, error = bringup(arguments)
    assert status == EXIT_USAGE
    assert message in error


def test_models_not_built_fails(tmp_path):
    status, _, error = bringup(["--fref-mhz", "234.375", "--cycles", "1000"], models=str(tmp_path / "none"))
    assert status == EXIT_ERROR
    assert "build the models first" in error


def test_garbled_include_fails(models, tmp_path):
    status, _, error = bringup(["--fref-mhz", "200", "--cycles", "100", "--include",
                                os.path.join(CASES, "bringup_garbled.inc")], models, tmp_path)
    assert status == EXIT_ERROR
    assert "garbled value '200e6MHz'" in error


# Host against a bus with no register block behind it

def test_wrong_id_stops(models, tmp_path):
    status, stdout, _ = bringup(["--fref-mhz", "200", "--cycles", "150",
                                 "--deck", os.path.join(CASES, "bringup_bus.sp"),
                                 "--include", os.path.join(CASES, "bringup_floating_bus.inc")], models, tmp_path)
    assert status == EXIT_ERROR
    assert "ID reads 0x00, not 0xA7" in result_line(stdout)
    assert "write" not in stdout


def test_register_read_back_checked(models, tmp_path):
    status, stdout, _ = bringup(["--fref-mhz", "200", "--cycles", "150",
                                 "--deck", os.path.join(CASES, "bringup_bus.sp"),
                                 "--include", os.path.join(CASES, "bringup_stuck_bus.inc")], models, tmp_path)
    assert status == EXIT_ERROR
    assert "CTRL reads back 0x07 after a write of 0x09" in result_line(stdout)


def test_ngspice_error_fails(models, tmp_path):
    status, _, error = bringup(["--fref-mhz", "200", "--cycles", "150",
                                "--deck", os.path.join(CASES, "bringup_broken.sp"),
                                "--include", os.path.join(CASES, "bringup_floating_bus.inc")], models, tmp_path)
    assert status == EXIT_ERROR
    assert "ngspice" in error


def test_deck_without_host_section_fails(models, tmp_path):
    deck = tmp_path / "no_clock.sp"
    with open(os.path.join(CASES, "bringup_bus.sp")) as handle:
        deck.write_text(handle.read().replace("VCLK host_clk", "VCLK other_clk"))
    status, stdout, _ = bringup(["--fref-mhz", "200", "--cycles", "150", "--deck", str(deck),
                                 "--include", os.path.join(CASES, "bringup_stuck_bus.inc")], models, tmp_path / "run")
    assert status == EXIT_ERROR
    assert "no vector host_clk" in result_line(stdout)


# Model runs

def test_no_ctrl_clk_fails(models, tmp_path):
    """A reference that stops before the reset release leaves the logic without a clock."""
    status, stdout, _ = bringup(["--fref-mhz", "234.375", "--cycles", "100", "--stop-reference-after", "1"],
                                models, tmp_path)
    assert status == EXIT_ERROR
    assert "no CTRL_CLK edge" in result_line(stdout)


def test_cal_fail_at_190_mhz(models, tmp_path):
    """No band reaches 32 x 190 MHz: CAL_FAIL, band 0, loop open (about 30 CPU s)."""
    status, stdout, _ = bringup(["--fref-mhz", "190", "--cycles", "3400"], models, tmp_path)
    assert status == EXIT_CAL_FAIL, stdout
    assert re.search(r"read  ID\s+0xA7", stdout)

    # Settings in the register map's order before the first STATUS poll
    writes = re.findall(r"write (\w+)\s+0x([0-9A-F]{2})", stdout)
    assert writes == [("CTRL", "09"), ("STATUS", "02"), ("BAND", "00"), ("ICP", "01"), ("CAL_MARGIN", "02"),
                      ("LOCK_CFG", "54")]

    # Band 0 counts 256 x f0 / (32 x 190 MHz), about 290 with the typical include
    line = result_line(stdout)
    match = re.search(r"CAL_FAIL ([\d.]+) us from reset release, band (\d+), last search window counted (\d+)", line)
    assert match, line
    fail_us, band, count = float(match.group(1)), int(match.group(2)), int(match.group(3))
    assert band == 0
    assert 280 <= count <= 290
    assert 14.5 < fail_us < 16.5
    assert "loop open (model: FORCE high, pump off" in line
    assert "LOCK" not in re.sub(r"LOCK low|LOCK_CFG", "", stdout)


def nearest_band(fref_mhz):
    """Band whose VMID frequency in the typical include lies nearest 32 x fref."""
    with open(os.path.join(ROOT, "model", "typical.inc")) as handle:
        table = dict(re.findall(r"^\.param f(\d+)=(\S+)$", handle.read(), re.MULTILINE))
    assert sorted(int(band) for band in table) == list(range(16))
    return min(range(16), key=lambda band: abs(float(table[str(band)]) - 32 * fref_mhz * 1e6))


@pytest.mark.parametrize("fref_mhz, cycles", [(234.375, 4000), (225, 3600)])
def test_lock(models, tmp_path, fref_mhz, cycles):
    """Both ends of the reference range lock within 20 us (about 30 CPU s each)."""
    status, stdout, _ = bringup(["--fref-mhz", str(fref_mhz), "--cycles", str(cycles)], models, tmp_path)
    assert status == 0, stdout
    assert re.search(r"read  ID\s+0xA7", stdout)

    # Verdict with band, lock window count and lock time, held to the end of the run
    line = result_line(stdout)
    match = re.search(r"locked, band (\d+), count (\d+) of (\d+), lock time ([\d.]+) us from reset release, "
                      r"held to ([\d.]+) us$", line)
    assert match, line
    band, count, window = int(match.group(1)), int(match.group(2)), int(match.group(3))
    lock_us, held_us = float(match.group(4)), float(match.group(5))
    assert band == nearest_band(fref_mhz)
    assert (count, window) == (32, 32)
    assert held_us == pytest.approx(cycles / fref_mhz, abs=0.05)

    # The sequencer's wait and four search windows take 2400 reference cycles before the pump is enabled
    assert 2400 / fref_mhz < lock_us < 20
    assert f"LOCK, {lock_us:.3f} us from reset release" in stdout
    assert f"band {band}, count 32 in the last window of 32 control cycles" in stdout
