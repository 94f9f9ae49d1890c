"""Readers for ngspice wrdata files written with wr_vecnames and wr_singlescale."""
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A simulation output that cannot give a trustworthy figure."""


def read_wrdata(path):
    """Columns of a wrdata file by vector name; complex vectors come back complex."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such output file (did the analysis run?)")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if len(values) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(values)} values where the header names {len(names)}")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: header but no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: NaN or infinite values")
    return _by_name(path, names, table)


def _by_name(path, names, table):
    # ngspice repeats a complex vector's name for its real and imaginary parts
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in columns:
            raise MeasurementError(f"{path}: vector {name} appears twice")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


def column(columns, name, path):
    if name not in columns:
        raise MeasurementError(f"{path}: no vector {name} (found {', '.join(columns)})")
    return columns[name]
