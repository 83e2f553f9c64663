import gdstk
import pytest

from layout import draw, fa_caps

import netlists

NETLIST = fa_caps.ROOT / "circuits" / "fa_caps.spice"


def flat(library):
    return library.top_level()[0].copy("flat").flatten()


def boxes(library, layer):
    return sorted(tuple(round(value, 3) for corner in polygon.bounding_box() for value in corner)
                  for polygon in flat(library).get_polygons(layer=fa_caps.LAYER[layer][0], datatype=0))


def edited(tmp_path, *changes):
    return netlists.edited(NETLIST, tmp_path, *changes)


def labels(library):
    return {label.text: (round(label.origin[0], 3), round(label.origin[1], 3), label.layer)
            for label in library.top_level()[0].labels}


def test_drawn_layout_meets_its_own_rules():
    assert fa_caps.measure(fa_caps.Layout(NETLIST).draw()) == []


def test_sizes_reach_the_drawing(tmp_path):
    assert boxes(fa_caps.Layout(NETLIST).draw(), "MIM") == [(-27.3, 0, -1.5, 25.8), (1.5, 0, 27.3, 25.8)]
    larger = edited(tmp_path, ("XCSP sump platep cap_cmim w=25.8u l=25.8u", "XCSP sump platep cap_cmim w=30u l=20u"),
                    ("XCSN sumn platen cap_cmim w=25.8u l=25.8u", "XCSN sumn platen cap_cmim w=30u l=20u"))
    assert boxes(fa_caps.Layout(larger).draw(), "MIM") == [(-31.5, 0, -1.5, 20), (1.5, 0, 31.5, 20)]

    # eight fingers of 0.13 um at a 0.51 um pitch, then four of 0.5 um at 0.88 um
    active = {box[2] - box[0] for box in boxes(fa_caps.Layout(NETLIST).draw(), "Activ")}
    assert 4.38 in active
    fewer = edited(tmp_path, ("w=40u l=0.13u ng=8", "w=20u l=0.5u ng=4"))
    active = {round(box[2] - box[0], 3) for box in boxes(fa_caps.Layout(fewer).draw(), "Activ")}
    assert 3.82 in active and 4.38 not in active


def test_halves_are_mirror_images():
    library = fa_caps.Layout(NETLIST).draw()
    top = library.top_level()[0]
    assert sorted((reference.x_reflection, round(reference.rotation, 6)) for reference in top.references) == \
        [(False, 0.0), (True, round(3.141592653589793, 6))]
    for layer in ("Activ", "GatPoly", "Metal1", "Metal3", "Metal5", "TopMetal1", "MIM"):
        shapes = boxes(library, layer)
        assert shapes == sorted((-x1, y0, -x0, y1) for x0, y0, x1, y1 in shapes), layer


def test_pins_are_the_ports_each_side_on_its_own_half():
    found = labels(fa_caps.Layout(NETLIST).draw())
    assert set(found) == {"sump", "sumn", "platep", "platen", "vcmi", "p1ab", "vss"}
    assert found["sump"][0] > 0 and found["sumn"][0] == -found["sump"][0]
    assert found["platep"][0] > 0 and found["platen"][0] == -found["platep"][0]
    assert found["platep"][2] == fa_caps.LAYER["Metal5"][0]
    assert {found[net][0] for net in ("vcmi", "p1ab", "vss")} == {0}


def test_the_gate_lies_above_the_vcmi_bar_and_the_summing_node_below_it():
    library = fa_caps.Layout(NETLIST).draw()
    found = labels(library)
    # the reset's Metal2 bars on the p side: summing node lowest, vcmi above it
    bars = [box for box in boxes(library, "Metal2") if box[0] > 0 and box[2] - box[0] > 3]
    levels = sorted({(box[1] + box[3]) / 2 for box in bars})
    assert len(levels) == 2
    assert found["sump"][1] < levels[0] < levels[1] < found["p1ab"][1] < found["vcmi"][1]


def test_a_capacitor_turned_round_fails(tmp_path):
    turned = edited(tmp_path, ("XCSP sump platep", "XCSP platep sump"), ("XCSN sumn platen", "XCSN platen sumn"))
    with pytest.raises(fa_caps.LayoutError, match="bottom plate"):
        fa_caps.Layout(turned)


def test_a_side_without_its_mirror_image_fails(tmp_path):
    lopsided = edited(tmp_path, ("XCSN sumn platen cap_cmim w=25.8u", "XCSN sumn platen cap_cmim w=26u"))
    with pytest.raises(fa_caps.LayoutError, match="not mirror images"):
        fa_caps.Layout(lopsided)
    lopsided = edited(tmp_path, ("XRSN sumn p1ab vcmi vcmi sg13_lv_pmos w=40u", "XRSN sumn p1ab vcmi vcmi sg13_lv_pmos w=30u"))
    with pytest.raises(fa_caps.LayoutError, match="not mirror images"):
        fa_caps.Layout(lopsided)


@pytest.mark.parametrize("change, message", [
    ((".ends fa_caps", "XEXTRA sump vss cparasitic c=1f\n.ends fa_caps"), "XEXTRA"),
    (("XRSN sumn p1ab vcmi vcmi sg13_lv_pmos w=40u l=0.13u ng=8  ; as XRSP\n", ""), "not two of each"),
    (("XRSP sump p1ab vcmi vcmi sg13_lv_pmos", "XRSP sump p1ab vcmi vss sg13_lv_pmos"), "not mirror images|well"),
])
def test_a_netlist_it_cannot_draw_fails(tmp_path, change, message):
    path = edited(tmp_path, change)
    with pytest.raises(fa_caps.LayoutError, match=message):
        fa_caps.Layout(path)


def test_nmos_resets_are_refused(tmp_path):
    nmos = edited(tmp_path, ("XRSP sump p1ab vcmi vcmi sg13_lv_pmos", "XRSP sump p1ab vcmi vcmi sg13_lv_nmos"),
                  ("XRSN sumn p1ab vcmi vcmi sg13_lv_pmos", "XRSN sumn p1ab vcmi vcmi sg13_lv_nmos"))
    with pytest.raises(fa_caps.LayoutError, match="PMOS"):
        fa_caps.Layout(nmos)


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(fa_caps.LayoutError, match="no subcircuit fa_caps"):
        fa_caps.Layout(path)


def test_script_writes_no_file_on_a_violation(tmp_path, monkeypatch):
    out = tmp_path / "fa_caps.gds"
    monkeypatch.setattr("sys.argv", ["fa_caps.py", "--out", str(out)])
    assert fa_caps.main() == 0 and out.is_file()
    assert gdstk.read_gds(out).top_level()[0].name == "fa_caps"
    monkeypatch.setattr(draw, "measure", lambda library: ["Metal5: space 0.2 um"])
    assert fa_caps.main() == 1 and not out.exists()
