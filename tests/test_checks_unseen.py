"""Unseen-points gate (the specification, section 9: unseen_rel, unseen_abs)."""
import numpy as np
import pytest

from checks_support import GOOD, INV, write
from pohit import limits
from pohit.checks import CheckError, CheckFailed, GateFailed, unseen
from pohit.checks.unseen import UnseenPoint

PS = 1e-12


def pt(model_ps, ref_ps, table="cell_rise", slew_ps=50.0):
    return UnseenPoint("c", "A->Y", table, slew_ps * PS, 1e-15, model_ps * PS, ref_ps * PS)


# --- judging -----------------------------------------------------------------------------------

def test_limits_are_the_specification_s():
    assert limits.UNSEEN_REL == pytest.approx(0.05)
    assert limits.UNSEEN_ABS == pytest.approx(2e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("sign", [1, -1])
def test_relative_term(sign):
    """At 100 ps the relative bound (5 ps) is the larger one."""
    assert unseen.judge([pt(100 + sign * 4.99, 100)]) == []
    fails = unseen.judge([pt(100 + sign * 5.01, 100)])
    assert len(fails) == 1 and "5.010 ps > bound 5.000 ps" in fails[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_absolute_term(sign):
    """At 20 ps the absolute bound (2 ps) is the larger one."""
    assert unseen.judge([pt(20 + sign * 1.99, 20)]) == []
    fails = unseen.judge([pt(20 + sign * 2.01, 20)])
    assert len(fails) == 1 and "2.010 ps > bound 2.000 ps" in fails[0]


def test_one_point_fails_while_the_others_pass():
    pts = [pt(100 + d, 100, slew_ps=s) for d, s in ((1.0, 10), (-3.0, 20), (4.9, 30))]
    pts += [pt(30 + 1.5, 30, "fall_transition", 40), pt(200 + 10.5, 200, "fall_transition", 77)]
    fails = unseen.judge(pts)
    assert len(fails) == 1
    assert "fall_transition" in fails[0] and "slew 77.00 ps" in fails[0]


def test_every_failing_point_is_named():
    fails = unseen.judge([pt(110, 100, slew_ps=11), pt(120, 100, slew_ps=22), pt(100, 100, slew_ps=33)])
    assert len(fails) == 2
    assert "worst" in fails[0] and "slew 22.00 ps" in fails[0]
    assert "also" in fails[1] and "slew 11.00 ps" in fails[1]


def test_worst_is_the_largest_in_either_order():
    a, b = pt(101, 100, slew_ps=1), pt(95.5, 100, slew_ps=2)     # ratios 0.2 and 0.9
    for order in ([a, b], [b, a]):
        assert unseen.worst_per_table(order)["cell_rise"] is b
    c, d = pt(21.9, 20, slew_ps=3), pt(104, 100, slew_ps=4)       # ratios 0.95 (abs) and 0.8 (rel)
    for order in ([c, d], [d, c]):
        assert unseen.worst_per_table(order)["cell_rise"] is c


def test_no_points_fails():
    assert unseen.judge([]) != []


# --- points, functions, measures -----------------------------------------------------------------

def test_points_are_off_the_grid_and_reach_the_last_intervals():
    i1 = np.array([0.012, 0.03, 0.07, 0.15, 0.32, 0.7, 1.4])
    i2 = np.array([0.0006, 0.0015, 0.004, 0.01, 0.026, 0.065, 0.17])
    pts = unseen.unseen_points(i1, i2)
    assert len(pts) == len(unseen.POINTS)
    for x1, x2 in pts:
        assert np.min(np.abs(i1 - x1)) > 1e-6 and np.min(np.abs(i2 - x2)) > 1e-7
        assert i1[0] < x1 < i1[-1] and i2[0] < x2 < i2[-1]
    assert any(x1 > i1[-2] for x1, _ in pts)
    assert any(x2 > i2[-2] for _, x2 in pts)
    assert any(x1 > i1[-2] and x2 > i2[-2] for x1, x2 in pts)
    assert any(x1 < i1[-2] and x2 < i2[-2] for x1, x2 in pts)


@pytest.mark.parametrize("f, values, want", [
    ("(!A) | (!B)", {"A": 1, "B": 1}, 0), ("(!A) | (!B)", {"A": 1, "B": 0}, 1),
    ("(!A&!B&!C)", {"A": 0, "B": 0, "C": 0}, 1), ("(!A&!B&!C)", {"A": 0, "B": 1, "C": 0}, 0),
    ("A B", {"A": 1, "B": 1}, 1), ("A B", {"A": 1, "B": 0}, 0), ("A'", {"A": 0}, 1),
    ("A^B", {"A": 1, "B": 1}, 0), ("A+B*C", {"A": 0, "B": 1, "C": 0}, 0), ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("!(A1&A2)", {"A1": 1, "A2": 1}, 0), ("(A)", {"A": 1}, 1),
])
def test_eval_function(f, values, want):
    assert unseen.eval_function(f, values) == want


@pytest.mark.parametrize("f", ["(A", "A &", "A $ B", "(!A) | (!C)"])
def test_eval_function_garbled_raises(f):
    with pytest.raises(CheckError):
        unseen.eval_function(f, {"A": 1, "B": 0})


def test_sensitize():
    assert unseen.sensitize("(!A) | (!B)", ["A", "B"], "A") == ({"B": 1}, "negative_unate")
    assert unseen.sensitize("(!A&!B&!C)", ["A", "B", "C"], "B") == ({"A": 0, "C": 0}, "negative_unate")
    assert unseen.sensitize("(A)", ["A"], "A") == ({}, "positive_unate")
    with pytest.raises(CheckError):
        unseen.sensitize("(B)", ["A", "B"], "A")


def test_library_figures_and_ramp():
    fig = unseen.library_figures(GOOD)
    assert (fig.time_s, fig.cap_F) == (1e-9, 1e-12)
    assert (fig.input_pct, fig.output_pct, fig.slew_lo_pct, fig.slew_hi_pct) == (50, 50, 20, 80)
    assert unseen.ramp_s(0.1e-9, fig) == pytest.approx(0.1e-9 / 0.6, rel=1e-9, abs=0)


def test_library_without_thresholds_fails(tmp_path):
    lib = write(tmp_path, "w.lib", GOOD.read_text().replace("    slew_upper_threshold_pct_fall : 80.0;\n", ""))
    with pytest.raises(CheckError, match="slew_upper_threshold_pct_fall"):
        unseen.library_figures(lib)


FIG = unseen.library_figures(GOOD)
MEAS = {"v_out_start": 1.8, "v_out_between": 0.001, "v_out_stop": 1.799, "t_in_1": 1e-9, "t_in_2": 5e-9,
        "t_out_1": 1.05e-9, "t_out_2": 5.08e-9, "t_hi_1": 1.03e-9, "t_lo_1": 1.07e-9, "t_lo_2": 5.05e-9,
        "t_hi_2": 5.11e-9}


def test_edges_from_measures():
    e = unseen.edges_from_measures(MEAS, 1.8, FIG)
    assert e["cell_fall"] == pytest.approx(50e-12, rel=1e-9, abs=0) and e["cell_rise"] == pytest.approx(80e-12, rel=1e-9, abs=0)
    assert e["fall_transition"] == pytest.approx(40e-12, rel=1e-9, abs=0) and e["rise_transition"] == pytest.approx(60e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("key, v", [("v_out_between", 0.9), ("v_out_stop", 0.2), ("v_out_start", 1.0)])
def test_unsettled_output_is_undecided(key, v):
    with pytest.raises(CheckError, match="not settled"):
        unseen.edges_from_measures({**MEAS, key: v}, 1.8, FIG)


# --- real runs ---------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inv_netlist(extracted):
    """The session's extraction of inv_1 (tests/conftest.py)."""
    return extracted("inv_1").rc_netlist


def test_gate_on_inv_1_with_made_up_tables_fails(tmp_path, inv_netlist):
    """The synthetic tables are made up, so the reference runs must catch them; the runs
    themselves must give an inverter's figures."""
    pts = unseen.compare_arc(GOOD, INV, "Y", "A", inv_netlist, tmp_path)
    assert len(pts) == 4 * len(unseen.POINTS)
    for p in pts:
        assert 1e-12 < p.reference_s < 5e-9
    first = {p.table: p.reference_s for p in pts[:4]}
    assert first["cell_rise"] < first["rise_transition"] * 2
    assert unseen.judge(pts) != []
    with pytest.raises(GateFailed):
        unseen.check(GOOD, [INV], tmp_path / "gate", netlists={INV: inv_netlist})


def test_wrong_timing_sense_fails(tmp_path, inv_netlist):
    lib = write(tmp_path, "w.lib", GOOD.read_text().replace('"negative_unate"', '"positive_unate"', 1))
    with pytest.raises(GateFailed, match="timing_sense"):
        unseen.compare_arc(lib, INV, "Y", "A", inv_netlist, tmp_path / "run")


def test_missing_reference_deck_fails(tmp_path, inv_netlist):
    with pytest.raises(CheckFailed, match="reference deck"):
        unseen.compare_arc(GOOD, INV, "Y", "A", inv_netlist, tmp_path, deck_path=tmp_path / "none.sp")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckFailed, match="netlist"):
        unseen.compare_arc(GOOD, INV, "Y", "A", tmp_path / "none.spice", tmp_path)
