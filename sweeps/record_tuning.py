#!/usr/bin/env python3
"""Writes results/tuning_curves.csv from a run of the tuning_curves bench at every corner."""

import csv
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from eiswave import MeasureError, bench, record  # noqa: E402
from tuning_curves import COLUMNS, FREE_TRAN, LOCKED_NS, WINDOW  # noqa: E402

LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "eiswave.limits.toml"


def corner_rows(folder):
    """The curve of one corner's run, its figures and the core netlist it simulated."""
    log = (folder / "command.log").read_text(errors="replace") if (folder / "command.log").is_file() else ""
    found = re.search(r"^# ewa_core netlist: (.*)$", log, re.M)
    if not found:
        raise MeasureError(f"{folder}: the run did not say which core netlist it simulated")
    if not found.group(1).startswith("extracted"):
        raise MeasureError(f"{folder}: the run simulated the {found.group(1)} core, not the extracted one")
    path = folder / "curve.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or list(rows[0]) != COLUMNS:
        raise MeasureError(f"{path}: no rows under the columns {', '.join(COLUMNS)}")
    try:
        figures = record.read_figures(folder / "command.log")
    except MeasureError:
        figures = {}
    return rows, figures, found.group(1)


def main():
    if len(sys.argv) != 4:
        raise MeasureError("usage: record_tuning.py SIGNOFF_OUT CSV COMMAND")
    out, table, command = sys.argv[1:]
    corners = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]

    gathered, problems = {}, []
    for corner in corners:
        folder = pathlib.Path(out) / "spec" / "tuning_curves" / corner
        try:
            gathered[corner] = corner_rows(folder)
        except MeasureError as error:
            problems.append(f"{corner}: {error}")
            continue
        counts = {name: sum(row["oscillator"] == name for row in gathered[corner][0]) for name in ("end", "inner", "array")}
        if len(set(counts.values())) != 1:
            problems.append(f"{corner}: " + ", ".join(f"{count} {name}" for name, count in counts.items()) + " rows")

    notes = [
        "tuning curves of the extracted core (sweeps/tuning_curves.py), every tuning input at vtune_v through 300 ohm",
        "end and inner: free-running VCOs with the couplers off (the tuning bench's circuit), mean of VCO 1 and 4 "
        f"or of VCO 2 and 3, each level a run from the operating point ({FREE_TRAN}) judged over its last "
        f"{WINDOW * 1e9:g} ns",
        "array: the whole circuit locked in the coarse range, mean of the four outputs, from a staircase of "
        f"{LOCKED_NS[1]} ns steps ({LOCKED_NS[0]} ns for the first) judged over their last {WINDOW * 1e9:g} ns",
        "spread_mhz: largest frequency difference among the VCOs of the row",
        f"made by: {command}",
        f"commit: {record.git_commit()}",
        "written by sweeps/record_tuning.py",
    ]
    for corner, (_, figures, netlist) in gathered.items():
        words = ", ".join(f"{name} {value:g}" for name, value in figures.items()) or "no figures"
        notes.append(f"{corner}: ewa_core {netlist}; {words}")
    for problem in problems:
        notes.append(f"missing: {problem}")

    rows = [[corner] + [row[name] for name in COLUMNS] for corner, (curve, _, _) in gathered.items() for row in curve]
    record.write_csv(table, notes, ["corner"] + COLUMNS, rows)
    print(f"{table}: {sum(len(rows) for rows, _, _ in gathered.values())} rows from {', '.join(gathered) or 'no corner'}")
    if problems:
        raise MeasureError("; ".join(problems))


if __name__ == "__main__":
    bench.run("record_tuning", main)
