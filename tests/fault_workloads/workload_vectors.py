"""Fixed workload of the planted fault on the choice among input vectors (tests/test_faults.py;
the specification, section 3.4: a state's figure is its least Qcrit over the vectors that give
it), run in a copy of the project with that copy as cwd and PYTHONPATH.

Two states, each searched by the product (pohit.set.characterise.coarse_over_vectors on 2
workers: the first vector bisected, each later one struck once at the least found so far and
bisected only if that gives a pulse):
  nor3_2, output Y at 0: seven vectors, their Qcrit 169 to 443 fC (the full search's recorded
          figures, tests/cases/set_qcrit_by_vector_full.json). Its least is the first vector, so
          the search bisects one vector and strikes the six others once; the control's least and
          vector must equal the recorded full search's.
  a2bb2oi_1, output Y at 0: seven vectors, the least (57.375 fC) under the fifth, the first at
          87 fC: a choice of vector that keeps a greater Qcrit shows here.
For each, the separately written reference deck (pohit/reference_decks/<cell>_set_direct.sp,
pohit.checks.playback.run_reference) runs under EVERY vector of the state at the reported Qcrit
less and plus OFFSET_FC:
  w_below_ps  per vector, W at Qcrit - OFFSET_FC: a pulse under any vector means the reported
              figure is not the least (the worst case) over the vectors
  w_above_ps  per vector, W at Qcrit + OFFSET_FC: under the reported vector it must cross
The test judges them with the original project's qcrit_agreement.

Usage: python workload_vectors.py <run folder>; prints one line `@@RESULT <json>`.
"""
from __future__ import annotations

from pathlib import Path

from common import pohit_from_copy, run

STATES = (("nor3_2", "Y", 0), ("a2bb2oi_1", "Y", 0))
OFFSET_FC = 0.2          # the specification's qcrit_agreement (the test compares it with pohit.limits)
WORKERS = 2


def one(kit, here, run_root: Path, cell: str, pin: str, state: int) -> dict:
    from pohit.checks import playback
    from pohit.extract import extract_and_lvs
    from pohit.set.characterise import cell_pins, coarse_over_vectors, vector_text, vectors_by_state

    ex = extract_and_lvs(kit, cell, run_root / "extract")
    pins = cell_pins(kit, cell)
    choice, = coarse_over_vectors(kit, pins, ex, run_root / "product", WORKERS, which=[(pin, state)])
    deck = here / "pohit" / "reference_decks" / f"{cell}_set_direct.sp"
    q = choice.coarse.qcrit_fC
    vectors = []
    for i, vec in enumerate(vectors_by_state(pins, pin)[state]):
        below, above = playback.run_reference(kit, deck, pins.cell, pin, state, ex.rc_netlist,
                                              [q - OFFSET_FC, q + OFFSET_FC], run_root / f"reference{i}",
                                              vector=vec)
        vectors.append({"vector": vector_text(vec), "w_below_ps": below * 1e12, "w_above_ps": above * 1e12})
    return {"cell": pins.cell, "pin": pin, "state": state, "offset_fC": OFFSET_FC,
            "reported_qcrit_fC": q, "reported_vector": vector_text(choice.vector),
            "product_qcrit_by_vector": [{"vector": v, "qcrit_fC": x, "above_fC": a} for v, x, a in choice.table],
            "search_runs": sum(e.runs for e in choice.entries),
            "reference": vectors}


def main(run_root: Path) -> dict:
    here, src = pohit_from_copy()
    from pohit.kit import load_kit

    kit = load_kit("sky130A", "tt_025C_1v80")
    return {"pohit": str(src), "states": [one(kit, here, run_root / f"{c}_{p}{s}", c, p, s) for c, p, s in STATES]}


if __name__ == "__main__":
    run(main)
