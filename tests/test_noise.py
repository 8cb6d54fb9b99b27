# Noise budget tests

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import blocks  # noqa: E402
import loop_equations  # noqa: E402
import noise  # noqa: E402
from noise import NoiseError  # noqa: E402

CARRIER = 7.5e9


def first_order_loop():
    """The filter reduced to its resistor: zero near 9 Hz, ripple pole near 9 THz, sampled far above."""
    return noise.Loop({"icp": 100e-6, "r": 18e3, "c1": 1e-6, "c2": 1e-18, "cload": 0.0, "kvco": 413e6,
                       "n": 32, "fref": 2.34375e12, "band": 10, "vctrl": 0.644, "overlap": 127e-15,
                       "delay": 0.0, "share": 0.0, "dummy_fn": 1e9, "dummy_zeta": 1.0})


# Integration

def test_flat_phase_noise_integrates_to_known_jitter():
    print("flat -120 dBc/Hz over 10 kHz to 100 MHz")
    frequency = noise.offset_grid(50)
    psd = np.full_like(frequency, 2e-12)
    expected = np.sqrt(2e-12 * (100e6 - 10e3)) / (2 * np.pi * CARRIER)
    assert noise.rms_jitter(frequency, psd, CARRIER) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(300.1e-15, rel=1e-3)


