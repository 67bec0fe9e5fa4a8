"""Playback of the gate SER against direct ngspice runs (the specification, sections 4.3 and 6.4).

What it computes. A state's gate SER is, by Pulse-width generation probability for gate SER,
section 3.1, equations (2) and (3), with section 4.2.2's masking (equations (10) and (11)), the
integral of Ppulse(W) Platch(W) dW over the state's pulse widths (the specification, sections 4.1
and 4.2). Ppulse(W) dW is the probability that the collected charge falls where the pulse has
width W (that document, section 3.2, equations (4) to (6)), so the same figure is the integral in
charge

    SER = integral over Q in [Qcrit, Qmax] of Platch(W(Q)) * (-dPcollect/dQ) dQ,
    -dPcollect/dQ = Pcollect(Q) / Qs,   Pcollect(Q) = F K A exp(-Q / Qs)

(the specification, section 3.6: F, K, Qs the document's borrowed values, A the state's
area_cm2). Here W(Q) is taken from direct ngspice runs only: the playback record's runs of the
separately written reference deck at charges the model never saw (playback.unseen_fC,
playback.w_direct_ps), never from the product's model. Platch is this module's own (the
specification, section 4.1, that document's equation (10)): 0 for W < L, (W - L) / C for
L <= W <= C + L, 1 above, L = latch_window, C = clock_period.

Why it is separate. SER is a model that neither OpenSTA nor Yosys reads (the specification,
sections 4.3 and 6.4), so no tool checks it; it is played back here, by code written apart from
the product's SER, model, Ppulse and Platch code, none of which this module imports or calls. Of
the project it uses only the raw table of the specification's figures (pohit.limits.SPEC, section
9's values in section 9's units), which it converts with its own unit table (UNITS), so a
product constant derived from that table in a wrong unit does not carry over into this check.

Quadrature and its error. The trapezoid rule over the direct charges q_1 < ... < q_n (at least
3, all inside [Qcrit, Qmax]); the two end pieces [Qcrit, q_1] and [q_n, Qmax] are taken with the
nearest direct run's W (Platch constant there, Pcollect integrated exactly). The check states
its own quadrature error: the difference between the trapezoid on every charge and on every
second charge (the first and last kept), plus the whole contribution of the two end pieces.

Verdict (limit: the specification's unseen_rel, 5 %). With bound = unseen_rel * direct SER, a
state passes when |model - direct| + error <= bound, misses when |model - direct| - error > bound,
and is otherwise undecided, which raises CheckError: an undecided result is never a pass. A state
whose written SER is null gets no verdict (passed None) with its ser_error as the reason. The
cell (the specification, section 4.2): its direct SER is the sum over its outputs of the mean of
the output's two states' direct SER, its error combined the same way, judged the same way against
the cell's written SER; no cell verdict when that is null or a state has none.

Garbled or missing input (a missing file, bad JSON, a missing field, lengths that differ, a
charge or W that is not a finite number >= 0, charges not increasing or outside [Qcrit, Qmax],
fewer than 3 direct runs, a missing state, a direct charge that is one of the model's points, so
that the premise of unseen charges fails) raises CheckError.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from .. import limits
from . import CheckError

# This module's own units: a unit of the specification's section 9 table -> its factor to SI
# (s, C, fraction, 1/(cm2 s), 1). Areas stay in cm2 as F is per cm2.
UNITS = {
    "ps": 1e-12,
    "fC": 1e-15,
    "%": 1e-2,
    "1/(cm2 s)": 1.0,
    "1": 1.0,
}
MODEL_POINT_TOL_FC = 1e-6     # a direct charge this close to a model point is that point
MIN_RUNS = 3


def _spec_si(name: str) -> float:
    """The specification's figure `name` (section 9) in SI, by this module's unit table."""
    try:
        value, unit = limits.SPEC[name]
    except KeyError:
        raise CheckError(f"the specification's figure {name!r} is not in its table") from None
    if unit not in UNITS:
        raise CheckError(f"the specification's figure {name!r} is in {unit!r}, a unit this check does not know")
    return float(value) * UNITS[unit]


def platch(w_ps: float) -> float:
    """Probability that a pulse of width w_ps (ps) is latched (the specification, section 4.1;
    Pulse-width generation probability for gate SER, section 4.2.2, equation (10))."""
    lat = _spec_si("latch_window")
    clk = _spec_si("clock_period")
    w = float(w_ps) * UNITS["ps"]
    return min(1.0, max(0.0, (w - lat) / clk))


def pcollect(q_fC: float, area_cm2: float) -> float:
    """Rate (1/s) of strikes that collect Q or more on a node of off-diffusion area area_cm2 (the
    specification, section 3.6; Pulse-width generation probability for gate SER, section 3.2,
    equation (4))."""
    f = _spec_si("flux_F")
    k = _spec_si("constant_K")
    qs = _spec_si("charge_Qs")
    return f * k * float(area_cm2) * math.exp(-float(q_fC) * UNITS["fC"] / qs)


def _density(q_fC: float, area_cm2: float) -> float:
    """-dPcollect/dQ, per fC: Pcollect(Q) / Qs."""
    return pcollect(q_fC, area_cm2) / (_spec_si("charge_Qs") / UNITS["fC"])


def _unseen_rel() -> float:
    return _spec_si("unseen_rel")


# --- results -------------------------------------------------------------------------------------
def _pct(x) -> str:
    return "n/a" if x is None else f"{100.0 * x:+.3f} %"


def _rate(x) -> str:
    return "n/a" if x is None else f"{x:.4e} /s"


def _error_and_verdict(c) -> tuple:
    """(the check's quadrature error relative to its direct SER, as text; the verdict's word)."""
    qe = None if (c.quad_error_per_s is None or not c.direct_ser_per_s) else c.quad_error_per_s / c.direct_ser_per_s
    return ("n/a" if qe is None else f"{100.0 * qe:.3f} %",
            {True: "passed", False: "MISSED", None: "no verdict"}[c.passed])


@dataclass(frozen=True)
class StateCheck:
    pin: str
    state: int
    model_ser_per_s: float | None      # the product's written SER of the state
    direct_ser_per_s: float | None     # this check's, over the direct runs
    coarse_ser_per_s: float | None     # the same on every second direct charge
    quad_error_per_s: float | None     # this check's quadrature error
    error_rel: float | None            # (model - direct) / direct
    bound_rel: float                   # unseen_rel (fraction)
    passed: bool | None
    reason: str
    charges: int                       # direct runs used

    def text(self) -> str:
        qe_txt, verdict = _error_and_verdict(self)
        return (f"{self.pin}={self.state}: SER model {_rate(self.model_ser_per_s)}, direct "
                f"{_rate(self.direct_ser_per_s)} ({self.charges} runs), error {_pct(self.error_rel)}, "
                f"quadrature error {qe_txt}, bound {100.0 * self.bound_rel:.3g} %: {verdict}"
                + ("" if self.passed else f" ({self.reason})"))


@dataclass(frozen=True)
class CellCheck:
    cell: str
    states: list                       # StateCheck, in file order
    model_ser_per_s: float | None
    direct_ser_per_s: float | None
    quad_error_per_s: float | None
    error_rel: float | None
    passed: bool | None
    reason: str

    def text(self) -> str:
        qe_txt, verdict = _error_and_verdict(self)
        return (f"{self.cell}: cell SER model {_rate(self.model_ser_per_s)}, direct "
                f"{_rate(self.direct_ser_per_s)}, error {_pct(self.error_rel)}, quadrature error {qe_txt}, "
                f"bound {100.0 * _unseen_rel():.3g} %: {verdict}" + ("" if self.passed else f" ({self.reason})"))


# --- reading -------------------------------------------------------------------------------------
def _field(d, key, where: str):
    if not isinstance(d, dict):
        raise CheckError(f"{where}: not a JSON object")
    if key not in d:
        raise CheckError(f"{where}: missing field {key!r}")
    return d[key]


def _number(x, what: str, nonneg: bool = True) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise CheckError(f"{what}: {x!r} is not a number")
    v = float(x)
    if not math.isfinite(v):
        raise CheckError(f"{what}: {x!r} is not a finite number")
    if nonneg and v < 0.0:
        raise CheckError(f"{what}: {x!r} is negative")
    return v


def _numbers(xs, what: str) -> list:
    if not isinstance(xs, list):
        raise CheckError(f"{what}: not a list")
    return [_number(x, f"{what}[{i}]") for i, x in enumerate(xs)]


def _model_points(rec: dict, where: str) -> list:
    """Every charge the model saw: its points, the samples and the bisection's crossing runs."""
    pts = []
    model = _field(rec, "model", where)
    if model is not None:
        for i, p in enumerate(_field(model, "points", f"{where} model") or []):
            pts.append(_number(_field(p, "q_fC", f"{where} model.points[{i}]"), f"{where} model.points[{i}].q_fC"))
    for key in ("samples_direct", "bisection_crossing_runs"):
        runs = _field(rec, key, where)
        if not isinstance(runs, list):
            raise CheckError(f"{where} {key}: not a list")
        for i, p in enumerate(runs):
            pts.append(_number(_field(p, "q_fC", f"{where} {key}[{i}]"), f"{where} {key}[{i}].q_fC"))
    return pts


