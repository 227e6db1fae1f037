# ----------------------------------------------------------------------------
# mux_fit.py   multiplexer and buffer settling from one transient
# ----------------------------------------------------------------------------
import numpy as np
from scipy.optimize import least_squares

from .waveform import MeasurementError, check_time_axis, read_table

CHANNELS = 4
SLOT_CLOCKS = 8
SETTLE_WINDOW_S = 2e-6
COMPARE_WINDOW_S = (0.1e-6, 2e-6)
META_NAMES = ["tclk", "tfirst", "tstop", "level0", "level1", "level2", "level3"]
PARAMETERS = ("mux_delay_rise", "mux_tau_rise", "mux_tau_fall", "mux_slew_rise", "mux_slew_fall")
HOLD = ("mux_hold", "mux_hold_gain", "mux_hold_curve", "mux_hold_cube")
FITTED = PARAMETERS + HOLD
HOLD_CENTRE_V = 0.6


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
    """Shift as a cubic in the level about HOLD_CENTRE_V, through the dead
    phases. Returns the coefficients by the names of HOLD."""
    level = np.array([step[0] for step in steps])
    shift = np.array([step[1] for step in steps])
    if len(steps) < 2 * len(HOLD) or np.ptp(level) < 0.5:
        raise MeasurementError(f"{len(steps)} dead phases over {np.ptp(level):.3f} V are too few or too"
                               " narrow a range of levels to fit the held charge")
    coefficients = np.polyfit(level - HOLD_CENTRE_V, shift, len(HOLD) - 1)[::-1]
    return dict(zip(HOLD, (float(value) for value in coefficients)))


def held(level, hold):
    """MUXOUT after every gate opens, from the level before."""
    x = level - HOLD_CENTRE_V
    return level + sum(hold[name] * x ** power for power, name in enumerate(HOLD))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
def targets(meta, delay_rise, hold):
    """Times from which OUT heads for each MUXOUT level: at once for a step
    down, delay_rise later for a step up."""
    level = levels(meta)
    steps = [(0.0, level[0])]
    for channel in range(CHANNELS):
        steps.append((opened(meta, channel), held(level[channel], hold)))
        if channel + 1 < CHANNELS:
            steps.append((closed(meta, channel + 1), level[channel + 1]))
    events = [steps[0]]
    for (_, before), (time, after) in zip(steps, steps[1:]):
        events.append((time + (delay_rise if after > before else 0.0), after))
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


def response(parameters, meta, hold, times):
    """OUT of the model at times, for parameters in the order of PARAMETERS
    and the held charge's coefficients by name."""
    delay_rise, tau_rise, tau_fall, slew_rise, slew_fall = parameters
    times = np.asarray(times, dtype=float)
    events = targets(meta, delay_rise, hold)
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


def fit_settling(runs, hold):
    """Rising delay, time constants, slew rates and the held charge's
    coefficients by least squares on OUT of every run, each a
    (time, out, meta) triple, from the held charge's fit through the dead
    phases. The held level is fitted again with the rest, because it is
    where each slot's settling starts."""
    kept = [(time[fit_windows(time, meta)], out[fit_windows(time, meta)], meta) for time, out, meta in runs]
    if sum(time.size for time, _, _ in kept) < 100:
        raise MeasurementError("the transients hold fewer than 100 samples in the fitted windows")
    step = max(abs(b - a) for _, _, meta in runs for a, b in zip(levels(meta), levels(meta)[1:]))
    start = np.array([50e-9, 100e-9, 100e-9, step / 1e-6, step / 1e-6] + [hold[name] for name in HOLD])
    scale = np.array([10e-9, 100e-9, 100e-9, 1e5, 1e5] + [0.01, 0.05, 0.05, 0.05][:len(HOLD)])
    lower = [0.0, 1e-9, 1e-9, 1e3, 1e3] + [-np.inf] * len(HOLD)
    upper = [500e-9, 10e-6, 10e-6, 1e9, 1e9] + [np.inf] * len(HOLD)

    def residual(values):
        coefficients = dict(zip(HOLD, values[len(PARAMETERS):]))
        return np.concatenate([(response(values[:len(PARAMETERS)], meta, coefficients, time) - out) * 1e3
                               for time, out, meta in kept])

    result = least_squares(residual, start, x_scale=scale, bounds=(lower, upper))
    if not result.success:
        raise MeasurementError(f"settling fit did not converge: {result.message}")
    return dict(zip(FITTED, (float(value) for value in result.x)))


