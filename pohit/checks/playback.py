"""Playback of the SET model W(Q) against direct ngspice runs (the specification, section 6.4).

A model no timing tool reads is played back in ngspice against the transistor netlist: the fit
W(Q) of a state is compared with direct runs of a SEPARATELY WRITTEN reference deck (committed in
tests/cases/, read by path; it has its own current source and its own width measure) at charges
the fit never saw:
  - the midpoint between every pair of adjacent samples, and
  - FIRST_INTERVAL_FRACTIONS of the first sample interval above Qcrit (where W rises steeply).
Each error |W_fit - W_direct| is judged against limits.unseen_bound(W_direct) =
max(unseen_rel * W_direct, unseen_abs) (the specification, section 9). The product's own
measured sample widths at the middle sample (index m // 2) and at Qmax are judged the same way against the reference
deck (a check of the strike deck itself, which the fit could hide).

A state passes when every unseen point of the written fit (and every sample check) is within its
bound; otherwise it is flagged (passed False, with its worst error) and the writers leave it out.
A reference deck that is missing, for another cell, pin or corner, that crashes, or whose output
cannot be read raises CheckError: never a pass.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import limits
from ..kit import Kit
from ..set.strike import ignored_commands
from ..spice import SpiceError, render, run_deck
from . import CheckError, GateFailed, existing_file

FIRST_INTERVAL_FRACTIONS = (1 / 7, 2 / 7, 3 / 7, 4 / 7, 5 / 7)
REF_MEASURES = ("tc1", "tc2", "tc3", "vhi", "vlo", "vlast", "qin")
REF_ALLOW_FAILED = ("tc1", "tc2", "tc3")
REF_QIN_REL_TOL = 0.005                # the reference's injected charge within 0.5 % of Q
REF_LEVEL_FRACTION = 0.1               # its node back within 10 % of VDD of the rail at the end

_HEADER = re.compile(r"^\*\s*pohit-reference:\s*(.*)$", re.M)


@dataclass(frozen=True)
class Judgement:
    """Model against direct runs (seconds)."""
    passed: bool
    errors_s: tuple          # model - direct
    bounds_s: tuple
    worst_index: int         # the point of largest error relative to its bound
    worst_error_s: float     # |error| there
    worst_ratio: float       # |error| / bound there (> 1 misses)
    max_abs_error_s: float   # largest |error| over the points

    @property
    def count(self) -> int:
        return len(self.errors_s)


def judge(model_s, direct_s) -> Judgement:
    """Judge model values against direct ones with limits.unseen_bound (the specification,
    section 9: the larger of unseen_rel of the direct value and unseen_abs)."""
    m = [float(x) for x in model_s]
    d = [float(x) for x in direct_s]
    if not m or len(m) != len(d):
        raise CheckError(f"playback: {len(m)} model values against {len(d)} direct ones")
    if not all(math.isfinite(x) for x in m + d):
        raise CheckError("playback: a value that is not a number")
    errs = [a - b for a, b in zip(m, d)]
    bounds = [limits.unseen_bound(b) for b in d]
    ratios = [abs(e) / b for e, b in zip(errs, bounds)]
    worst = max(range(len(ratios)), key=lambda i: ratios[i])
    passed = all(limits.within_unseen(a, b) for a, b in zip(m, d))
    return Judgement(passed=passed, errors_s=tuple(errs), bounds_s=tuple(bounds), worst_index=worst,
                     worst_error_s=abs(errs[worst]), worst_ratio=ratios[worst],
                     max_abs_error_s=max(abs(e) for e in errs))


def unseen_charges(samples_fC) -> list[float]:
    """Midpoints of adjacent samples, then FIRST_INTERVAL_FRACTIONS of the first interval."""
    q = [float(x) for x in samples_fC]
    if len(q) < 2 or any(b <= a for a, b in zip(q, q[1:])):
        raise CheckError(f"playback: samples {q} do not increase")
    mids = [(a + b) / 2 for a, b in zip(q, q[1:])]
    first = [q[0] + f * (q[1] - q[0]) for f in FIRST_INTERVAL_FRACTIONS]
    out = mids + first
    r = [round(x, 6) for x in out]
    if len(set(r)) != len(r) or set(r) & {round(x, 6) for x in q}:
        raise CheckError("playback: unseen charges repeat or fall on samples")
    return out


def read_reference(path: Path, cell: str, pin: str, corner: str) -> str:
    """The reference deck's text; CheckError when missing or written for another cell/pin/corner."""
    p = existing_file(path, "reference deck")
    text = p.read_text()
    m = _HEADER.search(text)
    if not m:
        raise CheckError(f"reference deck {p} has no '* pohit-reference:' header")
    fields = dict(kv.split("=", 1) for kv in m.group(1).split() if "=" in kv)
    want = {"cell": cell, "pin": pin, "corner": corner}
    for k, v in want.items():
        if fields.get(k) != v:
            raise CheckError(f"reference deck {p} is for {k}={fields.get(k)!r}, not {v!r}")
    return text


