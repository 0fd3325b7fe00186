import math

import numpy as np
import pytest

from eiswave import MeasureError
from eiswave.steer import detuning_for_phase, tuning_curve

LEVELS = [0.8, 0.9, 1.0, 1.1, 1.2]


def falling(v):
    """A tuning curve with a known inverse: f = 2.44 GHz - 0.9 GHz/V (v - 1.0) - 0.3 GHz/V^2 (v - 1.0)^2."""
    x = np.asarray(v) - 1.0
    return 2.44e9 - 0.9e9 * x - 0.3e9 * x**2


def test_the_curve_returns_the_tuning_of_the_target_and_of_a_detuned_end():
    curve = tuning_curve(LEVELS, falling(LEVELS), 2.45e9)
    v0 = np.polyval(curve, 0.0)
    assert falling(v0) == pytest.approx(2.45e9, abs=0.05e6)
    # 20 MHz above the target needs a lower tuning voltage
    v_up = np.polyval(curve, 20e6)
    assert v_up < v0
    assert falling(v_up) == pytest.approx(2.47e9, abs=0.05e6)


def test_the_curve_works_for_a_rising_curve_too():
    freqs = 4.88e9 - falling(LEVELS)
    curve = tuning_curve(LEVELS, freqs, 2.40e9)
    assert 4.88e9 - falling(np.polyval(curve, 0.0)) == pytest.approx(2.40e9, abs=0.05e6)


def test_a_target_outside_the_staircase_fails():
    with pytest.raises(MeasureError, match="outside the tuned range"):
        tuning_curve(LEVELS, falling(LEVELS), 2.70e9)


@pytest.mark.parametrize(
    "levels, freqs",
    [
        (LEVELS[:3], falling(LEVELS[:3])),
        (LEVELS, falling(LEVELS)[:4]),
        (LEVELS, [2.6e9, float("nan"), 2.44e9, 2.35e9, 2.27e9]),
        (LEVELS, [2.6e9, 2.5e9, 2.44e9, 2.44e9, 2.3e9]),
    ],
)
def test_short_or_garbled_staircases_fail(levels, freqs):
    with pytest.raises(MeasureError):
        tuning_curve(levels, freqs, 2.44e9)


def arcsine(d, k):
    return math.degrees(math.asin(d / k))


def test_detuning_for_an_ideal_chain_is_exact():
    k = 30e6
    d = [10e6, 20e6]
    found = detuning_for_phase(d, [arcsine(x, k) for x in d], 45.0)
    assert found == pytest.approx(k * math.sin(math.radians(45)), rel=1e-9)


def test_steps_in_either_order_and_the_nearest_pair_are_used():
    k = 30e6
    d = [25e6, 5e6, 20e6]
    phases = [arcsine(x, k) for x in d]
    # a far step with a wrong reading must not matter
    phases[1] += 3.0
    found = detuning_for_phase(d, phases, 45.0)
    assert found == pytest.approx(k * math.sin(math.radians(45)), rel=1e-9)


def test_a_negative_target_gives_a_negative_detuning():
    k = 30e6
    d = [-10e6, -20e6]
    found = detuning_for_phase(d, [-arcsine(-x, k) for x in d], -45.0)
    assert found == pytest.approx(-k * math.sin(math.radians(45)), rel=1e-9)


def test_extrapolation_from_two_steps_below_the_target():
    k = 30e6
    d = [6e6, 12e6]
    found = detuning_for_phase(d, [arcsine(x, k) for x in d], 30.0)
    assert found == pytest.approx(15e6, rel=1e-9)


@pytest.mark.parametrize(
    "d, p, target",
    [
        ([10e6], [20.0], 45.0),
        ([10e6, 20e6], [20.0], 45.0),
        ([10e6, 20e6], [40.0, 30.0], 45.0),
        ([10e6, -20e6], [20.0, 40.0], 45.0),
        ([10e6, 20e6], [20.0, 95.0], 45.0),
        ([10e6, 20e6], [20.0, 40.0], 90.0),
        ([10e6, 20e6], [20.0, float("nan")], 45.0),
    ],
)
def test_unusable_steps_fail(d, p, target):
    with pytest.raises(MeasureError):
        detuning_for_phase(d, p, target)
