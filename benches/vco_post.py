#!/usr/bin/env python3
# Oscillator tuning figures

import math
import os
import sys

BANDS = 16
TARGET_HZ = 7.35e9
TOLERANCE_V = 1e-3

# Least tank swing that counts as oscillation. The bench's 2 fC kick leaves a few mV on a tank that does not start,
# and its zero crossings would still read as a frequency.
OSCILLATION_V = 0.1
STRESS_GROUPS = ("pair", "varactor", "switch", "buffer", "tail", "mirror", "enable", "driver", "buffer_tail")
STRESS_TERMINALS = ("vgs", "vgd", "vds", "vgb", "vdb", "vsb")
OXIDE_TERMINALS = ("vgs", "vgd", "vgb")

# Every MOS of the core and the buffer, and its group
STRESS_DEVICES = {"xcore.xm1": "pair", "xcore.xm2": "pair",
                  **{f"xcore.xvar{side}{cell}": "varactor" for side in "pn" for cell in range(1, 6)},
                  "xcore.xs0": "switch", "xcore.xs1": "switch", "xcore.xs2": "switch", "xcore.xs3": "switch",
                  "xbuf.xm1": "buffer", "xbuf.xm2": "buffer",
                  "xcore.xtail": "tail",
                  "xcore.xdiode": "mirror", "xcore.xpassn": "mirror", "xcore.xpassp": "mirror", "xcore.xoff": "mirror",
                  "xcore.xeni": "enable", "xcore.xenp": "enable",
                  **{f"xcore.xb{bit}{stage}": "driver" for bit in range(4) for stage in ("in", "ip", "bn", "bp")},
                  "xbuf.xtail": "buffer_tail", "xbuf.xdiode": "buffer_tail"}


class TableError(Exception):
    pass


def number(text, line_number):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"line {line_number}: '{text}' is not a number")
    if not math.isfinite(value):
        raise TableError(f"line {line_number}: '{text}' is not finite")
    return value


