"""Fixed timed-path workload of the planted-fault tests (tests/test_faults.py; the specification,
sections 6.6, 7.6 and 9: path_rel), run in a copy of the project with that copy as cwd and
PYTHONPATH.

sky130_fd_sc_hd__inv_1, nand2_1 and clkbuf_8 (the cells of the timed path gate's first path,
pohit.checks.path.CHAIN_SPEC: a -> inv_1 -> nand2_1 pin A, B tied to 1 -> clkbuf_8 -> y, and of
its path inv_buf: a -> inv_1 -> clkbuf_8 -> y, no side inputs) are extracted and LVS-checked (pohit.extract.extract_and_lvs), characterised on the kit's whole grid
(pohit.timing.nldm.characterise_cell, 2 workers, no grid refinement) and written as one Liberty
library (pohit.liberty.write_library). Then the gate's parts are run one by one, so that the
values are there even when the gate misses; each path's values (below) are given for chain at
the top level of the result and for inv_buf under the key "inv_buf":
  senses    per cell and timing group: the written timing_sense and the senses the cell's
            function gives (pohit.checks.unseen.sensitize_all);
  sta       pohit.checks.path.sta_path: OpenSTA asked, per input edge at a, for the edge at y that
            the path's deck gives (chain: -rise_from a -rise_to y, -fall_from a -fall_to y;
            inv_buf: -rise_from a -fall_to y, -fall_from a -rise_to y); found (a
            path of the right cells and edges was reported), else the CheckError it raised
            (e.g. 'No paths found', which path.py turns into one), and per edge the arrival (s)
            and the report's rows;
  other_edge the same script asked for the other edge at y (-rise_from a -fall_to y, ...): which
            edge OpenSTA does time through the library's senses; on a library whose senses are
            the function's it finds no path (the paths' arcs are unate);
  spice     pohit.checks.path.spice_path: the path's separately written reference deck
            (pohit/reference_decks/chain_ref.sp, chain_inv_buf_ref.sp) on the extracted netlists, the delay
            a -> y per input edge (s);
  rel       |STA - ngspice| / ngspice per input edge, and judge(): the failures against path_rel
            (only when STA found the path).
The test judges them with the original project's limits.PATH_REL.

Usage: python workload_path.py <run folder>; prints one line `@@RESULT <json>`.
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

from common import pohit_from_copy, run

CELLS = ("inv_1", "nand2_1", "clkbuf_8")
WORKERS = 2


def main(run_root: Path) -> dict:
    here, src = pohit_from_copy()
    from pohit import libread
    from pohit.checks import CheckError, path, unseen
    from pohit.extract import extract_and_lvs
    from pohit.kit import load_kit
    from pohit.liberty import write_library
    from pohit.timing.nldm import characterise_cell

    kit = load_kit("sky130A", "tt_025C_1v80")
    spec = path.CHAIN_SPEC
    if [c.cell for c in spec.cells] != [kit.cell_name(c) for c in CELLS]:
        raise SystemExit(f"the first path's cells are {[c.cell for c in spec.cells]}, this workload builds {CELLS}")
    buf_spec, = [p for p in path.PATHS if p.name == "inv_buf"]
    if [c.cell for c in buf_spec.cells] != [kit.cell_name(c) for c in ("inv_1", "clkbuf_8")]:
        raise SystemExit(f"path inv_buf's cells are {[c.cell for c in buf_spec.cells]}, not inv_1 and clkbuf_8")

    nets, cts, sweep_s = {}, [], {}
    for c in CELLS:
        name = kit.cell_name(c)
        ex = extract_and_lvs(kit, c, run_root / "extract" / c)
        nets[name] = ex.rc_netlist
        ct = characterise_cell(kit, c, ex.rc_netlist, run_root / "timing" / c, workers=WORKERS)
        if ct.failed:
            raise SystemExit(f"{name}: the sweep did not complete: {ct.failed}")
        cts.append(ct)
        sweep_s[name] = ct.info.get("wall_s")
    lib = run_root / "written.lib"
    write_library(lib, cts, kit)
    fig = path.library_figures(lib)

    # the written senses, and the ones each cell's function gives
    senses = {}
    for c in CELLS:
        name = kit.cell_name(c)
        group = libread.read_cell(lib, name)
        inputs = [p.name for p in group.sub("pin") if p.attrs.get("direction") == "input"]
        for out in [p for p in group.sub("pin") if p.attrs.get("direction") == "output"]:
            fn = out.attrs["function"]
            for rel in inputs:
                written = [g["timing_sense"] for g in libread.arc_groups(group, out.name, rel)]
                if written:
                    senses[f"{name} {rel}->{out.name}"] = {
                        "written": written,
                        "function": sorted({s for _, s in unseen.sensitize_all(fn, inputs, rel)})}

    def sta_values(sp, run_dir):
        try:
            got = path.sta_path(lib, run_dir, spec=sp)
        except CheckError as e:
            log = Path(run_dir) / f"{sp.name}_sta.log"
            return {"found": False, "error": str(e), "arrival_s": {},
                    "log": log.read_text() if log.is_file() else ""}
        return {"found": True, "error": None,
                "arrival_s": {e: p.arrival * fig.time_s for e, p in got.items()},
                "rows": {e: [{"edge": r.edge, "pin": r.pin, "cell": r.cell, "delay": r.delay, "time": r.time,
                              "slew": r.slew} for r in p.rows] for e, p in got.items()}}

    def time_path(sp, run_dir):
        """STA (asked for the deck's edge at y and for the other one), ngspice, relative errors and
        judge() of one path."""
        sta = sta_values(sp, run_dir / "sta")
        other = replace(sp, name=f"{sp.name}_other_edge",
                        y_edges=tuple((e, "fall" if y == "rise" else "rise") for e, y in sp.y_edges))
        other_edge = sta_values(other, run_dir / "sta_other_edge")
        other_edge["y_edges"] = [list(p) for p in other.y_edges]
        ref = path.spice_path(nets, run_dir / "spice", fig, kit=kit, spec=sp)
        rel = {e: abs(sta["arrival_s"][e] - ref[e]) / ref[e] for e in sta["arrival_s"]}
        other_edge["rel"] = {e: abs(other_edge["arrival_s"][e] - ref[e]) / ref[e] for e in other_edge["arrival_s"]}
        fails = path.judge(sta["arrival_s"], ref) if sta["found"] else None
        return {"path": sp.name, "cells": [c.cell for c in sp.cells], "y_edges": [list(p) for p in sp.y_edges],
                "sta": sta, "other_edge": other_edge, "spice_s": ref, "rel": rel, "judge_fails": fails}

    chain = time_path(spec, run_root)
    inv_buf = time_path(buf_spec, run_root / "inv_buf")
    return {"pohit": str(src), **chain, "inv_buf": inv_buf, "senses": senses, "path_rel": path.limits.PATH_REL,
            "sweep_s": sweep_s}


if __name__ == "__main__":
    run(main)
