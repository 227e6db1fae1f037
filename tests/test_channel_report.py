# ----------------------------------------------------------------------------
# test_channel_report.py   the drawn channel's post script
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import bandpass, exact_band, write_ac
from measure import channel_report
from measure.waveform import MeasurementError
from test_reports import figures

FREQ = np.logspace(-1, 6, 141)


def run_folder(folder, vout=0.61, flc=9.5):
    (folder / "dc.data").write_text(f"vtune vout\n0.83 {vout}\n")
    write_ac(folder / "ac.data", FREQ, *bandpass(FREQ, 99.0, flc, 9e3))


def test_figures_of_the_chosen_voltage(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    channel_report.main()
    values = figures(capsys.readouterr().out)
    gain, low, high = exact_band(99.0, 9.5, 9e3)
    assert values["vtune_v"] == [0.83]
    assert values["gain_db"][0] == pytest.approx(gain, abs=0.01)
    assert values["flc_hz"][0] == pytest.approx(low, rel=0.01)
    assert values["fhc_hz"][0] == pytest.approx(high, rel=0.01)


def test_doubled_gain_reads_6_db_more(tmp_path, monkeypatch, capsys):
    (tmp_path / "dc.data").write_text("vtune vout\n0.83 0.61\n")
    write_ac(tmp_path / "ac.data", FREQ, *bandpass(FREQ, 198.0, 9.5, 9e3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    channel_report.main()
    gain = figures(capsys.readouterr().out)["gain_db"][0]
    assert gain == pytest.approx(exact_band(99.0, 9.5, 9e3)[0] + 20 * np.log10(2), abs=0.01)


def test_railed_output_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, vout=1.2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="output DC 1.200 V"):
        channel_report.main()


def test_no_usable_voltage_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="no tune voltage"):
        channel_report.main()


def test_cut_response_fails(tmp_path, monkeypatch):
    run_folder(tmp_path)
    text = (tmp_path / "ac.data").read_text().splitlines()
    (tmp_path / "ac.data").write_text("\n".join(text[:60]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        channel_report.main()
