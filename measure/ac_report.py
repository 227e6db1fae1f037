# ----------------------------------------------------------------------------
# ac_report.py   channel gain and cutoffs at the code nearest 10 Hz
# ----------------------------------------------------------------------------
import sys

from .codes import load_sweep, print_left_out, usable
from .cutoff import nearest_code
from .waveform import MeasurementError, figure, run_folder

TARGET_HZ = 10.0


def main():
    results = load_sweep(run_folder())
    print_left_out(results)
    code = nearest_code(usable(results), TARGET_HZ)
    chosen = results[code]
    figure("code", code)
    figure("flc_hz", chosen.flc_hz)
    figure("gain_db", chosen.gain_db)
    figure("fhc_hz", chosen.fhc_hz)
    figure("vout_v", chosen.vout)
    figure("tail_vds", chosen.tail_vds)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"ac: {error}")
