"""The timing stage (the specification, sections 5 and 6.2, 6.3, 9): NLDM sweeps of each timing
cell on its extracted netlist, the candidate library and the gates per cell and arc that decide
what is written (the kit median, and the unseen points by pohit.stages.unseen.candidate_unseen),
the written Liberty library, and its checks OpenSTA, Yosys (adder2, and mux_nor_aoi when the
library holds a cell it must use), the kit median and the output drive report.

Takes: a PartRun (pohit.outcome) whose plan names the kit, the timing cells (plan.timing_cells),
the timed paths (plan.paths) and the workers; pr.extracted (the extraction stage's LVS-clean
netlists: a cell not in it is not timed); pr.res.set_figures (the SET stage's figures, written as
user attributes of the cells that ran both); the timing known-miss list (pohit.known_misses;
pr.known["timing"] may give another).
Produces: pr.timing, a TimingRun (pohit.stages.timing_run) with the written library
<library>.lib in pr.out_dir (lib None when every cell asked was left out: then no library is
written and the later timing stages do not run), the cells it holds and what was left out; in
pr.res, the gates named above, the rows of UNMET.md its misses make, report.md's timing sections,
the facts (library_cells, library_left_out, run times) and the kit median's figures.
"""
from __future__ import annotations

import time
from pathlib import Path

from .. import limits
from ..checks import GateFailed
from ..kit import Kit
from ..outcome import Outcome, PartRun
from ..timing import grid as gridmod
from ..progress import Progress
from ..unmet import Row
from .timing_run import TimingRun, run_gate
from .unseen import candidate_unseen

NAME = "timing and Liberty"


def run(pr: PartRun) -> None:
    """The timing of the part's timing cells that passed extraction, LVS and the DC transfer."""
    plan = pr.plan
    pr.timing = run_timing(plan.kit, [c for c in plan.timing_cells if c in pr.extracted], pr.out_dir, pr.runs,
                           pr.extracted, pr.res, plan.workers, paths=plan.paths, progress=pr.progress,
                           known=pr.known.get("timing"), plain_cells=list(plan.plain))


def run_timing(kit: Kit, cells, out_dir: Path, runs: Path, extracted: dict, res: Outcome, workers: int,
               paths=None, progress: Progress | None = None, known=None, plain_cells=None) -> TimingRun:
    """Timing of `cells`: NLDM sweeps, the candidate library and the gates per cell and arc that
    decide what is written, the written library and the checks of this stage on it
    (library_gates). The timed paths are `paths` (the preflight's choice: those made of the asked
    cells only; default all of pohit.checks.path.PATHS); `known` is the timing known-miss list
    (default the committed one, pohit.known_misses.TIMING_KNOWN_MISSES). Returns the TimingRun
    (its lib None when no library was written)."""
    from ..checks import path
    st = TimingRun(kit, list(cells), runs, res, workers, path.PATHS if paths is None else tuple(paths),
                   progress.done if progress else (lambda *a, **k: ""), known,
                   None if plain_cells is None else [c for c in cells if c in plain_cells])
    st.nets = {kit.cell_name(c): extracted[c].rc_netlist for c in cells}
    timing_sweeps(st, extracted)
    cand = candidate_library(st)
    candidate_kit_median(st, cand)
    candidate_unseen(st, cand)
    if write_timed_library(st, out_dir) is None:
        return st
    for name, fn in library_gates(st):
        run_gate(st, name, fn)
    return st


def library_gates(st: TimingRun) -> tuple:
    """(gate name, function) of this stage's checks on the written library, in the order they run
    (the unseen points, timed paths and plain netlists follow as stages of their own)."""
    from ..checks import yosys
    six = (() if not st.six_use else
           ((f"Yosys maps {yosys.DESIGN_SIX.stem} with {' or '.join(c.split('__')[-1] for c in st.six_use)} (6.3)",
             yosys_six_gate),))
    return ((("OpenSTA reads the library (6.2)", opensta_gate),
             ("Yosys maps adder2 (6.3)", yosys_adder2_gate))
            + six
            + (("kit median (9)", kit_median_gate),
               ("output drive report", drive_gate)))


