"""Tests of layout/merge.py on small flat netlists in tests/cases."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge  # noqa: E402

CASES = ROOT / "tests" / "cases"


def lines_of(text, letter):
    return [line for line in text.splitlines() if line[:1].upper() == letter]


def counts(text):
    """{(model, nodes): (m, mult)} of the merged device lines."""
    found = {}
    for line in lines_of(text, "X"):
        words = line.split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        key = (plain[-1], tuple(plain[:-1]), values.get("as"))
        found[key] = (int(values["m"]), int(values["mult"]))
    return found


def farads(text):
    return sum(merge.number(line.split()[3]) for line in lines_of(text, "C"))


def test_groups_and_counts():
    source = (CASES / "merge_ok.spice").read_text()
    text, summary = merge.merge(source, name="tiny")
    assert summary["devices"] == 10
    assert summary["instances"] == 7
    found = counts(text)
    pfet = "sky130_fd_pr__pfet_01v8"
    assert found[(pfet, ("vt", "g", "vt", "vdd"), "0")] == (3, 3)
    assert found[(pfet, ("vt", "g", "vt", "vdd"), "4.35")] == (1, 1)
    assert found[(pfet, ("vt", "g2", "vt", "vdd"), "0")] == (1, 1)
    assert found[("sky130_fd_pr__cap_mim_m3_1", ("tp", "g"), None)] == (2, 2)
    # drain and source swapped is another instance, as written
    nfet = [key for key in found if key[0] == "sky130_fd_pr__nfet_01v8"]
    assert len(nfet) == 2


def test_m_equals_mult_and_nf_stays_out():
    text, _ = merge.merge((CASES / "merge_ok.spice").read_text(), name="tiny")
    for line in lines_of(text, "X"):
        values = dict(word.split("=", 1) for word in line.split() if "=" in word)
        assert values["m"] == values["mult"]
        assert "nf" not in values


def test_capacitance_kept():
    source = (CASES / "merge_ok.spice").read_text()
    text, summary = merge.merge(source, name="tiny")
    assert farads(source) == pytest.approx(117.2e-15, rel=1e-9)
    assert farads(text) == pytest.approx(117.2e-15, rel=1e-9)
    assert summary["farads"] == pytest.approx(117.2e-15, rel=1e-9)
    assert summary["capacitors"] == 3
    assert "Rtie0 vdd vdd_ 1m" in text


def test_total_width_kept():
    """W times m of every model adds up to the input's."""
    def widths(text):
        total = {}
        for line in lines_of(text, "X"):
            values = dict(word.split("=", 1) for word in line.split() if "=" in word)
            model = [word for word in line.split() if "=" not in word][-1]
            total[model] = total.get(model, 0) + float(values.get("w", 0)) * int(values.get("m", 1))
        return total

    source = "\n".join(merge.joined_lines((CASES / "merge_ok.spice").read_text()))
    text, _ = merge.merge(source, name="tiny")
    assert widths(text) == pytest.approx(widths(source))
    assert widths(text)["sky130_fd_pr__pfet_01v8"] == pytest.approx(25.0)
    assert widths(text)["sky130_fd_pr__nfet_01v8"] == pytest.approx(14.0)


def test_merging_twice_changes_nothing():
    text, summary = merge.merge((CASES / "merge_ok.spice").read_text(), name="tiny")
    again, second = merge.merge(text, name="tiny")
    assert counts(again) == counts(text)
    assert second["devices"] == summary["devices"]


@pytest.mark.parametrize("case", ["merge_empty", "merge_garbled", "merge_no_ends", "merge_mult_differs"])
def test_bad_netlists_fail(case):
    with pytest.raises(merge.NetlistError):
        merge.merge((CASES / f"{case}.spice").read_text(), name="tiny")


def test_wrong_cell_fails():
    with pytest.raises(merge.NetlistError, match="expected .subckt ewa_core"):
        merge.merge((CASES / "merge_ok.spice").read_text(), name="ewa_core")


def test_command_fails_and_writes_nothing(tmp_path):
    target = tmp_path / "merged.spice"
    assert merge.main(["merge.py", str(CASES / "merge_garbled.spice"), str(target)]) == 1
    assert not target.exists()
    assert merge.main(["merge.py", str(tmp_path / "missing.spice"), str(target)]) == 1
    assert not target.exists()


def test_number_suffixes():
    assert merge.number("3.48k") == pytest.approx(3480.0)
    assert merge.number("0.1p") == pytest.approx(1e-13)
    assert merge.number("2.2f") == pytest.approx(2.2e-15)
    assert merge.number("1meg") == pytest.approx(1e6)
    with pytest.raises(merge.NetlistError):
        merge.number("abc")


def test_ports_from_the_schematic():
    ports = merge.ports_of((CASES / "merge_schematic.sp").read_text(), "tiny")
    assert ports == ["tp", "vt", "vdd", "vss"]
    text, summary = merge.merge((CASES / "merge_no_ports.spice").read_text(), name="tiny", ports=ports)
    assert ".subckt tiny tp vt vdd vss" in text
    assert summary["instances"] == 2
    assert counts(text)[("sky130_fd_pr__pfet_01v8", ("vt", "a_12_34#", "vt", "vdd"), "1.45")] == (2, 2)


def test_missing_ports_fail():
    source = (CASES / "merge_no_ports.spice").read_text()
    with pytest.raises(merge.NetlistError, match="no ports"):
        merge.merge(source, name="tiny")
    with pytest.raises(merge.NetlistError, match="vbg"):
        merge.merge(source, name="tiny", ports=["tp", "vt", "vdd", "vss", "vbg"])
    with pytest.raises(merge.NetlistError):
        merge.ports_of((CASES / "merge_schematic.sp").read_text(), "ewa_core")
