"""Fixed gate-SER workload of the planted-fault tests (tests/test_faults.py; the specification,
sections 4.1 to 4.3, 6.4 and 6.6), run in a copy of the project with that copy as cwd and
PYTHONPATH.

sky130_fd_sc_hd__inv_1, output Y at 0 and at 1: the product characterises the cell (extraction
and LVS, pohit.set.characterise.characterise_cell with the separately written reference deck
pohit/reference_decks/inv_1_set_direct.sp for the playback, 1 worker) and writes its set.json
(pohit.set.write.write_cell, no histogram), with every state's gate SER and the cell's. The
separately written SER playback (pohit.checks.ser_playback.check_cell, which reads only the
raw table limits.SPEC of the project) then integrates Platch(W) Pcollect(Q)/Qs over the direct
runs and judges the written figures. Printed as values, so that a planted fault shows as numbers:
per state the model SER, the direct SER, (model - direct)/direct, the check's quadrature error
and the verdict; the same for the cell. A verdict the check cannot give (CheckError) is printed
as "raised" with its message rather than swallowed into a pass; the test decides.

Usage: python workload_ser.py <run folder>; prints one line `@@RESULT <json>`.
"""
from __future__ import annotations

import time
from pathlib import Path

from common import pohit_from_copy, run


def main(run_root: Path) -> dict:
    here, src = pohit_from_copy()
    t0 = time.monotonic()
    from pohit.checks import CheckError
    from pohit.checks.ser_playback import check_cell
    from pohit.extract import extract_and_lvs
    from pohit.kit import load_kit
    from pohit.set.characterise import characterise_cell
    from pohit.set.write import write_cell

    kit = load_kit("sky130A", "tt_025C_1v80")
    ex = extract_and_lvs(kit, "inv_1", run_root / "extract")
    deck = here / "pohit" / "reference_decks" / "inv_1_set_direct.sp"
    cr = characterise_cell(kit, "inv_1", run_root / "set", reference_deck=deck, extracted=ex, workers=1)
    w = write_cell(cr, run_root / "out", histogram=False)
    t_product = time.monotonic() - t0
    out = {"pohit": str(src), "cell": cr.cell, "json": str(w["json"]), "product_s": t_product,
           "states": [], "cell_check": None, "raised": None}
    try:
        cc = check_cell(w["json"])
    except CheckError as e:
        out["raised"] = f"CheckError: {e}"
        return out
    for s in cc.states:
        qe = None if (s.quad_error_per_s is None or not s.direct_ser_per_s) else s.quad_error_per_s / s.direct_ser_per_s
        out["states"].append({"pin": s.pin, "state": s.state, "model_ser_per_s": s.model_ser_per_s,
                              "direct_ser_per_s": s.direct_ser_per_s, "coarse_ser_per_s": s.coarse_ser_per_s,
                              "quad_error_per_s": s.quad_error_per_s, "quad_error_rel": qe,
                              "error_rel": s.error_rel, "bound_rel": s.bound_rel, "passed": s.passed,
                              "reason": s.reason, "charges": s.charges, "text": s.text()})
    qe = None if (cc.quad_error_per_s is None or not cc.direct_ser_per_s) else cc.quad_error_per_s / cc.direct_ser_per_s
    out["cell_check"] = {"model_ser_per_s": cc.model_ser_per_s, "direct_ser_per_s": cc.direct_ser_per_s,
                         "quad_error_per_s": cc.quad_error_per_s, "quad_error_rel": qe,
                         "error_rel": cc.error_rel, "passed": cc.passed, "reason": cc.reason, "text": cc.text()}
    out["total_s"] = time.monotonic() - t0
    return out


if __name__ == "__main__":
    run(main)
