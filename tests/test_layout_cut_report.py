# ----------------------------------------------------------------------------
# test_layout_cut_report.py   cut counts on small drawn connections
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import cut_report  # noqa: E402

MET1, MET2, VIA1 = (68, 20), (69, 20), (68, 44)
MET1_LABEL = (68, 5)


def joint(path, cuts, net="OUT"):
    """A met1 strap labelled net, joined to a met2 strap by a column of via1."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(*MET1)).insert(db.DBox(0, 0, 5, 1))
    cell.shapes(layout.layer(*MET2)).insert(db.DBox(4, 0, 4.5, 5))
    for index in range(cuts):
        y = 0.12 + index * 0.32
        cell.shapes(layout.layer(*VIA1)).insert(db.DBox(4.175, y, 4.325, y + 0.15))
    cell.shapes(layout.layer(*MET1_LABEL)).insert(db.DText(net, db.DTrans(db.DVector(1, 0.5))))
    layout.write(str(path))
    return path


def test_one_cut_fails(tmp_path):
    path = joint(tmp_path / "one.gds", 1)
    found = cut_report.connections(path, nets=["OUT"])
    assert found == {"OUT": [("via1", (4.25, 0.195), 1)]}
    assert cut_report.main([str(path), "--net", "OUT"]) == 1


def test_two_cuts_pass(tmp_path):
    path = joint(tmp_path / "two.gds", 2)
    found = cut_report.connections(path, nets=["OUT"])
    assert [count for _, _, count in found["OUT"]] == [2]
    assert cut_report.main([str(path), "--net", "OUT"]) == 0


def test_unlabelled_layout_cannot_pass(tmp_path):
    path = joint(tmp_path / "blank.gds", 2, net="X")
    assert cut_report.main([str(path)]) == 2


def test_a_net_left_unlabelled_cannot_pass(tmp_path):
    # SUM is asked for but only OUT is labelled
    path = joint(tmp_path / "out_only.gds", 2)
    assert cut_report.main([str(path)]) == 2


def test_resistor_body_splits_its_poly(tmp_path):
    # a poly strip with a res_high_po body in the middle and one licon at
    # each head, under li labelled A and B: the two heads are two nets
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(66, 20)).insert(db.DBox(0, 0, 0.69, 10))
    cell.shapes(layout.layer(66, 13)).insert(db.DBox(0, 2, 0.69, 8))
    for name, y in (("A", 0.5), ("B", 9.3)):
        cell.shapes(layout.layer(66, 44)).insert(db.DBox(0.26, y, 0.43, y + 0.17))
        cell.shapes(layout.layer(67, 20)).insert(db.DBox(0, y - 0.1, 0.69, y + 0.27))
        cell.shapes(layout.layer(67, 5)).insert(db.DText(name, db.DTrans(db.DVector(0.3, y))))
    path = tmp_path / "resistor.gds"
    layout.write(str(path))
    found = cut_report.connections(path, ["A", "B"])
    assert [count for _, _, count in found["A"]] == [1]
    assert [count for _, _, count in found["B"]] == [1]
