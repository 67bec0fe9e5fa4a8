"""Two method checks just past and just within their limits, and the arc sense read from a run.

Unseen-points gate (pohit/checks/unseen.py): a reference run's output counts as settled at a
rail when it is within 2 % of VDD of it (the gate's method, RAIL_FRACTION); the start, between
and stop values must each be settled, else the run is undecided (CheckError). Cases at 2.01 %
and 1.99 % of VDD off each rail, toward the other rail and beyond it. The fractions are literal
numbers, so a changed RAIL_FRACTION fails here. The sense of a run (unseen._sense) comes from
its start value: high is negative_unate, low positive_unate, neither rail undecided.

Kit median gate (pohit/checks/kit_tables.py): the written index_1 / index_2 must equal the
kit's to 1e-6 relative (INDEX_RTOL: the 7th significant digit); one index value off by 1.01e-6
relative fails (GateFailed), by 0.99e-6 passes, above and below the kit's value. No ngspice."""
import numpy as np
import pytest

from checks_support import KITLIKE, write
from pohit.checks import CheckError, GateFailed, kit_tables, unseen

VDD = 1.8
PAST, WITHIN = 0.0201, 0.0199        # fractions of VDD off a rail
FIG = unseen.library_figures(KITLIKE)   # 50 % thresholds, 20-80 % slews, derate 1


# --- the rail check: _rail -----------------------------------------------------------------------

@pytest.mark.parametrize("rail", [0, 1])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_rail_just_past_and_just_within(rail, side):
    """2.01 % of VDD off a rail (above or below it) is at no rail; 1.99 % is at that rail."""
    at = rail * VDD
    assert unseen._rail(at + side * PAST * VDD, VDD) is None
    assert unseen._rail(at + side * WITHIN * VDD, VDD) == rail


# --- the rail check: edges_from_measures, start, between and stop --------------------------------

def measures(start_high: bool) -> dict:
    """Crossing times and settled levels of a run whose output starts high (an inverting arc) or
    low (a non-inverting one): both edges 50 ps delay, 40 ps and 60 ps transitions."""
    hi, lo = (VDD, 0.0) if start_high else (0.0, VDD)
    m = {"v_out_start": hi, "v_out_between": lo, "v_out_stop": hi, "t_in_1": 1e-9, "t_in_2": 5e-9,
         "t_out_1": 1.05e-9, "t_out_2": 5.05e-9}
    if start_high:       # the output falls first: it crosses 80 % before 20 %
        m.update(t_hi_1=1.03e-9, t_lo_1=1.07e-9, t_lo_2=5.02e-9, t_hi_2=5.08e-9)
    else:
        m.update(t_lo_1=1.03e-9, t_hi_1=1.07e-9, t_hi_2=5.02e-9, t_lo_2=5.08e-9)
    return m


def moved(m: dict, key: str, frac: float, outward: bool) -> dict:
    """`m` with `key` moved frac * VDD off its rail: toward the other rail, or beyond its own."""
    v = m[key]
    toward = 1 if v == 0.0 else -1
    return {**m, key: v + (-toward if outward else toward) * frac * VDD}


@pytest.mark.parametrize("start_high", [True, False], ids=["starts_high", "starts_low"])
@pytest.mark.parametrize("key", ["v_out_start", "v_out_between", "v_out_stop"])
@pytest.mark.parametrize("outward", [False, True], ids=["toward_other_rail", "beyond_rail"])
def test_settled_value_just_past_is_undecided(start_high, key, outward):
    with pytest.raises(CheckError, match="not settled"):
        unseen.edges_from_measures(moved(measures(start_high), key, PAST, outward), VDD, FIG)


@pytest.mark.parametrize("start_high", [True, False], ids=["starts_high", "starts_low"])
@pytest.mark.parametrize("key", ["v_out_start", "v_out_between", "v_out_stop"])
@pytest.mark.parametrize("outward", [False, True], ids=["toward_other_rail", "beyond_rail"])
def test_settled_value_just_within_is_read(start_high, key, outward):
    e = unseen.edges_from_measures(moved(measures(start_high), key, WITHIN, outward), VDD, FIG)
    first, second = ("fall", "rise") if start_high else ("rise", "fall")
    assert e[f"cell_{first}"] == pytest.approx(50e-12, rel=1e-9, abs=0)
    assert e[f"cell_{second}"] == pytest.approx(50e-12, rel=1e-9, abs=0)
    assert e[f"{first}_transition"] == pytest.approx(40e-12, rel=1e-9, abs=0)
    assert e[f"{second}_transition"] == pytest.approx(60e-12, rel=1e-9, abs=0)


