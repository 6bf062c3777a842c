import warnings
from pathlib import Path

import numpy as np

from vcolib import MeasureError


def read(path, names=(), scale="time"):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open() as stream:
        header = stream.readline().split()
    if not header:
        raise MeasureError(f"{path}: empty file")
    if header[0] != scale:
        raise MeasureError(f"{path}: first column is {header[0]!r}, not {scale}")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column names")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(header)})")

    # loadtxt only warns on a file with no rows, so make that an error too
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (ValueError, UserWarning) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    if table.shape[1] != len(header):
        raise MeasureError(f"{path}: {table.shape[1]} columns of data under {len(header)} names")

    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(f"{path}: {table[row, column]} in {header[column]} at data row {row + 1}")
    steps = np.diff(table[:, 0])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: {scale} does not increase at data row {row + 1} "
                           f"(raise numdgt if the steps are finer than the printed digits)")

    return {name: table[:, index] for index, name in enumerate(header)}
