from pathlib import Path

import pytest

from eiswave import MeasureError
from eiswave.record import read_figures, sample_figures, write_csv, write_table

CASES = Path(__file__).parent / "cases"
NAMES = ["freq_a_mhz", "offset_mhz", "am_fm_mhz_v"]


def test_read_figures_skips_comments():
    figures = read_figures(CASES / "sampled_run/vco_mismatch/tt_sample_1/post.log")
    assert figures == {"freq_a_mhz": 2432.2, "offset_mhz": -0.1, "am_fm_mhz_v": 17.12}


@pytest.mark.parametrize(
    "name, message",
    [
        ("does_not_exist.log", "no such file"),
        ("figures_none.log", "no figures"),
        ("figures_garbled.log", "is not a number"),
        ("figures_twice.log", "given twice"),
    ],
)
def test_read_figures_of_a_missing_or_garbled_log_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_figures(CASES / name)


def test_sample_figures_come_in_sample_order():
    rows = sample_figures(CASES / "sampled_run/vco_mismatch", NAMES)
    assert [number for number, _ in rows] == [1, 2, 10]
    assert [figures["offset_mhz"] for _, figures in rows] == [-0.1, 0.3, 0.1]


def test_sample_figures_fail_on_a_missing_figure_or_no_samples(tmp_path):
    with pytest.raises(MeasureError, match="no offset_mhz"):
        sample_figures(CASES / "sampled_run_missing/vco_mismatch", NAMES)
    with pytest.raises(MeasureError, match="no sample folders"):
        sample_figures(tmp_path, NAMES)


def test_write_csv_puts_notes_above_the_header(tmp_path):
    out = tmp_path / "results" / "table.csv"
    write_csv(out, ["made by: make sweep", "commit: abc"], ["corner", "freq_ghz"],
              [["tt", "2.40"], ["slow, hot", 2.35]])
    assert out.read_bytes() == (b"# made by: make sweep\n# commit: abc\ncorner,freq_ghz\n"
                                b"tt,2.40\n\"slow, hot\",2.35\n")


def test_write_table_gives_the_sample_sigma(tmp_path):
    rows = sample_figures(CASES / "sampled_run/vco_mismatch", NAMES)
    out = tmp_path / "table.csv"
    sigmas = write_table(out, rows, NAMES, ["made by: make vco-mismatch", "commit: abc"])
    # -0.1, 0.3, 0.1: mean 0.1, sample sigma 0.2
    assert sigmas["offset_mhz"] == pytest.approx(0.2)
    lines = out.read_text().splitlines()
    assert lines[:2] == ["# made by: make vco-mismatch", "# commit: abc"]
    assert "sample,freq_a_mhz,offset_mhz,am_fm_mhz_v" in lines
    assert lines[-1] == "10,2432,0.1,18"


def test_write_table_needs_two_samples(tmp_path):
    rows = sample_figures(CASES / "sampled_run/vco_mismatch", NAMES)[:1]
    with pytest.raises(MeasureError, match="at least 2"):
        write_table(tmp_path / "table.csv", rows, NAMES, [])
