# ----------------------------------------------------------------------------
# test_model.py   channel model on parameters with known answers
# ----------------------------------------------------------------------------
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model_fit as fit
from measure.step import step_recovery

ROOT = Path(__file__).resolve().parent.parent
UT = 0.025852
CF = 200e-15
LEAKAGE = 2e-14
SLOPE = 1.3 * UT


def forward(vtune):
    return 1e-13 * math.exp((vtune - 0.8) / SLOPE)


def vtune(code):
    return 0.60 + 0.01 * code


@pytest.fixture(scope="module")
def parameters(tmp_path_factory):
    scalars = {"ut": UT, "cin": 100 * CF, "cf": CF, "i_leak": LEAKAGE, "v_s0": 0.6,
               "rail_high": 1.15, "rail_low": 0.05, "f_pole": 9500.0,
               "noise_white": 0.0, "noise_flicker": 0.0, "mux_tau_rise": 110e-9, "mux_tau_fall": 180e-9,
               "mux_slew_rise": 0.6e6, "mux_slew_fall": 0.75e6, "mux_delay_rise": 20e-9,
               "mux_hold": -0.03, "mux_hold_gain": 0.036, "mux_hold_curve": 0.0, "mux_hold_cube": 0.0,
               "reset_level": 0.6, "reset_residual": 0.02}
    gate = np.arange(0.3, 1.3, 0.005)
    lines = fit.parameter_lines(scalars, {code: vtune(code) for code in range(32)},
                                gate, [forward(value) for value in gate])
    path = tmp_path_factory.mktemp("model") / "fit.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def build(folder, top, bench):
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", top, "-Mdir", str(folder), "-o", top,
               str(ROOT / "model/selkie_model.sv"), str(ROOT / bench)]
    subprocess.run(command, check=True, capture_output=True)
    return folder / top


def test_cutoff_follows_the_stack_equation(parameters, tmp_path):
    binary = build(tmp_path / "flc", "flc_tb", "benches/model/flc_tb.sv")
    code = 28
    expected = fit.model_flc(forward(vtune(code)), LEAKAGE, UT, CF)
    run = subprocess.run([str(binary), f"+selkie_params={parameters}", f"+code={code}",
                          f"+flc_guess={2 * expected}"], capture_output=True, text=True, check=True)
    found = float(run.stdout.split("flc_hz ")[1].split()[0])
    # The loop's two poles sum to 2 pi f_pole, which lifts the stack's pole,
    # and the cutoff is taken against the gain at 1 kHz.
    low = loop_low_pole(expected, 9500.0)
    assert found == pytest.approx(band_cutoff(low, 9500.0 - low), rel=1e-3)
    assert found / band_cutoff(expected, 9500.0) - 1 > 2e-3


def loop_low_pole(stack_hz, sum_hz):
    """Lower root of s^2 + 2 pi sum s + (2 pi)^2 sum stack, in Hz."""
    return sum_hz * (1 - math.sqrt(1 - 4 * stack_hz / sum_hz)) / 2


def band_cutoff(low_hz, high_hz, mid_hz=1e3):
    """Lower -3 dB point, against the gain at mid_hz, of a first-order
    high-pass at low_hz times a first-order low-pass at high_hz."""
    from scipy.optimize import brentq

    def gain(f):
        return (f / low_hz) / math.hypot(1, f / low_hz) / math.hypot(1, f / high_hz)

    return brentq(lambda f: gain(f) - gain(mid_hz) / math.sqrt(2), low_hz / 10, mid_hz)


def run_step(parameters, folder, code):
    binary = build(folder, "step_tb", "benches/model/step_tb.sv")
    wave = folder / "step.data"
    subprocess.run([str(binary), f"+selkie_params={parameters}", f"+code={code}", f"+out={wave}"],
                   check=True, capture_output=True)
    data = np.loadtxt(wave, skiprows=1)
    return data[:, 0], data[:, 1]


def test_falling_step_is_held_by_the_forward_current(parameters, tmp_path):
    # code 24 puts f_lc near 10 Hz, where a linear high-pass recovers in
    # well under 0.2 s
    code = 24
    flc = fit.model_flc(forward(vtune(code)), LEAKAGE, UT, CF)
    assert 5 < flc < 20
    time, vout = run_step(parameters, tmp_path, code)
    result = step_recovery(time, vout, 0.2, direction=1)
    assert result.rail_v == pytest.approx(1.15, abs=1e-3)
    assert result.recovery_s > 10 / (2 * math.pi * flc)
    assert result.settled_v == pytest.approx(0.6 + fit.stack_drop(forward(vtune(code)), LEAKAGE, UT), abs=1e-4)


def test_code_below_the_leakage_floor_rails(parameters, tmp_path):
    code = 2
    assert forward(vtune(code)) < LEAKAGE
    time, vout = run_step(parameters, tmp_path, code)
    assert np.all(vout[time < 0.2] > 1.14)
