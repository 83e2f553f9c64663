"""The headroom measurement: devices found by their nets, and Vds - Vdsat at both held levels."""

import math
from pathlib import Path

import pytest

from measure import amplifier, headroom
from measure.wave import MeasureError

CASES = Path(__file__).parent / "cases"
PREFIX = "xdut.xota"
PERIOD = 50e-9
HIGH = 24e-9
STEP = 0.1e-9
VDD = 1.2


@pytest.fixture
def text():
    return (CASES / "headroom_ota.spice").read_text()


def test_devices_are_found_through_the_hierarchy(text):
    devices = {device.path: (device.model, (device.drain, device.gate, device.source, device.bulk))
               for device in amplifier.flatten(text, "ota").devices}
    assert devices["xu1.xsn"] == ("sg13_lv_nmos", ("srcnn", "en", "vss", "vss"))
    assert devices["xu0.xmp"] == ("sg13_lv_pmos", ("n4p", "vref1", "srcpp", "vdd"))
    assert "xc2" not in devices
    found = headroom.groups(amplifier.flatten(text, "ota").devices)
    assert sorted(path for path, _ in found["dfc"]) == ["x11", "xu0.xmn", "xu0.xmp", "xu1.xmn", "xu1.xmp"]
    assert sorted(path for path, _ in found["stage3"]) == ["x10", "x7", "x8", "x9"]
    assert headroom.instance_of(amplifier.subcircuits(text), "sha", "ota") == "xota"


def test_vector_names_follow_the_kits_subcircuit():
    assert (headroom.vector(PREFIX, "xup0.xmn", "sg13_lv_nmos", "vds")
            == "@n.xdut.xota.xup0.xmn.nsg13_lv_nmos[vds]")


def test_a_group_without_both_kinds_fails(text):
    devices = [device for device in amplifier.flatten(text, "ota").devices if device.model == "sg13_lv_nmos"]
    with pytest.raises(MeasureError):
        headroom.groups(devices)


@pytest.mark.parametrize("text", ["", ".subckt ota a b\nX1 a b c sg13_lv_nmos w=1u\n.ends ota\n",
                                  ".subckt sha a\nx1 a ota\nx2 a ota\n.ends sha\n.subckt ota a\n.ends ota\n"])
def test_unreadable_netlists_fail(text):
    with pytest.raises(MeasureError):
        amplifier.flatten(text, "ota")
        headroom.instance_of(amplifier.subcircuits(text), "sha", "ota")


def test_the_one_instance_is_found_and_two_fail():
    one = ".subckt sha a\nxw a vss cparasitic c=10f\nxb a ota\n.ends sha\n"
    assert headroom.instance_of(amplifier.subcircuits(one), "sha", "ota") == "xb"
    two = ".subckt sha a\nx1 a ota\nx2 a ota\n.ends sha\n"
    with pytest.raises(MeasureError):
        headroom.instance_of(amplifier.subcircuits(two), "sha", "ota")


def clocks(t):
    return VDD if t % PERIOD < HIGH else 0.0


