#!/usr/bin/env python3
"""Sweep bench: lock range and phase against end detuning on the model, anchored on the extracted core."""

import csv

import numpy as np

import model
import phase
from toprun import Environment, MeasureError, Staircase, measure, report, simulate, simulate_steps, top_deck

from eiswave import bench, sweep  # toprun puts the project on the path

# the LO of the phase bench's calibration that every run is steered at
LO_INDEX = 0

# The model's edge, as shares of the coarse coupling rate: a rough staircase, then one
# that takes the same steps to 0.2 below the rough edge and fine steps to 0.05 past it
ROUGH_STEP = 0.1
ROUGH_TOP = 3.0
FINE_STEP = 0.005
FINE_BELOW, FINE_ABOVE = 2.0, 0.5

# dense phase curve, from zero to past the model's edge
DENSE_POINTS = 36
DENSE_BEYOND = 1.15

# Steps of the extracted core, as shares of the model's edge in the same range: three
# inside it, then on past it until the core's first unlocked step, which brackets the
# core's own edge. The first step also gives the fine range's coupling rate.
ANCHOR_SHARES = (0.3, 0.65, 0.9, 0.97, 1.03, 1.1, 1.2, 1.35, 1.5)

# The first step starts from the kicks and lasts 120 ns. Every later one ramps the tuning
# over 50 ns and holds it for 100 ns, judged over its last 20 ns as in the phase bench.
# We ramp because 1 ns steps of 0.025 of the coupling rate threw the model out of lock 5%
# below the edge that steps of 0.005 find (tt, coarse), and with the ramp it holds to there.
FIRST_NS = 120
RAMP_NS = 50
HOLD_NS = 100


class Ramps(Staircase):
    """A staircase whose levels ramp to each new step over its first RAMP_NS."""

    def __init__(self, count):
        super().__init__([FIRST_NS] + [RAMP_NS + HOLD_NS] * (count - 1))

    def pwl(self, name):
        levels = self.levels[name]
        points = [(0.0, levels[0])]
        for t, before, after in zip(self.edges()[1:-1], levels, levels[1:]):
            points += [(t, before), (t + RAMP_NS * 1e-9, after)]
        return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def staircase(calibration, detunings):
    """The phase bench's end detuning by equal and opposite frequencies, inner input trimmed."""
    curve = calibration["curves"][LO_INDEX]
    shift = calibration["shifts"][LO_INDEX]
    v_common = float(np.polyval(curve, 0.0)) + shift
    stairs = Ramps(len(detunings))
    stairs.add("vtune1", [float(np.polyval(curve, d)) + shift for d in detunings])
    stairs.add("vtune4", [float(np.polyval(curve, -d)) + shift for d in detunings])
    stairs.add("vtune_in", [v_common + calibration["trims"][LO_INDEX]] * len(detunings))
    return stairs


class Model:
    """The Van der Pol array of one corner and range, run on staircases of end detuning."""

    def __init__(self, env, calibration, card, label):
        self.env = env
        self.calibration = calibration
        self.card = card
        self.label = label

    def steps(self, detunings, name):
        stairs = staircase(self.calibration, detunings)
        deck = model.model_deck(f"sweep bench: Van der Pol array, {self.label}", self.card, self.env.vdd, stairs)
        t, outputs = simulate(self.env, name, deck)
        reports = measure.staircase(t, outputs, stairs.edges())
        # the model writes every 5 ps step; the deck remakes the waveform in seconds
        (self.env.folder / name / "waves.txt").unlink()
        return reports


def extracted_steps(env, calibration, detunings, range_level, name):
    """The core on a staircase, stopped after its first unlocked step."""
    stairs = staircase(calibration, detunings)
    deck = top_deck("sweep bench: extracted core", env.header, env.netlist, stairs,
                    range_pwl=f"{range_level:.6g}", control=False)
    return simulate_steps(env, name, deck, stairs, lambda steps: steps[-1].locked)[2]


class Tables:
    """The bench's two CSV tables in its folder, a row written as soon as it is known."""

    def __init__(self, folder, corner):
        self.corner = corner
        self.files = {}
        for kind, columns in (("phase", sweep.PHASE_COLUMNS), ("lock", sweep.LOCK_COLUMNS)):
            handle = open(folder / f"sweep_{kind}.csv", "w", newline="")
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(columns)
            handle.flush()
            self.files[kind] = (handle, writer)

    def _write(self, kind, row):
        handle, writer = self.files[kind]
        writer.writerow(row)
        handle.flush()

    def phase(self, source, range_name, detuning, step):
        self._write("phase", [source, self.corner, range_name, f"{detuning / 1e6:.4f}"]
                    + [f"{p:.3f}" for p in step.phases_deg] + [int(step.locked)])

    def lock(self, source, range_name, sense, edge, coupling, last_locked, first_unlocked):
        def mhz(x):
            return "" if x is None else f"{x / 1e6:.4f}"

        share = "" if edge is None else f"{abs(edge) / coupling:.4f}"
        self._write("lock", [source, self.corner, range_name, f"{sense:+d}", mhz(edge), mhz(coupling), share,
                             mhz(last_locked), mhz(first_unlocked)])


def phases_text(step):
    return " ".join(f"{p:+6.2f}" for p in step.phases_deg)


