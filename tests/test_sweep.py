# Reference sweep tests

import os
import sys
import types

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import sweep  # noqa: E402


def row(**values):
    base = {"corner": "tt", "fref_mhz": 225.0, "band": 6, "vctrl_v": 0.6651, "inside": True, "lock_us": 11.82,
            "track_margin_mv": 147.1, "error": ""}
    base.update(values)
    return base


def write_text(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


HEADER = ",".join(sweep.COLUMNS)


# References

def test_sixteen_references_from_end_to_end():
    print("16 references, 0.625 MHz apart, from 225 to 234.375 MHz")
    assert len(sweep.REFERENCES_MHZ) == 16
    assert sweep.REFERENCES_MHZ[0] == 225.0
    assert sweep.REFERENCES_MHZ[-1] == 234.375
    steps = {round(b - a, 9) for a, b in zip(sweep.REFERENCES_MHZ, sweep.REFERENCES_MHZ[1:])}
    assert steps == {0.625}


# Shared block runs

def test_shared_run_once_a_key_and_restored():
    print("a shared measurement runs once for each key other than the setup, and is restored on leaving")
    calls = []

    def measurement(setup, band, vctrl=0.6, temperature=None):
        calls.append((setup, band, vctrl, temperature))
        return {"frequency": [band * 1e9]}

    module = types.SimpleNamespace(measurement=measurement)
    with sweep.SharedRuns([(module, "measurement")]) as shared:
        first = module.measurement("first", 6)
        first["frequency"].append(0.0)
        assert module.measurement("second", 6, 0.6) == {"frequency": [6e9]}
        assert module.measurement("third", 6, vctrl=0.6 + 1e-12) == {"frequency": [6e9]}
        assert module.measurement("fourth", 6, temperature=125.0) == {"frequency": [6e9]}
        assert module.measurement("fifth", 7) == {"frequency": [7e9]}
        assert module.measurement("sixth", 6, 0.7) == {"frequency": [6e9]}
    assert [call[0] for call in calls] == ["first", "fourth", "fifth", "sixth"]
    assert (shared.runs, shared.reuses) == (4, 2)
    assert module.measurement is measurement


def test_shared_keys_on_lists_of_points():
    print("lists of control points key a shared run by value")
    calls = []

    def table(setup, code=1, points=None):
        calls.append(points)
        return len(calls)

    module = types.SimpleNamespace(table=table)
    with sweep.SharedRuns([(module, "table")]):
        assert module.table("a", 1, [0.3, 0.6, 0.9]) == 1
        assert module.table("b", 1, (0.3, 0.6, 0.9)) == 1
        assert module.table("c", 1, [0.3, 0.6, 0.84]) == 2
        assert module.table("d", 2, [0.3, 0.6, 0.9]) == 3


def test_shared_run_that_fails_is_not_kept():
    print("a failed measurement raises and runs again at the next call")
    calls = []

    def flaky(setup, band):
        calls.append(band)
        if len(calls) == 1:
            raise RuntimeError("no oscillation")
        return band

    module = types.SimpleNamespace(flaky=flaky)
    with sweep.SharedRuns([(module, "flaky")]):
        with pytest.raises(RuntimeError):
            module.flaky("a", 3)
        assert module.flaky("b", 3) == 3
    assert calls == [3, 3]


# Failures and the least margin

def test_a_good_reference_passes():
    assert not sweep.failed(row())
    assert not sweep.failed(row(track_margin_mv=0.0))


@pytest.mark.parametrize("change", [{"inside": False}, {"lock_us": None}, {"track_margin_mv": -0.1},
                                    {"track_margin_mv": None}, {"error": "LOCK fell"}, {"vctrl_v": None},
                                    {"band": None, "vctrl_v": None, "inside": None, "lock_us": None,
                                     "track_margin_mv": None, "error": "SimulationError: model: exit status 1"}])
def test_each_failure_is_caught(change):
    print(f"failed reference: {change}")
    assert sweep.failed(row(**change))


def test_least_margin_in_either_order():
    print("least margin picked from unequal margins, in both orders")
    low = row(corner="fast", fref_mhz=225.0, track_margin_mv=77.5)
    high = row(corner="slow", fref_mhz=234.375, track_margin_mv=267.3)
    crashed = row(corner="tt", fref_mhz=230.0, band=None, track_margin_mv=None, error="crash")
    assert sweep.least_margin([low, high, crashed]) is low
    assert sweep.least_margin([crashed, high, low]) is low
    negative = row(track_margin_mv=-12.0)
    assert sweep.least_margin([low, negative]) is negative
    assert sweep.least_margin([negative, low]) is negative
    assert sweep.least_margin([crashed]) is None


# Table

def test_table_round_trip(tmp_path):
    print("write and read back a table with a crashed reference")
    rows = [row(), row(corner="slow", fref_mhz=225.625, band=None, vctrl_v=None, inside=None, lock_us=None,
                       track_margin_mv=None, error="NoFeedback: band 9: FB did not rise"),
            row(corner="fast", fref_mhz=234.375, band=8, vctrl_v=0.9712, inside=False, track_margin_mv=-5.5,
                error="LOCK fell; the sticky flag set")]
    path = str(tmp_path / "sweep.csv")
    sweep.write_table(rows, path)
    with open(path) as handle:
        lines = handle.read().splitlines()
    assert lines[0] == HEADER
    assert lines[1] == "tt,225.0000,6,0.6651,yes,11.820,147.1,"
    assert lines[2].startswith("slow,225.6250,,,,,,")
    back = sweep.read_table(path)
    assert back == rows
    assert [sweep.failed(entry) for entry in back] == [False, True, True]


@pytest.mark.parametrize("lines", [
    ["corner,fref_mhz,band,vctrl_v,inside,lock_us,error", "tt,225.0,6,0.66,yes,11.8,"],
    [HEADER, "tt,225.0,6,0.66,yes,11.8,147.1,,extra"],
    [HEADER, "tt,225.0,6,0.66,yes,11.8"],
    [HEADER, "tt,225.0,6,0.6x6,yes,11.8,147.1,"],
    [HEADER, "tt,225.0,6,0.66,maybe,11.8,147.1,"],
    [HEADER, "typical,225.0,6,0.66,yes,11.8,147.1,"],
    [HEADER, "tt,225.0,16,0.66,yes,11.8,147.1,"],
    [HEADER, "tt,225.0,6,0.66,yes,11.8,nan,"],
    [HEADER, "tt,,6,0.66,yes,11.8,147.1,"],
    [],
])
def test_garbled_table_fails(tmp_path, lines):
    print(f"garbled table: {lines}")
    path = write_text(tmp_path / "sweep.csv", lines)
    with pytest.raises(sweep.TableError):
        sweep.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(sweep.TableError):
        sweep.read_table(str(tmp_path / "none.csv"))


def test_references_a_corner_left_out_are_failures(tmp_path):
    print("a corner whose process stopped after two references gives 14 failed rows")
    path = str(tmp_path / "rows.csv")
    sweep.write_table([row(fref_mhz=225.625), row()], path)
    rows = sweep.corner_rows("tt", path, -9)
    assert [entry["fref_mhz"] for entry in rows] == sweep.REFERENCES_MHZ
    assert [sweep.failed(entry) for entry in rows] == [False, False] + [True] * 14
    assert "exit status -9" in rows[2]["error"]


def test_a_corner_with_no_table_fails_everywhere(tmp_path):
    rows = sweep.corner_rows("slow", str(tmp_path / "rows.csv"), 1)
    assert len(rows) == 16
    assert all(sweep.failed(entry) and "no table" in entry["error"] for entry in rows)
