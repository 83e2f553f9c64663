"""The trim bench's own post-processing, with ngspice replaced by a circuit of known settling."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from measure import edges
from measure.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
STATIC = -1e-4


def residue(code, rate):
    """Held error left by the settling at one rate: none at 5 MS/s, zero at code 4 from 20 to 32 MS/s,
    and 0.2 mV more at 40 MS/s."""
    if rate < 10e6:
        return 0.0
    return 20e-6 * (4 - code) * (rate / 20e6) ** 2 + (200e-6 if rate > 35e6 else 0.0)


def pwl(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(f"{name} "))
    numbers = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return numbers[0::2], numbers[1::2]


def fake_run(deck, folder, name="run", timeout=600):
    """Writes the table the deck would, for the sample-and-hold described above."""
    code = sum(int(float(re.search(rf"^vtrim{bit} trim{bit} 0 (\S+)", deck, re.M).group(1)) > VDD / 2) << bit
               for bit in range(3))
    stop = float(re.search(r"^tran 10p (\S+)", deck, re.M).group(1))
    table = re.search(r"^wrdata (\S+)", deck, re.M).group(1)
    time = np.arange(0.0, stop, 25e-12)
    track = np.interp(time, *pwl(deck, "vph1"))
    hold = np.interp(time, *pwl(deck, "vph2"))
    source = np.interp(time, *pwl(deck, "vinp")) - np.interp(time, *pwl(deck, "vinn"))

    out = np.zeros_like(time)
    taken = edges.crossings(list(time), list(track), VDD / 2, falling=True)
    starts = [0.0] + edges.crossings(list(time), list(hold), VDD / 2, falling=False)
    ends = edges.crossings(list(time), list(hold), VDD / 2, falling=True)
    for start, end in zip(starts, ends):
        before = [t for t in taken if t < start]
        if not before:
            continue
        sampled = np.interp(before[-1], time, source)
        rate = 1 / (2 * (end - start + 1e-9))
        value = sampled * (1 + STATIC) + np.sign(sampled) * residue(code, rate)
        out[(time >= start) & (time <= end + 0.5e-9)] = value
    rows = ["time vout vin v(ph1) v(ph2)"]
    rows += [f"{t:.12e} {v:.12e} {s:.12e} {a:.6e} {b:.6e}" for t, v, s, a, b in zip(time, out, source, track, hold)]
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / table).write_text("\n".join(rows) + "\n")
    return ""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    (tmp_path / "header.spice").write_text("* models\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(module.spice, "run", fake_run)
    monkeypatch.setattr(module, "loop_gain_margin", lambda folder, deck, code: 60.0 + code)
    return module


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_bench_picks_the_tester_code_and_reports_the_sweep(bench, capsys):
    bench.main()
    figures = printed(capsys)
    for code in range(8):
        assert figures[f"diff_code{code}_mv"] == pytest.approx(1000 * 20e-6 * abs(4 - code) * 1.6**2, abs=1e-4)
        assert figures[f"error_code{code}_mv"] == pytest.approx(1000 * abs(0.6 * STATIC + 20e-6 * (4 - code)),
                                                                abs=1e-4)
        for rate in (20, 26, 32):
            assert figures[f"residue{rate}_code{code}_uv"] == pytest.approx(
                1e6 * 20e-6 * (4 - code) * (rate / 20) ** 2, abs=0.1)
    assert figures["static_plus_uv"] == pytest.approx(1e6 * 0.6 * STATIC, abs=0.1)
    assert figures["static_minus_uv"] == pytest.approx(-1e6 * 0.6 * STATIC, abs=0.1)
    assert figures["code"] == 4
    assert figures["best_code"] == 1
    assert figures["code_distance"] == 3
    assert figures["edge_pick"] == 0
    assert figures["resolution_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["error_pct"] == pytest.approx(100 * abs(STATIC), rel=1e-3)
    assert figures["error_40_pct"] == pytest.approx(100 * abs(0.5 * STATIC + 200e-6) / 0.5, rel=1e-3)
    assert figures["offset_step_error_pct"] == pytest.approx(100 * abs(STATIC), rel=1e-3)
    assert figures["pm_deg"] == 64


def test_bench_fails_when_a_run_loses_its_table(bench, monkeypatch):
    def lost(deck, folder, name="run", timeout=600):
        fake_run(deck, folder, name, timeout)
        if name == "code5":
            (Path(folder) / "code5.txt").unlink()

    monkeypatch.setattr(bench.spice, "run", lost)
    with pytest.raises(MeasureError):
        bench.main()
