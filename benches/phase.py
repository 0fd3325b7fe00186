#!/usr/bin/env python3
"""Phase bench: coarse-mode steering span and spread of the whole array."""

import concurrent.futures
import dataclasses
import fcntl
import hashlib
import json
import math
import multiprocessing
import re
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

# common tuning staircase for finding each LO
TUNE_LEVELS = tuple(0.6 + 0.1 * i for i in range(10))
TUNE_NS = [80] + [25] * (len(TUNE_LEVELS) - 1)

# inner trim and end-detuning probe, volts
TRIM_STEP = 0.01
PROBE_STEP = 0.01

# The end and inner VCOs pull apart as the phase grows, so a trim made at zero phase leaves
# (phi12 - phi34) / 2 growing to 1 to 2 degrees at 45 degrees, the same in both senses
# (extracted core, every corner). Each LO therefore gets its own trim at 0.69 of its
# coupling rate (near 45 degrees), among the steps that the spread rows read. 3 mV of
# inner offset moves that error by 1 to 2 degrees there.
STEERED_SHARE = 0.69
STEERED_STEP = 0.003
STEERED_NS = [150, 100]

# End detuning of each steering step as a share of the LO's probed coupling rate, that is
# sin(phase) for ideal coupling. The couplers saturate at large phase, so the real phase
# runs ahead of these and the steps are fine near 45 degrees. Past 0.78 a coarse grid goes
# on towards the stretch figure, and a run stops at its first unlocked step or once it
# reaches SPAN_GOAL_DEG.
SHARES = (0.60, 0.65, 0.69, 0.72, 0.75, 0.78, 0.84, 0.90, 0.96, 1.02)
SPAN_GOAL_DEG = 60.0

# No row reads a mismatch sample past its first step whose mean phase reaches 45 degrees.
SPREAD_SPAN_DEG = 45.0

# The slowest chain mode decays with about 12 ns a neper at small phase and slower near
# the lock edge, so every step gets 100 ns before its last 20 ns are judged. The first
# starts from the operating point and gets 20 ns more for the oscillators to grow.
STEER_NS = [120] + [100] * (len(SHARES) - 1)
TRIM_NS = [100] * 2


def side_by_side(env, runs):
    """Locked steps and step frequencies of the runs (name, title, header, stairs), run in
    threads of their own, in order. Every step must be locked.

    The calibration is cut into short runs from the operating point, because the corner's
    nominal run and every mismatch sample of it wait for the calibration, while the cores
    are still mostly idle.
    """
    with concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
        waves = list(pool.map(lambda run: simulate(env, run[0], top_deck(run[1], run[2], env.netlist, run[3])), runs))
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


