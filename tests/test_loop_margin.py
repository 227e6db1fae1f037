# ----------------------------------------------------------------------------
# test_loop_margin.py   phase margin at the first unity crossing
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.loop_margin import first_crossing, read_loop
from measure.waveform import MeasurementError

FREQUENCY = np.logspace(1, 9, 641)


def two_pole(frequency, gain=1e4, first_hz=100.0, second_hz=3e6):
    s = 1j * frequency
    return gain / (1 + s / first_hz) / (1 + s / second_hz)


def test_two_pole_loop():
    # gain 1e4 with poles at 100 Hz and 3 MHz crosses near 0.95 MHz with
    # 90 - atan(0.95 / 3) degrees of margin
    ugf, margin = first_crossing(FREQUENCY, two_pole(FREQUENCY))
    expected_ugf = 100.0 * 1e4 / np.sqrt(1 + (ugf / 3e6) ** 2)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(ugf / 3e6)), abs=0.2)


def test_second_crossing_is_not_read():
    # a sharp resonance at 40 MHz lifts the gain back over unity after the
    # phase has passed -180 degrees; the first crossing keeps its margin
    frequency = np.sort(np.concatenate([FREQUENCY, np.linspace(39.5e6, 40.5e6, 201)]))
    s = 1j * frequency / 40e6
    loop = two_pole(frequency) / (1 + s / 1000 + s ** 2)
    gain_db = 20 * np.log10(np.abs(loop))
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    assert falls.size == 2
    ugf, margin = first_crossing(frequency, loop)
    assert ugf == pytest.approx(0.95e6, rel=0.02)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(ugf / 3e6)), abs=0.3)


def test_unwrapped_phase_past_minus_180():
    # three poles put the phase at -200 degrees at crossover: a wrapped
    # phase would read +160 degrees and a margin of 340
    s = 1j * FREQUENCY
    loop = 1e3 / (1 + s / 1e3) / (1 + s / 1e5) / (1 + s / 2e5)
    _, margin = first_crossing(FREQUENCY, loop)
    assert margin < 0


def test_loop_below_unity_fails():
    with pytest.raises(MeasurementError):
        first_crossing(FREQUENCY, 0.5 * two_pole(FREQUENCY) / 1e4)


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasurementError):
        first_crossing(FREQUENCY, np.full(FREQUENCY.shape, 10.0 + 0j))


def test_missing_and_garbled_loop_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_loop(tmp_path / "loop.data")
    path = tmp_path / "garbled.data"
    path.write_text("frequency loop loop\n" + "\n".join(f"{f} 1.0 x" for f in range(1, 20)) + "\n")
    with pytest.raises(MeasurementError):
        read_loop(path)
