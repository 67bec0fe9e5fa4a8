"""Playback of the SET model W(Q) against direct ngspice runs (the specification, section 6.4).

A model no timing tool reads is played back in ngspice against the transistor netlist: the
written model W(Q) of a state (pohit.set.model) and, for the record, the baseline polynomials in
Q of section 3.9 are compared with direct runs of a SEPARATELY WRITTEN reference deck (committed
in pohit/reference_decks/, read by path; it has its own current source and its own width measure) at
charges the model never saw (unseen_charges):
  - ONSET_OFFSETS_FC above Qcrit: dense in the first 2 fC, where W rises as sqrt(Q - Q0);
  - INTERVAL_FRACTIONS of every interval between adjacent model points (the samples and the
    bisection's crossing runs) in [Qcrit, Qmax]: across the knee and the whole range;
  - END_OFFSETS_FC below Qmax, so that the SER playback (pohit.checks.ser_playback), an integral
    in Q over these direct runs, reaches the end of the state's range as it reaches its start.
Each error |W_model - W_direct| is judged against limits.unseen_bound(W_direct) =
max(unseen_rel * W_direct, unseen_abs) (the specification, section 9). The product's own
measured sample widths at the middle sample (index m // 2) and at Qmax are judged the same way
against the reference deck (a check of the strike deck itself, which the model could hide).

Each direct run stops once its pulse is over (the deck's own `stop when`: from 0.5 ns on, once the
struck node is back near its rail; at 1.4 ns at the latest), and reference_width reads the node's
last value (vlast), the run's end time (tlast) and the current's integral to it (qin), judged
against its own formula of that integral (reference_charge_fC).

A state passes when every unseen point of the written model (and every sample check) is within
its bound; otherwise it is flagged (passed False, with its worst error) and the writers leave it
out. The baselines' verdicts are reported only. A reference deck that is missing, for another
cell, pin or corner, that crashes, or whose output cannot be read raises CheckError: never a pass.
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
from . import REFERENCE_DECKS, CheckError, GateFailed, existing_file

# The SET playback's separately written reference decks of ihp-sg13g2's cells: committed in the
# checkout's tests/cases (inputs the project writes itself), read from there by the main job; a
# package installed without the checkout has none, and the preflight refuses that kit's SET.
CHECKOUT = Path(__file__).resolve().parents[2]
SET_REFERENCE_DECKS = {
    "sky130A": REFERENCE_DECKS,
    "ihp-sg13g2": CHECKOUT / "tests" / "cases" / "reference_decks" / "ihp-sg13g2",
}

ONSET_OFFSETS_FC = (0.01, 0.02, 0.04, 0.07, 0.11, 0.16, 0.22, 0.3, 0.4, 0.52, 0.66, 0.82, 1.0, 1.2, 1.42,
                    1.66, 1.92)
INTERVAL_FRACTIONS = (0.25, 0.5, 0.75)
END_OFFSETS_FC = (0.01,)               # below Qmax: the SER playback's integral in Q reaches Qmax
WRITTEN = "written"                    # the key of the written model's judgement
REF_MEASURES = ("tc1", "tc2", "tc3", "vhi", "vlo", "vlast", "tlast", "qin")
REF_ALLOW_FAILED = ("tc1", "tc2", "tc3")
REF_QIN_REL_TOL = 0.005                # the reference's injected charge within 0.5 % of Q of its due share
REF_LEVEL_FRACTION = 0.1               # its node back within 10 % of VDD of the rail at the end
# The reference decks' own times (their text, not the strike deck's): the strike starts at 50 ps, a
# run may stop once the pulse is over from 0.5 ns on (50 ps + 3 x 150 ps; the decks' nodes stopfrom
# and stopto hold these times) and goes at most to 1.4 ns. The reader refuses a run that ended
# outside [REF_T_SETTLE, REF_T_STOP] (as one stopped at 0 by a pause ngspice left pending would).
REF_T_STRIKE = 50e-12
REF_T_SETTLE = 500e-12
REF_T_STOP = 1.4e-9
REF_PRINT_REL = 1e-5                   # tlast is echoed to 6 significant digits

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


def unseen_charges(points_fC, qcrit_fC: float, qmax_fC: float) -> list[float]:
    """The playback's charges: ONSET_OFFSETS_FC above Qcrit, INTERVAL_FRACTIONS of every interval
    between adjacent model points in [Qcrit, Qmax] and END_OFFSETS_FC below Qmax; none on a
    point, each once, rounded to 1e-6 fC, in increasing order."""
    q = sorted({round(float(x), 6) for x in points_fC if qcrit_fC - 1e-9 <= float(x) <= qmax_fC + 1e-9})
    if len(q) < 2 or q[0] != round(qcrit_fC, 6) or q[-1] != round(qmax_fC, 6):
        raise CheckError(f"playback: model points {q} do not run from Qcrit {qcrit_fC} to Qmax {qmax_fC} fC")
    out = {round(qcrit_fC + d, 6) for d in ONSET_OFFSETS_FC if qcrit_fC + d < qmax_fC}
    out |= {round(qmax_fC - d, 6) for d in END_OFFSETS_FC if qmax_fC - d > qcrit_fC}
    for a, b in zip(q, q[1:]):
        out |= {round(a + f * (b - a), 6) for f in INTERVAL_FRACTIONS}
    out -= set(q)
    if not out:
        raise CheckError("playback: no unseen charge")
    return sorted(out)


def _header(text: str, deck: Path) -> tuple[dict, list]:
    """The deck's `* pohit-reference:` fields and the output pins it names (pins=COUT,SUM)."""
    m = _HEADER.search(text)
    if not m:
        raise CheckError(f"reference deck {deck} has no '* pohit-reference:' header")
    fields = dict(kv.split("=", 1) for kv in m.group(1).split() if "=" in kv)
    return fields, [x for x in fields.get("pins", "").split(",") if x]