def test_inverse_square_phase_noise_integrates_exactly():
    print("1/f^2 spectrum on a coarse grid")
    frequency = noise.offset_grid(12)
    level = 1e-1
    psd = level / frequency ** 2
    expected = np.sqrt(level * (1 / 10e3 - 1 / 100e6)) / (2 * np.pi * CARRIER)
    assert noise.rms_jitter(frequency, psd, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_integration_uses_the_band_only():
    frequency = np.logspace(3, 9, 200)
    psd = np.where(frequency < 10e3, 1.0, 2e-12)
    inside = noise.rms_jitter(noise.offset_grid(50), np.full(50, 2e-12), CARRIER)
    assert noise.rms_jitter(frequency, psd, CARRIER) == pytest.approx(inside, rel=1e-3)


def test_white_edge_jitter_returns_at_nyquist():
    print("white edge jitter of 1 ps integrated to half the reference")
    fref, sigma = 234.375e6, 1e-12
    frequency = np.linspace(1.0, fref / 2, 10)
    psd = np.full_like(frequency, noise.edge_phase_psd(sigma ** 2, fref))
    assert noise.rms_jitter(frequency, psd, fref, band=(1.0, fref / 2)) == pytest.approx(sigma, rel=1e-6)


def test_dbc_is_half_the_one_sided_psd():
    assert noise.dbc(2e-11) == pytest.approx(-110.0)


# Loop shaping

def test_first_order_loop_shaping_at_known_points():
    print("first-order loop, crossover Icp R Kvco / (2 pi N)")
    loop = first_order_loop()
    corner = 100e-6 * 18e3 * 413e6 / (2 * np.pi * 32)
    assert noise.crossover(loop) == pytest.approx(corner, rel=1e-4)
    high, low = noise.shaping(loop, np.array([corner, 10 * corner, corner / 10]))
    assert high[0] == pytest.approx(0.5, rel=1e-4)
    assert low[0] == pytest.approx(32 ** 2 / 2, rel=1e-4)
    assert high[1] == pytest.approx(1 / 1.01, rel=1e-4)
    assert high[2] == pytest.approx(1 / 101, rel=1e-3)
    assert low[2] == pytest.approx(32 ** 2 * 100 / 101, rel=1e-3)


def test_architecture_loop_crossover_and_margin():
    print("design-centre loop, 3.5 MHz and 60 deg")
    loop = noise.Loop(noise.architecture_loop(234.375e6, 10, 0.644))
    corner = noise.crossover(loop)
    margin = 180 + np.degrees(np.angle(noise.open_loop(loop, corner)))
    assert 3.3e6 < corner < 3.7e6
    assert 58 < margin < 63


def test_shaping_is_the_sampled_loop_with_its_delay():
    print("|1/(1+L)|^2 of the design-centre loop, L sampled at the reference with its delay")
    loop = noise.Loop(noise.architecture_loop(234.375e6, 10, 0.644))
    frequency = np.array([0.3e6, 3.5e6, 30e6])
    high, low = noise.shaping(loop, frequency)
    gain = loop_equations.sampled_open_loop(frequency, 100e-6, 18e3, 10e-12, 0.67e-12, 413e6, 32, 234.375e6, 0.8e-9)
    assert high == pytest.approx(np.abs(1 / (1 + gain)) ** 2, rel=1e-12)
    assert low == pytest.approx(np.abs(32 * gain / (1 + gain)) ** 2, rel=1e-12)
    prompt = noise.Loop(dict(noise.architecture_loop(234.375e6, 10, 0.644), delay=0.0))
    grid = np.linspace(2e6, 8e6, 200)
    assert np.max(noise.shaping(loop, grid)[0]) > np.max(noise.shaping(prompt, grid)[0])


def test_filter_impedance_limits():
    loop = noise.Loop(noise.architecture_loop(234.375e6, 10, 0.644))
    low = loop_equations.filter_impedance(1.0, loop.r, loop.c1, loop.c2)
    assert abs(low) == pytest.approx(1 / (2 * np.pi * 10.67e-12), rel=1e-3)
    middle = loop_equations.filter_impedance(3.5e6, loop.r, loop.c1, loop.c2)
    assert 8e3 < abs(middle) < 18e3


# Switching nodes

def test_transition_variance_known_answer():
    print("inverter node, 200 uA into 10 fF")
    density, current, capacitance, swing = 1.6e-23, 200e-6, 10e-15, 0.6
    duration = capacitance * swing / current
    sigma_v2 = density / 2 * duration / capacitance ** 2
    expected = sigma_v2 / (current / capacitance) ** 2
    assert noise.transition_variance(density, current, capacitance, swing) == pytest.approx(expected, rel=1e-12)
    assert np.sqrt(expected) == pytest.approx(77.5e-15, rel=1e-2)


def test_transition_variance_rejects_bad_nodes():
    with pytest.raises(NoiseError):
        noise.transition_variance(1e-23, 0.0, 10e-15, 0.6)
    with pytest.raises(NoiseError):
        noise.transition_variance(1e-23, 1e-4, -1e-15, 0.6)


# Impulse sensitivity

def synthetic_oscillator(sensitivity, drift=True, period=1 / 7.5e9, overshoot=0.0):
    """Tank voltage with phase steps of sensitivity(phase) * charge at the kicks and a slow drift.

    An overshoot adds a share of each step that decays in 0.45 ns, as the
    amplitude transient after a kick does.
    """
    kicks, charges = noise.kick_schedule(period)
    stop = kicks[-1] + (noise.KICK_SPACING + 2) * period
    time = np.arange(0, stop, period / 100)
    phase = 2 * np.pi * time / period
    if drift:
        phase += 2 * np.pi * (2e6 * time + 0.5 * 4e13 * time ** 2)
    steps = []
    for kick, charge in zip(kicks, charges):
        at = np.interp(kick, time, phase)
        cycle = np.mod(at / (2 * np.pi), 1.0)
        step = sensitivity(cycle) * charge
        decay = np.exp(-np.clip(time - kick, 0, None) / 0.45e-9)
        phase = phase + np.where(time > kick, step * (1 + overshoot * decay), 0.0)
        steps.append((cycle, step / charge))
    return time, np.sin(phase), kicks, charges, np.array(steps)


def test_isf_of_known_phase_response():
    print("synthetic oscillator with a known ISF and a drifting frequency")

    def sensitivity(x):
        return 6e11 * (np.sin(2 * np.pi * x + 0.3) + 0.2 * np.cos(4 * np.pi * x))

    time, tank, kicks, charges, truth = synthetic_oscillator(sensitivity)
    phases, measured, periods = noise.extract_isf(time, tank, kicks, charges)
    assert np.median(periods) == pytest.approx(1 / 7.5e9, rel=1e-3)
    distance = np.abs(np.mod(phases - truth[:, 0] + 0.5, 1.0) - 0.5)
    assert np.all(distance < 2e-3)
    assert measured == pytest.approx(truth[:, 1], abs=0.01 * 6e11)
    fit = noise.periodic_fit(phases[:noise.KICKS], measured[:noise.KICKS])
    x = np.linspace(0, 1, 7)
    assert fit(x) == pytest.approx(sensitivity(x), abs=0.02 * 6e11)


def test_isf_reads_the_step_after_the_amplitude_transient():
    print("synthetic oscillator with a 20% overshoot after each kick")

    def sensitivity(x):
        return 6e11 * np.sin(2 * np.pi * x)

    # Read at the first crossing, the overshoot would be 20% of the peak
    time, tank, kicks, charges, truth = synthetic_oscillator(sensitivity, overshoot=0.2)
    _, measured, _ = noise.extract_isf(time, tank, kicks, charges)
    assert measured == pytest.approx(truth[:, 1], abs=0.03 * 6e11)


def test_isf_sign_follows_the_phase():
    time, tank, kicks, charges, _ = synthetic_oscillator(lambda x: np.full_like(x, 1e12), drift=False)
    _, measured, _ = noise.extract_isf(time, tank, kicks, charges)
    assert np.all(measured > 0.98e12) and np.all(measured < 1.02e12)


def test_isf_without_oscillation_fails():
    kicks, charges = noise.kick_schedule(1 / 7.5e9)
    time = np.linspace(0, kicks[-1] + 2e-9, 1000)
    with pytest.raises(NoiseError):
        noise.extract_isf(time, np.full_like(time, 0.1), kicks, charges)


def test_isf_run_too_short_fails():
    time, tank, kicks, charges, _ = synthetic_oscillator(lambda x: np.zeros_like(x), drift=False)
    keep = time < kicks[-1]
    with pytest.raises(NoiseError):
        noise.extract_isf(time[keep], tank[keep], kicks, charges)


def test_isf_garbled_kicks_fail():
    time, tank, kicks, charges, _ = synthetic_oscillator(lambda x: np.zeros_like(x), drift=False)
    with pytest.raises(NoiseError):
        noise.extract_isf(time, tank, kicks[::-1], charges)
    with pytest.raises(NoiseError):
        noise.extract_isf(time, tank, kicks, charges[:-1])


def test_frequency_push_of_known_step():
    print("frequency step of 3 MHz at 3 ns on a drift of 1 MHz/ns")
    period, at, current, drift = 1 / 7.5e9, 3e-9, 0.2e-3, 1e15
    time = np.arange(0, at + noise.PUSH_RECOVERY + noise.PUSH_AFTER + 0.5e-9, period / 100)
    frequency = 7.5e9 + np.where(time > at, 3e6, 0.0) + drift * time
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    assert noise.frequency_push(time, np.sin(phase), at, current, drift) == pytest.approx(3e6 / current, rel=0.01)
    assert noise.frequency_push(time, np.sin(phase), at, current) > 1.5 * 3e6 / current


def test_drift_rate_of_known_ramp():
    times = np.linspace(1e-9, 40e-9, 24)
    periods = 1 / (7.5e9 - 2.5e13 * times)
    assert noise.drift_rate(times, periods) == pytest.approx(-2.5e13, rel=1e-6)
    with pytest.raises(NoiseError):
        noise.drift_rate(times[:4], periods[:4])


# Cyclostationary combination

def test_uncorrelated_white_noise_gives_the_rms_isf():
    print("uncorrelated noise of one level on both tank nodes")
    h0, density = 6e11, 1e-22
    phases = np.arange(32) / 32
    isf = noise.periodic_fit(phases, h0 * np.sin(2 * np.pi * phases))
    level = noise.cyclostationary_level(isf, phases, np.full(32, density), np.full(32, density),
                                        np.full(32, 2 * density))
    assert level == pytest.approx(h0 ** 2 * density / (2 * (2 * np.pi) ** 2), rel=1e-6)


def test_differential_noise_doubles_the_power():
    h0, density = 6e11, 1e-22
    phases = np.arange(32) / 32
    isf = noise.periodic_fit(phases, h0 * np.sin(2 * np.pi * phases))
    level = noise.cyclostationary_level(isf, phases, np.full(32, density), np.full(32, density),
                                        np.full(32, 4 * density))
    assert level == pytest.approx(2 * h0 ** 2 * density / (2 * (2 * np.pi) ** 2), rel=1e-6)


def test_common_mode_noise_cancels():
    h0, density = 6e11, 1e-22
    phases = np.arange(32) / 32
    isf = noise.periodic_fit(phases, h0 * np.sin(2 * np.pi * phases))
    level = noise.cyclostationary_level(isf, phases, np.full(32, density), np.full(32, density), np.zeros(32))
    assert level == pytest.approx(0.0, abs=1e-9 * h0 ** 2 * density)


# Missing and garbled inputs

def test_loop_missing_field_fails():
    for name in ("overlap", "delay"):
        fields = noise.architecture_loop(234.375e6, 10, 0.644)
        del fields[name]
        with pytest.raises(NoiseError, match=name):
            noise.Loop(fields)


@pytest.mark.parametrize("delay", [-1e-12, 4.3e-9])
def test_loop_delay_outside_a_period_fails(delay):
    with pytest.raises(NoiseError, match="delay"):
        noise.Loop(dict(noise.architecture_loop(234.375e6, 10, 0.644), delay=delay))


# Supply

def test_supply_tone_without_the_loop_rises_with_the_offset():
    print("-280 MHz/V, no loop: 2 x 0.01 x f / 280 MHz/V, least at the lowest offset")
    offset = np.array([1e6, 5e6, 10e6])
    tone, at = noise.supply_tone(offset, np.ones(3), -280e6)
    assert tone == pytest.approx(0.02 * 1e6 / 280e6, rel=1e-9) and at == 1e6
    tone, at = noise.supply_tone(offset, np.ones(3), 50e6)
    assert tone == pytest.approx(0.02 * 1e6 / 50e6, rel=1e-9)
    tone, _ = noise.supply_tone(offset, np.ones(3), 50e6, -46.0206)
    assert tone == pytest.approx(0.01 * 1e6 / 50e6, rel=1e-5)


def test_supply_tone_finds_the_loops_peak_in_either_order():
    print("a peak of 2 in |1/(1+L)|^2 at 4 MHz against the open 1 MHz, offsets in both orders")
    offset = np.array([1e6, 4e6, 10e6])
    high = np.array([1e-2, 2.0, 1.0])
    for order in (slice(None), slice(None, None, -1)):
        tone, at = noise.supply_tone(offset[order], high[order], 50e6)
        assert at == 4e6 and tone == pytest.approx(0.02 * 4e6 / (50e6 * np.sqrt(2)), rel=1e-9)
    tone, at = noise.supply_tone(offset, np.array([1.0, 2.0, 1.0]), 50e6)
    assert at == 1e6 and tone == pytest.approx(0.02 * 1e6 / 50e6, rel=1e-9)


def test_supply_tone_refuses_garbled_input():
    for offset, high, pushing in (([1e6, 2e6], [1.0, 1.0], 0.0), ([1e6, 2e6], [1.0], 50e6),
                                  ([1e6, -2e6], [1.0, 1.0], 50e6), ([1e6, 2e6], [1.0, 1.0], float("nan"))):
        with pytest.raises(NoiseError):
            noise.supply_tone(offset, high, pushing)


# Oscillator partition

TOP = """* top
.subckt txpll_vco VCTRL B3 B2 B1 B0 EN CKP CKN IBVCO IBBUF VDD VSS
+ ltank=0.4n ltail=0.6n
XVCO VCTRL B3 B2 B1 B0 EN TP TN TS IBVCO VDD VSS vco_core
XLP VDD TP coil l={ltank}
XLN VDD TN coil l={ltank}
XLT TS VSS coil l={ltail}
XW1 TP VSS cparasitic c=10f ; tank to buffer
XBUF TP TN CKP CKN IBBUF VDD VSS vco_buf
.ends txpll_vco
"""

CELLS = """* cells
.subckt vco_core VCTRL B3 B2 B1 B0 EN TP TN TS IB VDD VSS
.ends vco_core
"""


def partition_files(tmp_path, top=TOP, cells=CELLS):
    (tmp_path / "top.spice").write_text(top)
    (tmp_path / "cells.spice").write_text(cells)
    return noise.Partition(str(tmp_path / "top.spice"), str(tmp_path / "cells.spice"))


def test_partition_returns_its_tail_coil_through_a_port(tmp_path):
    oscillator = partition_files(tmp_path)
    lines = oscillator.text.splitlines()
    assert lines[0] == ".subckt txpll_vco_sensed vctrl b3 b2 b1 b0 en ckp ckn ibvco ibbuf vdd vss tail" \
                       " ltank=0.4n ltail=0.6n"
    assert "xlt ts tail coil l={ltail}" in lines and "xlp vdd tp coil l={ltank}" in lines
    assert oscillator.instance() == "XOSC vctrl b3 b2 b1 b0 en ckp ckn ibvco ibbuf vdd 0 tail txpll_vco_sensed"
    assert oscillator.tank == ["xosc.tp", "xosc.tn"] and oscillator.common_source == "xosc.xvco.cs"
    assert "xosc.ts" in oscillator.held and "xosc.xbuf.gp" in oscillator.held
    assert oscillator.inductance("ltank") == pytest.approx(0.4e-9)


def test_partition_takes_a_new_block_and_the_core_by_its_ports(tmp_path):
    print("a reference cell added to the partition, and the core's ports in another order")
    top = TOP.replace("XBUF TP", "XREG VDD VREF VSS tank_reference\nXBUF TP").replace(
        "XVCO VCTRL B3 B2 B1 B0 EN TP TN TS IBVCO VDD VSS vco_core",
        "XCORE VREF VCTRL B3 B2 B1 B0 EN TA TB TT IBVCO VDD VSS vco_core"
    ).replace("TP", "TA").replace("TN", "TB").replace("TS VSS coil", "TT VSS coil")
    cells = CELLS.replace("VCTRL B3 B2 B1 B0 EN TP TN TS IB VDD VSS", "VB VCTRL B3 B2 B1 B0 EN TP TN TS IB VDD VSS")
    oscillator = partition_files(tmp_path, top, cells)
    assert "xreg vdd vref vss tank_reference" in oscillator.text.splitlines()
    assert oscillator.tank == ["xosc.ta", "xosc.tb"] and oscillator.common_source == "xosc.xcore.cs"
    assert "xlt tt tail coil l={ltail}" in oscillator.text.splitlines()


@pytest.mark.parametrize("change", [("XLT TS VSS coil", "XLT TS VDD coil"), ("VDD VSS\n+", "VDD VSS VREG\n+"),
                                    ("XBUF TP", "XVCO2 VCTRL B3 B2 B1 B0 EN TP TN TS IBVCO VDD VSS vco_core\nXBUF TP"),
                                    ("ltail=0.6n", ""), (".ends txpll_vco", "")])
def test_partition_refuses_what_it_cannot_wire(tmp_path, change):
    with pytest.raises(NoiseError):
        partition_files(tmp_path, TOP.replace(*change))


def test_partition_of_the_project_top_level():
    print("the top level's own txpll_vco against the project's vco_core")
    cells = os.path.join(os.path.dirname(__file__), "..", "cells", "vco_core.spice")
    oscillator = noise.Partition(blocks.TOP, cells)
    assert oscillator.core == "xvco" and oscillator.buffer == "xbuf"
    assert sum(" coil " in line for line in oscillator.text.splitlines()) == 3


@pytest.mark.parametrize("name, value", [("icp", -1e-4), ("kvco", 0.0), ("band", 16), ("band", 2.5),
                                         ("cload", 1e-12), ("vctrl", "high"), ("r", float("nan"))])
def test_loop_bad_field_fails(name, value):
    fields = noise.architecture_loop(234.375e6, 10, 0.644)
    fields[name] = value
    with pytest.raises(NoiseError):
        noise.Loop(fields)


def test_budget_rejects_a_loop_of_another_reference(tmp_path):
    setup = blocks.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, 225e6)
    with pytest.raises(NoiseError, match="reference"):
        noise.budget(setup, noise.architecture_loop(234.375e6, 10, 0.644), -200e6)


