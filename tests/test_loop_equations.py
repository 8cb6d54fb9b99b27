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