def reference_set_deck(kit_name: str, cell: str) -> Path:
    """The separately written direct-run deck of a cell's SET playback (its short name) in a kit:
    the deck the preflight (pohit.preflight) requires and the SET stage (pohit.stages.set_stage)
    plays back against."""
    if kit_name not in SET_REFERENCE_DECKS:
        raise CheckError(f"no folder of SET reference decks for kit {kit_name!r}")
    return SET_REFERENCE_DECKS[kit_name] / f"{cell}_set_direct.sp"


def read_reference(path: Path, cell: str, pin: str, corner: str) -> str:
    """The reference deck's text; CheckError when missing or written for another cell, pin or
    corner. The header names the cell, the corner and, comma-separated, the output pins the deck
    can strike (`pins=COUT,SUM`)."""
    p = existing_file(path, "reference deck")
    text = p.read_text()
    fields, pins = _header(text, p)
    for k, v in {"cell": cell, "corner": corner}.items():
        if fields.get(k) != v:
            raise CheckError(f"reference deck {p} is for {k}={fields.get(k)!r}, not {v!r}")
    if pin not in pins:
        raise CheckError(f"reference deck {p} strikes pins {pins}, not {pin!r}")
    return text


def fill_reference(text: str, deck: Path, *, model_lines: str, netlist: Path, pin: str, state: int,
                   vector: dict, charges_fC) -> str:
    """The reference deck with its fields filled (pohit.spice.render: a field left unfilled raises).

    Every deck takes model_lines, netlist, out_pin (the struck output: the deck's own node of that
    name), out_state (its level before the strike), charges_fC, and in_<PIN> (0 or 1) for every
    input of the vector, which is the product's chosen vector: a deck without a field for one of
    the inputs, or with one for a pin the vector lacks, raises CheckError. A deck for a cell of
    several outputs may also take is_<OUT> (1 for the struck output, else 0) for each output it
    names in its header, to set what depends on the struck output (its load copies' side inputs)."""
    fields = set(re.findall(r"\{\{(\w+)\}\}", text))
    missing = [p for p in vector if f"in_{p}" not in fields]
    extra = sorted(f for f in fields if f.startswith("in_") and f[3:] not in vector)
    if missing or extra:
        raise CheckError(f"reference deck {deck}: its input fields {sorted(f for f in fields if f.startswith('in_'))} "
                         f"do not match the vector's inputs {list(vector)}")
    for p, v in vector.items():
        if v not in (0, 1):
            raise CheckError(f"reference deck {deck}: input {p} = {v!r} is not 0 or 1")
    values = {"model_lines": model_lines, "netlist": str(netlist), "out_pin": pin, "out_state": str(int(state)),
              "charges_fC": " ".join(f"{q:.6f}" for q in charges_fC)}
    values.update({f"in_{p}": str(int(v)) for p, v in vector.items()})
    _, pins = _header(text, deck)
    values.update({f"is_{o}": "1" if o == pin else "0" for o in pins if f"is_{o}" in fields})
    try:
        return render(text, **values)
    except SpiceError as e:
        raise CheckError(f"reference deck {deck}: {e}") from e


