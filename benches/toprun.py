"""Transient runs of the whole array for the command benches."""

import ctypes
import ctypes.util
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

# 16 ps (T/26) moves every VCO's frequency by about 0.3% against 10 ps but the
# phases between them by under 0.4 degrees, and saves a third of the run time
TRAN = "tran 5p {stop:.1f}n 0 16p"

CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
""" + TRAN + """
let out1 = v(out1p)-v(out1n)
let out2 = v(out2p)-v(out2n)
let out3 = v(out3p)-v(out3n)
let out4 = v(out4p)-v(out4n)
wrdata waves.txt out1 out2 out3 out4
.endc
"""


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


def top_deck(title, header, netlist, stairs, range_pwl="0", control=True, ramp_ns=0, nodes=()):
    """An ngspice deck of ewa_top on its bench sources, loads and kicks.

    Without control the deck holds no analysis, for simulate_steps to run it. With ramp_ns
    the supply, the reference and the tuning inputs rise together from 0 over that time, to
    the single step of stairs, the kicks follow the ramp and the supply current is written
    beside the outputs as 'supply'. The voltages of the internal nets in nodes (t1p, vcg)
    are written beside them under their own names.
    """
    if ramp_ns:
        if len(stairs.durations) != 1:
            raise MeasureError("a supply ramp takes a staircase of one step")
        ramp = f"{ramp_ns:.6g}n"
        supply = f"pwl(0 0 {ramp} {{vdd}})"
        reference = f"pwl(0 0 {ramp} 50u)"

        def tuning(name):
            return f"pwl(0 0 {ramp} {stairs.levels[name][0]:.6g})"
    else:
        supply, reference, tuning = "{vdd}", "50u", stairs.pwl
    kicks = "\n".join(
        f"IK{k} 0 xdut.t{k}p pulse(0 100u {ramp_ns + t:.6g}n 0.1n 0.1n 0.2n 1)" for k, t in zip(range(1, 5), KICKS_NS)
    )
    loads = "\n".join(
        f"XCL{k}{s} out{k}{s} 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66" for k in range(1, 5) for s in "pn"
    )
    saves = "v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n)" + (" i(vdd)" if ramp_ns else "")
    saves += "".join(f" v(xdut.{node})" for node in nodes)
    analysis = ""
    if control:
        analysis = CONTROL.format(stop=stairs.stop() * 1e9)
        written = "out1 out2 out3 out4"
        lets = [f"let {node} = v(xdut.{node})" for node in nodes]
        if ramp_ns:
            lets.append("let supply = -i(vdd)")
            written += " supply"
        written += "".join(f" {node}" for node in nodes)
        analysis = analysis.replace("wrdata waves.txt out1 out2 out3 out4", "\n".join(lets + [f"wrdata waves.txt {written}"]))
    return f"""* {title}
.include {header}
.include {netlist}
.include {ROOT}/cells/ewa_top.sp

* supply and reference
VDD vdds 0 {supply}
RDD vdds vdd 0.2
IREF vdd iref {reference}
RREF vdd iref 1meg

* tuning and range, 300 ohm sources
VT1 vt1s 0 {tuning('vtune1')}
RT1 vt1s vtune1 300
VTI vtis 0 {tuning('vtune_in')}
RTI vtis vtune_in 300
VT4 vt4s 0 {tuning('vtune4')}
RT4 vt4s vtune4 300
VRG rgs 0 {range_pwl}
RRG rgs range 300

XDUT vdd 0 iref vtune1 vtune_in vtune4 range out1p out1n out2p out2n out3p out3n out4p out4n ewa_top

* mixer switch gates, 150 fF a side
{loads}

* start-up kicks
{kicks}

.option klu
.save {saves}
{analysis}.end
"""


def run_deck(env, name, deck):
    """Runs one deck in its own folder under the bench's and returns the folder."""
    folder = env.folder / name
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise MeasureError(f"ngspice failed in {folder} (exit {done.returncode}); see run.log")
    return folder


