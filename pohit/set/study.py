"""The study that fixes the written W(Q) model's form and m (the specification, section 3.9).

    pohit study-set-form [--cell inv_1] [--out docs/set_model_study.md]

For each state of the cell (at its vector of least Qcrit) it runs the coarse bisection at each
resolution of RESOLUTIONS_FC (each checked against the finer bisection, section 3.5), the m
sample charges of section 3.8 for every m of M_VALUES, and direct strike runs at the study's
own charges above that resolution's Qcrit (study_charges: 30 charges in the first 2.9 fC above
Qcrit, NEAR_STEP_FC apart, then STUDY_UPPER charges evenly over the rest up to Qmax). Those charges are not
the playback gate's: a study charge within GATE_MIN_DISTANCE_FC of a playback charge of any
set-up of its resolution (pohit.checks.playback.unseen_charges through that set-up's model
points) is dropped before anything runs, the report counts them, and for the chosen set-up the
study fails if one is left.

Each candidate form of pohit.set.model (a pchip in u, a polynomial of degree 3 or 4 in u) and,
for the record, the baseline polynomials of degree 3 and 4 in Q, is made for every (resolution,
m) and judged at the study's charges in [Qcrit, Qmax] that are not its own points, as the ratio
of the error to its bound max(unseen_rel * W, unseen_abs). Transients counted per state: the
coarse bisection's runs plus m - 1 samples (the sample at Qcrit is the bisection's own run).

The choice (CHOICE_RULE) is a rule in this module's code, fixed before the study ran, applied
to the figures by the code: among the set-ups whose coarse and finer bisections agree within qcrit_agreement and that need
at most TRANSIENT_TARGET transients in every state, the form and set-up of least worst ratio
over the states, ties to fewer transients. The product's constants (model.WRITTEN_FORM,
sample.M_SAMPLES, bisect.COARSE_RES_FC) are set to the study's choice in the code, and a test
compares them with the report's choice line.
"""
from __future__ import annotations

import argparse
import datetime
import sys
import time
from pathlib import Path

import numpy as np

from .. import limits
from ..extract import extract_and_lvs
from ..kit import load_kit
from . import SetError
from .bisect import qcrit_agrees, qcrit_coarse, qcrit_fine
from .characterise import cell_pins, make_setup, vectors_by_state
from .fit import fit_poly
from .model import FORMS, fit_model, model_points, onset_charge
from .sample import qmax_for, sample_charges
from .strike import round_charge, run_charges

RESOLUTIONS_FC = (0.05, 0.1, 0.2)
M_VALUES = (4, 5, 6, 7, 8, 10, 12, 16, 20)
STUDY_UPPER = 30
GATE_MIN_DISTANCE_FC = 0.005
# The near charges step by an odd amount so that they fall on neither the bisection's binary grid
# of charges nor the playback's offsets.
NEAR_FIRST_FC, NEAR_STEP_FC = 0.0137, 0.0971
TRANSIENT_TARGET = 20        # per cell-state, outside the finer bisection and the playback: the study's bound on a set-up's cost (its own rule, not a row of the specification)
CHOICE_RULE = ("among set-ups whose coarse and finer bisections agree within qcrit_agreement and that need at "
               f"most {TRANSIENT_TARGET} transients in every state: the form and set-up of least worst ratio "
               "over the states; ties to fewer transients")


def study_charges(qcrit_fC: float, qmax_fC: float) -> list:
    near = [qcrit_fC + NEAR_FIRST_FC + NEAR_STEP_FC * k for k in range(30)]
    lo = qcrit_fC + NEAR_FIRST_FC + NEAR_STEP_FC * 30
    step = (qmax_fC - lo) / STUDY_UPPER
    upper = [lo + step * (k + 0.5) for k in range(STUDY_UPPER)]
    return sorted({round_charge(q) for q in near + upper})


