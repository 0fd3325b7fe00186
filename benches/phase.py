#!/usr/bin/env python3
"""Phase bench: coarse-mode steering span and spread of the whole array."""

import concurrent.futures
import math
import multiprocessing
import sys

import numpy as np

from toprun import (
    Environment,
    MeasureError,
    Staircase,
    measure,
    report,
    simulate,
    simulate_steps,
    step_frequencies,
    top_deck,
)

from eiswave import bench, tuning  # toprun puts the project on the path

# receiver band edges where the array is steered
LO_HZ = (2.400e9, 2.4835e9)

# Common tuning staircase for finding each LO. At tt, slow and fast the LOs lie at 1.06 to
# 1.09 V and 1.31 to 1.34 V (extracted core), so the four levels nearest each lie within
# 0.9 to 1.5 V.
TUNE_LEVELS = tuple(0.8 + 0.1 * i for i in range(8))
TUNE_NS = [80] + [25] * (len(TUNE_LEVELS) - 1)

# end-detuning probe, volts
PROBE_STEP = 0.01

# The end and inner VCOs pull apart as the phase grows, so a trim made at zero phase leaves
# (phi12 - phi34) / 2 growing to 1 to 2 degrees at 45 degrees, the same in both senses
# (extracted core, every corner). Each LO therefore gets its trim at 0.69 of its coupling
# rate (near 45 degrees), where the spread rows end. 3 mV of inner offset moves that error
# by 1 to 2 degrees there. The trim starts from no inner offset, because the zero-phase
# trim (+4.1 to +4.5 mV) lay as far from the steered one (-2.2 to +4.1 mV) as no offset does.
STEERED_SHARE = 0.69
STEERED_STEP = 0.003
# 120 and 80 ns give the trims of 150 and 100 ns within 0.07 mV and every figure within
# 0.03 degrees (tt and slow, design failure notes, Benches); 90 and 70 ns in the probe runs
# moved the span at slow by 4.3 degrees, so those stay at 100 ns
STEERED_NS = [120, 80]

# End detuning of each steering step as a share of the LO's probed coupling rate, that is
# sin(phase) for ideal coupling. The couplers saturate at large phase, so the real phase
# runs ahead of these and the steps are fine near 45 degrees. Past 0.78 a coarse grid goes
# on towards the stretch figure, and a nominal run stops at its first unlocked step or once
# it reaches SPAN_GOAL_DEG. A nominal run starts near 12 degrees, so that its spread is read
# across the span; a mismatch sample starts near 37 degrees and stops at its first step of
# 45 degrees or more, the last one that its row reads.
SMALL_SHARES = (0.20, 0.40)
SHARES = (0.60, 0.65, 0.69, 0.72, 0.75, 0.78, 0.84, 0.90, 0.96, 1.02)
SPAN_GOAL_DEG = 60.0
SPREAD_FROM_DEG = 15.0
SPREAD_SPAN_DEG = 45.0

# The slowest chain mode decays with about 12 ns a neper at small phase and slower near
# the lock edge, so every step gets 100 ns before its last 20 ns are judged. The first
# starts from the operating point and gets 20 ns more for the oscillators to grow.
LO_NS = [100] * 2


def staircase_ns(steps):
    return [120] + [100] * (steps - 1)


def shares(nominal):
    return SMALL_SHARES + SHARES if nominal else SHARES


def run_all(env, runs, side_by_side):
    """Locked steps and step frequencies of the runs (name, title, header, stairs), in order.
    Every step must be locked.

    A nominal run makes its runs side by side, in threads of their own, because its cores are
    otherwise idle until its staircases start; a mismatch sample makes them one after
    another, beside the other runs of the sign-off.
    """
    def one(run):
        return simulate(env, run[0], top_deck(run[1], run[2], env.netlist, run[3]))

    if side_by_side:
        with concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
            waves = list(pool.map(one, runs))
    else:
        waves = [one(run) for run in runs]
    steps, freqs = [], []
    for (name, _, _, stairs), (t, outputs) in zip(runs, waves):
        judged = measure.staircase(t, outputs, stairs.edges())
        for i, step in enumerate(judged):
            if not step.locked:
                raise MeasureError(f"{name} run: step {i} is not locked")
        steps += judged
        freqs += step_frequencies(t, outputs, stairs.edges())
    return steps, freqs


