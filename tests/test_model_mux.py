# ----------------------------------------------------------------------------
# test_model_mux.py   multiplexer fit and its comparison figure
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import mux_fit
from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIMIT_MV = 20.0

META = {"tclk": 1.041667e-6, "tfirst": 1e-6, "tstop": 1e-6 + 25 * 1.041667e-6,
        "level0": 0.45, "level1": 0.85, "level2": 0.45, "level3": 0.65}
KNOWN = {"mux_delay": 20e-9, "mux_tau_rise": 110e-9, "mux_tau_fall": 180e-9,
         "mux_slew_rise": 0.6e6, "mux_slew_fall": 0.75e6, "mux_hold": -0.03, "mux_hold_gain": 0.036}


# ----------------------------------------------------------------------------
# Synthetic transient
# ----------------------------------------------------------------------------
def muxout_wave(meta, hold, gain, time):
    """MUXOUT with each gate's level and the held level in each dead phase."""
    level = mux_fit.levels(meta)
    wave = np.full(time.shape, level[0])
    for channel in range(mux_fit.CHANNELS):
        start = mux_fit.opened(meta, channel)
        wave[time >= start] = level[channel] + hold + gain * level[channel]
        if channel + 1 < mux_fit.CHANNELS:
            wave[time >= mux_fit.closed(meta, channel + 1)] = level[channel + 1]
    return wave


def synthetic(parameters, meta=META):
    time = np.arange(0.0, meta["tstop"] + 1e-12, 2e-9)
    order = [parameters[name] for name in mux_fit.PARAMETERS]
    out = mux_fit.response(order, meta, parameters["mux_hold"], parameters["mux_hold_gain"], time)
    return time, out, muxout_wave(meta, parameters["mux_hold"], parameters["mux_hold_gain"], time)


def test_fit_recovers_a_known_transient():
    time, out, muxout = synthetic(KNOWN)
    found = mux_fit.fit_transient(time, out, muxout, META)
    for name in ("mux_tau_rise", "mux_tau_fall", "mux_slew_rise", "mux_slew_fall"):
        assert found[name] == pytest.approx(KNOWN[name], rel=0.03), name
    assert found["mux_delay"] == pytest.approx(KNOWN["mux_delay"], abs=3e-9)
    assert found["mux_hold"] == pytest.approx(KNOWN["mux_hold"], rel=0.01)
    assert found["mux_hold_gain"] == pytest.approx(KNOWN["mux_hold_gain"], rel=0.01)


@pytest.mark.parametrize("name", ["mux_tau_rise", "mux_tau_fall", "mux_slew_rise", "mux_slew_fall"])
def test_fit_sees_a_factor_of_two(name):
    doubled = dict(KNOWN, **{name: 2 * KNOWN[name]})
    found = mux_fit.fit_transient(*synthetic(doubled), META)
    assert found[name] == pytest.approx(2 * KNOWN[name], rel=0.03)


def test_first_order_step_without_slewing():
    # slew rates far above any step over the time constant leave a plain
    # exponential, whose time constants the fit must still find
    fast = dict(KNOWN, mux_slew_rise=1e8, mux_slew_fall=1e8)
    found = mux_fit.fit_transient(*synthetic(fast), META)
    assert found["mux_tau_rise"] == pytest.approx(KNOWN["mux_tau_rise"], rel=0.03)
    assert found["mux_tau_fall"] == pytest.approx(KNOWN["mux_tau_fall"], rel=0.03)


def test_held_charge_needs_a_spread_of_levels():
    flat = dict(META, level0=0.6, level1=0.62, level2=0.6, level3=0.61)
    time, _, muxout = synthetic(KNOWN, flat)
    with pytest.raises(MeasurementError):
        mux_fit.fit_hold(mux_fit.hold_steps(time, muxout, flat))


# ----------------------------------------------------------------------------
# Comparison figure
# ----------------------------------------------------------------------------
def test_comparison_is_the_largest_difference_either_sign():
    time = np.linspace(0.0, 10e-6, 1001)
    reference = np.zeros_like(time)
    for offset_mv in (3.0, -7.0):
        model = reference.copy()
        model[time > 5e-6] = offset_mv * 1e-3
        model[time <= 5e-6] = 1e-3
        instants = [1e-6, 6e-6]
        assert mux_fit.comparison_mv(time, reference, time, model, instants) == pytest.approx(
            max(1.0, abs(offset_mv)))