def reference_width(state: int, vdd: float, q_fC: float, meas: dict) -> float:
    """W (s) of one direct run, read from the reference deck's own measures."""
    level = limits.WIDTH_THRESHOLD * vdd
    rail = 0.0 if state == 0 else vdd
    for k in ("vhi", "vlo", "vlast", "qin"):
        if meas.get(k) is None:
            raise CheckError(f"reference run at {q_fC} fC: measure {k} missing")
    qin = meas["qin"] * 1e15
    want = q_fC if state == 0 else -q_fC
    if abs(qin - want) > REF_QIN_REL_TOL * q_fC:
        raise CheckError(f"reference run at {q_fC} fC: injected {qin:.6g} fC, expected {want:.6g} fC")
    if abs(meas["vlast"] - rail) > REF_LEVEL_FRACTION * vdd:
        raise CheckError(f"reference run at {q_fC} fC: node at {meas['vlast']:.4g} V at the end, not back at {rail} V")
    if meas.get("tc3") is not None:
        raise CheckError(f"reference run at {q_fC} fC: the node crosses {level} V more than twice")
    excursion = meas["vhi"] if state == 0 else meas["vlo"]
    crossed = excursion > level if state == 0 else excursion < level
    t1, t2 = meas.get("tc1"), meas.get("tc2")
    if crossed:
        if t1 is None or t2 is None or not t2 > t1:
            raise CheckError(f"reference run at {q_fC} fC: node reached {excursion:.4g} V but the crossings "
                             f"are {t1}, {t2}")
        return t2 - t1
    if t1 is not None or t2 is not None:
        raise CheckError(f"reference run at {q_fC} fC: crossings {t1}, {t2} but the node stays at {excursion:.4g} V")
    return 0.0


def run_reference(kit: Kit, deck: Path, cell: str, pin: str, state: int, netlist: Path, charges_fC,
                  run_dir: Path) -> list[float]:
    """W (s) of the reference deck at each charge, in order."""
    text = read_reference(deck, cell, pin, kit.conditions.corner)
    qs = [round(float(q), 6) for q in charges_fC]
    if not qs or len(set(qs)) != len(qs) or min(qs) <= 0:
        raise CheckError(f"playback charges {qs} are not distinct positive charges")
    filled = render(text, model_lines="\n".join(kit.model_lines("short")), netlist=str(netlist),
                    out_state=str(state), charges_fC=" ".join(f"{q:.6f}" for q in qs))
    try:
        res = run_deck(filled, Path(run_dir), "direct", expect=REF_MEASURES, allow_failed=REF_ALLOW_FAILED)
    except SpiceError as e:
        raise CheckError(f"reference deck {deck} did not run: {e}") from e
    bad = ignored_commands(res.stdout)
    if bad:
        raise CheckError(f"reference deck {deck}: ngspice skipped commands: {bad[:3]}")
    if len(res.points) != len(qs):
        raise CheckError(f"reference deck {deck}: {len(res.points)} points for {len(qs)} charges")
    out = []
    for q, (label, meas) in zip(qs, res.points):
        try:
            lq = round(float(label), 6)
        except ValueError:
            raise CheckError(f"reference deck {deck}: point label {label!r} is not a charge") from None
        if lq != q:
            raise CheckError(f"reference deck {deck}: point {label} out of order, expected {q}")
        out.append(reference_width(state, kit.conditions.vdd, q, meas))
    return out


@dataclass
class PlaybackResult:
    pin: str
    state: int
    reference_deck: Path
    unseen_fC: list
    w_direct_ps: list                       # at unseen_fC
    by_degree: dict                         # degree -> Judgement of the fit at unseen_fC
    written_degree: int
    sample_check_fC: list
    sample_check: Judgement                 # product's measured W against the reference there
    w_sample_direct_ps: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return bool(self.by_degree[self.written_degree].passed and self.sample_check.passed)

    @property
    def worst(self) -> Judgement:
        return self.by_degree[self.written_degree]


