# ----------------------------------------------------------------------------
# mux_fit.py   multiplexer and buffer settling from one transient
# ----------------------------------------------------------------------------
import numpy as np
from scipy.optimize import least_squares

from .waveform import MeasurementError, check_time_axis, read_table

CHANNELS = 4
SLOT_CLOCKS = 8
SETTLE_WINDOW_S = 2e-6
EARLY_S = (0.25e-6, 0.5e-6, 0.75e-6, 1.0e-6)
DEAD_S = (0.5e-6, 0.95e-6)
META_NAMES = ["tclk", "tfirst", "tstop", "level0", "level1", "level2", "level3"]
PARAMETERS = ("mux_delay", "mux_tau_rise", "mux_tau_fall", "mux_slew_rise", "mux_slew_fall")


# ----------------------------------------------------------------------------
# Slot sequence
# ----------------------------------------------------------------------------
def read_meta(path):
    table = read_table(path, names=META_NAMES, min_rows=1)
    meta = {name: float(table[name][0]) for name in META_NAMES}
    if meta["tfirst"] <= 0 or meta["tclk"] <= 0:
        raise MeasurementError(f"{path}: timing must be positive")
    if meta["tstop"] < opened(meta, CHANNELS - 1) + 0.99 * meta["tclk"]:
        raise MeasurementError(f"{path}: the run stops before the last dead phase ends")
    return meta


def levels(meta):
    return [meta[f"level{channel}"] for channel in range(CHANNELS)]


def opened(meta, channel):
    """Time at which channel's gate opens at the end of its slot."""
    return meta["tfirst"] + channel * SLOT_CLOCKS * meta["tclk"]


def closed(meta, channel):
    """Time at which channel's gate closes, one dead phase into its slot.
    Channel 0 is closed from the start."""
    return 0.0 if channel == 0 else opened(meta, channel - 1) + meta["tclk"]


def check_times(meta):
    """Instants of the comparison: early in every slot after the first and
    inside every dead phase."""
    instants = [closed(meta, channel) + delay for channel in range(1, CHANNELS) for delay in EARLY_S]
    instants += [opened(meta, channel) + delay for channel in range(CHANNELS) for delay in DEAD_S]
    return np.array(sorted(instants))


# ----------------------------------------------------------------------------
# Held charge
# ----------------------------------------------------------------------------
def hold_steps(time, muxout, meta, margin_s=20e-9):
    """Level and shift of MUXOUT over each dead phase, from just before the
    gate opens to just before the next one closes. The margin keeps a
    coarsely kept waveform from reaching across either edge."""
    steps = []
    for channel in range(CHANNELS):
        start = opened(meta, channel)
        before = float(np.interp(start - margin_s, time, muxout))
        after = float(np.interp(start + meta["tclk"] - margin_s, time, muxout))
        steps.append((before, after - before))
    return steps


def fit_hold(steps):
    """Shift = hold + gain * level, through the dead phases."""
    level = np.array([step[0] for step in steps])
    shift = np.array([step[1] for step in steps])
    if np.ptp(level) < 0.1:
        raise MeasurementError("the dead phases hold too narrow a range of levels to fit the held charge")
    gain, hold = np.polyfit(level, shift, 1)
    return float(hold), float(gain)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
def targets(meta, delay, hold, gain):
    """Times from which OUT heads for each MUXOUT level, already delayed."""
    level = levels(meta)
    events = [(0.0, level[0])]
    for channel in range(CHANNELS):
        held = level[channel] + hold + gain * level[channel]
        events.append((opened(meta, channel) + delay, held))
        if channel + 1 < CHANNELS:
            events.append((closed(meta, channel + 1) + delay, level[channel + 1]))
    return events


def settle_error(error, slew, tau, elapsed):
    """Error left after elapsed seconds: slewing while it exceeds slew * tau,
    exponential below."""
    elapsed = np.asarray(elapsed, dtype=float)
    size = abs(error)
    if size <= slew * tau:
        return error * np.exp(-elapsed / tau)
    linear = (size - slew * tau) / slew
    sign = np.sign(error)
    return np.where(elapsed < linear, sign * (size - slew * elapsed),
                    sign * slew * tau * np.exp(-(elapsed - linear) / tau))


