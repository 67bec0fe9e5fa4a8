"""Timing groups (the specification, section 5): a pin whose arc is not unate gets a positive_unate
and a negative_unate timing group, each the worst over the side-input vectors of its sense.

Covers pohit.timing.nldm.worst_over_vectors (the worst is the entry-wise max), Arc.groups() and
Arc.vectors() on four of the specification's cells (their functions and pin directions read from
the kit's Liberty; none of its table values is used), CellTiming.arc with a sense, libread's
arc_groups / arc_tables(sense=...), and the Liberty writer with a two-group pin: both groups
written and read back, exclusions of one group or of both, and OpenSTA reading the file clean
(the specification, section 6.2). No ngspice run."""
import numpy as np
import pytest

from pohit import libread
from pohit.checks import opensta
from pohit.liberty import LibertyWriteError, write_library
from pohit.timing import nldm
from pohit.timing.arcs import NEGATIVE, NON_UNATE, POSITIVE, FunctionError, cell_logic, derive_arcs
from pohit.timing.nldm import TABLE_TYPES, ArcTiming, CellTiming, TimingError, worst_over_vectors

# --- worst_over_vectors --------------------------------------------------------------------------

# Two 2x3 tables, each holding some of the larger entries (A at [0,1], [1,0]; B at [0,0], [0,2], [1,1], [1,2]).
TA = np.array([[1.0, 5.0, 3.0], [8.0, 2.0, 6.0]])
TB = np.array([[4.0, 2.0, 7.0], [1.0, 9.0, 6.5]])
WHICH_AB = [["B", "A", "B"], ["A", "B", "B"]]


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")], ids=["A_first", "B_first"])
def test_worst_is_the_entrywise_max_in_either_order(order):
    src = {"A": TA, "B": TB}
    got, which = worst_over_vectors({k: src[k] for k in order}, "max")
    np.testing.assert_array_equal(got, np.maximum(TA, TB))
    assert which == WHICH_AB
    # each entry is the named vector's own entry
    for r in range(2):
        for c in range(3):
            assert got[r, c] == src[which[r][c]][r, c]


def test_worst_is_not_the_min():
    """Fails if the smaller entry were taken: the result differs from np.minimum at every entry
    where the two tables differ."""
    got, _ = worst_over_vectors({"A": TA, "B": TB})
    assert nldm.WORST_OVER_VECTORS == "max"
    np.testing.assert_array_equal(got, np.maximum(TA, TB))
    assert np.all(got != np.minimum(TA, TB))
    assert np.all(got >= TA) and np.all(got >= TB)


def test_worst_over_three_vectors_names_each():
    tc = np.array([[0.5, 6.0, 1.0], [0.0, 0.0, 9.5]])
    got, which = worst_over_vectors({"A": TA, "B": TB, "C": tc})
    np.testing.assert_array_equal(got, np.maximum(np.maximum(TA, TB), tc))
    assert which == [["B", "C", "B"], ["A", "B", "C"]]


def test_ties_keep_the_first_given():
    ta = np.array([[1.0, 2.0], [3.0, 4.0]])
    tb = np.array([[1.0, 5.0], [3.0, 0.5]])         # equal at [0,0] and [1,0]
    _, which = worst_over_vectors({"A=0": ta, "A=1": tb})
    assert which == [["A=0", "A=1"], ["A=0", "A=0"]]
    _, which = worst_over_vectors({"A=1": tb, "A=0": ta})
    assert which == [["A=1", "A=1"], ["A=1", "A=0"]]


def test_average_is_the_mean():
    got, which = worst_over_vectors({"A": TA, "B": TB}, "average")
    np.testing.assert_allclose(got, 0.5 * (TA + TB), rtol=0, atol=1e-15)
    assert which == [[None] * 3, [None] * 3]


def test_single_vector_is_itself():
    got, which = worst_over_vectors({"B=1 C=0": TA})
    np.testing.assert_array_equal(got, TA)
    assert which == [["B=1 C=0"] * 3] * 2


@pytest.mark.parametrize("criterion", ["min", "MAX", "", "mean"])
def test_unknown_criterion_raises(criterion):
    with pytest.raises(TimingError):
        worst_over_vectors({"A": TA, "B": TB}, criterion)


