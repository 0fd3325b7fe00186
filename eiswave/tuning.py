"""Tuning-curve figures: slope against the tuning voltage and the worst of a figure over a band."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from eiswave import MeasureError

__all__ = ["BandPoint", "slopes", "band_worst", "band_chord_peak"]


@dataclass(frozen=True)
class BandPoint:
    """Where in a band a figure is worst, with every figure interpolated to that frequency."""

    freq_hz: float
    values: dict[str, float]


def _curve(volts, freqs, needs: str, least: int):
    """Tuning voltages and frequencies as arrays, checked: 1-D, one length, finite, rising."""
    v = np.asarray(volts, dtype=float)
    f = np.asarray(freqs, dtype=float)
    if v.ndim != 1 or v.size < least or f.shape != v.shape:
        raise MeasureError(f"{needs} two 1-D arrays of one length, at least {least} points")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise MeasureError(f"{needs} finite voltages and frequencies")
    if np.any(np.diff(v) <= 0):
        raise MeasureError("tuning voltages must rise strictly")
    return v, f


def slopes(volts, freqs) -> np.ndarray:
    """Magnitude of df/dV at every inner point, from its two neighbours.

    Returns one value fewer at each end than the points given.  The tuning voltages must
    rise strictly; the sign of the slope is dropped because the VCO tunes down.
    """
    v, f = _curve(volts, freqs, "slopes need", 3)
    return np.abs(f[2:] - f[:-2]) / (v[2:] - v[:-2])


def band_worst(freqs, figures: dict, key: str, band: tuple[float, float]) -> BandPoint:
    """The largest ``figures[key]`` over the band, with all figures at that frequency.

    ``freqs`` are the frequencies of the points and ``figures`` maps names to one value a
    point.  The candidates are the points inside the band and both band edges, where each
    figure is interpolated linearly in frequency.  The points must reach both edges.
    """
    f = np.asarray(freqs, dtype=float)
    if f.ndim != 1 or f.size < 2 or not np.all(np.isfinite(f)):
        raise MeasureError("band_worst needs at least 2 finite frequencies")
    if key not in figures:
        raise MeasureError(f"no figure {key!r} among {sorted(figures)}")
    table = {}
    for name, values in figures.items():
        values = np.asarray(values, dtype=float)
        if values.shape != f.shape or not np.all(np.isfinite(values)):
            raise MeasureError(f"figure {name!r} needs one finite value for each of the {f.size} points")
        table[name] = values
    low, high = band
    if not low < high:
        raise MeasureError(f"band {low:.6g} to {high:.6g} Hz is empty")
    order = np.argsort(f)
    f = f[order]
    table = {name: values[order] for name, values in table.items()}
    if f[0] > low or f[-1] < high:
        raise MeasureError(f"points cover {f[0] / 1e9:.4f} to {f[-1] / 1e9:.4f} GHz, not the band "
                           f"{low / 1e9:.4f} to {high / 1e9:.4f} GHz")

    candidates = [float(x) for x in f[(f >= low) & (f <= high)]] + [low, high]
    at = {x: {name: float(np.interp(x, f, values)) for name, values in table.items()} for x in candidates}
    worst = max(candidates, key=lambda x: at[x][key])
    return BandPoint(worst, at[worst])


def band_chord_peak(volts, freqs, band: tuple[float, float]) -> float:
    """Steepest |df/dV| between neighbouring points whose frequency span meets the band.

    The points are taken in order of rising voltage, and points repeated at one voltage
    (a staircase clipped at the supply) must not be given.  A curve that never reaches
    the band fails.
    """
    v, f = _curve(volts, freqs, "band_chord_peak needs", 2)
    low, high = band
    chords = [
        abs(f[i + 1] - f[i]) / (v[i + 1] - v[i])
        for i in range(v.size - 1)
        if min(f[i], f[i + 1]) <= high and max(f[i], f[i + 1]) >= low
    ]
    if not chords:
        raise MeasureError(f"the curve, {f.min() / 1e9:.4f} to {f.max() / 1e9:.4f} GHz, never reaches the band")
    return float(max(chords))
