"""The identity check of the SET runs' stop condition (pohit.set.strike.stop_when_recovered and the
reference decks' own stop): the same states characterised by two code trees, one with the stop and
one without, must print the same figures. Not a test (pytest collects test_*.py only).

    PYTHONPATH=<tree> taskset -c 2-5 .venv/bin/python tests/set_stop_identity.py run OUT
    PYTHONPATH=<tree> taskset -c 2-5 .venv/bin/python tests/set_stop_identity.py decks OUT
    .venv/bin/python tests/set_stop_identity.py compare OLD NEW

`run` characterises, with the pohit of PYTHONPATH (a worktree at the commit before the stop for the
old side, this checkout for the new), sky130A inv_1 Y=0 and Y=1, nor3_2 Y=1, fa_1 COUT=1 and
ihp-sg13g2 inv_1 Y=1 as the SET stage does (pohit.set.characterise: the coarse search over the
state's vectors, the finer bisection, the samples, the playback against the cell's reference deck;
4 workers) and writes each cell's set.json and tables (pohit.set.write.write_cell) under OUT.
`decks` runs, for every cell, output and state of tests/test_set_reference_decks.py and
tests/test_set_reference_decks_sg13g2.py (the twelve reference decks, both kits, at the vector and
coarse Qcrit written there), the product's strike deck (run_charges) and the cell's reference deck
(run_reference) at 0.8 Qcrit, Qcrit + 2 fC, Qcrit + 25 fC and Qcrit + 31.2 fC (about Qmax); 4 at
a time. `compare` reads two such folders (of `run` or of `decks`): every ngspice log's points and their vstart, vpeak, w, tc1, tc2,
tc3, vhi, vlo lines (values and their at=, trig=, targ= times, as printed), each set.json and CSV
table, and the summed ngspice seconds per cell and run kind (bisect, fine, probe, samples, direct).
It exits 1 when any of them differs.

Both sides must simulate the same netlists: before pohit.magic_lvs.canonical_caps sorted each
capacitor's two nodes (commit f3f05a6), Magic's extraction of an ihp-sg13g2 cell was not the same
bytes run to run (a coupling capacitor's two nodes came in either order), which moved round-off,
and so the last digits of flat extremes and of W near Qcrit; the tree without the stop predates
that. So each cell is extracted
once into SET_STOP_EXTRACT (default /tmp/pohit_set_stop_extract), pickled there, and read back by
every later run, of either tree (pohit.extract is the same in both).
"""
from __future__ import annotations

import collections
import json
import os
import pickle
import re
import sys
import time
from pathlib import Path

JOBS = [("sky130A", "tt_025C_1v80", "inv_1", [("Y", 0), ("Y", 1)]),
        ("sky130A", "tt_025C_1v80", "nor3_2", [("Y", 1)]),
        ("sky130A", "tt_025C_1v80", "fa_1", [("COUT", 1)]),
        ("ihp-sg13g2", "typ_1p20V_25C", "inv_1", [("Y", 1)])]
WORKERS = 4
KEYS = {"vstart", "vpeak", "w", "tc1", "tc2", "tc3", "vhi", "vlo"}
_MEAS = re.compile(r"^(\w+)\s*=\s*(\S+)(.*)$")


def extraction(kit, kit_name: str, cell: str):
    """The cell's Extracted, made once into SET_STOP_EXTRACT and read back after (see the module text)."""
    from pohit.extract import extract_and_lvs
    root = Path(os.environ.get("SET_STOP_EXTRACT", "/tmp/pohit_set_stop_extract")) / kit_name / cell
    kept = root / "extracted.pickle"
    if kept.is_file():
        return pickle.loads(kept.read_bytes())
    ex = extract_and_lvs(kit, cell, root)
    kept.write_bytes(pickle.dumps(ex))
    return ex


def run(out: Path) -> None:
    import pohit
    from pohit.checks.playback import reference_set_deck
    from pohit.kit import load_kit
    from pohit.set.characterise import CellResult, cell_pins, characterise_state, coarse_over_vectors, deal
    from pohit.set.write import write_cell
    from pohit.spice import ngspice_seconds

    out.mkdir(parents=True, exist_ok=True)
    summary = {"pohit": pohit.__file__, "cells": []}
    for kit_name, corner, cell, which in JOBS:
        kit = load_kit(kit_name, corner)
        root = out / kit_name / cell
        ex = extraction(kit, kit_name, cell)
        pins = cell_pins(kit, cell)
        deck = reference_set_deck(kit_name, cell)
        t0 = time.perf_counter()
        chosen = coarse_over_vectors(kit, pins, ex, root / "run", workers=WORKERS, which=which)

        def finish(c):
            r = characterise_state(kit, cell, c.pin, c.state, c.vector, root / "run" / f"{c.pin}_{c.state}", ex,
                                   coarse=c.coarse, qcrit_by_vector=c.table, reference_deck=deck,
                                   coarse_s=c.seconds)
            r.coarse_other_vectors = c.other_runs
            return r
        states = deal(chosen, WORKERS, finish)
        cr = CellResult(cell=pins.cell, kit=kit.name, corner=kit.conditions.corner, states=states,
                        workers=WORKERS, total_s=time.perf_counter() - t0)
        write_cell(cr, root / "out")
        n, s = ngspice_seconds(root / "run")
        summary["cells"].append({"kit": kit_name, "cell": cell, "states": [f"{r.pin}={r.state}" for r in states],
                                 "wall_s": time.perf_counter() - t0, "ngspice_processes": n, "ngspice_s": s})
        print(f"{kit_name} {cell} {which}: wall {time.perf_counter() - t0:.1f} s, ngspice {n} processes "
              f"{s:.1f} s", flush=True)
    (out / "summary.json").write_text(json.dumps(summary, indent=1))


