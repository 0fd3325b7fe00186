"""Reading tables written by the ngspice ``wrdata`` command.

The benches write waveforms with::

    set wr_singlescale
    set wr_vecnames
    wrdata FILE v(a) v(b) ...

which gives a whitespace-separated table: one header line of column
names, the first being ``time``, then one row of numbers per time point.
"""

from __future__ import annotations

import os
from pathlib import Path

import numpy as np

from eiswave import MeasureError

__all__ = ["read_wrdata", "differential"]


def read_wrdata(
    path: str | os.PathLike, scale: str = "time"
) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Read an ngspice ``wrdata`` table.

    Returns ``(t, columns)``: ``t`` is the scale column (``time``, or
    ``frequency`` for an AC table written from real vectors) and ``columns``
    maps every other header name (for example ``"v(a)"``) to its column,
    in header order.  Blank lines are skipped.

    Raises :class:`MeasureError` when the file is missing or unreadable,
    is empty, has no header line, has a header whose first name is not
    ``time`` or that repeats a name, has no data rows, has a row with a
    number of cells different from the header, holds a cell that is not
    a finite number, or has a time that goes back.  A row that repeats
    the time of the row before (ngspice writes one at some breakpoints)
    is dropped.
    Messages give the file and line number.
    """
    p = Path(path)
    try:
        text = p.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError(f"{p}: no such file") from None
    except IsADirectoryError:
        raise MeasureError(f"{p}: is a directory, not a wrdata table") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{p}: not a text file, so not a wrdata table") from None
    except OSError as exc:
        raise MeasureError(f"{p}: cannot be read ({exc.strerror or exc})") from None

    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), start=1)]
    lines = [(n, cells) for n, cells in lines if cells]
    if not lines:
        raise MeasureError(f"{p}: empty file, no wrdata table")

    head_line, names = lines[0]
    if _is_number(names[0]):
        raise MeasureError(
            f"{p}:{head_line}: no header line (the first line holds numbers); "
            "the bench must 'set wr_vecnames' before wrdata"
        )
    if names[0].lower() != scale:
        raise MeasureError(
            f"{p}:{head_line}: first column is named {names[0]!r}, expected {scale!r}"
        )
    if len(names) < 2:
        raise MeasureError(f"{p}:{head_line}: header names only {scale!r}, no signal column")
    seen: set[str] = set()
    for name in names:
        if name in seen:
            hint = " (the bench must 'set wr_singlescale')" if name.lower() == scale else ""
            raise MeasureError(f"{p}:{head_line}: column name {name!r} repeated{hint}")
        seen.add(name)

    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{p}: header but no data rows")
    ncol = len(names)
    for n, cells in rows:
        if len(cells) != ncol:
            raise MeasureError(
                f"{p}:{n}: row has {len(cells)} cells, the header has {ncol} columns"
            )

    try:
        data = np.array([cells for _, cells in rows], dtype=float)
    except ValueError:
        data = None
    if data is None:
        # Slow path, only to name the bad cell.
        for n, cells in rows:
            for name, cell in zip(names, cells):
                if not _is_number(cell):
                    raise MeasureError(
                        f"{p}:{n}: cell {cell!r} in column {name!r} is not a number"
                    )
        raise MeasureError(f"{p}: table cannot be read as numbers")

    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        r, c = bad[0]
        raise MeasureError(
            f"{p}:{rows[r][0]}: value {rows[r][1][c]!r} in column {names[c]!r} is not finite"
        )

    t = data[:, 0]
    back = np.nonzero(np.diff(t) < 0.0)[0]
    if back.size:
        i = back[0] + 1
        raise MeasureError(
            f"{p}:{rows[i][0]}: time {t[i]:.12g} does not increase past "
            f"{t[i - 1]:.12g} on the row before"
        )

    keep = np.concatenate(([True], np.diff(t) > 0.0))
    data = data[keep]
    columns = {name: data[:, k].copy() for k, name in enumerate(names) if k > 0}
    return data[:, 0].copy(), columns


def read_raw(path: str | os.PathLike) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Read a real transient written by ngspice's ``write`` with ``filetype=binary``.

    Returns ``(t, columns)`` as :func:`read_wrdata` does, with repeated times dropped. Long
    noisy records go this way because a text table of them runs to hundreds of megabytes.
    Raises :class:`MeasureError` for a missing file, a header without the counts, the
    variables or a real transient's flags, a data block of the wrong length, a value that is
    not finite, or a time that goes back.
    """
    p = Path(path)
    try:
        blob = p.read_bytes()
    except FileNotFoundError:
        raise MeasureError(f"{p}: no such file") from None
    except OSError as exc:
        raise MeasureError(f"{p}: cannot be read ({exc.strerror or exc})") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{p}: no 'Binary:' line, so not a binary raw file")
    header = blob[:marker].decode("latin-1").splitlines()

    def field(name):
        for line in header:
            if line.startswith(name + ":"):
                return line.split(":", 1)[1].strip()
        raise MeasureError(f"{p}: the header has no {name!r} line")

    if field("Flags").split()[0].lower() != "real":
        raise MeasureError(f"{p}: flags {field('Flags')!r}, only a real record can be read")
    try:
        count, points = int(field("No. Variables")), int(field("No. Points"))
    except ValueError:
        raise MeasureError(f"{p}: the variable or point count is not a whole number") from None
    start = next((k for k, line in enumerate(header) if line.startswith("Variables:")), None)
    names = [line.split()[1] for line in header[start + 1 : start + 1 + count] if len(line.split()) >= 3] if start is not None else []
    if len(names) != count or count < 2:
        raise MeasureError(f"{p}: {len(names)} variables listed for a count of {count}")
    if names[0].lower() != "time":
        raise MeasureError(f"{p}: the first variable is {names[0]!r}, not time")
    data = blob[marker + len(b"Binary:\n") :]
    if len(data) != 8 * count * points:
        raise MeasureError(f"{p}: {len(data)} bytes of data for {points} points of {count} variables")
    table = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{p}: a value is not finite")
    t = table[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{p}: time goes back")
    keep = np.concatenate(([True], np.diff(t) > 0.0))
    return t[keep].copy(), {name: table[keep, k].copy() for k, name in enumerate(names) if k > 0}


def differential(columns: dict[str, np.ndarray], p: str, n: str) -> np.ndarray:
    """Return ``columns[p] - columns[n]``.

    Raises :class:`MeasureError` naming the missing column, with the
    names that are there, or when the two columns differ in length.
    """
    for name in (p, n):
        if name not in columns:
            have = ", ".join(repr(k) for k in columns) or "none"
            raise MeasureError(f"no column {name!r}; the columns are: {have}")
    vp = np.asarray(columns[p], dtype=float)
    vn = np.asarray(columns[n], dtype=float)
    if vp.shape != vn.shape:
        raise MeasureError(
            f"columns {p!r} and {n!r} differ in length ({vp.size} and {vn.size})"
        )
    return vp - vn


def _is_number(cell: str) -> bool:
    try:
        float(cell)
    except ValueError:
        return False
    return True