# --- the sense of a run: _sense ------------------------------------------------------------------

def test_sense_settled_high_is_negative_unate():
    assert unseen._sense(measures(True), VDD) == "negative_unate"


def test_sense_settled_low_is_positive_unate():
    assert unseen._sense(measures(False), VDD) == "positive_unate"


@pytest.mark.parametrize("start_high", [True, False], ids=["high", "low"])
@pytest.mark.parametrize("outward", [False, True], ids=["toward_other_rail", "beyond_rail"])
def test_sense_just_within_a_rail_is_read(start_high, outward):
    m = moved(measures(start_high), "v_out_start", WITHIN, outward)
    assert unseen._sense(m, VDD) == ("negative_unate" if start_high else "positive_unate")


def test_sense_at_half_vdd_is_undecided():
    """An output at 50 % of VDD at the start sits at no rail: no sense can be read from it."""
    with pytest.raises(CheckError):
        unseen._sense({**measures(False), "v_out_start": 0.5 * VDD}, VDD)


@pytest.mark.parametrize("start_high", [True, False], ids=["high", "low"])
@pytest.mark.parametrize("outward", [False, True], ids=["toward_other_rail", "beyond_rail"])
def test_sense_just_past_a_rail_is_undecided(start_high, outward):
    with pytest.raises(CheckError):
        unseen._sense(moved(measures(start_high), "v_out_start", PAST, outward), VDD)


# --- the kit gate's index match ------------------------------------------------------------------

GRID = np.array([0.012, 0.03, 0.07, 0.15, 0.32, 0.7, 1.4])


@pytest.mark.parametrize("k", [0, 3, 6])
@pytest.mark.parametrize("side", [1, -1], ids=["above_kit", "below_kit"])
def test_index_value_just_past_fails(k, side):
    w = GRID.copy()
    w[k] *= 1 + side * 1.01e-6
    with pytest.raises(GateFailed, match="index_1"):
        kit_tables._check_index("index_1", w, GRID, "c A->Y cell_rise")


@pytest.mark.parametrize("k", [0, 3, 6])
@pytest.mark.parametrize("side", [1, -1], ids=["above_kit", "below_kit"])
def test_index_value_just_within_passes(k, side):
    w = GRID.copy()
    w[k] *= 1 + side * 0.99e-6
    kit_tables._check_index("index_1", w, GRID, "c A->Y cell_rise")


# The stand-in prints its grids to 7 decimals ("0.0700000"); the written library here prints one
# index value with one or two digits more, at the relative offsets noted beside each case.
@pytest.mark.parametrize("index, old, new, passes", [
    ("index_1", "0.0700000, 0.1500000", "0.07000008, 0.1500000", False),   # +1.14e-6
    ("index_1", "0.0700000, 0.1500000", "0.06999992, 0.1500000", False),   # -1.14e-6
    ("index_1", "0.0700000, 0.1500000", "0.07000006, 0.1500000", True),    # +0.86e-6
    ("index_1", "0.0700000, 0.1500000", "0.06999994, 0.1500000", True),    # -0.86e-6
    ("index_2", "0.0040000, 0.0100000", "0.0040000, 0.01000002", False),   # +2.0e-6
    ("index_2", "0.0040000, 0.0100000", "0.0040000, 0.009999992", True),   # -0.8e-6
], ids=["i1_past_above", "i1_past_below", "i1_within_above", "i1_within_below", "i2_past_above", "i2_within_below"])
def test_written_index_through_compare(tmp_path, index, old, new, passes):
    """The same edge through compare() on a written library: the stand-in itself with one index
    value of its first table rewritten."""
    text = KITLIKE.read_text()
    assert old in text
    lib = write(tmp_path, "w.lib", text.replace(old, new, 1).replace("pohit_synthetic_kit", "pohit_written"))
    if passes:
        rep = kit_tables.compare(lib, KITLIKE)
        assert kit_tables.judge(rep) == []
    else:
        with pytest.raises(GateFailed, match=index):
            kit_tables.compare(lib, KITLIKE)
