# ----------------------------------------------------------------------------
# conftest.py   shared synthesized signals for the measurement tests
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).resolve().parent / "cases"


def icarus_command(folder, top, sources):
    """Icarus build of a model testbench; returns the command that runs it."""
    binary = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *sources],
                   check=True, capture_output=True)
    return ["vvp", "-n", str(binary)]


def verilator_command(folder, top, sources):
    """Verilator build of a model testbench; returns the command that runs it."""
    subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    "--top-module", top, "-Mdir", str(folder), "-o", top, *sources],
                   check=True, capture_output=True)
    return [str(folder / top)]


def read_fit(path):
    """Scalars, VTUNE by code, and the stack's gate voltages and currents of
    a model fit file."""
    scalars, vtune, gate, log_current = {}, {}, [], []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        key, value = line.split()
        if key.startswith("vtune_"):
            vtune[int(key[6:])] = float(value)
        elif key.startswith("stack_vg_"):
            gate.append(float(value))
        elif key.startswith("stack_ln_i_"):
            log_current.append(float(value))
        else:
            scalars[key] = float(value)
    return scalars, vtune, np.array(gate), np.exp(log_current)


def bandpass(freq, gain, f_low, f_high):
    """First-order high-pass times first-order low-pass."""
    s = 1j * np.asarray(freq)
    response = gain * (s / f_low) / (1 + s / f_low) / (1 + s / f_high)
    return response.real, response.imag


def exact_band(gain, f_low, f_high, mid_hz=1e3):
    """Gain at mid_hz and the -3 dB points of bandpass, solved exactly."""
    from scipy.optimize import brentq

    def level(f):
        real, imag = bandpass([f], gain, f_low, f_high)
        return 20 * np.log10(np.hypot(real[0], imag[0]))

    mid = level(mid_hz)
    target = mid - 10 * np.log10(2)
    low = brentq(lambda f: level(f) - target, 1e-3, mid_hz)
    high = brentq(lambda f: level(f) - target, mid_hz, 1e9)
    return mid, low, high


def write_ac(path, freq, real, imag):
    lines = ["frequency v(out) v(out)"]
    lines += [f"{f:.7e} {r:.7e} {i:.7e}" for f, r, i in zip(freq, real, imag)]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def cases():
    return CASES
