"""Reading the tables that ngspice's wrdata writes."""

from pathlib import Path

import numpy as np


def read_rows(path, error=ValueError, named=True, missing=None):
    """Read an ngspice wrdata file into (names, data), data holding one row a line.

    named: the file was written with wr_vecnames and wr_singlescale, so its first line names the
    columns, the first of them time; names come back in lower case. Otherwise every line is data
    and names is None. Blank lines are passed over.

    Raises missing (default error) when there is no file. Raises error when the file cannot be
    read or is empty, when the header lacks time, when a line has more or fewer fields than the
    header (or, without names, the first line), when a field is not a number, when there are
    fewer than two rows, when a value is not finite, or when the first column runs backwards.
    """
    path = Path(path)
    if not path.is_file():
        raise (missing or error)(f"no waveform file {path}")
    try:
        text = path.read_text(errors="replace")
    except OSError as failure:
        raise error(f"cannot read {path}: {failure}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.split("\n"), start=1) if line.strip()]
    if not lines:
        raise error(f"{path} is empty")
    names = None
    if named:
        names = [name.lower() for name in lines.pop(0)[1]]
        if names[0] != "time":
            raise error(f"{path} has no time column in its header")
    width = len(names) if named else len(lines[0][1])
    rows = []
    for number, fields in lines:
        if len(fields) != width:
            raise error(f"{path} line {number} has {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path} line {number} is not numeric") from None
    if len(rows) < 2:
        raise error(f"{path} holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise error(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise error(f"{path} has time running backwards")
    return names, data


def read_table(path, error=ValueError, missing=None):
    """Read a wrdata file written with wr_vecnames and wr_singlescale into {name: array}, names in
    lower case. Raises as read_rows does."""
    names, data = read_rows(path, error, named=True, missing=missing)
    return {name: data[:, index] for index, name in enumerate(names)}
