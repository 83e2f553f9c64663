import pytest

from layout import symmetry

CASES = symmetry.Path(__file__).parent / "cases"
FF = 1e-15


@pytest.fixture
def pairs():
    return symmetry.couplings((CASES / "symmetry_ota.spice").read_text())


def test_totals_per_side(pairs):
    # o1p: 12 to ground (10 + 2), 1.5 to eq, 3 to outn, 1 to o1n; o1n: 8, 0.5, 2 and 1
    assert [value / FF for value in symmetry.totals(pairs, "o1p")] == pytest.approx([17.5, 12.0, 5.5])
    assert [value / FF for value in symmetry.totals(pairs, "o1n")] == pytest.approx([11.5, 8.0, 3.5])
    assert [value / FF for value in symmetry.totals(pairs, "o2n")] == pytest.approx([20.0, 20.0, 0.0])


def test_side_table_keeps_p_first(pairs):
    p, n, figures = symmetry.side_table(pairs)[0]
    assert (p, n) == ("o1p", "o1n")
    assert [value / FF for pair in figures for value in pair] == pytest.approx([17.5, 11.5, 12.0, 8.0, 5.5, 3.5])


def test_couplings_into_each_side(pairs):
    rows = {left: (right, a / FF, b / FF) for left, right, a, b in symmetry.coupling_table(pairs)}
    assert rows["eq > o1p"] == ("eq > o1n", pytest.approx(1.5), pytest.approx(0.5))
    # an output meets the other side through its mirror image
    assert rows["outn > o1p"] == ("outp > o1n", pytest.approx(3.0), pytest.approx(2.0))
    assert rows["outp > o1p"] == ("outn > o1n", pytest.approx(0.0), pytest.approx(0.0))
    assert rows["itail1 > inp"] == ("itail1 > inn", pytest.approx(0.0), pytest.approx(4.0))


def test_report_prints_the_differences(pairs):
    text = symmetry.report(pairs)
    assert "eq > o1p        eq > o1n           1.500   0.500    1.000" in text
    assert "itail1 > inp    itail1 > inn       0.000   4.000   -4.000" in text


@pytest.mark.parametrize("text", ["", "* no subcircuit\nC1 a b 1f\n", ".subckt ota a b\nX1 a b c d m\n.ends ota\n",
                                  ".subckt ota a b\nC1 a b 1x\n.ends ota\n", ".subckt ota a b\nC1 a b -1f\n.ends ota\n"])
def test_unreadable_netlists_fail(text):
    with pytest.raises(symmetry.ExtractionError):
        symmetry.couplings(text)


def test_garbled_file_fails():
    with pytest.raises(symmetry.ExtractionError, match="line 4"):
        symmetry.couplings((CASES / "symmetry_garbled.spice").read_text())


def test_missing_file_stops_the_report(tmp_path):
    with pytest.raises(SystemExit) as stop:
        symmetry.main(["symmetry.py", str(tmp_path / "ota.spice")])
    assert stop.value.code != 0


def test_report_fails_on_a_netlist_without_the_otas_nodes(pairs):
    # an extraction of another cell, with no o2n at all, must not print zeros for it
    lacking = {key: value for key, value in pairs.items() if "o2n" not in key}
    with pytest.raises(symmetry.ExtractionError, match="o2n"):
        symmetry.report(lacking)
