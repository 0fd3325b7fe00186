#!/usr/bin/env python3
"""Datasheet figures in doc/ from the recorded tables in results/."""

import argparse
import csv
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

SIZE_IN = (6.0, 3.5)
DPI = 100
CORNERS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}

TUNING_LOW_GHZ = 2.30
TUNING_HIGH_GHZ = 2.60
BAND_GHZ = (2.400, 2.4835)
PHASE_NOISE_LIMIT_DBC = -112.0
RAMP_NS = 10


class PlotError(Exception):
    pass


class Table:
    """A results table: its '#' header lines and its rows as strings by column."""

    def __init__(self, path, columns):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise PlotError(f"{self.path}: no such file; record it before plotting")
        lines = self.path.read_text().splitlines()
        self.notes = [line[1:].strip() for line in lines if line.startswith("#")]
        body = [line for line in lines if line.strip() and not line.startswith("#")]
        reader = csv.DictReader(body)
        if reader.fieldnames != columns:
            raise PlotError(f"{self.path}: columns {reader.fieldnames}, expected {columns}")
        self.rows = list(reader)
        if not self.rows:
            raise PlotError(f"{self.path}: no rows")
        self.commit = self.note("commit")

    def note(self, key):
        for note in self.notes:
            if note.startswith(key + ":"):
                return note.split(":", 1)[1].strip()
        raise PlotError(f"{self.path}: no '# {key}:' line in the header")

    def number(self, row, column):
        try:
            value = float(row[column])
        except ValueError:
            raise PlotError(f"{self.path}: {column} = {row[column]!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{self.path}: {column} = {row[column]!r} is not finite")
        return value

    def column(self, column, rows=None):
        return np.array([self.number(row, column) for row in (self.rows if rows is None else rows)])

    def label(self, source):
        commit = self.commit.split()[0]
        return f"{source}; {self.path.name}, commit {commit[:10]}"


def figure(plt, rows=1, columns=1, **options):
    fig, axes = plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, **options)
    return fig, axes


def finish(fig, table, source, path):
    fig.text(0.99, 0.005, table.label(source), ha="right", va="bottom", fontsize=6, color="0.4")
    fig.savefig(path, dpi=DPI)
    print(f"{path}: from {table.path}")


def plot_tuning(plt, table, path):
    fig, ax = figure(plt)
    styles = {"array": ("-", "locked array"), "end": ("--", "end VCOs, free"), "inner": (":", "inner VCOs, free")}
    for corner, color in CORNERS.items():
        for oscillator, (style, _) in styles.items():
            rows = [r for r in table.rows if r["corner"] == corner and r["oscillator"] == oscillator]
            if not rows:
                raise PlotError(f"{table.path}: no {oscillator} rows at {corner}")
            ax.plot(table.column("vtune_v", rows), table.column("freq_ghz", rows), style, color=color, lw=1.2)
    ax.axhspan(*BAND_GHZ, color="0.9", zorder=0)
    ax.axhline(TUNING_LOW_GHZ, color="k", lw=0.8)
    ax.axhline(TUNING_HIGH_GHZ, color="k", lw=0.8)
    ax.text(0.02, TUNING_HIGH_GHZ + 0.008, f"at 0 V at least {TUNING_HIGH_GHZ:.2f} GHz", fontsize=7)
    ax.text(1.0, TUNING_LOW_GHZ - 0.035, f"at the supply at most {TUNING_LOW_GHZ:.2f} GHz", fontsize=7)
    ax.text(0.02, BAND_GHZ[0] + 0.015, "receiver band", fontsize=7, color="0.4")

    corners = [plt.Line2D([], [], color=color, label=corner) for corner, color in CORNERS.items()]
    kinds = [plt.Line2D([], [], color="k", ls=style, label=name) for style, name in styles.values()]
    ax.legend(handles=corners + kinds, fontsize=7, ncol=2, loc="upper right")
    ax.set_xlabel("tuning voltage, all three inputs (V)", fontsize=8)
    ax.set_ylabel("frequency (GHz)", fontsize=8)
    ax.set_title("Tuning curves, extracted core", fontsize=9)
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    finish(fig, table, "extracted core", path)


