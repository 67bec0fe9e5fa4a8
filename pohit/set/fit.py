"""Least-squares polynomial W(Q) in Q: the method as the document writes it (the specification,
section 3.9: degree 3 or 4, computed and reported for every cell-state as the baseline, never
written as the model while it misses; degree 2 only for the report of section 3.11). The written
model is pohit.set.model's form in sqrt(Q - Q0).

The polynomial is written in the normalised charge x = (Q - q0) / span, with q0 = Qcrit and
span = Qmax - Qcrit, so the least-squares system stays well conditioned:
    w_ps = sum_k coef_ps[k] * x**k,   x = (q_fC - q0_fC) / span_fC.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import SetError


@dataclass(frozen=True)
class PolyFit:
    degree: int
    q0_fC: float
    span_fC: float
    coef_ps: tuple            # ascending powers of x
    rms_ps: float             # residual on the samples it was fitted to

    def x(self, q_fC):
        return (np.asarray(q_fC, dtype=float) - self.q0_fC) / self.span_fC

    def __call__(self, q_fC):
        """W in ps at charge(s) q_fC."""
        return np.polynomial.polynomial.polyval(self.x(q_fC), self.coef_ps)

    def slope(self, q_fC):
        """dW/dQ in ps/fC."""
        d = np.polynomial.polynomial.polyder(self.coef_ps)
        return np.polynomial.polynomial.polyval(self.x(q_fC), d) / self.span_fC

    def dq_dw(self, q_fC):
        """dQ/dW in fC/ps: 1 / (dW/dQ)."""
        return 1.0 / self.slope(q_fC)

    def monotonic_rise(self, q_lo_fC: float, q_hi_fC: float, grid: int = 2001) -> bool:
        """No turning point on [q_lo, q_hi] and dW/dQ > 0 on a grid of it."""
        if self.turning_points(q_lo_fC, q_hi_fC):
            return False
        return bool(np.all(self.slope(np.linspace(q_lo_fC, q_hi_fC, grid)) > 0))

    def turning_points(self, q_lo_fC: float, q_hi_fC: float) -> list[float]:
        """Charges in (q_lo, q_hi) where dW/dQ changes sign."""
        d = np.polynomial.polynomial.polyder(self.coef_ps)
        if len(d) < 2 or not np.any(d[1:]):
            return []
        roots = np.polynomial.polynomial.polyroots(d)
        out = []
        for r in roots:
            if abs(r.imag) > 1e-12 * max(1.0, abs(r.real)):
                continue
            q = self.q0_fC + r.real * self.span_fC
            if q_lo_fC < q < q_hi_fC:
                eps = 1e-7 * self.span_fC
                if np.sign(self.slope(q - eps)) != np.sign(self.slope(q + eps)):
                    out.append(float(q))
        return sorted(out)

    def to_dict(self) -> dict:
        return {"degree": self.degree, "form": "w_ps = sum_k coef_ps[k] * x**k, x = (q_fC - q0_fC) / span_fC",
                "q0_fC": self.q0_fC, "span_fC": self.span_fC, "coef_ps": list(self.coef_ps),
                "rms_ps": self.rms_ps}


def fit_poly(q_fC, w_ps, degree: int, q0_fC: float | None = None, span_fC: float | None = None) -> PolyFit:
    """Least-squares polynomial of `degree` through the samples (q_fC, w_ps)."""
    q = np.asarray(q_fC, dtype=float)
    w = np.asarray(w_ps, dtype=float)
    if q.ndim != 1 or q.shape != w.shape:
        raise SetError(f"samples: {q.shape} charges and {w.shape} widths")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(w))):
        raise SetError("samples hold a value that is not a number")
    if degree < 1 or len(q) <= degree:
        raise SetError(f"a degree-{degree} fit needs more than {degree} samples, got {len(q)}")
    if len(np.unique(q)) <= degree:
        raise SetError(f"a degree-{degree} fit needs more than {degree} distinct charges")
    q0 = float(q.min()) if q0_fC is None else float(q0_fC)
    span = float(q.max() - q.min()) if span_fC is None else float(span_fC)
    if not (span > 0 and math.isfinite(span)):
        raise SetError(f"sample span {span} fC is not positive")
    x = (q - q0) / span
    v = np.vander(x, degree + 1, increasing=True)
    coef, *_ = np.linalg.lstsq(v, w, rcond=None)
    if not np.all(np.isfinite(coef)):
        raise SetError(f"degree-{degree} fit gave coefficients that are not numbers")
    rms = float(np.sqrt(np.mean((v @ coef - w) ** 2)))
    return PolyFit(degree=degree, q0_fC=q0, span_fC=span, coef_ps=tuple(float(c) for c in coef), rms_ps=rms)