def read_transient(path, stop):
    wave = read_table(path, names=["time", "v(out)", "v(muxout)"], min_rows=1000)
    check_time_axis(wave["time"], stop, str(path))
    return wave["time"], wave["v(out)"], wave["v(muxout)"]


def fit_transients(runs):
    """Every multiplexer parameter of the fit file, from runs of
    (time, out, muxout, meta). The held charge is first fitted through the
    dead phases of all of them, so its range is that of all their levels."""
    steps = [step for time, _, muxout, meta in runs for step in hold_steps(time, muxout, meta)]
    return fit_settling([(time, out, meta) for time, out, _, meta in runs], fit_hold(steps))


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def compare_windows(meta):
    """From 0.1 to 2 us after each enable rises, and every dead phase."""
    windows = [(closed(meta, channel) + COMPARE_WINDOW_S[0], closed(meta, channel) + COMPARE_WINDOW_S[1])
               for channel in range(1, CHANNELS)]
    windows += [(opened(meta, channel), opened(meta, channel) + meta["tclk"] - 20e-9) for channel in range(CHANNELS)]
    return sorted(windows)


def window_error_mv(reference_time, reference_out, model_time, model_out, windows, step_s=5e-9):
    """Worst RMS difference of the model's OUT from the transistors' over
    the windows, each sampled every step_s, in mV."""
    starts = [start for start, _ in windows]
    stops = [stop for _, stop in windows]
    for name, time in (("transistor", reference_time), ("model", model_time)):
        if min(starts) < time[0] or max(stops) > time[-1]:
            raise MeasurementError(f"the {name} run does not cover every compared window")
    worst = 0.0
    for start, stop in windows:
        instants = np.arange(start, stop, step_s)
        if instants.size < 10:
            raise MeasurementError(f"the window from {start:.4g} s to {stop:.4g} s is too short")
        difference = np.interp(instants, model_time, model_out) - np.interp(instants, reference_time,
                                                                            reference_out)
        worst = max(worst, float(np.sqrt(np.mean(difference ** 2))))
    return worst * 1e3


def perturbations(parameters, factors=(2.0, 0.5)):
    """Each fitted parameter alone times each factor, as (name, factor,
    parameters)."""
    for name in FITTED:
        for factor in factors:
            yield name, factor, dict(parameters, **{name: parameters[name] * factor})


def overshoot_mv(time, out, meta):
    """Largest excursion of OUT above its level at the end of the slot, over
    the slots that step upward."""
    worst = 0.0
    level = levels(meta)
    for channel in range(1, CHANNELS):
        if level[channel] <= level[channel - 1]:
            continue
        inside = (time >= closed(meta, channel)) & (time < opened(meta, channel) - 20e-9)
        if inside.sum() < 10:
            raise MeasurementError(f"slot {channel} holds fewer than 10 samples")
        final = float(np.interp(opened(meta, channel) - 20e-9, time, out))
        worst = max(worst, float(out[inside].max()) - final)
    if not any(b > a for a, b in zip(level, level[1:])):
        raise MeasurementError("no slot steps upward, so no overshoot can be read")
    return worst * 1e3


def residual_at(time, out, meta, delay_s):
    """Largest distance of OUT, delay_s after a gate closes, from its value
    at the end of that slot."""
    worst = 0.0
    for channel in range(1, CHANNELS):
        start = closed(meta, channel)
        final = float(np.interp(opened(meta, channel) - 20e-9, time, out))
        worst = max(worst, abs(float(np.interp(start + delay_s, time, out)) - final))
    return worst