def gate_charges(coarse, m: int) -> list:
    """The playback's charges for the set-up of this coarse bisection and m samples."""
    from ..checks.playback import unseen_charges
    qc = coarse.qcrit_fC
    qm = qmax_for(qc)
    samples = [(round_charge(q), 1.0) for q in sample_charges(qc, qm, m)]
    pts = model_points(samples, [(q, 1.0) for q, _ in coarse.crossing_runs])
    return unseen_charges([q for q, _ in pts], qc, qm)


def ratios(model, q, w) -> np.ndarray:
    bound = np.maximum(limits.UNSEEN_REL * w, limits.UNSEEN_ABS * 1e12)
    return np.abs(np.asarray(model(q), dtype=float) - w) / bound


def evaluate(samples_fn, coarse, qmax_fC, direct: dict) -> dict:
    """Worst ratio of each candidate at the study charges, for one (resolution, m) set-up.
    samples_fn() -> [(q, w)] of the m samples; direct: {q: w} of the study's own runs."""
    samples = samples_fn()
    cross = coarse.crossing_runs
    pts = model_points(samples, cross)
    q0 = onset_charge(cross, coarse.q_below_fC, coarse.qcrit_fC)
    own = {round_charge(q) for q, _ in pts}
    qs = np.array([q for q in sorted(direct) if coarse.qcrit_fC <= q <= qmax_fC and q not in own])
    ws = np.array([direct[q] for q in qs])
    out = {}
    for form in FORMS:
        m = fit_model(pts, q0, form)
        r = ratios(m, qs, ws)
        out[form] = (float(r.max()), float(qs[int(np.argmax(r))] - coarse.qcrit_fC))
    sq, sw = [q for q, _ in samples], [w for _, w in samples]
    for d in (limits.FIT_DEGREE_MIN, limits.FIT_DEGREE_MAX):
        if len(sq) > d:
            f = fit_poly(sq, sw, d, q0_fC=coarse.qcrit_fC, span_fC=qmax_fC - coarse.qcrit_fC)
            r = ratios(f, qs, ws)
            out[f"baseline{d}"] = (float(r.max()), float(qs[int(np.argmax(r))] - coarse.qcrit_fC))
    out["judged"] = len(qs)
    out["q0_fC"] = q0
    return out