def trim(env, header, los):
    """Inner trim, each LO's coupling rate and curve shift, from three short runs side by side.

    First LO: common tuning at zero detuning, the inner input 10 mV either side, and a 10 mV
    end-detuning probe. Second LO: zero detuning and the same probe. The coupling rate is
    each LO's own, because the same end detuning gives some 6 degrees less phase at the
    upper LO than at the lower one (extracted core, tt), which took that LO's staircases
    two steps longer to reach 45 degrees.
    """
    v0, v1 = (float(np.polyval(curve, 0.0)) for curve in los)
    # each run: LO's common tuning, end-detuning probe and inner offset of its two steps
    plan = (
        ("trim0", v0, [0.0, 0.0], [0.0, -TRIM_STEP]),
        ("trim1", v0, [0.0, PROBE_STEP], [TRIM_STEP, 0.0]),
        ("trim2", v1, [0.0, PROBE_STEP], [0.0, 0.0]),
    )
    runs = []
    for name, v, probe, offset in plan:
        stairs = Staircase(TRIM_NS)
        stairs.add("vtune1", [v - p for p in probe])
        stairs.add("vtune4", [v + p for p in probe])
        stairs.add("vtune_in", [v + o for o in offset])
        runs.append((name, "phase bench: inner trim", header, stairs))
    steps, freqs = side_by_side(env, runs)
    # zero, inner -10 mV, inner +10 mV, probe at the first LO; zero, probe at the second
    steps0, steps1 = steps[:4], steps[4:]
    freqs0, freqs1 = freqs[:4], freqs[4:]

    # (phi12 - phi34) / 2 is odd in the inner offset and zero when trimmed
    offsets = [0.0, -TRIM_STEP, TRIM_STEP]
    error = [(s.phases_deg[0] - s.phases_deg[2]) / 2 for s in steps0[:3]]
    slope, intercept = np.polyfit(offsets, error, 1)
    if slope == 0:
        raise MeasureError("the inner input does not move the end phases")
    inner = -intercept / slope

    # coupling rate of each LO from its probe: sin(phase) = end detuning / k
    k_los = []
    for curve, probe_step in zip(los, (steps0[3], steps1[1])):
        probe = abs(float(np.mean(probe_step.phases_deg)))
        k_los.append(abs(1 / curve[-2]) * PROBE_STEP / math.sin(math.radians(probe)))

    # the search staircase misses each LO by a few MHz; shift each curve by the error
    measured = (freqs0[0], freqs1[0])
    shifts = [curve[-2] * (target - f) for curve, target, f in zip(los, LO_HZ, measured)]
    return inner, k_los, shifts, measured


def steered_trim(env, header, los, shifts, inner, k_los, say=print):
    """Inner trim of each LO at STEERED_SHARE of its coupling rate, from short runs side by side.

    For each LO: +d at the zero-phase trim, +d with the inner input 3 mV higher, -d at the
    same, -d at the zero-phase trim, one run a sense. The error (phi12 - phi34) / 2 is even
    in the sense, so its mean over the two senses against the inner offset gives the trim.
    """
    runs = []
    for index, (curve, shift, k_hz) in enumerate(zip(los, shifts, k_los)):
        d = STEERED_SHARE * k_hz
        v = float(np.polyval(curve, 0.0)) + shift
        for sense, offsets in ((1, (0.0, STEERED_STEP)), (-1, (STEERED_STEP, 0.0))):
            stairs = Staircase(STEERED_NS)
            stairs.add("vtune1", [float(np.polyval(curve, sense * d)) + shift] * 2)
            stairs.add("vtune4", [float(np.polyval(curve, -sense * d)) + shift] * 2)
            stairs.add("vtune_in", [v + inner + o for o in offsets])
            name = f"steered_trim{index}{'p' if sense > 0 else 'n'}"
            runs.append((name, "phase bench: steered inner trim", header, stairs))
    steps, _ = side_by_side(env, runs)

    trims = []
    for index, k_hz in enumerate(k_los):
        four = steps[4 * index : 4 * index + 4]
        error = [(s.phases_deg[0] - s.phases_deg[2]) / 2 for s in four]
        at_trim = (error[0] + error[3]) / 2
        slope = ((error[1] + error[2]) / 2 - at_trim) / STEERED_STEP
        if slope == 0:
            raise MeasureError(f"LO {index}: the inner input does not move the end phases when steered")
        trims.append(inner - at_trim / slope)
        phase = float(np.mean(np.abs(four[0].phases_deg)))
        say(
            f"# LO {index}: at {STEERED_SHARE * k_hz / 1e6:.2f} MHz ({phase:.1f} deg) the zero-phase trim leaves "
            f"{at_trim:+.2f} deg, {slope * 1e-3:+.2f} deg/mV; steered trim {trims[-1] * 1e3:+.2f} mV"
        )
    return trims


