"""The kit median on the kit's plain netlists (the specification, section 9, kit_median_plain):
each timing cell (in the main job every one; a fixed sample names its own, plan.plain) swept on
the kit's own netlist (no diffusion geometry, no parasitics) on the kit's grid, written to a
library of its own in the run folder, and compared with the kit's tables.

Takes: a PartRun (pohit.outcome) whose pr.timing (pohit.stages.timing_run.TimingRun) names the
kit, the timing cells and those run on plain netlists, the run folder, the workers and the timing
known-miss list; it runs only when the timing stage wrote a library.
Produces: runs/plain/<library>.plain.lib; in pr.res, the gate "kit median, plain netlists (9)",
report.md's section, summary.json's kit_median_plain figures and an UNMET.md row for each cell
that misses (a listed known miss stands there without failing the gate).
"""
from __future__ import annotations

from .. import limits
from ..checks import GateFailed
from ..outcome import PartRun
from ..unmet import Row
from .timing import kit_median_verdicts
from .timing_run import TimingRun, run_gate

NAME = "plain netlists"
GATE = "kit median, plain netlists (9)"


def run(pr: PartRun) -> None:
    run_gate(pr.timing, GATE, plain_gate)


def plain_gate(st: TimingRun) -> str:
    # The kit's own netlists (no diffusion geometry, no parasitics), on the kit's grid, written
    # to a library of their own in the run folder: the specification, section 9, kit_median_plain.
    from ..checks import kit_tables
    from ..liberty import library_name, write_library
    from ..timing.nldm import characterise_cell, exclusions, plain_netlist
    kit, res, runs = st.kit, st.res, st.runs
    plain = []
    cells = st.cells if st.plain_cells is None else st.plain_cells
    if not cells:
        raise GateFailed("no timing cell to run on the kit's plain netlists")
    for k, c in enumerate(cells, 1):
        net = plain_netlist(kit, c, runs / "plain" / c)
        ct = characterise_cell(kit, c, net, runs / "plain" / c / "spice", workers=st.workers)
        ct.info["netlist_kind"] = "plain"
        plain.append(ct)
        st.done("timing sweeps on the kit's plain netlist", c, k, len(cells))
    plib = runs / "plain" / f"{library_name(kit)}.plain.lib"
    write_library(plib, plain, kit, exclude=exclusions(plain))
    r = kit_tables.compare(plib)
    res.figures["kit_median_plain"] = kit_tables.figures(r)
    res.report.extend(["## Kit median on the kit's plain netlists (the specification, section 9, "
                       "kit_median_plain)", "", kit_tables.markdown(r, limit=limits.KIT_MEDIAN_PLAIN), ""])
    fails = list(r.problems)
    for cname, verdict, missed in kit_median_verdicts(r, limits.KIT_MEDIAN_PLAIN, "kit_median_plain", kit, res,
                                                      st.known):
        for what, x in missed:
            txt = f"median {100 * x.median:.2f}% over {x.n} entries, worst {100 * x.worst:.1f}% at {x.worst_where}"
            res.unmet.append(Row(f"timing of {cname.split('__')[-1]} on the kit's plain netlist",
                                 "9 (kit_median_plain)", f"the median error of its {what} against the kit's "
                                 f"misses the specification's limit {limits.SPEC['kit_median_plain'][0]:g}%"
                                 + (" (on the known-miss list)" if verdict == "listed miss" else
                                    " (NOT on the known-miss list: fails CI)"), txt))
            if verdict != "listed miss":
                fails.append(f"{cname}: {what} {txt}")
    if not r.library.median <= limits.KIT_MEDIAN_PLAIN:
        fails.append(f"library: median {100 * r.library.median:.2f}%")
    if fails:
        raise GateFailed("kit median on plain netlists failed:\n  " + "\n  ".join(fails))
    return (f"library median {100 * r.library.median:.2f}%; "
            + ", ".join(f"{k.split('__')[-1]} {100 * s.median:.2f}%" for k, s in r.per_cell.items()))

