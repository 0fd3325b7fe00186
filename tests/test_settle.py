import math

import numpy as np
import pytest

from eiswave import MeasureError
from eiswave.settle import settling_time

NS = 1e-9


def test_first_order_rise_settles_after_tau_ln50():
    tau = 5 * NS
    t = np.linspace(0, 200 * NS, 20001)
    v = 2.0 * (1 - np.exp(-t / tau))
    assert settling_time(t, v) == pytest.approx(tau * math.log(50), abs=0.02 * NS)
    assert settling_time(t, v, tol=0.01) == pytest.approx(tau * math.log(100), abs=0.02 * NS)


def test_overshoot_settles_when_it_last_leaves_the_band():
    t = np.linspace(0, 100 * NS, 10001)
    v = np.where(t < 10 * NS, 1.5, 1.0)
    v = np.where((t > 30 * NS) & (t < 31 * NS), 0.9, v)
    assert settling_time(t, v) == pytest.approx(31 * NS, abs=0.02 * NS)


def test_a_negative_signal_uses_the_size_of_its_final_value():
    tau = 3 * NS
    t = np.linspace(0, 100 * NS, 10001)
    v = -50e-6 * (1 - np.exp(-t / tau))
    assert settling_time(t, v) == pytest.approx(tau * math.log(50), abs=0.02 * NS)


def test_a_record_that_never_leaves_the_band_settles_at_its_start():
    t = np.linspace(5 * NS, 100 * NS, 101)
    assert settling_time(t, np.full(t.size, 0.7)) == 5 * NS


def test_a_record_that_ends_moving_fails():
    t = np.linspace(0, 100 * NS, 1001)
    with pytest.raises(MeasureError, match="still moves"):
        settling_time(t, 1 - np.exp(-t / (40 * NS)))


def test_zero_final_value_fails():
    t = np.linspace(0, 100 * NS, 1001)
    with pytest.raises(MeasureError, match="zero"):
        settling_time(t, np.exp(-t / NS) - np.exp(-t / NS))


@pytest.mark.parametrize(
    "t, v",
    [
        ([], []),
        ([0.0, 1.0, 2.0], [1.0, 1.0]),
        ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0]),
        ([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0]),
        ([0.0, 1.0, 2.0], ["a", "b", "c"]),
    ],
)
def test_garbled_records_fail(t, v):
    with pytest.raises(MeasureError):
        settling_time(t, v, hold=0.5)