def reference_charge_fC(q_fC: float, t_end_s: float) -> float:
    """The charge (fC) a reference deck's current of charge q_fC has put in by t_end_s: the
    specification's i(t) = Q/(ta - tb) (exp(-t/ta) - exp(-t/tb)) (section 3.1, ta and tb from its
    table) integrated from the decks' strike at REF_T_STRIKE, term by term:
    Q/(ta - tb) (ta (1 - exp(-t/ta)) - tb (1 - exp(-t/tb))), t = t_end_s - REF_T_STRIKE; 0 before."""
    ta, tb = limits.SPEC["tau_alpha"][0] * 1e-12, limits.SPEC["tau_beta"][0] * 1e-12
    dt = t_end_s - REF_T_STRIKE
    if not (math.isfinite(q_fC) and math.isfinite(dt)):
        raise CheckError(f"reference charge of {q_fC} fC to {t_end_s} s: not a number")
    if dt <= 0:
        return 0.0
    return q_fC / (ta - tb) * (ta * -math.expm1(-dt / ta) - tb * -math.expm1(-dt / tb))


def reference_width(state: int, vdd: float, q_fC: float, meas: dict) -> float:
    """W (s) of one direct run, read from the reference deck's own measures: its node's last value
    (vlast) back within REF_LEVEL_FRACTION of VDD of the rail, its end time (tlast) within
    [REF_T_SETTLE, REF_T_STOP], and the current's integral to then (qin) within REF_QIN_REL_TOL of
    Q of reference_charge_fC, with the state's sign."""
    level = limits.WIDTH_THRESHOLD * vdd
    rail = 0.0 if state == 0 else vdd
    for k in ("vhi", "vlo", "vlast", "tlast", "qin"):
        if meas.get(k) is None:
            raise CheckError(f"reference run at {q_fC} fC: measure {k} missing")
    tlast = meas["tlast"]
    if not (REF_T_SETTLE * (1 - REF_PRINT_REL) <= tlast <= REF_T_STOP * (1 + REF_PRINT_REL)):
        raise CheckError(f"reference run at {q_fC} fC: ended at {tlast:.6g} s, outside its "
                         f"[{REF_T_SETTLE:.6g}, {REF_T_STOP:.6g}] s")
    qin = meas["qin"] * 1e15
    want = (1 if state == 0 else -1) * reference_charge_fC(q_fC, tlast)
    if abs(qin - want) > REF_QIN_REL_TOL * q_fC:
        raise CheckError(f"reference run at {q_fC} fC: injected {qin:.6g} fC by {tlast:.6g} s, expected {want:.6g} fC")
    if abs(meas["vlast"] - rail) > REF_LEVEL_FRACTION * vdd:
        raise CheckError(f"reference run at {q_fC} fC: node at {meas['vlast']:.4g} V at the end, not back at {rail} V "
                         f"(the run ended at {tlast:.6g} s)")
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
                  run_dir: Path, *, vector: dict) -> list[float]:
    """W (s) of the reference deck at each charge, in order, with the cell's inputs at `vector`."""
    text = read_reference(deck, cell, pin, kit.conditions.corner)
    qs = [round(float(q), 6) for q in charges_fC]
    if not qs or len(set(qs)) != len(qs) or min(qs) <= 0:
        raise CheckError(f"playback charges {qs} are not distinct positive charges")
    filled = fill_reference(text, deck, model_lines="\n".join(kit.model_lines("short")), netlist=netlist,
                            pin=pin, state=state, vector=vector, charges_fC=qs)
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
    by_model: dict                          # WRITTEN, "baseline3", "baseline4" -> Judgement at unseen_fC
    sample_check_fC: list
    sample_check: Judgement                 # product's measured W against the reference there
    w_sample_direct_ps: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return bool(self.by_model[WRITTEN].passed and self.sample_check.passed)

    @property
    def worst(self) -> Judgement:
        return self.by_model[WRITTEN]


