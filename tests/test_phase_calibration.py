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
