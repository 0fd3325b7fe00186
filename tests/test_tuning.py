import numpy as np
import pytest

from eiswave import MeasureError
from eiswave.tuning import band_chord_peak, band_worst, slopes

BAND = (2.400e9, 2.4835e9)


def test_slopes_of_a_straight_tuning_curve():
    volts = np.array([0.9, 1.0, 1.1, 1.2, 1.3])
    freqs = 2.9e9 - 0.4e9 * volts
    np.testing.assert_allclose(slopes(volts, freqs), [0.4e9, 0.4e9, 0.4e9])


def test_slopes_with_uneven_steps_use_both_neighbours():
    # f = 2.8 GHz - 0.5 GHz/V v^2: the chord over 1.0 to 1.2 V is 1.1 GHz/V, over 1.1 to 1.4 V 1.25 GHz/V
    volts = np.array([1.0, 1.1, 1.2, 1.4])
    freqs = 2.8e9 - 0.5e9 * volts**2
    np.testing.assert_allclose(slopes(volts, freqs), [1.1e9, 1.25e9])


@pytest.mark.parametrize(
    "volts, freqs, message",
    [
        ([1.0, 1.1], [2.5e9, 2.4e9], "at least 3 points"),
        ([1.0, 1.2, 1.1], [2.5e9, 2.4e9, 2.3e9], "rise strictly"),
        ([1.0, 1.1, 1.2], [2.5e9, np.nan, 2.3e9], "finite"),
    ],
)
def test_slopes_reject_bad_points(volts, freqs, message):
    with pytest.raises(MeasureError, match=message):
        slopes(volts, freqs)


def test_band_worst_picks_an_inner_point_and_carries_every_figure():
    freqs = [2.35e9, 2.42e9, 2.45e9, 2.50e9]
    figures = {"total": [-118.0, -114.0, -116.0, -119.0], "leeson": [-121.0, -120.0, -120.5, -121.5]}
    worst = band_worst(freqs, figures, "total", BAND)
    assert worst.freq_hz == 2.42e9
    assert worst.values == {"total": -114.0, "leeson": -120.0}


def test_band_worst_interpolates_at_an_edge():
    # rising towards the top of the band, so the 2.4835 GHz edge is worst
    freqs = [2.38e9, 2.44e9, 2.50e9]
    figures = {"total": [-118.0, -116.0, -112.0]}
    worst = band_worst(freqs, figures, "total", BAND)
    assert worst.freq_hz == BAND[1]
    assert worst.values["total"] == pytest.approx(-116.0 + 4.0 * 43.5 / 60)


def test_band_worst_does_not_depend_on_the_order_of_the_points():
    freqs = [2.38e9, 2.44e9, 2.50e9]
    rising = {"total": [-118.0, -116.0, -112.0]}
    falling = {"total": [-112.0, -116.0, -118.0]}
    assert band_worst(freqs, rising, "total", BAND).freq_hz == BAND[1]
    assert band_worst(freqs, falling, "total", BAND).freq_hz == BAND[0]
    assert band_worst(freqs[::-1], {"total": rising["total"][::-1]}, "total", BAND).freq_hz == BAND[1]


def test_band_worst_fails_when_the_points_miss_the_band():
    with pytest.raises(MeasureError, match="not the band"):
        band_worst([2.41e9, 2.50e9], {"total": [-115.0, -116.0]}, "total", BAND)


@pytest.mark.parametrize(
    "figures, key, message",
    [
        ({"total": [-115.0, -116.0]}, "leeson", "no figure 'leeson'"),
        ({"total": [-115.0]}, "total", "one finite value"),
        ({"total": [-115.0, np.nan]}, "total", "one finite value"),
    ],
)
def test_band_worst_rejects_garbled_figures(figures, key, message):
    with pytest.raises(MeasureError, match=message):
        band_worst([2.35e9, 2.55e9], figures, key, BAND)


def test_band_chord_peak_takes_the_steepest_chord_that_meets_the_band():
    # 0.1 V steps; the chord from 1.1 to 1.2 V (2.45 to 2.40 GHz) is the steepest in band
    volts = [1.0, 1.1, 1.2, 1.3, 1.4]
    freqs = [2.48e9, 2.45e9, 2.40e9, 2.37e9, 2.20e9]
    assert band_chord_peak(volts, freqs, BAND) == pytest.approx(0.5e9)


def test_band_chord_peak_ignores_a_steeper_chord_outside_the_band():
    # 2.60 to 2.50 GHz is 1 GHz/V but lies above the band; the two chords below are 0.4 and 0.3
    volts = [1.0, 1.1, 1.2, 1.3]
    assert band_chord_peak(volts, [2.60e9, 2.50e9, 2.46e9, 2.43e9], BAND) == pytest.approx(0.4e9)
    # the same chords in the other order along the curve
    assert band_chord_peak(volts, [2.43e9, 2.46e9, 2.50e9, 2.60e9], BAND) == pytest.approx(0.4e9)


def test_band_chord_peak_fails_when_the_curve_misses_the_band():
    with pytest.raises(MeasureError, match="never reaches the band"):
        band_chord_peak([1.0, 1.1], [2.60e9, 2.55e9], BAND)
    with pytest.raises(MeasureError, match="rise strictly"):
        band_chord_peak([1.0, 1.0], [2.45e9, 2.42e9], BAND)
