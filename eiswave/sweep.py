"""Lock edge and phase-curve tables of the end-detuning sweeps.

Detunings are in hertz unless a name ends in _mhz, and phases in degrees.
"""

from __future__ import annotations

import csv
import math
import os
from pathlib import Path
from typing import Sequence

from eiswave import MeasureError

__all__ = [
    "PHASE_COLUMNS",
    "LOCK_COLUMNS",
    "staircase_edge",
    "edge_staircase",
    "coupling_rate",
    "dense_detunings",
    "read_table",
    "expected_parts",
    "gather",
]

PHASE_COLUMNS = ["source", "corner", "range", "detuning_mhz", "phase12_deg", "phase23_deg", "phase34_deg", "locked"]
LOCK_COLUMNS = [
    "source", "corner", "range", "sense", "lock_edge_mhz", "coupling_mhz", "edge_share",
    "last_locked_mhz", "first_unlocked_mhz",
]

SOURCES = ("model", "extracted")
RANGES = ("coarse", "fine")


def staircase_edge(detunings: Sequence[float], locked: Sequence[bool]) -> tuple[float, float | None]:
    """Last locked detuning before the first unlocked one, and that first unlocked one.

    The detunings must share one sign and grow in magnitude. The second value is None when
    every step is locked. A first step that is not locked raises :class:`MeasureError`,
    because the staircase then brackets no edge.
    """
    d = [float(x) for x in detunings]
    if len(d) != len(locked):
        raise MeasureError(f"{len(d)} detunings for {len(locked)} lock flags")
    if not d:
        raise MeasureError("no steps")
    if not all(math.isfinite(x) for x in d):
        raise MeasureError("a detuning is not finite")
    sign = math.copysign(1.0, d[-1])
    if any(sign * x < 0 for x in d) or any(sign * (b - a) <= 0 for a, b in zip(d, d[1:])):
        raise MeasureError("the detunings must share one sign and grow in magnitude")
    if not locked[0]:
        raise MeasureError(f"the first step, {d[0] / 1e6:+.3f} MHz, is not locked")
    for before, (x, ok) in zip(d, zip(d[1:], locked[1:])):
        if not ok:
            return before, x
    return d[-1], None


def edge_staircase(rough_unlocked_hz: float, step_hz: float, fine_hz: float, below: float, above: float) -> list[float]:
    """Detunings that approach an edge slowly: steps of step_hz, then of fine_hz across it.

    rough_unlocked_hz is the first unlocked step of a rough staircase. The steps of step_hz
    run from 0 to below that by at least below times step_hz, and the fine steps from there
    to above times step_hz past it. Large steps near the edge can throw the array out of
    lock early, so only the fine steps may bracket it.
    """
    values = (rough_unlocked_hz, step_hz, fine_hz, below, above)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
        raise MeasureError("the edge staircase needs finite numbers")
    if rough_unlocked_hz == 0 or step_hz <= 0 or not 0 < fine_hz < step_hz or below <= 0 or above <= 0:
        raise MeasureError("the rough edge must not be zero, and 0 < fine step < step, below and above positive")
    sign = math.copysign(1.0, rough_unlocked_hz)
    edge = abs(rough_unlocked_hz)
    start = max(edge - below * step_hz, 0.0)
    coarse = []
    while len(coarse) * step_hz < start - fine_hz / 2:
        coarse.append(len(coarse) * step_hz)
    count = int(round((edge + above * step_hz - start) / fine_hz))
    fine = [start + i * fine_hz for i in range(count + 1)]
    return [sign * d for d in coarse + fine]


def coupling_rate(detuning_hz: float, phases_deg: Sequence[float]) -> float:
    """Coupling rate d / sin(phase) from one locked step at small detuning.

    The phase is the mean of the adjacent phases, and must have the sense of the detuning
    and lie between 0 and 60 degrees, where the couplers are still close to linear.
    """
    p = [float(x) for x in phases_deg]
    if not p or not all(math.isfinite(x) for x in p) or not math.isfinite(detuning_hz):
        raise MeasureError("the step needs a finite detuning and finite phases")
    mean = sum(p) / len(p)
    if detuning_hz == 0 or mean * detuning_hz <= 0 or not 0 < abs(mean) < 60:
        raise MeasureError(
            f"{mean:+.2f} deg at {detuning_hz / 1e6:+.3f} MHz gives no coupling rate "
            "(it needs the sense of the detuning and less than 60 deg)"
        )
    return abs(detuning_hz) / math.sin(math.radians(abs(mean)))


