"""Tank figures from AC sweeps of the differential admittance."""

from __future__ import annotations

import os

import numpy as np

from eiswave import MeasureError, wave

__all__ = ["resonance", "loaded_q", "read_admittance"]


def resonance(f, g, b) -> tuple[float, float]:
    """Frequency where the susceptance b first rises through zero, and the conductance there.

    ``f``, ``g`` and ``b`` are a swept frequency and the real and imaginary parts of the
    differential admittance.  Both results are interpolated between sweep points.
    """
    f, g, b = _admittance(f, g, b)
    i = _rising_zero(f, b)
    w = -b[i] / (b[i + 1] - b[i])
    return float(f[i] + w * (f[i + 1] - f[i])), float(g[i] + w * (g[i + 1] - g[i]))


def loaded_q(f, g, b) -> tuple[float, float, float]:
    """Resonance, conductance there and loaded Q, as (f0, G, Q).

    Q is (f0 / 2G) dB/df at f0, which is omega0 C / G for a parallel RLC.  The slope is
    that of the sweep interval holding the zero, so the sweep must be fine enough for
    dB/df to be steady over one step.
    """
    f, g, b = _admittance(f, g, b)
    f0, g0 = resonance(f, g, b)
    if g0 <= 0:
        raise MeasureError(f"conductance {g0:.4g} S at {f0:.6g} Hz: the tank is not lossy, no Q")
    i = _rising_zero(f, b)
    slope = (b[i + 1] - b[i]) / (f[i + 1] - f[i])
    return f0, g0, float(f0 * slope / (2 * g0))


def read_admittance(path: str | os.PathLike) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequency, conductance and susceptance from a wrdata table with columns yre and yim."""
    f, columns = wave.read_wrdata(path, scale="frequency")
    for name in ("yre", "yim"):
        if name not in columns:
            raise MeasureError(f"{path}: no column {name}")
    return f, columns["yre"], columns["yim"]


def _admittance(f, g, b):
    f, g, b = (np.asarray(x, dtype=float) for x in (f, g, b))
    if f.ndim != 1 or f.size < 2 or g.shape != f.shape or b.shape != f.shape:
        raise MeasureError("resonance needs three 1-D arrays of one length, at least 2 points")
    return f, g, b


def _rising_zero(f, b) -> int:
    rising = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if rising.size == 0:
        raise MeasureError(f"no resonance between {f[0]:.4g} and {f[-1]:.4g} Hz")
    return int(rising[0])
