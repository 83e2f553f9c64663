import pytest

from layout.merge_fingers import MergeError, merge, parse_mos

NETLIST = """* ota, extracted by Magic
.subckt ota a b c vdd vss
X0 a b c vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=1u pre_layout=0
X1 c b a vss sg13_lv_nmos ad=0.4p pd=2u as=0.5p ps=3u w=2u l=1u pre_layout=0
X2 a b c vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=0.5u pre_layout=0
X3 a c b vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=1u pre_layout=0
X4 a b c vdd sg13_lv_pmos ad=0.5p pd=3u as=0.4p ps=2u w=4u l=1u ng=2 pre_layout=0
X5 a b c vdd sg13_lv_pmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=1u pre_layout=0
X6 a vss cap_cmim l=10u w=10u
Cw0 a vss 1.5e-15
.ends ota
"""


def devices(text):
    return [parse_mos(line) for line in text.splitlines() if parse_mos(line)]


def test_parallel_fingers_merge_with_summed_areas():
    found = {device[0]: device for device in devices(merge(NETLIST))}
    assert sorted(found) == ["X0", "X2", "X3", "X4"]
    merged = found["X0"][6]
    assert float(merged["w"]) == pytest.approx(4e-6)
    assert merged["ng"] == "2"
    # X1 is the same finger with drain and source swapped: its source junction lies on a
    assert float(merged["ad"]) == pytest.approx(1.0e-12)
    assert float(merged["as"]) == pytest.approx(0.8e-12)
    assert float(merged["pd"]) == pytest.approx(6e-6)
    assert float(merged["ps"]) == pytest.approx(4e-6)


def test_junctions_follow_their_nets_in_either_order():
    # the same two fingers, the swapped one first: the merged device takes its drain on c
    text = """.subckt ota a b c vss
X1 c b a vss sg13_lv_nmos ad=0.4p pd=2u as=0.5p ps=3u w=2u l=1u
X0 a b c vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=1u
.ends ota
"""
    (merged,) = devices(merge(text))
    assert (merged[0], merged[1], merged[3]) == ("X1", "c", "a")
    assert float(merged[6]["ad"]) == pytest.approx(0.8e-12)
    assert float(merged[6]["as"]) == pytest.approx(1.0e-12)
    assert float(merged[6]["pd"]) == pytest.approx(4e-6)


def test_multi_finger_instance_merges_by_finger_width():
    pmos = {device[0]: device for device in devices(merge(NETLIST))}["X4"][6]
    assert pmos["ng"] == "3"
    assert float(pmos["w"]) == pytest.approx(6e-6)


def test_other_lines_pass_through():
    text = merge(NETLIST)
    assert "X6 a vss cap_cmim l=10u w=10u" in text
    assert "Cw0 a vss 1.5e-15" in text
    assert text.count(".subckt") == 1 and text.count(".ends") == 1


def test_garbled_or_empty_netlist_fails():
    with pytest.raises(MergeError):
        merge(NETLIST.replace("w=2u l=0.5u", "w=2x l=0.5u"))
    with pytest.raises(MergeError):
        merge(NETLIST.replace(" l=1u ng=2", " ng=2"))
    with pytest.raises(MergeError):
        merge("X0 a b c vss sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(MergeError):
        merge(".subckt ota a vss\nCw0 a vss 1f\n.ends\n")
