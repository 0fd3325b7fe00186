import math

import numpy as np
import pytest

from eiswave import MeasureError, phasenoise

F0 = 2.44e9


def record(phase_of_t, cycles=4000, points=40):
    t = np.arange(cycles * points) / (F0 * points)
    return t, np.sin(2 * np.pi * F0 * t + phase_of_t(t))


def test_crossing_phase_of_a_clean_tone():
    t, v = record(lambda t: 0.3 + 0 * t)
    f, phase = phasenoise.crossing_phase(t, v, 0, t[-1])
    assert f == pytest.approx(F0, rel=1e-9)
    assert np.max(np.abs(phase)) < 1e-6


def test_crossing_phase_follows_a_modulation():
    t, v = record(lambda t: 0.05 * np.sin(2 * np.pi * 20e6 * t))
    f, phase = phasenoise.crossing_phase(t, v, 0, t[-1])
    assert np.max(np.abs(phase)) == pytest.approx(0.05, rel=5e-2)
    assert f == pytest.approx(F0, rel=1e-6)


def test_spectrum_of_a_phase_tone_holds_its_power():
    rate, m = 1e9, 0.01
    n = np.arange(2**14)
    f, spectrum = phasenoise.phase_spectrum(m * np.sin(2 * np.pi * 31.25e6 * n / rate), rate, 1024)
    assert np.sum(spectrum) * (f[1] - f[0]) == pytest.approx(m**2 / 2, rel=5e-2)


def test_random_walk_level():
    rate, sigma = 2.44e9, 1e-3
    steps = np.random.default_rng(3).normal(0, sigma, 2**16)
    f, spectrum = phasenoise.phase_spectrum(np.cumsum(steps), rate, 4096)
    expected = 2 * sigma**2 * rate / (2 * math.pi * 5e6) ** 2
    level = phasenoise.band_level(f, spectrum, (5e6, 30e6))
    assert 10 * math.log10(level / expected) == pytest.approx(0, abs=1.0)
    # a factor of 2 in the noise power must show
    _, louder = phasenoise.phase_spectrum(np.cumsum(steps * math.sqrt(2)), rate, 4096)
    assert phasenoise.band_level(f, louder, (5e6, 30e6)) / level == pytest.approx(2, rel=1e-6)


def test_garbled_inputs_fail():
    t, v = record(lambda t: 0 * t, cycles=50)
    with pytest.raises(MeasureError, match="at least 64"):
        phasenoise.crossing_phase(t, v, 0, t[-1])
    with pytest.raises(MeasureError, match="empty"):
        phasenoise.crossing_phase(t, v, 1e-9, 1e-9)
    with pytest.raises(MeasureError, match="finite"):
        phasenoise.phase_spectrum([0.0, math.nan] * 100, 1e9, 64)
    with pytest.raises(MeasureError, match="fewer than one segment"):
        phasenoise.phase_spectrum(np.zeros(100), 1e9, 128)
    f = np.linspace(0, 10e6, 11)
    with pytest.raises(MeasureError, match="fewer than 3"):
        phasenoise.band_level(f, np.ones_like(f), (2.5e6, 3.5e6))
    with pytest.raises(MeasureError, match="not positive"):
        phasenoise.band_level(f, np.zeros_like(f), (2e6, 8e6))
