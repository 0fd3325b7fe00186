"""Van der Pol model parameters from block simulations of the transistor circuit."""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence

import numpy as np

from eiswave import MeasureError

# samples of one cycle for the describing function and the cubic fit
CYCLE = 720


@dataclass
class Channel:
    """Triode coupler side: i = F(v_from) - F(v_to), F = beta / 2 q^2."""

    beta: float
    v0: float
    s: float

    def charge(self, v):
        x = (np.asarray(v, dtype=float) - self.v0) / (2 * self.s)
        return 2 * self.s * np.logaddexp(0.0, x)

    def conductance(self, v):
        """dF/dv, the small-signal conductance with both ends at v."""
        x = (np.asarray(v, dtype=float) - self.v0) / (2 * self.s)
        return self.beta * self.charge(v) / (1 + np.exp(-x))

    def current(self, v_from, v_to):
        return self.beta / 2 * (self.charge(v_from) ** 2 - self.charge(v_to) ** 2)


def describing_function(v: Sequence[float], i: Sequence[float], amplitude: float) -> float:
    """Fundamental of i(A cos theta) over A: the large-signal conductance at amplitude A."""
    v, i = _curve(v, i)
    if not 0 < amplitude <= min(-v[0], v[-1]):
        raise MeasureError(f"amplitude {amplitude:.4g} V is outside the swept {v[0]:.4g} to {v[-1]:.4g} V")
    theta = np.linspace(0, 2 * np.pi, CYCLE, endpoint=False)
    return float(2 * np.mean(np.interp(amplitude * np.cos(theta), v, i) * np.cos(theta)) / amplitude)


def amplitude(v: Sequence[float], i: Sequence[float], g: float) -> float:
    """Amplitude at which the device's large-signal conductance cancels the tank's g."""
    v, i = _curve(v, i)
    top = min(-v[0], v[-1])
    low, high = 1e-3 * top, top
    if describing_function(v, i, low) + g >= 0:
        raise MeasureError(f"the device does not overcome {g * 1e3:.3f} mS at small signal: no oscillation")
    if describing_function(v, i, high) + g <= 0:
        raise MeasureError(f"the amplitude for {g * 1e3:.3f} mS lies beyond the swept {top:.3g} V")
    for _ in range(60):
        middle = (low + high) / 2
        if describing_function(v, i, middle) + g < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def cubic_fit(v: Sequence[float], i: Sequence[float], amplitude: float) -> tuple[float, float]:
    """a and b of i = -a v + b v^3 fitted over one cycle of amplitude A.

    Sampled evenly in phase, the least-squares fit matches the fundamental and the third
    harmonic exactly, so -a + (3/4) b A^2 is the device's own conductance at A.
    """
    v, i = _curve(v, i)
    describing_function(v, i, amplitude)
    theta = np.linspace(0, 2 * np.pi, CYCLE, endpoint=False)
    x = amplitude * np.cos(theta)
    basis = np.column_stack([-x, x**3])
    (a, b), *_ = np.linalg.lstsq(basis, np.interp(x, v, i), rcond=None)
    return float(a), float(b)


def channel_fit(v: Sequence[float], g: Sequence[float], window: tuple[float, float]) -> Channel:
    """Channel that best fits the conductance g(v) of a coupler side over window.

    beta is linear once v0 and s are chosen, so v0 and s are searched on a grid, then
    refined on a finer grid round the best point.
    """
    v, g = _curve(v, g, odd=False)
    inside = (v >= window[0]) & (v <= window[1])
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"fewer than 5 points of the conductance lie in {window[0]:.3g} to {window[1]:.3g} V")
    v, g = v[inside], g[inside]
    if np.max(g) <= 0:
        raise MeasureError("the coupler does not conduct anywhere in the window")

    def best(v0s, ss):
        found = None
        for v0 in v0s:
            for s in ss:
                shape = Channel(1.0, v0, s).conductance(v)
                norm = float(shape @ shape)
                if norm == 0:
                    continue
                beta = float(shape @ g) / norm
                error = float(np.sum((g - beta * shape) ** 2))
                if found is None or error < found[0]:
                    found = (error, Channel(beta, v0, s))
        return found[1]

    rough = best(np.linspace(window[0] - 1.0, window[1], 121), np.geomspace(0.01, 0.3, 31))
    fine = best(
        np.linspace(rough.v0 - 0.02, rough.v0 + 0.02, 41),
        np.geomspace(rough.s / 1.15, rough.s * 1.15, 21),
    )
    if fine.beta <= 0:
        raise MeasureError("the coupler fit gives no positive beta")
    return fine