def _direct(rec: dict, where: str, qcrit: float, qmax: float) -> tuple:
    """(charges fC, W ps) of the state's direct runs, validated."""
    pb = _field(rec, "playback", where)
    if pb is None:
        raise CheckError(f"{where}: playback is null (no direct runs)")
    qs = _numbers(_field(pb, "unseen_fC", f"{where} playback"), f"{where} playback.unseen_fC")
    ws = _numbers(_field(pb, "w_direct_ps", f"{where} playback"), f"{where} playback.w_direct_ps")
    if len(qs) != len(ws):
        raise CheckError(f"{where}: {len(qs)} direct charges against {len(ws)} widths")
    if len(qs) < MIN_RUNS:
        raise CheckError(f"{where}: {len(qs)} direct runs, fewer than {MIN_RUNS}")
    for i in range(1, len(qs)):
        if not qs[i] > qs[i - 1]:
            raise CheckError(f"{where}: direct charges not increasing at {i}: {qs[i - 1]} then {qs[i]} fC")
    if qs[0] < qcrit or qs[-1] > qmax:
        raise CheckError(f"{where}: direct charges {qs[0]}..{qs[-1]} fC outside [Qcrit, Qmax] = "
                         f"[{qcrit}, {qmax}] fC")
    seen = _model_points(rec, where)
    for q in qs:
        for p in seen:
            if abs(q - p) <= MODEL_POINT_TOL_FC:
                raise CheckError(f"{where}: direct charge {q} fC is one of the model's points ({p} fC): "
                                 "the premise of charges the model never saw fails")
    return qs, ws


