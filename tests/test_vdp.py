import math

import numpy as np
import pytest

from eiswave import MeasureError, vdp

V = np.linspace(-1.5, 1.5, 3001)


def test_cubic_fit_recovers_a_cubic_device():
    a, b = vdp.cubic_fit(V, -6e-3 * V + 3e-3 * V**3, 1.0)
    assert a == pytest.approx(6e-3, rel=1e-3)
    assert b == pytest.approx(3e-3, rel=1e-3)


def test_amplitude_of_a_cubic_device():
    a, b, g = 6e-3, 3e-3, 2.5e-3
    assert vdp.amplitude(V, -a * V + b * V**3, g) == pytest.approx(math.sqrt(4 * (a - g) / (3 * b)), rel=1e-3)


def test_limiter_describing_function_and_fit():
    # a hard limiter of 1 mA gives N(A) = -4 I / (pi A)
    current = -1e-3 * np.tanh(V / 1e-3)
    assert vdp.describing_function(V, current, 1.0) == pytest.approx(-4e-3 / math.pi, rel=1e-2)
    g = 2e-3
    amplitude = vdp.amplitude(V, current, g)
    assert amplitude == pytest.approx(4e-3 / (math.pi * g), rel=1e-2)
    a, b = vdp.cubic_fit(V, current, amplitude)
    assert -a + 0.75 * b * amplitude**2 == pytest.approx(-g, rel=1e-2)


def test_no_oscillation_and_out_of_sweep():
    with pytest.raises(MeasureError, match="no oscillation"):
        vdp.amplitude(V, -2e-3 * V, 3e-3)
    with pytest.raises(MeasureError, match="beyond"):
        vdp.amplitude(V, -6e-3 * V + 1e-6 * V**3, 2e-3)
    with pytest.raises(MeasureError, match="outside"):
        vdp.describing_function(V, -V, 2.0)


def test_channel_fit_recovers_its_channel():
    known = vdp.Channel(4e-3, 1.55, 0.04)
    v = np.linspace(1.0, 2.4, 141)
    found = vdp.channel_fit(v, known.conductance(v), (1.3, 2.3))
    assert found.beta == pytest.approx(4e-3, rel=2e-2)
    assert found.v0 == pytest.approx(1.55, abs=5e-3)
    assert found.s == pytest.approx(0.04, rel=0.1)


def test_channel_current_is_odd_and_saturates():
    channel = vdp.Channel(4e-3, 1.5, 0.04)
    assert channel.current(2.0, 1.9) == pytest.approx(-channel.current(1.9, 2.0))
    assert channel.current(2.0, 1.0) == pytest.approx(channel.current(2.0, 0.5), rel=1e-3)
    assert channel.current(2.0, 1.9) > 0


def test_channel_fit_needs_conduction_and_points():
    v = np.linspace(1.0, 2.4, 141)
    with pytest.raises(MeasureError, match="does not conduct"):
        vdp.channel_fit(v, np.zeros_like(v), (1.3, 2.3))
    with pytest.raises(MeasureError, match="fewer than 5"):
        vdp.channel_fit(v, v, (1.30, 1.32))


def test_cycle_conductance_of_a_cut_off_channel():
    # a channel that conducts only above its centre carries half its linear conductance
    def conductance(v):
        return np.where(np.asarray(v) > 1.8, 1e-3, 0.0)

    assert vdp.cycle_conductance(conductance, 1.8, 0.3) == pytest.approx(0.5e-3, rel=1e-2)


def test_capacitance_fit_recovers_the_curve():
    levels = np.arange(0.6, 1.55, 0.1)
    c = 1.4e-12 + 0.2e-12 * (levels - 1.0) + 0.05e-12 * (levels - 1.0) ** 2
    freqs = 1 / (2 * np.pi * np.sqrt(3e-9 * c))
    fit = vdp.capacitance_fit(levels, freqs, 3e-9, 1.0)
    assert fit[0] == pytest.approx(1.4e-12, rel=1e-6)
    assert fit[1] == pytest.approx(0.2e-12, rel=1e-4)
    assert fit[2] == pytest.approx(0.05e-12, rel=1e-3)


def test_capacitance_fit_refuses_bad_input():
    levels = np.arange(0.6, 1.55, 0.1)
    with pytest.raises(MeasureError, match="positive"):
        vdp.capacitance_fit(levels, np.zeros_like(levels), 3e-9, 1.0)
    with pytest.raises(MeasureError, match="at least"):
        vdp.capacitance_fit(levels[:4], np.ones(4) * 2.4e9, 3e-9, 1.0, points=5)


def test_resonance_admittance():
    f = np.linspace(2.0e9, 3.0e9, 201)
    w = 2 * np.pi * f
    y_imag = w * 1.4e-12 - 1 / (w * 3e-9)
    f0, g = vdp.resonance_admittance(f, np.full_like(f, 2e-3) + 1e-12 * (f - 2e9), y_imag)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(3e-9 * 1.4e-12)), rel=1e-4)
    assert g == pytest.approx(2e-3 + 1e-12 * (f0 - 2e9), rel=1e-6)
    with pytest.raises(MeasureError, match="0 times"):
        vdp.resonance_admittance(f, np.ones_like(f), np.ones_like(f))


def test_parallel_inductance():
    f = 2.4e9
    assert vdp.parallel_inductance(f, -1 / (2 * math.pi * f * 3e-9)) == pytest.approx(3e-9)
    with pytest.raises(MeasureError, match="not inductive"):
        vdp.parallel_inductance(f, 1e-3)


@pytest.mark.parametrize(
    "x, y, message",
    [
        ([0, 1, 2], [0, 1, 2], "at least 4"),
        ([-1, 0, 1, 2], [0, 1, 2], "at least 4"),
        ([-1, 0, math.nan, 2], [0, 1, 2, 3], "not finite"),
        ([-1, 1, 0, 2], [0, 1, 2, 3], "rise strictly"),
        ([1, 2, 3, 4], [0, 1, 2, 3], "through zero"),
    ],
)
def test_garbled_curves_fail(x, y, message):
    with pytest.raises(MeasureError, match=message):
        vdp.describing_function(x, y, 0.5)
