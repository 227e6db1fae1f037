# ----------------------------------------------------------------------------
# datasheet_plots.py   datasheet plots and tables from a sign-off run
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.codes import OUT_MAX_V, OUT_MIN_V, load_sweep, read_ac
from measure.multiplex import CHANNELS, SAMPLE_POINT, rising_edges
from measure.waveform import MeasurementError, read_columns, read_table

SIZE_IN      = (6.4, 4.0)
DPI          = 100
GAIN_CODES   = (5, 9, 13, 17, 21, 25)
TUNE_CORNERS = ("tt", "slow_cold", "fast_hot")
FLC_LIMITS   = (12.0, 200.0)
FRAMES       = 2
ZOOM_S       = 0.01
OFFSET_MV    = 20.0


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def new_axes(title, xlabel, ylabel):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


# ----------------------------------------------------------------------------
# Channel response
# ----------------------------------------------------------------------------
def plot_gain(run, out):
    folder = run / "spec/ac/tt"
    results = {result.code: result for result in load_sweep(folder)}
    codes = [code for code in GAIN_CODES if OUT_MIN_V <= results[code].vout <= OUT_MAX_V]
    if not codes:
        raise MeasurementError(f"{folder}: none of codes {GAIN_CODES} has its output DC in range")

    figure, axes = new_axes("Gain, tt, extracted blocks", "frequency (Hz)", "gain (dB)")
    for code in codes:
        freq, real, imag = read_ac(folder / f"ac_{code}.data")
        flc = results[code].flc_hz
        label = f"code {code}" + (f", f_lc {flc:.3g} Hz" if np.isfinite(flc) else "")
        axes.semilogx(freq, 20 * np.log10(np.hypot(real, imag)), label=label)
    axes.set_xlim(0.1, 1e6)
    axes.set_ylim(bottom=-10)
    axes.legend(fontsize=8)
    save(figure, out / "plot_gain.png")


def plot_tune(run, out):
    figure, axes = new_axes("Tuning, extracted blocks", "tune code", "f_lc (Hz)")
    for corner in TUNE_CORNERS:
        kept = [result for result in load_sweep(run / "spec/tune" / corner) if not result.left_out]
        axes.semilogy([result.code for result in kept], [result.flc_hz for result in kept],
                      "o-", markersize=3, label=corner)
    for limit in FLC_LIMITS:
        axes.axhline(limit, color="grey", linestyle="--", linewidth=1)
        axes.annotate(f"{limit:.0f} Hz", (31.5, limit), xytext=(-2, 2), textcoords="offset points",
                      ha="right", va="bottom", fontsize=8, color="grey")
    axes.set_xlim(-0.5, 31.5)
    axes.legend(fontsize=8)
    save(figure, out / "plot_tune.png")


def band_code(folder):
    """The band deck's last .param code, which is the one ngspice uses."""
    path = folder / "run.sp"
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    codes = re.findall(r"^\.param code=(\d+)\s*$", path.read_text(errors="replace"), re.MULTILINE)
    if not codes:
        raise MeasurementError(f"{path}: no .param code line")
    return int(codes[-1])


def plot_noise(run, out):
    folder = run / "spec/model/tt/band"
    _, data = read_columns(folder / "noise.data", names=["frequency", "inoise_spectrum"], min_rows=10)
    code = band_code(folder)

    figure, axes = new_axes(f"Input noise, tt, extracted blocks, code {code}",
                            "frequency (Hz)", "input noise (nV/\u221aHz)")
    axes.loglog(data[:, 0], data[:, 1] * 1e9)
    axes.set_xlim(10, 1e5)
    axes.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    save(figure, out / "plot_noise.png")


