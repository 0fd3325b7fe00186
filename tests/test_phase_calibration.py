"""The phase bench shares its nominal calibration between runs with the same circuit."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import phase  # noqa: E402

HEADER = """* {name}
.lib /kit/models/sky130.lib.spice tt
.param MC_MM_SWITCH={switch}
.option seed={seed}
.temp 27
"""


def key(tmp_path, cells="* cells\n", **fields):
    values = {"name": "tt", "switch": 0, "seed": 1}
    values.update(fields)
    header = tmp_path / f"header_{len(list(tmp_path.iterdir()))}.spice"
    header.write_text(HEADER.format(**values))
    netlist = tmp_path / f"cells_{len(list(tmp_path.iterdir()))}.spice"
    netlist.write_text(cells)
    return phase.calibration_key(header, netlist)


def test_a_sample_shares_the_typical_run_calibration(tmp_path):
    assert key(tmp_path) == key(tmp_path, name="tt sample 5", seed=5, switch=1)


def test_another_bench_of_the_same_circuit_shares_it(tmp_path):
    assert key(tmp_path, cells="* The cells of bench phase\nR1 a b 1k\n") == key(
        tmp_path, cells="* The cells of bench model\nR1 a b 1k\n"
    )


def test_another_corner_or_circuit_has_its_own(tmp_path):
    typical = key(tmp_path)
    assert key(tmp_path, cells="* cells\nR1 a b 1k\n") != typical
    header = tmp_path / "slow.spice"
    header.write_text(HEADER.format(name="slow", switch=0, seed=1).replace(" tt\n", " ss\n"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    assert phase.calibration_key(header, netlist) != typical


class FakeEnv:
    def __init__(self, tmp_path, name, mismatch=False):
        self.folder = tmp_path / "bench" / name
        self.folder.mkdir(parents=True)
        self.header = tmp_path / f"{name}_header.spice"
        self.header.write_text(HEADER.format(name=name, switch=int(mismatch), seed=1))
        self.netlist = tmp_path / f"{name}_cells.spice"
        self.netlist.write_text(f"* The cells of bench {name}\nR1 a b 1k\n")
        self._mismatch = mismatch

    def mismatch(self):
        return self._mismatch


def fake_steer(calls):
    def steer(env, lo_index, sense, curve, shift, inner, k_hz):
        calls.append(env.folder.name)
        step = phase.measure.LockReport(True, (2.4e9, 2.4e9, 2.4e9, 2.4e9), 1e3, (40.0 * sense, 41.0, float("nan")), 2.0)
        return [step], [[0.5, 0.45, 0.45, 0.5]], [f"# {env.folder.name} {lo_index} {sense}"]

    return steer


def test_a_nominal_staircase_is_made_once_and_read_back(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(phase, "steer", fake_steer(calls))
    store = tmp_path / "store"
    first = phase.shared_steer(FakeEnv(tmp_path, "phase"), store, 0, -1, None, 0.0, 0.0, 30e6)
    second = phase.shared_steer(FakeEnv(tmp_path, "model"), store, 0, -1, None, 0.0, 0.0, 30e6)
    assert calls == ["phase"]
    assert second[0][0].phases_deg[:2] == first[0][0].phases_deg[:2] == (-40.0, 41.0)
    assert second[0][0].freqs_hz == first[0][0].freqs_hz
    assert second[1] == first[1]
    assert second[2][-1].startswith("# staircase read from bench/phase")
    # the other sense is its own staircase
    phase.shared_steer(FakeEnv(tmp_path, "other"), store, 0, +1, None, 0.0, 0.0, 30e6)
    assert calls == ["phase", "other"]


def test_a_mismatch_sample_runs_its_own(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(phase, "steer", fake_steer(calls))
    store = tmp_path / "store"
    phase.shared_steer(FakeEnv(tmp_path, "phase"), store, 0, 1, None, 0.0, 0.0, 30e6)
    phase.shared_steer(FakeEnv(tmp_path, "sample", mismatch=True), store, 0, 1, None, 0.0, 0.0, 30e6)
    assert calls == ["phase", "sample"]
