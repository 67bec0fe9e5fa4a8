"""The unseen points (the specification, section 9, unseen_rel / unseen_abs): each written
table against direct runs at points off its grid.

candidate_unseen runs inside the timing stage (pohit.stages.timing), on the candidate library,
before anything is written: an arc that misses is left out of the written library. The stage
itself (run) judges the library as written.

Takes: a PartRun (pohit.outcome) whose pr.timing (pohit.stages.timing_run.TimingRun) holds the
written library and the candidate's unseen comparisons (the reference runs are not run again).
Produces: in pr.res, the gate "unseen points (9)", report.md's unseen-points section with its
per-cell table, summary.json's unseen_worst_ratio per cell, and the UNMET.md row of comparisons
that pass only a class's wider bound.
"""
from __future__ import annotations

from pathlib import Path

from ..checks import GateFailed
from ..outcome import PartRun
from ..unmet import Row
from .timing_run import TimingRun, run_gate

NAME = "unseen points"
GATE = "unseen points (9)"


def run(pr: PartRun) -> None:
    run_gate(pr.timing, GATE, unseen_gate)


def worst_by_ratio(points):
    """The point of largest error relative to its bound (p.ratio)."""
    return max(points, key=lambda p: p.ratio)


def worst_base_miss(points):
    """The point that misses the specification's own bound by the most (error / base bound)."""
    return max(points, key=lambda p: p.error_s / p.base_bound_s)


def candidate_unseen(st: TimingRun, cand: Path) -> None:
    """The unseen points of every cell still in (the specification, section 9, unseen_rel /
    unseen_abs) on the candidate library: an arc that misses is left out (every group of its pin
    pair), stands in UNMET.md and in dropped (its gate then fails)."""
    from ..checks import unseen
    for k, c in enumerate(st.timed, 1):
        if c.cell in st.exclude:
            continue
        pts = unseen.compare_cell(cand, c.cell, st.nets[c.cell], st.runs / "unseen_candidate" / c.cell, kit=st.kit,
                                  refined=True, workers=st.workers)
        st.done("unseen points", c.cell.split("__")[-1], k, len(st.timed))
        st.unseen_pts += pts
        for arc in sorted({(p.arc, p.sense) for p in pts}):
            ap = [p for p in pts if (p.arc, p.sense) == arc]
            if unseen.judge(ap):
                rel, out = arc[0].split("->")
                st.exclude.append((c.cell, rel, out))          # every group of the pin pair: none half-written
                w = worst_by_ratio(ap)
                st.dropped["unseen points"].append(f"{c.cell.split('__')[-1]} {arc[0]} {arc[1]}")
                st.res.unmet.append(Row(f"timing arc {c.cell.split('__')[-1]} {arc[0]} {arc[1]}",
                                        "5, 9 (unseen_rel, unseen_abs)",
                                        "the written table misses direct runs at unseen points; arc left out of the "
                                        "written library",
                                        f"worst {w.table} at slew {w.slew_s * 1e12:.0f} ps, load {w.load_F * 1e15:.2f} fF: "
                                        f"error {w.error_s * 1e12:.2f} ps, bound {w.bound_s * 1e12:.2f} ps "
                                        f"({100 * w.error_s / w.reference_s:.1f}%)"))


def unseen_gate(st: TimingRun) -> str:
    from ..checks import unseen
    from ..liberty import library_name
    res, unseen_pts, dropped = st.res, st.unseen_pts, st.dropped
    if dropped["unseen points"]:
        raise GateFailed("arcs left out of the written library for missing it: " + "; ".join(dropped["unseen points"]))
    # the candidate's reference runs are not run a second time; the model side of every point is
    # looked up again in the library as written (unseen.rejudge), so the file users read is judged
    pts = unseen.rejudge(st.lib, [p for p in unseen_pts if p.cell in st.written],
                         candidate=st.runs / "candidate" / f"{library_name(st.kit)}.lib")
    fails = unseen.judge(pts)
    res.report.extend(["## Unseen points (the specification, section 9, unseen_rel/unseen_abs)", "",
                       f"{len(pts)} comparisons: at the five fixed points off each group's written grid (both "
                       "axes, the last interval of each and of both) and at the centre of every cell of the "
                       "written grid that the refinement made (a cell with an added index value at one of its "
                       "ends); each against the worst, per table type, of reference runs under every side "
                       "vector of the group's sense.", "", unseen.markdown(pts), ""] + unseen_per_cell(pts))
    res.figures["unseen_worst_ratio"] = {
        cell.split("__")[-1]: round(worst_by_ratio([p for p in pts if p.cell == cell]).ratio, 4)
        for cell in dict.fromkeys(p.cell for p in pts)}
    if fails:
        raise GateFailed("unseen-points gate failed:\n  " + "\n  ".join(fails))
    w = worst_by_ratio(pts)
    base_miss = [p for p in pts if not p.base_ok]
    if base_miss:
        b = worst_base_miss(base_miss)
        classes = sorted({(p.table, p.sense) for p in base_miss})
        res.unmet.append(Row(
            "unseen_rel/unseen_abs at the specification's own bound for "
            + ", ".join(f"{t} of {s} arcs" for t, s in classes), "9",
            f"{len(base_miss)} of {len(pts)} unseen comparisons miss the base bound; they pass only the "
            "specification's wider bound for their class (limits.WIDER_UNSEEN, with its measured reason)",
            f"worst {b.where()}: error {b.error_s * 1e12:.2f} ps, base bound {b.base_bound_s * 1e12:.2f} ps "
            f"({100 * b.error_s / b.reference_s:.1f}%), wider bound {b.bound_s * 1e12:.2f} ps"))
    return (f"{len(pts)} comparisons, worst {w.error_s * 1e12:.2f} ps ({w.ratio:.2f} of its bound); "
            f"{len(base_miss)} pass only a class's wider bound")


def unseen_per_cell(pts) -> list:
    """report.md's table of the unseen points per cell: comparisons and the worst (largest error
    over its bound), with where it lies."""
    lines = ["Per cell:", "", "| cell | comparisons | worst ratio to its bound | worst at | error ps | bound ps |",
             "|---|---|---|---|---|---|"]
    for cell in dict.fromkeys(p.cell for p in pts):
        mine = [p for p in pts if p.cell == cell]
        w = worst_by_ratio(mine)
        lines.append(f"| {cell.split('__')[-1]} | {len(mine)} | {w.ratio:.3f} | {w.where()} | "
                     f"{w.error_s * 1e12:.3f} | {w.bound_s * 1e12:.3f} |")
    return lines + [""]