def cycle_conductance(conductance, centre: float, swing: float) -> float:
    """Mean small-signal conductance of a coupler whose ends swing together by swing."""
    theta = np.linspace(0, 2 * np.pi, CYCLE, endpoint=False)
    return float(np.mean(conductance(centre + swing * np.cos(theta))))


def capacitance_fit(
    levels: Sequence[float], freqs_hz: Sequence[float], inductance: float, centre: float, points: int = 5
) -> list[float]:
    """c0..c3 of C(vt) = c0 + c1 x + c2 x^2 + c3 x^3, x = vt - centre, from a tuning curve.

    C is what puts the tank on the measured frequency with the inductance L, fitted on the
    points levels nearest the centre.
    """
    levels, freqs = _curve(levels, freqs_hz, odd=False)
    if np.any(freqs <= 0) or inductance <= 0:
        raise MeasureError("frequencies and the inductance must be positive")
    if levels.size < max(points, 4):
        raise MeasureError(f"{levels.size} tuning levels, at least {max(points, 4)} needed")
    nearest = np.sort(np.argsort(np.abs(levels - centre))[:points])
    x = levels[nearest] - centre
    c = 1 / (inductance * (2 * np.pi * freqs[nearest]) ** 2)
    return [float(k) for k in np.polyfit(x, c, 3)[::-1]]


def tuning_for(c: Sequence[float], centre: float, inductance: float, f_hz: float, span: float = 0.5) -> float:
    """Tuning voltage at which C(vt) = c0 + c1 x + c2 x^2 + c3 x^3 puts the tank on f_hz.

    Searched within span of the centre, where C must rise or fall steadily.
    """
    if f_hz <= 0 or inductance <= 0:
        raise MeasureError("the frequency and the inductance must be positive")
    wanted = 1 / (inductance * (2 * math.pi * f_hz) ** 2)

    def excess(v):
        x = v - centre
        return c[0] + x * (c[1] + x * (c[2] + x * c[3])) - wanted

    low, high = centre - span, centre + span
    grid = np.linspace(low, high, 201)
    values = np.array([excess(v) for v in grid])
    if np.any(np.diff(np.sign(np.diff(values))) != 0):
        raise MeasureError(f"C(vt) is not monotonic within {span} V of {centre:.4g} V")
    if values[0] * values[-1] > 0:
        raise MeasureError(f"{f_hz / 1e9:.5g} GHz is out of the model's reach within {span} V of {centre:.4g} V")
    for _ in range(80):
        middle = (low + high) / 2
        if excess(low) * excess(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def resonance_admittance(f: Sequence[float], y_real: Sequence[float], y_imag: Sequence[float]) -> tuple[float, float]:
    """Frequency where the admittance's imaginary part rises through zero, and G there."""
    f, y_real = _curve(f, y_real, odd=False)
    _, y_imag = _curve(f, y_imag, odd=False)
    rises = np.nonzero((y_imag[:-1] < 0) & (y_imag[1:] >= 0))[0]
    if rises.size != 1:
        raise MeasureError(f"the tank admittance crosses zero {rises.size} times rising, not once")
    k = int(rises[0])
    share = -y_imag[k] / (y_imag[k + 1] - y_imag[k])
    return float(f[k] + share * (f[k + 1] - f[k])), float(y_real[k] + share * (y_real[k + 1] - y_real[k]))


def parallel_inductance(f: float, y_imag: float) -> float:
    """L of the inductor's parallel form from its admittance's imaginary part at f."""
    if y_imag >= 0 or f <= 0:
        raise MeasureError(f"{y_imag:.4g} S at {f:.4g} Hz is not inductive")
    return -1 / (2 * math.pi * f * y_imag)


def _curve(x, y, odd: bool = True) -> tuple[np.ndarray, np.ndarray]:
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 4:
        raise MeasureError("a curve needs two equal 1-D arrays of at least 4 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a curve holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("a curve's abscissa must rise strictly")
    if odd and not (x[0] < 0 < x[-1]):
        raise MeasureError("a device curve must be swept through zero")
    return x, y