def plot_lock(plt, table, path):
    found = re.search(r"\block_ns ([-+0-9.eE]+)", " ".join(table.notes))
    if not found:
        raise PlotError(f"{table.path}: the header gives no lock_ns")
    lock_ns = float(found.group(1))
    time = table.column("time_ns")
    fig, axes = figure(plt, 3, 1, sharex=True)
    colors = ["tab:blue", "tab:orange", "tab:green", "tab:red"]

    for k, color in zip(range(1, 5), colors):
        axes[0].plot(time, table.column(f"amp{k}_v"), color=color, lw=1, label=f"output {k}")
    for k, color in zip(range(2, 5), colors[1:]):
        axes[1].plot(time, table.column(f"phase_1{k}_deg"), color=color, lw=1, label=f"1 against {k}")
    axes[2].plot(time, table.column("freq_ghz"), color="k", lw=1)

    axes[0].set_ylabel("swing (V)", fontsize=7)
    axes[1].set_ylabel("phase (deg)", fontsize=7)
    axes[2].set_ylabel("freq. (GHz)", fontsize=7)
    axes[2].set_xlabel("time from the start of the supply ramp (ns)", fontsize=8)
    axes[0].legend(fontsize=6, ncol=4, loc="center right")
    axes[1].legend(fontsize=6, ncol=3, loc="lower right")
    for ax in axes:
        ax.axvspan(0, RAMP_NS, color="0.9", zorder=0)
        ax.axvline(lock_ns, color="0.3", lw=0.8, ls="--")
        ax.set_xlim(0, time[-1])
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    axes[0].text(lock_ns - 2, 0.2, f"locked at {lock_ns:g} ns", fontsize=7, ha="right")
    axes[0].set_title("Lock from the supply ramp at tt, extracted core", fontsize=9)
    fig.tight_layout(rect=(0, 0.03, 1, 1), h_pad=0.3)
    finish(fig, table, "extracted core", path)


