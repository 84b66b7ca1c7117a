import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """An input that a measurement can't use."""


def read_columns(path, columns):
    """Numeric table of an ngspice wrdata or own text file, at least `columns` wide."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("#", "*")):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}")
        if len(values) < columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, {columns} needed")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values[:columns])
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    return np.array(rows)


def dbm(volts_peak, ohms=50.0):
    """Power of a sine of this peak amplitude into `ohms`, in dBm."""
    return 10 * math.log10(volts_peak ** 2 / (2 * ohms) * 1e3)
