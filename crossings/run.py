#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings and writes results/crossings.csv."""

import concurrent.futures
import csv
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eiswave.bench import netlist_header  # noqa: E402

CONFIG = "crossings/crossings.toml"

# name, corner, settings on top of it, what it is
CASES = (
    ("slow_hot", "slow", ("temp=85",), "ss, 1.62 V, 85 C"),
    ("fast_cold", "fast", ("temp=-40",), "ff, 1.98 V, -40 C"),
    ("fast_hot_low", "fast", ("vdd=1.62", "temp=85"), "ff, 1.62 V, 85 C"),
    ("fast_cold_low", "fast", ("vdd=1.62", "temp=-40"), "ff, 1.62 V, -40 C"),
    ("ss_passives_low", "ss_passives_low", (), "ss, 1.62 V, -40 C, res and cap low"),
    ("ff_passives_high", "ff_passives_high", (), "ff, 1.98 V, 85 C, res and cap high"),
)

# the shortest bench that holds each block: startup (VCO, bias, buffer), replica (its loop),
# tuning (core), array (whole circuit from the supply ramp), and stress for the device voltages
BENCHES = ("startup", "replica", "tuning", "array", "stress")

ROW = re.compile(r"^row (\w+), (met|missed|not measured)(?: on the (\w+))?: (.*)$")


def run(case, bench):
    name, corner, settings, _ = case
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", f"build/crossings/{name}_{bench}"]
    for setting in settings:
        command += ["--at", setting]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows = [ROW.match(line) for line in done.stdout.splitlines()]
    # the sign-off command words every transistor row "on the schematic"; the netlist that
    # the run simulated says whether the core was the extracted one
    core = ROOT / f"build/crossings/{name}_{bench}/netlists/ewa_core.spice"
    netlist = "schematic"
    if core.is_file():
        netlist = netlist_header(core.read_text(errors="replace"), "ewa_core")[0]
        netlist = "extracted core" if netlist == "extracted" else "schematic"
    rows = [(match.group(1), match.group(2), netlist, match.group(4)) for match in rows if match]
    if not rows:
        rows = [("(none)", "failed", "", f"exit {done.returncode}: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")]
    return [(name, case[3], bench, *row, " ".join(command)) for row in rows]


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    jobs = [(case, bench) for case in CASES for bench in BENCHES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    out = ROOT / "results" / "crossings.csv"
    out.parent.mkdir(exist_ok=True)
    with open(out, "w", newline="") as handle:
        handle.write(f"# made by crossings/run.py (make crossings) at commit {commit}\n")
        writer = csv.writer(handle)
        writer.writerow(["case", "condition", "bench", "row", "verdict", "netlist", "figure", "command"])
        for rows in results:
            writer.writerows(rows)
    missed = sum(row[4] != "met" for rows in results for row in rows)
    print(f"{out}: {sum(map(len, results))} rows, {missed} not met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
