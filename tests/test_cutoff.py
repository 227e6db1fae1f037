# ----------------------------------------------------------------------------
# test_cutoff.py   gain, cutoffs, code choice and tune figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import bandpass, exact_band
from measure.cutoff import band, nearest_code, tune_figures
from measure.waveform import MeasurementError

FREQ = np.logspace(-1, 6, 141)


def test_known_band():
    gain, low, high = band(FREQ, *bandpass(FREQ, 100.0, 10.0, 10e3))
    expected = exact_band(100.0, 10.0, 10e3)
    assert gain == pytest.approx(expected[0], abs=0.01)
    assert low == pytest.approx(expected[1], rel=0.01)
    assert high == pytest.approx(expected[2], rel=0.01)


def test_doubled_amplitude_reads_6_db_more():
    single, _, _ = band(FREQ, *bandpass(FREQ, 100.0, 10.0, 10e3))
    double, _, _ = band(FREQ, *bandpass(FREQ, 200.0, 10.0, 10e3))
    assert double - single == pytest.approx(20 * np.log10(2), abs=0.01)


def test_edges_are_not_swapped():
    _, low, high = band(FREQ, *bandpass(FREQ, 100.0, 37.0, 7.5e3))
    _, expected_low, expected_high = exact_band(100.0, 37.0, 7.5e3)
    assert low == pytest.approx(expected_low, rel=0.01)
    assert high == pytest.approx(expected_high, rel=0.01)


def test_sign_of_response_does_not_matter():
    real, imag = bandpass(FREQ, 100.0, 10.0, 10e3)
    gain, low, high = band(FREQ, -real, -imag)
    assert (gain, low, high) == pytest.approx(band(FREQ, real, imag))


def test_missing_lower_cutoff_fails():
    with pytest.raises(MeasurementError, match="lower"):
        band(FREQ, *bandpass(FREQ, 100.0, 0.01, 10e3))


def test_missing_upper_cutoff_fails():
    with pytest.raises(MeasurementError, match="upper"):
        band(FREQ, *bandpass(FREQ, 100.0, 10.0, 1e8))


def test_falling_axis_fails():
    real, imag = bandpass(FREQ, 100.0, 10.0, 10e3)
    with pytest.raises(MeasurementError):
        band(FREQ[::-1], real[::-1], imag[::-1])


def test_nearest_code_either_order():
    assert nearest_code({3: 8.0, 4: 13.0}, 10.0) == 3
    assert nearest_code({3: 13.0, 4: 8.0}, 10.0) == 4
    # 10 Hz lies nearer 12 than 8 on a log scale
    assert nearest_code({5: 8.0, 6: 12.0}, 10.0) == 6


def test_nearest_code_needs_a_code():
    with pytest.raises(MeasurementError):
        nearest_code({}, 10.0)


def test_tune_figures_worst_step_in_either_place():
    flc = {code: 5.0 * 1.4 ** code for code in range(14)}
    early = dict(flc)
    early[3] = early[2] * 1.9
    for code in range(4, 14):
        early[code] = early[3] * 1.4 ** (code - 3)
    low, high, step = tune_figures(early)
    assert step == pytest.approx(1.9)

    late = dict(flc)
    late[11] = late[10] * 1.9
    for code in range(12, 14):
        late[code] = late[11] * 1.4 ** (code - 11)
    low, high, step = tune_figures(late)
    assert step == pytest.approx(1.9)
    assert low == pytest.approx(5.0)
    assert high == pytest.approx(late[13])


def test_tune_step_outside_the_range_is_not_judged():
    flc = {code: 5.0 * 1.4 ** code for code in range(14)}
    flc[0] = flc[1] / 3.0
    _, _, step = tune_figures(flc)
    assert step == pytest.approx(1.4)


def test_band_that_has_moved_past_1_khz_fails():
    with pytest.raises(MeasurementError, match="pass band"):
        band(FREQ, *bandpass(FREQ, 100.0, 900.0, 10e3))


def test_band_just_inside_the_flat_limit():
    gain, low, _ = band(FREQ, *bandpass(FREQ, 100.0, 400.0, 10e3))
    _, expected_low, _ = exact_band(100.0, 400.0, 10e3)
    assert low == pytest.approx(expected_low, rel=0.01)
