#!/usr/bin/env python3
"""Writes results/vco_mismatch.csv from a sampled run of the vco_mismatch bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from eiswave import MeasureError, bench, record  # noqa: E402

NAMES = ["freq_a_mhz", "offset_mhz", "am_fm_mhz_v"]


def main():
    if len(sys.argv) != 4:
        raise MeasureError("usage: record_mismatch.py SIGNOFF_OUT CSV COMMAND")
    out, table, command = sys.argv[1:]
    rows = record.sample_figures(pathlib.Path(out) / "spec" / "vco_mismatch", NAMES)
    notes = [
        "vco_mismatch bench, schematic, typical corner, two VCOs on one bias block at the steering centre",
        f"made by: {command}",
        f"commit: {record.git_commit()}",
        f"{len(rows)} mismatch samples",
    ]
    sigmas = record.write_table(table, rows, NAMES, notes)
    worst_am_fm = max(abs(figures["am_fm_mhz_v"]) for _, figures in rows)
    print(f"{table}: {len(rows)} samples, VCO-to-VCO frequency sigma {sigmas['offset_mhz']:.4f} MHz, "
          f"largest AM-to-FM {worst_am_fm:.1f} MHz/V")


if __name__ == "__main__":
    bench.run("record_mismatch", main)
