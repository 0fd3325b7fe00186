import pytest

from eiswave import MeasureError, bench


def test_a_failed_measurement_ends_the_bench_with_status_1(capsys):
    def main():
        raise MeasureError("no resonance")

    with pytest.raises(SystemExit) as stop:
        bench.run("startup", main)
    assert stop.value.code == 1
    assert "startup bench failed: no resonance" in capsys.readouterr().err


def test_a_bench_that_measures_returns_normally(capsys):
    bench.run("tuning", lambda: print("f_low_ghz = 2.08"))
    assert capsys.readouterr().out == "f_low_ghz = 2.08\n"


def test_other_errors_are_not_swallowed():
    def main():
        raise KeyError("SIGNOFF_VDD")

    with pytest.raises(KeyError):
        bench.run("array", main)



NETLIST = """* The cells of bench phase
* ewa_core, extracted by the project
* ewa_core
.subckt ewa_core t1p t1n
.ends
* ewa_vco
.subckt ewa_coupler ap an
.ends ewa_coupler

.subckt ewa_vco tp tn
.ends
"""


def test_the_header_says_which_netlist_each_cell_got():
    kind, line = bench.netlist_header(NETLIST, "ewa_core")
    assert kind == "extracted"
    assert line == "ewa_core, extracted by the project / ewa_core"
    assert bench.netlist_header(NETLIST, "EWA_VCO") == ("schematic", "ewa_vco")


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(MeasureError, match="defines no ewa_top"):
        bench.netlist_header(NETLIST, "ewa_top")
    with pytest.raises(MeasureError):
        bench.netlist_header("", "ewa_core")


def test_a_cell_without_its_header_fails():
    with pytest.raises(MeasureError, match="no header line"):
        bench.netlist_header(".subckt ewa_core a b\n.ends\n", "ewa_core")
    with pytest.raises(MeasureError, match="no header line for ewa_coupler"):
        bench.netlist_header(NETLIST, "ewa_coupler")


def test_a_deck_bench_prints_the_core_netlist_it_got(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text("* ewa_core, extracted by the project\n.subckt ewa_core a b\n.ends\n")
    assert bench.print_core_netlist(tmp_path) == "extracted"
    assert "# ewa_core netlist: extracted (ewa_core, extracted by the project)" in capsys.readouterr().out


def test_a_deck_bench_without_its_cells_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.print_core_netlist(tmp_path)
