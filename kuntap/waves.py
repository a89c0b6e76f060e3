"""Reading ngspice wrdata files."""

from pathlib import Path

import numpy as np


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array, with the time scale first.
    """
    text = Path(path).read_text()
    lines = [
        (number, line.split())
        for number, line in enumerate(text.splitlines(), start=1)
        if line.strip()
    ]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header
    names = lines[0][1]
    if names[0].lower() != "time":
        raise ValueError(f"{path}: no header naming time first, found {names[0]!r}")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(
                f"{path}:{number}: {len(fields)} fields, header names {len(names)}"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: non-finite value")
        rows.append(values)
    data = np.array(rows)

    # time scale
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = lines[1 + int(np.argmax(steps <= 0)) + 1][0]
        raise ValueError(f"{path}:{number}: time does not increase")

    return {name: data[:, column] for column, name in enumerate(names)}