def timing_report(timed) -> list:
    """report.md's section on the timing groups: every side vector run, the vector that gave each
    table's worst (entries it gave), the spread between vectors where it exceeds the unseen bound,
    and the grid refinement (table sizes before and after, and the runs they cost)."""
    from ..timing.nldm import WORST_OVER_VECTORS
    lines = ["## Timing groups and side vectors (the specification, section 5)", "",
             f"Each group's table is the entry-wise worst over its sense's side vectors (criterion "
             f"`{WORST_OVER_VECTORS}`); a non-unate pin has a positive_unate and a negative_unate group. "
             "Worst: the vector that gave a table's worst entries, with how many of its entries it gave. "
             "Spread: the largest difference between vectors over a table's entries, named where it exceeds "
             "the unseen bound (max(5 % of the larger, 2 ps); the specification, section 9).", "",
             "| cell | group | vectors run | worst by table | spread beyond the unseen bound |", "|---|---|---|---|---|"]
    for c in timed:
        for a in c.arcs:
            worst = "; ".join(f"{k}: " + ", ".join(f"{v} ({n})" for v, n in a.worst_from.get(k, {}).items())
                              for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
            spread = []
            for k, (sp, x, y) in a.spread_ns.items():
                tabs = [a.per_vector[v][k] for v in a.per_vector]
                big = max(float(t.max()) for t in tabs) if tabs else 0.0
                if sp * 1e-9 > limits.unseen_bound(big * 1e-9) and len(a.per_vector) > 1:
                    spread.append(f"{k} {sp * 1e3:.2f} ps at slew {x * 1e3:.1f} ps, load {y * 1e3:.2f} fF")
            lines.append(f"| {c.cell.split('__')[-1]} | {a.related_pin}->{a.out_pin} {a.timing_sense} | "
                         f"{'; '.join(' '.join(f'{p}={b}' for p, b in v.items()) or '(none)' for v in a.vectors)} | "
                         f"{worst} | {'; '.join(spread) or '-'} |")
    lines += ["", f"Grid refinement (pohit/timing/grid.py), in rounds (at most {gridmod.MAX_ROUNDS}): at the centre of "
              "every cell of the grid not probed before (the first round: every cell of the kit's grid; each later "
              "round: the cells the last round's splits made) run, per table type, the vectors that give the "
              "group's table (the worst over its vectors) at one of the cell's corners, on the input edge that "
              "gives that table; a cell whose centre, the worst over those "
              "runs, misses half the base unseen bound against the table's bilinear value is split on the axis "
              "its edge probes name, and every vector then runs at the added points. Split: "
              "the first round's kit intervals by their index, each later round's added index value (ns or pF) "
              "after its round (r2:, r3:, ...). Cells not probed: cells a split of the last round allowed made, "
              "which no round probed. The kit median compares only at the kit's own points.", "",
              "| cell | group | kit grid | written grid | rounds | slew split | load split | cells not probed | "
              "probe runs | added runs |", "|---|---|---|---|---|---|---|---|---|---|"]
    tot_probe = tot_added = 0
    for c in timed:
        for a in c.arcs:
            r = a.refinement
            if not r:
                continue
            probes = r["probe_runs"]
            tot_probe += probes
            tot_added += r.get("added_points", 0)
            lines.append(f"| {c.cell.split('__')[-1]} | {a.related_pin}->{a.out_pin} {a.timing_sense} | "
                         f"{r['kit_size'][0]}x{r['kit_size'][1]} | {r['size'][0]}x{r['size'][1]} | {r['rounds']} | "
                         f"{', '.join(map(str, r['split_slew'])) or '-'} | {', '.join(map(str, r['split_load'])) or '-'} | "
                         f"{r['unprobed_cells']} | {probes} | {r.get('added_points', 0)} |")
    lines += [f"| all | | | | | | | | {tot_probe} | {tot_added} |", "",
              "Points run per cell (each point one transient of one input edge):", "",
              "| cell | kit grid | refinement (probes and added points) | pin capacitance and reruns | wall s |",
              "|---|---|---|---|---|"]
    for c in timed:
        i = c.info
        lines.append(f"| {c.cell.split('__')[-1]} | {i.get('kit_grid_points', '-')} | {i.get('refinement_points', '-')} | "
                     f"{i.get('points', 0) - i.get('kit_grid_points', 0) - i.get('refinement_points', 0)} + "
                     f"{i.get('reruns', 0)} reruns | {i.get('wall_s', 0):.1f} |")
    return lines + [""]


def kit_median_verdicts(report, limit: float, gate: str, kit: Kit, res: Outcome, known=None) -> list:
    """[(cell, verdict, [(what, Stat) that miss `limit`])] of a kit-median report, each cell's tables
    and input pin capacitance judged and its verdict taken from the known-miss list
    (pohit.known_misses.timing_verdict); a listed cell that passes is noted for removal."""
    from ..known_misses import timing_verdict
    out = []
    for cname, st in report.per_cell.items():
        cap = report.pin_cap_per_cell.get(cname)
        missed = [(what, x) for what, x in (("tables", st), ("input pin capacitance", cap))
                  if x is not None and not x.median <= limit]
        verdict = timing_verdict(kit.name, kit.conditions.corner, cname, gate, not missed, known)
        if verdict == "now passes":
            res.notes.append(f"{cname} now passes {gate}: take it off the list (pohit/known_misses.py)")
        out.append((cname, verdict, missed))
    return out


def timing_sweeps(st: TimingRun, extracted: dict) -> None:
    """The NLDM sweeps of every cell on its extracted netlist (the kit's grid, refined), and what
    did not complete: an arc whose sweep failed, a cell whose input pin capacitance was not
    measured; both left out and in UNMET.md. Then report.md's timing groups section."""
    from ..timing.nldm import characterise_cell, exclusions
    res, t = st.res, time.monotonic()
    for k, cell in enumerate(st.cells, 1):
        ct = characterise_cell(st.kit, cell, extracted[cell].rc_netlist, st.runs / "timing" / cell,
                               workers=st.workers, refine=True)
        ct.info["netlist_kind"] = "extracted"
        st.timed.append(ct)
        res.facts[f"timing_{cell}_s"] = round(ct.info["wall_s"], 1)
        st.done("timing sweeps", cell, k, len(st.cells))
    res.facts["timing_sweeps_s"] = round(time.monotonic() - t, 1)
    st.exclude = list(exclusions(st.timed))
    for c in st.timed:
        for a in c.arcs:
            if a.failed:
                res.unmet.append(Row(f"timing arc {c.cell.split('__')[-1]} {a.related_pin}->{a.out_pin} "
                                     f"{a.timing_sense}", "5",
                                     f"its sweep did not complete; left out of the written library: {a.failed}"))
        if c.cell in st.exclude:
            res.unmet.append(Row(f"timing of {c.cell.split('__')[-1]}", "5",
                                 "an input pin capacitance was not measured; left out of the written library",
                                 "; ".join(c.failed)))
    res.report += timing_report(st.timed)


def candidate_library(st: TimingRun) -> Path:
    """The candidate library: every cell measured; the gates per cell and arc decide what is written."""
    from ..liberty import library_name, write_library
    cand = st.runs / "candidate" / f"{library_name(st.kit)}.lib"
    cand.parent.mkdir(parents=True, exist_ok=True)
    write_library(cand, st.timed, st.kit, exclude=st.exclude)
    return cand


def candidate_kit_median(st: TimingRun, cand: Path) -> None:
    """The kit median per cell on the candidate library (the specification, section 9,
    kit_median_extracted): a cell that misses is left out and stands in UNMET.md with its measured
    median; a listed known miss in listed_out, any other in dropped (its gate then fails)."""
    from ..checks import kit_tables
    kit, res = st.kit, st.res
    limit_txt = f"the specification's limit {limits.SPEC['kit_median_extracted'][0]:g}%"
    rep = kit_tables.compare(cand, kit.reference_liberty)
    res.figures["kit_median_extracted"] = kit_tables.figures(rep)
    for cname, verdict, missed in kit_median_verdicts(rep, limits.KIT_MEDIAN_EXTRACTED, "kit_median_extracted",
                                                      kit, res, st.known):
        if not missed:
            continue
        what, stat = missed[0]
        st.exclude.append(cname)
        text = (f"median {100 * stat.median:.2f}% over {stat.n} entries, worst {100 * stat.worst:.1f}% at "
                f"{stat.worst_where}")
        if verdict == "listed miss":
            st.listed_out[cname] = f"its {what} miss the kit median ({100 * stat.median:.2f}%)"
        else:
            st.dropped["kit median"].append(f"{cname.split('__')[-1]} {what} {100 * stat.median:.2f}%")
        res.unmet.append(Row(f"timing of {cname.split('__')[-1]}", "5, 9 (kit_median_extracted)",
                             f"the median error of its {what} against the kit's misses {limit_txt}; left out of "
                             "the written library"
                             + (" (on the known-miss list)" if verdict == "listed miss" else
                                " (NOT on the known-miss list: fails CI)"), text))


def write_timed_library(st: TimingRun, out_dir: Path) -> Path | None:
    """The written library: the candidate's cells and arcs less what the gates left out, each cell
    that ran SET too with its SET figures (res.set_figures: define()d user attributes), and the
    gate that it holds every cell asked (a listed known miss apart). None when every cell asked
    was left out: no library is written, and the gates whose misses left them out fail."""
    from ..liberty import library_name, write_library
    from ..checks import yosys
    res, cells = st.res, st.cells
    lib = out_dir / f"{library_name(st.kit)}.lib"
    if all(c.cell in st.exclude for c in st.timed):
        res.gate("the library holds every cell asked (5)", False,
                 f"every cell asked ({', '.join(cells)}) was left out: no library written")
        for g, items in st.dropped.items():
            if items:
                res.gate(f"{g} (9)", False, "left out of the written library for missing it: " + "; ".join(items))
        return None
    timed = {c.cell for c in st.timed}
    wr = write_library(lib, st.timed, st.kit, exclude=st.exclude,
                       set_figures={c: f for c, f in res.set_figures.items() if c in timed} or None)
    res.files.append(lib)
    res.facts["library_cells"] = wr.cells
    res.facts["library_left_out"] = wr.left_out
    listed_out = st.listed_out
    res.gate("the library holds every cell asked (5)",
             sorted(set(wr.cells) | set(listed_out)) == sorted(st.asked) and not set(wr.cells) & set(listed_out),
             f"written {', '.join(c.split('__')[-1] for c in wr.cells) or 'none'}; asked "
             f"{', '.join(cells)}; left out: {wr.left_out or 'nothing'}"
             + (f"; of them on the known-miss list: {', '.join(c.split('__')[-1] for c in listed_out)}"
                if listed_out else ""))
    st.lib, st.written = lib, list(wr.cells)
    # The second design is mapped when the written library holds a cell it must use: the choice
    # follows the cells written, never a fixed list of them (a library of inv_1, nand2_1 and
    # clkbuf_8 maps adder2 alone).
    st.six_use = [c for c in yosys.DESIGN_SIX_MUST_USE if c in wr.cells]
    if not st.six_use:
        res.report += [f"Yosys does not map {yosys.DESIGN_SIX.stem}.v: the written library holds none of the cells "
                       f"it must use ({', '.join(c.split('__')[-1] for c in yosys.DESIGN_SIX_MUST_USE)}).", ""]
    return lib


def opensta_gate(st: TimingRun) -> str:
    from ..checks import opensta
    return "; ".join(f"{l.library}: {len(l.cells)} cells" for l in
                     opensta.read_check([st.lib], st.runs / "opensta",
                                        required_cells=[c for c in st.asked if c not in st.listed_out]))


def yosys_adder2_gate(st: TimingRun) -> str:
    from ..checks import yosys
    m = yosys.map_check(st.lib, run_dir=st.runs / "yosys")
    return f"cells {m.cells}, area {m.area}"


def yosys_six_gate(st: TimingRun) -> str:
    from ..checks import yosys
    m = yosys.map_check(st.lib, design_verilog=yosys.DESIGN_SIX, run_dir=st.runs / "yosys_six", must_use=st.six_use)
    fa = "uses" if any(c.endswith("__fa_1") for c in m.cells) else "does not use"
    return f"cells {m.cells}, area {m.area}; abc {fa} fa_1"


def kit_median_gate(st: TimingRun) -> str:
    from ..checks import kit_tables
    r = kit_tables.check(st.lib, st.kit.reference_liberty)
    st.res.report.extend(["## Kit median (the specification, section 9, kit_median_extracted)", "",
                          kit_tables.markdown(r), ""])
    if st.dropped["kit median"]:
        raise GateFailed("left out of the written library for missing it: " + "; ".join(st.dropped["kit median"]))
    return f"library median {100 * r.library.median:.2f}%"


def drive_gate(st: TimingRun) -> str:
    lines = drive_report(st.lib, st.kit)
    st.res.report.extend(lines)
    return f"{len(lines) - 7} arcs"


def drive_slopes(cell_group, out_pin: str, related: str, sense: str | None = None) -> dict:
    """Output drive resistance (kohm) each transition table implies: the slope of the 20-80%
    transition over the last load interval at the fastest input, divided by ln 4 (20-80% of an
    RC step is RC ln 4). Units: ns / pF = kohm."""
    import math

    from .. import libread
    t = libread.arc_tables(cell_group, out_pin, related, sense)
    out = {}
    for k in ("rise_transition", "fall_transition"):
        tab = t[k]
        out[k] = (tab.values[0, -1] - tab.values[0, -2]) / (tab.index_2[-1] - tab.index_2[-2]) / math.log(4)
    return out


def drive_report(lib: Path, kit: Kit) -> list:
    """Per written arc: the drive the kit's tables and ours imply, and their ratio. The kit's
    pfet_01v8_hvt of W = 1 um is the pull-up of inv_1, of each nand2_1 input and (eight in
    parallel) of clkbuf_8's output: one device, so one drive, if the tables were made alike."""
    from .. import libread
    w = libread.parse(Path(lib).read_text())
    lines = ["## Output drive against the kit's tables", "",
             "Drive resistance (kohm) from the 20-80% transition's slope over the last load interval at the "
             "fastest input, divided by ln 4; the kit's Liberty is read as a reference only.", "",
             "| arc | pull-up kit | pull-up Pohit | Pohit/kit | pull-down kit | pull-down Pohit | Pohit/kit |",
             "|---|---|---|---|---|---|---|"]
    for cg in w.sub("cell"):
        kg = libread.read_cell(kit.reference_liberty, cg.name)
        for pin in cg.sub("pin"):
            for tg in pin.sub("timing"):
                rel, sense = tg.attrs["related_pin"], tg.attrs.get("timing_sense")
                ours, theirs = drive_slopes(cg, pin.name, rel, sense), drive_slopes(kg, pin.name, rel, sense)
                r, f = "rise_transition", "fall_transition"
                lines.append(f"| {cg.name.split('__')[-1]} {rel}->{pin.name} {sense} | {theirs[r]:.3f} | {ours[r]:.3f} | "
                             f"{ours[r] / theirs[r]:.3f} | {theirs[f]:.3f} | {ours[f]:.3f} | {ours[f] / theirs[f]:.3f} |")
    return lines + [""]