def playback_state(kit: Kit, result, reference_deck: Path, run_dir: Path) -> PlaybackResult:
    """Play one characterised state (pohit.set.characterise.StateResult) back against the deck."""
    qs = [q for q, _ in result.samples]
    ws = [w for _, w in result.samples]
    if len(qs) < 3:
        raise CheckError(f"playback: {len(qs)} samples")
    if result.model is None:
        raise CheckError(f"playback: {result.pin}={result.state} has no written model")
    unseen = unseen_charges(result.model.q_fC, result.qcrit_fC, result.qmax_fC)
    idx = [len(qs) // 2, len(qs) - 1]
    check_q = [qs[i] for i in idx]
    direct = run_reference(kit, reference_deck, result.cell, result.pin, result.state,
                           result.extracted.rc_netlist, unseen + check_q, run_dir, vector=result.vector)
    d_unseen, d_check = direct[:len(unseen)], direct[len(unseen):]
    by_model = {WRITTEN: judge(np.asarray(result.model(unseen)) * 1e-12, d_unseen)}
    for d in sorted(result.fits):
        if d >= limits.FIT_DEGREE_MIN:
            by_model[f"baseline{d}"] = judge(np.asarray(result.fits[d](unseen)) * 1e-12, d_unseen)
    sample_j = judge([ws[i] * 1e-12 for i in idx], d_check)
    return PlaybackResult(pin=result.pin, state=result.state, reference_deck=Path(reference_deck),
                          unseen_fC=unseen, w_direct_ps=[w * 1e12 for w in d_unseen], by_model=by_model,
                          sample_check_fC=check_q, sample_check=sample_j,
                          w_sample_direct_ps=[w * 1e12 for w in d_check])


def gate(results) -> None:
    """GateFailed naming every state that missed (with its measured error, StateResult.miss_text)
    or was not played back."""
    bad = []
    for r in results:
        if r.passed is None:
            bad.append(f"{r.pin}={r.state}: not played back")
        elif not r.passed:
            bad.append(f"{r.pin}={r.state}: {r.miss_text()}")
    if bad:
        raise GateFailed("SET playback (the specification, sections 6.4 and 9, unseen_rel/unseen_abs): "
                         + "; ".join(bad))


def error_histogram(results, png: Path) -> Path:
    """Per played-back state two panels: (1) the errors at the unseen charges as a fraction of
    their own bound, error / max(unseen_rel * W, unseen_abs), baselines and written model side by
    side, with +-1 drawn; (2) W(Q) of the written model over the direct points, with an inset on
    the first 2 fC above Qcrit."""
    from ..plots import pyplot, save
    plt = pyplot()

    played = [r for r in results if r.playback is not None]
    if not played:
        raise CheckError("error histogram: no state was played back")
    fig, axes = plt.subplots(2, len(played), figsize=(6 * len(played), 7.5), squeeze=False)
    for k, r in enumerate(played):
        pb = r.playback
        ax = axes[0][k]
        names = [n for n in pb.by_model if n != WRITTEN] + [WRITTEN]
        fr = {n: np.asarray(pb.by_model[n].errors_s) / np.asarray(pb.by_model[n].bounds_s) for n in names}
        lim = max(1.2, max(float(np.max(np.abs(v))) for v in fr.values()) * 1.05)
        bins = np.linspace(-lim, lim, 41)
        for n in names:
            j = pb.by_model[n]
            label = ("written " + r.model.form if n == WRITTEN else n.replace("baseline", "baseline degree ") + " in Q")
            ax.hist(fr[n], bins=bins, alpha=0.5 if n != WRITTEN else 0.8,
                    label=f"{label}: worst {j.worst_ratio:.2f} of bound ({j.worst_error_s * 1e12:.2f} ps)")
        for x in (-1, 1):
            ax.axvline(x, color="k", ls="--", lw=0.9)
        ax.set_title(f"{r.cell.split('__')[-1]} {r.pin}={r.state}: written model "
                     f"{'passes' if pb.passed else 'MISSES'} ({len(pb.unseen_fC)} unseen charges)")
        ax.set_xlabel(f"(W model - W direct) / max({limits.SPEC['unseen_rel'][0]:g} % of W, "
                      f"{limits.SPEC['unseen_abs'][0]:g} ps); +-1 is the bound")
        ax.set_ylabel("unseen charges")
        ax.legend(fontsize=7)
        ax = axes[1][k]
        qd, wd = np.asarray(pb.unseen_fC), np.asarray(pb.w_direct_ps)
        qq = np.linspace(r.qcrit_fC, r.qmax_fC, 600)
        qz = np.linspace(r.qcrit_fC, min(r.qcrit_fC + 2.0, r.qmax_fC), 300)
        pq = np.array([q for q, _ in r.model_points_in_range])
        pw = np.array([w for _, w in r.model_points_in_range])
        ax.plot(qq, r.model(qq), "-", lw=1.2, label=f"written model ({r.model.form} in sqrt(Q - Q0))")
        ax.plot(qd, wd, "x", ms=4, label="direct runs (reference deck), unseen")
        ax.plot(pq, pw, "o", ms=3, mfc="none", label="model points (samples, bisection)")
        ax.set_xlabel("Q (fC)")
        ax.set_ylabel("W (ps)")
        ax.legend(fontsize=7, loc="upper left")
        ins = ax.inset_axes([0.56, 0.1, 0.41, 0.42])
        ins.plot(qz, r.model(qz), "-", lw=1.0)
        sel = qd <= r.qcrit_fC + 2.0
        ins.plot(qd[sel], wd[sel], "x", ms=4)
        selp = pq <= r.qcrit_fC + 2.0
        ins.plot(pq[selp], pw[selp], "o", ms=3, mfc="none")
        ins.set_title("first 2 fC above Qcrit", fontsize=7)
        ins.tick_params(labelsize=6)
    return save(fig, png)
