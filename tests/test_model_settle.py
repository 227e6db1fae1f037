# ----------------------------------------------------------------------------
# test_model_settle.py   channel model settling in Icarus and Verilator
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import icarus_command, read_fit, verilator_command
from measure import model_fit as fit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIT = CASES / "model_fit_tt.txt"
SOURCES = [str(ROOT / "model/selkie_model.sv"), str(ROOT / "benches/model/settle_tb.sv")]
FIRST, SECOND = 13, 9
RELEASE_S, MOVE_S, PULSE_S = 10e-6, 20e-3, 40e-3


def settled(code):
    """Output DC of the model at code: V_S0 plus the stack's drop."""
    scalars, vtune, gate, current = read_fit(FIT)
    forward = fit.interpolate_current(gate, current, vtune[code])
    return scalars["v_s0"] + fit.stack_drop(forward, scalars["i_leak"], scalars["ut"])


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    return icarus_command(tmp_path_factory.mktemp("icarus"), "settle_tb", SOURCES)


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    return verilator_command(tmp_path_factory.mktemp("verilator"), "settle_tb", SOURCES)


def run(command, folder, *extra):
    wave = folder / "settle.data"
    result = subprocess.run([*command, f"+selkie_params={FIT}", f"+first={FIRST}", f"+second={SECOND}",
                             f"+out={wave}", *extra], capture_output=True, text=True, timeout=300)
    return result, wave


def test_both_simulators_settle_alike_on_an_unknown_then_known_code(icarus, verilator, tmp_path):
    waves = {}
    for name, command in (("icarus", icarus), ("verilator", verilator)):
        folder = tmp_path / name
        folder.mkdir()
        result, wave = run(command, folder)
        assert result.returncode == 0, result.stdout + result.stderr
        waves[name] = np.loadtxt(wave, skiprows=1)
    assert waves["icarus"].shape == waves["verilator"].shape
    assert len(waves["icarus"]) > 500
    np.testing.assert_allclose(waves["icarus"], waves["verilator"], rtol=0, atol=1e-9)

    time, vout = waves["icarus"][:, 0], waves["icarus"][:, 1]
    scalars = read_fit(FIT)[0]
    # held at V_S0 through reset, settled at the first code from release on
    assert np.all(vout[time < RELEASE_S] == pytest.approx(scalars["v_s0"], abs=1e-12))
    assert vout[(time > RELEASE_S) & (time < MOVE_S)] == pytest.approx(settled(FIRST), abs=2e-6)
    # the move to the second code is a slow transient, not a settling
    just_before = vout[(time > PULSE_S - 0.2e-3) & (time < PULSE_S)]
    assert np.all(np.abs(just_before - settled(SECOND)) > 1e-4)
    # a reset pulse settles at the code then present
    assert vout[time > PULSE_S + 0.1e-3] == pytest.approx(settled(SECOND), abs=2e-6)


def test_unknown_code_after_reset_stops_icarus(icarus, tmp_path):
    result, _ = run(icarus, tmp_path, "+unknown")
    assert result.returncode != 0
    assert "TUNE is xxxxx out of reset" in result.stdout + result.stderr