def dense_detunings(edge_hz: float, points: int, beyond: float) -> list[float]:
    """points detunings from 0 to beyond times the edge, evenly spaced and signed as the edge."""
    if not (math.isfinite(edge_hz) and edge_hz != 0):
        raise MeasureError(f"edge {edge_hz!r} Hz must be finite and not zero")
    if points < 2 or not beyond > 1:
        raise MeasureError("at least 2 points, and beyond must pass the edge")
    return [edge_hz * beyond * i / (points - 1) for i in range(points)]


def read_table(path: str | os.PathLike, columns: list[str]) -> list[dict[str, object]]:
    """Rows of a sweep table as dicts, checked field by field.

    The header must be exactly columns. source, range and sense must be among their
    known values, locked 0 or 1, and every other field a number; a phase of an unlocked
    step may be nan, and a lock table's extracted rows may leave their edge figures
    empty. Anything else raises :class:`MeasureError` with the file and line.
    """
    p = Path(path)
    try:
        text = p.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{p}: no such file") from None
    lines = text.splitlines()
    if not lines:
        raise MeasureError(f"{p}: empty file")
    rows = []
    reader = csv.reader(lines)
    header = next(reader)
    if header != columns:
        raise MeasureError(f"{p}:1: header {','.join(header)!r} is not {','.join(columns)!r}")
    for number, cells in enumerate(reader, start=2):
        if len(cells) != len(columns):
            raise MeasureError(f"{p}:{number}: {len(cells)} fields, {len(columns)} expected")
        row = dict(zip(columns, cells))
        rows.append({name: _field(p, number, name, value, row) for name, value in row.items()})
    if not rows:
        raise MeasureError(f"{p}: no rows")
    return rows


def _field(path, number, name, value, row):
    where = f"{path}:{number}: {name}"
    if name == "source":
        if value not in SOURCES:
            raise MeasureError(f"{where} {value!r} is not one of {', '.join(SOURCES)}")
        return value
    if name == "range":
        if value not in RANGES:
            raise MeasureError(f"{where} {value!r} is not one of {', '.join(RANGES)}")
        return value
    if name == "corner":
        if not value:
            raise MeasureError(f"{where} is empty")
        return value
    if name == "locked":
        if value not in ("0", "1"):
            raise MeasureError(f"{where} {value!r} is not 0 or 1")
        return value == "1"
    if name == "sense":
        if value not in ("+1", "-1"):
            raise MeasureError(f"{where} {value!r} is not +1 or -1")
        return int(value)
    if value == "" and row["source"] == "extracted" and name in ("lock_edge_mhz", "edge_share", "first_unlocked_mhz"):
        return None
    try:
        number_value = float(value)
    except ValueError:
        raise MeasureError(f"{where} {value!r} is not a number") from None
    if math.isnan(number_value) and name.startswith("phase") and row.get("locked") == "0":
        return number_value
    if not math.isfinite(number_value):
        raise MeasureError(f"{where} {value!r} is not finite")
    return number_value


def expected_parts(kind: str) -> set[tuple]:
    """What each corner of a whole run holds: (source, range) rows, and for lock tables a sense."""
    if kind == "phase":
        return {(source, name) for source in SOURCES for name in RANGES}
    if kind == "lock":
        return {(source, name, sense) for name in RANGES for source, sense in
                (("model", +1), ("model", -1), ("extracted", +1))}
    raise MeasureError(f"no sweep table of kind {kind!r}")


def gather(folder: str | os.PathLike, corners: Sequence[str], kind: str) -> tuple[list[str], list[str], list[str]]:
    """Rows of every corner's table of one kind under a run's bench folder.

    Returns (rows as CSV lines, a note a corner, problems). A corner whose table is
    missing or garbled, or lacks a part of expected_parts, is a problem; the rows that
    were read are kept all the same.
    """
    columns = {"phase": PHASE_COLUMNS, "lock": LOCK_COLUMNS}.get(kind)
    wanted = expected_parts(kind)
    lines, notes, problems = [], [], []
    for corner in corners:
        path = Path(folder) / corner / f"sweep_{kind}.csv"
        try:
            rows = read_table(path, columns)
        except MeasureError as error:
            problems.append(f"{corner}: {error}")
            notes.append(f"{corner}: no rows")
            continue
        strays = {row["corner"] for row in rows} - {corner}
        if strays:
            problems.append(f"{corner}: {path} holds rows of {', '.join(sorted(strays))}")
            notes.append(f"{corner}: no rows")
            continue
        found = {(row["source"], row["range"]) + ((row["sense"],) if kind == "lock" else ()) for row in rows}
        missing = sorted(wanted - found)
        if missing:
            problems.append(f"{corner}: no rows of {', '.join(' '.join(map(str, part)) for part in missing)}")
        lines += path.read_text().splitlines()[1:]
        notes.append(f"{corner}: {len(rows)} rows" + (f", {len(missing)} parts missing" if missing else ""))
    return lines, notes, problems
