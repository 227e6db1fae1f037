# ----------------------------------------------------------------------------
# test_model_mux.py   multiplexer fit and its window comparison
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import mux_fit
from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIMIT_MV = 6.0

TCLK = 1.041667e-6
STOP = 1e-6 + 25 * TCLK
FIT_META = [dict(tclk=TCLK, tfirst=1e-6, tstop=STOP, level0=0.45, level1=0.95, level2=0.25, level3=0.70),
            dict(tclk=TCLK, tfirst=1e-6, tstop=STOP, level0=1.32, level1=0.55, level2=0.95, level3=0.40)]
KNOWN = {"mux_delay_rise": 40e-9, "mux_tau_rise": 150e-9, "mux_tau_fall": 220e-9,
         "mux_slew_rise": 0.6e6, "mux_slew_fall": 0.65e6, "mux_hold": -0.02, "mux_hold_gain": 0.075,
         "mux_hold_curve": 0.1, "mux_hold_cube": -0.08}


# ----------------------------------------------------------------------------
# Synthetic transients
# ----------------------------------------------------------------------------
def muxout_wave(meta, parameters, time):
    """MUXOUT with each gate's level and the held level in each dead phase."""
    level = mux_fit.levels(meta)
    wave = np.full(time.shape, level[0])
    for channel in range(mux_fit.CHANNELS):
        wave[time >= mux_fit.opened(meta, channel)] = mux_fit.held(level[channel], parameters)
        if channel + 1 < mux_fit.CHANNELS:
            wave[time >= mux_fit.closed(meta, channel + 1)] = level[channel + 1]
    return wave


def synthetic(parameters, meta):
    time = np.arange(0.0, meta["tstop"] + 1e-12, 2e-9)
    order = [parameters[name] for name in mux_fit.PARAMETERS]
    return time, mux_fit.response(order, meta, parameters, time), muxout_wave(meta, parameters, time), meta


def test_fit_recovers_known_transients():
    found = mux_fit.fit_transients([synthetic(KNOWN, meta) for meta in FIT_META])
    for name in ("mux_tau_rise", "mux_tau_fall", "mux_slew_rise", "mux_slew_fall"):
        assert found[name] == pytest.approx(KNOWN[name], rel=0.03), name
    assert found["mux_delay_rise"] == pytest.approx(KNOWN["mux_delay_rise"], abs=3e-9)
    for name in mux_fit.HOLD:
        assert found[name] == pytest.approx(KNOWN[name], rel=0.01, abs=1e-6), name


@pytest.mark.parametrize("name", ["mux_tau_rise", "mux_tau_fall", "mux_slew_rise", "mux_slew_fall",
                                  "mux_delay_rise"])
def test_fit_sees_a_factor_of_two(name):
    doubled = dict(KNOWN, **{name: 2 * KNOWN[name]})
    found = mux_fit.fit_transients([synthetic(doubled, meta) for meta in FIT_META])
    assert found[name] == pytest.approx(2 * KNOWN[name], rel=0.05)


def test_held_charge_needs_a_spread_of_levels():
    flat = dict(FIT_META[0], level0=0.6, level1=0.62, level2=0.6, level3=0.61)
    time, _, muxout, _ = synthetic(KNOWN, flat)
    with pytest.raises(MeasurementError):
        mux_fit.fit_hold(mux_fit.hold_steps(time, muxout, flat) * 2)


def test_held_charge_needs_enough_dead_phases():
    time, _, muxout, meta = synthetic(KNOWN, FIT_META[0])
    with pytest.raises(MeasurementError):
        mux_fit.fit_hold(mux_fit.hold_steps(time, muxout, meta))


# ----------------------------------------------------------------------------
# Window comparison
# ----------------------------------------------------------------------------
def test_window_error_is_the_worst_window_rms_either_sign():
    time = np.linspace(0.0, 10e-6, 10001)
    reference = np.zeros_like(time)
    windows = [(1e-6, 2e-6), (6e-6, 7e-6)]
    for first_mv, second_mv in ((3.0, -7.0), (-7.0, 3.0)):
        model = np.where(time < 4e-6, first_mv, second_mv) * 1e-3
        assert mux_fit.window_error_mv(time, reference, time, model, windows) == pytest.approx(7.0)


