"""Reading the files that ngspice's wrdata writes with wr_singlescale and wr_vecnames.

Such a file is a header of vector names, the analysis's scale first (temp-sweep, v-sweep,
time, frequency), then one row of numbers a point. read() returns the scale and the named
columns, or raises the caller's error class with a message that names the file and the fault:
a missing or empty file, a missing or non-numeric column, a ragged row, too few rows, a value
that is not finite, or a scale that does not rise.
"""

from pathlib import Path

import numpy as np


def read(path, columns, error, what="file", scale=None, scale_name=None):
    """{name: numpy array} of the scale and columns (names in lower case) of one wrdata file.

    error: the exception class to raise; what: the file's kind, for the messages ("sweep file");
    scale: the scale's name, checked against the header, or None to take the first column;
    scale_name: how a non-rising scale is named in the message (default: the scale's name).
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {what}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise error(f"{path}: the {what} is empty")
    names = [name.lower() for name in lines[0]]
    scale = names[0] if scale is None else scale.lower()
    wanted = [scale] + [column.lower() for column in columns if column.lower() != scale]
    for name in wanted:
        if name not in names:
            raise error(f"{path}: no column {name!r} (the header has {' '.join(names)})")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise error(f"{path}, line {number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise error(f"{path}, line {number}: a value that is not a number: {' '.join(words)}") from None
    if len(rows) < 2:
        raise error(f"{path}: {len(rows)} rows of numbers, too few for a sweep")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise error(f"{path}: a value that is not finite")
    steps = np.diff(table[:, names.index(scale)])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 3
        values = table[:, names.index(scale)]
        raise error(f"{path}, line {bad}: {scale_name or scale} does not rise "
                    f"({values[bad - 3]:g} then {values[bad - 2]:g})")
    return {name: table[:, names.index(name)] for name in wanted}
