#!/usr/bin/env python3
"""Stress bench figures: peak |Vgs|, |Vgd| and |Vds| of each device class of one VCO."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from eiswave import MeasureError, bench, measure, wave  # noqa: E402

TUNINGS = ("0", "1")

# drain, gate and source of every device of a class, as columns of the bench's tables
CLASSES = {
    "pair": (("tp", "tn", "tail"), ("tn", "tp", "tail")),
    "tail": (("tail", "ivco", "vss"), ("ivco", "ivco", "vss")),
    "bank_a": (("vtune", "gap", "vtune"), ("vtune", "gan", "vtune")),
    "bank_b": (("vtune", "gbp", "vtune"), ("vtune", "gbn", "vtune")),
    "bank_c": (("vtune", "gcp", "vtune"), ("vtune", "gcn", "vtune")),
    "follower": (("vdd", "tp", "outp"), ("vdd", "tn", "outn")),
    "follower_source": (("outp", "ibuf", "vss"), ("outn", "ibuf", "vss"), ("ibuf", "ibuf", "vss")),
    "coupler": (("tp", "vcg", "tp"), ("tn", "vcg", "tn"), ("tp", "vcgf", "tp"), ("tn", "vcgf", "tn")),
}

# The amplitude has settled when the tank's peak over the last 10 ns is within 2% of the
# 10 ns before it.
WINDOW = 10e-9
SETTLED = 0.02
# the tuning input must sit within 20 mV of its target
TUNING_TOLERANCE = 0.02


def peaks(path, target):
    t, columns = wave.read_wrdata(path)
    columns["vss"] = np.zeros_like(t)
    for names in CLASSES.values():
        for device in names:
            for name in device:
                if name not in columns:
                    raise MeasureError(f"{path.name} has no column {name}")
    if t[-1] < 3 * WINDOW:
        raise MeasureError(f"{path.name} ends at {t[-1] * 1e9:.1f} ns, too short to judge settling")

    tank = columns["tp"] - columns["tn"]
    last = measure.peak_amplitude(t, tank, t[-1] - WINDOW, t[-1])
    before = measure.peak_amplitude(t, tank, t[-1] - 2 * WINDOW, t[-1] - WINDOW)
    if last <= 0 or abs(last - before) > SETTLED * last:
        raise MeasureError(f"{path.name}: tank amplitude {before:.4f} V then {last:.4f} V, not settled")
    frequency = measure.frequency(t, tank, t[-1] - WINDOW, t[-1])
    vtune = float(np.mean(columns["vtune"][t >= t[-1] - WINDOW]))
    if abs(vtune - target) > TUNING_TOLERANCE:
        raise MeasureError(f"{path.name}: vtune sits at {vtune:.4f} V against {target:.4f} V")
    print(f"# tuning {vtune:.3f} V: {frequency / 1e9:.4f} GHz, tank {last:.4f} V peak differential")

    figures = {}
    for group, devices in CLASSES.items():
        for kind, (a, b) in {"vgs": (1, 2), "vgd": (1, 0), "vds": (0, 2)}.items():
            figures[f"{group}_{kind}_v"] = max(
                float(np.max(np.abs(columns[device[a]] - columns[device[b]]))) for device in devices)
    return figures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    bench.print_core_netlist(folder, "ewa_vco")
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs = {tuning: peaks(folder / f"stress_{tuning}", float(tuning) * vdd) for tuning in TUNINGS}

    worst = {}
    for name in runs[TUNINGS[0]]:
        worst[name] = max(runs[tuning][name] for tuning in TUNINGS)
        where = " and ".join(f"{runs[tuning][name]:.4f} V at {float(tuning) * vdd:.2f} V"
                             for tuning in TUNINGS)
        print(f"# {name}: {where}")
    for name, value in worst.items():
        print(f"{name} = {value:.4f}")
    top = max(worst, key=worst.get)
    print(f"# largest: {top}")
    print(f"peak_v = {worst[top]:.4f}")


if __name__ == "__main__":
    bench.run("stress", main)