# ----------------------------------------------------------------------------
# Multiplexed output
# ----------------------------------------------------------------------------
def plot_frame(run, out):
    path = run / "spec/system/tt/system.data"
    wave = read_table(path, names=["time", "v(out)", "v(sync)"], min_rows=1000)
    time, vout, sync = wave["time"], wave["v(out)"], wave["v(sync)"]

    # last whole pair of frames, from a SYNC rising edge
    edges = rising_edges(time, sync, (sync.max() + sync.min()) / 2)
    if len(edges) < FRAMES + 2:
        raise MeasurementError(f"{path}: SYNC has {len(edges)} rising edges, too few")
    frame = float(np.median(np.diff(edges)))
    start = edges[edges + FRAMES * frame <= time[-1]][-1]
    stop = start + FRAMES * frame
    margin = 0.05 * frame
    shown = (time >= start - margin) & (time <= stop + margin)
    t_us = (time[shown] - start) * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.set_title("Multiplexed output, tt, transistor level, extracted blocks", fontsize=10)
    top.plot(t_us, vout[shown], linewidth=1)

    # sample instants, two thirds into each slot
    slot = frame / CHANNELS
    instants = start + (np.arange(FRAMES * CHANNELS) + SAMPLE_POINT) * slot
    levels = np.interp(instants, time, vout)
    top.plot((instants - start) * 1e6, levels, "o", markersize=3)
    for index, (instant, level) in enumerate(zip(instants, levels)):
        top.annotate(f"ch {index % CHANNELS}", ((instant - start) * 1e6, level), xytext=(0, 4),
                     textcoords="offset points", ha="center", va="bottom", fontsize=8)
    top.margins(y=0.15)
    top.set_ylabel("OUT (V)")
    top.grid(True, alpha=0.3)

    bottom.plot(t_us, sync[shown], linewidth=1, color="black")
    bottom.set_ylabel("SYNC (V)")
    bottom.set_xlabel(f"time from a SYNC edge at {start * 1e3:.4g} ms (\u00b5s)")
    bottom.grid(True, alpha=0.3)
    save(figure, out / "plot_frame.png")


# ----------------------------------------------------------------------------
# Model record
# ----------------------------------------------------------------------------
def plot_record(record, out):
    samples = read_table(record / "record.data", names=["time", "channel", "out", "vin", "vout"],
                         min_rows=1000)
    spikes = read_table(record / "record_spikes.data", names=["time", "channel", "size"], min_rows=1)
    time, channel, level = samples["time"], samples["channel"].astype(int), samples["out"]

    figure, (whole, zoom) = plt.subplots(1, 2, figsize=SIZE_IN, gridspec_kw={"width_ratios": [3, 2]})
    figure.suptitle("Two-second record, model", fontsize=10)

    # channels offset, each about its own mean
    for index in range(CHANNELS):
        mine = channel == index
        if not mine.any():
            raise MeasurementError(f"{record / 'record.data'}: no samples of channel {index}")
        centred = (level[mine] - level[mine].mean()) * 1e3
        whole.plot(time[mine], centred + OFFSET_MV * (CHANNELS - 1 - index), linewidth=0.4)
    whole.set_yticks([OFFSET_MV * (CHANNELS - 1 - index) for index in range(CHANNELS)],
                     [f"ch {index}" for index in range(CHANNELS)])
    whole.set_xlim(time[0], time[-1])
    whole.set_xlabel("time (s)")
    whole.set_ylabel(f"OUT about its mean, {OFFSET_MV:.0f} mV apart")

    # one spike near the middle of the record
    middle = np.argmin(np.abs(spikes["time"] - (time[0] + time[-1]) / 2))
    at, index = spikes["time"][middle], int(spikes["channel"][middle])
    mine = (channel == index) & (np.abs(time - at) <= ZOOM_S / 2)
    zoom.plot((time[mine] - at) * 1e3, level[mine], ".-", markersize=2, linewidth=0.5,
              color=f"C{index}")
    zoom.axvline(0, color="grey", linestyle="--", linewidth=1, zorder=0)
    whole.axvline(at, color="grey", linestyle="--", linewidth=1)
    zoom.set_title(f"ch {index}, spike at {at:.3f} s", fontsize=9)
    zoom.set_xlabel("time from spike (ms)")
    zoom.set_ylabel("OUT (V)")
    zoom.grid(True, alpha=0.3)
    save(figure, out / "plot_record.png")


# ----------------------------------------------------------------------------
# Tables included by the datasheet
# ----------------------------------------------------------------------------
def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def tune_rows(run):
    """f_lc of every code at each corner, or why the code has none."""
    sweeps = {corner: load_sweep(run / f"spec/tune/{corner}") for corner in TUNE_CORNERS}
    rows = []
    for code in range(32):
        cells = [str(code)]
        for corner in TUNE_CORNERS:
            result = sweeps[corner][code]
            if OUT_MIN_V <= result.vout <= OUT_MAX_V and not result.left_out:
                cells.append(f"{result.flc_hz:.3g}")
            elif not OUT_MIN_V <= result.vout <= OUT_MAX_V:
                cells.append(f"rails ({result.vout:.2f} V)")
            else:
                cells.append(left_out_label(result.note))
        rows.append(cells)
    return rows