@pytest.mark.parametrize("criterion", ["max", "average"])
def test_no_table_raises(criterion):
    with pytest.raises(TimingError):
        worst_over_vectors({}, criterion)


# --- groups and vectors ----------------------------------------------------------------------------

MUX2I = "(!A0&!S) | (!A1&S)"
FA_SUM = "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"
FA_COUT = "(A&B) | (A&CIN) | (B&CIN)"
A2BB2OI = "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)"
NOR3 = "!A & !B & !C"


def v(names, bits):
    return dict(zip(names, bits))


def groups_of(arcs, related, out):
    return [g for a in arcs if (a.related_pin, a.out_pin) == (related, out) for g in a.groups()]


def keyed(arcs):
    """{(related, out, sense): [vectors]} over every group of the arcs."""
    return {g.key: g.vectors() for a in arcs for g in a.groups()}


# Expectations worked out from each function's truth table: {(related, out, sense): vectors in binary order over the other inputs}.
MUX2I_WANT = {
    ("A0", "Y", NEGATIVE): [v(("A1", "S"), b) for b in ((0, 0), (1, 0))],
    ("A1", "Y", NEGATIVE): [v(("A0", "S"), b) for b in ((0, 1), (1, 1))],
    ("S", "Y", POSITIVE): [v(("A0", "A1"), (1, 0))],
    ("S", "Y", NEGATIVE): [v(("A0", "A1"), (0, 1))],
}
FA_WANT = {}
for _pin, _others in (("A", ("B", "CIN")), ("B", ("A", "CIN")), ("CIN", ("A", "B"))):
    FA_WANT[(_pin, "SUM", POSITIVE)] = [v(_others, (0, 0)), v(_others, (1, 1))]
    FA_WANT[(_pin, "SUM", NEGATIVE)] = [v(_others, (0, 1)), v(_others, (1, 0))]
    FA_WANT[(_pin, "COUT", POSITIVE)] = [v(_others, (0, 1)), v(_others, (1, 0))]
A2BB2OI_WANT = {
    ("A1_N", "Y", POSITIVE): [v(("A2_N", "B1", "B2"), b) for b in ((0, 0, 0), (0, 0, 1), (0, 1, 0))],
    ("A2_N", "Y", POSITIVE): [v(("A1_N", "B1", "B2"), b) for b in ((0, 0, 0), (0, 0, 1), (0, 1, 0))],
    ("B1", "Y", NEGATIVE): [v(("A1_N", "A2_N", "B2"), b) for b in ((0, 1, 1), (1, 0, 1), (1, 1, 1))],
    ("B2", "Y", NEGATIVE): [v(("A1_N", "A2_N", "B1"), b) for b in ((0, 1, 1), (1, 0, 1), (1, 1, 1))],
}
NOR3_WANT = {
    ("A", "Y", NEGATIVE): [v(("B", "C"), (0, 0))],
    ("B", "Y", NEGATIVE): [v(("A", "C"), (0, 0))],
    ("C", "Y", NEGATIVE): [v(("A", "B"), (0, 0))],
}

CASES = [
    ("mux2i_4", {"Y": MUX2I}, ["A0", "A1", "S"], MUX2I_WANT),
    ("fa_1", {"COUT": FA_COUT, "SUM": FA_SUM}, ["A", "B", "CIN"], FA_WANT),
    ("a2bb2oi_1", {"Y": A2BB2OI}, ["A1_N", "A2_N", "B1", "B2"], A2BB2OI_WANT),
    ("nor3_2", {"Y": NOR3}, ["A", "B", "C"], NOR3_WANT),
]


@pytest.mark.parametrize("cell, outputs, inputs, want", CASES, ids=[c[0] for c in CASES])
def test_groups_and_vectors_from_the_function(cell, outputs, inputs, want):
    arcs = derive_arcs(outputs, inputs)
    got = keyed(arcs)
    assert got == want
    for key, vecs in got.items():
        related = key[0]
        others = [p for p in inputs if p != related]
        for vec in vecs:
            assert list(vec) == others          # pin order, every other input named
        assert len({tuple(x.items()) for x in vecs}) == len(vecs)


