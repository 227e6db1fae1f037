# ----------------------------------------------------------------------------
# cutoff.py   mid-band gain and -3 dB cutoffs of a band-pass
# ----------------------------------------------------------------------------
import numpy as np

from .waveform import MeasurementError

MID_HZ = 1e3
FLAT_DB = 1.0


def _log_interp(x, xs, ys):
    return np.interp(np.log10(x), np.log10(xs), ys)


def _crossing(freq, level, target, rising):
    """Frequency where the level crosses target, interpolated on log f."""
    above = level >= target
    for index in range(len(freq) - 1):
        if rising and not above[index] and above[index + 1]:
            break
        if not rising and above[index] and not above[index + 1]:
            break
    else:
        return None
    f0, f1 = np.log10(freq[index]), np.log10(freq[index + 1])
    l0, l1 = level[index], level[index + 1]
    return 10 ** (f0 + (target - l0) * (f1 - f0) / (l1 - l0))


def band(freq, real, imag, mid_hz=MID_HZ, flat_db=FLAT_DB):
    """Gain at mid_hz in dB and the lower and upper -3 dB points against it.

    The points are only cutoffs while mid_hz lies in the pass band, so a
    response whose peak stands more than flat_db above its gain at mid_hz
    is refused.
    """
    freq = np.asarray(freq, dtype=float)
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency axis must rise strictly")
    if not freq[0] < mid_hz < freq[-1]:
        raise MeasurementError(f"sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz does not hold {mid_hz:g} Hz")
    magnitude = np.hypot(real, imag)
    if np.any(magnitude <= 0):
        raise MeasurementError("response has a zero magnitude")
    level = 20 * np.log10(magnitude)
    gain_db = float(_log_interp(mid_hz, freq, level))
    if level.max() - gain_db > flat_db:
        raise MeasurementError(
            f"gain at {mid_hz:g} Hz lies {level.max() - gain_db:.2f} dB below the peak, outside the pass band")
    target = gain_db - 10 * np.log10(2)

    below = freq <= mid_hz
    low = _crossing(freq[below], level[below], target, rising=True)
    high = _crossing(freq[~below], level[~below], target, rising=False)
    if low is None:
        raise MeasurementError("no lower -3 dB point inside the sweep")
    if high is None:
        raise MeasurementError("no upper -3 dB point inside the sweep")
    return gain_db, float(low), float(high)


def nearest_code(flc_by_code, target_hz):
    """Code whose f_lc lies nearest target_hz on a log scale."""
    if not flc_by_code:
        raise MeasurementError("no code has a usable cutoff")
    return min(flc_by_code, key=lambda code: (abs(np.log(flc_by_code[code] / target_hz)), code))


def tune_figures(flc_by_code, low_hz=12.0, high_hz=200.0):
    """Lowest and highest f_lc, and the worst ratio of adjacent codes
    between the highest code at or below low_hz and the lowest at or
    above high_hz (the ends of the sweep stand in where none is)."""
    if len(flc_by_code) < 2:
        raise MeasurementError("fewer than two codes have a usable cutoff")
    codes = sorted(flc_by_code)
    flc = [flc_by_code[code] for code in codes]
    lows = [index for index, value in enumerate(flc) if value <= low_hz]
    highs = [index for index, value in enumerate(flc) if value >= high_hz]
    start = max(lows) if lows else 0
    later_highs = [index for index in highs if index >= start]
    stop = min(later_highs) if later_highs else len(codes) - 1
    ratios = [max(flc[i + 1] / flc[i], flc[i] / flc[i + 1]) for i in range(start, stop)]
    if not ratios:
        raise MeasurementError("the 12 Hz and 200 Hz codes leave no step to judge")
    return min(flc), max(flc), max(ratios)
