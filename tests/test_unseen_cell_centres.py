"""The case c-unseen-cell-centres (tests/fixtures/c-unseen-cell-centres/case.json, taken from
shared/cases): an unseen point of a written NLDM table at the centre of a cell that the grid
refinement made, which the refinement never probed and the unseen-points gate never looked at.

The case's point: inv_1 A->Y cell_fall at input_net_transition 1.28768575 ns and load
0.00245025 pF, the centre of the written grid's cell 1.0753715..1.5 ns x 0.00133517..0.00356533 pF
of the sample library written at commit 761bee0 (its inv_1 group is kept in
tests/cases/unseen_cell_centres/inv_1_before.lib). Here, with one ngspice process (the gate's
reference deck, the input rising first and falling first):
  - the gate's reference run there gives the case's direct value (51.58 ps, within its 0.05 ps);
  - the earlier library's bilinear value there is the case's 48.551 ps, and the gate's judgement
    of it fails (3.03 ps against a bound of 2.58 ps): the case fails on the library as it was;
  - the gate's points on that earlier grid now hold this point (the centre of every cell the
    refinement made, pohit.checks.unseen.refined_cell_centres), so the gate would have failed it;
  - the committed sample's library, written by the refinement that probes the cells its splits
    make, meets the bound at this point.
"""
import json
from pathlib import Path

import pytest

from pohit import libread
from pohit.checks import unseen
from pohit.checks.interp import bilinear

ROOT = Path(__file__).resolve().parents[1]
CASE = json.loads((ROOT / "tests" / "fixtures" / "c-unseen-cell-centres" / "case.json").read_text())
BEFORE = ROOT / "tests" / "cases" / "unseen_cell_centres" / "inv_1_before.lib"
NOW = ROOT / "samples" / "sky130_fd_sc_hd" / "tt_025C_1v80" / "pohit_sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL, PIN, RELATED, TABLE = CASE["cell"], CASE["pin"], CASE["related_pin"], CASE["table"]
SLEW_NS, LOAD_PF = CASE["input_net_transition_ns"], CASE["total_output_net_capacitance_pF"]


def _table(lib: Path):
    group = libread.read_cell(lib, CELL)
    return libread.arc_tables(group, PIN, RELATED, CASE["timing_sense"])[TABLE]


def _point(lib: Path, reference_s: float) -> unseen.UnseenPoint:
    fig = unseen.library_figures(lib)
    model = bilinear(_table(lib), SLEW_NS * 1e-9 / fig.time_s, LOAD_PF * 1e-12 / fig.cap_F) * fig.time_s
    return unseen.UnseenPoint(CELL, f"{RELATED}->{PIN}", TABLE, SLEW_NS * 1e-9, LOAD_PF * 1e-12, model, reference_s,
                              CASE["timing_sense"])


def test_the_case_point_is_the_centre_of_a_refined_cell_of_the_earlier_grid():
    t = _table(BEFORE)
    lo1, hi1 = CASE["grid_cell"]["index_1"]
    lo2, hi2 = CASE["grid_cell"]["index_2"]
    i1, i2 = list(t.index_1), list(t.index_2)
    assert i1.index(hi1) == i1.index(lo1) + 1 and i2.index(hi2) == i2.index(lo2) + 1
    assert SLEW_NS == pytest.approx(0.5 * (lo1 + hi1), rel=1e-12)
    assert LOAD_PF == pytest.approx(0.5 * (lo2 + hi2), rel=1e-12)


def test_the_gate_now_looks_at_the_case_point(kit):
    t = _table(BEFORE)
    k1, k2 = unseen.kit_axes_of(kit, CELL, PIN, RELATED)
    pts = unseen.refined_cell_centres(t.index_1, t.index_2, k1, k2)
    assert any(x == pytest.approx(SLEW_NS, rel=1e-9) and y == pytest.approx(LOAD_PF, rel=1e-9) for x, y in pts)


def test_the_earlier_library_s_value_is_the_case_s():
    p = _point(BEFORE, CASE["known_answer"]["direct_cell_fall_ps"] * 1e-12)
    assert p.model_s * 1e12 == pytest.approx(CASE["written_value_ps"], abs=0.001)


@pytest.fixture(scope="module")
def reference_s(extracted, kit, tmp_path_factory):
    """The gate's reference runs at the case point (one ngspice process, two transients)."""
    fig = unseen.library_figures(NOW)
    group = libread.read_cell(NOW, CELL)
    inputs = [p.name for p in group.sub("pin") if p.attrs.get("direction") == "input"]
    vectors = unseen.sensitize_all(group.one("pin", PIN).attrs["function"], inputs, RELATED)
    assert [s for _, s in vectors] == [CASE["timing_sense"]]
    req = unseen.RunRequest(RELATED, PIN, tuple(vectors[0][0].items()), SLEW_NS * 1e-9, LOAD_PF * 1e-12,
                            second_edge=False, sense=CASE["timing_sense"])
    run, = unseen.reference_runs(extracted("inv_1").rc_netlist, CELL, [req], fig,
                                 tmp_path_factory.mktemp("case_ref"), kit=kit)
    return run.values[TABLE]


def test_the_reference_run_gives_the_case_s_direct_value(reference_s):
    ans = CASE["known_answer"]
    assert reference_s * 1e12 == pytest.approx(ans["direct_cell_fall_ps"], abs=ans["direct_tolerance_ps"])


def test_the_earlier_library_fails_the_gate_at_the_case_point(reference_s):
    p = _point(BEFORE, reference_s)
    assert not p.ok
    assert p.error_s * 1e12 == pytest.approx(3.03, abs=0.06)
    assert p.bound_s * 1e12 == pytest.approx(2.58, abs=0.01)
    assert unseen.judge([p]) and "cell_fall" in unseen.judge([p])[0]


def test_the_committed_library_meets_the_bound_at_the_case_point(reference_s):
    p = _point(NOW, reference_s)
    assert p.ok, (p.error_s, p.bound_s)
    assert unseen.judge([p]) == []
