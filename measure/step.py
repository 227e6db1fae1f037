# ----------------------------------------------------------------------------
# step.py   recovery of the channel from an electrode step
# ----------------------------------------------------------------------------
import sys
from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError, check_time_axis, figure, read_table, run_folder

BAND_V = 0.010
DRIFT_V = 0.001
HOLD_SHARE = 0.2


@dataclass
class StepRecovery:
    recovery_s: float
    rail_v: float
    settled_v: float


def step_recovery(time, vout, step_time, direction=1, band_v=BAND_V):
    """Recovery of the output from a step at step_time.

    The output must leave its settled level in `direction` (+1 up, -1 down)
    by more than band_v, and be back within band_v of it before the record
    ends. The recovery runs from the step to the last entry into the band.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if time.ndim != 1 or time.shape != vout.shape:
        raise MeasurementError(f"time and output differ in shape, {time.shape} and {vout.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vout))):
        raise MeasurementError("a value of the waveform is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise strictly")
    if direction not in (1, -1):
        raise MeasurementError(f"direction is {direction}, not +1 or -1")

    # settled level before the step
    before = time <= step_time
    if np.count_nonzero(before) < 2 or time[0] > step_time / 2:
        raise MeasurementError(f"the waveform holds too little before the step at {step_time:.6g} s")
    settled = float(np.interp(step_time, time, vout))
    window = (time >= step_time / 2) & before
    drift = np.max(np.abs(vout[window] - settled))
    if drift > DRIFT_V:
        raise MeasurementError(
            f"the output moves by {drift * 1e3:.2f} mV in the half before the step, so it has not settled")

    # excursion
    after = time > step_time
    if np.count_nonzero(after) < 2:
        raise MeasurementError(f"the waveform ends at the step at {step_time:.6g} s")
    time_after = time[after]
    offset = (vout[after] - settled) * direction
    if offset.max() <= band_v:
        if -offset.min() > band_v:
            raise MeasurementError("the output left its settled level the wrong way for this step")
        raise MeasurementError(f"the output never left the {band_v * 1e3:g} mV band after the step")
    if -offset.min() > offset.max():
        raise MeasurementError("the output went farther the wrong way than the right way for this step")
    rail = settled + direction * offset.max()

    # last entry into the band
    outside = np.abs(offset) > band_v
    if outside[-1]:
        raise MeasurementError(
            f"the output ends {abs(offset[-1]) * 1e3:.2f} mV from its settled level, "
            f"outside the {band_v * 1e3:g} mV band")
    last = np.flatnonzero(outside)[-1]
    distance = np.abs(offset[last:last + 2])
    share = (distance[0] - band_v) / (distance[0] - distance[1])
    entry = time_after[last] + share * (time_after[last + 1] - time_after[last])
    recovery = entry - step_time

    # A record that stops just after the entry cannot show that the output
    # stays in the band, so a fifth of the recovery time must follow it.
    if time[-1] - entry < HOLD_SHARE * recovery:
        raise MeasurementError(
            f"the record ends {time[-1] - entry:.6g} s after the output comes back, "
            f"too soon to show that it stays")
    return StepRecovery(recovery, rail, settled)


def print_figures(result):
    figure("recovery_s", result.recovery_s)
    figure("rail_v", result.rail_v)
    figure("settled_v", result.settled_v)


def main():
    folder = run_folder()
    meta = read_table(folder / "step.meta", names=["code", "flc", "tstep", "tstop", "vstep", "vout_dc"],
                      min_rows=1)
    step_time, stop = meta["tstep"][0], meta["tstop"][0]
    wave = read_table(folder / "step.data", names=["time", "v(out)"], min_rows=100)
    check_time_axis(wave["time"], stop, "step.data")

    # A falling electrode step drives the inverting channel's output up.
    direction = 1 if meta["vstep"][0] > 0 else -1
    print_figures(step_recovery(wave["time"], wave["v(out)"], step_time, direction))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"step: {error}")