@pytest.mark.parametrize("cell, outputs, inputs, want", CASES, ids=[c[0] for c in CASES])
def test_groups_and_vectors_from_the_kit_function(kit, cell, outputs, inputs, want):
    """The same from the kit's Liberty (its functions and pin order only): CellLogic.groups."""
    logic = cell_logic(kit.reference_liberty, kit.cell_name(cell))
    assert logic.inputs == inputs
    assert sorted(logic.outputs) == sorted(outputs)
    got = {g.key: g.vectors() for g in logic.groups}
    assert got == want
    assert [g.key for g in logic.groups] == [g.key for a in logic.arcs for g in a.groups()]


def test_mux2i_select_splits_into_two_groups():
    arcs = derive_arcs({"Y": MUX2I}, ["A0", "A1", "S"])
    s = [a for a in arcs if a.related_pin == "S"]
    assert len(s) == 1 and s[0].timing_sense == NON_UNATE
    with pytest.raises(FunctionError):
        s[0].vectors()
    pos, neg = s[0].groups()
    assert (pos.key, neg.key) == (("S", "Y", POSITIVE), ("S", "Y", NEGATIVE))
    assert pos.side_inputs == {"A0": 1, "A1": 0} and neg.side_inputs == {"A0": 0, "A1": 1}
    assert pos.vectors() == [{"A0": 1, "A1": 0}] and neg.vectors() == [{"A0": 0, "A1": 1}]
    # each group's output follows its own sense
    assert pos.output_edge("rise") == "rise" and neg.output_edge("rise") == "fall"
    a0 = [a for a in arcs if a.related_pin == "A0"][0]
    assert a0.groups() == [a0] and a0.key == ("A0", "Y", NEGATIVE)
    assert a0.side_inputs == {"A1": 0, "S": 0}


def test_fa_sum_groups_first_vector_is_side_inputs():
    arcs = derive_arcs({"COUT": FA_COUT, "SUM": FA_SUM}, ["A", "B", "CIN"])
    for pin in ("A", "B", "CIN"):
        gs = groups_of(arcs, pin, "SUM")
        assert [g.timing_sense for g in gs] == [POSITIVE, NEGATIVE]
        for g in gs:
            assert len(g.vectors()) == 2
            assert g.side_inputs == g.vectors()[0]
        cout = groups_of(arcs, pin, "COUT")
        assert [g.timing_sense for g in cout] == [POSITIVE] and len(cout[0].vectors()) == 2


# --- CellTiming.arc with a sense -------------------------------------------------------------------

PG = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
I1 = np.array([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5])
I2 = np.array([0.0005, 0.00134617, 0.00362437, 0.00975806, 0.0262721, 0.0707337, 0.19044])
MUX = "sky130_fd_sc_hd__mux2i_4"


def table(seed, n1=7, n2=7):
    """Entries all differ (within the table and from every other seed's): rows and columns rise."""
    return (0.05 + 0.0137 * seed + np.add.outer(np.arange(n1) * 0.1, np.arange(n2) * 0.013)
            + 0.00011 * np.arange(n1 * n2).reshape(n1, n2))


def group(related, sense, seed, side):
    return ArcTiming(related, "Y", sense, dict(side), I1.copy(), I2.copy(),
                     {k: table(seed + 7 * n) for n, k in enumerate(TABLE_TYPES)}, vectors=[dict(side)])


def mux_timing():
    caps = {p: {"capacitance": 0.004 + 0.001 * k, "rise_capacitance": 0.0042 + 0.001 * k,
                "fall_capacitance": 0.0038 + 0.001 * k} for k, p in enumerate(("A0", "A1", "S"))}
    return CellTiming(MUX, 21.27, caps, {"Y": "(!A0 & !S) | (!A1 & S)"},
                      [group("A0", NEGATIVE, 1, {"A1": 0, "S": 0}),
                       group("A1", NEGATIVE, 2, {"A0": 0, "S": 1}),
                       group("S", POSITIVE, 3, {"A0": 1, "A1": 0}),
                       group("S", NEGATIVE, 4, {"A0": 0, "A1": 1})], pg_pins=dict(PG))


def test_all_table_entries_differ():
    ct = mux_timing()
    allv = np.concatenate([np.ravel(a.tables[k]) for a in ct.arcs for k in TABLE_TYPES])
    assert len(np.unique(allv)) == len(allv)


