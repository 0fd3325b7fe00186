import math

import pytest

from eiswave import MeasureError, sweep

PHASE_HEADER = ",".join(sweep.PHASE_COLUMNS)
LOCK_HEADER = ",".join(sweep.LOCK_COLUMNS)


def test_staircase_edge_brackets_the_first_unlocked_step():
    d = [0.0, 5e6, 10e6, 15e6, 20e6]
    assert sweep.staircase_edge(d, [True, True, True, False, True]) == (10e6, 15e6)
    assert sweep.staircase_edge([-x for x in d], [True] * 5) == (-20e6, None)


@pytest.mark.parametrize(
    "detunings, locked, message",
    [
        ([0.0, 5e6], [False, True], "first step"),
        ([0.0, 5e6, 4e6], [True, True, False], "grow in magnitude"),
        ([-1e6, 5e6], [True, False], "one sign"),
        ([0.0, 5e6], [True], "lock flags"),
        ([0.0, math.nan], [True, False], "not finite"),
    ],
)
def test_staircase_edge_of_a_garbled_staircase_fails(detunings, locked, message):
    with pytest.raises(MeasureError, match=message):
        sweep.staircase_edge(detunings, locked)


def test_edge_staircase_is_rough_then_fine_across_the_edge():
    d = sweep.edge_staircase(0.8e6, 0.1e6, 0.005e6, 1.5, 0.5)
    assert d[:7] == pytest.approx([0.0, 0.1e6, 0.2e6, 0.3e6, 0.4e6, 0.5e6, 0.6e6])
    assert d[7:] == pytest.approx([0.65e6 + i * 0.005e6 for i in range(41)])
    d = sweep.edge_staircase(-0.1e6, 0.1e6, 0.005e6, 1.5, 0.5)
    assert d == pytest.approx([-i * 0.005e6 for i in range(31)])


@pytest.mark.parametrize(
    "rough, step, fine, below, above",
    [(0.0, 0.1, 0.005, 1.5, 0.5), (0.8, 0.1, 0.2, 1.5, 0.5), (0.8, 0.1, 0.005, 0.0, 0.5), (math.nan, 0.1, 0.005, 1.5, 0.5)],
)
def test_edge_staircase_of_wrong_steps_fails(rough, step, fine, below, above):
    with pytest.raises(MeasureError):
        sweep.edge_staircase(rough, step, fine, below, above)


def test_coupling_rate_of_a_known_step():
    assert sweep.coupling_rate(15e6, [30.0, 30.0, 30.0]) == pytest.approx(30e6)
    assert sweep.coupling_rate(-15e6, [-29.0, -31.0, -30.0]) == pytest.approx(30e6, rel=1e-3)


@pytest.mark.parametrize("detuning, phases", [(15e6, [-30.0] * 3), (0.0, [1.0] * 3), (15e6, [70.0] * 3), (15e6, [math.nan] * 3)])
def test_coupling_rate_of_a_wrong_step_fails(detuning, phases):
    with pytest.raises(MeasureError):
        sweep.coupling_rate(detuning, phases)


def test_dense_detunings_run_from_zero_past_the_edge():
    d = sweep.dense_detunings(-20e6, 5, 1.2)
    assert d == pytest.approx([0.0, -6e6, -12e6, -18e6, -24e6])
    with pytest.raises(MeasureError):
        sweep.dense_detunings(20e6, 5, 0.9)


