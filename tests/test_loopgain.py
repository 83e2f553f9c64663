import cmath
import math

import pytest

from measure.loopgain import middlebrook, monotonic, phase_margin
from measure.wave import MeasureError


def two_pole(freq, dc=1000.0, p1=1e5, p2=2e8):
    return [dc / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freq]


def sweep(low=1.0, high=1e11, per_decade=50):
    decades = math.log10(high / low)
    return [low * 10 ** (k / per_decade) for k in range(int(decades * per_decade) + 1)]


def analytic_margin(dc=1000.0, p1=1e5, p2=2e8):
    lo, hi = 1.0, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(dc / ((1 + 1j * mid / p1) * (1 + 1j * mid / p2))) > 1:
            lo = mid
        else:
            hi = mid
    return 180 - math.degrees(math.atan(lo / p1) + math.atan(lo / p2)), lo


def test_phase_margin_of_a_two_pole_loop():
    freq = sweep()
    margin, crossing = phase_margin(freq, two_pole(freq))
    expected, expected_crossing = analytic_margin()
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_phase_margin_tracks_the_second_pole():
    freq = sweep()
    low = phase_margin(freq, two_pole(freq, p2=1e8))[0]
    high = phase_margin(freq, two_pole(freq, p2=4e8))[0]
    assert low < 55 < high


def test_positive_feedback_has_a_negative_margin():
    freq = sweep()
    margin = phase_margin(freq, two_pole(freq))[0]
    assert phase_margin(freq, [-value for value in two_pole(freq)])[0] == pytest.approx(margin - 180, abs=0.2)


def test_margin_does_not_depend_on_the_low_frequency_phase():
    freq = sweep()
    loop = two_pole(freq)
    shifted = [value * (1 + 1e3 / (1j * f)) for f, value in zip(freq, loop)]
    assert phase_margin(freq, shifted)[0] == pytest.approx(phase_margin(freq, loop)[0], abs=0.5)


def test_no_crossing_fails():
    freq = sweep(high=1e4)
    with pytest.raises(MeasureError):
        phase_margin(freq, two_pole(freq))


def test_middlebrook_recovers_the_loaded_loop_gain():
    # Thevenin side A: -A v_b behind Z_A; side B: Z_B. True T = A Z_B / (Z_A + Z_B).
    gain, z_a, z_b = 50 * cmath.exp(-1j * 1.2), 1000 + 200j, 3000 - 500j
    voltage_ratio = gain + z_a / z_b
    current_ratio = (1 + gain) * z_b / z_a
    assert middlebrook(voltage_ratio, current_ratio) == pytest.approx(gain * z_b / (z_a + z_b))


def test_monotonic_in_both_orders():
    assert monotonic([1.0, 1.2, 1.5])
    assert not monotonic([1.5, 1.2, 1.0])
    assert not monotonic([1.0, 1.0, 1.2])


def write_injection(path, name, freq, values):
    rows = [f"frequency {name} {name}"] + [f"{f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(freq, values)]
    path.write_text("\n".join(rows) + "\n")


def test_injected_tables_give_the_loop(tmp_path):
    from measure.loopgain import injected

    freq = sweep(high=1e10, per_decade=20)
    gain, z_a, z_b = two_pole(freq), 1000.0, 1e5
    write_injection(tmp_path / "v.txt", "tv", freq, [g + z_a / z_b for g in gain])
    write_injection(tmp_path / "i.txt", "ti", freq, [(1 + g) * z_b / z_a for g in gain])
    _, loop = injected(tmp_path / "v.txt", tmp_path / "i.txt")
    assert loop[10] == pytest.approx(gain[10] * z_b / (z_a + z_b), rel=1e-6)


def test_injected_tables_on_other_sweeps_fail(tmp_path):
    from measure.loopgain import injected

    write_injection(tmp_path / "v.txt", "tv", [1, 10, 100], [1, 1, 1])
    write_injection(tmp_path / "i.txt", "ti", [1, 10, 200], [1, 1, 1])
    with pytest.raises(MeasureError):
        injected(tmp_path / "v.txt", tmp_path / "i.txt")
