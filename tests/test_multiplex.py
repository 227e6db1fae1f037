# ----------------------------------------------------------------------------
# test_multiplex.py   chain gain and crosstalk of synthesized frames
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.multiplex import fit_tones, gains_and_crosstalk, sample_times
from measure.waveform import MeasurementError

FRAME = 32 / 960e3
SLOT = FRAME / 4
F_A, F_B = 1e3, 1.5e3
AMPLITUDE = 1e-3
VDD = 1.8
START, STOP = 0.5e-3, 2.5e-3


def tones(time):
    return [np.sin(2 * np.pi * F_A * time), np.sin(2 * np.pi * F_B * time),
            np.cos(2 * np.pi * F_A * time), np.cos(2 * np.pi * F_B * time)]


def frames(gains, crosstalk, order=(0, 1, 2, 3), first_edge=3e-6, step=40e-9):
    """OUT and SYNC of a multiplexed record. Slot s carries channel
    order[s], plus the given share of the channel before it in the slots."""
    time = np.arange(0, STOP + 20e-6, step)
    source = [AMPLITUDE * wave for wave in tones(time)]
    position = np.mod(time - first_edge, FRAME)
    slot = np.minimum((position // SLOT).astype(int), 3)
    out = 0.6 + 2e-3 * (time / STOP) ** 2
    for index in range(4):
        channel = order[index]
        previous = order[(index - 1) % 4]
        here = slot == index
        out[here] += gains[channel] * source[channel][here] \
            + crosstalk[channel] * gains[previous] * source[previous][here]
    sync = np.where((slot == 0) & (time >= first_edge), VDD, 0.0)
    return time, out, sync


def measure(time, out, sync):
    coefficients = fit_tones(time, out, sync, VDD / 2, F_A, F_B, START, STOP)
    return gains_and_crosstalk(coefficients, AMPLITUDE)


def test_sample_points_two_thirds_into_each_slot():
    time, out, sync = frames([100.0] * 4, [0.0] * 4)
    instants = sample_times(time, sync, VDD / 2, START, STOP)
    first = instants[0][0]
    position = np.mod(first - 3e-6, FRAME)
    assert position == pytest.approx(SLOT * 2 / 3, abs=50e-9)
    assert instants[2][0] - first == pytest.approx(2 * SLOT, abs=50e-9)


def test_known_gains_and_crosstalk():
    gains = [100.0, 98.0, 101.0, 99.5]
    crosstalk = [0.002, 0.009, 0.001, 0.004]
    measured_gains, measured_crosstalk = measure(*frames(gains, crosstalk))
    assert measured_gains == pytest.approx(gains, rel=2e-3)
    assert measured_crosstalk == pytest.approx(crosstalk, abs=2e-4)


def test_worst_pair_found_in_either_place():
    _, first = measure(*frames([100.0] * 4, [0.008, 0.001, 0.002, 0.003]))
    _, last = measure(*frames([100.0] * 4, [0.001, 0.002, 0.003, 0.008]))
    assert np.argmax(first) == 0 and first.max() == pytest.approx(0.008, abs=2e-4)
    assert np.argmax(last) == 3 and last.max() == pytest.approx(0.008, abs=2e-4)


def test_doubled_amplitude_doubles_gain():
    gains, _ = measure(*frames([200.0] * 4, [0.0] * 4))
    assert 20 * np.log10(gains) == pytest.approx([40.0 + 20 * np.log10(2)] * 4, abs=0.02)


def test_swapped_channel_order_fails():
    with pytest.raises(MeasurementError, match="order"):
        measure(*frames([100.0] * 4, [0.002] * 4, order=(0, 2, 1, 3)))


def test_sync_on_the_wrong_slot_fails():
    time, out, sync = frames([100.0] * 4, [0.002] * 4)
    shifted = np.interp(time - SLOT, time, sync, left=0.0)
    with pytest.raises(MeasurementError, match="order"):
        measure(time, out, shifted)


def test_missing_sync_fails():
    time, out, _ = frames([100.0] * 4, [0.0] * 4)
    with pytest.raises(MeasurementError, match="SYNC"):
        measure(time, out, np.zeros_like(time))


def test_short_frame_after_reset_is_ignored():
    first_edge = 40e-6
    time, out, sync = frames([100.0] * 4, [0.002] * 4, first_edge=first_edge)
    # the frame that reset cuts short: SYNC first rises 31 clocks early
    early_edge = first_edge - FRAME * 31 / 32
    early = (time >= early_edge) & (time < early_edge + SLOT)
    assert early.any()
    sync = np.where(early, VDD, sync)
    gains, crosstalk = measure(time, out, sync)
    assert gains == pytest.approx([100.0] * 4, rel=2e-3)
