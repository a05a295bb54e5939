"""Reading ngspice wrdata files (set wr_singlescale, set wr_vecnames).

Line 1 names the vectors, x first; every later line holds one number per name.
"""

import os
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names=(), x=None, min_rows=2):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise WaveError(f"{path}: cannot read ({err.strerror})") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")
    header = lines[0].split()
    if _is_number(header[0]):
        raise WaveError(f"{path}: no header of vector names (set wr_vecnames)")
    dup = sorted({n for n in header if header.count(n) > 1})
    if dup:
        raise WaveError(f"{path}: repeated column {' '.join(dup)} (complex vector written as re/im?)")
    if x is not None and header[0] != x:
        raise WaveError(f"{path}: first column is {header[0]!r}, expected {x!r}")
    missing = [n for n in names if n not in header]
    if missing:
        raise WaveError(f"{path}: missing column {' '.join(missing)} (have {' '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < min_rows:
        raise WaveError(f"{path}: {len(rows)} rows of data, need at least {min_rows}")
    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise WaveError(f"{path}:{row + 2}: {header[col]} is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        row = int(np.argmax(np.diff(data[:, 0]) <= 0))
        raise WaveError(f"{path}:{row + 3}: {header[0]} does not increase")
    return {name: data[:, k] for k, name in enumerate(header)}


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def signoff_path(name):
    """A file of the bench's work folder, $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise WaveError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder) / name
