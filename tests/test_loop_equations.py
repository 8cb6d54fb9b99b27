# Loop equations

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import loop_equations  # noqa: E402
from measure import MeasureError  # noqa: E402


def second_order_overshoot(icp, r, c1, kvco, division):
    """Overshoot of the error step response of the loop with no C2, from its closed form."""
    natural = np.sqrt(icp * kvco / (division * c1))
    damping = icp * kvco * r / (2 * division * natural)
    damped = natural * np.sqrt(1 - damping ** 2)
    time = np.linspace(0, 20 / natural, 200001)
    error = np.exp(-damping * natural * time) * (np.cos(damped * time)
                                                  - damping / np.sqrt(1 - damping ** 2) * np.sin(damped * time))
    return -error.min()


def test_step_overshoot_of_the_loop_with_a_small_c2():
    print("10 and 25 uA, 18 kohm, 10 pF, C2 of 1 fF, 400 MHz/V, 32, against the closed form")
    for icp in (10e-6, 25e-6):
        expected = second_order_overshoot(icp, 18e3, 10e-12, 400e6, 32)
        found = loop_equations.step_overshoot(icp, 18e3, 10e-12, 1e-15, 400e6, 32, cycles=2000)
        print(f"  Icp {icp * 1e6:.0f} uA: {100 * found:.2f}% against {100 * expected:.2f}%")
        assert found == pytest.approx(expected, rel=0.02)


def test_step_overshoot_grows_with_c2():
    small = loop_equations.step_overshoot(100e-6, 18e3, 10e-12, 0.3e-12, 400e6, 32)
    large = loop_equations.step_overshoot(100e-6, 18e3, 10e-12, 1.5e-12, 400e6, 32)
    assert 0 < small < large


def test_step_overshoot_refuses_a_bad_loop():
    with pytest.raises(MeasureError):
        loop_equations.step_overshoot(0.0, 18e3, 10e-12, 0.7e-12, 400e6, 32)


# Sampled loop

DESIGN = (120e-6, 18e3, 10e-12, 0.84e-12, 420e6, 32)
FREF = 234.375e6


def test_sampled_loop_is_the_damped_sum_of_its_impulse_response():
    print("L(z) in closed form against T sum g(kT - delay) z^-k, inside the unit circle")
    slope, offset, decay, pole = loop_equations.impulse_terms(*DESIGN)
    period = 1 / FREF
    for delay in (0.0, 0.3e-9, 1.3 * period):
        k = np.arange(1, 300001, dtype=float)
        age = k * period - delay
        response = np.where(age > 0, slope * age + offset + decay * np.exp(-pole * np.clip(age, 0, None)), 0.0)
        frequency = 3e6 - 2e4j
        z = np.exp(2j * np.pi * frequency * period)
        expected = period * np.sum(response * z ** -k)
        found = loop_equations.sampled_open_loop(frequency, *DESIGN, FREF, delay)
        print(f"  delay {delay * 1e9:.3f} ns: {found:.6f} against {expected:.6f}")
        assert found == pytest.approx(expected, rel=1e-9)


def test_impulse_response_starts_at_zero_and_ramps_at_the_loop_gain():
    slope, offset, decay, _ = loop_equations.impulse_terms(*DESIGN)
    icp, r, c1, c2, kvco, division = DESIGN
    assert offset + decay == 0
    assert slope == pytest.approx(icp * kvco / (division * (c1 + c2)), rel=1e-12)


def test_sampled_loop_tends_to_the_continuous_one():
    print("crossover and margin as the reference grows, no delay")
    continuous = loop_equations.crossover(*DESIGN)
    errors = []
    for fref in (234.375e6, 2.34375e9, 23.4375e9):
        frequency, margin = loop_equations.sampled_crossover(*DESIGN, fref)
        errors.append(abs(margin - continuous[1]))
        print(f"  {fref / 1e6:.0f} MHz: {frequency / 1e6:.4f} MHz, {margin:.3f} deg against {continuous[1]:.3f} deg")
        assert frequency == pytest.approx(continuous[0], rel=2e-3)
    assert errors[0] < 0.5 and errors[1] < errors[0] / 50 and errors[2] < errors[1] / 50


