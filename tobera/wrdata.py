from pathlib import Path

import numpy as np

SCALES = ("time", "frequency")         # first name of a wr_vecnames line


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_columns(path, columns):
    """Rows of a numeric text file written by ngspice wrdata, as a 2-D array.

    A first line of vector names (set wr_vecnames) is accepted and skipped.
    """
    path = Path(path)
    with path.open() as stream:
        lines = [line.split() for line in stream]

    rows = []
    for number, tokens in enumerate(lines, start=1):
        if not tokens:
            continue
        if len(tokens) != columns:
            raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
        if not all(_is_number(token) for token in tokens):
            if number == 1 and tokens[0] in SCALES and not any(_is_number(token) for token in tokens):
                continue
            raise ValueError(f"{path}:{number}: not numeric: {' '.join(tokens)}")
        rows.append([float(token) for token in tokens])

    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return data


def read_transient(path, vectors=1):
    """Time and one voltage array per vector from a wrdata file of a transient."""
    data = read_columns(path, 2 * vectors)
    time = data[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(data[:, 2 * k], time):
            raise ValueError(f"{path}: time column of vector {k + 1} differs from the first")
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError(f"{path}: time is not increasing")
    return time, [data[:, 2 * k + 1] for k in range(vectors)]