def plot_noise(plt, table, path):
    offsets = np.logspace(5, 7, 61)
    terms = {}
    for row in table.rows:
        level, slope = table.number(row, "l_1mhz_dbc"), table.number(row, "slope_db_per_decade")
        terms[row["term"]] = level + slope * np.log10(offsets / 1e6)
    needed = ["leeson", "fm_source", "fm_gates", "fm_bias", "total"]
    if sorted(terms) != sorted(needed):
        raise PlotError(f"{table.path}: terms {sorted(terms)}, expected {needed}")
    summed = 10 * np.log10(sum(10 ** (terms[name] / 10) for name in needed[:-1]))
    if np.max(np.abs(summed - terms["total"])) > 0.05:
        raise PlotError(f"{table.path}: the terms do not add up to the total row")

    fig, ax = figure(plt)
    # the source and bias terms lie within 0.2 dB of each other, hence the line styles
    labels = {"leeson": ("Leeson (tank and core)", "-"), "fm_source": ("FM, 300 ohm tuning source", "--"),
              "fm_gates": ("FM, varactor gate feeds", "-"), "fm_bias": ("FM, gate biases", ":")}
    for name, (label, style) in labels.items():
        ax.semilogx(offsets, terms[name], style, lw=1.2, label=label)
    ax.semilogx(offsets, summed, color="k", lw=2, label="total")
    ax.plot([1e6], [PHASE_NOISE_LIMIT_DBC], "v", color="tab:red", ms=7,
            label=f"limit at 1 MHz, {PHASE_NOISE_LIMIT_DBC:g} dBc/Hz")
    ax.set_xlabel("offset (Hz)", fontsize=8)
    ax.set_ylabel("L (dBc/Hz)", fontsize=8)
    ax.set_title("Phase-noise estimate of one VCO, slow corner at 85 C", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    finish(fig, table, "schematic VCO with ewa_vco_wiring", path)


def plot_phase(plt, table, path):
    for row in table.rows:
        if row["source"] not in ("model", "extracted") or row["range"] not in ("coarse", "fine") \
                or row["locked"] not in ("0", "1") or row["corner"] not in CORNERS:
            raise PlotError(f"{table.path}: unexpected row {row}")
    fig, axes = figure(plt, 1, 2)
    for ax, name in zip(axes, ("coarse", "fine")):
        for corner, color in CORNERS.items():
            model = [r for r in table.rows if r["source"] == "model" and r["range"] == name and r["corner"] == corner]
            if model:
                model.sort(key=lambda r: table.number(r, "detuning_mhz"))
                phases = np.column_stack([table.column(f"phase{k}{k + 1}_deg", model) for k in (1, 2, 3)])
                mean = phases.mean(axis=1)
                mean[table.column("locked", model) == 0] = np.nan
                ax.plot(table.column("detuning_mhz", model), mean, color=color, lw=1.2)
            anchors = [r for r in table.rows if r["source"] == "extracted" and r["range"] == name and r["corner"] == corner]
            for locked, marker in ((1, "o"), (0, "x")):
                chosen = [r for r in anchors if int(r["locked"]) == locked]
                if not chosen:
                    continue
                phases = np.column_stack([table.column(f"phase{k}{k + 1}_deg", chosen) for k in (1, 2, 3)])
                mean = phases.mean(axis=1)
                spread = np.vstack([mean - phases.min(axis=1), phases.max(axis=1) - mean])
                ax.errorbar(table.column("detuning_mhz", chosen), mean, yerr=spread, fmt=marker, color=color,
                            ms=4, mfc="none", capsize=2, lw=0.8)
        ax.set_title(f"{name} range", fontsize=8)
        ax.set_xlabel("end detuning (MHz)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    corners = [plt.Line2D([], [], color=color, label=corner) for corner, color in CORNERS.items()]
    kinds = [plt.Line2D([], [], color="k", label="model, locked"),
             plt.Line2D([], [], color="k", marker="o", mfc="none", ls="none", label="extracted, locked"),
             plt.Line2D([], [], color="k", marker="x", ls="none", label="extracted, unlocked")]
    axes[0].legend(handles=corners + kinds, fontsize=6, loc="upper left", ncol=2)
    axes[0].set_ylabel("adjacent phase, mean of three (deg)", fontsize=8)
    fig.suptitle("Phase against end detuning", fontsize=9)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    finish(fig, table, "model lines, extracted-core markers with the three phases' range", path)


FIGURES = {
    "tuning_curves": ("tuning_curves.csv", ["corner", "vtune_v", "oscillator", "freq_ghz", "spread_mhz"], plot_tuning),
    "lock_transient": ("lock_transient.csv", ["time_ns", "freq_ghz", "amp1_v", "amp2_v", "amp3_v", "amp4_v",
                                              "phase_12_deg", "phase_13_deg", "phase_14_deg"], plot_lock),
    "phase_noise": ("phase_noise_terms.csv", ["term", "l_1mhz_dbc", "slope_db_per_decade"], plot_noise),
    "phase_curves": ("sweep_phase.csv", ["source", "corner", "range", "detuning_mhz", "phase12_deg",
                                         "phase23_deg", "phase34_deg", "locked"], plot_phase),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", nargs="*", metavar="FIGURE",
                        help=f"any of {', '.join(FIGURES)}; all when none is named")
    parser.add_argument("--results", default=ROOT / "results", type=pathlib.Path, help="folder of the tables")
    parser.add_argument("--out", default=ROOT / "doc", type=pathlib.Path, help="folder for the PNGs")
    args = parser.parse_args()
    names = args.figures or list(FIGURES)
    unknown = [name for name in names if name not in FIGURES]
    if unknown:
        raise PlotError(f"no figure {', '.join(unknown)}; the figures are {', '.join(FIGURES)}")

    # every table is read before anything is drawn, so a missing one stops the run early
    tables = {}
    for name in names:
        csv_name, columns, _ = FIGURES[name]
        tables[name] = Table(args.results / csv_name, columns)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    args.out.mkdir(parents=True, exist_ok=True)
    for name in names:
        FIGURES[name][2](plt, tables[name], args.out / f"{name}.png")
        plt.close("all")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
