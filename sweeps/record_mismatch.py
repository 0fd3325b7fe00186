#!/usr/bin/env python3
"""Writes results/vco_mismatch.csv from a sampled run of the vco_mismatch bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from eiswave import MeasureError, bench, record  # noqa: E402

NAMES = ["freq_a_mhz", "difference_mhz", "offset_mhz", "am_fm_mhz_v"]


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
        "difference_mhz is fa - fb, whose sigma is the sigma from VCO to VCO (row vco_frequency_sigma)",
        "offset_mhz is (fa - fb) / sqrt(2), whose sigma is that of one VCO",
    ]
    sigmas = record.write_table(table, rows, NAMES, notes)
    worst_am_fm = max(abs(figures["am_fm_mhz_v"]) for _, figures in rows)
    print(f"{table}: {len(rows)} samples, frequency sigma {sigmas['difference_mhz']:.4f} MHz from VCO to VCO "
          f"and {sigmas['offset_mhz']:.4f} MHz of one VCO, largest AM-to-FM {worst_am_fm:.1f} MHz/V")


if __name__ == "__main__":
    bench.run("record_mismatch", main)