def response(parameters, meta, hold, gain, times):
    """OUT of the model at times, for parameters in the order of
    PARAMETERS."""
    delay, tau_rise, tau_fall, slew_rise, slew_fall = parameters
    times = np.asarray(times, dtype=float)
    events = targets(meta, delay, hold, gain)
    out = np.full_like(times, levels(meta)[0])
    value = levels(meta)[0]
    for index, (start, target) in enumerate(events):
        stop = events[index + 1][0] if index + 1 < len(events) else np.inf
        error = target - value
        slew, tau = (slew_rise, tau_rise) if error > 0 else (slew_fall, tau_fall)
        inside = (times >= start) & (times < stop)
        out[inside] = target - settle_error(error, slew, tau, times[inside] - start)
        if np.isfinite(stop):
            value = target - float(settle_error(error, slew, tau, stop - start))
    return out


def fit_windows(time, meta):
    """Samples within the first 2 us of each slot and every dead phase."""
    keep = np.zeros(time.shape, dtype=bool)
    for channel in range(1, CHANNELS):
        start = closed(meta, channel)
        keep |= (time >= start) & (time < start + SETTLE_WINDOW_S)
    for channel in range(CHANNELS):
        start = opened(meta, channel)
        keep |= (time >= start) & (time < start + meta["tclk"])
    return keep


def fit_settling(time, out, meta, hold, gain):
    """Delay, rising and falling time constants and slew rates by least
    squares on OUT."""
    keep = fit_windows(time, meta)
    if keep.sum() < 100:
        raise MeasurementError("the transient holds fewer than 100 samples in the fitted windows")
    step = max(abs(b - a) for a, b in zip(levels(meta), levels(meta)[1:]))
    start = np.array([10e-9, 100e-9, 100e-9, step / 0.5e-6, step / 0.5e-6])
    scale = np.array([10e-9, 100e-9, 100e-9, 1e5, 1e5])

    def residual(parameters):
        return (response(parameters, meta, hold, gain, time[keep]) - out[keep]) * 1e3

    result = least_squares(residual, start, x_scale=scale,
                           bounds=([0.0, 1e-9, 1e-9, 1e3, 1e3], [500e-9, 10e-6, 10e-6, 1e9, 1e9]))
    if not result.success:
        raise MeasurementError(f"settling fit did not converge: {result.message}")
    return dict(zip(PARAMETERS, (float(value) for value in result.x)))


def read_transient(path, stop):
    wave = read_table(path, names=["time", "v(out)", "v(muxout)"], min_rows=1000)
    check_time_axis(wave["time"], stop, str(path))
    return wave["time"], wave["v(out)"], wave["v(muxout)"]


def fit_transient(time, out, muxout, meta):
    """Every multiplexer parameter of the fit file."""
    hold, gain = fit_hold(hold_steps(time, muxout, meta))
    parameters = fit_settling(time, out, meta, hold, gain)
    parameters["mux_hold"] = hold
    parameters["mux_hold_gain"] = gain
    return parameters


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def comparison_mv(reference_time, reference_out, model_time, model_out, instants):
    """Largest difference of the model's OUT from the transistors' at the
    instants, in mV."""
    instants = np.asarray(instants, dtype=float)
    for name, time in (("transistor", reference_time), ("model", model_time)):
        if instants.min() < time[0] or instants.max() > time[-1]:
            raise MeasurementError(f"the {name} run does not cover every compared instant")
    reference = np.interp(instants, reference_time, reference_out)
    model = np.interp(instants, model_time, model_out)
    return float(np.max(np.abs(model - reference)) * 1e3)


def residual_at(time, out, meta, delay_s):
    """Largest distance of OUT, delay_s after a gate closes, from its value
    at the end of that slot."""
    worst = 0.0
    for channel in range(1, CHANNELS):
        start = closed(meta, channel)
        final = float(np.interp(opened(meta, channel) - 20e-9, time, out))
        worst = max(worst, abs(float(np.interp(start + delay_s, time, out)) - final))
    return worst
