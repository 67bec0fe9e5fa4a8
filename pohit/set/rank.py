"""A first cell ranking by the unmasked pulse rate (before the gate SER of the specification,
section 4).

A cell's unmasked pulse rate is the sum over its outputs and both states of
Pcollect(Qcrit) - Pcollect(Qmax) (the specification, sections 3.6 and 3.7): the rate of strikes
whose pulse reaches VDD/2 at the state's least-Qcrit vector, each with that state's own area A
and the borrowed F, K and Qs. It counts every such pulse: the latch-window masking Platch(W) and
the per-cell SER of section 4 come later and will change the order where pulse widths differ.
Cells are ranked by that rate, higher rate first (most easily upset first); equal rates keep the
order the cells were given in.
"""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from . import SetError
from .characterise import vector_text
from .ppulse import BORROWED_NOTE, pcollect

RANKING_NOTE = ("The unmasked pulse rate counts every pulse that reaches VDD/2: the latch-window masking "
                "Platch(W) and the per-cell SER of the specification, section 4, come later. " + BORROWED_NOTE
                + "; A is each state's own.")
CSV_COLUMNS = ("rank", "cell", "unmasked_rate_per_s", "least_qcrit_fC", "least_pin", "least_state",
               "least_vector", "states")


def state_rate(s) -> float:
    """Pcollect(Qcrit) - Pcollect(Qmax) (1/s) of one characterised state."""
    r = float(pcollect(s.qcrit_fC, s.area_cm2) - pcollect(s.qmax_fC, s.area_cm2))
    if not (math.isfinite(r) and r > 0):
        raise SetError(f"{s.cell} {s.pin}={s.state}: unmasked rate {r} is not a positive number")
    return r


@dataclass(frozen=True)
class CellRank:
    cell: str                 # short name (inv_1)
    rate_per_s: float         # sum over outputs and states
    least_qcrit_fC: float
    least_pin: str
    least_state: int
    least_vector: str
    states: int
    rank: int = 0


def cell_rank(cell: str, states) -> CellRank:
    """One cell's row: its rate (sum over states) and its least Qcrit over outputs and states."""
    states = list(states)
    if not states:
        raise SetError(f"{cell}: no characterised state to rank")
    least = min(states, key=lambda s: s.qcrit_fC)      # the first of equal ones
    return CellRank(cell=cell, rate_per_s=sum(state_rate(s) for s in states), least_qcrit_fC=least.qcrit_fC,
                    least_pin=least.pin, least_state=least.state, least_vector=vector_text(least.vector),
                    states=len(states))


def rank(rows) -> list[CellRank]:
    """Rows by rate, higher first (a stable sort: equal rates keep their given order), numbered from 1."""
    rows = list(rows)
    names = [r.cell for r in rows]
    if len(set(names)) != len(names):
        raise SetError(f"a cell is ranked twice: {names}")
    order = sorted(range(len(rows)), key=lambda i: -rows[i].rate_per_s)
    return [CellRank(**{**rows[i].__dict__, "rank": k + 1}) for k, i in enumerate(order)]


def write_csv(rows, path: Path) -> Path:
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(CSV_COLUMNS)
        for r in rows:
            w.writerow([r.rank, r.cell, f"{r.rate_per_s:.6e}", f"{r.least_qcrit_fC:.3f}", r.least_pin,
                        r.least_state, r.least_vector, r.states])
    return Path(path)


def markdown(rows) -> list[str]:
    lines = ["## First ranking: unmasked pulse rate (the specification, sections 3.6, 3.7; section 4 later)", "",
             "Each cell's rate is the sum over its outputs and both states of Pcollect(Qcrit) - Pcollect(Qmax), "
             "at each state's least-Qcrit vector, higher rate first. " + RANKING_NOTE, "",
             "| rank | cell | unmasked rate 1/s | least Qcrit fC | at pin=state | vector | states |",
             "|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r.rank} | {r.cell} | {r.rate_per_s:.3e} | {r.least_qcrit_fC:.3f} | "
                     f"{r.least_pin}={r.least_state} | {r.least_vector} | {r.states} |")
    return lines + [""]
