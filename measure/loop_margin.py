# ----------------------------------------------------------------------------
# loop_margin.py   phase margin at a loop gain's first unity crossing
# ----------------------------------------------------------------------------
import sys

import numpy as np

from .waveform import MeasurementError, figure, read_columns, run_folder


def first_crossing(frequency, loop):
    """Frequency and phase margin where the loop gain first falls through
    one. The phase is unwrapped from the lowest frequency, so a loop whose
    gain comes back to one far above its crossover is read at the first
    crossing with the phase it has there."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.size < 10 or frequency.shape != loop.shape:
        raise MeasurementError("the loop gain needs at least 10 points, one for each frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies do not rise strictly")
    magnitude = np.abs(loop)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise MeasurementError("the loop gain has a zero or non-finite point")
    gain_db = 20 * np.log10(magnitude)
    if gain_db[0] <= 0:
        raise MeasurementError(f"the loop gain starts at {gain_db[0]:.2f} dB, below unity")
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if falls.size == 0:
        raise MeasurementError("the loop gain never falls through unity")
    index = falls[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # log-frequency interpolation between the two points around the crossing
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return float(10 ** log_f), float(180 + crossing_phase)


def read_loop(path):
    _, data = read_columns(path, names=["frequency", "loop", "loop"], min_rows=10)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def main():
    try:
        frequency, loop = read_loop(run_folder() / "loop.data")
        ugf, margin = first_crossing(frequency, loop)
        figure("ugf_hz", ugf)
        figure("pm_deg", margin)
    except MeasurementError as error:
        sys.exit(f"loop_margin: {error}")


if __name__ == "__main__":
    main()
