#!/usr/bin/env python3
"""Writes results/sample_staircase.csv from a sampled run of the phase bench on the nominal staircase."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from eiswave import MeasureError, bench, record  # noqa: E402

import phase  # noqa: E402

STEP = re.compile(
    r"^# steer(\d)([pn]) detuning ([+-]\d+\.\d+) MHz locked (True|False) phases ((?:\s*[+-]?(?:\d+\.\d+|nan))+) spread"
)
SAMPLE = re.compile(r"_sample_(\d+)$")


def read_steps(log):
    """Steps of every staircase in one run's log: {(lo, sense): [(detuning_mhz, locked, phases)]}."""
    if not pathlib.Path(log).is_file():
        raise MeasureError(f"{log}: no such file")
    text = pathlib.Path(log).read_text(errors="replace")
    stairs = {}
    for line in text.splitlines():
        found = STEP.match(line)
        if found:
            lo, sense, detuning, locked, phases = found.groups()
            stairs.setdefault((int(lo), sense), []).append(
                (float(detuning), locked == "True", [float(p) for p in phases.split()])
            )
    if len(stairs) != 4:
        raise MeasureError(f"{log}: {len(stairs)} staircases, not the four of two LOs and two senses")
    return stairs


def summary(stairs):
    """Largest spread on the small-phase steps, and on the sign-off staircase's steps up to 45 degrees."""
    small_steps = len(phase.SMALL_SHARES)
    small, judged = 0.0, 0.0
    for steps in stairs.values():
        for index, (_, locked, phases) in enumerate(steps):
            if not locked:
                break
            spread = max(phases) - min(phases)
            if index < small_steps:
                small = max(small, spread)
            else:
                judged = max(judged, spread)
            if sum(abs(p) for p in phases) / len(phases) >= phase.SPREAD_SPAN_DEG:
                break
    return small, judged


def main():
    if len(sys.argv) != 4:
        raise MeasureError("usage: record_sample_staircase.py SIGNOFF_OUT CSV COMMAND")
    out, table, command = sys.argv[1:]
    folder = pathlib.Path(out) / "spec" / "sample_staircase"
    runs = sorted(
        (int(SAMPLE.search(run.name).group(1)), run)
        for run in (folder.iterdir() if folder.is_dir() else [])
        if run.is_dir() and SAMPLE.search(run.name)
    )
    if not runs:
        raise MeasureError(f"{folder}: no sample folders")

    rows, notes = [], []
    for number, run in runs:
        try:
            stairs = read_steps(run / "command.log")
        except MeasureError as error:
            notes.append(f"sample {number}: no staircases recorded ({error})")
            continue
        for (lo, sense), steps in sorted(stairs.items()):
            for index, (detuning, locked, phases) in enumerate(steps):
                mean = sum(phases) / len(phases)
                rows.append([number, lo, sense, index, f"{detuning:.2f}", locked, f"{mean:.2f}",
                             f"{max(phases) - min(phases):.2f}"])
        small, judged = summary(stairs)
        verdict = "under" if small < judged else "not under"
        notes.append(f"sample {number}: largest spread {small:.2f} deg on the steps below 37 deg, "
                     f"{judged:.2f} deg on the steps from 37 deg up to the first of 45 deg ({verdict})")

    record.write_csv(table, [
        "phase bench on the nominal staircase, three mismatch samples at typical, extracted core",
        f"made by: {command}",
        f"commit: {record.git_commit()}",
        f"the first {len(phase.SMALL_SHARES)} steps of each staircase (shares {phase.SMALL_SHARES} of the coupling rate) "
        "are those that the sign-off staircase of a sample does not have",
        *notes,
    ], ["sample", "lo", "sense", "step", "detuning_mhz", "locked", "mean_phase_deg", "spread_deg"], rows)
    print(f"{table}: {len(runs)} samples")
    print("\n".join(notes))


if __name__ == "__main__":
    bench.run("record_sample_staircase", main)
