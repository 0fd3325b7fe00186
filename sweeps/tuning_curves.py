#!/usr/bin/env python3
"""Tuning curves bench: free-running VCOs and the locked array, tuning from 0 V to the supply."""

import csv
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from toprun import (  # noqa: E402
    SPICEINIT,
    Environment,
    MeasureError,
    Staircase,
    measure,
    report,
    simulate,
    top_deck,
)

from eiswave import bench, tuning, wave  # noqa: E402

STEP_V = 0.1
BAND_HZ = (2.400e9, 2.4835e9)
WINDOW = 20e-9

# Each free-running point is a run of its own from the operating point, exactly as in the
# tuning bench, so the two ends repeat that bench's figures.
FREE_TRAN = "tran 5p 60n 0 10p"

# The chain's slowest mode decays with about 12 ns a neper, and 50 ns steps still showed
# 0.1 to 0.2 MHz between outputs above 1.3 V, so every step gets 100 ns, as in the phase
# bench. The first one also starts the oscillators.
LOCKED_NS = (120, 100)

COLUMNS = ["vtune_v", "oscillator", "freq_ghz", "spread_mhz"]


def levels(vdd):
    """0 V to the supply in 0.1 V steps, and the supply itself where it is off the grid."""
    grid = [round(STEP_V * k, 6) for k in range(int(vdd / STEP_V + 1e-6) + 1)]
    if vdd - grid[-1] > 1e-6:
        grid.append(vdd)
    return grid


def free_running_deck(env, points):
    """The tuning bench's circuit, couplers off, with one transient for each tuning level."""
    text = (ROOT / "benches" / "tuning.sp").read_text()
    if "\n.control" not in text:
        raise MeasureError("benches/tuning.sp has no .control section")
    lines = text.split("\n.control", 1)[0].splitlines()
    if not any(re.match(r"(?i)^VT\s+vts\s+0\s+\{vtf\*vdd\}", line) for line in lines):
        raise MeasureError("benches/tuning.sp no longer sets its tuning source as vtf*vdd")

    # from its .param line on: the title and the cells it includes stay behind
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".param")), None)
    if start is None:
        raise MeasureError("benches/tuning.sp has no .param line")
    circuit = lines[start:]

    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, level in enumerate(points):
        control += [
            f"alterparam vtf={level / env.vdd:.10g}",
            "reset",
            FREE_TRAN,
            *(f"let tank{k} = v(t{k}p)-v(t{k}n)" for k in range(1, 5)),
            f"wrdata free_{index:02d}.txt tank1 tank2 tank3 tank4",
            "destroy all",
        ]
    return "\n".join(
        ["* tuning curves: free-running VCOs of the core, couplers off",
         f".include {env.header}", f".include {env.netlist}", *circuit,
         ".control", *control, ".endc", ".end", ""]
    )


def free_running(env, points):
    """Frequencies of VCO 1 to 4 at each level."""
    folder = env.folder / "free"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(free_running_deck(env, points))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise MeasureError(f"ngspice failed in {folder} (exit {done.returncode}); see run.log")

    rows = []
    for index, level in enumerate(points):
        t, columns = wave.read_wrdata(folder / f"free_{index:02d}.txt")
        rows.append([measure.frequency(t, columns[f"tank{k}"], t[-1] - WINDOW, t[-1]) for k in range(1, 5)])
    return rows


def locked(env, points):
    """Lock reports of the whole array at each level, all three inputs together, coarse range."""
    stairs = Staircase([LOCKED_NS[0]] + [LOCKED_NS[1]] * (len(points) - 1))
    for name in ("vtune1", "vtune_in", "vtune4"):
        stairs.add(name, points)
    t, outputs = simulate(env, "locked", top_deck("tuning curves: locked array", env.header, env.netlist, stairs))
    return measure.staircase(t, outputs, stairs.edges(), window=WINDOW)


def main():
    env = Environment()
    print(f"# tuning curves at {env.corner}, cells from {env.netlist}")
    points = levels(env.vdd)
    table = env.folder / "curve.csv"
    table.unlink(missing_ok=True)

    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)

        free = free_running(env, points)
        print("# free-running, VCO 1 to 4 (GHz)")
        for level, freqs in zip(points, free):
            print(f"# {level:.2f} V " + " ".join(f"{f / 1e9:.4f}" for f in freqs))
            for name, pair in (("end", (freqs[0], freqs[3])), ("inner", (freqs[1], freqs[2]))):
                writer.writerow([f"{level:.4g}", name, f"{np.mean(pair) / 1e9:.5f}", f"{abs(pair[0] - pair[1]) / 1e6:.2f}"])
        handle.flush()

        steps = locked(env, points)
        print("# locked array, coarse (GHz, spread in kHz)")
        unlocked = []
        for level, step in zip(points, steps):
            print(f"# {level:.2f} V {np.mean(step.freqs_hz) / 1e9:.4f} locked {step.locked} spread {step.spread_hz / 1e3:.1f}")
            if not step.locked:
                unlocked.append(level)
                continue
            writer.writerow([f"{level:.4g}", "array", f"{np.mean(step.freqs_hz) / 1e9:.5f}", f"{step.spread_hz / 1e6:.2f}"])

    report("free_high_ghz", min(free[0]) / 1e9, 5)
    report("free_low_ghz", max(free[-1]) / 1e9, 5)
    if unlocked:
        raise MeasureError("the array is not locked at " + ", ".join(f"{v:.2f} V" for v in unlocked))
    array = [float(np.mean(step.freqs_hz)) for step in steps]
    report("locked_high_ghz", array[0] / 1e9, 5)
    report("locked_low_ghz", array[-1] / 1e9, 5)
    report("locked_kvco_band_ghz_v", tuning.band_chord_peak(points, array, BAND_HZ) / 1e9, 3)


if __name__ == "__main__":
    bench.run("tuning_curves", main)
