#!/usr/bin/env python3
"""Tuning bench figures: free-running range of each VCO and its tuning curve."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from eiswave import bench, measure, tuning, wave  # noqa: E402

BAND_HZ = (2.400e9, 2.4835e9)

# staircase of tuning.sp: 20 ns at each 0.1 V step from 0 to 1.9 V, then at vdd
STEP_NS = 20.0
LEVELS = [0.1 * k for k in range(20)]
WINDOW_NS = 6.0

def frequencies(path):
    t, columns = wave.read_wrdata(path)
    return [measure.frequency(t, columns[f"tank{k}"], t[-1] - 20e-9, t[-1]) for k in range(1, 5)]

def curve(path, vdd):
    """Tuning voltage and the four frequencies at the end of each distinct step."""
    t, columns = wave.read_wrdata(path)
    levels = [min(v, vdd) for v in LEVELS] + [vdd]
    rows = []
    for k, level in enumerate(levels):
        if rows and level <= rows[-1][0] + 1e-9:
            continue
        end = STEP_NS * (k + 1) * 1e-9
        freqs = [measure.frequency(t, columns[f"tank{j}"], end - WINDOW_NS * 1e-9, end) for j in range(1, 5)]
        rows.append((level, freqs))
    return rows

def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    kind, header = bench.netlist_header((folder / "cells.spice").read_text(errors="replace"), "ewa_core")
    print(f"# ewa_core netlist: {kind} ({header})")
    vdd = float(os.environ["SIGNOFF_VDD"])
    high = frequencies(folder / "tune_zero.txt")
    low = frequencies(folder / "tune_supply.txt")
    print("# tuning 0 V:", " ".join(f"{f / 1e9:.4f}" for f in high), "GHz")
    print("# tuning vdd:", " ".join(f"{f / 1e9:.4f}" for f in low), "GHz")

    # the curve, VCO 1 to VCO 4, and the steepest 0.1 V chord in the band of any of them
    rows = curve(folder / "tune_curve.txt", vdd)
    print("# curve: vtune (V), VCO 1 to 4 (GHz)")
    for level, freqs in rows:
        print(f"# curve {level:.2f} " + " ".join(f"{f / 1e9:.4f}" for f in freqs))
    volts = [level for level, _ in rows]
    chords = [tuning.band_chord_peak(volts, [freqs[j] for _, freqs in rows], BAND_HZ) for j in range(4)]

    # worst of end and inner VCOs
    print(f"kvco_band_chord_ghz_v = {max(chords) / 1e9:.3f}")
    print(f"f_high_ghz = {min(high) / 1e9:.4f}")
    print(f"f_low_ghz = {max(low) / 1e9:.4f}")

if __name__ == "__main__":
    bench.run("tuning", main)