def run_study(cell: str, run_root: Path, kit_name: str = "sky130A", corner: str = "tt_025C_1v80") -> dict:
    kit = load_kit(kit_name, corner)
    run_root = Path(run_root)
    ex = extract_and_lvs(kit, cell, run_root / "extract")
    pins = cell_pins(kit, cell)
    states = {}
    for out_pin in pins.outputs:
        for state in (0, 1):
            vec = vectors_by_state(pins, out_pin)[state][0]
            setup = make_setup(kit, pins, out_pin, state, vec, ex)
            tag = f"{out_pin}_{state}"
            coarse, fine = {}, {}
            for res in RESOLUTIONS_FC:
                coarse[res] = qcrit_coarse(setup, run_root / tag / f"coarse_{res}", res)
                fine[res] = qcrit_fine(setup, run_root / tag / f"fine_{res}", coarse[res].qcrit_fC)
            study_q, dropped = {}, {}
            for res in RESOLUTIONS_FC:
                qc = coarse[res].qcrit_fC
                gate_q = set()
                for m in M_VALUES:
                    gate_q |= set(gate_charges(coarse[res], m))
                cand = study_charges(qc, qmax_for(qc))
                study_q[res] = [q for q in cand if all(abs(q - g) >= GATE_MIN_DISTANCE_FC for g in gate_q)]
                dropped[res] = len(cand) - len(study_q[res])
            need = set()
            for res in RESOLUTIONS_FC:
                qc = coarse[res].qcrit_fC
                need |= set(study_q[res])
                for m in M_VALUES:
                    need |= {round_charge(q) for q in sample_charges(qc, qmax_for(qc), m)[1:]}
            need = sorted(need)
            t = time.perf_counter()
            pts = run_charges(setup, need, run_root / tag / "direct", name="study")
            per_run_s = (time.perf_counter() - t) / len(need)
            width = {p.q_fC: p.w_s * 1e12 for p in pts}
            rows = []
            for res in RESOLUTIONS_FC:
                c = coarse[res]
                direct = {q: width[q] for q in study_q[res]}
                qc, qm = c.qcrit_fC, qmax_for(c.qcrit_fC)
                for m in M_VALUES:
                    def samples(qc=qc, qm=qm, m=m, c=c):
                        qs = [round_charge(q) for q in sample_charges(qc, qm, m)]
                        return [(qs[0], c.widths[qs[0]])] + [(q, width[q]) for q in qs[1:]]
                    ev = evaluate(samples, c, qm, direct)
                    rows.append({"resolution_fC": res, "m": m, "transients": c.count + m - 1,
                                 "agrees": qcrit_agrees(c.qcrit_fC, fine[res].qcrit_fC),
                                 "qcrit_fC": qc, "qcrit_fine_fC": fine[res].qcrit_fC, **ev})
            states[tag] = {"vector": " ".join(f"{k}={v}" for k, v in vec.items()), "rows": rows,
                           "study_q": study_q, "dropped": dropped, "per_run_s": per_run_s,
                           "coarse": {r: (coarse[r].count, coarse[r].qcrit_fC, coarse[r].q_below_fC,
                                          len(coarse[r].crossing_runs)) for r in RESOLUTIONS_FC},
                           "fine": {r: (fine[r].count, fine[r].qcrit_fC) for r in RESOLUTIONS_FC},
                           "setup": setup, "coarse_obj": coarse}
    return {"cell": pins.cell, "kit": kit.name, "corner": corner, "states": states, "kit_obj": kit,
            "extracted": ex}


def choose(study: dict) -> dict:
    """The choice of CHOICE_RULE: {'form', 'resolution_fC', 'm', 'worst', 'transients'}."""
    tags = list(study["states"])
    keys = [(r["resolution_fC"], r["m"]) for r in study["states"][tags[0]]["rows"]]
    best = None
    for key in keys:
        rows = [next(r for r in study["states"][t]["rows"] if (r["resolution_fC"], r["m"]) == key) for t in tags]
        if not all(r["agrees"] for r in rows):
            continue
        tr = max(r["transients"] for r in rows)
        if tr > TRANSIENT_TARGET:
            continue
        for form in FORMS:
            worst = max(r[form][0] for r in rows)
            cand = (worst, tr, form, key)
            if best is None or (cand[0], cand[1]) < (best[0], best[1]):
                best = cand
    if best is None:
        raise SetError(f"no set-up meets the rule: {CHOICE_RULE}")
    return {"form": best[2], "resolution_fC": best[3][0], "m": best[3][1], "worst": best[0], "transients": best[1]}


