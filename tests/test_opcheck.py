import pytest

from measure.opcheck import worst_difference_mv
from measure.wave import MeasureError, read

NODES = ["o1p", "o1n", "cm1"]


def test_worst_node_in_both_orders():
    op = {"o1p": 0.400, "o1n": 0.400, "cm1": 0.700}
    tran = {"o1p": 0.402, "o1n": 0.395, "cm1": 0.700}
    assert worst_difference_mv(op, tran, NODES) == (pytest.approx(5.0), "o1n")
    assert worst_difference_mv(tran, op, NODES) == (pytest.approx(5.0), "o1n")


def test_missing_or_garbled_operating_point_fails(tmp_path):
    tran = {"o1p": 0.4, "o1n": 0.4, "cm1": 0.7}
    with pytest.raises(MeasureError):
        worst_difference_mv({"o1p": 0.4, "o1n": 0.4}, tran, NODES)
    with pytest.raises(MeasureError):
        worst_difference_mv({"o1p": 0.4, "o1n": float("nan"), "cm1": 0.7}, tran, NODES)
    garbled = tmp_path / "op.txt"
    garbled.write_text(" v(o1p) v(o1n) v(cm1)\n 0.4 0.4\n 0.4 x 0.7\n")
    with pytest.raises(MeasureError):
        read(garbled)


def write_check(folder, op_lines, tran_rows):
    (folder / "hold_op.txt").write_text("".join(f"{line}\n" for line in op_lines))
    (folder / "hold_tran.txt").write_text("".join(f" {row}\n" for row in tran_rows))


def test_hold_check_reads_both_files(tmp_path):
    from measure.opcheck import hold_check

    write_check(tmp_path, ["v(o1p) = 4.000000e-01", "v(cm1) = 7.000000e-01"],
                ["time v(o1p) v(cm1)", "0 0.4 0.7", "1e-9 0.41 0.699", "2e-9 0.412 0.701"])
    assert hold_check(tmp_path) == (pytest.approx(12.0), "v(o1p)")


@pytest.mark.parametrize("op_line", ["v(o1p) = nan", "v(o1p) 0.4", "v(o1p) = x", "v(o2p) = 0.4"])
def test_hold_check_fails_on_a_garbled_operating_point(tmp_path, op_line):
    from measure.opcheck import hold_check

    write_check(tmp_path, [op_line], ["time v(o1p)", "0 0.4", "1e-9 0.4"])
    with pytest.raises(MeasureError):
        hold_check(tmp_path)
