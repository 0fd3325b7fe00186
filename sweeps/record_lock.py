#!/usr/bin/env python3
"""Writes results/lock_transient.csv from the lock record of an array bench run at tt."""

import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from eiswave import MeasureError, bench, measure, record, wave  # noqa: E402

# Rows start at the first cycle in which every output swings at least this much, because
# before the kicks have grown the crossings are those of microvolt ripple.
START_AMPLITUDE_V = 0.010
EVERY = 2

COLUMNS = ["time_ns", "freq_ghz", "amp1_v", "amp2_v", "amp3_v", "amp4_v",
           "phase_12_deg", "phase_13_deg", "phase_14_deg"]


def per_cycle(t, outputs):
    """Frequency, amplitudes and phases of output 1 against the others, cycle by cycle of output 1."""
    starts = measure.crossings(t, outputs[0])
    others = [measure.crossings(t, v) for v in outputs[1:]]
    if starts.size < 3 or any(c.size < 3 for c in others):
        raise MeasureError("the record holds fewer than 3 cycles of some output")
    rows = []
    for begin, end in zip(starts[:-1], starts[1:]):
        period = end - begin
        amplitudes = [measure.peak_amplitude(t, v, begin, end) for v in outputs]
        phases = []
        for crossings in others:
            nearest = crossings[np.argmin(np.abs(crossings - begin))]
            phases.append(360.0 * (nearest - begin) / period)
        rows.append([begin, 1.0 / period, *amplitudes, *phases])
    return np.array(rows)


def settle_phases(table):
    """Unwraps each phase column in time, then moves it by whole turns so that it ends in (-180, 180]."""
    for column in range(6, 9):
        track = np.unwrap(np.deg2rad(table[:, column])) * 180.0 / np.pi
        turns = np.ceil((track[-1] - 180.0) / 360.0)
        table[:, column] = track - 360.0 * turns
    return table


def main():
    if len(sys.argv) != 4:
        raise MeasureError("usage: record_lock.py SIGNOFF_OUT CSV COMMAND")
    out, path, command = sys.argv[1:]
    folder = pathlib.Path(out) / "spec" / "array" / "tt"
    log = (folder / "command.log").read_text(errors="replace") if (folder / "command.log").is_file() else ""
    core = re.search(r"^# ewa_core netlist: (.*)$", log, re.M)
    tunings = re.search(r"^# tuning (vtune1 .*)$", log, re.M)
    if not core or not tunings:
        raise MeasureError(f"{folder}/command.log: no netlist or tuning line; did the array bench finish?")
    figures = record.read_figures(folder / "command.log")

    t, columns = wave.read_wrdata(folder / "lock" / "waves.txt")
    missing = [f"out{k}" for k in range(1, 5) if f"out{k}" not in columns]
    if missing:
        raise MeasureError(f"{folder}/lock/waves.txt has no {', '.join(missing)}")
    outputs = [columns[f"out{k}"] for k in range(1, 5)]
    table = per_cycle(t, outputs)
    grown = np.nonzero(np.all(table[:, 2:6] >= START_AMPLITUDE_V, axis=1))[0]
    if grown.size == 0:
        raise MeasureError(f"no cycle in which every output swings {START_AMPLITUDE_V} V")
    table = settle_phases(table[grown[0]:])[::EVERY]

    notes = [
        "lock transient of the whole circuit at tt from the 10 ns supply ramp (array bench, lock run), extracted core",
        f"ewa_core {core.group(1)}; tuning {tunings.group(1)}, coarse range",
        "one row every second cycle of output 1, from its rising zero crossing: the frequency of that cycle, the peak "
        "differential amplitude of each output over it, and the phase by which output 1 leads output k",
        f"rows start at the first cycle in which every output swings at least {START_AMPLITUDE_V * 1e3:.0f} mV; "
        "phases are unwrapped in time and end in (-180, 180]",
        "run figures: " + ", ".join(f"{name} {value:g}" for name, value in figures.items()),
        f"made by: {command}",
        f"commit: {record.git_commit()}",
        "written by sweeps/record_lock.py",
    ]
    rows = [[f"{row[0] * 1e9:.4f}", f"{row[1] / 1e9:.5f}", *(f"{a:.4f}" for a in row[2:6]), *(f"{p:.2f}" for p in row[6:9])]
            for row in table]
    record.write_csv(path, notes, COLUMNS, rows)
    print(f"{path}: {len(table)} rows from {table[0, 0] * 1e9:.1f} to {table[-1, 0] * 1e9:.1f} ns, "
          f"lock time {figures.get('lock_ns', float('nan')):g} ns")


if __name__ == "__main__":
    bench.run("record_lock", main)