def test_budget_rejects_a_pushing_of_nothing(tmp_path):
    setup = blocks.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, 234.375e6)
    for pushing in (0.0, float("nan")):
        with pytest.raises(NoiseError, match="pushing"):
            noise.budget(setup, noise.architecture_loop(234.375e6, 10, 0.644), pushing)


def test_spectrum_that_misses_the_band_fails():
    with pytest.raises(NoiseError):
        noise.rms_jitter(np.logspace(5, 8, 10), np.ones(10), CARRIER)
    with pytest.raises(NoiseError):
        noise.interpolate_spectrum(np.logspace(3, 7, 10), np.ones(10), noise.offset_grid(20))
    with pytest.raises(NoiseError):
        noise.interpolate_spectrum(np.logspace(3, 9, 10), np.zeros(10), noise.offset_grid(20))


def test_negative_or_garbled_psd_fails():
    frequency = noise.offset_grid(10)
    with pytest.raises(NoiseError):
        noise.rms_jitter(frequency, -np.ones(10), CARRIER)
    with pytest.raises(NoiseError):
        noise.rms_jitter(frequency, np.full(10, np.nan), CARRIER)


def test_labelled_file_missing_point_fails(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("pp 0 1e-11\npp 2 1e-11\n")
    with pytest.raises(NoiseError, match="missing"):
        noise.read_labelled(str(path), ("pp",), 3)


def test_labelled_file_garbled_fails(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("pp 0 1e-11\npp 1 garbage\n")
    with pytest.raises(NoiseError):
        noise.read_labelled(str(path), ("pp",), 2)
    with pytest.raises(NoiseError):
        noise.read_labelled(str(tmp_path / "absent.txt"), ("pp",), 2)


def test_spectrum_file_garbled_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("1e4 1e-9\n1e5 x\n")
    with pytest.raises(NoiseError):
        noise.read_spectrum(str(path))
    path.write_text("1e4 1e-9\n1e5 0\n")
    with pytest.raises(NoiseError):
        noise.read_spectrum(str(path))


def test_budget_without_its_files_fails(tmp_path):
    print("budget on a header and cells that do not exist")
    setup = blocks.Setup(tmp_path / "absent_header.spice", tmp_path / "absent_cells.spice", tmp_path, 1.2, 234.375e6)
    with pytest.raises((blocks.SimulationError, NoiseError, OSError)):
        noise.budget(setup, noise.architecture_loop(234.375e6, 10, 0.644), -200e6)


# Plot

def test_plot_writes_a_small_png(tmp_path):
    loop = noise.Loop(noise.architecture_loop(234.375e6, 10, 0.644))
    offset = noise.offset_grid(100)
    spectra = {name: np.full_like(offset, 1e-13) for name in noise.SOURCES}
    rows = {name: noise.rms_jitter(offset, spectra[name], loop.output) for name in noise.SOURCES}
    table = noise.Table(loop, offset, spectra, rows, {}, 1e-1 / offset ** 2)
    path = tmp_path / "plots" / "phase_noise_tt.png"
    noise.plot(table, str(path), run="test")
    assert path.stat().st_size < 200_000
    assert path.read_bytes()[:4] == b"\x89PNG"
