"""Transient runs of the whole array for the command benches."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eiswave import MeasureError, bench, measure, wave  # noqa: E402

# Kicks that start each VCO from the balanced operating point: 100 uA for
# 0.2 ns into the p tank node, at a different fixed time for each VCO.
KICKS_NS = (1.0, 1.7, 2.3, 2.9)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

EDGE = 1e-9


class Environment:
    """What the sign-off command hands a command bench."""

    def __init__(self):
        try:
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise MeasureError(f"{missing} is not set; run this bench through signoff") from None
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")

        # The core must come from the sign-off netlist, which holds the extraction once the
        # core is drawn; a copy of the schematic here would quietly displace it.
        self.core, header = bench.netlist_header(self.netlist.read_text(errors="replace"), "ewa_core")
        print(f"# ewa_core netlist: {self.core} ({header})", flush=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def nominal_header(self):
        """The header with device mismatch off, for trims kept across samples."""
        text = self.header.read_text()
        nominal = re.sub(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*1\b", ".param MC_MM_SWITCH=0", text)
        path = self.folder / "header_nominal.spice"
        path.write_text(nominal)
        return path

    def mismatch(self):
        return re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*1\b", self.header.read_text()) is not None


class Staircase:
    """Piecewise-constant levels with 1 ns edges, one list of levels a source."""

    def __init__(self, durations_ns):
        self.durations = [d * 1e-9 for d in durations_ns]
        self.levels = {}

    def add(self, name, levels):
        if len(levels) != len(self.durations):
            raise MeasureError(f"{name}: {len(levels)} levels for {len(self.durations)} steps")
        self.levels[name] = list(levels)

    def edges(self):
        return [0.0] + list(np.cumsum(self.durations))

    def stop(self):
        return float(sum(self.durations))

    def pwl(self, name):
        levels = self.levels[name]
        points = [(0.0, levels[0])]
        for t, before, after in zip(self.edges()[1:-1], levels, levels[1:]):
            points += [(t, before), (t + EDGE, after)]
        return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def top_deck(title, header, netlist, stairs, range_pwl="0"):
    """An ngspice deck of ewa_top on its bench sources, loads and kicks."""
    kicks = "\n".join(
        f"IK{k} 0 xdut.t{k}p pulse(0 100u {t}n 0.1n 0.1n 0.2n 1)" for k, t in zip(range(1, 5), KICKS_NS)
    )
    loads = "\n".join(
        f"XCL{k}{s} out{k}{s} 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66" for k in range(1, 5) for s in "pn"
    )
    return f"""* {title}
.include {header}
.include {netlist}
.include {ROOT}/cells/ewa_top.sp

* supply and reference
VDD vdds 0 {{vdd}}
RDD vdds vdd 0.2
IREF vdd iref 50u
RREF vdd iref 1meg

* tuning and range, 300 ohm sources
VT1 vt1s 0 {stairs.pwl('vtune1')}
RT1 vt1s vtune1 300
VTI vtis 0 {stairs.pwl('vtune_in')}
RTI vtis vtune_in 300
VT4 vt4s 0 {stairs.pwl('vtune4')}
RT4 vt4s vtune4 300
VRG rgs 0 {range_pwl}
RRG rgs range 300

XDUT vdd 0 iref vtune1 vtune_in vtune4 range out1p out1n out2p out2n out3p out3n out4p out4n ewa_top

* mixer switch gates, 150 fF a side
{loads}

* start-up kicks
{kicks}

.save v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 16 ps (T/26) moves every VCO's frequency by about 0.3% against 10 ps but the
* phases between them by under 0.4 degrees, and saves a third of the run time
tran 5p {stairs.stop() * 1e9:.1f}n 0 16p
let out1 = v(out1p)-v(out1n)
let out2 = v(out2p)-v(out2n)
let out3 = v(out3p)-v(out3n)
let out4 = v(out4p)-v(out4n)
wrdata waves.txt out1 out2 out3 out4
.endc
.end
"""


def simulate(env, name, deck):
    """Runs one deck in its own folder and returns (t, [out1..out4])."""
    folder = env.folder / name
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise MeasureError(f"ngspice failed in {folder} (exit {done.returncode}); see run.log")
    t, columns = wave.read_wrdata(folder / "waves.txt")
    return t, [columns[f"out{k}"] for k in range(1, 5)]


def step_frequencies(t, outputs, edges, window=20e-9):
    """Mean frequency of the four outputs over the last window of each step."""
    return [
        float(np.mean([measure.frequency(t, v, b - window, b) for v in outputs]))
        for b in edges[1:]
    ]


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def ramp_deck(title, header, netlist, tunings, ramp_ns, stop_ns):
    """An ngspice deck of ewa_top powered up from t = 0 by a supply ramp.

    The supply, the reference current and the three tuning sources rise together over
    ramp_ns; tunings maps vtune1, vtune_in and vtune4 to their final volts. The kicks
    follow the end of the ramp at the spacing of KICKS_NS, and the supply current is
    written beside the outputs as 'supply'.
    """
    ramp = f"{ramp_ns:.6g}n"

    def rising(level):
        return f"pwl(0 0 {ramp} {level:.6g})"

    kicks = "\n".join(
        f"IK{k} 0 xdut.t{k}p pulse(0 100u {ramp_ns + t:.6g}n 0.1n 0.1n 0.2n 1)"
        for k, t in zip(range(1, 5), KICKS_NS)
    )
    loads = "\n".join(
        f"XCL{k}{s} out{k}{s} 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66" for k in range(1, 5) for s in "pn"
    )
    return f"""* {title}
.include {header}
.include {netlist}
.include {ROOT}/cells/ewa_top.sp

* supply, reference and tuning ramp up together
VDD vdds 0 pwl(0 0 {ramp} {{vdd}})
RDD vdds vdd 0.2
IREF vdd iref pwl(0 0 {ramp} 50u)
RREF vdd iref 1meg
VT1 vt1s 0 {rising(tunings['vtune1'])}
RT1 vt1s vtune1 300
VTI vtis 0 {rising(tunings['vtune_in'])}
RTI vtis vtune_in 300
VT4 vt4s 0 {rising(tunings['vtune4'])}
RT4 vt4s vtune4 300
VRG rgs 0 0
RRG rgs range 300

XDUT vdd 0 iref vtune1 vtune_in vtune4 range out1p out1n out2p out2n out3p out3n out4p out4n ewa_top

* mixer switch gates, 150 fF a side
{loads}

* start-up kicks after the ramp
{kicks}

.save v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n) i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the step of top_deck, so the LO found there holds here; at 10 ps the array bench read
* the same lock time at tt and slow
tran 5p {stop_ns:.1f}n 0 16p
let out1 = v(out1p)-v(out1n)
let out2 = v(out2p)-v(out2n)
let out3 = v(out3p)-v(out3n)
let out4 = v(out4p)-v(out4n)
let supply = -i(vdd)
wrdata waves.txt out1 out2 out3 out4 supply
.endc
.end
"""


def simulate_supply(env, name, deck):
    """Runs a deck from ramp_deck and returns (t, [out1..out4], supply current)."""
    t, outputs = simulate(env, name, deck)
    _, columns = wave.read_wrdata(env.folder / name / "waves.txt")
    if "supply" not in columns:
        raise MeasureError(f"{name}: the run wrote no supply current")
    return t, outputs, columns["supply"]
