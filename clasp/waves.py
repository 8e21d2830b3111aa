import re
from pathlib import Path

import numpy as np


class WaveFileError(ValueError):
    pass


def read(path, columns):
    """The first `columns` columns of an ngspice wrdata file as a float array.

    The file needs wr_vecnames names on its first line and a scale that never
    decreases in its first column.
    """
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise WaveFileError(f"{path}: empty")

    names, rows = lines[0], lines[1:]
    if _numeric(names):
        raise WaveFileError(f"{path}: first line holds numbers, not vector names")
    if not rows:
        raise WaveFileError(f"{path}: no data rows")
    if len(names) < columns:
        raise WaveFileError(f"{path}: {len(names)} columns, {columns} needed")

    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise WaveFileError(f"{path}:{number}: {len(fields)} values under {len(names)} names")
        if not _numeric(fields):
            raise WaveFileError(f"{path}:{number}: not a number in {' '.join(fields)}")
    data = np.array(rows, dtype=float)

    if not np.all(np.isfinite(data)):
        number = 2 + int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise WaveFileError(f"{path}:{number}: NaN or infinite value")
    if data.shape[0] < 2:
        raise WaveFileError(f"{path}: a single data row")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveFileError(f"{path}: {names[0]} decreases")
    return data[:, :columns]


def _numeric(fields):
    try:
        for field in fields:
            float(field)
    except ValueError:
        return False
    return True


def complex_column(data, real):
    """Complex vector from the real column `real` and the imaginary one after it."""
    return data[:, real] + 1j * data[:, real + 1]


def printed(path):
    """{name: value} of the lines 'name = number' that a simulation or a command bench printed."""
    path = Path(path)
    if not path.exists():
        raise WaveFileError(f"{path} is missing")
    text = path.read_text(errors="replace")
    return {name: float(value) for name, value in
            re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", text)}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
