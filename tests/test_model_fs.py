# ----------------------------------------------------------------------------
# test_model_fs.py   fast settle of the channel model
# ----------------------------------------------------------------------------
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import icarus_command, read_fit, verilator_command
from measure import model_fit as fit
from measure import model_fs
from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIT = CASES / "model_fit_tt.txt"
STEP = CASES / "model_fs_step.data"
SOURCES = [str(ROOT / "model/selkie_model.sv"), str(ROOT / "benches/model/fs_tb.sv")]
CODE = 13
FS_ON_S, RELEASE_S = 111e-6, 211e-6
STEP_S = 1e-6
LIMIT_MV = 2.0


def with_scalars(path, folder, **values):
    lines = [line for line in path.read_text().splitlines() if line.split()[0] not in values]
    lines += [f"{name} {value:.12g}" for name, value in values.items()]
    changed = folder / "fit.txt"
    changed.write_text("\n".join(lines) + "\n")
    return changed


def released(fit_path, code, elapsed):
    """OUT after release with SUM held: y = exp(u/U_T) relaxes linearly
    toward the stack's DC drop, with the stack's pole lifted by the loop's
    upper pole as the model has it. The upper pole, sampled at the model's
    step, lags that relaxation by a fixed time."""
    scalars, vtune, gate, current = read_fit(fit_path)
    ut, cf, leakage, v_s0 = scalars["ut"], scalars["cf"], scalars["i_leak"], scalars["v_s0"]
    forward = fit.interpolate_current(gate, current, vtune[code])
    pole_sum = 2 * math.pi * scalars["f_pole"]
    low = pole_sum * (1 - math.sqrt(1 - 4 * (forward - leakage) / (ut * cf) / pole_sum)) / 2
    cf_loop = cf * (1 - low / pole_sum)
    decay = math.exp(-(pole_sum - low) * STEP_S)
    lag = STEP_S * decay / (1 - decay)
    start = math.exp((scalars["reset_level"] + scalars["reset_residual"] - v_s0) / ut)
    final = forward / (forward - leakage)
    rate = (forward - leakage) / (ut * cf_loop)
    y = final + (start - final) * np.exp(-rate * (np.asarray(elapsed) - lag))
    return v_s0 + ut * np.log(y)


# ----------------------------------------------------------------------------
# Builds and runs
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    return icarus_command(tmp_path_factory.mktemp("icarus"), "fs_tb", SOURCES)


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    return verilator_command(tmp_path_factory.mktemp("verilator"), "fs_tb", SOURCES)


def run(command, folder, fit_path=FIT, stimulus=STEP, code=CODE):
    wave = folder / "fs.data"
    result = subprocess.run([*command, f"+selkie_params={fit_path}", f"+code={code}",
                             f"+stimulus={stimulus}", f"+out={wave}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return np.loadtxt(wave, skiprows=1)


# ----------------------------------------------------------------------------
# Reset and release
# ----------------------------------------------------------------------------
def test_both_simulators_agree_through_the_pulse(icarus, verilator, tmp_path):
    waves = {}
    for name, command in (("icarus", icarus), ("verilator", verilator)):
        folder = tmp_path / name
        folder.mkdir()
        waves[name] = run(command, folder)
    assert waves["icarus"].shape == waves["verilator"].shape
    assert len(waves["icarus"]) > 2000
    np.testing.assert_allclose(waves["icarus"], waves["verilator"], rtol=0, atol=1e-9)


def test_fs_high_holds_the_reset_level(verilator, tmp_path):
    wave = run(verilator, tmp_path)
    time, vout = wave[:, 0], wave[:, 1]
    level = read_fit(FIT)[0]["reset_level"]
    # the step has railed the output before FS rises
    assert vout[(time > FS_ON_S - 2e-6) & (time < FS_ON_S)].max() > level + 0.1
    held = (time > FS_ON_S + STEP_S) & (time < RELEASE_S)
    assert held.sum() > 90
    # printed to the nanovolt
    assert np.all(vout[held] == pytest.approx(level, abs=1e-9))


# The model releases at its first step after FS falls and relaxes over that
# whole step, so each printed value, half a step old, has relaxed from the
# moment FS fell.
@pytest.mark.parametrize("residual", [None, -0.01, 0.0])
def test_release_steps_by_the_fitted_residual(verilator, tmp_path, residual):
    fit_path = FIT if residual is None else with_scalars(FIT, tmp_path, reset_residual=residual)
    wave = run(verilator, tmp_path, fit_path)
    time, vout = wave[:, 0], wave[:, 1]
    after = time > RELEASE_S + 200e-6
    expected = released(fit_path, CODE, time[after] - STEP_S / 2 - RELEASE_S)
    np.testing.assert_allclose(vout[after], expected, rtol=0, atol=2e-6)


def test_stimulus_row_with_fs_neither_0_nor_1_stops_the_run(icarus, tmp_path):
    stimulus = tmp_path / "stimulus.data"
    stimulus.write_text("time vin fs\n0 0.3 0\n1e-4 0.3 2\n2e-4 0.3 0\n")
    result = subprocess.run([*icarus, f"+selkie_params={FIT}", f"+code={CODE}", f"+stimulus={stimulus}",
                             f"+out={tmp_path / 'fs.data'}"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "row 2 is not time, input and FS" in result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Fit and comparison on a transistor run
# ----------------------------------------------------------------------------
# The run is the tt transient of benches/model/fs.sp that the model bench
# made on the schematic channel, kept every microsecond and at its own time
# points for 40 us from the release, where IN answers the release. The
# residual is fitted by running the model as the bench does, and the
# comparison figure must pass the limit with the fit and fail it with the
# residual left out or doubled.
@pytest.fixture(scope="module")
def transistor_case(verilator, tmp_path_factory):
    folder = tmp_path_factory.mktemp("case")
    meta = model_fs.read_meta(CASES / "model_fs_tt.meta")
    time, out, v_in, v_fs = model_fs.read_transient(CASES / "model_fs_tt.data", meta)
    stimulus = folder / "stimulus.data"
    stimulus.write_text("\n".join(model_fs.stimulus_lines(time, v_in, v_fs, meta["vdd"])) + "\n")
    level = model_fs.reset_level(time, out, meta)

    def model(residual):
        fit_path = with_scalars(FIT, folder, reset_level=level, reset_residual=residual)
        wave = run(verilator, folder, fit_path, stimulus, meta["code"])
        return wave[:, 0], wave[:, 1]

    residual = model_fs.fit_residual(time, out, meta, level, model)
    return time, out, meta, residual, model


def test_fitted_model_meets_the_limit(transistor_case):
    time, out, meta, residual, model = transistor_case
    assert 0.005 < residual < 0.05
    assert model_fs.error_mv(time, out, *model(residual), meta) < LIMIT_MV


@pytest.mark.parametrize("factor", [0.0, 2.0])
def test_residual_left_out_or_doubled_fails_the_limit(transistor_case, factor):
    time, out, meta, residual, model = transistor_case
    assert model_fs.error_mv(time, out, *model(factor * residual), meta) > LIMIT_MV


def test_run_too_short_for_the_compared_times_fails(tmp_path):
    path = tmp_path / "fs.meta"
    path.write_text("code tstep tedge tfs tstop vstep vdd\n13 1e-4 1e-5 1e-4 1.5e-3 0.3 1.8\n")
    with pytest.raises(MeasurementError):
        model_fs.read_meta(path)