def level(t):
    """+0.6 V held in even holds, -0.6 V in odd ones, reached 10 ns into the hold; 0 from 1 ns
    after the hold phase falls."""
    phase = t % PERIOD
    if phase >= HIGH + 1e-9:
        return 0.0
    sign = 1 if int(t // PERIOD) % 2 == 0 else -1
    return sign * 0.6 * min(phase / 10e-9, 1.0)


def table(devices, cycles=4, held=0.6, dips=None):
    """{column: values} with each device's vds, vdss and ids following the held level:
    devices is {path: (model, vds at +, vds at -, vdss, ids)}; in track every vds is 0.5 V.
    dips is {path: (from, to, depth)}: vds lower by depth from `from` to `to` into every hold."""
    dips = dips or {}
    columns = {"time": [], "v(ph2)": [], "vout": []}
    for path, (model, *_) in devices.items():
        for quantity in headroom.QUANTITIES:
            columns[headroom.vector(PREFIX, path, model, quantity)] = []
    for k in range(int(cycles * PERIOD / STEP) + 1):
        t = k * STEP
        out = level(t) * held / 0.6
        columns["time"].append(t)
        columns["v(ph2)"].append(clocks(t))
        columns["vout"].append(out)
        share = abs(level(t)) / 0.6
        for path, (model, plus, minus, vdss, ids) in devices.items():
            vds = 0.5 + share * ((plus if level(t) > 0 else minus) - 0.5)
            if path in dips and dips[path][0] <= t % PERIOD < dips[path][1]:
                vds -= dips[path][2]
            for quantity, value in zip(headroom.QUANTITIES, (vds, vdss, ids)):
                columns[headroom.vector(PREFIX, path, model, quantity)].append(value)
    return columns


def measure(columns, devices, held=0.6, at_end=False):
    members = [(path, model) for path, (model, *_) in devices.items()]
    holds = headroom.holds(columns["time"], columns["v(ph2)"], VDD / 2, 60e-9)
    return headroom.margins(columns, members, PREFIX, holds, "vout", held, at_end)


@pytest.mark.parametrize("worse_level", [1, -1])
@pytest.mark.parametrize("worse_device", ["xa", "xb"])
def test_the_least_margin_over_devices_and_levels(worse_level, worse_device):
    # Vdsat 0.12 V; the worse device has 0.25 V at the worse level and 0.35 V at the other, the
    # other device 0.4 V and 0.3 V: the least margin is 130 mV
    def vds(device):
        worse, other = (0.25, 0.35) if device == worse_device else (0.4, 0.3)
        return (worse, other) if worse_level == 1 else (other, worse)

    devices = {"xa": ("sg13_lv_nmos", *vds("xa"), 0.12, 50e-6), "xb": ("sg13_lv_pmos", *vds("xb"), 0.12, 50e-6)}
    found = measure(table(devices), devices)
    assert headroom.least(found) == (pytest.approx(0.13, abs=1e-6), (worse_device, worse_level))
    assert found[(worse_device, -worse_level)] == pytest.approx(0.23, abs=1e-6)


def test_a_device_in_triode_gives_a_negative_margin():
    devices = {"xa": ("sg13_lv_nmos", 0.08, 0.3, 0.12, 50e-6), "xb": ("sg13_lv_pmos", 0.3, 0.3, 0.12, 50e-6)}
    assert headroom.least(measure(table(devices), devices))[0] == pytest.approx(-0.04, abs=1e-6)


def test_the_held_level_counts_and_the_step_does_not():
    # the output stands within 1% of its level from 9.9 ns into each hold: a 50 mV dip 10 to 12 ns
    # in lowers the margin, a 200 mV one 8 to 9.8 ns in does not
    devices = {"xa": ("sg13_lv_nmos", 0.3, 0.3, 0.12, 50e-6), "xb": ("sg13_lv_pmos", 0.3, 0.3, 0.12, 50e-6)}
    dips = {"xa": (10e-9, 12e-9, 0.05), "xb": (8e-9, 9.8e-9, 0.2)}
    found = measure(table(devices, dips=dips), devices)
    assert found[("xa", 1)] == pytest.approx(0.13, abs=1e-6)
    assert found[("xb", -1)] == pytest.approx(0.18, abs=1e-6)
    assert measure(table(devices, dips=dips), devices, at_end=True)[("xa", 1)] == pytest.approx(0.18, abs=1e-6)


def test_a_switched_off_unit_is_left_out():
    devices = {"xa": ("sg13_lv_nmos", 0.3, 0.3, 0.12, 50e-6), "xoff": ("sg13_lv_nmos", 0.01, 0.01, 0.12, 2e-9)}
    found = measure(table(devices), devices)
    assert {path for path, _ in found} == {"xa"}
    assert headroom.least(found)[0] == pytest.approx(0.18, abs=1e-6)


def test_a_missing_vector_fails():
    devices = {"xa": ("sg13_lv_nmos", 0.3, 0.3, 0.12, 50e-6)}
    columns = table(devices)
    del columns[headroom.vector(PREFIX, "xa", "sg13_lv_nmos", "vdss")]
    with pytest.raises(MeasureError, match="no vector"):
        measure(columns, devices)


def test_a_level_reached_only_at_the_end_fails():
    devices = {"xa": ("sg13_lv_nmos", 0.3, 0.3, 0.12, 50e-6)}
    columns = table(devices)
    columns["vout"] = [value * (1 - 0.05 * math.cos(2 * math.pi * t / 2e-9))
                       for t, value in zip(columns["time"], columns["vout"])]
    with pytest.raises(MeasureError, match="settle"):
        measure(columns, devices)


def test_a_wrong_held_level_fails():
    devices = {"xa": ("sg13_lv_nmos", 0.3, 0.3, 0.12, 50e-6)}
    with pytest.raises(MeasureError, match="held level"):
        measure(table(devices, held=0.3), devices)


def test_a_record_with_one_level_fails():
    devices = {"xa": ("sg13_lv_nmos", 0.3, 0.3, 0.12, 50e-6)}
    columns = table(devices, cycles=2)
    with pytest.raises(MeasureError, match="both levels"):
        measure(columns, devices)


def test_no_conducting_device_fails():
    devices = {"xa": ("sg13_lv_nmos", 0.3, 0.3, 0.12, 0.0)}
    with pytest.raises(MeasureError):
        measure(table(devices), devices)