def markdown(study: dict, choice: dict, command: str, commit: str, date: str, gate_distance: dict) -> str:
    L = [f"# Study: the written W(Q) model's form and m ({study['cell'].split('__')[-1]})", "",
         f"Made by `{command}` at commit {commit} on {date} ({study['kit']}, {study['corner']}). "
         "The specification, section 3.9: the written model is one fixed form in u = sqrt(Q - Q0), chosen with m "
         "by a study on charges that are not the playback's. Module text of pohit/set/study.py gives the method.",
         "",
         "Each figure is the worst error at the study's own charges as a fraction of its bound "
         f"max({limits.SPEC['unseen_rel'][0]:g} % of W, {limits.SPEC['unseen_abs'][0]:g} ps) (the specification, "
         "section 9; above 1 misses), with the charge above Qcrit where it falls. Forms: pchip = monotone piecewise "
         "cubic in u through (Q0, 0) and the points; poly3/poly4 = least-squares polynomial in u, no constant term, "
         "weighted by 1/max(5 % of W, 2 ps); baseline3/baseline4 = the method as written, polynomial in Q through "
         "the m samples (reported, never written). Transients per state: the coarse bisection's runs plus m - 1 "
         "samples (the sample at Qcrit is the bisection's run).", ""]
    for tag, st in study["states"].items():
        L += [f"## {tag.replace('_', '=')} (vector {st['vector']})", "",
              "Study charges per resolution (dropped for lying within "
              f"{GATE_MIN_DISTANCE_FC:g} fC of a playback charge): "
              + ", ".join(f"{r:g} fC: {len(st['study_q'][r])} ({st['dropped'][r]})" for r in RESOLUTIONS_FC) + "; "
              f"{st['per_run_s']:.3f} s per transient in one ngspice process. "
              "Coarse bisection per resolution: runs, Qcrit, last charge not crossing, crossing runs; finer bisection "
              "(0.005 fC at a quarter of the time step): runs, Qcrit.", ""]
        for r in RESOLUTIONS_FC:
            n, qc, qb, nc = st["coarse"][r]
            fn, fq = st["fine"][r]
            L.append(f"- {r:g} fC: {n} runs, Qcrit {qc:.5f} fC, below {qb:.5f} fC, {nc} crossing runs; finer "
                     f"{fn} runs, {fq:.5f} fC ({abs(qc - fq):.3f} fC apart)")
        L += ["", "| resolution fC | m | transients | judged | Q0 fC | pchip | poly3 | poly4 | baseline3 | baseline4 |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for row in st["rows"]:
            cells = []
            for k in FORMS + ("baseline3", "baseline4"):
                cells.append(f"{row[k][0]:.2f} (+{row[k][1]:.2f})" if k in row else "-")
            L.append(f"| {row['resolution_fC']:g} | {row['m']} | {row['transients']} | {row['judged']} | "
                     f"{row['q0_fC']:.5f} | " + " | ".join(cells) + " |")
        L.append("")
    L += ["## Choice", "", f"Rule, fixed in the code before the run: {CHOICE_RULE}.", "",
          f"CHOICE: form={choice['form']} m={choice['m']} coarse_resolution_fC={choice['resolution_fC']:g}", "",
          f"Worst ratio over the states {choice['worst']:.2f} of the bound; at most {choice['transients']} transients "
          "per state outside the two checks.", "",
          "Least distance between a study charge and a playback charge of the chosen set-up, per state: "
          + "; ".join(f"{k}: {v:.4f} fC" for k, v in gate_distance.items())
          + " (none is a playback charge).", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="pohit study-set-form")
    p.add_argument("--cell", default="inv_1")
    p.add_argument("--out", default=Path("docs/set_model_study.md"), type=Path)
    p.add_argument("--runs", default=Path("runs/study"), type=Path)
    a = p.parse_args(argv)
    from ..provenance import git_commit
    study = run_study(a.cell, a.runs)
    choice = choose(study)
    dist = {}
    for tag, st in study["states"].items():
        gate_q = gate_charges(st["coarse_obj"][choice["resolution_fC"]], choice["m"])
        d = min(abs(a_ - b_) for a_ in st["study_q"][choice["resolution_fC"]] for b_ in gate_q)
        if d < GATE_MIN_DISTANCE_FC:
            raise SetError(f"{tag}: a study charge lies within {d} fC of a playback charge")
        dist[tag] = d
    cmd = "pohit study-set-form " + " ".join(sys.argv[2:] if argv is None else argv)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(markdown(study, choice, cmd.strip(), git_commit(Path(__file__).resolve().parents[2]), date, dist))
    print(f"{a.out}: CHOICE form={choice['form']} m={choice['m']} coarse_resolution_fC={choice['resolution_fC']:g} "
          f"worst {choice['worst']:.2f}")
    return 0
