import pytest

from layout import ota

NETLIST = ota.ROOT / "circuits" / "ota.spice"


def activ_width(library, x0, x1):
    cell = library.top_level()[0]
    boxes = [p.bounding_box() for p in cell.get_polygons(depth=0, layer=1, datatype=0)]
    return sorted(round(b[1][0] - b[0][0], 3) for b in boxes if x0 <= b[0][0] < x1 and b[1][1] - b[0][1] < 3)


def test_netlist_sizes_reach_the_drawing(tmp_path):
    text = NETLIST.read_text()
    wider = tmp_path / "ota.spice"
    wider.write_text(text.replace("XM1 o1n inp tail1 vss sg13_lv_nmos w=20u l=1u ng=10",
                                  "XM1 o1n inp tail1 vss sg13_lv_nmos w=20u l=2u ng=10"))
    assert wider.read_text() != text
    first = ota.Layout(NETLIST).draw()
    second = ota.Layout(wider).draw()
    # the bottom row holds a dummy, XM1:0/2, XM2:0/2 and a dummy; five fingers of l + 0.38 um, plus 0.3 um
    assert round(5 * 1.38 + 0.3, 3) in activ_width(first, 0, 20)
    assert round(5 * 2.38 + 0.3, 3) in activ_width(second, 0, 30)
    assert round(5 * 2.38 + 0.3, 3) not in activ_width(first, 0, 30)


def test_a_device_missing_from_the_placement_fails(tmp_path):
    added = tmp_path / "ota.spice"
    added.write_text(NETLIST.read_text().replace(".ends ota\n", "XNEW o1p eq o1n vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends ota\n"))
    with pytest.raises(ota.LayoutError, match="XNEW"):
        ota.Layout(added).draw()


def test_drawn_layout_meets_its_own_rules():
    library = ota.Layout(NETLIST).draw()
    assert ota.measure(library) == []
