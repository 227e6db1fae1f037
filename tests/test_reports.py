# ----------------------------------------------------------------------------
# test_reports.py   the bench post scripts on written run folders
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import bandpass, exact_band, write_ac
from measure import ac_report, system_report, thd_report, tune_report
from measure.waveform import MeasurementError
from test_multiplex import AMPLITUDE, F_A, F_B, START, STOP, VDD, frames

FREQ = np.logspace(-1, 6, 141)


def sweep_folder(folder, flc_of_code, railed=()):
    lines = ["code vout vtune tail_vds"]
    for code in range(32):
        vout = 1.2 if code in railed else 0.62
        lines.append(f"{code} {vout} {0.7 + 0.01 * code} 0.25")
        write_ac(folder / f"ac_{code}.data", FREQ, *bandpass(FREQ, 99.0, flc_of_code(code), 9e3))
    (folder / "dc.data").write_text("\n".join(lines) + "\n")


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values.setdefault(name.strip(), []).append(float(value))
    return values


def test_ac_report_picks_the_code_nearest_10_hz(tmp_path, monkeypatch, capsys):
    sweep_folder(tmp_path, lambda code: 4.0 * 1.35 ** code)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ac_report.main()
    values = figures(capsys.readouterr().out)
    gain, low, high = exact_band(99.0, 4.0 * 1.35 ** 3, 9e3)
    assert values["code"] == [3]
    assert values["flc_hz"][0] == pytest.approx(low, rel=0.01)
    assert values["gain_db"][0] == pytest.approx(gain, abs=0.01)
    assert values["fhc_hz"][0] == pytest.approx(high, rel=0.01)


def test_railed_codes_are_left_out(tmp_path, monkeypatch, capsys):
    sweep_folder(tmp_path, lambda code: 4.0 * 1.35 ** code, railed=(3,))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ac_report.main()
    output = capsys.readouterr().out
    assert "code 3: output DC 1.200 V" in output
    assert figures(output)["code"] != [3]


def test_tune_report(tmp_path, monkeypatch, capsys):
    sweep_folder(tmp_path, lambda code: 1.0 * 1.2 ** code)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tune_report.main()
    values = figures(capsys.readouterr().out)
    assert values["flc_low_hz"][0] == pytest.approx(exact_band(99.0, 1.0, 9e3)[1], rel=0.01)
    assert values["flc_high_hz"][0] == pytest.approx(exact_band(99.0, 1.2 ** 31, 9e3)[1], rel=0.01)
    assert values["step_ratio"][0] == pytest.approx(1.2, rel=0.02)


def test_codes_past_the_pass_band_are_left_out(tmp_path, monkeypatch, capsys):
    # steps of 1.6 keep every code well clear of the 1 dB boundary
    sweep_folder(tmp_path, lambda code: 4.0 * 1.6 ** code)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tune_report.main()
    output = capsys.readouterr().out
    assert "code 31: gain at 1000 Hz lies" in output

    last = max(code for code in range(32) if peak_drop_db(4.0 * 1.6 ** code) <= 1.0)
    assert last == 10
    assert figures(output)["flc_high_hz"][0] == pytest.approx(exact_band(99.0, 4.0 * 1.6 ** last, 9e3)[1], rel=0.01)


def peak_drop_db(f_low):
    """How far the 1 kHz gain lies below the peak, on a dense grid."""
    dense = np.logspace(-1, 6, 20001)
    level = 20 * np.log10(np.hypot(*bandpass(dense, 99.0, f_low, 9e3)))
    mid = 20 * np.log10(np.hypot(*bandpass([1e3], 99.0, f_low, 9e3)))[0]
    return level.max() - mid


def test_missing_ac_file_fails(tmp_path, monkeypatch):
    sweep_folder(tmp_path, lambda code: 4.0 * 1.35 ** code)
    (tmp_path / "ac_7.data").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="missing"):
        ac_report.main()


def test_short_dc_table_fails(tmp_path, monkeypatch):
    sweep_folder(tmp_path, lambda code: 4.0 * 1.35 ** code)
    lines = (tmp_path / "dc.data").read_text().splitlines()
    (tmp_path / "dc.data").write_text("\n".join(lines[:20]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="codes"):
        tune_report.main()


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_DIR"):
        ac_report.main()


def system_folder(folder, gains):
    time, out, sync = frames(gains, [0.003] * 4)
    lines = ["time v(out) v(sync)"] + [f"{t:.9e} {o:.9e} {s:.4e}" for t, o, s in zip(time, out, sync)]
    (folder / "system.data").write_text("\n".join(lines) + "\n")
    (folder / "system.meta").write_text(
        f"tstart tstop amp fa fb vdd\n{START} {STOP} {AMPLITUDE} {F_A} {F_B} {VDD}\n")


def test_system_report(tmp_path, monkeypatch, capsys):
    system_folder(tmp_path, [100.0] * 4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    system_report.main()
    values = figures(capsys.readouterr().out)
    assert values["chain_gain_db"] == pytest.approx([40.0] * 4, abs=0.02)
    assert values["crosstalk_pct"][0] == pytest.approx(0.3, abs=0.02)


def test_truncated_system_record_fails(tmp_path, monkeypatch):
    system_folder(tmp_path, [100.0] * 4)
    text = (tmp_path / "system.data").read_text()
    (tmp_path / "system.data").write_text(text[: len(text) // 2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        system_report.main()


def thd_folder(folder, cin_dc=0.3, stop=0.1):
    time = np.arange(0, stop + 1e-6, 2e-6)
    out = 0.62 + 0.1 * np.sin(2 * np.pi * 1e3 * time) + 0.0004 * np.sin(4 * np.pi * 1e3 * time)
    lines = ["time v(out)"] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, out)]
    (folder / "thd.data").write_text("\n".join(lines) + "\n")
    (folder / "thd.meta").write_text(f"code f0 tstop vin_pp cin_dc vout_dc\n9 1000 0.1 0.002 {cin_dc} 0.62\n")


def test_thd_report(tmp_path, monkeypatch, capsys):
    thd_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    thd_report.main()
    values = figures(capsys.readouterr().out)
    assert values["thd_pct"][0] == pytest.approx(0.4, rel=1e-3)


def test_thd_needs_the_electrode_offset_across_cin(tmp_path, monkeypatch):
    thd_folder(tmp_path, cin_dc=0.2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="300 mV"):
        thd_report.main()


def test_thd_record_that_stops_early_fails(tmp_path, monkeypatch):
    thd_folder(tmp_path)
    lines = (tmp_path / "thd.data").read_text().splitlines()
    (tmp_path / "thd.data").write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="before the run's end"):
        thd_report.main()
