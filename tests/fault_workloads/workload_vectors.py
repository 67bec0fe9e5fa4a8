"""Fixed workload of the planted fault on the choice among input vectors (tests/test_faults.py;
the specification, section 3.4: a state's figure is its least Qcrit over the vectors that give
it), run in a copy of the project with that copy as cwd and PYTHONPATH.

sky130_fd_sc_hd__nor3_2, output Y at logic 0: seven input vectors give it, and their Qcrit differ
by far more than qcrit_agreement (169 to 443 fC: the committed sample's
sky130_fd_sc_hd__nor3_2.set.json, qcrit_by_vector_fC). The product (pohit.set.characterise.coarse_over_vectors on 2 workers) bisects every
vector and reports the state's Qcrit and vector. Then the separately written reference deck
pohit/reference_decks/nor3_2_set_direct.sp (pohit.checks.playback.run_reference) runs under EVERY vector
of the state at the reported Qcrit less and plus OFFSET_FC:
  w_below_ps  per vector, W at Qcrit - OFFSET_FC: a pulse under any vector means the reported
              figure is not the least (the worst case) over the vectors
  w_above_ps  per vector, W at Qcrit + OFFSET_FC: under the reported vector it must cross
The test judges them with the original project's qcrit_agreement.

Usage: python workload_vectors.py <run folder>; prints one line `@@RESULT <json>`.
"""
from __future__ import annotations

from pathlib import Path

from common import pohit_from_copy, run

CELL, PIN, STATE = "nor3_2", "Y", 0
OFFSET_FC = 0.2          # the specification's qcrit_agreement (the test compares it with pohit.limits)
WORKERS = 2


def main(run_root: Path) -> dict:
    here, src = pohit_from_copy()
    from pohit.checks import playback
    from pohit.extract import extract_and_lvs
    from pohit.kit import load_kit
    from pohit.set.characterise import cell_pins, coarse_over_vectors, vector_text, vectors_by_state

    kit = load_kit("sky130A", "tt_025C_1v80")
    ex = extract_and_lvs(kit, CELL, run_root / "extract")
    pins = cell_pins(kit, CELL)
    choice, = coarse_over_vectors(kit, pins, ex, run_root / "product", WORKERS, which=[(PIN, STATE)])
    deck = here / "pohit" / "reference_decks" / f"{CELL}_set_direct.sp"
    q = choice.coarse.qcrit_fC
    vectors = []
    for i, vec in enumerate(vectors_by_state(pins, PIN)[STATE]):
        below, above = playback.run_reference(kit, deck, pins.cell, PIN, STATE, ex.rc_netlist,
                                              [q - OFFSET_FC, q + OFFSET_FC], run_root / f"reference{i}",
                                              vector=vec)
        vectors.append({"vector": vector_text(vec), "w_below_ps": below * 1e12, "w_above_ps": above * 1e12})
    return {"pohit": str(src), "cell": pins.cell, "pin": PIN, "state": STATE, "offset_fC": OFFSET_FC,
            "reported_qcrit_fC": q, "reported_vector": vector_text(choice.vector),
            "product_qcrit_by_vector": [{"vector": v, "qcrit_fC": x} for v, x in choice.table],
            "reference": vectors}


if __name__ == "__main__":
    run(main)
