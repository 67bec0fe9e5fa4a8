"""Fixed SET workload of the planted-fault tests on ihp-sg13g2 (tests/test_faults.py; the
specification, sections 2.4, 6.6 and 7.1 to 7.3), run in a copy of the project with that copy as
cwd and PYTHONPATH: the CI sample's cell of this kit, sg13g2_inv_1, in both states.

As workload_set.py does for sky130A's inv_1: the product's strike deck (pohit.set.strike) and the
separately written reference deck tests/cases/reference_decks/ihp-sg13g2/inv_1_set_direct.sp
(pohit.checks.playback.run_reference) at the fixed charges CHARGES_FC, output Y at 0 (A=1) and at
1 (A=0), each point's raw measures recorded as values (w_product_ps, w_reference_ps, qinj_fC, tend_s).
Besides, the DC transfer of the extracted simulation netlist against the kit's own netlist
(pohit.checks.netlist_dc.check_cell, the check the main job runs after LVS): each output's
switching point on both netlists, their difference and the check's bound, recorded as values.
The test judges them with the original project's limits (tests/test_faults.py).

Usage: python workload_set_sg13g2.py <run folder>; prints one line `@@RESULT <json>`.
"""
from __future__ import annotations

from pathlib import Path

from common import run
from workload_set import measure


def main(run_root: Path) -> dict:
    out = measure(run_root, "ihp-sg13g2",
                  lambda kit, here: here / "tests" / "cases" / "reference_decks" / "ihp-sg13g2" / "inv_1_set_direct.sp")
    ex = out.pop("extracted")
    from pohit.checks import netlist_dc
    from pohit.kit import load_kit
    got = netlist_dc.check_cell(load_kit("ihp-sg13g2"), "inv_1", ex, run_root / "dc")
    out["dc"] = [{"output": g.output, "vm_kit_V": g.vm_kit_V, "vm_extracted_V": g.vm_extracted_V,
                  "difference_V": g.difference, "bound_V": g.bound, "passed": g.passed} for g in got]
    from pohit.extract import parse_netlist
    out["devices"] = [{"name": d.name, "model": d.model, "w": d.params["w"], "l": d.params["l"]}
                      for d in parse_netlist(ex.rc_netlist.read_text(), ex.cell, load_kit("ihp-sg13g2").extract_unit_m)[1]]
    return out


if __name__ == "__main__":
    run(main)
