# Crossing corner driver tests

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import crossings  # noqa: E402

LIMITS = """
kind = "models"

[[spec]]
name = "range_low"
figure = "vco.fmin_ghz"
max = 7.2
unit = "GHz"

[[spec]]
name = "range_high"
figure = "vco.fmax_ghz"
min = 7.5
unit = "GHz"

[[spec]]
name = "detector_gain"
figure = "pump.gain_ratio"
min = 0.8
max = 1.25

[[spec]]
name = "static_phase_error"
figure = "pump.spe_ps"
max = 25
samples = 30

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 36
corners = ["tt"]
"""


@pytest.fixture
def rows(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return crossings.load_rows([path], ["vco", "pump"])


def row_named(rows, name):
    return next(row for row in rows if row["name"] == name)


def test_figures_read_from_log_lines():
    print("reading figures from a deck's log")
    text = ("Doing analysis at TEMP = -40.000000\n"
            "i_up = 8.6269e-05 from= 1.93e-09 to= 2.33e-09\n"
            "gain_ratio = 1.0404e+00\n"
            "  gain_ratio = 1.0515e+00\n"
            "fmax_ghz = 11.062\n"
            "kvco_mhz_per_v = nan\n"
            "spe_ps = 9.3.1\n")
    figures = crossings.read_figures(text)
    assert figures["i_up"] == [pytest.approx(8.6269e-05)]
    assert figures["gain_ratio"] == [pytest.approx(1.0404), pytest.approx(1.0515)]
    assert figures["fmax_ghz"] == [pytest.approx(11.062)]
    assert figures["kvco_mhz_per_v"] == [None]
    assert figures["spe_ps"] == [None]
    assert "Doing" not in figures


def test_rows_of_the_benches(rows):
    print("loading rows, with mismatch and single-corner rows not judged")
    assert {row["name"] for row in rows} == {"range_low", "range_high", "detector_gain", "static_phase_error"}
    assert row_named(rows, "static_phase_error")["skip"]
    assert not row_named(rows, "range_low")["skip"]
    assert row_named(rows, "range_high")["min"] == 7.5 and row_named(rows, "range_high")["max"] is None


def test_row_without_limit_fails(tmp_path):
    print("a row with no limit must fail")
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "open"\nfigure = "vco.fmin_ghz"\n')
    with pytest.raises(crossings.CrossingError):
        crossings.load_rows([path], ["vco"])


def test_judge_each_value_in_both_orders(rows):
    print("judging every printed value against min and max, in either order")
    gain = row_named(rows, "detector_gain")
    assert crossings.judge([1.0, 1.1], gain) == "meets"
    assert crossings.judge([1.0, 1.3], gain) == "misses"
    assert crossings.judge([1.3, 1.0], gain) == "misses"
    assert crossings.judge([0.7, 1.0], gain) == "misses"
    assert crossings.judge([1.0, 0.7], gain) == "misses"

    # A max row and a min row must not swap
    assert crossings.judge([7.1], row_named(rows, "range_low")) == "meets"
    assert crossings.judge([7.3], row_named(rows, "range_low")) == "misses"
    assert crossings.judge([7.6], row_named(rows, "range_high")) == "meets"
    assert crossings.judge([7.4], row_named(rows, "range_high")) == "misses"


def test_missing_or_garbled_figure_fails(rows):
    print("a missing or garbled figure is a failure, never a pass")
    gain = row_named(rows, "detector_gain")
    assert crossings.judge([], gain) == "missing"
    assert crossings.judge([1.0, None], gain) == "unparsed"


def good_run(figures):
    return {"exit": 0, "cpu_s": 10.0, "wall_s": 10.0, "fault": "", "figures": figures}


def vco_figures(**changed):
    figures = {name: [1.0] for name in crossings.REPORTED["vco"]}
    figures.update({"fmin_ghz": [6.5], "fmax_ghz": [8.1]})
    figures.update(changed)
    return figures


def test_table_passes_and_fails(rows):
    print("tabulating runs: a met run, a missed row, a missing figure and a crashed run")
    vco_rows = [row for row in rows if row["bench"] == "vco"]
    lines, failures = crossings.tabulate(["vco"], ["slow_cold"], vco_rows,
                                         {("vco", "slow_cold"): good_run(vco_figures())})
    assert failures == []
    verdicts = {line[5]: line[7] for line in lines if line[5]}
    assert verdicts == {"range_low": "meets", "range_high": "meets"}

    _, failures = crossings.tabulate(["vco"], ["slow_cold"], vco_rows,
                                     {("vco", "slow_cold"): good_run(vco_figures(fmax_ghz=[7.45]))})
    assert len(failures) == 1 and "range_high misses" in failures[0]

    figures = vco_figures()
    del figures["fmin_ghz"]
    _, failures = crossings.tabulate(["vco"], ["slow_cold"], vco_rows, {("vco", "slow_cold"): good_run(figures)})
    assert any("range_low missing" in failure for failure in failures)

    figures = vco_figures(reach_steps=[None])
    _, failures = crossings.tabulate(["vco"], ["slow_cold"], vco_rows, {("vco", "slow_cold"): good_run(figures)})
    assert failures == ["vco at slow_cold: reach_steps unparsed"]

    crashed = {"exit": 1, "cpu_s": 5.0, "wall_s": 5.0, "fault": "signoff exited 1", "figures": {}}
    lines, failures = crossings.tabulate(["vco"], ["slow_cold"], vco_rows, {("vco", "slow_cold"): crashed})
    assert failures == ["vco at slow_cold: run failed (signoff exited 1)"]
    assert all(line[7] == "run failed" for line in lines)


def test_saved_run_status(tmp_path):
    print("reading saved runs: not run, crashed, and one with figures")
    assert crossings.read_run(tmp_path / "none")["fault"] == "not run"

    folder = tmp_path / "crashed"
    folder.mkdir()
    (folder / "status.json").write_text(json.dumps({"command": "c", "exit": 1, "cpu_s": 1.0, "wall_s": 1.0}))
    (folder / "signoff.log").write_text("vco slow_cold: ngspice: timestep too small\n")
    assert crossings.read_run(folder)["fault"].startswith("signoff exited 1")

    folder = tmp_path / "ran"
    folder.mkdir()
    (folder / "status.json").write_text(json.dumps({"command": "c", "exit": 0, "cpu_s": 1.0, "wall_s": 1.0}))
    (folder / "run.log").write_text("fmin_ghz = 6.5\n")
    (folder / "post.log").write_text("fmax_ghz = 8.1\n")
    result = crossings.read_run(folder)
    assert result["fault"] == ""
    assert result["figures"] == {"fmin_ghz": [6.5], "fmax_ghz": [8.1]}

    (folder / "run.log").unlink()
    (folder / "post.log").unlink()
    assert crossings.read_run(folder)["fault"] == "no log"