def find_lo(env, header):
    """Tuning curve near each LO, from a staircase of all three inputs.

    Each LO gets a cubic v(f - LO) through the four nearest levels, so that the ends can
    be detuned by equal and opposite frequencies however curved the C-V is.
    """
    levels = [v for v in TUNE_LEVELS if v <= env.vdd]
    stairs = Staircase(TUNE_NS[: len(levels)])
    for name in ("vtune1", "vtune_in", "vtune4"):
        stairs.add(name, levels)
    t, outputs = simulate(env, "tune", top_deck("phase bench: LO search", header, env.netlist, stairs))
    freqs = step_frequencies(t, outputs, stairs.edges(), window=15e-9)
    # the steepest 0.1 V chord in the receiver band, of the locked array's common frequency
    chord = tuning.band_chord_peak(levels, freqs, (min(LO_HZ), max(LO_HZ)))
    found = []
    for target in LO_HZ:
        for i in range(len(levels) - 1):
            if min(freqs[i], freqs[i + 1]) <= target <= max(freqs[i], freqs[i + 1]):
                # cubic through the four nearest levels, and its slope there
                start = min(max(i - 1, 0), len(levels) - 4)
                near = slice(start, start + 4)
                found.append(np.polyfit(np.array(freqs[near]) - target, levels[near], 3))
                break
        else:
            raise MeasureError(
                f"LO {target / 1e9:.4f} GHz is outside the tuned range "
                f"{min(freqs) / 1e9:.4f} to {max(freqs) / 1e9:.4f} GHz"
            )
    return found, chord, levels, freqs


def probe_los(env, header, los, side_by_side):
    """Each LO's coupling rate and curve shift, from one short run an LO.

    Each run holds the LO's common tuning at zero detuning, then a 10 mV end-detuning probe.
    The coupling rate is each LO's own, because the same end detuning gives some 6 degrees
    less phase at the upper LO than at the lower one (extracted core, tt), which took that
    LO's staircases two steps longer to reach 45 degrees.
    """
    runs = []
    for index, curve in enumerate(los):
        v = float(np.polyval(curve, 0.0))
        stairs = Staircase(LO_NS)
        stairs.add("vtune1", [v, v - PROBE_STEP])
        stairs.add("vtune4", [v, v + PROBE_STEP])
        stairs.add("vtune_in", [v, v])
        runs.append((f"probe{index}", "phase bench: LO probe", header, stairs))
    steps, freqs = run_all(env, runs, side_by_side)

    k_los, shifts, measured = [], [], []
    for index, (curve, target) in enumerate(zip(los, LO_HZ)):
        # sin(phase) = end detuning / k
        probe = abs(float(np.mean(steps[2 * index + 1].phases_deg)))
        k_los.append(abs(1 / curve[-2]) * PROBE_STEP / math.sin(math.radians(probe)))
        # the search staircase misses each LO by a few MHz; shift each curve by the error
        measured.append(freqs[2 * index])
        shifts.append(curve[-2] * (target - measured[-1]))
    return k_los, shifts, measured


