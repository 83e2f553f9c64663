import re

import gdstk
import pytest

from layout import bootsw
from layout.draw import LAYER, PAD, LayoutError, draw_transistor, measure

import netlists

NETLIST = bootsw.ROOT / "circuits" / "bootsw.spice"


def flat(library):
    return library.top_level()[0].copy("flat").flatten()


def boxes(library, layer):
    return [polygon.bounding_box() for polygon in flat(library).get_polygons(layer=layer[0], datatype=layer[1])]


def edited(tmp_path, old, new):
    return netlists.edited(NETLIST, tmp_path, (old, new))


def line(name):
    found = re.search(rf"^{name} [^;\n]*", NETLIST.read_text(), re.MULTILINE)
    assert found, name
    return found.group(0).rstrip()


def active_heights(library):
    return sorted({round(high[1] - low[1], 3) for low, high in boxes(library, LAYER["Activ"])})


def test_drawing_passes_its_own_measurement():
    library = bootsw.Layout(NETLIST).draw()
    assert measure(library) == []


def test_switch_size_reaches_the_drawing(tmp_path):
    # XMS is 48 um in 8 fingers of 6 um; at 56 um its fingers are 7 um tall
    assert 6.0 in active_heights(bootsw.Layout(NETLIST).draw())
    wider = edited(tmp_path, line("XMS"), line("XMS").replace("w=48u", "w=56u"))
    heights = active_heights(bootsw.Layout(wider).draw())
    assert 7.0 in heights and 6.0 in heights  # XMB keeps its 6 um


def test_capacitor_size_reaches_the_drawing(tmp_path):
    def mim(library):
        return [(round(high[0] - low[0], 3), round(high[1] - low[1], 3)) for low, high in boxes(library, LAYER["MIM"])]
    assert mim(bootsw.Layout(NETLIST).draw()) == [(18.3, 18.3)]
    larger = edited(tmp_path, line("XCB"), line("XCB").replace("w=18.3u l=18.3u", "w=20u l=19u"))
    assert mim(bootsw.Layout(larger).draw()) == [(20.0, 19.0)]


@pytest.mark.parametrize("finger,source,drain", [(0.5, -0.45, 0.25), (1.0, 0.2, 0.8), (6.0, 0.2, 5.8)])
def test_source_and_drain_bars_keep_apart(finger, source, drain):
    # a finger too narrow for both bars over it takes its source bar under the active
    cell = gdstk.Cell("device")
    _, stubs = draw_transistor(cell, 0, 0, "n", finger, 0.13, 1, {"s": "a", "d": "b", "g": "c"})
    levels = {net: y for _, y, net in stubs}
    assert levels["a"] == pytest.approx(source)
    assert levels["b"] == pytest.approx(drain)
    assert levels["b"] - levels["a"] >= PAD + 0.21


def test_ports_are_labelled():
    library = bootsw.Layout(NETLIST).draw()
    labels = {label.text for label in library.top_level()[0].labels}
    assert labels == {"in", "out", "ph", "phb", "vdd", "vss"}


def test_a_device_left_out_of_the_placement_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bootsw, "ROWS", [("n", "XMS XMI XMK XMF XMN XKN XMB"), bootsw.ROWS[1]])
    with pytest.raises(LayoutError):
        bootsw.Layout(NETLIST).draw()


def test_a_device_in_the_wrong_row_fails(monkeypatch):
    monkeypatch.setattr(bootsw, "ROWS", [("n", "XMS XMI XMK XMF XMN XKN XMB XRN XMC"), ("p", "XMT XMP XKQ XKP XRP")])
    with pytest.raises(LayoutError):
        bootsw.Layout(NETLIST).draw()


def test_a_netlist_without_the_switch_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(LayoutError):
        bootsw.Layout(path)


def test_written_gds_reads_back(tmp_path):
    out = tmp_path / "bootsw.gds"
    bootsw.Layout(NETLIST).draw().write_gds(out)
    assert gdstk.read_gds(out).top_level()[0].name == "bootsw"
