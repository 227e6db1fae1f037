# ----------------------------------------------------------------------------
# system_report.py   crosstalk and chain gain of the whole circuit
# ----------------------------------------------------------------------------
import sys

import numpy as np

from .multiplex import fit_tones, gains_and_crosstalk
from .waveform import MeasurementError, check_time_axis, figure, read_table, run_folder


def main():
    folder = run_folder()
    meta = read_table(folder / "system.meta", names=["tstart", "tstop", "amp", "fa", "fb", "vdd"], min_rows=1)
    start, stop = meta["tstart"][0], meta["tstop"][0]
    wave = read_table(folder / "system.data", names=["time", "v(out)", "v(sync)"], min_rows=1000)
    check_time_axis(wave["time"], stop, "system.data")

    coefficients = fit_tones(wave["time"], wave["v(out)"], wave["v(sync)"], meta["vdd"][0] / 2,
                             meta["fa"][0], meta["fb"][0], start, stop)
    gains, crosstalk = gains_and_crosstalk(coefficients, meta["amp"][0])
    for channel in range(len(gains)):
        previous = (channel - 1) % len(gains)
        print(f"channel {channel}: gain {20 * np.log10(gains[channel]):.3f} dB, "
              f"from channel {previous} {100 * crosstalk[channel]:.4f} %")
    for gain in gains:
        figure("chain_gain_db", 20 * np.log10(gain))
    figure("crosstalk_pct", 100 * crosstalk.max())


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"system: {error}")
