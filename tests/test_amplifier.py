"""Half-circuit figures of the OTA from a small netlist and operating point with known answers."""

import pytest

from measure import amplifier
from measure.wave import MeasureError

NETLIST = """
.subckt unit o2 n4 vref1 en sourcen vdd vss
XMN n4 o2 sourcen vss sg13_lv_nmos w=1u l=0.3u
XSN sourcen en vss vss sg13_lv_nmos w=1u l=0.13u
XMP n4 vref1 vdd vdd sg13_lv_pmos w=1u l=0.3u
.ends unit

.subckt ota inp inn outp outn o1p o1n vref1 en vdd vss
XT tail vdd vss vss sg13_lv_nmos w=1u l=1u
XM1 o1n inp tail vss sg13_lv_nmos w=1u l=1u
* drawn with source and drain the other way round
XM2 tail inn o1p vss sg13_lv_nmos w=1u l=1u
XL1 o1n vref1 vdd vdd sg13_lv_pmos w=1u l=1u
XL2 o1p vref1 vdd vdd sg13_lv_pmos w=1u l=1u
XT2 tail2 vss vdd vdd sg13_lv_pmos w=1u l=1u
X6 o2p o1n tail2 tail2 sg13_lv_pmos w=1u l=1u
X7 o2n o1p tail2 tail2 sg13_lv_pmos w=1u l=1u
X8 o2p vref1 vss vss sg13_lv_nmos w=1u l=1u
X9 o2n vref1 vss vss sg13_lv_nmos w=1u l=1u
X10 outn o2p vss vss sg13_lv_nmos w=1u l=1u
X11 outp o2n vss vss sg13_lv_nmos w=1u l=1u
X12 outp o1n vdd vdd sg13_lv_pmos w=1u l=1u
X13 outn o1p vdd vdd sg13_lv_pmos w=1u l=1u
XU0 o2p n4p vref1 en srcp vdd vss unit
XU1 o2n n4n vref1 en srcn vdd vss unit
XC1P o1n outp cap_cmim w=10u l=10u
XC1N o1p outn cap_cmim w=10u l=10u
XC2P o2p n4p cap_cmim w=5u l=5u
XC2N o2n n4n cap_cmim w=5u l=5u
Cw1 o2p vss 10f
Cw2 o2n vss 1.0e-14
.ends ota
"""

DECK = NETLIST + """
.subckt wrap ampp ampn outp outn vdd
xota ampp ampn outp outn o1p o1n vref1 en vdd 0 ota
.ends wrap
xdut ampp ampn outp outn vdd wrap
"""

VOLTAGES = {"ampp": 0.6, "ampn": 0.6, "xdut.xota.tail": 0.1, "xdut.o1p": 0.55, "xdut.o1n": 0.55,
            "xdut.xota.o2p": 0.45, "xdut.xota.o2n": 0.45, "xdut.xota.n4p": 0.55, "xdut.xota.n4n": 0.55,
            "outp": 0.6, "outn": 0.6, "xdut.xota.srcp": 0.004, "xdut.xota.srcn": 0.004,
            "xdut.xota.tail2": 1.0, "xdut.vref1": 0.55, "xdut.en": 1.2, "vdd": 1.2}
DEVICE = dict(gm=1e-3, gmb=1e-4, gds=1e-5, ids=100e-6, cgg=0.0, cdd=0.0, css=0.0, cgsol=0.0, cgdol=0.0, cjs=0.0,
              cjd=0.0)
SPECIAL = {
    "xt": dict(ids=375e-6, gds=1e-3),
    "xm1": dict(gm=1.7e-3),
    "xm2": dict(gm=1.8e-3),
    "x6": dict(gm=1.6e-3, gds=20e-6),
    "x8": dict(gds=25e-6),
    "x10": dict(gm=12e-3, cgg=100e-15, gds=500e-6),
    "x12": dict(gm=7e-3, gds=200e-6),
    "xu0.xmn": dict(gm=1e-3, gmb=1e-4, gds=1e-5, cgg=20e-15, cgdol=5e-15),
    "xu0.xsn": dict(gds=0.1),
    "xu0.xmp": dict(gds=2e-5, cjd=30e-15),
}
MIM = {"xc1p": 2e-12, "xc1n": 2e-12, "xc2p": 0.7e-12, "xc2n": 0.7e-12}


