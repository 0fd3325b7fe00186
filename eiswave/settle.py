"""Settling time of a bias node or current after power-up."""

from __future__ import annotations

import math

import numpy as np

from eiswave import MeasureError

__all__ = ["settling_time"]


def settling_time(t, v, tol: float = 0.02, hold: float = 20e-9) -> float:
    """Time after which ``v`` stays within ``tol`` of its final value.

    The final value is the mean of ``v`` over the last ``hold`` seconds of the record, and
    those samples must already lie within tol / 4 of it, so a record that ends while the
    signal still moves raises :class:`MeasureError` instead of giving a time that is too
    early. The band is relative (tol times the magnitude of the final value), and the
    answer is the first sample time from which every later sample lies inside the band.
    The crossing into the band is interpolated between the two samples either side of it.
    A final value of zero has no relative band and raises :class:`MeasureError`.
    """
    t = _array(t, "t")
    v = _array(v, "v")
    if t.size < 2 or v.shape != t.shape:
        raise MeasureError(f"t and v must be equal lists of at least 2 samples, got {t.size} and {v.size}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("t does not increase strictly")
    if not (math.isfinite(tol) and 0 < tol < 1):
        raise MeasureError(f"tol must lie between 0 and 1, got {tol!r}")
    if not (math.isfinite(hold) and 0 < hold < t[-1] - t[0]):
        raise MeasureError(f"hold of {hold!r} s does not fit in the record")

    tail = t >= t[-1] - hold
    final = float(np.mean(v[tail]))
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band is not defined")
    band = tol * abs(final)
    if np.any(np.abs(v[tail] - final) > band / 4):
        raise MeasureError(f"the signal still moves in the last {hold * 1e9:.3g} ns of the record")

    excess = np.abs(v - final) - band
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return float(t[0])
    i = outside[-1]
    return float(t[i] + (t[i + 1] - t[i]) * excess[i] / (excess[i] - excess[i + 1]))


def _array(x, name: str) -> np.ndarray:
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not an array of numbers") from None
    if a.ndim != 1 or not np.all(np.isfinite(a)):
        raise MeasureError(f"{name} must be a one-dimensional array of finite numbers")
    return a
