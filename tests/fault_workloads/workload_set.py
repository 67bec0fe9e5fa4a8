"""Fixed SET workload of the planted-fault tests (tests/test_faults.py; the specification,
sections 6.6 and 7.1, 7.2), run in a copy of the project with that copy as cwd and PYTHONPATH.

For sky130_fd_sc_hd__inv_1, output Y at logic 0 (A=1) and at logic 1 (A=0), the product's
strike deck (pohit.set.strike.build_deck, the deck template pohit/decks/set_strike.sp) runs at
the fixed charges CHARGES_FC, and so does the separately written reference deck
pohit/reference_decks/inv_1_set_direct.sp (pohit.checks.playback.run_reference). The product's raw
measures are read as values, not through pohit.set.strike.judge_point (whose verdict is
recorded beside them), so a planted fault shows as numbers:
  w_product_ps   W of the product's deck (0 when its node stays short of VDD/2; null when the
                 width measure failed although the node crossed)
  w_reference_ps W of the reference deck
  qinj_fC        the integral of the product deck's current into the struck node, from 0 to the
                 run's end (each run stops once its pulse is over)
  tend_s         that end: where the run stopped, or its stop time
The test judges them with the original project's limits (tests/test_faults.py).

Usage: python workload_set.py <run folder>; prints one line `@@RESULT <json>`.
"""
from __future__ import annotations

from pathlib import Path

from common import pohit_from_copy, run

CHARGES_FC = (0.1, 0.15, 120.0, 200.0)   # two far below both states' Qcrit, two above it
STATES = ((0, {"A": 1}), (1, {"A": 0}))


def measure(run_root: Path, kit_name: str, deck_of) -> dict:
    """The product's strike deck and the reference deck of `kit_name`'s inv_1 (deck_of(kit, here):
    its path) at CHARGES_FC in both states, each point's raw measures."""
    here, src = pohit_from_copy()
    from pohit.checks import playback
    from pohit.extract import extract_and_lvs
    from pohit.kit import load_kit
    from pohit.set import SetError
    from pohit.set.characterise import cell_pins, make_setup
    from pohit.set.strike import MEASURES, build_deck, judge_point, round_charge
    from pohit.spice import run_deck

    kit = load_kit(kit_name)
    ex = extract_and_lvs(kit, "inv_1", run_root / "extract")
    pins = cell_pins(kit, "inv_1")
    deck = deck_of(kit, here)
    out = {"pohit": str(src), "kit": kit.name, "cell": pins.cell, "pin": "Y", "vdd": kit.conditions.vdd,
           "states": [], "extracted": ex}
    for state, vector in STATES:
        setup = make_setup(kit, pins, "Y", state, vector, ex)
        res = run_deck(build_deck(setup, CHARGES_FC), run_root / f"product_{state}", "strike",
                       expect=MEASURES, allow_failed=("w",))
        if len(res.points) != len(CHARGES_FC):
            raise SystemExit(f"product deck printed {len(res.points)} points for {len(CHARGES_FC)} charges")
        ref = playback.run_reference(kit, deck, pins.cell, "Y", state, ex.rc_netlist, CHARGES_FC,
                                     run_root / f"reference_{state}", vector=vector)
        level = 0.5 * kit.conditions.vdd
        points = []
        for q, (label, m), w_ref in zip(CHARGES_FC, res.points, ref):
            if round_charge(float(label)) != round_charge(q):
                raise SystemExit(f"point {label} is not the charge {q}")
            crossed = m["vpeak"] > level if state == 0 else m["vpeak"] < level
            w = m["w"] if m["w"] is not None else (None if crossed else 0.0)
            try:
                judge_point(state, kit.conditions.vdd, q, m)
                verdict = "ok"
            except SetError as e:
                verdict = f"SetError: {e}"
            points.append({"q_fC": q, "w_product_ps": None if w is None else w * 1e12,
                           "w_reference_ps": w_ref * 1e12, "qinj_fC": m["qinj"] * 1e15, "tend_s": m["tend"],
                           "vpeak_V": m["vpeak"], "vstart_V": m["vstart"], "vend_V": m["vend"],
                           "product_judge_point": verdict})
        out["states"].append({"state": state, "vector": vector, "points": points})
    return out


def main(run_root: Path) -> dict:
    out = measure(run_root, "sky130A", lambda kit, here: here / "pohit" / "reference_decks" / "inv_1_set_direct.sp")
    del out["extracted"]
    return out


if __name__ == "__main__":
    run(main)
