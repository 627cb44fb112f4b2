import math
from pathlib import Path

import numpy as np


class Waveforms(dict):
    """Columns of one wrdata file, keyed by lower-case vector name."""

    def __getitem__(self, name):
        return super().__getitem__(name.lower())

    def __contains__(self, name):
        return super().__contains__(name.lower())

    def get(self, name, default=None):
        return super().get(name.lower(), default)


def load_wrdata(path, required=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the columns as numpy arrays, the first one under "time". Vector
    names match case-insensitively, so "V(VLCD)" finds the column v(vlcd).
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: file is empty")

    # HEADER
    _, header = numbered[0]
    names = ["time"] + [name.lower() for name in header[1:]]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise ValueError(f"{path}: duplicate columns {', '.join(duplicates)}")
    missing = [name for name in required if name.lower() not in names]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)} "
                         f"(found {', '.join(names)})")
    if len(numbered) < 3:
        raise ValueError(f"{path}: needs at least two rows of data, found {len(numbered) - 1}")

    # ROWS
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields, "
                             f"the header names {len(names)}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path}, line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}, line {number}: non-finite value '{field}'")
            row.append(value)
        rows.append(row)
    data = np.array(rows)

    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        bad = int(np.argmax(steps < 0)) + 1
        raise ValueError(f"{path}, line {numbered[bad + 1][0]}: time {data[bad, 0]:.9g} s "
                         f"does not increase")

    # Steps below the printed precision repeat a time; the last row of each run stands.
    data = data[np.append(steps > 0, True)]
    if len(data) < 2:
        raise ValueError(f"{path}: needs at least two distinct times")

    return Waveforms((name, data[:, column]) for column, name in enumerate(names))
