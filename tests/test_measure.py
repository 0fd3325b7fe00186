"""Tests of eiswave.measure on synthetic signals with known answers."""

import math

import numpy as np
import pytest

from eiswave import MeasureError
from eiswave.measure import (
    LockReport,
    crossings,
    frequency,
    lock_time,
    peak_amplitude,
    phase_deg,
    phase_track,
    span_and_spread,
    staircase,
    window_locked,
)

F0 = 2.44e9
T0 = 1.0 / F0
NS = 1e-9


def time_base(t_end, jitter=0.0, seed=1):
    """Samples every T0/40 up to t_end; jitter > 0 scatters the steps."""
    n = int(math.ceil(t_end / (T0 / 40)))
    dt = np.full(n, T0 / 40)
    if jitter:
        dt *= 1.0 + jitter * np.random.default_rng(seed).uniform(-1.0, 1.0, n)
    return np.concatenate(([0.0], np.cumsum(dt)))


def array_record(t, offsets_hz, phases_deg, amp=0.5):
    """One sine per output: frequency F0 + offsets_hz[k](t), start phase phases_deg[k].

    offsets_hz[k] is a constant or a function of t; the phase is its
    running integral.
    """
    signals = []
    for off, ph0 in zip(offsets_hz, phases_deg):
        df = off(t) if callable(off) else np.full_like(t, off)
        cycles = np.concatenate(([0.0], np.cumsum(0.5 * (df[1:] + df[:-1]) * np.diff(t))))
        extra = 2 * np.pi * cycles
        signals.append(amp * np.sin(2 * np.pi * F0 * t + extra + np.deg2rad(ph0)))
    return signals


# ---- crossings, frequency, amplitude -----------------------------------------


def test_crossings_rising_and_falling_of_a_sine():
    t = time_base(5.3 * T0, jitter=0.4)
    v = np.sin(2 * np.pi * F0 * t)
    up = crossings(t, v)
    down = crossings(t, v, rising=False)
    # Rising at k*T0 (k >= 1: the sample at t = 0 is already on zero), falling at (k + 1/2)*T0.
    np.testing.assert_allclose(up, np.arange(1, 6) * T0, rtol=0, atol=1e-4 * T0)
    np.testing.assert_allclose(down, (np.arange(0, 5) + 0.5) * T0, rtol=0, atol=1e-4 * T0)
    # A signal that never crosses has no crossings.
    assert crossings(t, 0.2 + 0.1 * np.sin(2 * np.pi * F0 * t)).size == 0


def test_frequency_on_jittered_time_steps():
    t = time_base(60 * NS, jitter=0.5)
    v = 0.55 * np.sin(2 * np.pi * F0 * t + 0.3)
    assert frequency(t, v, 10 * NS, 50 * NS) == pytest.approx(F0, rel=1e-4)


def test_frequency_needs_three_crossings():
    t = time_base(5 * NS)
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError, match="2 rising crossings.*at least 3"):
        frequency(t, v, 0.3 * NS, 0.3 * NS + 1.5 * T0)


def test_peak_amplitude_of_a_sine_with_offset():
    # Samples half a step either side of the peaks: the worst case at T/40,
    # reading low by 1 - cos(pi/40) = 0.31 %.
    t = time_base(20 * NS) + T0 / 80
    v = 0.3 + 0.55 * np.sin(2 * np.pi * F0 * t)
    a = peak_amplitude(t, v, 5 * NS, 15 * NS)
    assert a == pytest.approx(0.55 * math.cos(math.pi / 40), rel=1e-3)
    assert a == pytest.approx(0.55, rel=0.004)


def test_malformed_arrays_raise():
    t = time_base(5 * NS)
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError, match="at least 2"):
        crossings([], [])
    with pytest.raises(MeasureError, match="shape"):
        frequency(t, v[:-1], 0, 5 * NS)
    with pytest.raises(MeasureError, match="increase strictly"):
        crossings(t[::-1], v)
    with pytest.raises(MeasureError, match="not after its start"):
        peak_amplitude(t, v, 4 * NS, 1 * NS)


# ---- phase -------------------------------------------------------------------


