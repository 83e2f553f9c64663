import re

import gdstk
import pytest

from layout import ota

import netlists

NETLIST = ota.ROOT / "circuits" / "ota.spice"


def flat(library):
    return library.top_level()[0].copy("flat").flatten()


def widths(library, layer, height_below):
    boxes = [p.bounding_box() for p in flat(library).get_polygons(layer=layer, datatype=0)]
    return {round(b[1][0] - b[0][0], 3) for b in boxes if b[1][1] - b[0][1] < height_below}


def edited(tmp_path, *changes):
    return netlists.edited(NETLIST, tmp_path, *changes)


def line(name):
    """The netlist line of one instance, without its comment."""
    found = re.search(rf"^{name} [^;\n]*", NETLIST.read_text(), re.MULTILINE)
    assert found, name
    return found.group(0).rstrip()


def size(name, key):
    return round(ota.parse_value(re.search(rf"\b{key}=(\S+)", line(name)).group(1)) * 1e6, 3)


def resized(name, value, *keys):
    text = line(name)
    for key in keys:
        text = re.sub(rf"\b{key}=\S+", f"{key}={value:g}u", text)
    return line(name), text


def test_netlist_sizes_reach_the_drawing(tmp_path):
    l = size("XM1", "l")
    fingers = int(re.search(r"ng=(\d+)", line("XM1")).group(1)) // 2
    longer = edited(tmp_path, resized("XM1", l + 1, "l"), resized("XM2", l + 1, "l"))
    # each quarter of the input pair has half the fingers of a device, each l + 0.38 um, plus 0.3 um
    assert round(fingers * (l + 0.38) + 0.3, 3) in widths(ota.Layout(NETLIST).draw(), 1, 3)
    assert round(fingers * (l + 1.38) + 0.3, 3) in widths(ota.Layout(longer).draw(), 1, 3)
    assert round(fingers * (l + 1.38) + 0.3, 3) not in widths(ota.Layout(NETLIST).draw(), 1, 3)


def test_capacitor_size_reaches_the_drawing(tmp_path):
    cm1, cm2 = size("XCM1P", "w"), size("XCM2P", "w")
    larger = edited(tmp_path, resized("XCM1P", cm1 + 4, "w", "l"), resized("XCM1N", cm1 + 4, "w", "l"))
    mim = ota.LAYER["MIM"][0]
    assert widths(ota.Layout(NETLIST).draw(), mim, 100) == {cm1, cm2}
    assert widths(ota.Layout(larger).draw(), mim, 100) == {round(cm1 + 4, 3), cm2}


def test_a_device_missing_from_the_placement_fails(tmp_path):
    added = edited(tmp_path, (".ends ota\n", "XNEW o1p eq o1n vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends ota\n"))
    with pytest.raises(ota.LayoutError, match="XNEW"):
        ota.Layout(added).draw()


def test_a_half_without_its_mirror_image_fails(tmp_path):
    lopsided = edited(tmp_path, resized("XM4", size("XM4", "w") + 2, "w"))
    with pytest.raises(ota.LayoutError, match="XM3 has no mirror image"):
        ota.Layout(lopsided).draw()


def test_a_unit_is_one_table_entry(tmp_path, monkeypatch):
    added = edited(tmp_path, ("XCM2P o2p", "XUP30 o2p n4p vref1 en4 en4b srcn6p srcp6p vdd vss ota_dfc_unit\n"
                                          "XUN30 o2n n4n vref1 en4 en4b srcn6n srcp6n vdd vss ota_dfc_unit\nXCM2P o2p"))
    with pytest.raises(ota.LayoutError, match="XUP30"):
        ota.Layout(added).draw()
    gates = len(flat(ota.Layout(NETLIST).draw()).get_polygons(layer=5, datatype=0))
    rows = list(ota.ROWS)
    rows[-1] = (rows[-1][0], rows[-1][1] + " XUP30")
    monkeypatch.setattr(ota, "ROWS", rows)
    # a unit a side, each of its devices a gate a finger and a head
    unit = ota.read_netlist(NETLIST)["ota_dfc_unit"]["devices"].values()
    per_unit = sum(int(device["params"]["ng"]) + 1 for device in unit)
    assert len(flat(ota.Layout(added).draw()).get_polygons(layer=5, datatype=0)) == gates + 2 * per_unit


def test_a_group_of_units_lies_side_by_side_in_one_row(tmp_path):
    # units 10 to 15 share stack 2; unit 12 moved to stack 3 splits it in its row
    split = edited(tmp_path, ("XUP12 o2p n4p vref1 vdd vss srcn2p srcp2p", "XUP12 o2p n4p vref1 vdd vss srcn3p srcp3p"),
                   ("XUN12 o2n n4n vref1 vdd vss srcn2n srcp2n", "XUN12 o2n n4n vref1 vdd vss srcn3n srcp3n"))
    with pytest.raises(ota.LayoutError, match="not side by side"):
        ota.Layout(split).draw()
    # unit 20, first in the last row, joined to stack 4 of the row before
    spread = edited(tmp_path, ("XUP20 o2p n4p vref1 en2 en2b srcn5p srcp5p", "XUP20 o2p n4p vref1 en2 en2b srcn4p srcp4p"),
                    ("XUN20 o2n n4n vref1 en2 en2b srcn5n srcp5n", "XUN20 o2n n4n vref1 en2 en2b srcn4n srcp4n"))
    with pytest.raises(ota.LayoutError, match="more than one row"):
        ota.Layout(spread).draw()


def test_halves_are_mirror_images():
    library = ota.Layout(NETLIST).draw()
    top = library.top_level()[0]
    halves = [reference for reference in top.references if reference.cell.name == "ota_half"]
    assert len(halves) == 2
    assert sorted((reference.x_reflection, round(reference.rotation, 6)) for reference in halves) == \
        [(False, 0.0), (True, round(3.141592653589793, 6))]


def test_drawn_layout_meets_its_own_rules():
    library = ota.Layout(NETLIST).draw()
    assert ota.measure(library) == []


def test_unit_rows_share_their_tie_strips():
    library = ota.Layout(NETLIST).draw()
    half = next(cell for cell in library.cells if cell.name == "ota_half")
    units = [row[1].split() for row in ota.ROWS if row[0] == "unit"]
    flipped = [reference for reference in half.references if reference.x_reflection]
    assert len(flipped) == sum(len(names) for names in units[1::2])

    # every strip runs from the axis; a shared one is drawn twice at one level
    strips = [polygon.bounding_box() for polygon in half.get_polygons(layer=1, datatype=0, depth=0)]
    levels = [round(low[1], 3) for low, high in strips if low[0] == 0 and round(high[1] - low[1], 3) == ota.TAP]
    assert len(levels) - len(set(levels)) == len(units) - 1
