# ----------------------------------------------------------------------------
# fs_step_report.py   recovery of the channel with fast settle
# ----------------------------------------------------------------------------
import argparse
import sys

from .step import step_recovery
from .waveform import MeasurementError, check_time_axis, figure, read_table, run_folder

# the band of the recovery row, 0.5 mV at the input
BAND_V = 0.050


def main():
    parser = argparse.ArgumentParser(description="recovery of the channel with fast settle")
    parser.add_argument("--band", type=float, default=BAND_V, help="band around the settled level, V")
    args = parser.parse_args()

    folder = run_folder()
    meta = read_table(folder / "fs_step.meta", names=["vtune", "tstep", "tedge", "tfs", "vstep", "out_before"],
                      min_rows=1)
    wave = read_table(folder / "fs_step.data", names=["time", "v(out)", "v(fs)"], min_rows=100)
    check_time_axis(wave["time"], meta["tstep"][0] + 1e-3, "fs_step.data")

    # A falling electrode step drives the inverting channel's output up.
    if meta["vstep"][0] == 0:
        raise MeasurementError("the run has no step, so there is no recovery to time")
    direction = 1 if meta["vstep"][0] > 0 else -1
    result = step_recovery(wave["time"], wave["v(out)"], meta["tstep"][0], direction, band_v=args.band)
    figure(f"recovery_{args.band * 1e3:g}mv_s", result.recovery_s)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"fs_step_report: {error}")
