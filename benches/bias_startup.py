#!/usr/bin/env python3
"""Bias start-up bench figures: when every bias output and vcg is up after the supply ramp."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from eiswave import MeasureError, bench, settle, wave  # noqa: E402

# Up means within 2% of the final value for good; times count from the start of the ramp.
TOLERANCE = 0.02
# a kick gate above this at the end of the record has not released
RELEASED_V = 0.1
GROUPS = {
    "ivco": ("ivco1", "ivco2", "ivco3", "ivco4"),
    "ibuf": ("ibuf1", "ibuf2", "ibuf3", "ibuf4"),
    "irep": ("irep",),
    "vcg": ("vcg",),
}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    bench.print_core_netlist(folder)
    t, columns = wave.read_wrdata(folder / "bias_startup.txt")
    for name in ("bankkick", "repkick"):
        if name not in columns:
            raise MeasureError(f"bias_startup.txt has no column {name}")
        if columns[name][-1] > RELEASED_V:
            raise MeasureError(f"{name} is still at {columns[name][-1]:.3f} V at the end of the record")

    worst = 0.0
    for group, names in GROUPS.items():
        times = []
        for name in names:
            if name not in columns:
                raise MeasureError(f"bias_startup.txt has no column {name}")
            times.append(settle.settling_time(t, columns[name], TOLERANCE))
        up = max(times)
        worst = max(worst, up)
        print(f"{group}_up_ns = {up * 1e9:.2f}")
    print(f"bias_up_ns = {worst * 1e9:.2f}")

    # final values, for the datasheet
    for name in ("ivco1", "ibuf1", "irep"):
        print(f"{name}_ua = {columns[name][-1] * 1e6:.3f}")
    print(f"vcg_v = {columns['vcg'][-1]:.4f}")
    for name in ("bankkick", "repkick"):
        print(f"{name}_v = {round(float(columns[name][-1]), 4) + 0.0:.4f}")


if __name__ == "__main__":
    bench.run("bias_startup", main)
