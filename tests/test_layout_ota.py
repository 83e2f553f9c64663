import gdstk
import pytest

from layout import ota

NETLIST = ota.ROOT / "circuits" / "ota.spice"


def flat(library):
    return library.top_level()[0].copy("flat").flatten()


def widths(library, layer, height_below):
    boxes = [p.bounding_box() for p in flat(library).get_polygons(layer=layer, datatype=0)]
    return {round(b[1][0] - b[0][0], 3) for b in boxes if b[1][1] - b[0][1] < height_below}


def edited(tmp_path, *changes):
    text = NETLIST.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "ota.spice"
    path.write_text(text)
    return path


def test_netlist_sizes_reach_the_drawing(tmp_path):
    longer = edited(tmp_path, ("XM1 o1n inp tail1 vss sg13_lv_nmos w=20u l=1u ng=10", "XM1 o1n inp tail1 vss sg13_lv_nmos w=20u l=2u ng=10"),
                    ("XM2 o1p inn tail1 vss sg13_lv_nmos w=20u l=1u ng=10", "XM2 o1p inn tail1 vss sg13_lv_nmos w=20u l=2u ng=10"))
    # each quarter of the input pair has five fingers of l + 0.38 um, plus 0.3 um
    assert round(5 * 1.38 + 0.3, 3) in widths(ota.Layout(NETLIST).draw(), 1, 3)
    assert round(5 * 2.38 + 0.3, 3) in widths(ota.Layout(longer).draw(), 1, 3)
    assert round(5 * 2.38 + 0.3, 3) not in widths(ota.Layout(NETLIST).draw(), 1, 3)


def test_capacitor_size_reaches_the_drawing(tmp_path):
    larger = edited(tmp_path, ("XCM1P o1n outp cap_cmim w=25.8u l=25.8u", "XCM1P o1n outp cap_cmim w=30u l=30u"),
                    ("XCM1N o1p outn cap_cmim w=25.8u l=25.8u", "XCM1N o1p outn cap_cmim w=30u l=30u"))
    mim = ota.LAYER["MIM"][0]
    assert widths(ota.Layout(NETLIST).draw(), mim, 100) == {25.8, 14.1}
    assert widths(ota.Layout(larger).draw(), mim, 100) == {30.0, 14.1}


def test_a_device_missing_from_the_placement_fails(tmp_path):
    added = edited(tmp_path, (".ends ota\n", "XNEW o1p eq o1n vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends ota\n"))
    with pytest.raises(ota.LayoutError, match="XNEW"):
        ota.Layout(added).draw()


def test_a_half_without_its_mirror_image_fails(tmp_path):
    lopsided = edited(tmp_path, ("XM4 o1p cm1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4", "XM4 o1p cm1 vdd vdd sg13_lv_pmos w=32u l=1u ng=4"))
    with pytest.raises(ota.LayoutError, match="XM3 has no mirror image"):
        ota.Layout(lopsided).draw()


def test_a_unit_is_one_table_entry(tmp_path, monkeypatch):
    added = edited(tmp_path, ("XCM2P o2p", "XUP30 o2p n4p vref1 en4 en4b vdd vss ota_dfc_unit\n"
                                          "XUN30 o2n n4n vref1 en4 en4b vdd vss ota_dfc_unit\nXCM2P o2p"))
    with pytest.raises(ota.LayoutError, match="XUP30"):
        ota.Layout(added).draw()
    gates = len(flat(ota.Layout(NETLIST).draw()).get_polygons(layer=5, datatype=0))
    rows = list(ota.ROWS)
    rows[-1] = (rows[-1][0], rows[-1][1] + " XUP30")
    monkeypatch.setattr(ota, "ROWS", rows)
    # a unit a side: XSN, XMN and XMP have a gate and a head each, XSP two gates and a head
    assert len(flat(ota.Layout(added).draw()).get_polygons(layer=5, datatype=0)) == gates + 2 * (2 + 2 + 2 + 3)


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