# --- quadrature ----------------------------------------------------------------------------------
def _trapezoid(qs, fs, idx) -> float:
    return sum(0.5 * (qs[b] - qs[a]) * (fs[a] + fs[b]) for a, b in zip(idx, idx[1:]))


def direct_ser(qs, ws, qcrit: float, qmax: float, area_cm2: float) -> tuple:
    """(SER, coarse SER, quadrature error), 1/s, of direct runs (charges qs fC, widths ws ps) over
    [qcrit, qmax]: the trapezoid on every charge and on every second one (first and last kept),
    the end pieces with the nearest run's W; the error their difference plus the end pieces."""
    n = len(qs)
    fs = [platch(w) * _density(q, area_cm2) for q, w in zip(qs, ws)]
    every = list(range(n))
    second = list(range(0, n, 2))
    if second[-1] != n - 1:
        second.append(n - 1)
    fine = _trapezoid(qs, fs, every)
    coarse = _trapezoid(qs, fs, second)
    ends = (platch(ws[0]) * (pcollect(qcrit, area_cm2) - pcollect(qs[0], area_cm2))
            + platch(ws[-1]) * (pcollect(qs[-1], area_cm2) - pcollect(qmax, area_cm2)))
    return fine + ends, coarse + ends, abs(fine - coarse) + ends


def verdict(model: float, direct: float, error: float, what: str) -> tuple:
    """(passed, reason): True when |model - direct| + error <= unseen_rel * direct, False when
    |model - direct| - error exceeds it; CheckError when undecided (never a pass)."""
    rel = _unseen_rel()
    bound = rel * direct
    diff = abs(model - direct)
    figures = (f"model {model:.6e} /s, direct {direct:.6e} /s, |difference| {diff:.3e}, quadrature error "
               f"{error:.3e}, bound {bound:.3e} (unseen_rel {100 * rel:g} % of direct)")
    if diff + error <= bound:
        return True, f"within: {figures}"
    if diff - error > bound:
        return False, f"missed: {figures}"
    raise CheckError(f"{what}: undecided, the check's quadrature error straddles the bound: {figures}")


