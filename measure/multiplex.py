# ----------------------------------------------------------------------------
# multiplex.py   per-channel tones in a multiplexed waveform
# ----------------------------------------------------------------------------
import numpy as np

from .waveform import MeasurementError

CHANNELS = 4
SAMPLE_POINT = 2 / 3


def rising_edges(time, value, threshold):
    """Times where value rises through threshold, interpolated."""
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample_times(time, sync, threshold, start, stop):
    """Sample instants of every channel, two thirds into each slot.

    SYNC rises as channel 0's slot begins, so each rising edge starts a
    frame whose four slots follow in order. The first frame after reset
    is one clock short, so only edges from a frame before the window on
    are used.
    """
    edges = rising_edges(time, sync, threshold)
    if len(edges) < 3:
        raise MeasurementError(f"SYNC has {len(edges)} rising edges, too few to find the frame")
    frame = float(np.median(np.diff(edges)))
    edges = edges[edges >= start - frame]
    if len(edges) < 3:
        raise MeasurementError(f"SYNC has {len(edges)} rising edges in the window, too few")
    if np.any(np.abs(np.diff(edges) - frame) > 0.01 * frame):
        raise MeasurementError("SYNC edges are not periodic")
    slot = frame / CHANNELS
    times = [[] for _ in range(CHANNELS)]
    for edge in edges:
        for channel in range(CHANNELS):
            instant = edge + (channel + SAMPLE_POINT) * slot
            if start <= instant <= stop:
                times[channel].append(instant)
    return [np.array(channel_times) for channel_times in times]


def tone_basis(instants, f_a, f_b, start, stop):
    """Columns: the four channels' tones, then a quadratic baseline.

    Channel 0 carries sin at f_a, 1 sin at f_b, 2 cos at f_a, 3 cos at f_b,
    so neighbours always differ in frequency.
    """
    scaled = (instants - start) / (stop - start) * 2 - 1
    return np.column_stack([
        np.sin(2 * np.pi * f_a * instants),
        np.sin(2 * np.pi * f_b * instants),
        np.cos(2 * np.pi * f_a * instants),
        np.cos(2 * np.pi * f_b * instants),
        np.ones_like(instants),
        scaled,
        scaled ** 2,
    ])


def fit_tones(time, out, sync, threshold, f_a, f_b, start, stop):
    """Least-squares tone coefficients, a row for each channel's samples."""
    instants = sample_times(time, sync, threshold, start, stop)
    coefficients = np.zeros((CHANNELS, CHANNELS + 3))
    for channel in range(CHANNELS):
        if len(instants[channel]) < 3 * (CHANNELS + 3):
            raise MeasurementError(f"channel {channel} has {len(instants[channel])} samples in the window")
        basis = tone_basis(instants[channel], f_a, f_b, start, stop)
        samples = np.interp(instants[channel], time, out)
        coefficients[channel], *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return coefficients


def gains_and_crosstalk(coefficients, source_amplitude):
    """Each channel's gain from its source, and the crosstalk of each
    consecutive pair (previous channel into the next, 3 into 0 too)."""
    tones = np.abs(coefficients[:, :CHANNELS])
    for channel in range(CHANNELS):
        if np.argmax(tones[channel]) != channel:
            raise MeasurementError(
                f"channel {channel}'s samples carry channel {np.argmax(tones[channel])}'s tone most, "
                "so the channel order is wrong")
    gains = []
    for channel in range(CHANNELS):
        partner = (channel + 2) % CHANNELS
        magnitude = np.hypot(coefficients[channel, channel], coefficients[channel, partner])
        gains.append(magnitude / source_amplitude)
    crosstalk = []
    for channel in range(CHANNELS):
        previous = (channel - 1) % CHANNELS
        crosstalk.append(tones[channel, previous] / tones[previous, previous])
    return np.array(gains), np.array(crosstalk)
