"""The common-mode loop bench's figures: both loops at every code, the least margin of each."""

import math

import pytest

from measure import cmloop_figures
from measure.wave import MeasureError

Z_A, Z_B = 1000.0, 1e5
P1 = 1e5
NODES = ["v(outp)", "v(outn)", "v(xdut.cm1)"]


def sweep(low=1e3, high=2e10, per_decade=20):
    decades = math.log10(high / low)
    return [low * 10 ** (k / per_decade) for k in range(int(decades * per_decade) + 1)]


def two_pole(freq, dc, p2):
    return [dc / ((1 + 1j * f / P1) * (1 + 1j * f / p2)) for f in freq]


def exact_margin(dc, p2):
    """Phase margin of dc/((1 + s/P1)(1 + s/p2)), with |T| = 1 found by bisection."""
    def magnitude(f):
        return dc / math.sqrt((1 + (f / P1) ** 2) * (1 + (f / p2) ** 2))

    low, high = P1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / P1) + math.atan(low / p2))


def write_injection(path, name, freq, values):
    rows = [f"frequency {name} {name}"] + [f"{f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(freq, values)]
    path.write_text("\n".join(rows) + "\n")


def write_loop(folder, name, code, gain, freq):
    """Middlebrook's two tables of a loop whose gain is `gain` between a driven side of Z_A and a
    return side of Z_B, as the deck writes them. The loop they give is gain Z_B/(Z_A + Z_B)."""
    write_injection(folder / f"{name}_v{code}.txt", "tv", freq, [g + Z_A / Z_B for g in gain])
    write_injection(folder / f"{name}_i{code}.txt", "ti", freq, [(1 + g) * Z_B / Z_A for g in gain])


def write_point(path, shift=0.0):
    path.write_text("".join(f"{node} = {0.6 + shift:.9f}\n" for node in NODES))


def write_folder(folder, second_poles, skip=None, shifts=None):
    """Both loops at every code; the stage-1 loop's second pole at each code from second_poles, the
    output loop's at twice that. Each operating point stands `shifts` (V, by file) off the
    transient's last point."""
    shifts = shifts or {}
    freq = sweep()
    for code, p2 in enumerate(second_poles):
        if code == skip:
            continue
        write_loop(folder, "cm1", code, two_pole(freq, 300.0, p2), freq)
        write_loop(folder, "cm23", code, two_pole(freq, 1000.0, 2 * p2), freq)
        write_point(folder / f"hold_op{code}.txt", shifts.get(f"hold_op{code}.txt", 0.0))
    write_point(folder / "hold_op.txt", shifts.get("hold_op.txt", 0.0))
    rows = [" ".join(["time"] + NODES), "0 " + " ".join(["0.61"] * 3), "1e-9 " + " ".join(["0.6"] * 3)]
    (folder / "hold_tran.txt").write_text("\n".join(rows) + "\n")


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    cmloop_figures.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("poles", [[1e7 * (k + 1) for k in range(8)], [1e7 * (8 - k) for k in range(8)]])
def test_the_least_margin_over_the_codes_is_printed(tmp_path, monkeypatch, capsys, poles):
    write_folder(tmp_path, poles)
    printed = run(tmp_path, monkeypatch, capsys)
    worst = poles.index(min(poles))
    loss = Z_B / (Z_A + Z_B)
    assert printed["pm1_deg"] == pytest.approx(exact_margin(300 * loss, 1e7), abs=0.1)
    assert printed["pm23_deg"] == pytest.approx(exact_margin(1000 * loss, 2e7), abs=0.1)
    assert printed["pm1_code"] == worst and printed["pm23_code"] == worst
    for code, p2 in enumerate(poles):
        assert printed[f"pm1_code{code}_deg"] == pytest.approx(exact_margin(300 * loss, p2), abs=0.1)
        assert printed[f"pm23_code{code}_deg"] == pytest.approx(exact_margin(1000 * loss, 2 * p2), abs=0.1)
    assert printed["low_gain1_db"] == pytest.approx(20 * math.log10(300 * loss), abs=0.01)
    assert printed["low_gain23_db"] == pytest.approx(20 * math.log10(1000 * loss), abs=0.01)
    assert printed["op_error_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("shifts", [{"hold_op.txt": 0.002, "hold_op6.txt": -0.005},
                                    {"hold_op.txt": -0.005, "hold_op6.txt": 0.002}])
def test_the_worst_operating_point_over_the_codes_is_judged(tmp_path, monkeypatch, capsys, shifts):
    write_folder(tmp_path, [1e7] * 8, shifts=shifts)
    assert run(tmp_path, monkeypatch, capsys)["op_error_mv"] == pytest.approx(5, rel=1e-6)


def test_a_missing_code_fails(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, [1e7] * 8, skip=5)
    (tmp_path / "hold_op5.txt").write_text((tmp_path / "hold_op4.txt").read_text())
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)


def test_a_missing_operating_point_fails(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, [1e7] * 8)
    (tmp_path / "hold_op7.txt").unlink()
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)


def test_a_garbled_table_fails(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, [1e7] * 8)
    path = tmp_path / "cm23_i3.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)


def test_a_garbled_operating_point_fails(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, [1e7] * 8)
    (tmp_path / "hold_op2.txt").write_text("v(outp) = 0.6\nv(outn) = oops\nv(xdut.cm1) = 0.6\n")
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)