def playback_state(kit: Kit, result, reference_deck: Path, run_dir: Path) -> PlaybackResult:
    """Play one characterised state (pohit.set.characterise.StateResult) back against the deck."""
    qs = [q for q, _ in result.samples]
    ws = [w for _, w in result.samples]
    unseen = unseen_charges(qs)
    if len(qs) < 3:
        raise CheckError(f"playback: {len(qs)} samples")
    idx = [len(qs) // 2, len(qs) - 1]
    check_q = [qs[i] for i in idx]
    direct = run_reference(kit, reference_deck, result.cell, result.pin, result.state,
                           result.extracted.rc_netlist, unseen + check_q, run_dir)
    d_unseen, d_check = direct[:len(unseen)], direct[len(unseen):]
    by_degree = {d: judge(np.asarray(f(unseen)) * 1e-12, d_unseen) for d, f in sorted(result.fits.items())}
    if result.written_degree not in by_degree:
        raise CheckError(f"playback: no fit of the written degree {result.written_degree}")
    sample_j = judge([ws[i] * 1e-12 for i in idx], d_check)
    return PlaybackResult(pin=result.pin, state=result.state, reference_deck=Path(reference_deck),
                          unseen_fC=unseen, w_direct_ps=[w * 1e12 for w in d_unseen], by_degree=by_degree,
                          written_degree=result.written_degree, sample_check_fC=check_q, sample_check=sample_j,
                          w_sample_direct_ps=[w * 1e12 for w in d_check])


def gate(results) -> None:
    """GateFailed naming every state that missed or was not played back."""
    bad = []
    for r in results:
        if r.passed is None:
            bad.append(f"{r.pin}={r.state}: not played back")
        elif not r.passed:
            pb, parts = r.playback, []
            if pb is None:
                parts.append(r.ppulse_error or "no table")
            else:
                if r.ppulse is None:
                    parts.append(r.ppulse_error or "no table")
                j = pb.worst
                if not j.passed:
                    parts.append(f"worst error {j.worst_error_s * 1e12:.3g} ps at {pb.unseen_fC[j.worst_index]:.4g} fC "
                                 f"({j.worst_ratio:.2f} of its bound)")
                sc = pb.sample_check
                if not sc.passed:
                    parts.append(f"sample check: the strike deck's W is off the reference deck's by "
                                 f"{sc.worst_error_s * 1e12:.3g} ps at {pb.sample_check_fC[sc.worst_index]:.4g} fC "
                                 f"({sc.worst_ratio:.2f} of its bound)")
            bad.append(f"{r.pin}={r.state}: {'; '.join(parts) or 'missed'}")
    if bad:
        raise GateFailed("SET playback (the specification, sections 6.4 and 9, unseen_rel/unseen_abs): "
                         + "; ".join(bad))


def error_histogram(results, png: Path) -> Path:
    """Histogram of fit-minus-direct errors (ps) per state and fit degree."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    played = [r for r in results if r.playback is not None]
    if not played:
        raise CheckError("error histogram: no state was played back")
    fig, axes = plt.subplots(1, len(played), figsize=(5 * len(played), 3.6), squeeze=False)
    for ax, r in zip(axes[0], played):
        pb = r.playback
        degs = [d for d in sorted(pb.by_degree) if d >= limits.FIT_DEGREE_MIN]
        errs = [np.asarray(pb.by_degree[d].errors_s) * 1e12 for d in degs]
        lim = max(float(np.max(np.abs(e))) for e in errs)
        bins = np.linspace(-lim, lim, 25) if lim > 0 else 10
        for d, e in zip(degs, errs):
            ax.hist(e, bins=bins, alpha=0.55, label=f"degree {d} (worst {pb.by_degree[d].max_abs_error_s * 1e12:.2f} ps)")
        ax.axvline(-limits.UNSEEN_ABS * 1e12, color="k", ls="--", lw=0.8,
                   label=f"+-unseen_abs {limits.SPEC['unseen_abs'][0]:g} ps (bound: larger of it and "
                         f"{limits.SPEC['unseen_rel'][0]:g} % of W)")
        ax.axvline(limits.UNSEEN_ABS * 1e12, color="k", ls="--", lw=0.8)
        ax.set_title(f"{r.cell.split('__')[-1]} {r.pin}={r.state}: {'pass' if pb.passed else 'MISS'}")
        ax.set_xlabel("W fit - W direct (ps)")
        ax.set_ylabel("unseen charges")
        ax.legend(fontsize=7)
    fig.tight_layout()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=100)
    plt.close(fig)
    return png