def test_read_table_of_good_rows(tmp_path):
    path = tmp_path / "phase.csv"
    path.write_text(f"{PHASE_HEADER}\nmodel,tt,coarse,-3.5,-7.1,-7.0,-7.2,1\nextracted,slow,fine,40.0,nan,nan,nan,0\n")
    rows = sweep.read_table(path, sweep.PHASE_COLUMNS)
    assert rows[0]["detuning_mhz"] == -3.5 and rows[0]["locked"] is True
    assert math.isnan(rows[1]["phase12_deg"]) and rows[1]["locked"] is False

    path = tmp_path / "lock.csv"
    path.write_text(f"{LOCK_HEADER}\nmodel,tt,fine,-1,-61.2,72.0,0.85,-61.1,-61.3\nextracted,tt,fine,+1,,72.0,,54.0,\n")
    rows = sweep.read_table(path, sweep.LOCK_COLUMNS)
    assert rows[0]["sense"] == -1 and rows[0]["edge_share"] == 0.85
    assert rows[1]["lock_edge_mhz"] is None and rows[1]["first_unlocked_mhz"] is None


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("source,corner,range,detuning_mhz,phase12_deg,phase23_deg,phase34_deg\n", "header"),
        (f"{PHASE_HEADER}\n", "no rows"),
        (f"{PHASE_HEADER}\nmodel,tt,coarse,1.0,2.0,2.0,2.0\n", "7 fields"),
        (f"{PHASE_HEADER}\nspice,tt,coarse,1.0,2.0,2.0,2.0,1\n", "source"),
        (f"{PHASE_HEADER}\nmodel,tt,medium,1.0,2.0,2.0,2.0,1\n", "range"),
        (f"{PHASE_HEADER}\nmodel,tt,coarse,1.0,2.0,2.0,2.0,yes\n", "not 0 or 1"),
        (f"{PHASE_HEADER}\nmodel,tt,coarse,1.0,2.0,x,2.0,1\n", "not a number"),
        (f"{PHASE_HEADER}\nmodel,tt,coarse,1.0,nan,2.0,2.0,1\n", "not finite"),
        (f"{PHASE_HEADER}\nmodel,,coarse,1.0,2.0,2.0,2.0,1\n", "empty"),
    ],
)
def test_read_table_of_a_garbled_phase_table_fails(tmp_path, text, message):
    path = tmp_path / "phase.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        sweep.read_table(path, sweep.PHASE_COLUMNS)


def test_read_table_of_a_model_lock_row_without_an_edge_fails(tmp_path):
    path = tmp_path / "lock.csv"
    path.write_text(f"{LOCK_HEADER}\nmodel,tt,fine,+1,,72.0,,54.0,\n")
    with pytest.raises(MeasureError, match="lock_edge_mhz"):
        sweep.read_table(path, sweep.LOCK_COLUMNS)
    with pytest.raises(MeasureError, match="no such file"):
        sweep.read_table(tmp_path / "missing.csv", sweep.LOCK_COLUMNS)


def write_corner(folder, corner, ranges=("coarse", "fine")):
    (folder / corner).mkdir(parents=True)
    phase = [PHASE_HEADER] + [
        f"{source},{corner},{name},5.0,10.0,10.0,10.0,1" for source in ("model", "extracted") for name in ranges
    ]
    lock = [LOCK_HEADER]
    for name in ranges:
        lock += [f"model,{corner},{name},+1,20.0,30.0,0.6667,20.0,20.15",
                 f"model,{corner},{name},-1,-20.0,30.0,0.6667,-20.0,-20.15",
                 f"extracted,{corner},{name},+1,,30.0,,22.0,24.0"]
    (folder / corner / "sweep_phase.csv").write_text("\n".join(phase) + "\n")
    (folder / corner / "sweep_lock.csv").write_text("\n".join(lock) + "\n")


def test_gather_keeps_every_corner_in_order(tmp_path):
    for corner in ("tt", "slow"):
        write_corner(tmp_path, corner)
    lines, notes, problems = sweep.gather(tmp_path, ["tt", "slow"], "lock")
    assert problems == []
    assert notes == ["tt: 6 rows", "slow: 6 rows"]
    assert lines[0] == "model,tt,coarse,+1,20.0,30.0,0.6667,20.0,20.15"
    assert lines[-1] == "extracted,slow,fine,+1,,30.0,,22.0,24.0"


def test_gather_keeps_what_it_has_and_names_what_is_missing(tmp_path):
    write_corner(tmp_path, "tt")
    write_corner(tmp_path, "slow", ranges=("coarse",))
    (tmp_path / "fast").mkdir()
    (tmp_path / "fast" / "sweep_phase.csv").write_text(f"{PHASE_HEADER}\nmodel,fast,coarse,5.0,10.0,ten,10.0,1\n")
    lines, notes, problems = sweep.gather(tmp_path, ["tt", "slow", "fast"], "phase")
    assert len(lines) == 4 + 2
    assert notes == ["tt: 4 rows", "slow: 2 rows, 2 parts missing", "fast: no rows"]
    assert problems[0] == "slow: no rows of extracted fine, model fine"
    assert "not a number" in problems[1]


def test_gather_refuses_rows_of_another_corner_and_an_unknown_kind(tmp_path):
    write_corner(tmp_path, "tt")
    (tmp_path / "fast").mkdir()
    (tmp_path / "fast" / "sweep_lock.csv").write_text((tmp_path / "tt" / "sweep_lock.csv").read_text())
    _, _, problems = sweep.gather(tmp_path, ["fast"], "lock")
    assert "holds rows of tt" in problems[0]
    with pytest.raises(MeasureError, match="kind"):
        sweep.gather(tmp_path, ["tt"], "noise")
