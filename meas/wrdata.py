"""Reader of ngspice wrdata files of complex vectors."""

from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


def read(path, count):
    """Frequencies and a (points, count) complex array from wrdata of count complex vectors.

    wrdata repeats the scale before every complex vector, so each row holds f, re, im count times.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise DataError(f"{path}:{number}: not a row of numbers") from None
    width = 3 * count
    if not rows or any(len(row) != width for row in rows):
        raise DataError(f"{path}: expected {width} columns on every row")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: holds a value that is not finite")
    frequency = data[:, 0]
    if np.any(np.abs(data[:, 0::3] - frequency[:, None]) > 1e-6 * np.abs(frequency[:, None]) + 1e-3):
        raise DataError(f"{path}: the vectors do not share one frequency scale")
    if np.any(np.diff(frequency) <= 0):
        raise DataError(f"{path}: frequencies do not rise")
    return frequency, data[:, 1::3] + 1j * data[:, 2::3]