def calibration_key(header, netlist):
    """Hash of the nominal header and the cells, less comments and the run's seed line.

    The cells of each bench open with a comment naming the bench, so the model bench finds
    the phase bench's calibration of the same circuit.
    """
    text = re.sub(r"(?im)^(\*.*|\.option\s+seed\s*=.*)$", "", header.read_text())
    text = re.sub(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*1\b", ".param MC_MM_SWITCH=0", text)
    digest = hashlib.sha256(text.encode())
    digest.update(re.sub(r"(?m)^\*.*$", "", netlist.read_text(errors="replace")).encode())
    return digest.hexdigest()[:20]


def calibrate(env, header, store=None):
    """LO curves, shifts, coupling rate and the steered trims, at the nominal devices.

    A mismatch sample keeps the nominal calibration, and so do the typical run and every
    other sample of the same sign-off run. The first to need it makes it, and the others
    wait for it and read it. It is kept in store, by default the bench's folder over the
    runs, so it holds for this sign-off run only. The fields are those of the returned
    dict: curves, shifts, inner, k_los (the coupling rate of each LO) and k_hz (the first
    LO's), found, trims, chord, and the search staircase's levels and freqs.
    """
    store = store or env.folder.parent
    store.mkdir(parents=True, exist_ok=True)
    key = calibration_key(header, env.netlist)
    path = store / f"calibration_{key}.json"
    with open(store / f"calibration_{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            data = json.loads(path.read_text())
            print(f"# calibration from {data['made_in']} ({path}):")
            for line in data["log"]:
                print(line)
            data["curves"] = [np.array(c) for c in data["curves"]]
            return data

        log = []

        def say(line):
            print(line, flush=True)
            log.append(line)

        curves, chord, levels, freqs = find_lo(env, header)
        say(f"# steepest 0.1 V chord of the tuning curve in the band: {chord / 1e9:.3f} GHz/V")
        inner, k_los, shifts, found = trim(env, header, curves)
        rates = " and ".join(f"{k / 1e6:.2f}" for k in k_los)
        say(f"# inner trim at zero phase {inner * 1e3:+.2f} mV, coupling rate {rates} MHz at the two LOs")
        trims = steered_trim(env, header, curves, shifts, inner, k_los, say)
        data = {
            "made_in": f"{env.folder.parent.name}/{env.folder.name}",
            "log": log,
            "curves": [list(map(float, c)) for c in curves],
            "inner": inner,
            "k_hz": k_los[0],
            "k_los": k_los,
            "shifts": [float(x) for x in shifts],
            "found": [float(x) for x in found],
            "trims": trims,
            "chord": chord,
            "levels": [float(x) for x in levels],
            "freqs": [float(x) for x in freqs],
        }
        partial = path.with_suffix(".part")
        partial.write_text(json.dumps(data))
        partial.rename(path)
        data["curves"] = [np.array(c) for c in curves]
        return data


def steer(env, lo_index, sense, curve, shift, inner, k_hz):
    """One staircase of end detuning in one sense: its step reports, amplitudes and log lines."""
    detunings = [sense * share * k_hz for share in SHARES]
    v_common = float(np.polyval(curve, 0.0)) + shift
    stairs = Staircase(STEER_NS)
    # positive detuning raises VCO 1 and lowers VCO 4 by the same frequency
    stairs.add("vtune1", [float(np.polyval(curve, d)) + shift for d in detunings])
    stairs.add("vtune4", [float(np.polyval(curve, -d)) + shift for d in detunings])
    stairs.add("vtune_in", [v_common + inner] * len(detunings))
    name = f"steer{lo_index}{'p' if sense > 0 else 'n'}"
    goal = SPREAD_SPAN_DEG if env.mismatch() else SPAN_GOAL_DEG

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
    lines.append(f"# {name} stopped after {len(steps)} of {len(SHARES)} steps")
    return steps, amplitudes, lines


def shared_steer(env, store, lo_index, sense, curve, shift, inner, k_hz):
    """steer() of a nominal run, kept in store for the other benches of this sign-off run.

    The model bench steers the core on exactly the phase bench's first LO, so at the same
    corner the two read one staircase, made by whichever comes first. A mismatch sample has
    its own devices and always runs its own.
    """
    if env.mismatch():
        return steer(env, lo_index, sense, curve, shift, inner, k_hz)
    store.mkdir(parents=True, exist_ok=True)
    name = f"steer_{calibration_key(env.header, env.netlist)}_{lo_index}{'p' if sense > 0 else 'n'}"
    path = store / f"{name}.json"
    with open(store / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            data = json.loads(path.read_text())
            steps = [
                measure.LockReport(**dict(step, freqs_hz=tuple(step["freqs_hz"]), phases_deg=tuple(step["phases_deg"])))
                for step in data["steps"]
            ]
            return steps, data["amplitudes"], data["lines"] + [f"# staircase read from {data['made_in']} ({path.name})"]
        steps, amplitudes, lines = steer(env, lo_index, sense, curve, shift, inner, k_hz)
        data = {
            "made_in": f"{env.folder.parent.name}/{env.folder.name}",
            "steps": [dataclasses.asdict(step) for step in steps],
            "amplitudes": [[float(a) for a in row] for row in amplitudes],
            "lines": lines,
        }
        partial = path.with_suffix(".part")
        partial.write_text(json.dumps(data))
        partial.rename(path)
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
    nominal = env.nominal_header() if env.mismatch() else env.header
    print(f"# phase bench at {env.corner}, cells from {env.netlist}, mismatch {env.mismatch()}")

    calibration = calibrate(env, nominal)
    curves, shifts, trims, k_los = (calibration[key] for key in ("curves", "shifts", "trims", "k_los"))

    # The four staircases (two LOs, two senses) are independent once the calibration is
    # made. A nominal run goes on to the lock edge, about twice as many steps as a mismatch
    # sample, so it runs them side by side, each in a process of its own with its own
    # folder and one ngspice thread. A sample runs them one after another. Side by side in
    # every run, or two at a time in the nominal runs, the cores were only shared more
    # thinly and the whole sign-off took longer (doc/failures.md, Benches).
    jobs = {}
    workers = 1 if env.mismatch() else 4
    sys.stdout.flush()  # or the forked workers would print it again when they end
    with concurrent.futures.ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("fork")) as pool:
        for index, (curve, shift) in enumerate(zip(curves, shifts)):
            for sense in (+1, -1):
                jobs[index, sense] = pool.submit(shared_steer, env, env.folder.parent, index, sense, curve, shift, trims[index], k_los[index])
        runs = {key: job.result() for key, job in jobs.items()}

    spans, spreads, ratios = [], [], []
    for index, (curve, shift) in enumerate(zip(curves, shifts)):
        print(
            f"# LO {LO_HZ[index] / 1e9:.4f} GHz: search gave {calibration['found'][index] / 1e9:.4f} GHz, "
            f"common tuning {np.polyval(curve, 0.0) + shift:.4f} V, Kvco {1e-9 / curve[-2]:.3f} GHz/V, "
            f"inner trim {trims[index] * 1e3:+.2f} mV"
        )
        positive, amp_p, lines_p = runs[index, +1]
        negative, amp_n, lines_n = runs[index, -1]
        print("\n".join(lines_p + lines_n))
        result = measure.span_and_spread(positive, negative)
        print(
            f"# LO {index}: span {result.span_positive:+.2f} / {result.span_negative:+.2f} deg, "
            f"spread {result.spread_deg:.2f} deg"
        )
        spans.append(result.span_deg)
        spreads.append(result.spread_deg)
        ratios.append(max(amplitude_ratio(positive, amp_p), amplitude_ratio(negative, amp_n)))

    report("kvco_band_chord_ghz_v", calibration["chord"] / 1e9, 3)
    report("inner_trim_mv", trims[0] * 1e3)
    report("coupling_mhz", k_los[0] / 1e6)
    report("amplitude_ratio", max(ratios))
    report("span_deg", min(spans))
    report("spread_deg", max(spreads))


if __name__ == "__main__":
    bench.run("phase", main)
