#!/usr/bin/env python3
"""Plots the bias start-up bench at every corner into doc/bias_startup.png.

Runs the bench through the sign-off command, so it needs signoff and ngspice, and
matplotlib for the plot (pip install matplotlib).
"""

import argparse
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eiswave import MeasureError, bench, settle, wave  # noqa: E402

CORNERS = ("tt", "slow", "fast")
RAMP_NS = 10
TOLERANCE = 0.02
CURRENTS = ("ivco1", "ivco2", "ivco3", "ivco4", "ibuf1", "ibuf2", "ibuf3", "ibuf4", "irep")


def run_bench(folder):
    done = subprocess.run(
        ["signoff", "sim", "signoff/eiswave.toml", "bias_startup", "--corner", ",".join(CORNERS), "--out", str(folder)],
        cwd=ROOT,
    )
    if done.returncode != 0:
        raise MeasureError(f"signoff sim failed (exit {done.returncode})")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "doc" / "bias_startup.png"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "bias_startup_plot"), help="folder for the bench runs")
    parser.add_argument("--no-run", action="store_true", help="plot the runs already in --runs")
    args = parser.parse_args()

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = pathlib.Path(args.runs)
    if not args.no_run:
        run_bench(runs)

    fig, axes = plt.subplots(1, len(CORNERS), figsize=(7.5, 2.6), sharey=True, dpi=110)
    for ax, corner in zip(axes, CORNERS):
        t, columns = wave.read_wrdata(runs / "spec" / "bias_startup" / corner / "bias_startup.txt")
        ns = t * 1e9
        up = 0.0
        for name in CURRENTS:
            v = columns[name]
            ax.plot(ns, v / v[-1], color="tab:blue", lw=0.8, label="bias outputs" if name == CURRENTS[0] else None)
            up = max(up, settle.settling_time(t, v, TOLERANCE))
        vcg = columns["vcg"]
        ax.plot(ns, vcg / vcg[-1], color="tab:orange", lw=1.0, label="vcg")
        up = max(up, settle.settling_time(t, vcg, TOLERANCE))

        ax.axhspan(1 - TOLERANCE, 1 + TOLERANCE, color="0.85", lw=0)
        ax.axvline(RAMP_NS, color="0.5", lw=0.6, ls="--")
        ax.axvline(up * 1e9, color="tab:red", lw=0.8)
        ax.set_title(f"{corner}: up at {up * 1e9:.1f} ns", fontsize=9)
        ax.set_xlim(0, 60)
        ax.set_ylim(-0.1, 1.6)
        ax.set_xlabel("time from ramp start (ns)", fontsize=8)
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("share of final value", fontsize=8)
    axes[0].legend(fontsize=7, loc="upper left", frameon=False)
    # the core the runs simulated: its extraction once the core is drawn
    cells = (runs / "spec" / "bias_startup" / CORNERS[0] / "cells.spice").read_text(errors="replace")
    kind, _ = bench.netlist_header(cells, "ewa_core")
    source = "extracted core" if kind == "extracted" else "schematic core"
    fig.text(
        0.99, 0.01, f"{source}, bias_startup bench; made by benches/plot_bias_startup.py",
        ha="right", va="bottom", fontsize=6, color="0.4",
    )
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    bench.run("plot_bias_startup", main)
