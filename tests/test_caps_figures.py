"""Post-processing of the fa_caps bench on synthetic AC tables."""

import math

import pytest

from measure import caps_figures
from measure.wave import MeasureError

FREQUENCIES = (1e6, 1e7, 1e8)


def write(path, sump, sumn, loss=0.0):
    """An AC table of the currents that 1 V drives through sump (F) and sumn (F) to AC ground."""
    rows = ["frequency sump_current sump_current sumn_current sumn_current"]
    for f in FREQUENCIES:
        w = 2 * math.pi * f
        rows.append(f"{f:.6e} {loss * w * sump:.8e} {w * sump:.8e} {loss * w * sumn:.8e} {w * sumn:.8e}")
    path.write_text("\n".join(rows) + "\n")


def run(tmp_path, monkeypatch, capsys, clock, plates):
    write(tmp_path / "clock.txt", *clock)
    write(tmp_path / "platep.txt", plates[0], 0.1e-15)
    write(tmp_path / "platen.txt", 0.1e-15, plates[1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    caps_figures.main()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_known_capacitances(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, (14e-15, 12e-15), (1.0e-12, 0.99e-12))
    assert figures["clock_p_ff"] == pytest.approx(14, rel=1e-5)
    assert figures["clock_n_ff"] == pytest.approx(12, rel=1e-5)
    assert figures["clock_worst_ff"] == pytest.approx(14, rel=1e-5)
    assert figures["clock_diff_ff"] == pytest.approx(2, rel=1e-4)
    assert figures["sampling_p_pf"] == pytest.approx(1.0, rel=1e-5)
    assert figures["sampling_n_pf"] == pytest.approx(0.99, rel=1e-5)
    assert figures["sampling_diff_ff"] == pytest.approx(10, rel=1e-3)


def test_worst_and_difference_follow_the_sides(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, (12e-15, 14e-15), (0.99e-12, 1.0e-12))
    assert figures["clock_worst_ff"] == pytest.approx(14, rel=1e-5)
    assert figures["clock_diff_ff"] == pytest.approx(-2, rel=1e-4)
    assert figures["sampling_diff_ff"] == pytest.approx(-10, rel=1e-3)


def test_a_small_loss_passes_and_a_resistive_path_fails(tmp_path):
    write(tmp_path / "clock.txt", 14e-15, 14e-15, loss=0.01)
    assert caps_figures.coupling(tmp_path / "clock.txt", "sump")[0] == pytest.approx(14e-15, rel=1e-5)
    write(tmp_path / "clock.txt", 14e-15, 14e-15, loss=0.5)
    with pytest.raises(MeasureError, match="not a capacitor"):
        caps_figures.coupling(tmp_path / "clock.txt", "sump")


def test_a_capacitance_that_moves_with_frequency_fails(tmp_path):
    write(tmp_path / "clock.txt", 14e-15, 14e-15)
    rows = (tmp_path / "clock.txt").read_text().splitlines()
    fields = rows[3].split()
    fields[2] = f"{2 * float(fields[2]):.8e}"
    rows[3] = " ".join(fields)
    (tmp_path / "clock.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="not one capacitance"):
        caps_figures.coupling(tmp_path / "clock.txt", "sump")


@pytest.mark.parametrize("sump", [-14e-15, 0.0])
def test_no_or_negative_coupling_fails(tmp_path, sump):
    write(tmp_path / "clock.txt", sump, 14e-15)
    with pytest.raises(MeasureError):
        caps_figures.coupling(tmp_path / "clock.txt", "sump")


def test_missing_or_garbled_tables_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="missing"):
        caps_figures.main()
    write(tmp_path / "clock.txt", 14e-15, 14e-15)
    text = (tmp_path / "clock.txt").read_text()
    (tmp_path / "clock.txt").write_text(text.replace("sumn_current sumn_current", "other other"))
    with pytest.raises(MeasureError, match="sumn_current"):
        caps_figures.coupling(tmp_path / "clock.txt", "sumn")
    (tmp_path / "clock.txt").write_text(text.replace("1.000000e+07", "ten"))
    with pytest.raises(MeasureError, match="not a number"):
        caps_figures.coupling(tmp_path / "clock.txt", "sump")
    write(tmp_path / "clock.txt", 14e-15, 14e-15)
    with pytest.raises(MeasureError, match="missing"):
        caps_figures.main()
