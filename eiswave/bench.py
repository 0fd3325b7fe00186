"""Entry point shared by the bench scripts."""

import pathlib
import re
import sys

from eiswave import MeasureError


def run(name, main):
    """Runs a bench's main(); a measurement that fails ends the bench with exit status 1."""
    try:
        main()
    except MeasureError as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def netlist_header(text, cell):
    """Which netlist of a cell a bench got: ("extracted" or "schematic", its header lines).

    The sign-off command opens each cell's part of a bench netlist with comment lines that
    start with the cell's name, "* NAME" and, before an extraction, a line that says so.
    """
    lines = text.splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            header = []
            for above in lines[:i]:
                words = above.lstrip("* \t").split()
                if above.lstrip().startswith("*") and words and words[0].rstrip(",:;").lower() == cell.lower():
                    header.append(above.strip().lstrip("*").strip())
            if not header:
                raise MeasureError(f"the netlist has no header line for {cell}")
            kind = "extracted" if any("extracted" in line.lower() for line in header) else "schematic"
            return kind, " / ".join(header)
    raise MeasureError(f"the netlist defines no {cell}")


def print_core_netlist(folder, cell="ewa_core"):
    """Prints which netlist of the core a deck bench simulated, from its run's cells.spice."""
    path = pathlib.Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    kind, header = netlist_header(path.read_text(errors="replace"), cell)
    print(f"# {cell} netlist: {kind} ({header})")
    return kind
