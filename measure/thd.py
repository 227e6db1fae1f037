# ----------------------------------------------------------------------------
# thd.py   harmonic distortion over whole periods of a tone
# ----------------------------------------------------------------------------
import numpy as np

from .waveform import MeasurementError

POINTS_PER_PERIOD = 256


def harmonics(time, value, f0, periods=10, highest=10):
    """Amplitudes of harmonics 1 to highest over the last whole periods.

    The waveform is resampled on a uniform grid over exactly `periods`
    periods that end at its last point, so every harmonic falls on a bin.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    span = periods / f0
    if time[-1] - time[0] < span:
        raise MeasurementError(
            f"waveform spans {time[-1] - time[0]:.6g} s, {periods} periods need {span:.6g} s")
    points = periods * POINTS_PER_PERIOD
    grid = time[-1] - span + np.arange(points) * (span / points)
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples - samples.mean()) * 2 / points
    bins = [order * periods for order in range(1, highest + 1)]
    return np.abs(spectrum[bins])


def thd_pct(time, value, f0, periods=10, highest=10):
    """THD over harmonics 2 to highest, in percent of the fundamental."""
    amplitude = harmonics(time, value, f0, periods, highest)
    if amplitude[0] <= 0:
        raise MeasurementError("no fundamental")
    return 100 * np.sqrt(np.sum(amplitude[1:] ** 2)) / amplitude[0]
