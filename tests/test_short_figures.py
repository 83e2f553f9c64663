"""Post-processing of the startup and step_mismatch benches on synthetic tables."""

import pytest

from measure import held, short_figures
from measure.wave import MeasureError

VDD = 1.2


def write_table(path, period, cycles, level_error, common=lambda t: 0.0, step=0.1e-9):
    """Input alternating +-0.5 V, moving at each hold start (hold first, 1 ns gaps). The output is
    zero in track and the sampled level plus level_error(level) in hold; outcm is common(t)."""
    high = period / 2 - 1e-9
    rows = ["time vout vin v(ph1) v(ph2) outcm"]
    sampled = 0.0
    for k in range(int(cycles * period / step) + 1):
        t = k * step
        phase = t % period
        hold = VDD if phase < high else 0.0
        track = VDD if period / 2 <= phase < period / 2 + high else 0.0
        level = -0.5 if int(t // period) % 2 == 0 else 0.5
        if track:
            sampled = level
        vout = 0.0 if track else sampled + level_error(sampled)
        rows.append(f"{t:.6e} {vout:.9e} {level:.6e} {track:.3f} {hold:.3f} {common(t):.6e}")
    path.write_text("\n".join(rows) + "\n")


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("positive,negative", [(0.0012, 0.0010), (0.0010, 0.0012)])
def test_step_error_cancels_the_offset(tmp_path, monkeypatch, capsys, positive, negative):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_table(tmp_path / "step.txt", 50e-9, 8.6, lambda level: positive if level > 0 else negative)
    short_figures.step(tmp_path)
    figures = printed(capsys)
    assert figures["step_error_pct"] == pytest.approx(0.02, rel=1e-3)
    assert figures["error_pct"] == pytest.approx(0.24, rel=1e-3)
    assert figures["samples"] == 4


def test_step_needs_samples_after_the_warm_up(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_table(tmp_path / "step.txt", 50e-9, 7, lambda level: 0.0)
    with pytest.raises(MeasureError):
        short_figures.step(tmp_path)


def test_startup_common_mode_at_the_sixth_hold(tmp_path, monkeypatch, capsys):
    # the common mode is 40 mV off until 1.2 us, then -12 mV, so only the sixth hold counts
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_table(tmp_path / "startup.txt", 200e-9, 6.5, lambda level: 0.0,
                common=lambda t: 0.040 if t < 1.2e-6 else -0.012)
    short_figures.startup(tmp_path)
    figures = printed(capsys)
    assert figures["out_cm_mv"] == pytest.approx(12.0, rel=1e-6)
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_startup_without_the_common_mode_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_table(tmp_path / "startup.txt", 200e-9, 6.5, lambda level: 0.0)
    text = (tmp_path / "startup.txt").read_text().replace(" outcm", "").splitlines()
    (tmp_path / "startup.txt").write_text("\n".join(" ".join(row.split()[:5]) for row in text) + "\n")
    with pytest.raises(MeasureError):
        short_figures.startup(tmp_path)


def test_worst_at_ends_takes_the_largest_magnitude():
    time = [0, 1, 2, 3, 4]
    values = [0.0, -0.03, 0.01, 0.02, 0.0]
    assert held.worst_at_ends(time, values, [(0, 1), (1, 3)]) == pytest.approx(0.03)
    assert held.worst_at_ends(time, values, [(1, 3), (0, 1)]) == pytest.approx(0.03)
    assert held.worst_at_ends(time, values, [(0, 2)]) == pytest.approx(0.01)
    with pytest.raises(MeasureError):
        held.worst_at_ends(time, values, [])


@pytest.mark.parametrize("positive,negative", [(0.003, -0.001), (-0.001, 0.003), (-0.002, -0.002)])
def test_offset_is_the_mean_held_error_after_the_warm_up(tmp_path, monkeypatch, capsys, positive, negative):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    # 180 ns as the bench runs: the holds that end at 124 and 174 ns follow the warm-up, one at
    # each level; the first hold, which ends at 74 ns, is left out
    write_table(tmp_path / "offset.txt", 50e-9, 3.6,
                lambda level: positive if level > 0 else negative, step=0.1e-9)
    short_figures.offset(tmp_path)
    found = printed(capsys)
    assert found["offset_mv"] == pytest.approx(1000 * (positive + negative) / 2, rel=1e-6)
    assert found["samples"] == 2


def test_offset_without_its_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError):
        short_figures.offset(tmp_path)