def test_whole_periods_of_delay_cost_exactly_omega_tau():
    print("a delay of one and of three periods takes 360 f T and 3 x 360 f T from the margin")
    frequency, margin = loop_equations.sampled_crossover(*DESIGN, FREF)
    for periods in (1, 3):
        delayed = loop_equations.sampled_crossover(*DESIGN, FREF, periods / FREF)
        assert delayed[0] == pytest.approx(frequency, rel=1e-9)
        assert margin - delayed[1] == pytest.approx(360 * frequency * periods / FREF, abs=1e-6)


def test_any_delay_costs_omega_tau_as_the_reference_grows():
    print("0.53 ns at a reference of 23.4 GHz, 12.4 periods, against 360 f tau")
    fref = 23.4375e9
    frequency, margin = loop_equations.sampled_crossover(*DESIGN, fref)
    _, delayed = loop_equations.sampled_crossover(*DESIGN, fref, 0.53e-9)
    assert margin - delayed == pytest.approx(360 * frequency * 0.53e-9, rel=1e-3)


def test_sampled_loop_of_a_resistor_and_capacitor_goes_unstable_at_the_jury_limit():
    print("R and C alone: z^2 + (K T tau + K T^2 - 2) z + 1 - K T tau has a root on -1 at K = 4 / (T (2 tau + T))")
    r, c1, kvco, division = 18e3, 10e-12, 400e6, 32
    tau, period = r * c1, 1 / FREF
    gain = 4 / (period * (2 * tau + period))
    icp = gain * division * c1 / kvco
    for share, stable in ((0.98, True), (1.02, False)):
        loop = (share * icp, r, c1, 1e-19, kvco, division)
        error = loop_equations.sampled_step_error(*loop, FREF, 0.0, cycles=4000)
        growing = np.max(np.abs(error[-200:])) > np.max(np.abs(error[100:300]))
        print(f"  {share:.2f} of the limit: last errors {np.max(np.abs(error[-200:])):.3g}, growing {growing}")
        assert growing != stable


def test_sampled_step_error_answers_the_open_loop():
    print("the step error of the state model against 1/(1+L) by long division of L(z)")
    period = 1 / FREF
    delay = 0.6e-9
    error = loop_equations.sampled_step_error(*DESIGN, FREF, delay, cycles=60)
    slope, offset, decay, pole = loop_equations.impulse_terms(*DESIGN)
    k = np.arange(0, 60, dtype=float)
    age = k * period - delay
    response = period * np.where(age > 0, slope * age + offset + decay * np.exp(-pole * np.clip(age, 0, None)), 0)
    expected = np.zeros(60)
    for n in range(60):
        expected[n] = 1.0 - np.sum(response[1:n + 1] * expected[n - 1::-1][:n])
    assert error == pytest.approx(expected, abs=1e-9)


def test_sampled_overshoot_grows_with_delay_and_meets_the_continuous_one():
    continuous = loop_equations.step_overshoot(*DESIGN, cycles=400, fref=FREF)
    sampled = loop_equations.step_overshoot(*DESIGN, cycles=400, fref=FREF, delay=0.0)
    delayed = loop_equations.step_overshoot(*DESIGN, cycles=400, fref=FREF, delay=2e-9)
    assert sampled == pytest.approx(continuous, abs=0.005)
    assert delayed > sampled + 0.01


def test_sampled_loop_refuses_bad_input():
    with pytest.raises(MeasureError):
        loop_equations.sampled_crossover(*DESIGN, 0.0)
    with pytest.raises(MeasureError):
        loop_equations.sampled_crossover(*DESIGN, FREF, -1e-12)
    with pytest.raises(MeasureError):
        loop_equations.sampled_crossover(0.0, *DESIGN[1:], FREF)
    with pytest.raises(MeasureError):
        loop_equations.sampled_step_error(*DESIGN, FREF, float("nan"))


