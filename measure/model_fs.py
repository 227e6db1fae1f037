# ----------------------------------------------------------------------------
# model_fs.py   fast-settle fit and comparison of the channel model
# ----------------------------------------------------------------------------
import numpy as np

from .waveform import MeasurementError, check_time_axis, read_table

FS_RISE_S       = 1e-6                  # after the edge, as the deck sets it
LEVEL_WINDOW_S  = (21e-6, 1e-6)         # before release
COMPARE_S       = (0.5e-3, 1e-3, 2e-3)  # after the step
RESIDUAL_PASSES = 3

# The residual is read from release plus 200 to 350 us: after the follower's
# boost has faded, about 150 us from release at every corner on the
# schematic, and before the first compared time, 389 us from release.
RESIDUAL_WINDOW_S = (200e-6, 350e-6)


# ----------------------------------------------------------------------------
# Readers and writers
# ----------------------------------------------------------------------------
def read_meta(path):
    table = read_table(path, names=["code", "tstep", "tedge", "tfs", "tstop", "vstep", "vdd"], min_rows=1)
    meta = {name: float(column[0]) for name, column in table.items()}
    meta["code"] = int(meta["code"])
    meta["release"] = meta["tstep"] + meta["tedge"] + FS_RISE_S + meta["tfs"]
    last = meta["tstep"] + max(COMPARE_S)
    if last >= meta["tstop"] or RESIDUAL_WINDOW_S[1] >= meta["tstep"] + min(COMPARE_S) - meta["release"]:
        raise MeasurementError(f"{path}: the run does not leave room for the fit and the compared times")
    return meta


def read_transient(path, meta):
    """Transistor run as (time, out, in, fs)."""
    table = read_table(path, names=["time", "v(out)", "v(in)", "v(fs)"], min_rows=1000)
    check_time_axis(table["time"], meta["tstop"], str(path))
    return table["time"], table["v(out)"], table["v(in)"], table["v(fs)"]


def stimulus_lines(time, v_in, v_fs, vdd):
    """Rows of the model bench's stimulus table: the transistors' own IN and
    FS at every time point of their run."""
    lines = ["time vin fs"]
    lines += [f"{t:.12g} {level:.12g} {int(gate > vdd / 2)}" for t, level, gate in zip(time, v_in, v_fs)]
    return lines


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def window_mean(time, value, start, stop):
    """Time-weighted mean over start to stop, the ends interpolated."""
    time = np.asarray(time, dtype=float)
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    if grid.size < 3:
        raise MeasurementError(f"no sample lies between {start:.6g} and {stop:.6g} s")
    levels = np.interp(grid, time, np.asarray(value, dtype=float))
    return float(np.trapezoid(levels, grid) / (stop - start))


def reset_level(time, out, meta):
    """OUT over the last 20 us before release, with the reset closed."""
    release = meta["release"]
    return window_mean(time, out, release - LEVEL_WINDOW_S[0], release - LEVEL_WINDOW_S[1])


def residual_window(meta):
    return meta["release"] + RESIDUAL_WINDOW_S[0], meta["release"] + RESIDUAL_WINDOW_S[1]


def fit_residual(time, out, meta, level, model):
    """OUT's step at release as the model must take it to follow the
    transistors over the fit window. model(residual) runs the model and gives
    its (time, out).

    The residual is moved by what the model still lacks over the window, a
    fixed number of times: the model is nearly linear in it, and each pass
    leaves only the few percent of its own correction that the stack has
    taken away by the window.
    """
    start, stop = residual_window(meta)
    target = window_mean(time, out, start, stop)
    residual = target - level
    for _ in range(RESIDUAL_PASSES):
        model_time, model_out = model(residual)
        residual += target - window_mean(model_time, model_out, start, stop)
    return residual


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def error_mv(time, out, model_time, model_out, meta):
    """Largest absolute difference at the compared times after the step."""
    model_time = np.asarray(model_time, dtype=float)
    times = [meta["tstep"] + delay for delay in COMPARE_S]
    if model_time[0] > min(times) or model_time[-1] < max(times):
        raise MeasurementError("the model's run does not cover the compared times")
    return 1e3 * max(abs(np.interp(t, time, out) - np.interp(t, model_time, model_out)) for t in times)