def simulate(env, name, deck):
    """Runs one deck in its own folder and returns (t, [out1..out4])."""
    folder = run_deck(env, name, deck)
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


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


class SharedSpice:
    """ngspice as a library, so that a staircase can stop at a step edge once it has told enough.

    The calls are synchronous: each command returns when the simulator stops, in the thread
    that called it.
    """

    _PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    _EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
    _instance = None

    @classmethod
    def get(cls, folder):
        if cls._instance is None:
            cls._instance = cls(folder)
        return cls._instance

    def __init__(self, folder):
        path = ctypes.util.find_library("ngspice")
        if path is None:
            raise MeasureError("libngspice is not installed")
        self.lib = ctypes.CDLL(path)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lines = []
        self.exited = None
        # keep the callbacks referenced for as long as the library may call them
        self._print = self._PRINT(lambda text, ident, user: self.lines.append(text.decode(errors="replace")) or 0)
        self._exit = self._EXIT(self._on_exit)
        here = os.getcwd()
        os.chdir(folder)
        try:
            self.lib.ngSpice_Init(self._print, None, self._exit, None, None, None, None)
        finally:
            os.chdir(here)
        self.loaded = False

    def _on_exit(self, status, immediate, quit_exit, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        if self.lib.ngSpice_Command(text.encode()) != 0 or self.exited is not None:
            raise MeasureError(f"ngspice refused '{text}'")

    def load(self, deck_path):
        if self.loaded:
            self.command("remcirc")
            self.command("destroy all")
        self.lines = []
        for line in SPICEINIT.splitlines():
            self.command(line)
        self.command(f"source {deck_path}")
        self.loaded = True

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 2:
            raise MeasureError(f"ngspice holds no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def errors(self):
        return [line for line in self.lines if re.match(r"(?i)^stderr\s+error", line)]


def simulate_steps(env, name, deck, stairs, go_on):
    """Runs a staircase deck step by step, and stops after the step on which go_on says no.

    go_on gets the reports of the steps so far (eiswave.measure.staircase). Returns
    (t, [out1..out4], reports) of the steps that were simulated.
    """
    folder = env.folder / name
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    spice = SharedSpice.get(folder)
    here = os.getcwd()
    os.chdir(folder)
    try:
        spice.load(folder / "run.sp")
        edges = stairs.edges()
        for edge in edges[1:-1]:
            spice.command(f"stop when time = {edge * 1e9:.6g}n")
        spice.command(TRAN.format(stop=stairs.stop() * 1e9))
        for done in range(1, len(edges)):
            if spice.errors():
                raise MeasureError(f"ngspice failed in {folder}: {spice.errors()[0]}")
            t = spice.vector("time")
            if t[-1] < edges[done] * (1 - 1e-9):
                raise MeasureError(f"{folder}: the run stopped at {t[-1]:.4g} s, before the step edge {edges[done]:.4g} s")
            outputs = [spice.vector(f"out{k}p") - spice.vector(f"out{k}n") for k in range(1, 5)]
            reports = measure.staircase(t, outputs, edges[: done + 1])
            if done == len(edges) - 1 or not go_on(reports):
                return t, outputs, reports
            spice.command("resume")
    finally:
        os.chdir(here)
        (folder / "run.log").write_text("".join(line + "\n" for line in spice.lines))


def simulate_supply(env, name, deck, nodes=()):
    """Runs a deck from top_deck with a supply ramp: (t, [out1..out4], supply current, {node: v})."""
    t, outputs = simulate(env, name, deck)
    _, columns = wave.read_wrdata(env.folder / name / "waves.txt")
    for column in ("supply",) + tuple(nodes):
        if column not in columns:
            raise MeasureError(f"{name}: the run wrote no {column}")
    return t, outputs, columns["supply"], {node: columns[node] for node in nodes}