@pytest.mark.parametrize("lead", [30.0, -150.0])
def test_phase_reads_known_lead_in_both_orders(lead):
    t = time_base(30 * NS, jitter=0.3)
    a, b = array_record(t, [0.0, 0.0], [lead, 0.0])
    assert phase_deg(t, a, b, 5 * NS, 25 * NS) == pytest.approx(lead, abs=0.1)
    assert phase_deg(t, b, a, 5 * NS, 25 * NS) == pytest.approx(-lead, abs=0.1)


def test_phase_wraps_into_half_open_interval():
    t = time_base(30 * NS)
    a, b = array_record(t, [0.0, 0.0], [200.0, 0.0])
    assert phase_deg(t, a, b, 5 * NS, 25 * NS) == pytest.approx(-160.0, abs=0.1)
    a, b = array_record(t, [0.0, 0.0], [180.0, 0.0])
    assert abs(phase_deg(t, a, b, 5 * NS, 25 * NS)) == pytest.approx(180.0, abs=0.1)


def test_phase_needs_both_frequencies():
    t = time_base(30 * NS)
    a = np.sin(2 * np.pi * F0 * t)
    dead = np.zeros_like(t)
    with pytest.raises(MeasureError, match="vb: 0 rising crossings"):
        phase_deg(t, a, dead, 5 * NS, 25 * NS)


def test_phase_track_of_a_slip_is_an_unwrapped_ramp():
    # a runs 100 MHz fast: its lead grows by 360 * 100e6 * 20e-9 = 720 degrees.
    t = time_base(30 * NS)
    a, b = array_record(t, [100e6, 0.0], [0.0, 0.0])
    times, track = phase_track(t, a, b, 5 * NS, 25 * NS)
    assert np.all(np.diff(track) > 0)
    slope = np.polyfit(times, track, 1)[0]
    assert slope == pytest.approx(360 * 100e6, rel=0.05)
    assert track[-1] - track[0] > 650


# ---- lock --------------------------------------------------------------------


def test_window_locked_reads_unequal_adjacent_phases_in_order():
    t = time_base(30 * NS)
    sig = array_record(t, [0.0] * 4, [0.0, -10.0, -35.0, -30.0])
    rep = window_locked(t, sig, 5 * NS, 25 * NS)
    assert rep.locked
    np.testing.assert_allclose(rep.phases_deg, [10.0, 25.0, -5.0], atol=0.1)
    assert rep.spread_hz < 1e4
    assert rep.slip_deg < 0.2


def test_window_locked_rejects_a_record_slipping_by_1_mhz():
    t = time_base(30 * NS)
    sig = array_record(t, [0.0, 0.0, 1e6, 0.0], [0.0, -20.0, -40.0, -60.0])
    rep = window_locked(t, sig, 5 * NS, 25 * NS)
    assert not rep.locked
    assert rep.spread_hz == pytest.approx(1e6, rel=0.05)
    # Over about 20 ns the pairs next to output 2 walk by up to 7.2 degrees.
    assert 6.5 < rep.slip_deg < 7.3


def test_slip_rule_catches_a_slip_the_loose_frequency_rule_passes():
    # 2.4400 against 2.4406 GHz over 20 ns: 4.3 degrees of walk.
    t = time_base(30 * NS)
    sig = array_record(t, [0.0, 0.6e6], [0.0, 0.0])
    loose = window_locked(t, sig, 5 * NS, 25 * NS, tol_hz=1e6)
    assert loose.locked
    assert 3.9 < loose.slip_deg < 4.4
    assert loose.phases_deg[0] < 0  # output 1 runs fast, so output 0 falls behind
    assert not window_locked(t, sig, 5 * NS, 25 * NS, tol_hz=1e6, slip_deg=2.0).locked
    assert not window_locked(t, sig, 5 * NS, 25 * NS).locked


def test_window_with_a_dead_output_is_unlocked_not_an_error():
    t = time_base(30 * NS)
    sig = array_record(t, [0.0, 0.0], [0.0, -20.0]) + [np.zeros_like(t)]
    rep = window_locked(t, sig, 5 * NS, 25 * NS)
    assert not rep.locked
    assert math.isnan(rep.freqs_hz[2]) and math.isnan(rep.phases_deg[1])