def steered_trim(env, header, los, shifts, k_los, side_by_side, say=print):
    """Inner trim of each LO at STEERED_SHARE of its coupling rate, from one short run an LO.

    Each run holds +d with no inner offset, then with the inner input 3 mV higher. The error
    (phi12 - phi34) / 2 is even in the sense on nominal devices (its two senses differed by
    at most 0.034 degrees at tt and slow), so one sense gives the trim.
    """
    runs = []
    for index, (curve, shift, k_hz) in enumerate(zip(los, shifts, k_los)):
        d = STEERED_SHARE * k_hz
        v = float(np.polyval(curve, 0.0)) + shift
        stairs = Staircase(STEERED_NS)
        stairs.add("vtune1", [float(np.polyval(curve, d)) + shift] * 2)
        stairs.add("vtune4", [float(np.polyval(curve, -d)) + shift] * 2)
        stairs.add("vtune_in", [v, v + STEERED_STEP])
        runs.append((f"steered_trim{index}", "phase bench: steered inner trim", header, stairs))
    steps, _ = run_all(env, runs, side_by_side)

    trims = []
    for index, k_hz in enumerate(k_los):
        at_trim, offset = ((s.phases_deg[0] - s.phases_deg[2]) / 2 for s in steps[2 * index : 2 * index + 2])
        slope = (offset - at_trim) / STEERED_STEP
        if slope == 0:
            raise MeasureError(f"LO {index}: the inner input does not move the end phases when steered")
        trims.append(-at_trim / slope)
        phase = float(np.mean(np.abs(steps[2 * index].phases_deg)))
        say(
            f"# LO {index}: at {STEERED_SHARE * k_hz / 1e6:.2f} MHz ({phase:.1f} deg) no inner offset leaves "
            f"{at_trim:+.2f} deg, {slope * 1e-3:+.2f} deg/mV; steered trim {trims[-1] * 1e3:+.2f} mV"
        )
    return trims


def calibrate(env, header):
    """LO curves, shifts, coupling rates and the steered trims, at the nominal devices of header.

    Every run makes its own: a mismatch sample calibrates on its own nominal copy of the
    header and reads nothing that another run made.
    """
    side_by_side = not env.mismatch()
    curves, chord, levels, freqs = find_lo(env, header)
    print(f"# steepest 0.1 V chord of the tuning curve in the band: {chord / 1e9:.3f} GHz/V", flush=True)
    k_los, shifts, found = probe_los(env, header, curves, side_by_side)
    rates = " and ".join(f"{k / 1e6:.2f}" for k in k_los)
    print(f"# coupling rate {rates} MHz at the two LOs", flush=True)
    trims = steered_trim(env, header, curves, shifts, k_los, side_by_side)
    return {
        "curves": curves, "shifts": shifts, "k_los": k_los, "found": found, "trims": trims,
        "chord": chord, "levels": levels, "freqs": freqs,
    }


def steer(env, lo_index, sense, curve, shift, inner, k_hz, nominal=None):
    """One staircase of end detuning in one sense: its step reports, amplitudes and log lines.

    The staircase is the nominal one unless env holds a mismatch sample, or as nominal says.
    """
    nominal = not env.mismatch() if nominal is None else nominal
    detunings = [sense * share * k_hz for share in shares(nominal)]
    v_common = float(np.polyval(curve, 0.0)) + shift
    stairs = Staircase(staircase_ns(len(detunings)))
    # positive detuning raises VCO 1 and lowers VCO 4 by the same frequency
    stairs.add("vtune1", [float(np.polyval(curve, d)) + shift for d in detunings])
    stairs.add("vtune4", [float(np.polyval(curve, -d)) + shift for d in detunings])
    stairs.add("vtune_in", [v_common + inner] * len(detunings))
    name = f"steer{lo_index}{'p' if sense > 0 else 'n'}"
    goal = SPAN_GOAL_DEG if nominal else SPREAD_SPAN_DEG

    def go_on(steps):
        last = steps[-1]
        return last.locked and float(np.mean(np.abs(last.phases_deg))) < goal

    deck = top_deck("phase bench: steering", env.header, env.netlist, stairs, control=False)
    t, outputs, steps = simulate_steps(env, name, deck, stairs, go_on)
    edges = stairs.edges()[: len(steps) + 1]
    amplitudes = [[measure.peak_amplitude(t, v, b - 20e-9, b) for v in outputs] for b in edges[1:]]
    lines = [
        f"# {name} detuning {d / 1e6:+.2f} MHz locked {s.locked} "
        f"phases {' '.join(f'{p:+.2f}' for p in s.phases_deg)} spread {s.spread_hz / 1e3:.1f} kHz"
        for d, s in zip(detunings, steps)
    ]
    lines.append(f"# {name} stopped after {len(steps)} of {len(detunings)} steps")
    return steps, amplitudes, lines


