"""Figures of signoff runs, and the results tables written from them."""

from __future__ import annotations

import csv
import os
import re
import statistics
import subprocess
from pathlib import Path

from eiswave import MeasureError

__all__ = ["read_figures", "sample_figures", "write_csv", "write_table", "git_commit"]

_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
_SAMPLE = re.compile(r"_sample_(\d+)$")


def read_figures(path: str | os.PathLike) -> dict[str, float]:
    """The ``name = value`` lines of a bench log, as floats.

    Comment lines and other text are skipped.  A missing file, a log with no figure, a
    value that is not a finite number or a name given twice raises :class:`MeasureError`.
    """
    p = Path(path)
    try:
        text = p.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{p}: no such file") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        found = _FIGURE.match(line)
        if not found:
            continue
        name, cell = found.groups()
        try:
            value = float(cell)
        except ValueError:
            raise MeasureError(f"{p}:{number}: {name} = {cell!r} is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise MeasureError(f"{p}:{number}: {name} = {cell} is not finite")
        if name in figures:
            raise MeasureError(f"{p}:{number}: {name} is given twice")
        figures[name] = value
    if not figures:
        raise MeasureError(f"{p}: no figures")
    return figures


def sample_figures(folder: str | os.PathLike, names: list[str]) -> list[tuple[int, dict[str, float]]]:
    """The named figures of every ``*_sample_N`` run folder under ``folder``, by sample.

    Each folder's post.log is read.  No sample folder at all, or a sample that lacks one of
    the names, raises :class:`MeasureError`.
    """
    root = Path(folder)
    samples = []
    for run in root.iterdir() if root.is_dir() else []:
        found = _SAMPLE.search(run.name)
        if run.is_dir() and found:
            samples.append((int(found.group(1)), run))
    if not samples:
        raise MeasureError(f"{root}: no sample folders")
    rows = []
    for number, run in sorted(samples):
        figures = read_figures(run / "post.log")
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasureError(f"{run}: no {', '.join(missing)}")
        rows.append((number, {name: figures[name] for name in names}))
    return rows


def write_csv(path: str | os.PathLike, notes: list[str], header: list[str], rows) -> None:
    """Writes a CSV table under comment lines, one '# ' line a note.

    The parent folder is made when missing.  Lines end in a bare newline on every platform.
    """
    out = Path(path)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def write_table(path: str | os.PathLike, rows, names: list[str], notes: list[str]) -> dict[str, float]:
    """Writes the samples as CSV under comment lines, and returns each figure's sample sigma.

    ``notes`` become the first lines, each after '# ', followed by the mean and sigma of
    every figure.  Fewer than two samples raise :class:`MeasureError`.
    """
    if len(rows) < 2:
        raise MeasureError(f"{len(rows)} sample(s); a sigma needs at least 2")
    columns = {name: [figures[name] for _, figures in rows] for name in names}
    sigmas = {name: statistics.stdev(values) for name, values in columns.items()}
    spreads = [f"{name}: mean {statistics.fmean(values):.6g}, sigma {sigmas[name]:.6g}, "
               f"from {min(values):.6g} to {max(values):.6g}" for name, values in columns.items()]
    write_csv(path, [*notes, *spreads], ["sample"] + names,
              ([number] + [f"{figures[name]:.10g}" for name in names] for number, figures in rows))
    return sigmas


def git_commit() -> str:
    """HEAD of the checkout, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not a git checkout"
    return head + (" with uncommitted changes" if dirty else "")