def values():
    netlist = amplifier.flatten(NETLIST)
    found = {f"v({name})": value for name, value in VOLTAGES.items()}
    for device in netlist.devices:
        figures = dict(DEVICE, **SPECIAL.get(device.path, {}))
        for name, value in figures.items():
            found[f"@n.xdut.xota.{device.path}.n{device.model}[{name}]"] = value
    for path, value in MIM.items():
        found[f"@c.xdut.xota.{path}.c1[capacitance]"] = value
    return found


def half(side="p", table=None):
    netlist = amplifier.flatten(NETLIST)
    nets, prefix = amplifier.instance_path(DECK, ["xdut", "xota"])
    return amplifier.half_circuit(netlist, nets, prefix, values() if table is None else table, side, 1.2)


def test_flatten_expands_the_units_and_reads_the_wiring():
    netlist = amplifier.flatten(NETLIST)
    paths = [device.path for device in netlist.devices]
    assert "xu0.xmn" in paths and "xu1.xmp" in paths and len(paths) == 20
    unit = next(device for device in netlist.devices if device.path == "xu0.xmn")
    assert (unit.drain, unit.gate, unit.source) == ("n4p", "o2p", "srcp")
    assert ("o2p", "vss", pytest.approx(10e-15)) in [(a, b, pytest.approx(c)) for a, b, c in netlist.wiring]
    assert ("xc2p", "o2p", "n4p") in netlist.capacitors


def test_instance_path_names_the_ports_as_ngspice_does():
    nets, prefix = amplifier.instance_path(DECK, ["xdut", "xota"])
    assert prefix == "xdut.xota."
    assert nets["inp"] == "ampp" and nets["outn"] == "outn" and nets["vss"] == "0"
    assert nets["o1p"] == "xdut.o1p" and nets["vdd"] == "vdd"
    names = amplifier.probes(amplifier.flatten(NETLIST), nets, prefix)
    assert "v(xdut.xota.o2p)" in names and "v(ampp)" in names and "v(0)" not in names
    assert "@n.xdut.xota.xu0.xmn.nsg13_lv_nmos[gm]" in names
    assert "@c.xdut.xota.xc2p.c1[capacitance]" in names


def test_half_circuit_known_answers():
    p = half("p")
    assert p.gm_input == pytest.approx(1.7e-3)
    assert p.gm_second == pytest.approx(1.6e-3)
    assert p.gm_third == pytest.approx(12e-3)
    assert p.gm_pullup == pytest.approx(1e-3)
    # the unit's switch below its source: gm/(1 + (gm + gmb + gds)/gsw)
    degeneration = 1 + (1e-3 + 1e-4 + 1e-5) / 0.1
    assert p.gm_dfc == pytest.approx(1e-3 / degeneration)
    assert p.g_dfc == pytest.approx(1e-5 / degeneration + 2e-5)
    # tail2 is shared by both halves, so it degenerates nothing
    assert p.g_second == pytest.approx(20e-6 + 25e-6)
    assert p.g_output == pytest.approx(500e-6 + 1e-5)
    assert p.miller_first == pytest.approx(2e-12)
    assert p.miller_second == pytest.approx(0.7e-12 + 5e-15)
    assert p.c_second == pytest.approx(100e-15 + 20e-15 + 10e-15)
    assert p.c_dfc == pytest.approx(30e-15)
    assert p.tail_current == pytest.approx(375e-6)


def test_half_circuit_turns_a_device_drawn_the_other_way_round():
    assert half("n").gm_input == pytest.approx(1.8e-3)
    assert half("p").gm_input == pytest.approx(1.7e-3)


def test_mean_of_both_halves():
    both = amplifier.mean([half("p"), half("n")])
    assert both.gm_input == pytest.approx(1.75e-3)
    assert both.gm_third == pytest.approx((12e-3 + 1e-3) / 2)


def test_half_circuit_refuses_a_missing_value_and_an_unknown_side():
    table = values()
    del table["@n.xdut.xota.x10.nsg13_lv_nmos[gm]"]
    with pytest.raises(MeasureError):
        half("p", table)
    with pytest.raises(MeasureError):
        half("x")


def test_flatten_refuses_what_it_cannot_read():
    with pytest.raises(MeasureError):
        amplifier.flatten(NETLIST.replace("Cw1 o2p vss 10f", "R1 o2p vss 10k"))
    with pytest.raises(MeasureError):
        amplifier.flatten(NETLIST.replace("Cw1 o2p vss 10f", "Cw1 o2p vss ten"))
    with pytest.raises(MeasureError):
        amplifier.flatten(NETLIST, "amplifier")
    with pytest.raises(MeasureError):
        amplifier.instance_path(DECK, ["xdut", "xother"])
