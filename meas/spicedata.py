# =============================================================================
# spicedata.py  strict reader for ngspice wrdata files
# =============================================================================

import math
from pathlib import Path

import numpy as np


class SpiceDataError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2:
        raise SpiceDataError(f"{path}: no data rows")
    header = lines[0].split()

    # column layout, a doubled name is a complex vector
    layout = [(header[0], [0])]
    position = 1
    while position < len(header):
        name = header[position]
        if position + 1 < len(header) and header[position + 1] == name:
            layout.append((name, [position, position + 1]))
            position += 2
        else:
            layout.append((name, [position]))
            position += 1
    names = [name for name, _ in layout]
    if len(set(names)) != len(names):
        raise SpiceDataError(f"{path}: repeated vector name in header")

    table = numbers(path, lines, len(header))
    data = {}
    for name, columns in layout:
        if len(columns) == 2:
            data[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            data[name] = table[:, columns[0]]
    return data


def numbers(path, lines, width):
    """The data rows as a table. numpy's parser reads a good file quickly, and
    the line-by-line pass names the first bad line of any other."""
    try:
        table = np.loadtxt(lines[1:], ndmin=2, comments=None)
        if table.shape == (len(lines) - 1, width) and np.all(np.isfinite(table)):
            return table
    except ValueError:
        pass

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise SpiceDataError(f"{path}:{number}: {len(fields)} fields, header has {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpiceDataError(f"{path}:{number}: garbled number") from None
        if not all(math.isfinite(value) for value in values):
            raise SpiceDataError(f"{path}:{number}: non-finite number")
        rows.append(values)
    return np.array(rows)
