"""gm/ID table rows from raw sweep points."""

from pathlib import Path

import pytest

from sizing import gmid

CASES = Path(__file__).parent / "cases" / "gmid"


def test_sub_picoampere_points_are_kept():
    rows = gmid.sweep_rows(CASES / "cold_pmos.txt", 1.0, 0.3, points=4)
    assert [row[2] for row in rows] == [0.0, 0.01, 0.02, 0.03]
    first = rows[0]
    assert first[3] == pytest.approx(7.24148e-14 / 5.0, rel=1e-6)
    assert first[4] == pytest.approx(2.02469e-12 / 7.24148e-14, rel=1e-6)
    assert first[5] == pytest.approx(2.02469e-12 / 8.9675e-13, rel=1e-6)


def test_short_sweep_fails():
    with pytest.raises(RuntimeError, match="expected 5 points"):
        gmid.sweep_rows(CASES / "cold_pmos.txt", 1.0, 0.3, points=5)


def test_appended_sweep_fails(tmp_path):
    text = (CASES / "cold_pmos.txt").read_text()
    path = tmp_path / "sweep.txt"
    path.write_text(text + text)
    with pytest.raises(RuntimeError, match="expected 4 points"):
        gmid.sweep_rows(path, 1.0, 0.3, points=4)


def garbled(tmp_path, line, column, value):
    """The case sweep with one field of one line replaced."""
    lines = (CASES / "cold_pmos.txt").read_text().splitlines()
    fields = lines[line].split()
    fields[column] = value
    lines[line] = " ".join(fields)
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_failed_point_fails(tmp_path):
    with pytest.raises(RuntimeError, match="failed points at Vgs \\[0.02\\]"):
        gmid.sweep_rows(garbled(tmp_path, 2, 2, "nan"), 1.0, 0.3, points=4)


def test_zero_current_fails(tmp_path):
    with pytest.raises(RuntimeError, match="failed points"):
        gmid.sweep_rows(garbled(tmp_path, 0, 1, "0"), 1.0, 0.3, points=4)
