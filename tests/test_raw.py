import numpy as np
import pytest

from eiswave import MeasureError, wave


def raw(path, table, names=("time", "out1"), flags="real", points=None, extra=b""):
    lines = [
        "Title: * test record",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table) if points is None else points}",
        "Variables:",
    ] + [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes() + extra)
    return path


def test_reads_a_record(tmp_path):
    table = [[0.0, 1.0], [1e-12, 2.0], [1e-12, 2.0], [3e-12, -1.5]]
    t, columns = wave.read_raw(raw(tmp_path / "a.raw", table))
    assert list(t) == [0.0, 1e-12, 3e-12]
    assert list(columns) == ["out1"]
    assert list(columns["out1"]) == [1.0, 2.0, -1.5]


@pytest.mark.parametrize(
    "kwargs, message",
    [
        ({"flags": "complex"}, "only a real record"),
        ({"points": 5}, "bytes of data"),
        ({"extra": bytes(8)}, "bytes of data"),
        ({"names": ("v(a)", "out1")}, "not time"),
    ],
)
def test_garbled_headers_fail(tmp_path, kwargs, message):
    with pytest.raises(MeasureError, match=message):
        wave.read_raw(raw(tmp_path / "b.raw", [[0.0, 1.0], [1e-12, 2.0]], **kwargs))


def test_bad_values_fail(tmp_path):
    with pytest.raises(MeasureError, match="not finite"):
        wave.read_raw(raw(tmp_path / "c.raw", [[0.0, np.nan], [1e-12, 2.0]]))
    with pytest.raises(MeasureError, match="goes back"):
        wave.read_raw(raw(tmp_path / "d.raw", [[1e-12, 1.0], [0.0, 2.0]]))


def test_missing_and_text_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wave.read_raw(tmp_path / "none.raw")
    (tmp_path / "e.txt").write_text("time out1\n0 1\n")
    with pytest.raises(MeasureError, match="Binary"):
        wave.read_raw(tmp_path / "e.txt")
