"""Fixed timing workload of the planted-fault tests (tests/test_faults.py; the specification,
sections 6.6 and 7.3 to 7.6), run in a copy of the project with that copy as cwd and PYTHONPATH.

sky130_fd_sc_hd__inv_1 is extracted and LVS-checked (pohit.extract.extract_and_lvs), its arc A->Y
and input pin capacitance are characterised on the kit's whole 7x7 grid, refined as the main job
refines it (pohit.timing.nldm.characterise_cell with refine=True, 2 workers), and the cell is written as one Liberty library
(pohit.liberty.write_library). Then, as values:
  kit       the kit median gate on that library (pohit.checks.kit_tables.compare and judge):
            per-cell median, per-table-type medians, the cell's pin capacitance median, the
            problems it lists (a timing_sense unlike the kit's, a missing attribute) and its
            failures;
  sense     the written timing_sense, the one the cell's function gives
            (pohit.checks.unseen.sensitize) and the one a run of the separately written
            reference deck pohit/reference_decks/nldm_unseen_ref.sp shows at the grid's middle point
            (pohit.checks.unseen.reference_run);
  devices   w and l of every transistor of the simulation netlist the runs read (LVS passed
            before, or extract_and_lvs would have raised);
  unseen    pohit.checks.unseen.compare_arc on the written arc: its points' worst error per
            table type, or the GateFailed it raises (e.g. naming both senses);
  rise_fall the median of |fall - rise| / rise over the arc's entries, of the kit's tables and
            of the product's own measured tables (the arc's rise and fall differ by that much).
The test judges them (tests/test_faults.py).

Usage: python workload_timing.py <run folder>; prints one line `@@RESULT <json>`.
"""
from __future__ import annotations

from pathlib import Path

from common import pohit_from_copy, run

import numpy as np

CELL, RELATED, OUT = "inv_1", "A", "Y"
WORKERS = 2


def main(run_root: Path) -> dict:
    here, src = pohit_from_copy()
    from pohit import libread
    from pohit.checks import GateFailed, kit_tables, unseen
    from pohit.extract import extract_and_lvs, parse_netlist
    from pohit.kit import load_kit
    from pohit.liberty import write_library
    from pohit.timing.nldm import characterise_cell

    kit = load_kit("sky130A", "tt_025C_1v80")
    name = kit.cell_name(CELL)
    ex = extract_and_lvs(kit, CELL, run_root / "extract")
    # the devices of the simulation netlist as the runs read it (after LVS passed)
    devices = [{"name": d.name, "model": d.model, "w": d.params["w"], "l": d.params["l"]}
               for d in parse_netlist(ex.rc_netlist.read_text(), name)[1]]
    ct = characterise_cell(kit, CELL, ex.rc_netlist, run_root / "timing", workers=WORKERS, refine=True)
    if ct.failed:
        raise SystemExit(f"{name}: the sweep did not complete: {ct.failed}")
    lib = run_root / "written.lib"
    write_library(lib, [ct], kit)

    def stat(s):
        return {"n": s.n, "median": s.median, "worst": s.worst, "worst_where": s.worst_where}

    rep = kit_tables.compare(lib)
    kit_out = {"per_cell": {c: stat(s) for c, s in rep.per_cell.items()},
               "per_type": {t: stat(s) for t, s in rep.per_type.items()},
               "pin_cap_per_cell": {c: stat(s) for c, s in rep.pin_cap_per_cell.items()},
               "pin_caps": [{"attr": e.table, "written": e.written, "kit": e.kit, "rel": e.rel} for e in rep.pin_caps],
               "problems": list(rep.problems), "fails": kit_tables.judge(rep),
               "markdown": kit_tables.markdown(rep)}

    # senses: written, from the function, and from a run of the separately written reference deck
    group = libread.read_cell(lib, name)
    written = libread.arc_tables(group, OUT, RELATED)
    inputs = [p.name for p in group.sub("pin") if p.attrs.get("direction") == "input"]
    function = group.one("pin", OUT).attrs["function"]
    side, f_sense = unseen.sensitize(function, inputs, RELATED)
    fig = unseen.library_figures(lib)
    grid = written["cell_rise"]
    mid1, mid2 = float(grid.index_1[len(grid.index_1) // 2]), float(grid.index_2[len(grid.index_2) // 2])
    run = unseen.reference_run(ex.rc_netlist, name, RELATED, OUT, side, mid1 * fig.time_s, mid2 * fig.cap_F,
                               fig, run_root / "sense_reference", kit=kit)
    sense = {"written": written["timing_sense"], "function": f_sense, "reference_run": run.sense,
             "reference_point": {"slew_ns": mid1, "load_pF": mid2}}

    try:
        pts = unseen.compare_arc(lib, name, OUT, RELATED, ex.rc_netlist, run_root / "unseen", kit=kit)
        worst = unseen.worst_per_table(pts)
        un = {"raised": None, "message": "", "points": len(pts), "fails": unseen.judge(pts),
              "worst": {t: {"model_ps": p.model_s * 1e12, "reference_ps": p.reference_s * 1e12,
                            "error_ps": p.error_s * 1e12, "bound_ps": p.bound_s * 1e12, "ok": p.ok}
                        for t, p in worst.items()}}
    except GateFailed as e:
        un = {"raised": "GateFailed", "message": str(e), "points": 0, "fails": [str(e)], "worst": {}}

    k_tabs = libread.arc_tables(libread.read_cell(kit.reference_liberty, name), OUT, RELATED)
    arc = ct.arc(RELATED, OUT)

    def rf(tabs, get):
        return {"cell": float(np.median(np.abs(get(tabs, "cell_fall") / get(tabs, "cell_rise") - 1))),
                "transition": float(np.median(np.abs(get(tabs, "fall_transition") / get(tabs, "rise_transition") - 1)))}

    rise_fall = {"kit": rf(k_tabs, lambda t, k: np.asarray(t[k].values, dtype=float)),
                 "product": rf(arc.tables, lambda t, k: np.asarray(t[k], dtype=float))}
    return {"pohit": str(src), "cell": name, "arc": f"{RELATED}->{OUT}", "grid": [len(grid.index_1), len(grid.index_2)],
            "devices": devices, "kit": kit_out, "sense": sense, "unseen": un, "rise_fall": rise_fall,
            "written_pin": libread.pin_capacitance(group, RELATED), "sweep_s": ct.info.get("wall_s")}


if __name__ == "__main__":
    run(main)
