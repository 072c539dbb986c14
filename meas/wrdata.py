"""Reader of ngspice `wrdata` files."""

import os
from pathlib import Path

import numpy as np

from .errors import MeasError


def read_wrdata(path, nvec, min_rows=10):
    """Read a wrdata file of `nvec` vectors.

    Returns (t, v): t the scale (1-D, n rows), v the values, shape (nvec, n).
    """
    path = Path(path)
    if nvec < 1:
        raise MeasError(f"nvec must be at least 1, not {nvec}")
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    ncol = 2 * nvec
    rows = []
    with path.open() as fh:
        for lineno, line in enumerate(fh, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != ncol:
                raise MeasError(f"{path}:{lineno}: {len(words)} columns, expected {ncol} "
                                f"(time and value for each of {nvec} vectors)")
            try:
                rows.append([float(w) for w in words])
            except ValueError:
                raise MeasError(f"{path}:{lineno}: not a number in {line.strip()[:60]!r}") from None
    if len(rows) < min_rows:
        raise MeasError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise MeasError(f"{path}: a value is not finite (nan or inf)")
    t = a[:, 0]
    for k in range(1, nvec):
        if not np.array_equal(a[:, 2 * k], t):
            raise MeasError(f"{path}: the scale of vector {k + 1} differs from the first's")
    if np.any(np.diff(t) < 0):
        i = int(np.argmax(np.diff(t) < 0))
        raise MeasError(f"{path}: the scale runs backwards after row {i + 1}")
    return t, a[:, 1::2].T


def read_run(name, nvec, min_rows=10):
    """A bench's own output in the sign-off's run folder: (t, v, vdd) from
    $SIGNOFF_DIR/name and $SIGNOFF_VDD (the corner's supply). Raises
    MeasError when either variable is missing."""
    try:
        d, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        raise MeasError(f"SIGNOFF_DIR and SIGNOFF_VDD must be set: {e}") from None
    t, v = read_wrdata(Path(d) / name, nvec, min_rows)
    return t, v, vdd