def amplitude_ratio(steps, amplitudes):
    """End to inner amplitude at the locked step nearest 45 degrees."""
    best = None
    for s, a in zip(steps, amplitudes):
        if not s.locked:
            break
        gap = abs(abs(float(np.mean(s.phases_deg))) - 45)
        if best is None or gap < best[0]:
            best = (gap, (a[0] + a[3]) / (a[1] + a[2]))
    return best[1]


def main():
    env = Environment()
    sample = env.mismatch()
    # the nominal staircase for a sample too, for a run outside sign-off (make sample-staircase)
    full = not sample or "--nominal-staircase" in sys.argv[1:]
    nominal = env.nominal_header() if sample else env.header
    print(f"# phase bench at {env.corner}, cells from {env.netlist}, mismatch {sample}")

    calibration = calibrate(env, nominal)
    curves, shifts, trims, k_los = (calibration[key] for key in ("curves", "shifts", "trims", "k_los"))

    # The four staircases (two LOs, two senses) are independent once the calibration is
    # made. A nominal run goes on to the lock edge, about three times as many steps as a
    # mismatch sample, so it runs them side by side, each in a process of its own with its
    # own folder and one ngspice thread. A sample runs them one after another. Side by side
    # in every run, or two at a time in the nominal runs, the cores were only shared more
    # thinly and the whole sign-off took longer (design failure notes, Benches).
    jobs = {}
    sys.stdout.flush()  # or the forked workers would print it again when they end
    with concurrent.futures.ProcessPoolExecutor(1 if sample else 4, mp_context=multiprocessing.get_context("fork")) as pool:
        for index, (curve, shift) in enumerate(zip(curves, shifts)):
            for sense in (+1, -1):
                jobs[index, sense] = pool.submit(steer, env, index, sense, curve, shift, trims[index], k_los[index], full)
        runs = {key: job.result() for key, job in jobs.items()}

    spans, spreads, beyond, ratios = [], [], [], []
    for index, (curve, shift) in enumerate(zip(curves, shifts)):
        print(
            f"# LO {LO_HZ[index] / 1e9:.4f} GHz: search gave {calibration['found'][index] / 1e9:.4f} GHz, "
            f"common tuning {np.polyval(curve, 0.0) + shift:.4f} V, Kvco {1e-9 / curve[-2]:.3f} GHz/V, "
            f"inner trim {trims[index] * 1e3:+.2f} mV"
        )
        positive, amp_p, lines_p = runs[index, +1]
        negative, amp_n, lines_n = runs[index, -1]
        print("\n".join(lines_p + lines_n), flush=True)
        try:
            result = measure.span_and_spread(
                positive, negative,
                start_deg=SPREAD_FROM_DEG if full else None,
                reach_deg=SPREAD_SPAN_DEG if sample else None,
            )
        except MeasureError as error:
            who = f"mismatch sample {env.folder.name}" if sample else f"nominal run at {env.corner}"
            raise MeasureError(f"{who}, LO {index} ({LO_HZ[index] / 1e9:.4f} GHz): {error}") from None
        print(
            f"# LO {index}: span {result.span_positive:+.2f} / {result.span_negative:+.2f} deg, "
            f"spread {result.spread_deg:.2f} deg up to the first step of 45 deg, "
            f"{result.spread_beyond_deg:.2f} deg past it"
        )
        spans.append(result.span_deg)
        spreads.append(result.spread_deg)
        beyond.append(result.spread_beyond_deg)
        ratios.append(max(amplitude_ratio(positive, amp_p), amplitude_ratio(negative, amp_n)))

    report("kvco_band_chord_ghz_v", calibration["chord"] / 1e9, 3)
    report("inner_trim_mv", trims[0] * 1e3)
    report("coupling_mhz", k_los[0] / 1e6)
    report("amplitude_ratio", max(ratios))
    report("span_deg", min(spans))
    report("spread_deg", max(spreads))
    # printed for the datasheet and judged by no row: near the lock edge the middle link
    # loses lock first
    if full and not all(np.isnan(beyond)):
        report("spread_past_45_deg", float(np.nanmax(beyond)))


if __name__ == "__main__":
    bench.run("phase", main)
