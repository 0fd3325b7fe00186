import math
from pathlib import Path

import numpy as np
import pytest

from eiswave import MeasureError
from eiswave.tank import loaded_q, read_admittance, resonance

CASES = Path(__file__).parent / "cases"

L_DIFF = 3e-9
C_DIFF = 1.4e-12
G_TANK = 2.2e-3


def parallel_rlc(f, g=G_TANK):
    w = 2 * math.pi * f
    return np.full_like(f, g), w * C_DIFF - 1 / (w * L_DIFF)


def test_resonance_of_a_parallel_rlc():
    f = np.linspace(1.6e9, 3.0e9, 1401)
    f0, g0 = resonance(f, *parallel_rlc(f))
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(L_DIFF * C_DIFF)), rel=1e-4)
    assert g0 == pytest.approx(G_TANK, rel=1e-9)


def test_resonance_takes_the_rising_zero_not_a_falling_one():
    # a falling zero first (at 2.0 GHz), then the tank's rising one at 2.5 GHz
    f = np.linspace(1.6e9, 3.0e9, 1401)
    b = -(f - 2.0e9) * (f - 2.5e9) * (f - 3.2e9) * 1e-27
    f0, _ = resonance(f, np.full_like(f, 1e-3), b)
    assert f0 == pytest.approx(2.5e9, rel=1e-4)


def test_resonance_outside_the_sweep_fails():
    f = np.linspace(1.6e9, 1.8e9, 201)
    with pytest.raises(MeasureError, match="no resonance"):
        resonance(f, *parallel_rlc(f))


def test_resonance_rejects_unequal_arrays():
    with pytest.raises(MeasureError):
        resonance([1.0, 2.0], [1.0], [1.0, 2.0])


def test_loaded_q_of_a_parallel_rlc():
    # Q = w0 C / G: 2.4558 GHz, 1.4 pF, 2.2 mS gives 9.820
    f = np.linspace(1.6e9, 3.0e9, 1401)
    f0, g0, q = loaded_q(f, *parallel_rlc(f))
    assert q == pytest.approx(2 * math.pi * f0 * C_DIFF / G_TANK, rel=1e-3)
    assert q == pytest.approx(9.820, abs=0.01)
    assert g0 == pytest.approx(G_TANK, rel=1e-9)


def test_loaded_q_halves_when_the_loss_doubles():
    f = np.linspace(1.6e9, 3.0e9, 1401)
    _, _, q1 = loaded_q(f, *parallel_rlc(f))
    _, _, q2 = loaded_q(f, *parallel_rlc(f, 2 * G_TANK))
    assert q1 / q2 == pytest.approx(2.0, rel=1e-9)


def test_loaded_q_of_a_lossless_or_active_tank_fails():
    f = np.linspace(1.6e9, 3.0e9, 1401)
    with pytest.raises(MeasureError, match="not lossy"):
        loaded_q(f, *parallel_rlc(f, -1e-3))


def test_read_admittance_from_a_table():
    f, g, b = read_admittance(CASES / "wrdata_ac.txt")
    np.testing.assert_allclose(f, [1e9, 2e9])
    np.testing.assert_allclose(g, [0.001, 0.0012])
    np.testing.assert_allclose(b, [-0.002, 0.001])
    f0, g0 = resonance(f, g, b)
    assert f0 == pytest.approx(1e9 + 1e9 * 2 / 3)
    assert g0 == pytest.approx(0.001 + 0.0002 * 2 / 3)


@pytest.mark.parametrize(
    "name, message",
    [("does_not_exist.txt", "no such file"), ("admittance_no_yre.txt", "no column yre"), ("wrdata_empty.txt", "empty file")],
)
def test_read_admittance_of_a_missing_or_garbled_table_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_admittance(CASES / name)
