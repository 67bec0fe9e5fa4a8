"""The written W(Q) model: one fixed form in u = sqrt(Q - Q0) (the specification, section 3.9).

Just above Qcrit the pulse width rises as the square root of (Q - Q0), Q0 the charge at which
the pulse first reaches the crossing level; no polynomial in Q follows that onset (the baseline
fits of pohit.set.fit show it). So the written model is a function of u = sqrt(Q - Q0):

- Q0 (onset_charge): where W^2 extrapolates linearly to zero through the two crossing runs
  nearest Qcrit, clamped to the coarse bisection's last bracket [q_below, Qcrit].
- The points (model_points): the m sample charges of section 3.8 and every run of the coarse
  bisection that crossed (their W is already measured; no run is added for the model).
- The form, fixed for every cell-state by the study docs/set_model_study.md (made by
  `pohit study-set-form`): WRITTEN_FORM. The candidates the study compared are both here:
    "pchip"    a monotone piecewise cubic (scipy's PchipInterpolator) in u through (0, 0) and
               the points;
    "poly3", "poly4"  a least-squares polynomial of degree 3 or 4 in u with no constant term,
               weighted by 1 / max(unseen_rel * W, unseen_abs).

dQ/dW = 2u / (dW/du): non-negative and finite wherever dW/du > 0, which monotonic_rise checks.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from .. import limits
from . import SetError

FORMS = ("pchip", "poly3", "poly4")
# The study (docs/set_model_study.md, section "Choice") fixed the form and m; see
# pohit.set.sample.M_SAMPLES for m.
WRITTEN_FORM = "pchip"
MONOTONE_GRID = 4001          # points at which a model's slope is checked over its charge range


def onset_charge(crossing_runs, q_below_fC: float, qcrit_fC: float) -> float:
    """Q0: where W^2 extrapolates linearly to zero through the two crossing runs nearest Qcrit,
    clamped to [q_below_fC, qcrit_fC]. crossing_runs: [(q_fC, w_ps)] of runs that crossed."""
    pts = sorted((float(q), float(w)) for q, w in crossing_runs if w > 0)
    if not (math.isfinite(q_below_fC) and math.isfinite(qcrit_fC) and q_below_fC < qcrit_fC):
        raise SetError(f"bisection bracket [{q_below_fC}, {qcrit_fC}] fC is not ordered")
    if len(pts) < 2:
        raise SetError(f"Q0 needs two crossing runs, got {len(pts)}")
    if pts[0][0] != qcrit_fC:
        raise SetError(f"the lowest crossing run {pts[0][0]} fC is not Qcrit {qcrit_fC} fC")
    (q1, w1), (q2, w2) = pts[0], pts[1]
    if not w2 > w1:
        raise SetError(f"W does not rise between the two crossing runs nearest Qcrit "
                       f"({q1} fC: {w1} ps, {q2} fC: {w2} ps); no onset can be extrapolated")
    slope = (w2 ** 2 - w1 ** 2) / (q2 - q1)          # ps^2 / fC
    q0 = q1 - w1 ** 2 / slope
    return float(min(max(q0, q_below_fC), qcrit_fC))


def model_points(samples, crossing_runs) -> list:
    """The points the model goes through: the samples and the bisection's crossing runs, sorted
    by charge, each charge once (a sample that is a bisection run is the same run)."""
    pts = {}
    for q, w in list(samples) + list(crossing_runs):
        k = round(float(q), 6)
        if k in pts and abs(pts[k] - float(w)) > 1e-9:
            raise SetError(f"two runs at {k} fC give {pts[k]} and {w} ps")
        pts[k] = float(w)
    out = sorted(pts.items())
    if any(not (w > 0 and math.isfinite(w)) for _, w in out):
        raise SetError(f"a model point has no positive width: {out}")
    return out


@dataclass(frozen=True)
class SqrtModel:
    """W(Q) in ps as a function of u = sqrt(Q - Q0), Q in fC."""
    form: str
    q0_fC: float
    q_fC: tuple               # the points' charges
    w_ps: tuple               # their widths
    coef_ps: tuple = ()       # poly forms: coefficients of u^1 .. u^d

    def __post_init__(self):
        if self.form not in FORMS:
            raise SetError(f"model form {self.form!r} is not one of {FORMS}")
        if self.form == "pchip":
            u = np.sqrt(np.asarray(self.q_fC) - self.q0_fC)
            object.__setattr__(self, "_pchip", PchipInterpolator(np.r_[0.0, u], np.r_[0.0, self.w_ps],
                                                                 extrapolate=False))

    @property
    def q_last_fC(self) -> float:
        return float(self.q_fC[-1])

    def u(self, q_fC):
        q = np.asarray(q_fC, dtype=float)
        if np.any(q < self.q0_fC) or np.any(q > self.q_last_fC + 1e-9):
            raise SetError(f"charge outside the model's range {self.q0_fC:.6g} .. {self.q_last_fC:.6g} fC")
        return np.sqrt(np.clip(q - self.q0_fC, 0.0, None))

    def w_of_u(self, u):
        if self.form == "pchip":
            return self._pchip(np.minimum(u, self._pchip.x[-1]))
        return np.polynomial.polynomial.polyval(u, (0.0,) + tuple(self.coef_ps))

    def dw_du(self, u):
        if self.form == "pchip":
            return self._pchip.derivative()(np.minimum(u, self._pchip.x[-1]))
        return np.polynomial.polynomial.polyval(u, np.polynomial.polynomial.polyder((0.0,) + tuple(self.coef_ps)))

    def __call__(self, q_fC):
        """W in ps at charge(s) q_fC."""
        return self.w_of_u(self.u(q_fC))

    def dq_dw(self, q_fC):
        """dQ/dW in fC/ps: 2u / (dW/du)."""
        u = self.u(q_fC)
        return 2.0 * u / self.dw_du(u)

    def slope(self, q_fC):
        """dW/dQ in ps/fC (infinite at Q0)."""
        u = self.u(q_fC)
        with np.errstate(divide="ignore"):
            return self.dw_du(u) / (2.0 * u)

    def monotonic_rise(self, q_lo_fC: float, q_hi_fC: float) -> bool:
        """dW/du > 0 on [q_lo, q_hi]: W rises, dQ/dW is finite and non-negative."""
        u = np.linspace(float(self.u(q_lo_fC)), float(self.u(q_hi_fC)), MONOTONE_GRID)
        d = self.dw_du(u)
        return bool(np.all(np.isfinite(d)) and np.all(d > 0))

    def q_of_w(self, w_ps: float, q_lo_fC: float, q_hi_fC: float) -> float:
        """The charge in [q_lo, q_hi] at which the model gives w_ps."""
        return float(brentq(lambda q: float(self(q)) - w_ps, q_lo_fC, q_hi_fC, xtol=1e-12, rtol=1e-14))

    def to_dict(self) -> dict:
        d = {"form": self.form, "q0_fC": self.q0_fC,
             "variable": "u = sqrt(q_fC - q0_fC), u in sqrt(fC)",
             "points": [{"q_fC": q, "w_ps": w} for q, w in zip(self.q_fC, self.w_ps)]}
        if self.form == "pchip":
            d["definition"] = ("scipy.interpolate.PchipInterpolator through (u=0, w=0) and the points "
                               "(u_i = sqrt(q_i - q0), w_i); w_ps = P(u)")
        else:
            d["definition"] = "w_ps = sum_k coef_ps[k-1] * u**k, k = 1 .. degree"
            d["coef_ps"] = list(self.coef_ps)
        return d


def fit_model(points, q0_fC: float, form: str = WRITTEN_FORM) -> SqrtModel:
    """The model of `form` through points [(q_fC, w_ps)] (sorted, distinct, all above q0_fC)."""
    q = np.array([p[0] for p in points], dtype=float)
    w = np.array([p[1] for p in points], dtype=float)
    if len(q) < 2 or np.any(np.diff(q) <= 0):
        raise SetError(f"model points {list(zip(q, w))} are not distinct increasing charges")
    if not q[0] > q0_fC:
        raise SetError(f"model points start at {q[0]} fC, not above Q0 {q0_fC} fC")
    if form == "pchip":
        return SqrtModel(form, float(q0_fC), tuple(q.tolist()), tuple(w.tolist()))
    if form not in FORMS:
        raise SetError(f"model form {form!r} is not one of {FORMS}")
    degree = int(form[-1])
    if len(q) <= degree:
        raise SetError(f"a degree-{degree} fit in u needs more than {degree} points, got {len(q)}")
    u = np.sqrt(q - q0_fC)
    wt = 1.0 / np.maximum(limits.UNSEEN_REL * w, limits.UNSEEN_ABS * 1e12)
    v = np.vstack([u ** k for k in range(1, degree + 1)]).T
    coef, *_ = np.linalg.lstsq(v * wt[:, None], w * wt, rcond=None)
    if not np.all(np.isfinite(coef)):
        raise SetError(f"degree-{degree} fit in u gave coefficients that are not numbers")
    return SqrtModel(form, float(q0_fC), tuple(q.tolist()), tuple(w.tolist()), tuple(float(c) for c in coef))
