"""The benches' post-processing on synthetic run folders with known answers."""

import math

import pytest

from measure import hold_figures, noise_figures
from measure.wave import MeasureError
from rawfile import ascii_raw

VDD = 1.2
PERIOD = 50e-9
HIGH = 24e-9


def clocks(t):
    phase = t % PERIOD
    hold = VDD if phase < HIGH else 0.0
    track = VDD if PERIOD / 2 <= phase < PERIOD / 2 + HIGH else 0.0
    return track, hold


def write_hold_table(path, level_error, cycles=10, step=0.1e-9, extra=""):
    """Input alternating +-0.5 V, changing at each hold start; outside track the output rises with a 1 ns
    time constant to the sampled level plus level_error(level), and it is zero in track."""
    rows = ["time vout vin v(ph1) v(ph2) o1" + extra]
    held = 0.0
    for k in range(int(cycles * PERIOD / step) + 1):
        t = k * step
        track, hold = clocks(t)
        level = -0.5 if int(t // PERIOD) % 2 == 0 else 0.5
        if track:
            held = level
        rise = 1 - math.exp(-(t % PERIOD) / 1e-9)
        vout = (held + level_error(held)) * rise if not track and t > PERIOD else 0.0
        rows.append(f"{t:.6e} {vout:.9e} {level:.6e} {track:.3f} {hold:.3f} 0.0" + (" 0.0" if extra else ""))
    path.write_text("\n".join(rows) + "\n")


def test_hold_figures_report_the_worst_held_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr("sys.argv", ["hold_figures"])
    (tmp_path / "hold.setup").write_text("warmup = 100e-9\nwarmup_slow = 100e-9\n")
    write_hold_table(tmp_path / "hold20.txt", lambda level: -0.0004 if level > 0 else 0.0002)
    write_hold_table(tmp_path / "hold20_half.txt", lambda level: -0.0004 if level > 0 else 0.0001)
    write_hold_table(tmp_path / "hold5.txt", lambda level: 0.0001)
    hold_figures.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_pct"]) == pytest.approx(0.08, rel=1e-3)
    assert float(printed["settled_error_pct"]) == pytest.approx(0.02, rel=1e-3)
    assert float(printed["resolution_mv"]) == pytest.approx(0.1, rel=1e-3)
    assert float(printed["settling_ns"]) == pytest.approx(1e9 * 1e-9 * math.log(0.5 / 0.0001), rel=0.05)
    assert float(printed["offset_uv"]) == pytest.approx(100, rel=1e-3)
    assert float(printed["gain_error_pct"]) == pytest.approx(0, abs=1e-6)


def test_hold_figures_split_the_settled_error_into_offset_and_gain(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr("sys.argv", ["hold_figures"])
    (tmp_path / "hold.setup").write_text("warmup = 100e-9\nwarmup_slow = 100e-9\n")
    write_hold_table(tmp_path / "hold20.txt", lambda level: 0.0)
    write_hold_table(tmp_path / "hold20_half.txt", lambda level: 0.0)
    # -20 uV offset, gain 0.03% low: +0.5 V holds 170 uV low, -0.5 V 130 uV high
    write_hold_table(tmp_path / "hold5.txt", lambda level: -20e-6 - 3e-4 * level)
    hold_figures.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_uv"]) == pytest.approx(20, rel=1e-3)
    assert float(printed["offset_signed_uv"]) == pytest.approx(-20, rel=1e-3)
    assert float(printed["gain_error_pct"]) == pytest.approx(-0.03, rel=1e-3)


def test_hold_figures_fail_on_a_missing_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr("sys.argv", ["hold_figures"])
    (tmp_path / "hold.setup").write_text("warmup = 100e-9\nwarmup_slow = 100e-9\n")
    with pytest.raises(MeasureError):
        hold_figures.main()


def write_spectrum(path, white, pole):
    freq = [10 ** (k / 20) for k in range(0, 201)]
    rows = ["frequency onoise_spectrum"] + [f"{f:.6e} {white / math.sqrt(1 + (f / pole) ** 2):.6e}" for f in freq]
    path.write_text("\n".join(rows) + "\n")


def write_noise_run(folder, whites):
    """A noise run with a flat-then-falling hold density of whites[code - 1] at each code, and the
    device spectra of each code split 0.6 and 0.8 between the stage-1 and stage-2 pairs."""
    (folder / "noise.setup").write_text("low_hz = 1e3\nhigh_hz = 1e10\n")
    write_spectrum(folder / "track_noise.txt", 5e-9, 4e8)
    (folder / "hold_op.txt").write_text("v(outp) = 0.6\n")
    (folder / "hold_tran.txt").write_text("time v(outp)\n0 0.6\n1e-9 0.603\n")
    freq = [10 ** (k / 20) for k in range(0, 201)]
    for code, white in enumerate(whites, start=1):
        write_spectrum(folder / f"hold_noise_{code}.txt", white, 1e8)
        density = [white / math.sqrt(1 + (f / 1e8) ** 2) for f in freq]
        (folder / f"hold_devices_{code}.raw").write_text(ascii_raw([
            ("frequency", "frequency", freq),
            ("onoise_n.xdut.xota.xm1.nsg13_lv_nmos", "voltage-density", [0.6 * d for d in density]),
            ("onoise_n.xdut.xota.xm6.nsg13_lv_pmos", "voltage-density", [0.8 * d for d in density]),
            ("onoise_spectrum", "voltage-density", density)]))
    (folder / "cells.spice").write_text(".subckt ota inp inn o1p o1n o2p o2n vdd vss\n"
                                        "XM1 o1n inp tail1 vss sg13_lv_nmos w=20u l=1u ng=10\n"
                                        "XM6 o2p o1n tail2 tail2 sg13_lv_pmos w=78u l=0.4u ng=8\n"
                                        ".ends ota\n")


@pytest.mark.parametrize("whites, code", [
    ([10e-9, 9e-9, 8e-9, 7e-9, 6e-9, 5e-9], 1),
    ([5e-9, 6e-9, 7e-9, 8e-9, 9e-9, 10e-9], 6),
    ([6e-9, 7e-9, 10e-9, 8e-9, 6e-9, 5e-9], 3),
])
def test_noise_figures_add_both_parts_in_power_at_the_worst_code(tmp_path, monkeypatch, capsys, whites, code):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_noise_run(tmp_path, whites)
    noise_figures.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    hold = 10e-9 * math.sqrt(1e8 * (math.atan(1e2) - math.atan(1e-5)))
    sampled = 5e-9 * math.sqrt(4e8 * (math.atan(25) - math.atan(2.5e-6)))
    assert float(printed["code"]) == code
    assert float(printed["hold_uvrms"]) == pytest.approx(1e6 * hold, rel=0.01)
    assert float(printed["out_uvrms"]) == pytest.approx(1e6 * math.hypot(hold, sampled), rel=0.01)
    assert float(printed["hold_stage2_pair_uvrms"]) == pytest.approx(0.8e6 * hold, rel=0.01)
    assert float(printed["hold_stage1_pair_uvrms"]) == pytest.approx(0.6e6 * hold, rel=0.01)
    assert float(printed["breakdown_error_pct"]) < 0.01
    assert float(printed["op_error_mv"]) == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("missing", ["hold_noise_4.txt", "hold_op.txt", "hold_tran.txt",
                                     "hold_devices_1.raw", "track_noise.txt"])
def test_noise_figures_fail_on_a_missing_code(tmp_path, monkeypatch, missing):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_noise_run(tmp_path, [10e-9, 9e-9, 8e-9, 7e-9, 6e-9, 5e-9])
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError):
        noise_figures.main()


@pytest.mark.parametrize("value", [None, "", "x", "-1.2"])
def test_a_missing_or_garbled_supply_fails(monkeypatch, value):
    from measure.wave import supply_voltage

    if value is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(MeasureError):
        supply_voltage()


def test_dfc_points_need_every_code_and_column(tmp_path):
    from measure.loop_figures import dfc_points

    rows = ["code supply n4p n4n outp outn"] + [f"{code} {1e-3 + 1e-4 * code} 0.61 0.61 0.6 0.6" for code in range(8)]
    (tmp_path / "dfc.txt").write_text("\n".join(rows) + "\n")
    assert dfc_points(tmp_path)["supply"][7] == pytest.approx(1.7e-3)
    (tmp_path / "dfc.txt").write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(MeasureError):
        dfc_points(tmp_path)
    (tmp_path / "dfc.txt").write_text("\n".join(row.rsplit(" ", 1)[0] for row in rows) + "\n")
    with pytest.raises(MeasureError):
        dfc_points(tmp_path)
