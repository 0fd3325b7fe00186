"""Common tuning and end detuning for a wanted LO and adjacent phase.

Frequencies are in hertz, tuning in volts and phases in degrees.
"""

from __future__ import annotations

import math
from typing import Sequence

import numpy as np

from eiswave import MeasureError

__all__ = ["tuning_curve", "detuning_for_phase"]


def tuning_curve(levels: Sequence[float], freqs_hz: Sequence[float], target_hz: float) -> np.ndarray:
    """Tuning voltage as a cubic in (f - target_hz), from a staircase of common tuning.

    ``levels`` are the tuning voltages of the steps and ``freqs_hz`` the frequency that
    each step reached. The cubic goes through the four levels nearest the first pair of
    neighbouring steps that brackets the target, so ``np.polyval(curve, 0.0)`` is the
    tuning for the target and ``np.polyval(curve, d)`` that for target + d. At least four
    finite levels are needed, and a target outside the measured range raises
    :class:`MeasureError`.
    """
    v = _finite(levels, "levels")
    f = _finite(freqs_hz, "freqs_hz")
    if v.size != f.size:
        raise MeasureError(f"{v.size} levels for {f.size} frequencies")
    if v.size < 4:
        raise MeasureError(f"{v.size} levels; at least 4 are needed for a cubic")
    if not math.isfinite(target_hz):
        raise MeasureError(f"target {target_hz!r} is not finite")
    for i in range(v.size - 1):
        if min(f[i], f[i + 1]) <= target_hz <= max(f[i], f[i + 1]):
            start = min(max(i - 1, 0), v.size - 4)
            near = slice(start, start + 4)
            if np.unique(f[near]).size < 4:
                raise MeasureError("two steps near the target reached the same frequency")
            return np.polyfit(f[near] - target_hz, v[near], 3)
    raise MeasureError(
        f"{target_hz / 1e9:.4f} GHz is outside the tuned range "
        f"{f.min() / 1e9:.4f} to {f.max() / 1e9:.4f} GHz"
    )


def detuning_for_phase(
    detunings_hz: Sequence[float], phases_deg: Sequence[float], target_deg: float
) -> float:
    """End detuning that gives ``target_deg`` of adjacent phase, from measured steps.

    Each step is an end detuning and the mean adjacent phase it reached while locked.
    The sine of the phase is taken as linear in the detuning between the two steps
    nearest the target (resistive coupling gives sin(phase) proportional to detuning,
    and the couplers' saturation bends that only slowly), and is interpolated, or
    extrapolated from the two nearest steps. Detunings and phases must share one sign,
    grow together and stay below 90 degrees; anything else raises
    :class:`MeasureError`.
    """
    d = _finite(detunings_hz, "detunings_hz")
    p = _finite(phases_deg, "phases_deg")
    if d.size != p.size:
        raise MeasureError(f"{d.size} detunings for {p.size} phases")
    if d.size < 2:
        raise MeasureError(f"{d.size} steps; at least 2 are needed")
    if not (math.isfinite(target_deg) and 0 < abs(target_deg) < 90):
        raise MeasureError(f"target phase {target_deg!r} must lie between 0 and 90 degrees")
    sign = math.copysign(1.0, target_deg)
    d, p = sign * d, sign * p
    if np.any(d <= 0) or np.any(p <= 0) or np.any(p >= 90):
        raise MeasureError("every step must detune and lead in the sense of the target, below 90 degrees")
    order = np.argsort(d)
    d, p = d[order], p[order]
    if np.any(np.diff(d) <= 0) or np.any(np.diff(p) <= 0):
        raise MeasureError("the phase does not grow with the detuning")

    s = np.sin(np.radians(p))
    goal = math.sin(math.radians(abs(target_deg)))
    nearest = np.sort(np.argsort(np.abs(p - abs(target_deg)))[:2])
    (d0, d1), (s0, s1) = d[nearest], s[nearest]
    return sign * float(d0 + (goal - s0) * (d1 - d0) / (s1 - s0))


def _finite(values, name: str) -> np.ndarray:
    try:
        x = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a list of numbers") from None
    if x.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return x