def test_cell_timing_arc_by_sense():
    ct = mux_timing()
    assert ct.arc("S", "Y", POSITIVE).side_inputs == {"A0": 1, "A1": 0}
    assert ct.arc("S", "Y", NEGATIVE).side_inputs == {"A0": 0, "A1": 1}
    assert ct.arc("A0", "Y").key == ("A0", "Y", NEGATIVE)
    assert ct.arc("S", "Y", POSITIVE).pair == ("S", "Y")
    with pytest.raises(TimingError):
        ct.arc("S", "Y")                   # two groups and no sense
    with pytest.raises(TimingError):
        ct.arc("A0", "Y", POSITIVE)        # no such group


def test_exclusions_name_the_failed_group_only():
    ct = mux_timing()
    ct.arc("S", "Y", NEGATIVE).failed = "not settled"
    assert nldm.exclusions([ct]) == [(MUX, "S", "Y", NEGATIVE)]


# --- libread: two groups on one pin ---------------------------------------------------------------

def _tab(kind, base):
    return (f'{kind} ("t") {{ index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); '
            f'values ("{base:.3f}, {base + 0.01:.3f}", "{base + 0.02:.3f}, {base + 0.03:.3f}"); }}\n')


def _timing(related, sense, base):
    return (f'timing () {{ related_pin : "{related}"; timing_sense : "{sense}"; timing_type : "combinational";\n'
            + "".join(_tab(k, base + 0.1 * n) for n, k in enumerate(TABLE_TYPES)) + "}\n")


SMALL = ('cell ("c") {\n pin ("A0") { direction : "input"; }\n pin ("S") { direction : "input"; }\n'
         ' pin ("Y") { direction : "output"; function : "x";\n'
         + _timing("A0", NEGATIVE, 1.0) + _timing("S", POSITIVE, 2.0) + _timing("S", NEGATIVE, 3.0)
         + " }\n}\n")


def test_arc_groups_lists_both_in_file_order():
    g = libread.parse(SMALL)
    gs = libread.arc_groups(g, "Y", "S")
    assert [x["timing_sense"] for x in gs] == [POSITIVE, NEGATIVE]
    assert gs[0]["cell_rise"].values[0, 0] == pytest.approx(2.0)
    assert gs[1]["cell_rise"].values[0, 0] == pytest.approx(3.0)
    assert len(libread.arc_groups(g, "Y", "A0")) == 1
    assert libread.arc_groups(g, "Y", "A1") == []


def test_arc_tables_picks_the_sense():
    g = libread.parse(SMALL)
    for sense, base in ((POSITIVE, 2.0), (NEGATIVE, 3.0)):
        t = libread.arc_tables(g, "Y", "S", sense)
        assert t["timing_sense"] == sense
        for n, k in enumerate(TABLE_TYPES):
            np.testing.assert_allclose(t[k].values, base + 0.1 * n + np.array([[0, 0.01], [0.02, 0.03]]),
                                       rtol=0, atol=1e-12)
    assert libread.arc_tables(g, "Y", "A0")["timing_sense"] == NEGATIVE
    assert libread.arc_tables(g, "Y", "A0", NEGATIVE)["cell_rise"].values[0, 0] == pytest.approx(1.0)


@pytest.mark.parametrize("related, sense", [("S", None), ("A0", POSITIVE), ("S", NON_UNATE), ("A1", None)],
                         ids=["two_groups_no_sense", "sense_absent", "non_unate_absent", "no_group"])
def test_arc_tables_raises(related, sense):
    g = libread.parse(SMALL)
    with pytest.raises(libread.LibertyParseError):
        libread.arc_tables(g, "Y", related, sense)


# --- the writer with a two-group pin ---------------------------------------------------------------

def sta_clean(path, tmp_path):
    got = opensta.read_check([path], tmp_path / "sta")
    assert len(got) == 1 and MUX in got[0].cells


