"""Reading ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path):
    """Return {name: array}; complex where a name fills two adjacent columns."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = lines[0].split()
    if not names or names[0] not in ("time", "frequency", "v-sweep"):
        raise WaveformError(f"{path}: first line is not a wrdata header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise WaveformError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
        if len(values) != len(names):
            raise WaveformError(f"{path}:{number}: {len(values)} fields, header has {len(names)}")
        rows.append(values)
    if not rows:
        raise WaveformError(f"{path}: header but no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name):
    if name not in table:
        raise WaveformError(f"vector {name} missing; have {', '.join(sorted(table))}")
    return table[name]
