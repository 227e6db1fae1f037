# ----------------------------------------------------------------------------
# test_thd.py   THD of synthesized tones
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.thd import harmonics, thd_pct
from measure.waveform import MeasurementError

F0 = 1e3


def tone(second, third, amplitude=0.1, stop=0.1, step=2e-6, offset=0.6):
    time = np.arange(0, stop + step / 2, step)
    phase = 2 * np.pi * F0 * time
    value = offset + amplitude * (np.sin(phase) + second * np.sin(2 * phase + 0.3)
                                  + third * np.sin(3 * phase - 1.1))
    return time, value


def test_known_thd():
    time, value = tone(0.005, 0.003)
    assert thd_pct(time, value, F0) == pytest.approx(100 * np.hypot(0.005, 0.003), rel=1e-3)


def test_doubled_harmonics_double_thd():
    time, value = tone(0.010, 0.006)
    assert thd_pct(time, value, F0) == pytest.approx(2 * 100 * np.hypot(0.005, 0.003), rel=1e-3)


def test_fundamental_amplitude():
    time, value = tone(0.0, 0.0, amplitude=0.2)
    assert harmonics(time, value, F0)[0] == pytest.approx(0.2, rel=1e-4)


def test_uneven_time_steps():
    time, value = tone(0.005, 0.0)
    keep = np.sort(np.random.default_rng(7).choice(len(time), len(time) // 2, replace=False))
    keep = np.union1d(keep, [0, len(time) - 1])
    assert thd_pct(time[keep], value[keep], F0) == pytest.approx(0.5, rel=0.02)


def test_too_short_fails():
    time, value = tone(0.005, 0.003, stop=0.005)
    with pytest.raises(MeasurementError):
        thd_pct(time, value, F0)
