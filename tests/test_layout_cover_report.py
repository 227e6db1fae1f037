# ----------------------------------------------------------------------------
# test_layout_cover_report.py   metal cover over a small drawn stack
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import cover_report  # noqa: E402

DIFF, MET1, MET3 = (65, 20), (68, 20), (70, 20)


def stack(path, plate=None, strap=None, name="pseudores"):
    """A 4.79 by 1 um diffusion in a cell called name, placed at (10, 10), and
    metal boxes in the top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell(name)
    child.shapes(layout.layer(*DIFF)).insert(db.DBox(0, 0, 4.79, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(10, 10))))
    for layer, shape in ((MET3, plate), (MET1, strap)):
        if shape:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*shape))
    layout.write(str(path))
    return path


def test_plate_over_the_margin_is_full_cover(tmp_path):
    path = stack(tmp_path / "full.gds", plate=(5, 5, 19.79, 16))
    result = cover_report.cover(path)
    assert result["stack_cover_pct"] == pytest.approx(100.0)
    assert result["stack_plate_pct"] == pytest.approx(100.0)
    assert cover_report.main([str(path), "--min", "100"]) == 0


def test_half_covered_stack(tmp_path):
    # the plate stops at the diffusion's middle, a strap covers the rest of
    # the diffusion alone
    path = stack(tmp_path / "half.gds", plate=(0, 0, 12.395, 20), strap=(12.395, 10, 14.79, 11))
    result = cover_report.cover(path)
    assert result["stack_diffusion_cover_pct"] == pytest.approx(100.0)
    assert 40.0 < result["stack_plate_pct"] < 60.0
    assert result["stack_cover_pct"] < 100.0
    assert cover_report.main([str(path), "--min", "100"]) == 1


def test_missing_stack_cannot_pass(tmp_path):
    path = stack(tmp_path / "other.gds", plate=(5, 5, 19.79, 16), name="other")
    assert cover_report.main([str(path), "--min", "0"]) == 2
