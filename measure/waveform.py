"""ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A waveform or data set that can't give a figure."""


def read_columns(path, names):
    """Return {name: array} for the named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such data file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (header: {' '.join(lines[0])})")

    # parse every row whole
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasurementError(f"{path}: line {number} has {len(words)} fields, the header {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric: {' '.join(words)[:60]}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds nan or inf")
    return {name: table[:, header.index(name.lower())] for name in names}


def check_scale(x, what, path=""):
    """Raise unless x rises strictly."""
    if len(x) < 2 or not np.all(np.diff(x) > 0):
        raise MeasurementError(f"{path or what}: the {what} axis does not rise strictly")


def print_figure(name, value):
    """Print a figure as signoff reads it."""
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)