# Switch-node sharing

def continuous_share_loop(frequency, icp, r, c1, c2, kvco, division, fref, share, dummy):
    """The sharing far below the reference: the pump gain times c2/(c2+share), and fref share c2/(c2+share)
    times (1 - H) across the filter, H the dummy node's second-order response."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    scale = c2 / (c2 + share)
    omega = 2 * np.pi * dummy[0]
    follow = omega ** 2 / (s ** 2 + 2 * dummy[1] * omega * s + omega ** 2)
    admittance = 1 / loop_equations.filter_impedance(frequency, r, c1, c2) + fref * share * scale * (1 - follow)
    return icp * scale * kvco / (division * s * admittance)


def test_sharing_far_below_the_reference_reads_the_continuous_branch():
    print("a 3.3 MHz loop sampled at 20 GHz, 1.25 fF a join, dummy node at 13 MHz with damping 0.19")
    loop = (100e-6, 18e3, 15e-12, 0.9e-12, 400e6, 32)
    fref, share, dummy = 20e9, 1.25e-15, (13e6, 0.19)
    frequency = loop_equations.unity_crossing(
        lambda f: continuous_share_loop(f, *loop, fref, share, dummy), 1e3, 1e9)
    margin = 180 + np.degrees(np.angle(continuous_share_loop(frequency, *loop, fref, share, dummy)))
    found = loop_equations.sampled_crossover(*loop, fref, 0.0, share, dummy)
    assert found[0] == pytest.approx(frequency, rel=2e-3)
    assert found[1] == pytest.approx(margin, abs=0.05)
    plain = loop_equations.crossover(*loop)
    assert found[1] < plain[1] - 2


def test_sharing_with_a_dummy_node_on_vctrl_only_scales_the_pump():
    print("a dummy node at 20 GHz follows VCTRL within a cycle: the pump gain times c2 / (c2 + share)")
    loop = (100e-6, 18e3, 15e-12, 0.9e-12, 400e6, 32)
    found = loop_equations.sampled_crossover(*loop, FREF, 1e-9, 100e-15, (20e9, 1.0))
    scaled = loop_equations.sampled_crossover(100e-6 * 0.9 / 1.0, *loop[1:], FREF, 1e-9)
    assert found == pytest.approx(scaled, rel=1e-3)


def test_sharing_of_nothing_is_the_plain_sampled_loop():
    found = loop_equations.sampled_open_loop([1e6, 4e6], *DESIGN, FREF, 1e-9, 1e-24, (13e6, 0.19))
    plain = loop_equations.sampled_open_loop([1e6, 4e6], *DESIGN, FREF, 1e-9)
    assert found == pytest.approx(plain, rel=1e-6)
    error = loop_equations.sampled_step_error(*DESIGN, FREF, 1e-9, 80, 1e-24, (13e6, 0.19))
    assert error == pytest.approx(loop_equations.sampled_step_error(*DESIGN, FREF, 1e-9, 80), abs=1e-6)


def test_sharing_step_error_answers_its_open_loop():
    print("the step error of the loop with sharing against 1 / (1 + L) at one frequency")
    share, dummy = 110e-15, (19e6, 0.16)
    error = loop_equations.sampled_step_error(*DESIGN, FREF, 1e-9, 4000, share, dummy)
    impulse = np.diff(np.concatenate([[0.0], error]))
    frequency = 2e6
    z = np.exp(2j * np.pi * frequency / FREF)
    found = np.sum(impulse * z ** -np.arange(len(impulse)))
    expected = 1 / (1 + loop_equations.sampled_open_loop(frequency, *DESIGN, FREF, 1e-9, share, dummy))
    assert found == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("share, dummy", [(-1e-15, (13e6, 0.19)), (100e-15, None), (100e-15, (0.0, 0.2)),
                                          (100e-15, (13e6, float("nan")))])
def test_sharing_refuses_bad_input(share, dummy):
    with pytest.raises(MeasureError):
        loop_equations.sampled_crossover(*DESIGN, FREF, 1e-9, share, dummy)
