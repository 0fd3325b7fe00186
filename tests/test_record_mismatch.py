"""Recorder of the single-VCO mismatch run."""

import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def record(run, out):
    return subprocess.run([sys.executable, str(ROOT / "sweeps" / "record_mismatch.py"), str(run), str(out), "make x"],
                          capture_output=True, text=True, cwd=out.parent)


def test_the_table_keeps_both_sigmas_and_names_the_judged_one(tmp_path):
    out = tmp_path / "table.csv"
    done = record(CASES / "vco_mismatch_run", out)
    assert done.returncode == 0, done.stderr

    # differences -0.2, 0.6, 0.2 give a sample sigma of 0.4, and the rounded offsets 0.2829
    assert "frequency sigma 0.4000 MHz from VCO to VCO and 0.2829 MHz of one VCO" in done.stdout
    assert "largest AM-to-FM 14.3 MHz/V" in done.stdout
    lines = out.read_text().splitlines()
    assert "# made by: make x" in lines
    assert any(line.startswith("# difference_mhz is fa - fb") and "vco_frequency_sigma" in line for line in lines)
    assert "# difference_mhz: mean 0.2, sigma 0.4, from -0.2 to 0.6" in lines
    assert "sample,freq_a_mhz,difference_mhz,offset_mhz,am_fm_mhz_v" in lines
    assert lines[-1] == "3,2430.9,0.2,0.1414,11.5"


def test_a_run_without_the_difference_is_not_recorded(tmp_path):
    # the bench before difference_mhz printed only offset_mhz
    shutil.copytree(CASES / "sampled_run" / "vco_mismatch", tmp_path / "run" / "spec" / "vco_mismatch")
    out = tmp_path / "table.csv"
    done = record(tmp_path / "run", out)
    assert done.returncode == 1
    assert "no difference_mhz" in done.stderr
    assert not out.exists()
