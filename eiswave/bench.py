"""Entry point shared by the bench scripts."""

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
    """Which netlist of a cell a bench got: ("extracted" or "schematic", its header line).

    The sign-off command opens each cell's part of a bench netlist with a comment line that
    starts with the cell's name: its own "* NAME" before a schematic, and the first line of
    the file before an extraction, whose header says "extracted".
    """
    lines = text.splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            for above in reversed(lines[:i]):
                words = above.lstrip("* \t").split()
                if above.lstrip().startswith("*") and words and words[0].rstrip(":").lower() == cell.lower():
                    header = above.strip().lstrip("*").strip()
                    return ("extracted" if "extracted" in header.lower() else "schematic"), header
            raise MeasureError(f"the netlist has no header line for {cell}")
    raise MeasureError(f"the netlist defines no {cell}")