def test_lock_time_of_frequency_offsets_decaying_to_zero():
    # Offsets 0, 10, 20, 30 MHz fall linearly to zero 60 ns after the ramp
    # start at 10 ns; the window starting 55 ns after it still sees 0.31 MHz.
    t = time_base(150 * NS)
    ramp, settle = 10 * NS, 60 * NS

    def offset(df):
        return lambda tt: df * np.clip(1 - (tt - ramp) / settle, 0.0, 1.0)

    sig = array_record(t, [offset(k * 10e6) for k in range(4)], [0.0, -20.0, -40.0, -60.0])
    got = lock_time(t, sig, t_start=ramp)
    assert got is not None and abs(got - settle) <= 5 * NS


def test_lock_time_waits_for_the_phase_to_settle():
    # 60 kHz offset (inside tol_hz) until 400 ns: the phase walks 8.64 degrees
    # and comes within 3 degrees of its final value when the window centre
    # passes 261.1 ns, so for the window start at 251.1 ns.
    t = time_base(500 * NS)
    sig = array_record(t, [0.0, lambda tt: np.where(tt < 400 * NS, 60e3, 0.0)], [0.0, 0.0])
    got = lock_time(t, sig)
    assert got is not None and abs(got - 251.1 * NS) <= 5 * NS


def test_lock_time_waits_for_a_common_frequency_drift_to_settle():
    # All four run 5 MHz high until 100 ns with steady phases, as when the
    # bias still settles; a window counts once it holds under 1 MHz of that,
    # from a start of 96 ns on.
    t = time_base(200 * NS)
    drift = lambda tt: np.where(tt < 100 * NS, 5e6, 0.0)
    sig = array_record(t, [drift] * 4, [0.0, -20.0, -40.0, -60.0])
    got = lock_time(t, sig)
    assert got is not None and 95 * NS <= got <= 101 * NS
    assert lock_time(t, sig, settle_hz=10e6) == 0.0


def test_lock_time_of_a_record_that_never_locks_is_none():
    t = time_base(100 * NS)
    sig = array_record(t, [0.0, 1e6, 2e6, 3e6], [0.0, 0.0, 0.0, 0.0])
    assert lock_time(t, sig) is None


def test_staircase_judges_the_end_of_each_step():
    # Adjacent phase 10 then 30 degrees, each reached by a 5 ns ramp after
    # the step edge; in the third step output 3 runs 1 MHz fast.
    edges = [0.0, 40 * NS, 80 * NS, 120 * NS]
    t = time_base(120 * NS)
    per_step = 10.0 + 20.0 * np.clip((t - edges[1]) / (5 * NS), 0.0, 1.0)
    slip = 2 * np.pi * 1e6 * np.clip(t - edges[2], 0.0, None)
    sig = [
        0.5 * np.sin(2 * np.pi * F0 * t - np.deg2rad(k * per_step) + (k == 3) * slip)
        for k in range(4)
    ]
    reps = staircase(t, sig, edges)
    assert [r.locked for r in reps] == [True, True, False]
    np.testing.assert_allclose(reps[0].phases_deg, [10.0] * 3, atol=0.1)
    np.testing.assert_allclose(reps[1].phases_deg, [30.0] * 3, atol=0.1)
    with pytest.raises(MeasureError, match="shorter than"):
        staircase(t, sig, edges, window=50 * NS)


# ---- span and spread ---------------------------------------------------------


def step(*phases, locked=True):
    return LockReport(locked, (F0,) * 4, 0.0, tuple(phases), 0.0)


def flip(reports):
    return [
        LockReport(r.locked, r.freqs_hz, r.spread_hz, tuple(-p for p in r.phases_deg), r.slip_deg)
        for r in reports
    ]


