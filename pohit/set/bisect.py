"""Qcrit: the least charge whose pulse crosses the level, found by bisection (the specification,
section 3.5), and the gate that a finer bisection agrees with it within
limits.QCRIT_AGREEMENT_FC.

bisect() works on any `crosses(q_fC) -> bool`; it first finds a bracket (a charge that does not
cross below one that does), then halves it until it is no wider than the stated resolution.
Every evaluation counts against a bound on the NUMBER of evaluations; running past it raises.
Qcrit is reported as the upper end of the final bracket: the least charge seen to cross.

Coarse search: resolution COARSE_RES_FC at the strike runs' max time step strike.TMAX_STEP
(0.2 fC: the study docs/set_model_study.md, "Choice", chose it with the model's form and m; the
finer bisection must still agree within qcrit_agreement, which check_agreement gates),
bracket grown from [0, Q_START_FC] by doubling (zero charge gives no pulse).
Fine search (the check): resolution FINE_RES_FC and max time step strike.TMAX_STEP /
FINE_STEP_DIVISOR, from its own bracket around the coarse figure (+-FINE_MARGIN_FC, each end
verified by its own run and widened when it does not hold).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import limits
from . import SetError
from .strike import TMAX_STEP, StrikeSetup, round_charge, run_charges

COARSE_RES_FC = 0.2           # fC: bracket width at which the coarse bisection stops (the study's choice)
FINE_RES_FC = 0.005           # fC: the same for the finer bisection
FINE_STEP_DIVISOR = 4         # the finer bisection's max time step is TMAX_STEP / 4
Q_START_FC = 16.0             # fC: first upper end tried by the coarse search
FINE_MARGIN_FC = 0.5          # fC: half width of the finer search's first bracket
MAX_EVALUATIONS = 40          # runs of one bisection, bracket search included


class QcritDisagreement(SetError):
    """The finer bisection's Qcrit differs from the coarse one by more than the specification's limit."""


@dataclass
class BisectResult:
    qcrit_fC: float                       # least charge seen to cross
    q_below_fC: float                     # greatest charge seen (or taken, 0) not to cross
    resolution_fC: float
    tmax_step: float | None = None        # s, of the runs (None for a synthetic evaluator)
    evaluations: list = field(default_factory=list)   # (q_fC, crossed) in run order
    widths: dict = field(default_factory=dict)        # q_fC -> W (ps) of each strike run (0: no pulse)

    @property
    def count(self) -> int:
        return len(self.evaluations)

    @property
    def crossing_runs(self) -> list:
        """[(q_fC, w_ps)] of the runs that crossed, by charge (strike runs only)."""
        return sorted((q, self.widths[q]) for q, c in self.evaluations if c and q in self.widths)


def bisect(crosses: Callable[[float], bool], resolution_fC: float, lo_fC: float = 0.0,
           hi_fC: float = Q_START_FC, max_evaluations: int = MAX_EVALUATIONS) -> BisectResult:
    """Bisection for the least charge that crosses.

    lo_fC = 0 is taken not to cross without a run; a positive lo_fC is run and moved down while
    it crosses; hi_fC is run and moved up while it does not; then the bracket is halved until
    its width <= resolution_fC. Raises SetError past max_evaluations."""
    if not (resolution_fC > 0 and math.isfinite(resolution_fC)):
        raise SetError(f"bisection resolution {resolution_fC} fC is not positive")
    if not (0 <= lo_fC < hi_fC):
        raise SetError(f"bisection bracket [{lo_fC}, {hi_fC}] fC is not ordered")
    res = BisectResult(qcrit_fC=math.nan, q_below_fC=math.nan, resolution_fC=resolution_fC)

    seen: dict = {}

    def run(q: float) -> bool:
        if q in seen:
            return seen[q]
        if res.count >= max_evaluations:
            raise SetError(f"bisection did not reach {resolution_fC} fC within {max_evaluations} runs "
                           f"(runs: {res.evaluations})")
        got = crosses(q)
        if not isinstance(got, bool):
            raise SetError(f"crossing test at {q} fC gave {got!r}, not a yes/no")
        res.evaluations.append((q, got))
        seen[q] = got
        return got

    lo, hi = round_charge(lo_fC), round_charge(hi_fC)
    step = hi - lo
    if lo > 0:
        while run(lo):
            hi = lo
            lo = round_charge(max(0.0, lo - step))
            step *= 2
            if lo == 0.0:
                break
    step = hi - lo
    while not run(hi):
        lo = hi
        hi = round_charge(hi + step)
        step *= 2
    while hi - lo > resolution_fC:
        mid = round_charge(0.5 * (lo + hi))
        if mid in (lo, hi):
            raise SetError(f"bisection bracket [{lo}, {hi}] fC cannot be halved at 1e-6 fC")
        if run(mid):
            hi = mid
        else:
            lo = mid
    res.qcrit_fC, res.q_below_fC = hi, lo
    return res


def qcrit_agrees(qcrit_fC: float, qcrit_fine_fC: float, limit_fC: float = limits.QCRIT_AGREEMENT_FC) -> bool:
    """The specification, section 3.5 and 9 (qcrit_agreement): |coarse - fine| <= limit."""
    for v in (qcrit_fC, qcrit_fine_fC):
        if not math.isfinite(v):
            raise SetError(f"Qcrit {v} is not a number")
    # both charges lie on the charge grid: their gap is read on it too, so a gap of exactly the
    # limit is not refused for a float's last digit
    return round_charge(abs(qcrit_fC - qcrit_fine_fC)) <= limit_fC


def check_agreement(qcrit_fC: float, qcrit_fine_fC: float) -> None:
    if not qcrit_agrees(qcrit_fC, qcrit_fine_fC):
        raise QcritDisagreement(
            f"Qcrit {qcrit_fC:.6g} fC and the finer bisection's {qcrit_fine_fC:.6g} fC differ by "
            f"{abs(qcrit_fC - qcrit_fine_fC):.4g} fC, more than {limits.QCRIT_AGREEMENT_FC} fC "
            f"(the specification, section 3.5)")


def _strike_crosses(setup: StrikeSetup, run_dir: Path, tag: str, tmax_step: float, widths: dict):
    """crosses(q) by one strike run; each run's W (ps) is kept in `widths`."""
    counter = {"n": 0}

    def crosses(q: float) -> bool:
        counter["n"] += 1
        pt, = run_charges(setup, [q], Path(run_dir), name=f"{tag}{counter['n']:02d}", tmax_step=tmax_step)
        widths[pt.q_fC] = pt.w_s * 1e12
        return pt.crossed
    return crosses


def qcrit_coarse(setup: StrikeSetup, run_dir: Path, resolution_fC: float = COARSE_RES_FC) -> BisectResult:
    widths = {}
    r = bisect(_strike_crosses(setup, run_dir, "bisect", TMAX_STEP, widths), resolution_fC, 0.0, Q_START_FC)
    r.tmax_step, r.widths = TMAX_STEP, widths
    return r


def qcrit_fine(setup: StrikeSetup, run_dir: Path, qcrit_fC: float) -> BisectResult:
    step = TMAX_STEP / FINE_STEP_DIVISOR
    lo = max(0.0, qcrit_fC - FINE_MARGIN_FC)
    widths = {}
    r = bisect(_strike_crosses(setup, run_dir, "fine", step, widths), FINE_RES_FC, lo, qcrit_fC + FINE_MARGIN_FC)
    r.tmax_step, r.widths = step, widths
    return r
