# ----------------------------------------------------------------------------
# waveform.py   reading simulator tables with strict checks
# ----------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A bench's output that cannot give a trustworthy figure."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set; the post script needs the run folder")
    path = Path(folder)
    if not path.is_dir():
        raise MeasurementError(f"run folder {path} does not exist")
    return path


def read_table(path, names=None, min_rows=2):
    """Columns of a table by name; see read_columns."""
    header, data = read_columns(path, names, min_rows)
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def read_columns(path, names=None, min_rows=2):
    """Read a whitespace table with one header line of column names.

    Every row must have as many numbers as the header has names. A short
    last row, which is what an interrupted write leaves, is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasurementError(f"{path}: file is empty")
    header = lines[0].split()
    if names is not None and [n.lower() for n in header] != [n.lower() for n in names]:
        raise MeasurementError(f"{path}: columns {header}, expected {list(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    return header, data


def check_time_axis(time, t_end, path="waveform"):
    """The axis must rise strictly and reach the end of the run."""
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise strictly")
    if time[-1] < t_end * (1 - 1e-6):
        raise MeasurementError(
            f"{path}: ends at {time[-1]:.6g} s, before the run's end at {t_end:.6g} s")


def figure(name, value):
    """One figure line as the sign-off reads it."""
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
