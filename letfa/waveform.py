"""Waveform tables and crossings."""

from pathlib import Path

import numpy as np


class MissingColumnError(KeyError, ValueError):
    """A column that the table does not hold."""

    def __str__(self):
        return str(self.args[0]) if self.args else ""


class Table(dict):
    """Columns of one wrdata file by lower-case name, with v(name) and name interchangeable."""

    def _find(self, name):
        key = str(name).lower()
        if key.startswith("v(") and key.endswith(")"):
            aliases = [key, key[2:-1]]
        else:
            aliases = [key, f"v({key})"]
        for alias in aliases:
            if dict.__contains__(self, alias):
                return alias
        return None

    def __contains__(self, name):
        return self._find(name) is not None

    def __missing__(self, name):
        alias = self._find(name)
        if alias is None:
            raise MissingColumnError(f"no column {name!r} in table, columns are {sorted(self)}")
        return dict.__getitem__(self, alias)


def read_table(path, columns=()):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into a Table of arrays."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # check header
    names = lines[0].lower().split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: header does not begin with time (set wr_vecnames?)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names {names} (set wr_singlescale?)")
    if len(names) < 2:
        raise ValueError(f"{path}: no data column")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    # parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: not a number ({error})") from None
        if not np.all(np.isfinite(row)):
            raise ValueError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    data = np.array(rows, dtype=float)

    # check time axis
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time goes backwards (more than one plot in the file?)")

    # check requested columns
    table = Table((name, data[:, i].copy()) for i, name in enumerate(names))
    missing = [name for name in columns if name not in table]
    if missing:
        raise MissingColumnError(f"{path}: no column {missing}, columns are {names}")
    return table


def crossings(time, values, level, rising=True):
    """Return the linearly interpolated times where values cross level in one direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError(f"time and values must be 1-D of one length, got {time.shape} and {values.shape}")
    if time.size < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and np.isfinite(level)):
        raise ValueError("NaN or infinite sample")
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes backwards")

    # Treat a sample exactly at the level as high, so rising and falling crossings always alternate.
    high = values >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    # interpolate between the two samples
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
