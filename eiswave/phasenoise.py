"""Phase noise of a transient record, from its zero crossings."""

from __future__ import annotations

from typing import Sequence

import numpy as np

from eiswave import MeasureError, measure


def crossing_phase(t, v, t0: float, t1: float) -> tuple[float, np.ndarray]:
    """Mean frequency and the phase of every rising crossing in [t0, t1], in radians.

    The phase is the crossing's time error against a straight fit of time to cycle number,
    so one sample a cycle, with the mean frequency and any steady offset taken out.
    """
    if not t1 > t0:
        raise MeasureError(f"the window [{t0:.6g}, {t1:.6g}] s is empty")
    times = measure.crossings(t, v, rising=True)
    times = times[(times >= t0) & (times <= t1)]
    if times.size < 64:
        raise MeasureError(f"{times.size} rising crossings in the window, at least 64 needed")
    cycles = np.arange(times.size)
    slope, offset = np.polyfit(cycles, times, 1)
    if slope <= 0:
        raise MeasureError("the crossings do not advance in time")
    return 1 / slope, -2 * np.pi * (times - (offset + slope * cycles)) / slope


def phase_spectrum(phase: Sequence[float], rate: float, segment: int) -> tuple[np.ndarray, np.ndarray]:
    """One-sided phase spectrum in rad^2/Hz by Welch's method.

    Hann-windowed segments of the given length overlap by half, and each loses its own
    straight-line trend first, because the phase of a free oscillator wanders without bound.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or not np.all(np.isfinite(phase)):
        raise MeasureError("the phase must be a 1-D sequence of finite numbers")
    if rate <= 0 or segment < 16:
        raise MeasureError("the sample rate must be positive and a segment at least 16 samples long")
    if phase.size < segment:
        raise MeasureError(f"{phase.size} phase samples, fewer than one segment of {segment}")
    window = np.hanning(segment)
    scale = 2 / (rate * np.sum(window**2))
    x = np.arange(segment)
    spectra = []
    for start in range(0, phase.size - segment + 1, segment // 2):
        piece = phase[start : start + segment]
        piece = piece - np.polyval(np.polyfit(x, piece, 1), x)
        spectra.append(scale * np.abs(np.fft.rfft(piece * window)) ** 2)
    return np.fft.rfftfreq(segment, 1 / rate), np.mean(spectra, axis=0)


def band_level(f, spectrum, band: tuple[float, float], slope: float = -2.0) -> float:
    """The spectrum's level at the band's lower edge, from its mean over the band on the given log slope.

    Each bin is first moved to the lower edge along f^slope, so that a 1/f^2 spectrum gives
    the same answer whichever bins the band holds. The mean is arithmetic, which is unbiased
    for the scattered bins of a noise spectrum.
    """
    f = np.asarray(f, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 spectrum bins between {band[0]:.4g} and {band[1]:.4g} Hz")
    if np.any(spectrum[inside] <= 0):
        raise MeasureError("the spectrum holds a bin that is not positive")
    return float(np.mean(spectrum[inside] * (band[0] / f[inside]) ** slope))