def test_comparison_refuses_a_run_that_stops_early():
    time = np.linspace(0.0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        mux_fit.comparison_mv(time, time, time[:500], time[:500], [8e-6])


def test_check_instants_are_early_in_each_slot_and_in_each_dead_phase():
    instants = mux_fit.check_times(META)
    assert len(instants) == 3 * len(mux_fit.EARLY_S) + 4 * len(mux_fit.DEAD_S)
    slot_start = mux_fit.closed(META, 1)
    assert slot_start + 0.25e-6 in instants
    assert slot_start + 1.0e-6 in instants
    assert mux_fit.opened(META, 3) + 0.5e-6 in instants


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def test_missing_transient_fails(tmp_path):
    with pytest.raises(MeasurementError):
        mux_fit.read_transient(tmp_path / "mux.data", META["tstop"])


def test_garbled_transient_fails():
    with pytest.raises(MeasurementError):
        mux_fit.read_transient(CASES / "model_mux_garbled.data", META["tstop"])


def test_cut_transient_fails():
    meta = mux_fit.read_meta(CASES / "model_mux_tt.meta")
    with pytest.raises(MeasurementError):
        mux_fit.read_transient(CASES / "model_mux_cut.data", meta["tstop"])


def test_meta_that_stops_early_fails(tmp_path):
    path = tmp_path / "mux.meta"
    path.write_text(" ".join(mux_fit.META_NAMES) + "\n1.04e-6 1e-6 20e-6 0.45 0.85 0.45 0.65\n")
    with pytest.raises(MeasurementError):
        mux_fit.read_meta(path)


# ----------------------------------------------------------------------------
# Model against the transistors' transient
# ----------------------------------------------------------------------------
# The transient is the tt run of the mux4 and outbuf deck, kept every 10 ns.
# The model itself (selkie_mux in Icarus) is run on the fit and on the fit
# with one quantity put off by a factor of 2, which the figure must catch.
@pytest.fixture(scope="module")
def transistor_case():
    meta = mux_fit.read_meta(CASES / "model_mux_tt.meta")
    time, out, muxout = mux_fit.read_transient(CASES / "model_mux_tt.data", meta["tstop"])
    return meta, time, out, mux_fit.fit_transient(time, out, muxout, meta)


@pytest.fixture(scope="module")
def mux_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mux_tb")
    binary = folder / "mux_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "mux_tb", "-o", str(binary),
                    str(ROOT / "model/selkie_model.sv"), str(ROOT / "benches/model/mux_tb.sv")],
                   check=True, capture_output=True)
    return binary


def model_error(binary, meta, time, out, parameters, folder):
    lines = [line for line in (CASES / "model_fit_tt.txt").read_text().splitlines()
             if not line.split()[0] in parameters]
    lines += [f"{name} {value:.12g}" for name, value in parameters.items()]
    fit_path = folder / "fit.txt"
    fit_path.write_text("\n".join(lines) + "\n")
    wave = folder / "model.data"
    subprocess.run(["vvp", "-n", str(binary), f"+selkie_params={fit_path}",
                    f"+tclk={meta['tclk'] * 1e9:.9g}", f"+tfirst={meta['tfirst'] * 1e9:.9g}",
                    f"+tstop={meta['tstop'] * 1e9:.9g}",
                    *(f"+level{k}={level:.9g}" for k, level in enumerate(mux_fit.levels(meta))),
                    f"+out={wave}"], check=True, capture_output=True)
    model = np.loadtxt(wave, skiprows=1)
    return mux_fit.comparison_mv(time, out, model[:, 0], model[:, 1], mux_fit.check_times(meta))


def test_fitted_model_meets_the_limit(transistor_case, mux_binary, tmp_path):
    meta, time, out, fitted = transistor_case
    assert model_error(mux_binary, meta, time, out, fitted, tmp_path) < LIMIT_MV


@pytest.mark.parametrize("names, factor", [
    (("mux_tau_rise", "mux_tau_fall"), 2.0),
    (("mux_tau_rise", "mux_tau_fall"), 0.5),
    (("mux_slew_rise", "mux_slew_fall"), 2.0),
    (("mux_slew_rise", "mux_slew_fall"), 0.5),
    (("mux_tau_fall",), 2.0),
    (("mux_slew_fall",), 2.0),
])
def test_model_off_by_two_fails_the_limit(transistor_case, mux_binary, tmp_path, names, factor):
    meta, time, out, fitted = transistor_case
    perturbed = dict(fitted, **{name: fitted[name] * factor for name in names})
    assert model_error(mux_binary, meta, time, out, perturbed, tmp_path) > LIMIT_MV
