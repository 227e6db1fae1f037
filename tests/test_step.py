# ----------------------------------------------------------------------------
# test_step.py   step recovery of synthesized outputs
# ----------------------------------------------------------------------------
import shutil

import numpy as np
import pytest

from measure import step
from measure.step import step_recovery
from measure.waveform import MeasurementError

SETTLED = 0.6
RAIL = 1.16
STEP_TIME = 0.2
HOLD = 1.5
TAU = 0.02
STOP = 5.0


def response(settled=SETTLED, rail=RAIL, hold=HOLD, stop=STOP, final=None, dt=1e-4):
    """Output railed for `hold` after a 1 ms edge, then back with TAU."""
    final = settled if final is None else final
    time = np.linspace(0, stop, round(stop / dt) + 1)
    since = time - STEP_TIME
    vout = settled + (rail - settled) * np.clip(since / 1e-3, 0, 1)
    back = since > hold
    vout[back] = final + (rail - final) * np.exp(-(since[back] - hold) / TAU)
    return time, vout


def expected_recovery(hold=HOLD, rail=RAIL, settled=SETTLED):
    return hold + TAU * np.log(abs(rail - settled) / step.BAND_V)


def write_run(folder, time, vout, stop=STOP):
    lines = [" time v(out)"] + [f" {t:.9e} {v:.9e}" for t, v in zip(time, vout)]
    (folder / "step.data").write_text("\n".join(lines) + "\n")
    (folder / "step.meta").write_text(
        "code flc tstep tstop vstep vout_dc\n"
        f"13 10.77 {STEP_TIME} {stop} 0.3 {SETTLED}\n")


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
def test_known_recovery():
    result = step_recovery(*response(), STEP_TIME)
    assert result.recovery_s == pytest.approx(expected_recovery(), rel=1e-3)
    assert result.rail_v == pytest.approx(RAIL, abs=1e-6)
    assert result.settled_v == pytest.approx(SETTLED, abs=1e-9)


@pytest.mark.parametrize("hold", [0.4, 0.8, 3.2])
def test_recovery_follows_the_hold(hold):
    result = step_recovery(*response(hold=hold), STEP_TIME)
    assert result.recovery_s == pytest.approx(expected_recovery(hold), rel=1e-3)


def test_rising_step_fails_as_falling():
    time, vout = response(rail=0.05)
    with pytest.raises(MeasurementError, match="wrong way"):
        step_recovery(time, vout, STEP_TIME)


def test_rising_step_measured_as_rising():
    result = step_recovery(*response(rail=0.05), STEP_TIME, direction=-1)
    assert result.recovery_s == pytest.approx(expected_recovery(rail=0.05), rel=1e-3)
    assert result.rail_v == pytest.approx(0.05, abs=1e-6)


def test_undershoot_past_the_rail_fails():
    time, vout = response(rail=0.62)
    vout[(time > 3.0) & (time < 3.1)] = 0.5
    with pytest.raises(MeasurementError, match="wrong way"):
        step_recovery(time, vout, STEP_TIME)


def test_late_excursion_counts():
    time, vout = response()
    vout[(time > 4.0) & (time < 4.1)] += 0.02
    result = step_recovery(time, vout, STEP_TIME)
    assert result.recovery_s == pytest.approx(4.1 - STEP_TIME, abs=2e-4)


def test_output_that_never_returns_fails():
    with pytest.raises(MeasurementError, match="outside"):
        step_recovery(*response(final=SETTLED + 0.015), STEP_TIME)


def test_record_cut_before_return_fails():
    time, vout = response()
    keep = time < 1.0
    with pytest.raises(MeasurementError, match="outside"):
        step_recovery(time[keep], vout[keep], STEP_TIME)


def test_record_cut_just_after_return_fails():
    time, vout = response()
    keep = time < STEP_TIME + expected_recovery() + 0.05
    with pytest.raises(MeasurementError, match="too soon"):
        step_recovery(time[keep], vout[keep], STEP_TIME)


def test_unsettled_start_fails():
    time, vout = response()
    vout += 0.005 * np.exp(-time / 0.2)
    with pytest.raises(MeasurementError, match="not settled"):
        step_recovery(time, vout, STEP_TIME)


def test_no_step_fails():
    time, _ = response()
    with pytest.raises(MeasurementError, match="never left"):
        step_recovery(time, np.full_like(time, SETTLED), STEP_TIME)


def test_garbled_arrays_fail():
    time, vout = response()
    with pytest.raises(MeasurementError, match="shape"):
        step_recovery(time, vout[:-1], STEP_TIME)
    with pytest.raises(MeasurementError, match="rise"):
        step_recovery(time[::-1], vout, STEP_TIME)
    vout[30000] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        step_recovery(time, vout, STEP_TIME)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------
def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, *response(dt=1e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    step.main()
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["recovery_s"]) == pytest.approx(expected_recovery(), rel=2e-3)
    assert float(values["rail_v"]) == pytest.approx(RAIL, abs=1e-6)
    assert float(values["settled_v"]) == pytest.approx(SETTLED, abs=1e-6)


def test_truncated_run_fails(tmp_path, monkeypatch):
    time, vout = response(stop=3.0, dt=1e-3)
    write_run(tmp_path, time, vout, stop=STOP)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="before the run's end"):
        step.main()


def test_missing_waveform_fails(tmp_path, monkeypatch):
    write_run(tmp_path, *response(dt=1e-3))
    (tmp_path / "step.data").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="missing"):
        step.main()


@pytest.mark.parametrize("case, message", [("step_garbled.data", "not a number"),
                                           ("step_cut.data", "fields")])
def test_damaged_waveform_fails(tmp_path, monkeypatch, cases, case, message):
    write_run(tmp_path, *response(dt=1e-3))
    shutil.copy(cases / case, tmp_path / "step.data")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match=message):
        step.main()
