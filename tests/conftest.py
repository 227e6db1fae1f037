# ----------------------------------------------------------------------------
# conftest.py   shared synthesized signals for the measurement tests
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).resolve().parent / "cases"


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
