import math

import pytest

from measure.noise import integrate_rms
from measure.wave import MeasureError


def single_pole(freq, white=10e-9, pole=1e8):
    return [white / math.sqrt(1 + (f / pole) ** 2) for f in freq]


def test_single_pole_band_integral():
    freq = [10 ** (k / 100) for k in range(0, 1101)]
    density = single_pole(freq)
    low, high, white, pole = 1e3, 1e10, 10e-9, 1e8
    expected = white * math.sqrt(pole * (math.atan(high / pole) - math.atan(low / pole)))
    assert integrate_rms(freq, density, low, high) == pytest.approx(expected, rel=2e-3)


def test_band_edges_matter():
    freq = [10 ** (k / 100) for k in range(0, 1101)]
    density = single_pole(freq)
    assert integrate_rms(freq, density, 1e3, 1e7) < 0.5 * integrate_rms(freq, density, 1e3, 1e10)


def test_band_outside_sweep_fails():
    freq = [10 ** (k / 10) for k in range(30, 80)]
    with pytest.raises(MeasureError):
        integrate_rms(freq, single_pole(freq), 1e2, 1e7)


# per-device breakdown from an ascii raw file

from measure.noise import device_totals, group_powers, read_ascii_raw  # noqa: E402
from measure.noise_figures import breakdown, largest  # noqa: E402
from rawfile import ascii_raw  # noqa: E402

GROUPS = [("pair", r"^xdut\.xota\.xm1\."), ("second", r"^xdut\.xota\.xm6\.")]


@pytest.fixture
def raw(tmp_path):
    """Two devices with flat densities of 3 and 4 nV/sqrt(Hz) from 1 kHz to 1 MHz, each with a
    part vector, a resistor part with a space in its name, and their total of 5 nV/sqrt(Hz)."""
    vectors = [
        ("frequency", "frequency", [1e3, 1e4, 1e5, 1e6]),
        ("inoise_spectrum", "voltage-density", [1e-9] * 4),
        ("onoise_n.xdut.xota.xm1.nsg13_lv_nmos", "voltage-density", [3e-9] * 4),
        ("onoise_n.xdut.xota.xm1.nsg13_lv_nmos_idid", "voltage-density", [3e-9] * 4),
        ("onoise_n.xdut.xota.xm6.nsg13_lv_pmos", "voltage-density", [4e-9] * 4),
        ("onoise_n.xdut.xota.xm6.nsg13_lv_pmos_flicker", "voltage-density", [0.0] * 4),
        ("onoise_n.xdut.xbias.xr5.nr1_body thermal noise", "voltage-density", [1e-9] * 4),
        ("onoise_spectrum", "voltage-density", [5e-9] * 4),
    ]
    path = tmp_path / "devices.raw"
    path.write_text(ascii_raw(vectors))
    return path


def test_raw_columns_and_device_totals(raw):
    names, columns = read_ascii_raw(raw)
    assert columns["frequency"] == [1e3, 1e4, 1e5, 1e6]
    assert columns["onoise_n.xdut.xota.xm6.nsg13_lv_pmos"] == [4e-9] * 4
    assert sorted(device_totals(names)) == ["onoise_n.xdut.xota.xm1.nsg13_lv_nmos",
                                            "onoise_n.xdut.xota.xm6.nsg13_lv_pmos"]


def test_group_powers_known_answer(raw):
    names, columns = read_ascii_raw(raw)
    powers = group_powers(columns["frequency"], columns, device_totals(names), GROUPS, 1e3, 1e6)
    band = 1e6 - 1e3
    assert powers["pair"] == pytest.approx(9e-18 * band, rel=1e-9)
    assert powers["second"] == pytest.approx(16e-18 * band, rel=1e-9)


def test_breakdown_adds_up_and_catches_a_wrong_total(raw):
    total = 5e-9 * math.sqrt(1e6 - 1e3)
    _, mismatch = breakdown(raw, total, 1e3, 1e6)
    assert mismatch < 1e-6
    _, mismatch = breakdown(raw, 2 * total, 1e3, 1e6)
    assert mismatch == pytest.approx(50.0, rel=1e-6)


def test_largest_first_in_either_order():
    assert largest({"a": 1.0, "b": 3.0, "c": 2.0}, 2) == [("b", 3.0), ("c", 2.0)]
    assert largest({"c": 2.0, "b": 3.0, "a": 1.0}, 2) == [("b", 3.0), ("c", 2.0)]


def test_garbled_or_missing_raw_fails(raw, tmp_path):
    with pytest.raises(MeasureError):
        read_ascii_raw(tmp_path / "none.raw")
    bad = tmp_path / "bad.raw"
    bad.write_text(raw.read_text().replace("3.000000000000000e-09", "x", 1))
    with pytest.raises(MeasureError):
        read_ascii_raw(bad)
    short = tmp_path / "short.raw"
    short.write_text("\n".join(raw.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(MeasureError):
        read_ascii_raw(short)


def test_transistors_group_by_their_nets():
    from measure.noise_figures import net_group

    assert net_group("o1n", "inp", "tail1") == "stage1_pair"
    assert net_group("tail1", "inn", "o1p") == "stage1_pair"
    assert net_group("itail1", "inp", "ref1") == "stage1_tail"
    assert net_group("o1n", "cm1", "vdd") == "stage1_loads"
    assert net_group("o2p", "o1n", "tail2") == "stage2_pair"
    assert net_group("outp", "o1n", "vdd") == "stage3"
    assert net_group("vss", "o2p", "outn") == "stage3"
    assert net_group("n4p", "o2p", "net_1") == "dfc"
    assert net_group("net_2", "en4b", "vdd") == "dfc"
    assert net_group("o1p", "eq", "o1n") == "ota_other"


def test_extracted_ota_devices_map_to_groups():
    from measure.noise_figures import ota_groups

    cells = """.subckt bias a b vss
X0 a b vss vss sg13_lv_nmos w=1u l=1u
.ends bias
.subckt ota inp inn o1p o1n outp outn vdd vss
X7 o1p inn tail1 vss sg13_lv_nmos ad=0.38p w=2u l=1u
X2 outp o1n vdd vdd sg13_lv_pmos w=2.5u l=0.3u
X24 o1n outp cap_cmim l=25.8u w=25.8u
Cw0 o1n vss 1f
.ends ota
"""
    assert ota_groups(cells) == {"xdut.xota.x7.": "stage1_pair", "xdut.xota.x2.": "stage3"}
    with pytest.raises(MeasureError):
        ota_groups(".subckt bias a vss\nX0 a a vss vss sg13_lv_nmos w=1u l=1u\n.ends bias\n")


def test_worst_code_in_either_order_and_on_a_tie():
    from measure.noise_figures import worst_code

    assert worst_code({1: 3.0, 2: 2.0, 3: 1.0}) == 1
    assert worst_code({3: 3.0, 2: 2.0, 1: 1.0}) == 3
    assert worst_code({2: 1.0, 5: 4.0, 1: 2.0}) == 5
    assert worst_code({4: 2.0, 2: 2.0, 6: 1.0}) == 2
