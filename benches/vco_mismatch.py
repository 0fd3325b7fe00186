#!/usr/bin/env python3
"""Mismatch bench figures: frequency difference and AM-to-FM of two VCOs on one bias."""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from eiswave import MeasureError, bench, measure, wave  # noqa: E402

RUNS = ("nominal", "up", "down")


def oscillation(path):
    """Frequency and peak differential amplitude of both tanks over the last 20 ns."""
    t, columns = wave.read_wrdata(path)
    window = (t[-1] - 20e-9, t[-1])
    return [(measure.frequency(t, columns[name], *window), measure.peak_amplitude(t, columns[name], *window))
            for name in ("tanka", "tankb")]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = {name: oscillation(folder / f"mm_{name}.txt") for name in RUNS}
    (fa, aa), (fb, ab) = runs["nominal"]
    print(f"# nominal tails: VCO A {fa / 1e9:.5f} GHz at {aa:.4f} V, VCO B {fb / 1e9:.5f} GHz at {ab:.4f} V")

    # AM-to-FM of each VCO from the tail step, in MHz per volt of tank amplitude
    slopes = []
    for k in range(2):
        (f_up, a_up), (f_down, a_down) = runs["up"][k], runs["down"][k]
        if a_up <= a_down:
            raise MeasureError(f"VCO {'AB'[k]}: amplitude {a_down:.4f} V at 95 % and {a_up:.4f} V at 105 % of the tail")
        slopes.append((f_up - f_down) / (a_up - a_down))
        print(f"# VCO {'AB'[k]}: {a_down:.4f} to {a_up:.4f} V moves it {(f_up - f_down) / 1e6:+.3f} MHz")

    # The difference fa - fb carries the sigma from VCO to VCO. Over sqrt(2) it has the sigma
    # of one VCO, which offset_mhz keeps.
    print(f"freq_a_mhz = {fa / 1e6:.4f}")
    print(f"difference_mhz = {(fa - fb) / 1e6:.4f}")
    print(f"offset_mhz = {(fa - fb) / math.sqrt(2) / 1e6:.4f}")
    print(f"am_fm_mhz_v = {max(abs(s) for s in slopes) / 1e6:.2f}")


if __name__ == "__main__":
    bench.run("vco_mismatch", main)
