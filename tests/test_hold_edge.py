"""The hold-edge bench's figures on synthetic run folders with known answers."""

import math

import pytest

from measure import hold_edge_figures
from measure.wave import MeasureError

VDD = 1.2
PERIOD = 50e-9
HIGH = 24e-9
TAU = 1e-9


def clocks(t):
    phase = t % PERIOD
    hold = VDD if phase < HIGH else 0.0
    track = VDD if PERIOD / 2 <= phase < PERIOD / 2 + HIGH else 0.0
    return track, hold


def write_table(path, kicks, cycles=5, step=0.05e-9, garble=None, drop=None, shift=0.0):
    """Clocks of the fixture; from each fall of the track phase itail1 jumps by the hold's kick in
    kicks (cycled) and decays with TAU, node 4's common mode by half of it, the summing nodes' by
    twice it. All three stand at their levels otherwise, but for itail1, which stands `shift` higher
    from the middle of each hold to 1 ns after it."""
    columns = list(hold_edge_figures.COLUMNS)
    if drop:
        columns.remove(drop)
    rows = [" ".join(columns)]
    for k in range(int(cycles * PERIOD / step) + 1):
        t = k * step
        track, hold = clocks(t)
        count = int((t - PERIOD / 2 - HIGH) // PERIOD)
        since = (t - PERIOD / 2 - HIGH) % PERIOD
        kick = kicks[count % len(kicks)] * math.exp(-since / TAU) if count >= 0 else 0.0
        late = shift if HIGH / 2 <= t % PERIOD < HIGH + 1e-9 else 0.0
        values = {"time": t, "v(ph1)": track, "v(ph2)": hold, "itail1": 0.42 + kick + late,
                  "n4cm": 0.56 + kick / 2, "sumcm": 0.6 - 2 * kick}
        text = [f"{values[name]:.9e}" for name in columns]
        if garble and k == garble:
            text[3] = "nan"
        rows.append(" ".join(text))
    path.write_text("\n".join(rows) + "\n")


def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    (tmp_path / "hold_edge.setup").write_text("warmup = 60e-9\n")
    hold_edge_figures.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("kicks", [(0.02, 0.03), (0.03, 0.02)])
def test_the_worst_hold_sets_each_figure(tmp_path, monkeypatch, capsys, kicks):
    write_table(tmp_path / "hold_edge.txt", kicks)
    printed = run(tmp_path, monkeypatch, capsys)
    assert printed["itail1_kick_mv"] == pytest.approx(30, rel=1e-3)
    assert printed["n4_kick_mv"] == pytest.approx(15, rel=1e-3)
    # the hold phase's step is read as crossing half a sample early, 0.975 ns after the track fell
    assert printed["n4_drift_mv"] == pytest.approx(15 * math.exp(-0.975e-9 / TAU), rel=1e-3)
    assert printed["sum_kick_mv"] == pytest.approx(60, rel=1e-3)


def test_the_end_of_hold_is_the_reference(tmp_path, monkeypatch, capsys):
    # no kick, but itail1 ends each hold 4 mV above where it started
    write_table(tmp_path / "hold_edge.txt", (0.0,), shift=0.004)
    printed = run(tmp_path, monkeypatch, capsys)
    assert printed["itail1_kick_mv"] == pytest.approx(4, rel=1e-3)
    assert printed["n4_kick_mv"] == pytest.approx(0, abs=1e-6)
    assert printed["sum_kick_mv"] == pytest.approx(0, abs=1e-6)


def test_a_garbled_value_fails(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "hold_edge.txt", (0.02,), garble=300)
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("missing", ["itail1", "n4cm", "v(ph2)"])
def test_a_missing_column_fails(tmp_path, monkeypatch, capsys, missing):
    write_table(tmp_path / "hold_edge.txt", (0.02,), drop=missing)
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)


def test_a_missing_table_or_setup_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)
    write_table(tmp_path / "hold_edge.txt", (0.02,))
    (tmp_path / "hold_edge.setup").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError):
        hold_edge_figures.main()


def test_a_record_without_a_whole_hold_after_the_warmup_fails(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "hold_edge.txt", (0.02,), cycles=1.2)
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)
