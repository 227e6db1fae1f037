# ----------------------------------------------------------------------------
# channel_report.py   drawn channel's gain and cutoffs near 10 Hz
# ----------------------------------------------------------------------------
import sys

from .codes import OUT_MAX_V, OUT_MIN_V, read_ac
from .cutoff import band
from .waveform import MeasurementError, figure, read_table, run_folder


def main():
    folder = run_folder()
    dc_path = folder / "dc.data"
    if not dc_path.exists():
        raise MeasurementError("no tune voltage kept the output DC within range")
    dc = read_table(dc_path, names=["vtune", "vout"], min_rows=1)
    vout = float(dc["vout"][0])
    if not OUT_MIN_V <= vout <= OUT_MAX_V:
        raise MeasurementError(f"output DC {vout:.3f} V lies outside {OUT_MIN_V} to {OUT_MAX_V} V")
    gain_db, flc_hz, fhc_hz = band(*read_ac(folder / "ac.data"))
    figure("vtune_v", float(dc["vtune"][0]))
    figure("vout_v", vout)
    figure("flc_hz", flc_hz)
    figure("gain_db", gain_db)
    figure("fhc_hz", fhc_hz)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"ac: {error}")
