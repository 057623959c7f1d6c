import numpy as np

from joltra.measure import wrdata_table


class TableError(Exception):
    pass


def read_table(path, names, complex_values=False, rows=None, monotonic=True):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    header, data = wrdata_table(path, TableError)
    expected = [name.lower() for name in names for _ in range(2 if complex_values else 1)]
    if [name.lower() for name in header[1:]] != expected:
        raise TableError(f"{path} has columns {' '.join(header[1:])}, expected {' '.join(expected)}")
    if rows is not None and data.shape[0] != rows:
        raise TableError(f"{path} has {data.shape[0]} rows, expected {rows}")

    scale = data[:, 0]
    if monotonic and data.shape[0] > 1 and np.any(np.diff(scale) <= 0):
        raise TableError(f"the scale of {path} does not increase at every row")
    if complex_values:
        columns = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(names))]
    else:
        columns = [data[:, 1 + k] for k in range(len(names))]
    return scale, columns
