"""Frequency, phase, amplitude and lock figures from transient waveforms.

All times are in seconds, frequencies in hertz and phases in degrees.
Waveforms are sampled on a strictly increasing, possibly non-uniform,
time base ``t``; a signal is an array of the same length.  The routines
work on zero crossings, so a signal must swing about zero: pass the
differential output of a VCO, not one side of it.

Sign convention: a phase of output ``k`` against output ``k+1`` is
positive when output ``k`` leads, that is when it crosses zero first.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence

import numpy as np

from eiswave import MeasureError

__all__ = [
    "LockReport",
    "SpanReport",
    "crossings",
    "frequency",
    "phase_deg",
    "peak_amplitude",
    "phase_track",
    "window_locked",
    "lock_time",
    "staircase",
    "span_and_spread",
]

# Smallest length of the mean phasor for which a circular mean is defined.
_MIN_RESULTANT = 1e-6


@dataclass(frozen=True)
class LockReport:
    """Lock figures of one time window.

    ``freqs_hz`` holds the period-averaged frequency of every signal and
    ``spread_hz`` their max - min.  ``phases_deg`` holds the mean phase of
    signal k against signal k+1 for each adjacent pair, in (-180, 180].
    ``slip_deg`` is the largest excursion (max - min) of any adjacent
    unwrapped per-cycle phase across the window.  A figure that cannot be
    measured (a signal with fewer than 3 rising crossings in the window)
    is NaN, and the window is then not locked.
    """

    locked: bool
    freqs_hz: tuple[float, ...]
    spread_hz: float
    phases_deg: tuple[float, ...]
    slip_deg: float


@dataclass(frozen=True)
class SpanReport:
    """Steering figures from :func:`span_and_spread`.

    ``span_positive`` and ``span_negative`` are signed mean adjacent
    phases; ``span_deg`` is the smaller magnitude of the two.
    ``spread_beyond_deg`` is the largest spread of the counted steps past
    the first one that reaches 45 degrees, in either sense, and NaN where
    there are none; it is printed, not judged.
    """

    span_deg: float
    spread_deg: float
    span_positive: float
    span_negative: float
    spread_beyond_deg: float = math.nan


# ----------------------------------------------------------------------------
# Public measurements


def crossings(t, v, rising: bool = True) -> np.ndarray:
    """Times at which ``v`` crosses zero, linearly interpolated.

    ``rising=True`` gives the crossings from negative to non-negative,
    ``rising=False`` those from non-negative to negative; a sample equal
    to zero counts as non-negative.  A signal that never crosses gives an
    empty array.
    """
    t = _check_time(t)
    v = _check_signal(t, v, "v")
    return _crossings(t, v, rising)


def frequency(t, v, t0: float, t1: float) -> float:
    """Period-averaged frequency of ``v`` over the window [t0, t1].

    With n rising crossings in the window, the frequency is
    (n - 1) / (last crossing - first crossing).  Fewer than 3 crossings
    raise :class:`MeasureError`.
    """
    t = _check_time(t)
    v = _check_signal(t, v, "v")
    _check_window(t0, t1)
    return _frequency(_crossings(t, v, True), t0, t1, "v")


def phase_deg(t, va, vb, t0: float, t1: float) -> float:
    """Mean phase by which ``va`` leads ``vb`` over [t0, t1], in (-180, 180].

    For each rising crossing ``t_a`` of ``va`` in the window the nearest
    rising crossing ``t_b`` of ``vb`` (looked for in the whole record) gives
    a phase 360 * (t_b - t_a) * f, with f the mean of the two
    period-averaged frequencies in the window.  The result is the
    circular mean of these phases.  It is positive when ``va`` crosses
    first.  Either signal with fewer than 3 rising crossings in the
    window raises :class:`MeasureError`.
    """
    t = _check_time(t)
    ca = _crossings(t, _check_signal(t, va, "va"), True)
    cb = _crossings(t, _check_signal(t, vb, "vb"), True)
    _check_window(t0, t1)
    f = 0.5 * (_frequency(ca, t0, t1, "va") + _frequency(cb, t0, t1, "vb"))
    _, track = _track(ca, cb, t0, t1, f)
    return _circular_mean(track)


def peak_amplitude(t, v, t0: float, t1: float) -> float:
    """Peak amplitude (max - min) / 2 of the samples of ``v`` in [t0, t1].

    Pass a differential signal to get the peak differential amplitude.
    The extremes are those of the samples, not interpolated: with 40
    samples a period the reading can be low by up to 1 - cos(pi/40),
    0.31 %.  A window holding fewer than 2 samples raises
    :class:`MeasureError`.
    """
    t = _check_time(t)
    v = _check_signal(t, v, "v")
    _check_window(t0, t1)
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(
            f"window [{t0:.6g}, {t1:.6g}] s holds {np.count_nonzero(inside)} samples; "
            "at least 2 needed for an amplitude"
        )
    w = v[inside]
    return float(0.5 * (w.max() - w.min()))


def phase_track(t, va, vb, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """Per-cycle phase of ``va`` against ``vb`` over [t0, t1], unwrapped.

    Returns ``(times, phases_deg)``: the rising crossings of ``va`` in the
    window and, for each, the phase defined as in :func:`phase_deg`.
    The first phase lies in (-180, 180]; the following ones are unwrapped,
    so a steady slip shows as a ramp and not as a saw tooth.
    """
    t = _check_time(t)
    ca = _crossings(t, _check_signal(t, va, "va"), True)
    cb = _crossings(t, _check_signal(t, vb, "vb"), True)
    _check_window(t0, t1)
    f = 0.5 * (_frequency(ca, t0, t1, "va") + _frequency(cb, t0, t1, "vb"))
    return _track(ca, cb, t0, t1, f)


def window_locked(
    t,
    signals: Sequence,
    t0: float,
    t1: float,
    tol_hz: float = 0.1e6,
    slip_deg: float = 20.0,
) -> LockReport:
    """Judge whether ``signals`` are locked over the window [t0, t1].

    The window is locked when the period-averaged frequencies of all
    signals agree within ``tol_hz`` (max - min) and no adjacent unwrapped
    per-cycle phase (signal k against k+1, see :func:`phase_track`) moves
    by more than ``slip_deg`` (max - min) across the window.  A steady
    slip therefore shows in ``slip_deg`` of the report even when the
    frequency rule alone would pass.  A signal that does not oscillate in
    the window makes the window unlocked, with NaN figures, and raises
    nothing; malformed input raises :class:`MeasureError`.
    """
    t, cross = _check_signals(t, signals)
    _check_window(t0, t1)
    _check_positive(tol_hz=tol_hz, slip_deg=slip_deg)
    return _judge(cross, t0, t1, tol_hz, slip_deg)


def lock_time(
    t,
    signals: Sequence,
    window: float = 20e-9,
    step: float = 5e-9,
    tol_hz: float = 0.1e6,
    settle_deg: float = 3.0,
    t_start: float = 0.0,
    settle_hz: float = 1e6,
) -> float | None:
    """Lock time of ``signals``, counted from ``t_start``.

    Windows of length ``window`` start at ``t_start + k * step``
    (k = 0, 1, ...), keeping those that lie inside the record; the last
    of them is the final window.  A window passes when it is locked in
    the sense of :func:`window_locked` (frequency spread within
    ``tol_hz``, slip limit at its default of 20 degrees) and each of its
    adjacent phases is within ``settle_deg`` of the same phase in the
    final window, and its mean frequency is within ``settle_hz`` of the
    final window's, so an array that locks while its bias still drifts
    does not count.  The lock time is the start T of the earliest window
    such that it and every later window pass; the function returns
    ``T - t_start``, so a caller passing the start of the supply ramp gets
    the time from that start.  If the final window itself is not locked
    the array never locked and the function returns None.  The answer is
    on the ``step`` grid, so it is late by less than one step.

    A record too short for a single window raises :class:`MeasureError`.
    """
    t, cross = _check_signals(t, signals)
    _check_positive(
        window=window, step=step, tol_hz=tol_hz, settle_deg=settle_deg, settle_hz=settle_hz
    )
    if not math.isfinite(t_start):
        raise MeasureError(f"t_start must be finite, got {t_start!r}")

    eps = 1e-9 * window
    k_first = max(0, math.ceil((t[0] - t_start - eps) / step))
    k_last = math.floor((t[-1] - window - t_start + eps) / step)
    if k_last < k_first:
        raise MeasureError(
            f"record [{t[0]:.6g}, {t[-1]:.6g}] s holds no window of {window:.6g} s "
            f"starting on the grid t_start + k*step (t_start = {t_start:.6g} s)"
        )

    def start(k: int) -> float:
        return t_start + k * step

    final = _judge(cross, start(k_last), start(k_last) + window, tol_hz, 20.0)
    if not final.locked:
        return None
    ref = np.array(final.phases_deg)
    ref_hz = float(np.mean(final.freqs_hz))

    k_lock = k_last
    for k in range(k_last - 1, k_first - 1, -1):
        rep = _judge(cross, start(k), start(k) + window, tol_hz, 20.0)
        if not rep.locked:
            break
        if np.any(np.abs(_wrap(np.array(rep.phases_deg) - ref)) > settle_deg):
            break
        if abs(float(np.mean(rep.freqs_hz)) - ref_hz) > settle_hz:
            break
        k_lock = k
    return start(k_lock) - t_start


def staircase(
    t,
    signals: Sequence,
    edges: Sequence[float],
    window: float = 20e-9,
    tol_hz: float = 0.1e6,
    slip_deg: float = 20.0,
) -> list[LockReport]:
    """Judge each step of a stepped record with :func:`window_locked`.

    ``edges`` lists the start time of every step followed by the end
    time of the last one.  Step i is judged over its last ``window``:
    [edges[i+1] - window, edges[i+1]].  Returns one report a step.  A step
    shorter than ``window`` raises :class:`MeasureError`.
    """
    t, cross = _check_signals(t, signals)
    _check_positive(window=window, tol_hz=tol_hz, slip_deg=slip_deg)
    e = _as_float_array(edges, "edges")
    if e.ndim != 1 or e.size < 2:
        raise MeasureError("edges must list at least one step start and the end time")
    if not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise MeasureError("edges must be finite and strictly increasing")
    reports = []
    for i in range(e.size - 1):
        if e[i + 1] - e[i] < window * (1 - 1e-9):
            raise MeasureError(
                f"step {i} [{e[i]:.6g}, {e[i + 1]:.6g}] s is shorter than the "
                f"{window:.6g} s window"
            )
        reports.append(_judge(cross, e[i + 1] - window, e[i + 1], tol_hz, slip_deg))
    return reports


def span_and_spread(
    reports_positive: Sequence[LockReport],
    reports_negative: Sequence[LockReport],
    start_deg: float | None = None,
    reach_deg: float | None = None,
) -> SpanReport:
    """Phase span and phase spread of a steering sweep.

    Each list holds the step reports of one steering sense in order of
    growing detuning.  Only the locked steps before the first unlocked
    step of a sense count; locked steps after an unlocked one are ignored.

    * The span of a sense is the mean adjacent phase (circular mean of
      ``phases_deg``) of its last counted step.  ``span_deg`` is the
      smaller magnitude of the two senses.
    * The spread of a step is max - min of its adjacent phases.  In each
      sense the counted steps are taken in order up to and including the
      first whose mean |phase| reaches 45 degrees (all of them if none
      does); ``spread_deg`` is the largest spread among those steps of
      both senses.

    With ``start_deg``, the first step of each sense must lie at or below
    that mean |phase|, so that the spread is read from there.  With
    ``reach_deg``, each sense must have a counted step at or above it.
    A sense with no counted step (empty, or unlocked at its first step),
    or one that misses either bound, raises :class:`MeasureError`.
    """
    span = {}
    spread = 0.0
    beyond = math.nan
    for sense, reports in (("positive", reports_positive), ("negative", reports_negative)):
        counted = []
        for rep in reports:
            if not rep.locked:
                break
            counted.append(rep)
        if not counted:
            why = "no steps" if len(reports) == 0 else "its first step is not locked"
            raise MeasureError(f"{sense} sense has no locked step: {why}")
        for i, rep in enumerate(counted):
            ph = np.asarray(rep.phases_deg, dtype=float)
            if ph.size == 0 or not np.all(np.isfinite(ph)):
                raise MeasureError(f"{sense} sense, step {i}: locked but without phases")
        means = [float(np.mean(np.abs(rep.phases_deg))) for rep in counted]
        if start_deg is not None and means[0] > start_deg:
            raise MeasureError(
                f"{sense} sense starts at {means[0]:.2f} deg, above the {start_deg:g} deg "
                f"that the spread is read from"
            )
        if reach_deg is not None and max(means) < reach_deg:
            unlocked = len(counted) < len(reports)
            raise MeasureError(
                f"{sense} sense reaches no locked step of {reach_deg:g} deg or more: its last "
                f"locked step is at {means[-1]:.2f} deg"
                + (", and the next one is not locked" if unlocked else ", and the staircase ends there")
            )
        span[sense] = _circular_mean(np.asarray(counted[-1].phases_deg, dtype=float))
        judged = True
        for rep, mean in zip(counted, means):
            ph = np.asarray(rep.phases_deg, dtype=float)
            d = _wrap(ph - _circular_mean(ph))
            if judged:
                spread = max(spread, float(d.max() - d.min()))
            else:
                beyond = float(np.nanmax([beyond, d.max() - d.min()]))
            if mean >= 45.0:
                judged = False
    return SpanReport(
        span_deg=min(abs(span["positive"]), abs(span["negative"])),
        spread_deg=spread,
        span_positive=span["positive"],
        span_negative=span["negative"],
        spread_beyond_deg=beyond,
    )


# ----------------------------------------------------------------------------
# Internal routines on checked arrays and crossing lists


def _as_float_array(x, name: str) -> np.ndarray:
    try:
        return np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not an array of numbers") from None


def _check_time(t) -> np.ndarray:
    t = _as_float_array(t, "t")
    if t.ndim != 1:
        raise MeasureError(f"t must be one-dimensional, got shape {t.shape}")
    if t.size < 2:
        raise MeasureError(f"t holds {t.size} samples; at least 2 needed")
    if not np.all(np.isfinite(t)):
        raise MeasureError("t holds a value that is not finite")
    back = np.nonzero(np.diff(t) <= 0)[0]
    if back.size:
        i = back[0] + 1
        raise MeasureError(
            f"t does not increase strictly: t[{i}] = {t[i]:.12g} after {t[i - 1]:.12g}"
        )
    return t


def _check_signal(t: np.ndarray, v, name: str) -> np.ndarray:
    v = _as_float_array(v, name)
    if v.shape != t.shape:
        raise MeasureError(f"{name} has shape {v.shape}, t has {t.shape}")
    if not np.all(np.isfinite(v)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return v


def _check_signals(t, signals) -> tuple[np.ndarray, list[np.ndarray]]:
    t = _check_time(t)
    if isinstance(signals, np.ndarray) and signals.ndim == 1:
        raise MeasureError("signals must be a list of arrays, not one array")
    if len(signals) < 2:
        raise MeasureError(f"{len(signals)} signal(s) given; at least 2 needed")
    cross = [
        _crossings(t, _check_signal(t, v, f"signals[{k}]"), True) for k, v in enumerate(signals)
    ]
    return t, cross


def _check_window(t0, t1) -> None:
    if not (math.isfinite(t0) and math.isfinite(t1)):
        raise MeasureError(f"window [{t0!r}, {t1!r}] is not finite")
    if t1 <= t0:
        raise MeasureError(f"window end {t1:.6g} s is not after its start {t0:.6g} s")


def _check_positive(**values: float) -> None:
    for name, x in values.items():
        number = isinstance(x, (int, float, np.integer, np.floating))
        if not (number and math.isfinite(x) and x > 0):
            raise MeasureError(f"{name} must be a positive finite number, got {x!r}")


def _crossings(t: np.ndarray, v: np.ndarray, rising: bool) -> np.ndarray:
    pos = v >= 0.0
    if rising:
        i = np.nonzero(~pos[:-1] & pos[1:])[0]
    else:
        i = np.nonzero(pos[:-1] & ~pos[1:])[0]
    v0, v1 = v[i], v[i + 1]
    return t[i] - v0 * (t[i + 1] - t[i]) / (v1 - v0)


def _in_window(c: np.ndarray, t0: float, t1: float) -> np.ndarray:
    lo = np.searchsorted(c, t0, side="left")
    hi = np.searchsorted(c, t1, side="right")
    return c[lo:hi]


def _frequency(c: np.ndarray, t0: float, t1: float, name: str) -> float:
    w = _in_window(c, t0, t1)
    if w.size < 3:
        raise MeasureError(
            f"{name}: {w.size} rising crossings in [{t0:.6g}, {t1:.6g}] s; "
            "at least 3 needed for a frequency"
        )
    return float((w.size - 1) / (w[-1] - w[0]))


def _track(ca: np.ndarray, cb: np.ndarray, t0: float, t1: float, f: float):
    ta = _in_window(ca, t0, t1)
    if ta.size == 0 or cb.size == 0:
        raise MeasureError(f"no rising crossings to pair in [{t0:.6g}, {t1:.6g}] s")
    if cb.size == 1:
        tb = np.full_like(ta, cb[0])
    else:
        j = np.clip(np.searchsorted(cb, ta), 1, cb.size - 1)
        before, after = cb[j - 1], cb[j]
        tb = np.where(np.abs(after - ta) < np.abs(ta - before), after, before)
    ph = _wrap(360.0 * (tb - ta) * f)
    return ta, np.unwrap(ph, period=360.0)


def _wrap(x):
    """Wrap degrees into (-180, 180]."""
    return x - 360.0 * np.ceil((x - 180.0) / 360.0)


def _circular_mean(ph: np.ndarray) -> float:
    z = np.mean(np.exp(1j * np.deg2rad(ph)))
    if abs(z) < _MIN_RESULTANT:
        raise MeasureError("phases are spread evenly round the circle; no mean phase")
    return float(_wrap(np.rad2deg(np.angle(z))))


def _judge(
    cross: list[np.ndarray], t0: float, t1: float, tol_hz: float, slip_deg: float
) -> LockReport:
    freqs = []
    for k, c in enumerate(cross):
        try:
            freqs.append(_frequency(c, t0, t1, f"signals[{k}]"))
        except MeasureError:
            freqs.append(math.nan)
    spread = max(freqs) - min(freqs) if all(map(math.isfinite, freqs)) else math.nan

    phases, slips = [], []
    for k in range(len(cross) - 1):
        fa, fb = freqs[k], freqs[k + 1]
        if not (math.isfinite(fa) and math.isfinite(fb)):
            phases.append(math.nan)
            slips.append(math.nan)
            continue
        _, track = _track(cross[k], cross[k + 1], t0, t1, 0.5 * (fa + fb))
        try:
            phases.append(_circular_mean(track))
        except MeasureError:
            phases.append(math.nan)
        slips.append(float(track.max() - track.min()))
    slip = max(slips) if all(map(math.isfinite, slips)) else math.nan

    locked = bool(
        math.isfinite(spread)
        and spread <= tol_hz
        and math.isfinite(slip)
        and slip <= slip_deg
        and all(map(math.isfinite, phases))
    )
    return LockReport(
        locked=locked,
        freqs_hz=tuple(freqs),
        spread_hz=float(spread),
        phases_deg=tuple(phases),
        slip_deg=float(slip),
    )
