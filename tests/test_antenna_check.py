# ----------------------------------------------------------------------------
# test_antenna_check.py   reading Magic's antenna check
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from antenna_check import AntennaError, violations  # noqa: E402

FINISHED = "Running antenna checks.\nantennacheck finished.\n"
VIOLATION = ("Antenna violation detected at plane metal1\n"
             "Effective antenna ratio 1359.0 > limit 400\n")


def test_clean_log():
    assert violations("Extracting ota into ota.ext:\n" + FINISHED) == []


def test_violation_is_counted():
    assert len(violations(VIOLATION + FINISHED)) == 1


def test_log_that_never_finished_fails():
    with pytest.raises(AntennaError):
        violations("Running antenna checks.\n")


def test_command_fails_on_a_violation_and_on_a_missing_file(tmp_path):
    log = tmp_path / "antenna.log"
    log.write_text(VIOLATION + FINISHED)
    result = subprocess.run([sys.executable, str(ROOT / "layout/antenna_check.py"), "cell.gds",
                             "--log", str(log)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "antenna_violations_cell = 1" in result.stdout
    result = subprocess.run([sys.executable, str(ROOT / "layout/antenna_check.py"),
                             str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert result.returncode != 0
