#!/usr/bin/env python3
"""Writes results/phase_noise_terms.csv from a run of the phase_noise bench."""

import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from eiswave import MeasureError, bench, leeson, record  # noqa: E402

TERMS = (
    ("leeson", "leeson_dbc"),
    ("fm_source", "fm_source_dbc"),
    ("fm_gates", "fm_gates_dbc"),
    ("fm_bias", "fm_bias_dbc"),
    ("total", "l_1mhz_dbc"),
)
SLOPE_DB_PER_DECADE = -20.0
OFFSET_HZ = 1e6

POINT = re.compile(r"^# vtune (\S+) V: f0 (\S+) GHz .*?, Q (\S+), Rp (\S+) ohm, F (\S+), swing (\S+) V, Kvco (\S+) GHz/V;", re.M)


def worst_point(log):
    """f0, Q, F, swing and Kvco at the band's worst frequency, interpolated as the bench does."""
    found = re.search(r"^# worst point (\S+) GHz", log, re.M)
    points = np.array([[float(x) for x in match.groups()[1:]] for match in POINT.finditer(log)])
    if not found or points.size == 0:
        raise MeasureError("post.log holds no worst point or no tuning points")
    worst = float(found.group(1))
    order = np.argsort(points[:, 0])
    points = points[order]
    return worst, [float(np.interp(worst, points[:, 0], points[:, k])) for k in range(1, points.shape[1])]


def main():
    if len(sys.argv) != 4:
        raise MeasureError("usage: record_phase_noise.py SIGNOFF_OUT CSV COMMAND")
    out, path, command = sys.argv[1:]
    runs = sorted(p for p in (pathlib.Path(out) / "spec" / "phase_noise").glob("*") if p.is_dir())
    if len(runs) != 1:
        raise MeasureError(f"{out}/spec/phase_noise holds {len(runs)} run folders, not one")
    folder = runs[0]
    log = (folder / "post.log").read_text(errors="replace") if (folder / "post.log").is_file() else ""
    figures = record.read_figures(folder / "post.log")
    missing = [name for _, name in TERMS if name not in figures]
    if missing:
        raise MeasureError(f"{folder}/post.log has no {', '.join(missing)}")

    # the terms must add up to the total the bench judged
    summed = leeson.add_dbc(*(figures[name] for term, name in TERMS if term != "total"))
    if abs(summed - figures["l_1mhz_dbc"]) > 0.05:
        raise MeasureError(f"the terms add up to {summed:.2f} dBc/Hz, the bench gave {figures['l_1mhz_dbc']:.2f}")

    worst_ghz, (q_loaded, rp_ohm, factor, swing_v, kvco_ghz_v) = worst_point(log)
    feed = re.search(r"^# gate feed (\S+) ohm, gate bias noise (\S+) (\S+) nV/rtHz", log, re.M)
    if not feed:
        raise MeasureError(f"{folder}/post.log holds no gate feed line")
    flat_above_hz = worst_ghz * 1e9 / (2 * q_loaded)

    notes = [
        f"phase-noise estimate of one VCO (phase_noise bench), schematic VCO with ewa_vco_wiring, run {folder.name}",
        f"terms at {OFFSET_HZ / 1e6:g} MHz at the band's worst point, {worst_ghz:.4f} GHz: loaded Q {q_loaded:.2f}, "
        f"Rp {rp_ohm:.0f} ohm, noise factor {factor:.2f}, swing {swing_v:.3f} V, Kvco {kvco_ghz_v:.3f} GHz/V "
        "(interpolated between the bench's tuning points)",
        "FM terms: Kvco^2 Sv / (2 fm^2) of the 300 ohm tuning source, of the gate feeds "
        f"({float(feed.group(1)):.0f} ohm, all taken as one of half the value) and of the gate biases "
        f"({feed.group(2)} and {feed.group(3)} nV/rtHz at 1 MHz, the larger taken)",
        f"L(fm) = l_1mhz_dbc + slope_db_per_decade * log10(fm / 1 MHz) from 100 kHz to 10 MHz; "
        f"the Leeson term flattens only above f0 / 2Q = {flat_above_hz / 1e6:.0f} MHz, "
        "and the estimate has no flicker term, so it reads low below the 1/f^3 corner",
        "total: power sum of the four terms",
        f"made by: {command}",
        f"commit: {record.git_commit()}",
        "written by sweeps/record_phase_noise.py",
    ]
    rows = [[term, f"{figures[name]:.2f}", f"{SLOPE_DB_PER_DECADE:g}"] for term, name in TERMS]
    record.write_csv(path, notes, ["term", "l_1mhz_dbc", "slope_db_per_decade"], rows)
    print(f"{path}: total {figures['l_1mhz_dbc']:.2f} dBc/Hz at 1 MHz from {folder}")


if __name__ == "__main__":
    bench.run("record_phase_noise", main)