def left_out_label(note):
    """Why a code in range has no cutoff, from the band measurement."""
    if "outside the pass band" in note:
        return "pass band past 1 kHz"
    if "no lower -3 dB point" in note:
        return "f_lc below the sweep"
    return note


def sampled_noise_uvrms(run, low_hz=100.0, high_hz=1e5):
    """Input-referred noise once the multiplexer samples at 30 kS/s: the
    channel's output noise from low_hz to the end of the sweep, all folded
    into the first Nyquist band, over the gain at 1 kHz."""
    folder = run / "spec/model/tt/band"
    _, noise = read_columns(folder / "noise.data", names=["frequency", "inoise_spectrum"], min_rows=10)
    _, band = read_columns(folder / "band.data", names=["frequency"] + ["v(out)", "v(out)", "v(in)", "v(in)",
                                                                        "v(el)", "v(el)"], min_rows=20)
    gain = np.hypot(band[:, 1], band[:, 2])
    freq = noise[:, 0]
    output = noise[:, 1] * np.interp(np.log10(freq), np.log10(band[:, 0]), gain)
    keep = (freq >= low_hz) & (freq <= high_hz)
    if keep.sum() < 10:
        raise MeasurementError(f"{folder / 'noise.data'}: too few points from {low_hz:g} to {high_hz:g} Hz")
    mid = np.interp(3.0, np.log10(band[:, 0]), gain)
    binding = (freq >= low_hz) & (freq <= 1e4)
    return (np.sqrt(np.trapezoid(output[keep] ** 2, freq[keep])) / mid * 1e6,
            np.sqrt(np.trapezoid(noise[binding, 1] ** 2, freq[binding])) * 1e6)


def write_tables(run, out):
    lines = ["..",
             "   Generated by scripts/datasheet_plots.py from a sign-off run, do not edit.",
             "",
             ".. _tune-table:",
             "",
             f"Low cutoff f_lc in Hz against the tune code, from the tune bench of the sign-off run in {run}.",
             ""]
    lines += list_table(["Code"] + list(TUNE_CORNERS), tune_rows(run))
    sampled, binding = sampled_noise_uvrms(run)
    lines += [".. noise estimate", "",
              "The noise estimate at the lead comes from .noise of the model bench's band",
              f"run at tt ({run}/spec/model/tt/band), not from a sampled simulation.",
              ""]
    lines += list_table(["Quantity", "uVrms"],
                        [["Input noise, 100 Hz to 10 kHz, channel alone", f"{binding:.2f}"],
                         ["Input noise after sampling at 30 kS/s, 100 Hz to 100 kHz folded", f"{sampled:.2f}"]])
    path = out / "datasheet_tables.rst"
    path.write_text("\n".join(lines))
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# Fast settle
# ----------------------------------------------------------------------------
def plot_fast_settle(channel_run, out):
    """OUT after the falling 300 mV step at tt, with FS high for 100 us and
    with FS held low, from the fs_step runs of signoff/channel.toml."""
    figure, axes = new_axes("Falling 300 mV electrode step, tt, extracted channel", "time after the step (ms)",
                            "OUT (V)")
    for folder, label in (("tt", "FS high for 100 us"), ("tt_fs_on_0", "FS low")):
        path = channel_run / "spec/fs_step" / folder
        meta = read_table(path / "fs_step.meta", names=["vtune", "tstep", "tedge", "tfs", "vstep", "out_before"],
                          min_rows=1)
        wave = read_table(path / "fs_step.data", names=["time", "v(out)", "v(fs)"], min_rows=100)
        axes.plot((wave["time"] - meta["tstep"][0]) * 1e3, wave["v(out)"], label=label)
    axes.axhline(meta["out_before"][0], color="grey", linestyle=":", linewidth=1, label="level before the step")
    axes.set_xlim(-0.05, 2.0)
    axes.legend(fontsize=8)
    save(figure, out / "plot_fast_settle.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run and the model's record")
    parser.add_argument("--run", type=Path, required=True, help="sign-off run folder of signoff/selkie.toml")
    parser.add_argument("--channel-run", type=Path, required=True,
                        help="sign-off run folder of signoff/channel.toml")
    parser.add_argument("--record", type=Path, required=True, help="folder of the model's record")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        plot_gain(arguments.run, arguments.out)
        plot_tune(arguments.run, arguments.out)
        plot_noise(arguments.run, arguments.out)
        plot_frame(arguments.run, arguments.out)
        plot_record(arguments.record, arguments.out)
        plot_fast_settle(arguments.channel_run, arguments.out)
        write_tables(arguments.run, arguments.out)
    except MeasurementError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
