"""On-resistance post-processing on synthetic clock and current tables."""

import pytest

from measure import ron_figures
from measure.wave import MeasureError, read

VDD = 1.08
IN = VDD / 2 + 0.3


def write_table(path, resistances, leak=0.0, early=5.0, across=0.01, period=50e-9, step=0.1e-9, drop=None):
    """ph high from 25 ns for 24 ns in each period. In the k-th on phase each switch passes
    across / resistances[k], toward its output's voltage, and early times that in its first 10 ns;
    off, none. leak flows into both outputs at every instant. drop leaves out a column."""
    rows = [" ".join(name for name in ron_figures.COLUMNS if name != drop)]
    for k in range(int(len(resistances) * period / step) + int(period / 2 / step) + 1):
        t = k * step
        phase = t - period / 2
        index = int(phase // period) if phase >= 0 else -1
        on = 0 <= phase - index * period < 24e-9 and 0 <= index < len(resistances)
        current = 0.0
        if on:
            current = across / resistances[index]
            if phase - index * period < 10e-9:
                current *= early
        values = {"time": t, "v(ph)": VDD if on else 0.0, "v(high)": IN + across, "v(low)": IN - across,
                  "i(vhigh)": -current + leak, "i(vlow)": current + leak}
        rows.append(" ".join(f"{values[name]:.9e}" for name in ron_figures.COLUMNS if name != drop))
    path.write_text("\n".join(rows) + "\n")


def measured(path):
    return ron_figures.on_resistance(read(path, ron_figures.COLUMNS), VDD)


@pytest.mark.parametrize("resistances", [(80.0, 40.0), (40.0, 80.0)])
def test_last_on_phase_late_counts(tmp_path, resistances):
    write_table(tmp_path / "ron.txt", resistances)
    assert measured(tmp_path / "ron.txt") == pytest.approx(resistances[-1], rel=1e-6)


def test_voltage_across_is_read_from_the_record(tmp_path):
    write_table(tmp_path / "ron.txt", (40.0,), across=0.02)
    assert measured(tmp_path / "ron.txt") == pytest.approx(40.0, rel=1e-6)


@pytest.mark.parametrize("leak", [1e-6, -1e-6])
def test_leakage_into_both_outputs_cancels(tmp_path, leak):
    write_table(tmp_path / "ron.txt", (40.0,), leak=leak)
    assert measured(tmp_path / "ron.txt") == pytest.approx(40.0, rel=1e-6)


def test_a_switch_that_is_off_gives_a_large_figure(tmp_path):
    # 10 megohm under 1 uA of leakage, far more than its own channel current
    write_table(tmp_path / "ron.txt", (1e7,), leak=1e-6)
    assert measured(tmp_path / "ron.txt") == pytest.approx(1e7, rel=1e-4)


def test_current_against_the_voltage_fails(tmp_path):
    write_table(tmp_path / "ron.txt", (-40.0,))
    with pytest.raises(MeasureError):
        measured(tmp_path / "ron.txt")


def test_no_current_fails(tmp_path):
    write_table(tmp_path / "ron.txt", (float("inf"),))
    with pytest.raises(MeasureError):
        measured(tmp_path / "ron.txt")


def test_window_is_late_in_the_phase():
    time = [k * 1e-9 for k in range(101)]
    clock = [VDD if 25 <= k < 49 else 0.0 for k in range(101)]
    start, end = ron_figures.late_window(time, clock, VDD / 2)
    assert start == pytest.approx(39.5e-9, abs=1e-12)
    assert end == pytest.approx(47.5e-9, abs=1e-12)


def test_a_phase_cut_short_fails():
    time = [k * 1e-9 for k in range(60)]
    clock = [VDD if 50 <= k < 58 else 0.0 for k in range(60)]
    with pytest.raises(MeasureError):
        ron_figures.late_window(time, clock, VDD / 2)


def test_a_record_with_no_whole_phase_fails():
    time = [k * 1e-9 for k in range(40)]
    clock = [VDD if k >= 25 else 0.0 for k in range(40)]
    with pytest.raises(MeasureError):
        ron_figures.late_window(time, clock, VDD / 2)


def test_a_record_that_ends_early_fails():
    time = [k * 1e-9 for k in range(49)] + [60e-9]
    values = [0.0] * len(time)
    with pytest.raises(MeasureError):
        ron_figures.average(time[:40], values[:40], 39.5e-9, 47.5e-9)


def test_missing_current_column_fails(tmp_path):
    write_table(tmp_path / "ron.txt", (40.0,), drop="i(vlow)")
    with pytest.raises(MeasureError):
        measured(tmp_path / "ron.txt")


def test_garbled_line_fails(tmp_path):
    write_table(tmp_path / "ron.txt", (40.0,))
    lines = (tmp_path / "ron.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "ron.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measured(tmp_path / "ron.txt")


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError):
        ron_figures.main()


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_table(tmp_path / "ron.txt", (40.0, 25.0))
    ron_figures.main()
    assert capsys.readouterr().out.strip() == "ron_ohm = 25"