def test_write_both_groups_and_read_back(kit, tmp_path):
    ct = mux_timing()
    path = tmp_path / "mux.lib"
    rep = write_library(path, [ct], kit)
    assert rep.cells == [MUX] and rep.arcs == 4 and rep.left_out == []
    g = libread.read_cell(path, MUX)
    gs = libread.arc_groups(g, "Y", "S")
    assert sorted(x["timing_sense"] for x in gs) == [NEGATIVE, POSITIVE]
    for a in ct.arcs:
        t = libread.arc_tables(g, "Y", a.related_pin, a.timing_sense)
        assert t["timing_sense"] == a.timing_sense
        for k in TABLE_TYPES:
            np.testing.assert_allclose(t[k].index_1, a.index_1_ns, rtol=0, atol=1e-10)
            np.testing.assert_allclose(t[k].index_2, a.index_2_pF, rtol=0, atol=1e-10)
            np.testing.assert_allclose(t[k].values, a.tables[k], rtol=0, atol=1e-10)
    # the two S groups are not each other's tables
    p, n = (libread.arc_tables(g, "Y", "S", s)["cell_rise"].values for s in (POSITIVE, NEGATIVE))
    assert not np.allclose(p, n, rtol=0, atol=1e-6)
    sta_clean(path, tmp_path)


@pytest.mark.parametrize("sense, left", [(POSITIVE, NEGATIVE), (NEGATIVE, POSITIVE)])
def test_four_tuple_exclusion_removes_one_group(kit, tmp_path, sense, left):
    ct = mux_timing()
    path = tmp_path / "mux.lib"
    rep = write_library(path, [ct], kit, exclude=[(MUX, "S", "Y", sense)])
    assert rep.arcs == 3 and len(rep.left_out) == 1 and sense in rep.left_out[0]
    g = libread.read_cell(path, MUX)
    gs = libread.arc_groups(g, "Y", "S")
    assert [x["timing_sense"] for x in gs] == [left]
    np.testing.assert_allclose(gs[0]["cell_fall"].values, ct.arc("S", "Y", left).tables["cell_fall"],
                               rtol=0, atol=1e-10)
    with pytest.raises(libread.LibertyParseError):
        libread.arc_tables(g, "Y", "S", sense)
    assert len(libread.arc_groups(g, "Y", "A0")) == 1 and len(libread.arc_groups(g, "Y", "A1")) == 1
    sta_clean(path, tmp_path)


def test_three_tuple_exclusion_removes_both_groups(kit, tmp_path):
    ct = mux_timing()
    path = tmp_path / "mux.lib"
    rep = write_library(path, [ct], kit, exclude=[(MUX, "S", "Y")])
    assert rep.arcs == 2 and len(rep.left_out) == 2
    g = libread.read_cell(path, MUX)
    assert libread.arc_groups(g, "Y", "S") == []
    assert [x["timing_sense"] for x in libread.arc_groups(g, "Y", "A0")] == [NEGATIVE]
    sta_clean(path, tmp_path)


def test_failed_group_excluded_by_exclusions(kit, tmp_path):
    ct = mux_timing()
    ct.arc("S", "Y", POSITIVE).failed = "not settled"
    ct.arc("S", "Y", POSITIVE).tables["cell_rise"][1, 1] = np.nan
    with pytest.raises(LibertyWriteError):
        write_library(tmp_path / "x.lib", [ct], kit)
    path = tmp_path / "mux.lib"
    rep = write_library(path, [ct], kit, exclude=nldm.exclusions([ct]))
    assert rep.arcs == 3
    g = libread.read_cell(path, MUX)
    assert [x["timing_sense"] for x in libread.arc_groups(g, "Y", "S")] == [NEGATIVE]


@pytest.mark.parametrize("bad", [
    (MUX, "A0", "Y", POSITIVE),          # A0 has only a negative_unate group
    (MUX, "S", "Y", NON_UNATE),          # no group is written as non_unate
    (MUX, "S", "X"),                     # no such output
    (MUX, "S", "Y", POSITIVE, "extra"),  # five fields
    (MUX, "S"),                          # two fields
], ids=["sense_absent", "non_unate", "no_output", "five", "two"])
def test_exclusion_naming_no_group_raises(kit, tmp_path, bad):
    with pytest.raises(LibertyWriteError):
        write_library(tmp_path / "x.lib", [mux_timing()], kit, exclude=[bad])


# --- the refinement's probe value and the spread between vectors ---------------------------------
# A positive_unate group: cell_rise and rise_transition come from the rising input's runs,
# cell_fall and fall_transition from the falling input's.
_RISE = ("cell_rise", "rise_transition")


