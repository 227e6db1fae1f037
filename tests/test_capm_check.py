# ----------------------------------------------------------------------------
# test_capm_check.py   capm.10 query on small layouts
# ----------------------------------------------------------------------------
import subprocess
import sys
import tarfile
from io import BytesIO
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import capm_check  # noqa: E402

# the drawing that the review of the built front end read
REVIEWED = "dae61ce"


def write(path, shapes):
    """GDS with one top cell holding (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


CAP = (capm_check.CAPM, 0, 0, 20, 20)
DEVICE = [(capm_check.LOWER["diff"], 5, 5, 15, 8),
          (capm_check.LOWER["poly"], 9, 4, 10, 9),
          (capm_check.LOWER["li"], 5.5, 5.5, 7, 7.5),
          (capm_check.LOWER["met1"], 5.5, 5.5, 7, 7.5)]


def test_poly_straddling_a_capm_fails(tmp_path):
    path = write(tmp_path / "straddle.gds", [CAP, (capm_check.LOWER["poly"], 18, 5, 25, 6)])
    result = capm_check.check(path)
    assert result["straddling"]["poly"] == 1
    assert sum(result["straddling"].values()) == 1
    assert capm_check.main([str(path)]) == 1


@pytest.mark.parametrize("name", ["nwell", "diff", "tap", "li", "met1"])
def test_every_lower_layer_is_read(tmp_path, name):
    path = write(tmp_path / f"{name}.gds", [CAP, (capm_check.LOWER[name], -2, 5, 3, 6)])
    assert capm_check.check(path)["straddling"][name] == 1


def test_device_wholly_inside_a_capm_passes(tmp_path):
    path = write(tmp_path / "inside.gds", [CAP] + DEVICE)
    result = capm_check.check(path)
    assert sum(result["straddling"].values()) == 0
    assert result["under"] == {"nwell": 0, "diff": 1, "tap": 0, "poly": 1, "li": 1, "met1": 1}
    assert capm_check.main([str(path)]) == 0


def test_shapes_beside_a_capm_are_neither(tmp_path):
    path = write(tmp_path / "beside.gds", [CAP, (capm_check.LOWER["poly"], 20, 0, 25, 5)])
    result = capm_check.check(path)
    assert sum(result["straddling"].values()) == 0
    assert sum(result["under"].values()) == 0


def test_missing_or_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    assert capm_check.main([str(tmp_path / "missing.gds")]) == 1
    assert capm_check.main([str(garbled)]) == 1
    with pytest.raises(SystemExit):
        capm_check.main([])


def test_reviewed_channel_straddles(tmp_path):
    # The channel as drawn before this check existed: its Miller capacitor
    # crosses 12 poly, 5 li and 2 met1 shapes.
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", REVIEWED, "layout"],
                             capture_output=True, check=True).stdout
    with tarfile.open(fileobj=BytesIO(archive)) as tar:
        tar.extractall(tmp_path, filter="data")
    gds = tmp_path / "channel.gds"
    subprocess.run([sys.executable, str(tmp_path / "layout" / "channel.py"), str(gds)], check=True)
    result = capm_check.check(gds)
    assert {name: count for name, count in result["straddling"].items() if count} == \
        {"poly": 12, "li": 5, "met1": 2}
