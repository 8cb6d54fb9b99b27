# Oscillator bench's stress table against the cells

import os
import re

ROOT = os.path.join(os.path.dirname(__file__), "..")

# Nodes inside each cell that swing with the tank
SWING_NODES = {"vco_core": {"TP", "TN", "GP", "GN", "VGP", "VGN", "XP0", "XN0", "XP1", "XN1", "XP2", "XN2",
                            "XP3", "XN3"},
               "vco_buf": {"INP", "INN", "GP", "GN"}}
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
    """Listed devices whose terminals differ from the cell's, and devices on the swing that are not listed."""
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
        errors += sorted(f"{prefix}.{device}" for device, nodes in devices.items()
                         if SWING_NODES[cell] & set(nodes) and f"{prefix}.{device}" not in lists["names"])
    return errors


def test_stress_table_matches_the_cells():
    lists, instances = bench_lists()
    print(f"checking {len(lists['names'])} devices of the stress table")
    assert len(lists["names"]) >= 18
    assert table_errors(lists, instances) == []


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


def test_unlisted_device_is_seen():
    lists, instances = bench_lists()
    index = lists["names"].index("xbuf.xm2")
    for values in lists.values():
        del values[index]
    assert table_errors(lists, instances) == ["xbuf.xm2"]
