#!/usr/bin/env python3
"""Tuning bench figures: free-running range of each VCO."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from eiswave import bench, measure, wave  # noqa: E402

def frequencies(path):
    t, columns = wave.read_wrdata(path)
    return [measure.frequency(t, columns[f"tank{k}"], t[-1] - 20e-9, t[-1]) for k in range(1, 5)]

def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    bench.print_core_netlist(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    high = frequencies(folder / "tune_zero.txt")
    low = frequencies(folder / "tune_supply.txt")
    print("# tuning 0 V:", " ".join(f"{f / 1e9:.4f}" for f in high), "GHz")
    print("# tuning vdd:", " ".join(f"{f / 1e9:.4f}" for f in low), "GHz")

    # the worst of the end and inner VCOs
    print(f"f_high_ghz = {min(high) / 1e9:.4f}")
    print(f"f_low_ghz = {max(low) / 1e9:.4f}")

if __name__ == "__main__":
    bench.run("tuning", main)
