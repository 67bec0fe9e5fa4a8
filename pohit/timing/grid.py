"""Index grid refinement (the specification, section 5): the kit's index grid of a table, with
points added where bilinear interpolation between its points misses the unseen bound.

The rule, for one timing group, in rounds:
- every kit index value is kept;
- probe: a direct run at the centre of every cell of the grid not probed before (both axes at
  their interval's middle), for both input edges; the first round probes every cell of the kit's
  grid, each later round the cells that the last round's splits made;
- a cell whose centre misses HALF the base unseen bound (limits.unseen_bound, without any
  class's wider bound) in any of the four tables is split: the axis to split is found by two more
  direct runs on the cell's edges, the slew axis's middle at the cell's lower load and the
  load axis's middle at its lower slew, where bilinear interpolation reduces to linear on one axis
  only. The slew interval is split when its edge run misses half the bound, the load interval
  when its edge run does; when the centre misses but neither edge run does, the axis whose edge
  run comes nearer its bound is split (each edge's error is then under half the bound, so the
  split one's falls to about a quarter of it and the sum stays under the whole bound);
- each split adds the interval's middle to that axis (once, however many loads or slews flagged
  it), which makes new cells across the whole row or column; the next round probes them;
- the rounds end when a round splits nothing, or after MAX_ROUNDS rounds (a count). When the last
  round still split, the cells it made are not probed and the refinement record says so.

So at the end every cell of the written grid has had its centre probed and met half the bound,
unless MAX_ROUNDS was reached. Before, the refinement probed the kit's cells once and never the
cells its splits made: the written inv_1 A->Y cell_fall missed the whole bound at the centre of
such a cell (1.29 ns, 2.45 fF: 3.03 ps against 2.58 ps), which nothing probed.

Half the bound, not the whole: interpolation in the new, halved interval still errs, by about a
quarter of the old error for a smooth curve, and the unseen check judges the written table
afterwards, with its own reference deck, at points off its grid, among them the centre of every
cell that the refinement made (pohit.checks.unseen).

All functions here are pure (no runs); pohit.timing.nldm runs the points and calls them.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import limits

REFINE_FRACTION = 0.5         # of the base unseen bound: a probe missing this splits its interval
MAX_ROUNDS = 4                # refinement rounds of a group, at most (a count, not seconds)


@dataclass(frozen=True)
class Probe:
    kind: str                  # "centre", "slew_edge" (slew middle at the lower load), "load_edge"
    i: int                     # interval on index_1 (slew)
    j: int                     # interval on index_2 (load)
    slew: float
    load: float

    @property
    def label(self) -> str:
        return f"{self.kind}_{self.i}_{self.j}"


def mid(axis, k: int) -> float:
    return 0.5 * (float(axis[k]) + float(axis[k + 1]))


def centre_probes(index_1, index_2) -> list:
    """The middle of every interval of the grid, both axes."""
    return [Probe("centre", i, j, mid(index_1, i), mid(index_2, j))
            for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def cell_key(index_1, index_2, i: int, j: int) -> tuple:
    """A cell of a grid by its corners' index values (slew from, to, load from, to): the same cell
    whatever the axes' other values."""
    return (float(index_1[i]), float(index_1[i + 1]), float(index_2[j]), float(index_2[j + 1]))


def new_centre_probes(index_1, index_2, probed) -> list:
    """The centre probes of the grid's cells that are not in `probed` (cell_key values)."""
    return [p for p in centre_probes(index_1, index_2) if cell_key(index_1, index_2, p.i, p.j) not in probed]


def edge_probes(index_1, index_2, intervals) -> list:
    """For each flagged interval (i, j): the slew middle at load index_2[j] and the load middle at
    slew index_1[i]."""
    out = []
    for i, j in intervals:
        out.append(Probe("slew_edge", i, j, mid(index_1, i), float(index_2[j])))
        out.append(Probe("load_edge", i, j, float(index_1[i]), mid(index_2, j)))
    return out


def interpolated(table, index_1, index_2, p: Probe) -> float:
    """The table's bilinear value at a probe (its interval is known, so no search)."""
    t = np.asarray(table, dtype=float)
    i, j = p.i, p.j
    x0, x1 = float(index_1[i]), float(index_1[i + 1])
    y0, y1 = float(index_2[j]), float(index_2[j + 1])
    u = (p.slew - x0) / (x1 - x0)
    v = (p.load - y0) / (y1 - y0)
    return float((1 - u) * (1 - v) * t[i, j] + u * (1 - v) * t[i + 1, j] + (1 - u) * v * t[i, j + 1]
                 + u * v * t[i + 1, j + 1])


def errors(tables: dict, index_1, index_2, p: Probe, direct: dict, time_s: float = 1e-9) -> list:
    """[(table type, interpolated, direct, error, allowed)] of every table measured at p: the
    bilinear value against the direct run's value (table units), allowed REFINE_FRACTION of the
    base unseen bound (time_s converts table units to seconds for the bound)."""
    out = []
    for k, d in direct.items():
        m = interpolated(tables[k], index_1, index_2, p)
        out.append((k, m, d, abs(m - d), REFINE_FRACTION * limits.unseen_bound(d * time_s) / time_s))
    return out


def misses(tables: dict, index_1, index_2, p: Probe, direct: dict, time_s: float = 1e-9) -> list:
    """The errors() entries that miss their allowed error."""
    return [e for e in errors(tables, index_1, index_2, p, direct, time_s) if not e[3] <= e[4]]


def worst_ratio(errs: list) -> float:
    """The largest error / allowed of errors() entries (0 for none)."""
    return max((e[3] / e[4] for e in errs), default=0.0)


def split_axes(centre_miss: bool, slew_edge_ratio: float, load_edge_ratio: float) -> tuple[bool, bool]:
    """(split the slew interval, split the load interval) of one interval, from whether its centre
    missed and the worst error / allowed of its two edge runs."""
    if not centre_miss:
        return False, False
    s, l = slew_edge_ratio > 1.0, load_edge_ratio > 1.0
    if s or l:
        return s, l
    return (True, False) if slew_edge_ratio >= load_edge_ratio else (False, True)


def refined_axis(axis, split_intervals) -> np.ndarray:
    """The axis with the middle of each split interval added; every value of the axis is kept."""
    axis = np.asarray(axis, dtype=float)
    add = [mid(axis, k) for k in sorted(set(split_intervals))]
    out = np.unique(np.concatenate([axis, np.asarray(add, dtype=float)]))
    if not all(np.any(np.isclose(out, a, rtol=0, atol=0)) for a in axis):
        raise ValueError("a kit index value was lost in refinement")
    return out


def positions(refined, kit_axis) -> list:
    """Where each kit index value sits in the refined axis."""
    refined = np.asarray(refined, dtype=float)
    out = []
    for a in kit_axis:
        hit = np.nonzero(refined == float(a))[0]
        if len(hit) != 1:
            raise ValueError(f"kit index {a} is not in the refined axis {refined.tolist()}")
        out.append(int(hit[0]))
    return out


def refined_middles(kit_axis, refined) -> list:
    """The middle of every interval of the refined axis that a split made (the intervals that are
    not the kit's own)."""
    kit = set(float(a) for a in kit_axis)
    r = [float(x) for x in refined]
    out = []
    for k in range(len(r) - 1):
        if r[k] not in kit or r[k + 1] not in kit:
            out.append((k, 0.5 * (r[k] + r[k + 1])))
    return out