def read_table(path):
    vdd = None
    curves = {}
    loads = []
    power = None
    stress = []
    swings = []
    with open(path) as table:
        for line_number, line in enumerate(table, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            kind, values = fields[0], fields[1:]
            expected = {"vdd": 1, "freq": 4, "load": 2, "power": 2, "stress": 9}
            if kind not in expected or len(values) != expected[kind]:
                raise TableError(f"line {line_number}: cannot read '{line.strip()}'")
            if kind == "stress":
                stress.append(stress_line(values, line_number))
                continue
            values = [number(text, line_number) for text in values]
            if kind == "vdd":
                vdd = values[0]
            elif kind == "freq":
                band, vctrl, freq, swing = values
                if band != int(band) or not 0 <= band < BANDS:
                    raise TableError(f"line {line_number}: no band {band}")
                if freq <= 0:
                    raise TableError(f"line {line_number}: failed frequency measurement in band {int(band)}")
                if swing <= 0:
                    raise TableError(f"line {line_number}: failed swing measurement in band {int(band)}")
                if swing < OSCILLATION_V:
                    raise TableError(f"line {line_number}: band {int(band)} does not oscillate at {vctrl:.3f} V"
                                     f" ({swing * 1e3:.1f} mV of swing)")
                curves.setdefault(int(band), []).append((vctrl, freq))
                swings.append(swing)
            elif kind == "load":
                loads.append(tuple(values))
            else:
                power = values
    return vdd, curves, loads, power, stress, swings


def stress_line(values, line_number):
    band = number(values[0], line_number)
    group, device = values[1], values[2]
    if band != int(band) or not 0 <= band < BANDS:
        raise TableError(f"line {line_number}: no band {values[0]}")
    if device not in STRESS_DEVICES:
        raise TableError(f"line {line_number}: no device '{device}'")
    if group != STRESS_DEVICES[device]:
        raise TableError(f"line {line_number}: {device} is not in group '{group}'")
    peaks = [number(text, line_number) for text in values[3:]]

    # A failed measure is preset to -1
    if min(peaks) < 0:
        raise TableError(f"line {line_number}: failed stress measurement in band {int(band)}")
    return int(band), device, dict(zip(STRESS_TERMINALS, peaks))


def stress_figures(stress):
    """Peak terminal voltages of each device group, and the largest gate-oxide voltage, over every band."""
    seen = {(band, device) for band, device, _ in stress}
    missing = [f"{device} in band {band}" for band in range(BANDS) for device in STRESS_DEVICES
               if (band, device) not in seen]
    if missing:
        raise TableError("no stress line for " + ", ".join(missing[:4]) + (" ..." if len(missing) > 4 else ""))
    result = {}
    for group in STRESS_GROUPS:
        peaks = [values for _, device, values in stress if STRESS_DEVICES[device] == group]
        for terminal in ("vgs", "vgd", "vds", "vgb"):
            result[f"stress_{group}_{terminal}_v"] = max(values[terminal] for values in peaks)

        # Either diffusion to the bulk, because the switch and the varactor run both ways
        result[f"stress_{group}_vdb_v"] = max(max(values["vdb"], values["vsb"]) for values in peaks)

    # Name the worst gate-oxide voltage in the log
    band, device, terminal, peak = max(((band, device, terminal, values[terminal])
                                        for band, device, values in stress for terminal in OXIDE_TERMINALS),
                                       key=lambda entry: entry[3])
    print(f"largest gate-oxide voltage {peak:.3f} V: {terminal} of {device} in band {band}", file=sys.stderr)
    result["stress_oxide_v"] = peak
    return result


def point_index(points, vctrl):
    for index, (voltage, _) in enumerate(points):
        if abs(voltage - vctrl) < TOLERANCE_V:
            return index
    raise TableError(f"no point at VCTRL = {vctrl:.3f} V")


def slope_at(points, index):
    # Fit a parabola through the point and its neighbours, and differentiate at the point
    (x0, y0), (x1, y1), (x2, y2) = points[index - 1:index + 2]
    return (y0 * (x1 - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (2 * x1 - x0 - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x1 - x0) / ((x2 - x0) * (x2 - x1)))


def figures(vdd, curves, loads, power, stress, swings):
    if vdd is None:
        raise TableError("no vdd line")
    missing = [band for band in range(BANDS) if band not in curves]
    if missing:
        raise TableError(f"bands missing: {missing}")

    # Sort each curve and check that every band has the same points
    low, middle, high = 0.3, vdd / 2, vdd - 0.3
    for band in curves:
        curves[band].sort()
    voltages = [voltage for voltage, _ in curves[0]]
    for band in range(BANDS):
        other = [voltage for voltage, _ in curves[band]]
        if len(other) != len(voltages) or any(abs(a - b) > TOLERANCE_V for a, b in zip(other, voltages)):
            raise TableError(f"band {band} has other control points than band 0")
    low_index = point_index(curves[0], low)
    middle_index = point_index(curves[0], middle)
    high_index = point_index(curves[0], high)
    if not low_index < middle_index < high_index:
        raise TableError("control points out of order")

    # Gather each band's range and its VMID frequency
    centre = [curves[band][middle_index][1] for band in range(BANDS)]
    bottom = [min(f for _, f in curves[band][low_index:high_index + 1]) for band in range(BANDS)]
    top = [max(f for _, f in curves[band][low_index:high_index + 1]) for band in range(BANDS)]
    steps = [centre[band + 1] - centre[band] for band in range(BANDS - 1)]

    # Overlap of adjacent bands as a share of the step between them
    overlaps = []
    for band in range(BANDS - 1):
        if steps[band] <= 0:
            overlaps.append(0.0)
        else:
            overlaps.append(100 * (top[band] - bottom[band + 1]) / steps[band])

    # Reach from VMID to each window edge, in steps towards that side
    reaches = []
    for band in range(BANDS):
        step_down = steps[band - 1] if band > 0 else steps[0]
        step_up = steps[band] if band < BANDS - 1 else steps[-1]
        down = centre[band] - curves[band][low_index][1]
        up = curves[band][high_index][1] - centre[band]
        reaches.append(down / step_down if step_down > 0 else 0.0)
        reaches.append(up / step_up if step_up > 0 else 0.0)

    # Gain at VMID in the band nearest the centre frequency
    nearest = min(range(BANDS), key=lambda band: abs(centre[band] - TARGET_HZ))
    kvco = slope_at(curves[nearest], middle_index)

    result = {
        "fmin_ghz": bottom[0] / 1e9,
        "fmax_ghz": top[-1] / 1e9,
        "overlap_pct": min(overlaps),
        "reach_steps": min(reaches),
        "kvco_mhz_per_v": kvco / 1e6,
        "kvco_band": nearest,
        "monotonic": int(all(step > 0 for step in steps)),
        "step_min_pct": 100 * min(steps[band] / centre[band] for band in range(BANDS - 1)),
        "step_max_pct": 100 * max(steps[band] / centre[band] for band in range(BANDS - 1)),
    }

    # Varactor load on VCTRL at both window ends
    if len(loads) != 2:
        raise TableError(f"expected two load lines, found {len(loads)}")
    load_by_end = {}
    for vctrl, capacitance in loads:
        if capacitance <= 0:
            raise TableError(f"load at {vctrl:.3f} V is not positive")
        if abs(vctrl - low) < TOLERANCE_V:
            load_by_end["low"] = capacitance
        elif abs(vctrl - high) < TOLERANCE_V:
            load_by_end["high"] = capacitance
    if set(load_by_end) != {"low", "high"}:
        raise TableError("load lines do not sit at the window ends")
    result["vctrl_load_low_ff"] = load_by_end["low"] * 1e15
    result["vctrl_load_high_ff"] = load_by_end["high"] * 1e15
    result["vctrl_load_ff"] = max(load_by_end.values()) * 1e15

    if power is not None:
        if min(power) <= 0:
            raise TableError("power is not positive")
        result["power_core_mw"] = power[0] * 1e3
        result["power_buf_mw"] = power[1] * 1e3
        result["power_mw"] = sum(power) * 1e3

    # Least differential tank swing, peak, over every band and control point
    result["swing_min_v"] = min(swings)

    result.update(stress_figures(stress))
    return result


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "vco_table.txt")
    print(f"reading {path}", file=sys.stderr)
    try:
        result = figures(*read_table(path))
    except (OSError, TableError) as error:
        print(f"vco_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