class _FakeGroup:
    key = ("A", "Y", POSITIVE)

    def __init__(self, vectors, sense=POSITIVE):
        self._v, self.timing_sense = vectors, sense

    def vectors(self):
        return [dict(v) for v in self._v]

    def output_edge(self, e):
        return e if self.timing_sense == POSITIVE else {"rise": "fall", "fall": "rise"}[e]


class _FakeSweeper:
    """sw.store and sw.tables of pohit.timing.nldm._Sweeper from fixed per-vector figures (ns) at
    one point (0.1 ns, 0.001 pF)."""

    def __init__(self, group, per, failing=()):
        self.per = per                   # {vector text: {table type: ns}}
        self.store = {}
        for vt, d in per.items():
            for e in ("rise", "fall"):
                out = group.output_edge(e)
                meas = {k: v * 1e-9 for k, v in d.items() if (k in _RISE) == (out == "rise")}
                reason = "not settled" if (vt, e) in failing else ""
                self.store[(group.key, vt, e)] = {(0.1, 0.001): (None if reason else meas, reason, 1)}

    edge_values = nldm._Sweeper.edge_values          # the sweeper's own reading of its store

    def tables(self, group, vector, i1, i2):
        v = self.per[nldm.vector_text(vector)]
        return {k: np.full((len(i1), len(i2)), v[k]) for k in nldm.TABLE_TYPES}, []


PER = {"B=0": {"cell_rise": 0.10, "cell_fall": 0.30, "rise_transition": 0.05, "fall_transition": 0.21},
       "B=1": {"cell_rise": 0.12, "cell_fall": 0.25, "rise_transition": 0.07, "fall_transition": 0.20}}


@pytest.mark.parametrize("order", [0, 1])
def test_refinement_probe_is_the_worst_over_vectors_in_either_order(order):
    """The refinement compares a probe as the written table is made: per table type the greatest
    over the vectors (WORST_OVER_VECTORS), not one vector's value; a least taken for the greatest,
    or one vector alone, gives another value for some table type."""
    a, b = {"B": 0}, {"B": 1}
    vectors = [a, b] if order == 0 else [b, a]
    g = _FakeGroup(vectors)
    sw = _FakeSweeper(g, PER)
    need = {k: vectors for k in nldm.TABLE_TYPES}
    got, why = nldm._worst_point(sw, g, need, 0.1, 0.001)
    assert why == []
    want = {"cell_rise": 0.12, "cell_fall": 0.30, "rise_transition": 0.07, "fall_transition": 0.21}
    assert got == pytest.approx(want, rel=1e-12)
    tabs, which, why = nldm._group_tables(sw, g, np.array([0.1, 0.2]), np.array([0.001, 0.002]))
    assert why == [] and {k: float(v[0, 0]) for k, v in tabs.items()} == pytest.approx(want, rel=1e-12)
    assert which["cell_rise"][0][0] == "B=1" and which["cell_fall"][1][1] == "B=0"
    # with one vector only, that vector's value, not the worst of both
    alone, _ = nldm._worst_point(sw, g, {k: [a] for k in nldm.TABLE_TYPES}, 0.1, 0.001)
    assert alone == pytest.approx(PER["B=0"], rel=1e-12)


def test_refinement_probe_with_a_failed_run_gives_no_value():
    vs = [{"B": 0}, {"B": 1}]
    g = _FakeGroup(vs)
    sw = _FakeSweeper(g, PER, failing={("B=1", "rise")})
    got, why = nldm._worst_point(sw, g, {k: vs for k in nldm.TABLE_TYPES}, 0.1, 0.001)
    assert got == {} and why and "B=1 input rise" in why[0]
    # the failed run is the rising input's: the tables of the falling output do not need it
    got, why = nldm._worst_point(sw, g, {"cell_rise": vs[:1], "rise_transition": vs[:1], "cell_fall": vs,
                                         "fall_transition": vs}, 0.1, 0.001)
    assert why == [] and got["cell_fall"] == 0.30
    got, why = nldm._worst_point(sw, g, {"cell_rise": vs}, 0.1, 0.001)
    assert got == {} and any("no vector to run for cell_fall" in w for w in why)


def _which(grid):
    """{table type: the same [[vector text]] grid}, or per type when given a dict."""
    return grid if isinstance(grid, dict) else {k: grid for k in nldm.TABLE_TYPES}


