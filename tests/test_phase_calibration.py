"""Arithmetic of the phase bench's calibration and the model bench's comparison."""

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402
import phase  # noqa: E402
from eiswave import MeasureError  # noqa: E402
from eiswave.measure import LockReport  # noqa: E402

TARGETS = phase.LO_HZ
KVCO = 0.4e9  # Hz/V, falling with the tuning voltage
CURVE = [0.0, 0.0, -1 / KVCO, 1.2]


def report(phases, freq=2.4e9, locked=True):
    return LockReport(locked, (freq,) * 4, 0.0, tuple(phases), 0.0)


class FakeEnv:
    def __init__(self, mismatch):
        self._mismatch = mismatch

    def mismatch(self):
        return self._mismatch


def fake_run_all(steps, freqs, calls):
    def run_all(env, runs, side_by_side):
        calls.append((len(runs), side_by_side))
        return steps, freqs

    return run_all


@pytest.mark.parametrize("rates", [(20e6, 30e6), (30e6, 20e6)])
def test_each_lo_gets_its_own_coupling_rate_and_shift(monkeypatch, rates):
    steps, freqs = [], []
    for k_hz, target, miss in zip(rates, TARGETS, (3e6, -2e6)):
        # the probe's 10 mV gives 4 MHz of end detuning, sin(phase) = 4 MHz / k
        probe = math.degrees(math.asin(phase.PROBE_STEP * KVCO / k_hz))
        steps += [report((0.1, 0.0, -0.1)), report((probe + 0.5, probe, probe - 0.5))]
        freqs += [target + miss, target + miss]
    calls = []
    monkeypatch.setattr(phase, "run_all", fake_run_all(steps, freqs, calls))
    k_los, shifts, measured = phase.probe_los(FakeEnv(False), None, [CURVE, CURVE], True)
    assert k_los == pytest.approx(rates, rel=1e-9)
    # 3 MHz high needs 7.5 mV more tuning, 2 MHz low 5 mV less
    assert shifts == pytest.approx([7.5e-3, -5e-3])
    assert measured == pytest.approx([TARGETS[0] + 3e6, TARGETS[1] - 2e6])
    assert calls == [(2, True)]


def steered_steps(offsets_error, slope):
    """Steps of two LOs, each +d at no inner offset and at 3 mV."""
    steps = []
    for e0 in offsets_error:
        for offset in (0.0, phase.STEERED_STEP):
            error = e0 + slope * offset
            steps.append(report((45 + error, 45, 45 - error)))
    return steps


@pytest.mark.parametrize("errors", [(1.2, -0.6), (-0.6, 1.2)])
def test_the_steered_trim_cancels_the_end_phase_error_of_each_lo(monkeypatch, errors):
    slope = 500.0  # deg/V, 0.5 deg/mV
    calls = []
    monkeypatch.setattr(phase, "run_all", fake_run_all(steered_steps(errors, slope), [], calls))
    lines = []
    trims = phase.steered_trim(FakeEnv(True), None, [CURVE, CURVE], [0.0, 0.0], [30e6, 32e6], False, lines.append)
    assert trims == pytest.approx([-e / slope for e in errors], abs=1e-9)
    assert calls == [(2, False)]
    assert len(lines) == 2 and "steered trim" in lines[0]


def test_the_steered_trim_fails_when_the_inner_input_does_nothing(monkeypatch):
    monkeypatch.setattr(phase, "run_all", fake_run_all(steered_steps((1.0, 1.0), 0.0), [], []))
    with pytest.raises(MeasureError, match="does not move the end phases"):
        phase.steered_trim(FakeEnv(False), None, [CURVE, CURVE], [0.0, 0.0], [30e6, 32e6], True, print)


def test_a_nominal_staircase_starts_below_15_degrees_and_a_sample_near_37():
    assert math.degrees(math.asin(phase.shares(nominal=True)[0])) < phase.SPREAD_FROM_DEG
    assert phase.shares(nominal=False)[0] == pytest.approx(0.60)
    assert len(phase.staircase_ns(4)) == 4 and phase.staircase_ns(4)[0] > phase.staircase_ns(4)[1]


def test_the_model_must_hold_lock_where_the_core_is_locked():
    detunings = [1e6, 2e6, 3e6, 4e6]
    core = [report((10, 10, 10)), report((20, 21, 22)), report((30, 30, 30)), report((0, 0, 0), locked=False)]
    held = [report((11, 10, 10)), report((20, 24, 22)), report((30, 30, 29)), report((0, 0, 0), locked=False)]
    gaps, unlocked, lines = model.compare(detunings, core, held)
    assert gaps == pytest.approx([1, 3, 1]) and unlocked == [] and len(lines) == 3

    lost = held[:2] + [report((-80, 50, 3), locked=False), held[3]]
    gaps, unlocked, lines = model.compare(detunings, core, lost)
    assert unlocked == [3e6]
    assert "model unlocked" in lines[2]

    with pytest.raises(MeasureError, match="the model ran 2 steps against the core's 3 locked ones"):
        model.compare(detunings, core, held[:2])