def test_window_error_is_an_rms():
    # a 4 mV square wave over half of a window reads 4 / sqrt(2) mV
    time = np.linspace(0.0, 4e-6, 40001)
    model = np.where((time >= 1e-6) & (time < 1.5e-6), 4e-3, 0.0)
    error = mux_fit.window_error_mv(time, np.zeros_like(time), time, model, [(1e-6, 2e-6)], step_s=1e-9)
    assert error == pytest.approx(4 / np.sqrt(2), rel=0.01)


def test_window_error_refuses_a_run_that_stops_early():
    time = np.linspace(0.0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        mux_fit.window_error_mv(time, time, time[:500], time[:500], [(6e-6, 8e-6)])


def test_windows_follow_each_enable_and_each_dead_phase():
    meta = FIT_META[0]
    windows = mux_fit.compare_windows(meta)
    assert len(windows) == 3 + 4
    assert (mux_fit.closed(meta, 1) + 0.1e-6, mux_fit.closed(meta, 1) + 2e-6) in windows
    assert any(start == mux_fit.opened(meta, 3) for start, _ in windows)


def test_perturbations_change_one_parameter_each_way():
    found = list(mux_fit.perturbations(KNOWN))
    assert len(found) == 2 * len(mux_fit.FITTED)
    for name, factor, changed in found:
        assert changed[name] == pytest.approx(KNOWN[name] * factor)
        assert all(changed[other] == KNOWN[other] for other in KNOWN if other != name)


# ----------------------------------------------------------------------------
# Overshoot
# ----------------------------------------------------------------------------
def test_overshoot_of_a_rising_slot():
    meta = FIT_META[0]
    time = np.arange(0.0, meta["tstop"], 2e-9)
    out = muxout_wave(meta, dict.fromkeys(mux_fit.HOLD, 0.0), time)
    start = mux_fit.closed(meta, 1)
    bump = (time > start + 1e-6) & (time < start + 1.2e-6)
    out[bump] += 3e-3
    assert mux_fit.overshoot_mv(time, out, meta) == pytest.approx(3.0)
    # the same bump on a falling slot is no overshoot
    out[bump] -= 3e-3
    start = mux_fit.closed(meta, 2)
    out[(time > start + 1e-6) & (time < start + 1.2e-6)] += 3e-3
    assert mux_fit.overshoot_mv(time, out, meta) == pytest.approx(0.0, abs=1e-9)


def test_overshoot_needs_a_rising_slot():
    meta = dict(FIT_META[0], level0=1.0, level1=0.9, level2=0.8, level3=0.7)
    time = np.arange(0.0, meta["tstop"], 2e-9)
    with pytest.raises(MeasurementError):
        mux_fit.overshoot_mv(time, np.full(time.shape, 0.7), meta)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def test_missing_transient_fails(tmp_path):
    with pytest.raises(MeasurementError):
        mux_fit.read_transient(tmp_path / "mux.data", STOP)


def test_garbled_transient_fails():
    with pytest.raises(MeasurementError):
        mux_fit.read_transient(CASES / "model_mux_garbled.data", STOP)


def test_cut_transient_fails():
    meta = mux_fit.read_meta(CASES / "model_mux_fit0_tt.meta")
    with pytest.raises(MeasurementError):
        mux_fit.read_transient(CASES / "model_mux_cut.data", meta["tstop"])


def test_meta_that_stops_early_fails(tmp_path):
    path = tmp_path / "mux.meta"
    path.write_text(" ".join(mux_fit.META_NAMES) + "\n1.04e-6 1e-6 20e-6 0.45 0.85 0.45 0.65\n")
    with pytest.raises(MeasurementError):
        mux_fit.read_meta(path)


def test_fit_file_value_is_replaced_once(tmp_path):
    sys.path.insert(0, str(ROOT))
    from measure.model_bench import replace_scalars
    text = (CASES / "model_fit_tt.txt").read_text()
    changed = replace_scalars(text, {"mux_hold": 0.5})
    assert "mux_hold 0.5\n" in changed
    with pytest.raises(MeasurementError):
        replace_scalars(text, {"mux_delay": 1e-9})


# ----------------------------------------------------------------------------
# Model against the transistors' transients
# ----------------------------------------------------------------------------
# The transients are the tt runs of the mux4 and outbuf deck that the model
# bench makes on the extracted blocks, two at the fit's levels and one at
# levels that the fit never reads, kept every 10 ns. The model itself (selkie_mux in Icarus) is run on
# the fit and on the fit with one parameter doubled or halved, which the
# window figure must catch.
CASE_NAMES = ["model_mux_fit0_tt", "model_mux_fit1_tt", "model_mux_compare_tt"]


@pytest.fixture(scope="module")
def transistor_cases():
    runs = []
    for name in CASE_NAMES:
        meta = mux_fit.read_meta(CASES / f"{name}.meta")
        runs.append((*mux_fit.read_transient(CASES / f"{name}.data", meta["tstop"]), meta))
    return runs, mux_fit.fit_transients(runs[:2])


@pytest.fixture(scope="module")
def mux_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mux_tb")
    binary = folder / "mux_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "mux_tb", "-o", str(binary),
                    str(ROOT / "model/selkie_model.sv"), str(ROOT / "benches/model/mux_tb.sv")],
                   check=True, capture_output=True)
    return binary


