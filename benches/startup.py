#!/usr/bin/env python3
"""Startup bench figures: gm*Rp/2 of the loaded tank and the transient swing."""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from eiswave import MeasureError, bench, measure, tank, wave  # noqa: E402

TUNINGS = ("0", "0.5", "1")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text(errors="replace")
    found = re.search(r"# port conductance: (\S+) S", log)
    if not found:
        raise MeasureError("run.log holds no port conductance")
    a = -float(found.group(1))
    margins = []
    for tuning in TUNINGS:
        f0, g_tank = tank.resonance(*tank.read_admittance(folder / f"ac_{tuning}"))
        if a <= 0 or g_tank <= 0:
            raise MeasureError(f"tuning {tuning}: a = {a:.4g} S, G = {g_tank:.4g} S cannot give a margin")
        margins.append(a / g_tank)
        print(f"# tuning {tuning} x vdd: f0 {f0 / 1e9:.4f} GHz, a {a * 1e3:.3f} mS, "
              f"G {g_tank * 1e3:.3f} mS (Rp {1 / g_tank:.0f} ohm), margin {a / g_tank:.2f}")

    t, columns = wave.read_wrdata(folder / "startup.txt")
    swing = measure.peak_amplitude(t, columns["outd"], t[-1] - 20e-9, t[-1])
    print(f"margin = {min(margins):.3f}")
    print(f"swing_v = {swing:.4f}")


if __name__ == "__main__":
    bench.run("startup", main)