# --- states and cells ------------------------------------------------------------------------------
def check_record(rec: dict) -> StateCheck:
    """Play back one state's written SER (a record of <cell>.set.json's "states")."""
    where = "state"
    pin = _field(rec, "pin", where)
    state = _field(rec, "state", where)
    if not isinstance(pin, str) or state not in (0, 1) or isinstance(state, bool):
        raise CheckError(f"state record: pin {pin!r}, state {state!r} is not an output and a logic level")
    where = f"{pin}={state}"
    qcrit = _number(_field(rec, "qcrit_fC", where), f"{where} qcrit_fC")
    qmax = _number(_field(rec, "qmax_fC", where), f"{where} qmax_fC")
    if not qmax > qcrit:
        raise CheckError(f"{where}: Qmax {qmax} fC is not above Qcrit {qcrit} fC")
    area = _number(_field(rec, "area_cm2", where), f"{where} area_cm2")
    ser = _field(rec, "ser", where)
    ser_error = _field(rec, "ser_error", where)
    rel = _unseen_rel()
    if ser is None:
        why = ser_error if isinstance(ser_error, str) and ser_error else "no SER written (and no ser_error)"
        direct = coarse = err = None
        n = 0
        if rec.get("playback") is not None:
            qs, ws = _direct(rec, where, qcrit, qmax)
            direct, coarse, err = direct_ser(qs, ws, qcrit, qmax, area)
            n = len(qs)
        return StateCheck(pin, state, None, direct, coarse, err, None, rel, None, f"no SER to play back: {why}", n)
    if _field(rec, "model", where) is None:
        raise CheckError(f"{where}: a SER is written but no model")
    model = _number(_field(ser, "ser_per_s", f"{where} ser"), f"{where} ser.ser_per_s")
    qs, ws = _direct(rec, where, qcrit, qmax)
    direct, coarse, err = direct_ser(qs, ws, qcrit, qmax, area)
    passed, reason = verdict(model, direct, err, where)
    erel = (model - direct) / direct if direct > 0 else None
    return StateCheck(pin, state, model, direct, coarse, err, erel, rel, passed, reason, len(qs))


def combine(values: dict, outputs) -> float:
    """Sum over the outputs of the mean of the output's two states' values (the specification,
    section 4.2); values: {(pin, state): value}."""
    return sum(0.5 * (values[(p, 0)] + values[(p, 1)]) for p in outputs)


def check_doc(doc: dict) -> CellCheck:
    """Play back a cell's written SER: every state, then the cell (a parsed <cell>.set.json)."""
    cell = _field(doc, "cell", "set.json")
    where = f"{cell}"
    recs = _field(doc, "states", where)
    if not isinstance(recs, list) or not recs:
        raise CheckError(f"{where}: no states")
    cser = _field(doc, "ser", where)
    states = [check_record(r) for r in recs]
    keys = [(s.pin, s.state) for s in states]
    dup = sorted({k for k in keys if keys.count(k) > 1})
    if dup:
        raise CheckError(f"{where}: states given more than once: {dup}")
    outputs = list(dict.fromkeys(s.pin for s in states))
    if cser is not None:
        by_output = _field(cser, "by_output", f"{where} ser")
        if not isinstance(by_output, dict):
            raise CheckError(f"{where} ser.by_output: not a JSON object")
        outputs += [p for p in by_output if p not in outputs]
    missing = [f"{p}={v}" for p in outputs for v in (0, 1) if (p, v) not in keys]
    if missing:
        raise CheckError(f"{where}: missing state(s) {missing}")
    if cser is None:
        why = doc.get("ser_error") or "no cell SER written"
        return CellCheck(cell, states, None, None, None, None, None, f"no cell SER to play back: {why}")
    model = _number(_field(cser, "ser_per_s", f"{where} ser"), f"{where} ser.ser_per_s")
    unjudged = [f"{s.pin}={s.state}" for s in states if s.passed is None]
    if unjudged:
        return CellCheck(cell, states, model, None, None, None, None,
                         f"no cell verdict: states {unjudged} have none")
    direct = combine({(s.pin, s.state): s.direct_ser_per_s for s in states}, outputs)
    err = combine({(s.pin, s.state): s.quad_error_per_s for s in states}, outputs)
    passed, reason = verdict(model, direct, err, f"{where} cell")
    erel = (model - direct) / direct if direct > 0 else None
    return CellCheck(cell, states, model, direct, err, erel, passed, reason)


def check_cell(set_json_path) -> CellCheck:
    """Play back the gate SER written in <cell>.set.json (every state and the cell)."""
    p = Path(set_json_path)
    if not p.is_file():
        raise CheckError(f"SER playback: set.json missing: {p}")
    try:
        doc = json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise CheckError(f"SER playback: {p} is not valid JSON: {e}") from None
    except (OSError, UnicodeDecodeError) as e:
        raise CheckError(f"SER playback: cannot read {p}: {e}") from None
    return check_doc(doc)