def fit_file(parameters, folder):
    lines = [line for line in (CASES / "model_fit_tt.txt").read_text().splitlines()
             if line.split()[0] not in parameters]
    lines += [f"{name} {value:.12g}" for name, value in parameters.items()]
    path = folder / "fit.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_model(binary, fit_path, meta, folder):
    wave = folder / "model.data"
    subprocess.run(["vvp", "-n", str(binary), f"+selkie_params={fit_path}",
                    f"+tclk={meta['tclk'] * 1e9:.9g}", f"+tfirst={meta['tfirst'] * 1e9:.9g}",
                    f"+tstop={meta['tstop'] * 1e9:.9g}",
                    *(f"+level{k}={level:.9g}" for k, level in enumerate(mux_fit.levels(meta))),
                    f"+out={wave}"], check=True, capture_output=True)
    return np.loadtxt(wave, skiprows=1)


def model_error(binary, runs, parameters, folder):
    fit_path = fit_file(parameters, folder)
    worst = 0.0
    for time, out, _, meta in runs:
        model = run_model(binary, fit_path, meta, folder)
        worst = max(worst, mux_fit.window_error_mv(time, out, model[:, 0], model[:, 1],
                                                   mux_fit.compare_windows(meta)))
    return worst


def test_fitted_model_meets_the_limit(transistor_cases, mux_binary, tmp_path):
    runs, fitted = transistor_cases
    assert model_error(mux_binary, runs, fitted, tmp_path) < LIMIT_MV


@pytest.mark.parametrize("name", mux_fit.FITTED)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_one_parameter_off_by_two_fails_the_limit(transistor_cases, mux_binary, tmp_path, name, factor):
    runs, fitted = transistor_cases
    perturbed = dict(fitted, **{name: fitted[name] * factor})
    assert model_error(mux_binary, runs, perturbed, tmp_path) > LIMIT_MV


def test_long_delay_at_a_fine_step(mux_binary, tmp_path):
    # 500 ns is 500 steps of the testbench's 1 ns: OUT must hold its level
    # until then after the enable rises and then head for the new one
    meta = FIT_META[0]
    fitted = dict(KNOWN, mux_delay_rise=500e-9)
    model = run_model(mux_binary, fit_file(fitted, tmp_path), meta, tmp_path)
    time, out = model[:, 0], model[:, 1]
    start = mux_fit.closed(meta, 1)
    before = float(np.interp(start - 10e-9, time, out))
    assert float(np.interp(start + 480e-9, time, out)) == pytest.approx(before, abs=1e-4)
    assert float(np.interp(start + 700e-9, time, out)) > before + 0.05
