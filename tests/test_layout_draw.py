import gdstk

from layout import draw


def library(*shapes):
    out = gdstk.Library("test", unit=1e-6, precision=1e-9)
    cell = out.new_cell("top")
    for layer, x0, y0, x1, y1 in shapes:
        draw.box(cell, layer, x0, y0, x1, y1)
    return out


def test_n_plus_only_in_a_well_needs_no_substrate_tie(capsys):
    found = library(("Activ", 0, 0, 30, 1), ("NWell", -1, -1, 31, 2))
    assert draw.measure(found) == []
    assert "every one in a well" in capsys.readouterr().out


def test_n_plus_outside_the_well_is_still_measured():
    # a 30 um strip 1 um from a tie at its left end: its last 11 um lie beyond reach
    found = library(("Activ", 0, 0, 30, 1), ("Activ", -2, 0, -1, 1), ("pSD", -2.1, -0.1, -0.9, 1.1),
                    ("NWell", 40, 0, 45, 5), ("Activ", 41, 1, 43, 2))
    failures = draw.measure(found)
    assert len(failures) == 1 and failures[0].startswith("LU.b: 11.0000 um2")
