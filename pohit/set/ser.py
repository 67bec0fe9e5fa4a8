"""Gate SER (the specification, section 4; Pulse-width generation probability for gate SER,
section 4.2.2, equations (10) and (11)).

Latch-window masking, the document's equation (10) as the specification, section 4.1, writes it:
    Platch(W) = 0 for W < L;  (W - L) / C for L <= W <= C + L;  1 for W > C + L,
L = latch_window (setup plus hold) and C = clock_period, read from the specification's table
(section 9) through pohit.limits (LATCH_WINDOW, CLOCK_PERIOD, in seconds; used here in ps).
Pgate(W) = Ppulse(W) Platch(W), equation (11). Both are BORROWED values of the document, not
data of the kit on this machine. Only latch-window masking is modelled, as in the document:
logic and electrical masking are not.

A state's SER (section 4.2) is the integral of Ppulse(W) Platch(W) dW over the state's pulse
widths W(Qcrit) .. W(Qmax) (0 where every width lies below L), from the written model (pohit.set.model) at the state's least-Qcrit
vector. Quadrature: scipy.integrate.quad (adaptive Gauss-Kronrod, asked for relative accuracy
QUAD_EPSREL) of the model's density pdf(Q(W)) dQ/dW (pohit.set.ppulse.density_per_s_per_ps)
times Platch(W), over [max(W(Qcrit), L), W(Qmax)] (the integrand is zero below L), with C + L
and the widths of the model's own points (where its pieces join) given as break points where they
fall inside. Its error is stated two ways: quad's own estimate
of the absolute error, and the relative difference between the whole integral and the sum of
the same quadrature over each of the Ppulse table's n intervals (the Pgate column of the
<cell>.<pin>_<state>.ppulse.csv tables: each interval's integral of Ppulse Platch divided by its
width). The two must agree within QUAD_AGREE_REL, else SerError.

A cell's SER is the sum over its outputs of the mean of the output's two states' SER (each state
taken as equally likely); its unmasked rate, Pcollect(Qcrit) - Pcollect(Qmax) of each state,
is weighted the same way; the masking ratio is SER / unmasked rate.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import quad

from .. import limits
from . import SetError
from .ppulse import density_per_s_per_ps

QUAD_EPSREL = 1e-10          # asked of the adaptive quadrature
QUAD_AGREE_REL = 1e-6        # whole integral against the sum over the table's intervals
MASKING_NOTE = ("only latch-window masking is modelled (Pulse-width generation probability for gate SER, section "
                "4.2.2, equation (10)); logic and electrical masking are not")
WEIGHTING_NOTE = ("a cell's figure is the sum over its outputs of the mean of the output's two states (each state "
                  "taken as equally likely; the specification, section 4.2)")


class SerError(SetError):
    """A SER that cannot be computed, or whose quadrature does not agree with itself."""


def latch_window_ps() -> float:
    """L of equation (10), ps (limits.LATCH_WINDOW is in seconds; rounded to 1e-6 ps, which takes
    off the float error of the conversion and nothing of the value)."""
    return round(limits.LATCH_WINDOW * 1e12, 6)


def clock_period_ps() -> float:
    """C of equation (10), ps (limits.CLOCK_PERIOD is in seconds; rounded as latch_window_ps)."""
    return round(limits.CLOCK_PERIOD * 1e12, 6)


def platch(w_ps, latch_window: float | None = None, clock_period: float | None = None):
    """Platch(W) of equation (10) at widths w_ps (ps): (W - L) / C clipped to [0, 1]."""
    L = latch_window_ps() if latch_window is None else float(latch_window)
    C = clock_period_ps() if clock_period is None else float(clock_period)
    if not (math.isfinite(L) and math.isfinite(C) and L >= 0 and C > 0):
        raise SerError(f"latch window {L} ps and clock period {C} ps: need L >= 0 and C > 0")
    w = np.asarray(w_ps, dtype=float)
    if not np.all(np.isfinite(w)):
        raise SerError("a pulse width that is not a number")
    return np.minimum(np.maximum((w - L) / C, 0.0), 1.0)


@dataclass(frozen=True)
class StateSer:
    ser_per_s: float                  # integral of Ppulse Platch dW
    unmasked_rate_per_s: float        # Pcollect(Qcrit) - Pcollect(Qmax): the integral of Ppulse dW
    quad_abs_error_per_s: float       # quad's estimate of its absolute error
    intervals_sum_per_s: float        # the same integral as the sum over the Ppulse table's intervals
    pgate_per_s_per_ps: tuple         # per interval: its integral of Ppulse Platch / its width
    latch_window_ps: float
    clock_period_ps: float

    @property
    def masking_ratio(self) -> float:
        return self.ser_per_s / self.unmasked_rate_per_s

    @property
    def intervals_rel_difference(self) -> float:
        """0 where both are 0 (every width below L: Platch is 0 over the whole range)."""
        d = abs(self.intervals_sum_per_s - self.ser_per_s)
        return d / self.ser_per_s if self.ser_per_s > 0 else (0.0 if d == 0 else math.inf)

    def to_dict(self) -> dict:
        return {"ser_per_s": self.ser_per_s, "unmasked_rate_per_s": self.unmasked_rate_per_s,
                "masking_ratio": self.masking_ratio, "latch_window_ps": self.latch_window_ps,
                "clock_period_ps": self.clock_period_ps,
                "quadrature": {"method": "scipy.integrate.quad in W of Ppulse(W) Platch(W) from the written model, "
                                         f"epsrel {QUAD_EPSREL:g}, over [max(W(Qcrit), L), W(Qmax)]",
                               "abs_error_estimate_per_s": self.quad_abs_error_per_s,
                               "intervals_sum_per_s": self.intervals_sum_per_s,
                               "intervals_rel_difference": self.intervals_rel_difference}}


def _integral(model, qcrit_fC, qmax_fC, area_cm2, a, b, L, C, scale):
    """(value, abs error) of the integral of Ppulse Platch over [a, b] in W (1/s)."""
    lo = max(a, L)
    if not b > lo:
        return 0.0, 0.0
    knots = [float(w) for w in getattr(model, "w_ps", ())]     # the model's own points: its pieces' joins
    pts = sorted({x for x in [C + L] + knots if lo < x < b})

    def f(w):
        return float(density_per_s_per_ps(model, w, qcrit_fC, qmax_fC, area_cm2)[0]) * float(
            platch(w, L, C)) / scale
    val, err = quad(f, lo, b, epsrel=QUAD_EPSREL, epsabs=0.0, limit=200, points=pts or None)
    return val * scale, err * scale


def state_ser(model, table, qcrit_fC: float, qmax_fC: float, area_cm2: float) -> StateSer:
    """The SER of one state from its written model and Ppulse table (pohit.set.ppulse.PpulseTable)."""
    L, C = latch_window_ps(), clock_period_ps()
    platch(0.0, L, C)                           # refuses a window or period that is not one
    edges = np.asarray(table.w_edges_ps, dtype=float)
    if len(edges) < 2 or not np.all(np.diff(edges) > 0):
        raise SerError("the Ppulse table's width edges do not increase")
    unmasked = float(table.expected_per_s)
    if not (math.isfinite(unmasked) and unmasked > 0):
        raise SerError(f"unmasked rate {unmasked} is not a positive number")
    whole, err = _integral(model, qcrit_fC, qmax_fC, area_cm2, edges[0], edges[-1], L, C, unmasked)
    parts = [_integral(model, qcrit_fC, qmax_fC, area_cm2, a, b, L, C, unmasked)[0]
             for a, b in zip(edges[:-1], edges[1:])]
    total = float(sum(parts))
    if not (math.isfinite(whole) and whole >= 0):
        raise SerError(f"SER {whole} is not a number >= 0")
    if abs(total - whole) > QUAD_AGREE_REL * whole:
        raise SerError(f"SER over the whole range {whole:.9g}/s against the sum over the table's intervals "
                       f"{total:.9g}/s: off by more than {QUAD_AGREE_REL} (relative)")
    return StateSer(ser_per_s=whole, unmasked_rate_per_s=unmasked, quad_abs_error_per_s=err,
                    intervals_sum_per_s=total,
                    pgate_per_s_per_ps=tuple(p / w for p, w in zip(parts, np.diff(edges))),
                    latch_window_ps=L, clock_period_ps=C)


@dataclass(frozen=True)
class CellSer:
    ser_per_s: float
    unmasked_rate_per_s: float
    by_output: dict                  # pin -> {"ser_per_s": mean of its states, "unmasked_rate_per_s": mean}

    @property
    def masking_ratio(self) -> float:
        return self.ser_per_s / self.unmasked_rate_per_s

    def to_dict(self) -> dict:
        return {"ser_per_s": self.ser_per_s, "unmasked_rate_per_s": self.unmasked_rate_per_s,
                "masking_ratio": self.masking_ratio, "by_output": self.by_output,
                "weighting": WEIGHTING_NOTE, "masking": MASKING_NOTE}


def weighted(values: dict) -> float:
    """{(pin, state): value} -> the sum over pins of the mean of the pin's two states, each state
    taken as equally likely (the specification, section 4.2): a cell's figure from its states'."""
    pins = list(dict.fromkeys(p for p, _ in values))
    missing = [f"{p}={s}" for p in pins for s in (0, 1) if (p, s) not in values]
    if missing:
        raise SerError(f"no figure for {', '.join(missing)}: both states of every output are needed")
    return sum((values[(p, 0)] + values[(p, 1)]) / 2 for p in pins)


def cell_ser(state_sers: dict, outputs) -> CellSer:
    """state_sers: {(pin, state): StateSer} over every output pin in `outputs` and both states."""
    outputs = list(outputs)
    if not outputs:
        raise SerError("a cell with no output")
    missing = [f"{p}={s}" for p in outputs for s in (0, 1) if (p, s) not in state_sers]
    if missing:
        raise SerError(f"no SER for {', '.join(missing)}: the cell has no SER figure")
    extra = sorted(f"{p}={s}" for p, s in state_sers if p not in outputs or s not in (0, 1))
    if extra:
        raise SerError(f"SER of {extra}, which are not output states of the cell")
    by = {p: {"ser_per_s": weighted({k: v.ser_per_s for k, v in state_sers.items() if k[0] == p}),
              "unmasked_rate_per_s": weighted({k: v.unmasked_rate_per_s for k, v in state_sers.items() if k[0] == p})}
          for p in outputs}
    return CellSer(ser_per_s=weighted({k: v.ser_per_s for k, v in state_sers.items()}),
                   unmasked_rate_per_s=weighted({k: v.unmasked_rate_per_s for k, v in state_sers.items()}),
                   by_output=by)
