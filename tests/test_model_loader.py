# ----------------------------------------------------------------------------
# test_model_loader.py   fit file checks of the real-number model
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loader")
    built = {}
    for top in ("mux_tb", "settle_tb"):
        built[top] = folder / f"{top}.vvp"
        subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(built[top]),
                        str(ROOT / "model/selkie_model.sv"), str(ROOT / f"benches/model/{top}.sv")],
                       check=True, capture_output=True)
    return built


def run(benches, top, fit, folder):
    if top == "mux_tb":
        arguments = ["+tclk=1041.67", "+tfirst=1000", "+tstop=2000", "+level0=0.45", "+level1=0.85",
                     "+level2=0.45", "+level3=0.65"]
    else:
        arguments = ["+first=13", "+second=9"]
    return subprocess.run(["vvp", "-n", str(benches[top]), f"+selkie_params={fit}",
                           f"+out={folder / 'wave.data'}", *arguments],
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("top", ["mux_tb", "settle_tb"])
def test_complete_file_loads(benches, tmp_path, top):
    result = run(benches, top, CASES / "model_fit_tt.txt", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FATAL" not in result.stdout + result.stderr


# Each damaged file must stop the run and name the key at fault.
@pytest.mark.parametrize("case, message", [
    ("model_fit_twice.txt", "key ut appears 2 times"),
    ("model_fit_missing.txt", "key mux_tau_fall appears 0 times"),
    ("model_fit_negative.txt", "key cin is -"),
    ("model_fit_unknown.txt", "unknown key rail_mid"),
    ("model_fit_garbled.txt", "key f_pole is not one key and one number"),
    ("model_fit_zero_tau.txt", "key mux_tau_rise is 0"),
    ("model_fit_no_residual.txt", "key reset_residual appears 0 times"),
    ("model_fit_reset_level.txt", "key reset_level (1.5) must lie between the rails"),
])
@pytest.mark.parametrize("top", ["mux_tb", "settle_tb"])
def test_damaged_file_stops_the_run(benches, tmp_path, top, case, message):
    result = run(benches, top, CASES / case, tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    assert "FATAL" in output
    assert message in output


def test_missing_file_stops_the_run(benches, tmp_path):
    result = run(benches, "settle_tb", tmp_path / "none.txt", tmp_path)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr
