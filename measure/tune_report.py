# ----------------------------------------------------------------------------
# tune_report.py   low-cutoff range and step over the tune codes
# ----------------------------------------------------------------------------
import sys

from .codes import load_sweep, print_left_out, usable
from .cutoff import tune_figures
from .waveform import MeasurementError, figure, run_folder


def main():
    results = load_sweep(run_folder())
    print_left_out(results)
    for result in results:
        if not result.left_out:
            print(f"  code {result.code:2d}: f_lc {result.flc_hz:9.3f} Hz, VTUNE {result.vtune:.4f} V")
    flc_low, flc_high, step = tune_figures(usable(results))
    figure("flc_low_hz", flc_low)
    figure("flc_high_hz", flc_high)
    figure("step_ratio", step)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"tune: {error}")
