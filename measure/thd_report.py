# ----------------------------------------------------------------------------
# thd_report.py   THD of the channel's 1 kHz tone
# ----------------------------------------------------------------------------
import sys

from .thd import harmonics, thd_pct
from .waveform import MeasurementError, check_time_axis, figure, read_table, run_folder

ELECTRODE_DC_V = 0.300
ELECTRODE_DC_TOLERANCE_V = 0.001
OUT_MIN_V = 0.45
OUT_MAX_V = 0.85


def main():
    folder = run_folder()
    meta = read_table(folder / "thd.meta", names=["code", "f0", "tstop", "vin_pp", "cin_dc", "vout_dc"],
                      min_rows=1)
    f0, tstop = meta["f0"][0], meta["tstop"][0]
    cin_dc, vout_dc = meta["cin_dc"][0], meta["vout_dc"][0]

    # the electrode offset must sit across Cin
    if abs(cin_dc - ELECTRODE_DC_V) > ELECTRODE_DC_TOLERANCE_V:
        raise MeasurementError(f"DC at Cin's electrode side is {cin_dc * 1e3:.2f} mV, not 300 mV")
    if not OUT_MIN_V <= vout_dc <= OUT_MAX_V:
        raise MeasurementError(f"output DC {vout_dc:.3f} V lies outside the channel's range")

    wave = read_table(folder / "thd.data", names=["time", "v(out)"], min_rows=1000)
    check_time_axis(wave["time"], tstop, "thd.data")
    amplitude = harmonics(wave["time"], wave["v(out)"], f0)
    print("harmonics (mV): " + " ".join(f"{a * 1e3:.4g}" for a in amplitude))
    figure("code", meta["code"][0])
    figure("cin_dc_mv", cin_dc * 1e3)
    figure("thd_pct", thd_pct(wave["time"], wave["v(out)"], f0))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"thd: {error}")