def model_edge(array, k_hz, sense):
    """Last locked and first unlocked detuning of the model in one sense."""
    label = f"{array.label}_{'p' if sense > 0 else 'n'}"
    rough = [sense * i * ROUGH_STEP * k_hz for i in range(round(ROUGH_TOP / ROUGH_STEP) + 1)]
    _, rough_unlocked = sweep.staircase_edge(rough, [s.locked for s in array.steps(rough, f"rough_{label}")])
    if rough_unlocked is None:
        raise MeasureError(f"{label}: the model holds lock to {rough[-1] / 1e6:+.2f} MHz, the end of the rough staircase")

    detunings = sweep.edge_staircase(rough_unlocked, ROUGH_STEP * k_hz, FINE_STEP * k_hz, FINE_BELOW, FINE_ABOVE)
    low, high = sweep.staircase_edge(detunings, [s.locked for s in array.steps(detunings, f"edge_{label}")])
    if high is None:
        raise MeasureError(f"{label}: the model holds lock to {detunings[-1] / 1e6:+.2f} MHz, the end of the edge staircase")
    if abs(high - low) > 1.01 * FINE_STEP * k_hz:
        raise MeasureError(f"{label}: the model lost lock at {high / 1e6:+.2f} MHz, before the fine steps")
    return low, high


def sweep_range(env, calibration, tables, range_name, range_level):
    k_hz = calibration["k_los"][LO_INDEX]
    curve = calibration["curves"][LO_INDEX]
    v_common = float(np.polyval(curve, 0.0)) + calibration["shifts"][LO_INDEX]
    values, _ = model.parameters(env, v_common, calibration["levels"], calibration["freqs"], range_level)
    card = model.model_card(values)
    print(f"# {range_name} model card: {card}", flush=True)
    array = Model(env, calibration, card, range_name)

    # model edges, then the dense curves
    edges = {}
    for sense in (+1, -1):
        edges[sense] = model_edge(array, k_hz, sense)
        print(f"# {range_name} model: locked at {edges[sense][0] / 1e6:+.3f} MHz, "
              f"not at {edges[sense][1] / 1e6:+.3f} MHz", flush=True)
    curves = {}
    for sense in (+1, -1):
        detunings = sweep.dense_detunings(edges[sense][0], DENSE_POINTS, DENSE_BEYOND)
        curves[sense] = detunings, array.steps(detunings, f"dense_{range_name}_{'p' if sense > 0 else 'n'}")
    for sense in (-1, +1):
        detunings, steps = curves[sense]
        # the zero step is written once, from the positive sense
        order = range(len(steps) - 1, 0, -1) if sense < 0 else range(len(steps))
        for i in order:
            tables.phase("model", range_name, detunings[i], steps[i])
        last, _ = sweep.staircase_edge(detunings, [s.locked for s in steps])
        print(f"# {range_name} model, dense curve: last locked at {last / 1e6:+.3f} MHz", flush=True)

    # extracted core, one staircase in the positive sense, and the model on the same steps
    anchors = [share * edges[+1][0] for share in ANCHOR_SHARES]
    core = extracted_steps(env, calibration, anchors, range_level, f"core_{range_name}")
    mirror = array.steps(anchors, f"model_{range_name}_anchors")
    gaps = []
    for d, ours, theirs in zip(anchors, core, mirror):
        tables.phase("extracted", range_name, d, ours)
        note = ""
        if ours.locked and theirs.locked:
            gaps.append(max(abs(x - y) for x, y in zip(ours.phases_deg, theirs.phases_deg)))
            note = f", difference {gaps[-1]:.2f} deg"
        print(f"# {range_name} {d / 1e6:+7.2f} MHz: core {phases_text(ours)} locked {ours.locked}, "
              f"model {phases_text(theirs)} locked {theirs.locked}{note}", flush=True)
    last, first_unlocked = sweep.staircase_edge(anchors[: len(core)], [s.locked for s in core])
    coupling = k_hz if range_name == "coarse" else sweep.coupling_rate(anchors[0], core[0].phases_deg)
    own = sweep.coupling_rate(anchors[0], mirror[0].phases_deg)
    print(f"# {range_name}: coupling rate {coupling / 1e6:.2f} MHz on the core, {own / 1e6:.2f} MHz on the model "
          f"at {anchors[0] / 1e6:+.2f} MHz", flush=True)

    for sense in (+1, -1):
        low, high = edges[sense]
        tables.lock("model", range_name, sense, low, coupling, low, high)
    tables.lock("extracted", range_name, +1, None, coupling, last, first_unlocked)

    report(f"{range_name}_coupling_mhz", coupling / 1e6)
    report(f"{range_name}_model_edge_positive_mhz", edges[+1][0] / 1e6)
    report(f"{range_name}_model_edge_negative_mhz", edges[-1][0] / 1e6)
    report(f"{range_name}_core_last_locked_mhz", last / 1e6)
    if not gaps:
        raise MeasureError(f"{range_name}: no step where the core and the model are both locked")
    report(f"{range_name}_anchor_gap_deg", max(gaps))


def main():
    env = Environment()
    if env.mismatch():
        raise MeasureError("the sweep bench runs nominal devices; it takes no mismatch sample")
    if not model.OSDI.is_file():
        raise MeasureError(f"{model.OSDI}: no such file; make model builds it")
    print(f"# sweep bench at {env.corner}, cells from {env.netlist}", flush=True)

    calibration = phase.calibrate(env, env.header)
    tables = Tables(env.folder, env.corner)

    # a range that fails leaves the other one to run, and the bench fails at the end
    failed = []
    for range_name, range_level in (("coarse", 0.0), ("fine", env.vdd)):
        try:
            sweep_range(env, calibration, tables, range_name, range_level)
        except MeasureError as error:
            print(f"# {range_name} range failed: {error}", flush=True)
            failed.append(range_name)
    if failed:
        raise MeasureError(f"the {' and '.join(failed)} range failed")


if __name__ == "__main__":
    bench.run("sweep", main)
