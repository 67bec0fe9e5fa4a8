"""Bilinear interpolation of an NLDM table, as a static timing tool looks a value up.

Rule: on each axis the interval is the one holding the point; a point below the first index
value uses the first interval and a point above the last uses the last interval, so outside the
grid the value is extrapolated linearly from the nearest end interval (OpenSTA's table lookup
does the same). Within the cell the value is bilinear in (index_1, index_2):

    v = (1-u)(1-t) v[i][j] + (1-u) t v[i][j+1] + u (1-t) v[i+1][j] + u t v[i+1][j+1]

with u = (x1 - x1[i]) / (x1[i+1] - x1[i]) and t = (x2 - x2[j]) / (x2[j+1] - x2[j]).
"""
from __future__ import annotations

import numpy as np

from .. import libread
from ..errors import PohitError


class InterpError(PohitError, ValueError):
    pass


def interval(axis, x: float) -> tuple[int, float]:
    """(i, u): x lies at fraction u of interval i (axis[i] .. axis[i+1]); u < 0 or u > 1 outside
    the grid, where the first or last interval is used."""
    a = np.asarray(axis, dtype=float)
    if a.ndim != 1 or len(a) < 2:
        raise InterpError(f"an axis needs at least two values, got {a.tolist()}")
    if not np.all(np.diff(a) > 0):
        raise InterpError(f"axis values must increase: {a.tolist()}")
    if not np.isfinite(x):
        raise InterpError(f"not a finite point: {x}")
    i = int(np.searchsorted(a, x, side="right")) - 1
    i = min(max(i, 0), len(a) - 2)
    return i, (x - a[i]) / (a[i + 1] - a[i])


def bilinear(table: libread.Table, x1: float, x2: float) -> float:
    """Value of a 2-D NLDM table at (index_1 = x1, index_2 = x2), in the table's units."""
    v = np.asarray(table.values, dtype=float)
    if v.shape != (len(table.index_1), len(table.index_2)):
        raise InterpError(f"values of shape {v.shape} do not fit the index "
                          f"({len(table.index_1)} x {len(table.index_2)})")
    i, u = interval(table.index_1, x1)
    j, t = interval(table.index_2, x2)
    return float((1 - u) * (1 - t) * v[i, j] + (1 - u) * t * v[i, j + 1]
                 + u * (1 - t) * v[i + 1, j] + u * t * v[i + 1, j + 1])
