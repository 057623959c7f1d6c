from pathlib import Path

import numpy as np


class TableError(Exception):
    pass


def read_table(path, names, complex_values=False, rows=None, monotonic=True):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}")
    if len(lines) < 2:
        raise TableError(f"{path} holds no data rows")

    header = lines[0].split()
    expected = [name.lower() for name in names for _ in range(2 if complex_values else 1)]
    if [name.lower() for name in header[1:]] != expected:
        raise TableError(f"{path} has columns {' '.join(header[1:])}, expected {' '.join(expected)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise TableError(f"{path} is garbled: {str(error).split(';')[0]}")
    if data.shape[1] != len(header):
        raise TableError(f"{path} has {data.shape[1]} columns under {len(header)} names")
    if rows is not None and data.shape[0] != rows:
        raise TableError(f"{path} has {data.shape[0]} rows, expected {rows}")
    if not np.isfinite(data).all():
        row = np.nonzero(~np.isfinite(data).all(axis=1))[0][0]
        raise TableError(f"{path} holds a NaN or infinity in data row {row + 1}")

    scale = data[:, 0]
    if monotonic and data.shape[0] > 1 and np.any(np.diff(scale) <= 0):
        raise TableError(f"the scale of {path} does not increase at every row")
    if complex_values:
        columns = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(names))]
    else:
        columns = [data[:, 1 + k] for k in range(len(names))]
    return scale, columns
