"""Recorder of the mismatch samples on the nominal staircase."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))

import record_sample_staircase as recorder  # noqa: E402
from eiswave import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sample_staircase"
RUNS = CASES / "spec" / "sample_staircase"


def test_the_small_phase_spread_is_kept_apart_from_the_judged_one():
    # the judged part stops at the first step of 45 degrees, so the 10 degrees past it count nowhere
    assert recorder.summary(recorder.read_steps(RUNS / "tt_sample_1" / "command.log")) == pytest.approx((1.5, 2.5))
    assert recorder.summary(recorder.read_steps(RUNS / "tt_sample_2" / "command.log")) == pytest.approx((3.0, 2.0))


def test_a_table_names_each_sample_and_its_verdict(tmp_path):
    out = tmp_path / "table.csv"
    done = subprocess.run([sys.executable, str(ROOT / "sweeps" / "record_sample_staircase.py"), str(CASES), str(out), "make x"],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "# sample 1: largest spread 1.50 deg on the steps below 37 deg, 2.50 deg" in text and "(under)" in text
    assert "# sample 2: largest spread 3.00 deg" in text and "(not under)" in text
    assert text.count("\n2,0,p,") == 4


def test_a_log_without_four_staircases_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# steer0p detuning +6.00 MHz locked True phases +11.00 +12.00 +12.50 spread 1.0 kHz\n")
    with pytest.raises(MeasureError, match="1 staircases"):
        recorder.read_steps(log)
    with pytest.raises(MeasureError, match="no such file"):
        recorder.read_steps(tmp_path / "missing.log")
