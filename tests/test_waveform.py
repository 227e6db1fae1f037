# ----------------------------------------------------------------------------
# test_waveform.py   strict reading of simulator tables
# ----------------------------------------------------------------------------
import pytest

from measure.waveform import MeasurementError, check_time_axis, read_table


def test_reads_a_table(cases):
    table = read_table(cases / "tran_short.data", names=["time", "v(out)"])
    assert table["v(out)"][2] == pytest.approx(0.6021)


def test_cut_last_row_fails(cases):
    with pytest.raises(MeasurementError, match="fields"):
        read_table(cases / "tran_cut.data", names=["time", "v(out)"])


def test_garbled_value_fails(cases):
    with pytest.raises(MeasurementError, match="not a number"):
        read_table(cases / "tran_garbled.data", names=["time", "v(out)"])


def test_wrong_columns_fail(cases):
    with pytest.raises(MeasurementError, match="columns"):
        read_table(cases / "tran_short.data", names=["time", "v(sync)"])


def test_missing_file_fails(cases):
    with pytest.raises(MeasurementError, match="missing"):
        read_table(cases / "no_such.data")


def test_time_must_reach_the_end(cases):
    table = read_table(cases / "tran_short.data", names=["time", "v(out)"])
    check_time_axis(table["time"], 4e-6)
    with pytest.raises(MeasurementError):
        check_time_axis(table["time"], 5e-6)