def decks(out: Path) -> None:
    from concurrent.futures import ThreadPoolExecutor

    import pohit
    from pohit.checks import playback as pbk
    from pohit.kit import load_kit
    from pohit.set.characterise import cell_pins, make_setup
    from pohit.set.strike import run_charges

    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_set_reference_decks import VECTORS as SKY
    from test_set_reference_decks_sg13g2 import VECTORS as IHP

    kits = {"sky130A": load_kit("sky130A", "tt_025C_1v80"), "ihp-sg13g2": load_kit("ihp-sg13g2", "typ_1p20V_25C")}
    jobs = [("sky130A", *k, *v) for k, v in SKY.items()] + [("ihp-sg13g2", *k, *v) for k, v in IHP.items()]
    jobs = [j for j in jobs if j[1] != "inv_1" or j[0] == "ihp-sg13g2"] + \
        [("sky130A", "inv_1", "Y", 0, {"A": 1}, 86.0), ("sky130A", "inv_1", "Y", 1, {"A": 0}, 40.5)]
    extracted = {}
    for kit_name, cell, *_ in jobs:
        if (kit_name, cell) not in extracted:
            extracted[(kit_name, cell)] = extraction(kits[kit_name], kit_name, cell)

    def one(job):
        kit_name, cell, pin, state, vector, qcrit = job
        kit, ex = kits[kit_name], extracted[(kit_name, cell)]
        root = out / kit_name / cell / "run" / f"{pin}_{state}"
        qs = [round(0.8 * qcrit, 6), qcrit + 2.0, qcrit + 25.0, qcrit + 31.2]
        setup = make_setup(kit, cell_pins(kit, cell), pin, state, vector, ex)
        run_charges(setup, qs, root / "product")
        pbk.run_reference(kit, pbk.reference_set_deck(kit_name, cell), setup.cell, pin, state, ex.rc_netlist, qs,
                          root / "reference", vector=vector)
        return job

    with ThreadPoolExecutor(WORKERS) as pool:
        for job in pool.map(one, jobs):
            print(f"{job[0]} {job[1]} {job[2]}={job[3]} done", flush=True)
    (out / "summary.json").write_text(json.dumps({"pohit": pohit.__file__, "jobs": len(jobs)}))


def _printed(log: Path) -> list:
    """[[marker, measure lines as printed...] per point] of one ngspice log."""
    pts, cur = [], None
    for line in log.read_text().splitlines():
        s = line.strip()
        if s.startswith("@@POINT"):
            cur = [s]
            pts.append(cur)
            continue
        m = _MEAS.match(s)
        if cur is not None and ((m and m.group(1) in KEYS) or "failed!" in s):
            cur.append(s)
    return pts


def compare(old: Path, new: Path) -> int:
    bad = []
    logs = sorted(p.relative_to(old) for p in old.rglob("*.log") if "run" in p.relative_to(old).parts)
    other = sorted(p.relative_to(new) for p in new.rglob("*.log") if "run" in p.relative_to(new).parts)
    if logs != other:
        bad.append(f"different logs: {sorted(set(logs) ^ set(other))}")
    points = lines = 0
    for rel in logs:
        a = _printed(old / rel)
        if (new / rel).is_file() and a != _printed(new / rel):
            bad.append(f"log {rel}")
        points += len(a)
        lines += sum(len(x) for x in a)
    print(f"{len(logs)} ngspice logs, {points} points, {lines} marker and measure lines compared")
    for kind in ("*.set.json", "*.csv"):
        for f in sorted(old.rglob(kind)):
            rel = f.relative_to(old)
            same = (new / rel).is_file() and f.read_bytes() == (new / rel).read_bytes()
            print(f"{rel}: {'the same bytes' if same else 'DIFFERS'}")
            if not same:
                bad.append(str(rel))
    rows = collections.defaultdict(lambda: [0, 0.0, 0.0])
    for f in sorted(old.rglob("*.ngspice_s")):
        rel = f.relative_to(old)
        kind = re.sub(r"\d+$", "", f.name.split(".")[0])
        r = rows[(rel.parts[0], rel.parts[1], kind)]
        r[0] += 1
        r[1] += float(f.read_text().split()[0])
        r[2] += float((new / rel).read_text().split()[0]) if (new / rel).is_file() else float("nan")
    tot = collections.defaultdict(lambda: [0.0, 0.0])
    for (kit, cell, kind), (n, a, b) in sorted(rows.items()):
        print(f"{kit:11s} {cell:7s} {kind:8s} {n:3d} processes: ngspice {a:7.1f} s -> {b:7.1f} s")
        tot[(kit, cell)][0] += a
        tot[(kit, cell)][1] += b
    for (kit, cell), (a, b) in tot.items():
        print(f"{kit:11s} {cell:7s} in all: ngspice {a:7.1f} s -> {b:7.1f} s")
    print(f"all cells: ngspice {sum(a for a, _ in tot.values()):.1f} s -> {sum(b for _, b in tot.values()):.1f} s")
    print("IDENTICAL" if not bad else f"DIFFERENT: {bad}")
    return 1 if bad else 0


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "run":
        run(Path(sys.argv[2]))
    elif len(sys.argv) == 3 and sys.argv[1] == "decks":
        decks(Path(sys.argv[2]))
    elif len(sys.argv) == 4 and sys.argv[1] == "compare":
        sys.exit(compare(Path(sys.argv[2]), Path(sys.argv[3])))
    else:
        sys.exit(__doc__)
