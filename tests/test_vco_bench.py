# Oscillator bench's stress table against the cells

import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")

PREFIX = {"vco_core": "xcore", "vco_buf": "xbuf"}


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def cell_devices(name):
    """Drain, gate, source and bulk of every MOS in a cell, and the cell's ports."""
    text = read(f"cells/{name}.spice")
    ports = re.search(rf"^\.subckt {name} (.*)$", text, re.M).group(1).split()
    devices = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if len(words) >= 6 and words[5].startswith("sg13_lv_"):
            devices[words[0].lower()] = [node.upper() for node in words[1:5]]
    return ports, devices


def bench_lists():
    text = read("benches/vco.sp")
    lists = {key: re.search(rf"^set {key} = \( (.*) \)$", text, re.M).group(1).split()
             for key in ("names", "gates", "drains", "sources", "bulks")}
    instances = {}
    for name in PREFIX.values():
        words = re.search(rf"^{name} (.*)$", text, re.M).group(1).split()
        instances[name] = words[:-1]
    return lists, instances


def cell_node(bench_node, cell, ports, instance):
    """The cell's own name for a node that the bench names."""
    prefix = PREFIX[cell] + "."
    if bench_node.startswith(prefix):
        return bench_node[len(prefix):].upper()
    if bench_node in instance:
        return ports[instance.index(bench_node)].upper()
    return None


def table_errors(lists, instances):
    """Listed devices whose terminals differ from the cell's, and devices of the cells that are not listed."""
    errors = []
    count = len(lists["names"])
    if any(len(values) != count for values in lists.values()):
        return ["lists of unequal length"]
    for index, name in enumerate(lists["names"]):
        cell = next((cell for cell, prefix in PREFIX.items() if name.startswith(prefix + ".")), None)
        if cell is None:
            errors.append(name)
            continue
        ports, devices = cell_devices(cell)
        listed = [cell_node(lists[key][index], cell, ports, instances[PREFIX[cell]])
                  for key in ("drains", "gates", "sources", "bulks")]
        if listed != devices.get(name.split(".", 1)[1]):
            errors.append(name)
    for cell, prefix in PREFIX.items():
        _, devices = cell_devices(cell)
        errors += sorted(f"{prefix}.{device}" for device in devices if f"{prefix}.{device}" not in lists["names"])
    return errors


def test_stress_table_matches_the_cells():
    lists, instances = bench_lists()
    print(f"checking {len(lists['names'])} devices of the stress table")
    assert len(lists["names"]) == sum(len(cell_devices(cell)[1]) for cell in PREFIX)
    assert table_errors(lists, instances) == []


def test_every_group_is_reported():
    lists, _ = bench_lists()
    groups = re.search(r"^set groups = \( (.*) \)$", read("benches/vco.sp"), re.M).group(1).split()
    posted = re.search(r"^STRESS_GROUPS = \((.*)\)$", read("benches/vco_post.py"), re.M).group(1)
    print(f"checking groups {sorted(set(groups))} against the post script")
    assert len(groups) == len(lists["names"])
    assert set(groups) == {name.strip(' "') for name in posted.split(",")}


def test_swapped_terminal_is_seen():
    lists, instances = bench_lists()
    index = lists["names"].index("xcore.xm1")
    lists["gates"][index] = "xcore.gn"
    assert table_errors(lists, instances) == ["xcore.xm1"]


def test_bulk_on_ground_is_seen_for_the_varactor():
    lists, instances = bench_lists()
    index = lists["names"].index("xcore.xvarn3")
    lists["bulks"][index] = "vssc"
    assert table_errors(lists, instances) == ["xcore.xvarn3"]


def test_source_on_supply_is_seen_for_a_bank_driver():
    lists, instances = bench_lists()
    index = lists["names"].index("xcore.xb1bp")
    lists["sources"][index] = "vddc"
    assert table_errors(lists, instances) == ["xcore.xb1bp"]


@pytest.mark.parametrize("device", ["xbuf.xm2", "xcore.xtail", "xcore.xeni", "xbuf.xdiode"])
def test_unlisted_device_is_seen(device):
    lists, instances = bench_lists()
    index = lists["names"].index(device)
    for values in lists.values():
        del values[index]
    assert table_errors(lists, instances) == [device]
