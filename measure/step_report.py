# ----------------------------------------------------------------------------
# step_report.py   overshoot of the buffer's rising steps
# ----------------------------------------------------------------------------
import sys

from . import mux_fit
from .waveform import MeasurementError, figure, run_folder


def main():
    try:
        folder = run_folder()
        meta = mux_fit.read_meta(folder / "mux.meta")
        time, out, _ = mux_fit.read_transient(folder / "mux.data", meta["tstop"])
        figure("overshoot_mv", mux_fit.overshoot_mv(time, out, meta))
    except MeasurementError as error:
        sys.exit(f"step_report: {error}")


if __name__ == "__main__":
    main()