@pytest.mark.parametrize("order", [0, 1])
def test_corner_vectors_are_those_that_give_a_corner_of_the_cell(order):
    """A cell's probe runs, per table type, every vector that gives the written (worst) table at
    one of its four corners, in the group's order; a vector that gives none of them is not run
    there for that table type."""
    a, b, c = {"B": 0, "C": 0}, {"B": 0, "C": 1}, {"B": 1, "C": 0}
    vs = [a, b, c] if order == 0 else [c, b, a]
    g = _FakeGroup(vs)
    A, B, C = (nldm.vector_text(v) for v in (a, b, c))
    grid = [[A, A, A], [A, B, A], [A, A, A]]
    # cell (0, 0): corners (0,0) (0,1) (1,0) (1,1) hold A, A, A, B
    got = nldm.corner_vectors(g, _which(grid), 0, 0)
    assert all(got[k] == [v for v in vs if v in (a, b)] for k in nldm.TABLE_TYPES)
    only_a = [[A, A, A], [A, A, A], [A, A, A]]
    assert nldm.corner_vectors(g, _which(only_a), 0, 1)["cell_rise"] == [a]
    per_type = {k: only_a for k in nldm.TABLE_TYPES}
    per_type["fall_transition"] = [[A, A, A], [A, A, C], [A, A, A]]
    got = nldm.corner_vectors(g, per_type, 1, 1)
    assert got["fall_transition"] == [v for v in vs if v in (a, c)] and got["cell_fall"] == [a]


@pytest.mark.parametrize("sense, rise_edge", [(POSITIVE, "rise"), ("negative_unate", "fall")])
def test_probe_runs_take_each_table_from_its_own_input_edge(sense, rise_edge):
    """A positive_unate group's cell_rise comes from the rising input's run, a negative_unate's
    from the falling input's; a table type needs its vectors' runs of that edge only."""
    a, b = {"B": 0}, {"B": 1}
    g = _FakeGroup([a, b], sense)
    fall_edge = "fall" if rise_edge == "rise" else "rise"
    assert nldm.input_edge_of(g, "cell_rise") == nldm.input_edge_of(g, "rise_transition") == rise_edge
    assert nldm.input_edge_of(g, "cell_fall") == nldm.input_edge_of(g, "fall_transition") == fall_edge
    need = {"cell_rise": [b], "rise_transition": [b], "cell_fall": [a], "fall_transition": [a]}
    assert nldm.probe_runs(g, need) == [(a, fall_edge), (b, rise_edge)]
    need["fall_transition"] = [a, b]
    assert sorted(map(str, nldm.probe_runs(g, need))) == sorted(map(str, [(a, fall_edge), (b, rise_edge),
                                                                          (b, fall_edge)]))


def test_corner_vectors_under_the_average_criterion_are_every_vector(monkeypatch):
    vs = [{"B": 0}, {"B": 1}]
    monkeypatch.setattr(nldm, "WORST_OVER_VECTORS", "average")
    got = nldm.corner_vectors(_FakeGroup(vs), _which([[None, None], [None, None]]), 0, 0)
    assert all(got[k] == vs for k in nldm.TABLE_TYPES)


@pytest.mark.parametrize("order", [0, 1])
def test_spread_is_the_greatest_less_the_least_in_either_order(order):
    """_combine's spread: the largest (greatest - least) over the entries, at its grid point; a
    spread taken the other way round (least - greatest) would be negative and fail."""
    i1, i2 = np.array([0.1, 0.2]), np.array([0.001, 0.002])
    lo = {k: np.array([[1.0, 2.0], [3.0, 4.0]]) for k in nldm.TABLE_TYPES}
    hi = {k: np.array([[1.5, 2.1], [3.0, 9.0]]) for k in nldm.TABLE_TYPES}
    vs = [{"B": 0}, {"B": 1}] if order == 0 else [{"B": 1}, {"B": 0}]
    per = {"B=0": lo, "B=1": hi}
    tables, worst_from, spread = nldm._combine(None, vs, per, i1, i2)
    for k in nldm.TABLE_TYPES:
        assert np.array_equal(tables[k], np.maximum(lo[k], hi[k]))
        assert spread[k] == (pytest.approx(5.0), 0.2, 0.002)
        assert sum(worst_from[k].values()) == 4
