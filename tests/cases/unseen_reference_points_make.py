"""Make tests/cases/unseen_reference_points.json: reference delays and transitions of the unseen-points
gate's reference runs (pohit.checks.unseen.reference_run) at a fixed set of points, as recorded
figures for tests/test_unseen_batch.py.

Points: inv_1 A->Y (negative_unate, no side input) at the gate's five fixed unseen points of the
kit's A->Y grid and at the middle of its first slew and first load interval; nand2_1 A->Y (B=1) and
fa_1 A->SUM under each of its four side vectors (two positive_unate, two negative_unate; COUT left
open), each at three of those points (nand2_1: the first fixed point, the last one and the
first-interval middle; fa_1: the first, third and last fixed points, for at the first-interval middle
its SUM does not settle within the reference run's settle time, 0.54 ns there, and that run is
refused as undecided); clkbuf_8 A->X at the first, fourth and fifth fixed points (the last two at its
heavy loads, where the run's time step was above its 1 ps floor: stop time / 20000). Thresholds and units from the kit's Liberty (pohit.checks.unseen.library_figures).
The cells are the netlists extracted from the kit's layout:
pohit.extract.extract_and_lvs(load_kit("sky130A", "tt_025C_1v80"), cell, run_dir).rc_netlist.

Run: /work/main/.venv/bin/python tests/cases/unseen_reference_points_make.py <work folder> <out.json> <header note>
"""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

from pohit import libread
from pohit.checks import unseen
from pohit.extract import extract_and_lvs
from pohit.kit import load_kit

REPO = Path(__file__).resolve().parents[2]


def grid_points(kit, name, out_pin, related):
    g = libread.read_cell(kit.reference_liberty, name)
    t = libread.arc_groups(g, out_pin, related)[0]["cell_rise"]
    i1, i2 = [float(x) for x in t.index_1], [float(x) for x in t.index_2]
    pts = unseen.unseen_points(i1, i2)
    return pts + [(0.5 * (i1[0] + i1[1]), 0.5 * (i2[0] + i2[1]))]


def cases(kit):
    """(cell, related, out pin, side vector, open pins, [(index_1, index_2)] in the kit's units)."""
    out = []
    inv = grid_points(kit, kit.cell_name("inv_1"), "Y", "A")
    out.append(("inv_1", "A", "Y", {}, [], inv))
    nand = grid_points(kit, kit.cell_name("nand2_1"), "Y", "A")
    out.append(("nand2_1", "A", "Y", {"B": 1}, [], [nand[0], nand[4], nand[5]]))
    fa = grid_points(kit, kit.cell_name("fa_1"), "SUM", "A")
    for side in ({"B": 0, "CIN": 0}, {"B": 1, "CIN": 1}, {"B": 0, "CIN": 1}, {"B": 1, "CIN": 0}):
        out.append(("fa_1", "A", "SUM", side, ["COUT"], [fa[0], fa[2], fa[4]]))
    clk = grid_points(kit, kit.cell_name("clkbuf_8"), "X", "A")
    out.append(("clkbuf_8", "A", "X", {}, [], [clk[0], clk[3], clk[4]]))
    return out


def main(work: Path, out_json: Path, note: str) -> None:
    print("pohit from", unseen.__file__, flush=True)
    kit = load_kit("sky130A", "tt_025C_1v80")
    fig = unseen.library_figures(kit.reference_liberty)
    nets = {}
    rows = []
    for cell, related, out_pin, side, others, pts in cases(kit):
        if cell not in nets:
            nets[cell] = extract_and_lvs(kit, cell, work / "extract" / cell).rc_netlist
        name = kit.cell_name(cell)
        for k, (x1, x2) in enumerate(pts):
            tag = "".join(str(v) for v in side.values()) or "x"
            run = unseen.reference_run(nets[cell], name, related, out_pin, side, x1 * fig.time_s, x2 * fig.cap_F,
                                       fig, work / "runs" / f"{cell}_{related}_{out_pin}_{tag}_{k}", kit=kit,
                                       open_pins=others)
            rows.append({"cell": cell, "subckt": name, "related": related, "out_pin": out_pin, "side": side,
                         "open_pins": others, "slew_s": x1 * fig.time_s, "load_F": x2 * fig.cap_F,
                         "sense": run.sense, "values_s": run.values})
            print(cell, related, out_pin, side, f"{x1:.4g} ns {x2:.4g} pF", run.sense,
                  {t: round(v * 1e12, 3) for t, v in run.values.items()}, flush=True)
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=REPO, capture_output=True, text=True).stdout.strip()
    head = {"made_by": "tests/cases/unseen_reference_points_make.py", "commit": commit, "note": note,
            "command": f"{sys.executable} tests/cases/unseen_reference_points_make.py {work} {out_json} '<note>'",
            "kit": "sky130A tt_025C_1v80", "units": "seconds, farads",
            "figures": "pohit.checks.unseen.library_figures(kit.reference_liberty)"}
    out_json.write_text(json.dumps({"header": head, "points": rows}, indent=1) + "\n")


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