def test_span_is_the_smaller_sense_in_both_orders():
    # Positive sense stops at 50 (the locked 70 after the unlocked step is ignored).
    short = [step(10, 10, 10), step(30, 30, 30), step(50, 50, 50)]
    short += [step(0, 0, 0, locked=False), step(70, 70, 70)]
    long = [step(12, 12, 12), step(40, 40, 40), step(62, 62, 62)]
    res = span_and_spread(short, flip(long))
    assert (res.span_deg, res.span_positive, res.span_negative) == pytest.approx((50, 50, -62))
    res = span_and_spread(long, flip(short))
    assert (res.span_deg, res.span_positive, res.span_negative) == pytest.approx((50, 62, -50))


def test_spread_is_the_largest_in_either_sense():
    wide = [step(9, 10, 11), step(27, 30, 33)]  # spreads 2 and 6
    narrow = [step(10, 10, 11), step(30, 31, 33)]  # spreads 1 and 3
    assert span_and_spread(wide, flip(narrow)).spread_deg == pytest.approx(6)
    assert span_and_spread(narrow, flip(wide)).spread_deg == pytest.approx(6)


def test_spread_counts_steps_up_to_the_first_past_45_degrees():
    pos = [
        step(10, 11, 12),  # 2
        step(40, 44, 48),  # mean 44, spread 8
        step(45, 50, 54),  # first mean >= 45, spread 9: counted
        step(60, 70, 85),  # spread 25: past 45, not counted
    ]
    neg = flip([step(10, 10, 10), step(3, 20, 40, locked=False), step(20, 30, 60)])
    res = span_and_spread(pos, neg)
    assert res.spread_deg == pytest.approx(9)
    assert res.span_negative == pytest.approx(-10)


def test_span_needs_a_locked_step_in_each_sense():
    with pytest.raises(MeasureError, match="negative sense has no locked step"):
        neg = [step(-10, -10, -10, locked=False), step(-20, -20, -20)]
        span_and_spread([step(10, 10, 10)], neg)
    with pytest.raises(MeasureError, match="positive sense has no locked step"):
        span_and_spread([], [step(-10, -10, -10)])


def test_a_sample_that_unlocks_at_41_degrees_fails_in_either_sense():
    reached = [step(36, 37, 38), step(44, 46, 48)]
    unlocked = [step(36, 37, 38), step(40, 41, 42), step(0, 0, 0, locked=False)]
    with pytest.raises(MeasureError, match=r"negative sense reaches no locked step of 45 deg.*41\.00 deg.*not locked"):
        span_and_spread(reached, flip(unlocked), reach_deg=45)
    with pytest.raises(MeasureError, match=r"positive sense reaches no locked step of 45 deg"):
        span_and_spread(unlocked, flip(reached), reach_deg=45)
    # a staircase that ends below 45 degrees fails too
    with pytest.raises(MeasureError, match="staircase ends there"):
        span_and_spread(reached, flip(unlocked[:2]), reach_deg=45)
    # without the bound the same record gives its spread below 41 degrees
    assert span_and_spread(reached, flip(unlocked)).spread_deg == pytest.approx(4)
    assert span_and_spread(reached, flip(reached), reach_deg=45).span_deg == pytest.approx(46)


def test_the_spread_is_read_from_a_small_phase_when_asked():
    small = [step(11, 12, 13), step(36, 37, 38), step(44, 46, 48)]
    large = small[1:]
    assert span_and_spread(small, flip(small), start_deg=15).spread_deg == pytest.approx(4)
    with pytest.raises(MeasureError, match="positive sense starts at 37.00 deg, above the 15 deg"):
        span_and_spread(large, flip(small), start_deg=15)
    with pytest.raises(MeasureError, match="negative sense starts at 37.00 deg"):
        span_and_spread(small, flip(large), start_deg=15)


def test_the_spread_past_45_degrees_is_kept_apart_in_both_orders():
    near = [step(10, 12, 14), step(44, 46, 48), step(50, 53, 56)]  # 4, 4, then 6 past 45
    far = [step(10, 11, 12), step(44, 46, 47), step(52, 58, 61)]  # 2, 3, then 9 past 45
    for pos, neg in ((near, far), (far, near)):
        res = span_and_spread(pos, flip(neg))
        assert res.spread_deg == pytest.approx(4)
        assert res.spread_beyond_deg == pytest.approx(9)
    assert math.isnan(span_and_spread(near[:2], flip(far[:2])).spread_beyond_deg)
