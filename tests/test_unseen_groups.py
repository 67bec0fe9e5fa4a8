"""Unseen-points gate with timing groups and refined grids (the specification, section 5: a non-unate
pin gets a positive_unate and a negative_unate group, each the worst over the side-input vectors of
its sense; the grid refined with added points; section 9: unseen_rel, unseen_abs).

Fast: unseen.sensitize_all on four of the specification's cells' functions, checked against the
vectors worked out from each function's truth table and against pohit.timing.arcs (a separate reading of the same function), and
unseen.refined_cell_centres. Slow (ngspice): mux2i_4 characterised on a 3x3 part of the kit's grid,
written, and each timing group of its pin S read back against reference runs of the deck the
gate writes apart from the product's (pohit/reference_decks/nldm_unseen_ref.sp)."""
import numpy as np
import pytest

from pohit import libread, limits
from pohit.checks import CheckError, unseen
from pohit.timing.arcs import derive_arcs

POS, NEG = "positive_unate", "negative_unate"

# Function strings as the kit's Liberty gives them (tests/test_timing_groups.py reads them there).
MUX2I = "(!A0 & !S) | (!A1 & S)"
FA_SUM = "(A & !B & !CIN) | (!A & B & !CIN) | (!A & !B & CIN) | (A & B & CIN)"
FA_COUT = "(A & B) | (A & CIN) | (B & CIN)"
A2BB2OI = "(A1_N & !B1) | (A1_N & !B2) | (A2_N & !B1) | (A2_N & !B2)"
NOR3 = "!A & !B & !C"


def v(names, bits):
    return dict(zip(names, bits))


# (function, inputs, related, [(vector, sense)] in binary order over the other inputs, pin order)
CASES = [
    (MUX2I, ["A0", "A1", "S"], "S", [(v(("A0", "A1"), (0, 1)), NEG), (v(("A0", "A1"), (1, 0)), POS)]),
    (MUX2I, ["A0", "A1", "S"], "A0", [(v(("A1", "S"), (0, 0)), NEG), (v(("A1", "S"), (1, 0)), NEG)]),
    (MUX2I, ["A0", "A1", "S"], "A1", [(v(("A0", "S"), (0, 1)), NEG), (v(("A0", "S"), (1, 1)), NEG)]),
    (FA_SUM, ["A", "B", "CIN"], "A", [(v(("B", "CIN"), b), s) for b, s in
                                      (((0, 0), POS), ((0, 1), NEG), ((1, 0), NEG), ((1, 1), POS))]),
    (FA_SUM, ["A", "B", "CIN"], "B", [(v(("A", "CIN"), b), s) for b, s in
                                      (((0, 0), POS), ((0, 1), NEG), ((1, 0), NEG), ((1, 1), POS))]),
    (FA_SUM, ["A", "B", "CIN"], "CIN", [(v(("A", "B"), b), s) for b, s in
                                        (((0, 0), POS), ((0, 1), NEG), ((1, 0), NEG), ((1, 1), POS))]),
    (FA_COUT, ["A", "B", "CIN"], "A", [(v(("B", "CIN"), (0, 1)), POS), (v(("B", "CIN"), (1, 0)), POS)]),
    (FA_COUT, ["A", "B", "CIN"], "CIN", [(v(("A", "B"), (0, 1)), POS), (v(("A", "B"), (1, 0)), POS)]),
    (A2BB2OI, ["A1_N", "A2_N", "B1", "B2"], "A1_N",
     [(v(("A2_N", "B1", "B2"), b), POS) for b in ((0, 0, 0), (0, 0, 1), (0, 1, 0))]),
    (A2BB2OI, ["A1_N", "A2_N", "B1", "B2"], "B1",
     [(v(("A1_N", "A2_N", "B2"), b), NEG) for b in ((0, 1, 1), (1, 0, 1), (1, 1, 1))]),
    (NOR3, ["A", "B", "C"], "A", [(v(("B", "C"), (0, 0)), NEG)]),
    (NOR3, ["A", "B", "C"], "C", [(v(("A", "B"), (0, 0)), NEG)]),
]
IDS = ["mux2i_S", "mux2i_A0", "mux2i_A1", "fa_SUM_A", "fa_SUM_B", "fa_SUM_CIN", "fa_COUT_A", "fa_COUT_CIN",
       "a2bb2oi_A1_N", "a2bb2oi_B1", "nor3_A", "nor3_C"]


@pytest.mark.parametrize("function, inputs, related, want", CASES, ids=IDS)
def test_sensitize_all(function, inputs, related, want):
    got = unseen.sensitize_all(function, inputs, related)
    assert got == want
    for vec, _ in got:
        assert list(vec) == [p for p in inputs if p != related]
    # sensitize() is the first of them
    assert unseen.sensitize(function, inputs, related) == want[0]


@pytest.mark.parametrize("function, inputs, related, want", CASES, ids=IDS)
def test_sensitize_all_agrees_with_the_arcs_groups(function, inputs, related, want):
    """The gate's own reading of the function and pohit.timing.arcs give the same vectors of
    each sense (each group's vectors are the gate's of that sense, in the same order)."""
    arcs = [a for a in derive_arcs({"Y": function}, inputs) if a.related_pin == related]
    assert len(arcs) == 1
    got = unseen.sensitize_all(function, inputs, related)
    for g in arcs[0].groups():
        assert g.vectors() == [x for x, s in got if s == g.timing_sense]
    assert sorted({s for _, s in got}) == sorted(g.timing_sense for g in arcs[0].groups())


def test_sensitize_all_no_dependence_raises():
    with pytest.raises(CheckError):
        unseen.sensitize_all("A & !A", ["A", "B"], "B")


# --- refined_cell_centres ------------------------------------------------------------------------

K1 = [0.01, 0.03, 0.07, 0.15]
K2 = [0.001, 0.003, 0.009, 0.02]
# added: slew 0.05 (middle of 0.03..0.07) and 0.11 (0.07..0.15); load 0.006 (0.003..0.009). The
# first interval of each axis is the kit's own.
W1 = [0.01, 0.03, 0.05, 0.07, 0.11, 0.15]
W2 = [0.001, 0.003, 0.006, 0.009, 0.02]


def _centre(axis_1, i, axis_2, j):
    return (0.5 * (axis_1[i] + axis_1[i + 1]), 0.5 * (axis_2[j] + axis_2[j + 1]))


def test_refined_cell_centres_on_a_refined_grid():
    """Every cell with an added value at one of its ends, in row-major order: the cells of the
    rows 1-4 (slew intervals 0.03..0.05 up to 0.11..0.15) in every column, and in row 0 the two
    columns the load split made (0.003..0.006, 0.006..0.009); only row 0's columns 0 and 3 (both
    intervals the kit's) are left out."""
    got = unseen.refined_cell_centres(np.array(W1), np.array(W2), np.array(K1), np.array(K2))
    want = [_centre(W1, i, W2, j) for i in range(5) for j in range(4) if not (i == 0 and j in (0, 3))]
    assert len(got) == len(want) == 18
    for (x, y), (wx, wy) in zip(got, want):
        assert x == pytest.approx(wx, rel=1e-12) and y == pytest.approx(wy, rel=1e-12)
    # every centre is off the written grid on both axes
    for x, y in got:
        assert min(abs(a - x) for a in W1) > 1e-6 and min(abs(a - y) for a in W2) > 1e-7


def test_refined_cell_centres_hold_every_cell_of_a_split_row_and_column():
    """The cells a split makes across its whole row: the centre of each refined slew interval at
    every load interval, not only at the first (the blind spot of the earlier rule, which took a
    refined slew interval at the first load interval's middle only)."""
    got = unseen.refined_cell_centres(W1, K2, K1, K2)
    assert len(got) == 4 * 3
    xs = sorted({round(x, 12) for x, _ in got})
    assert xs == pytest.approx([0.04, 0.06, 0.09, 0.13], rel=1e-12)
    for x in xs:
        ys = sorted(y for gx, y in got if round(gx, 12) == x)
        assert ys == pytest.approx([0.002, 0.006, 0.0145], rel=1e-12)
    got = unseen.refined_cell_centres(K1, W2, K1, K2)
    assert len(got) == 3 * 2
    assert sorted({round(y, 12) for _, y in got}) == pytest.approx([0.0045, 0.0075], rel=1e-12)


def test_refined_cell_centres_on_the_kit_grid_is_empty():
    assert unseen.refined_cell_centres(K1, K2, K1, K2) == []
    # the kit's values printed with fewer digits still count as the kit's
    assert unseen.refined_cell_centres([float(f"{x:.7g}") for x in K1], K2, K1, K2) == []


@pytest.mark.parametrize("axis", [1, 2])
def test_refined_cell_centres_grid_lacking_a_kit_value_raises(axis):
    if axis == 1:
        w1, w2 = [x for x in W1 if x != 0.07], W2
    else:
        w1, w2 = W1, [x for x in W2 if x != 0.02]
    with pytest.raises(CheckError, match="does not hold the kit's value"):
        unseen.refined_cell_centres(w1, w2, K1, K2)


# --- slow: mux2i_4's S groups against reference runs ----------------------------------------------

MUX = "sky130_fd_sc_hd__mux2i_4"
ROWS = COLS = [2, 3, 4]


@pytest.fixture(scope="module")
def mux_library(kit, extracted, tmp_path_factory):
    from pohit.liberty import write_library
    from pohit.timing import nldm
    root = tmp_path_factory.mktemp("mux2i_groups")
    net = extracted("mux2i_4").rc_netlist
    ct = nldm.characterise_cell(kit, "mux2i_4", net, root / "run", rows=ROWS, cols=COLS)
    path = root / "mux.lib"
    write_library(path, [ct], kit)
    return ct, path, net, root


@pytest.mark.slow
def test_mux2i_select_groups_against_reference_runs(kit, mux_library):
    """Each S group of the written library: its sense is the one the reference run shows under a
    vector of that sense, and its tables at three grid points lie within 5 % (unseen_rel of the
    specification, section 9) of the reference run there; no interpolation (grid points)."""
    ct, path, net, root = mux_library
    assert ct.failed == []
    fig = unseen.library_figures(path)
    g = libread.read_cell(path, MUX)
    groups = libread.arc_groups(g, "Y", "S")
    assert sorted(x["timing_sense"] for x in groups) == [NEG, POS]
    inputs = [p.name for p in g.sub("pin") if p.attrs.get("direction") == "input"]
    function = g.one("pin", "Y").attrs["function"]
    vectors = unseen.sensitize_all(function, inputs, "S")
    rel = limits.SPEC["unseen_rel"][0] / 100.0
    report = []
    for tabs in groups:
        sense = tabs["timing_sense"]
        side = next(vec for vec, s in vectors if s == sense)
        assert ct.arc("S", "Y", sense).vectors == [side]
        t0 = tabs["cell_rise"]
        assert len(t0.index_1) == 3 and len(t0.index_2) == 3
        for i, j in ((1, 1), (0, 0), (2, 2)):             # the middle point, then two corners
            x1, x2 = float(t0.index_1[i]), float(t0.index_2[j])
            run = unseen.reference_run(net, MUX, "S", "Y", side, x1 * fig.time_s, x2 * fig.cap_F, fig,
                                       root / f"ref_{sense[:3]}_{i}{j}", kit=kit)
            assert run.sense == sense
            for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                written = float(tabs[t].values[i, j]) * fig.time_s
                ref = run.values[t]
                report.append(f"{sense} ({i},{j}) {t}: written {written * 1e12:.2f} ps, reference "
                              f"{ref * 1e12:.2f} ps")
                assert abs(written - ref) <= rel * abs(ref), "\n".join(report)


# --- compare_arc with the reference runs stood in (fast) --------------------------------------------
# The written library comes from pohit.liberty.write_library (made-up tables); unseen.reference_runs (every
# reference run of a compare_arc or compare_cell, in one call) is replaced by a stand-in that returns, per
# request (one point under one side vector), the written tables' own bilinear value times a
# known factor, so the worst over a sense's vectors is known.

I1 = np.array([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5])
I2 = np.array([0.0005, 0.00134617, 0.00362437, 0.00975806, 0.0262721, 0.0707337, 0.19044])
TYPES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# factor per (vector of A0's negative group, table type): the worst is A1=0 on cell_rise and
# rise_transition, A1=1 on cell_fall and fall_transition
FACTOR = {"A1=0 S=0": {"cell_rise": 1.01, "cell_fall": 0.97, "rise_transition": 1.03, "fall_transition": 0.99},
          "A1=1 S=0": {"cell_rise": 0.98, "cell_fall": 1.02, "rise_transition": 1.00, "fall_transition": 1.04}}


def _vt(vec):
    return " ".join(f"{k}={x}" for k, x in vec.items())


def _mux_timing():
    from pohit.timing.nldm import ArcTiming, CellTiming

    def tab(seed):
        return (0.05 + 0.0137 * seed + np.add.outer(np.arange(7) * 0.1, np.arange(7) * 0.013)
                + 0.00011 * np.arange(49).reshape(7, 7))

    def grp(related, sense, seed, side):
        return ArcTiming(related, "Y", sense, dict(side), I1.copy(), I2.copy(),
                         {k: tab(seed + 7 * n) for n, k in enumerate(TYPES)})
    caps = {p: {"capacitance": 0.004, "rise_capacitance": 0.0042, "fall_capacitance": 0.0038} for p in ("A0", "A1", "S")}
    pg = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
    return CellTiming(MUX, 21.27, caps, {"Y": MUX2I},
                      [grp("A0", NEG, 1, {"A1": 0, "S": 0}), grp("A1", NEG, 2, {"A0": 0, "S": 1}),
                       grp("S", POS, 3, {"A0": 1, "A1": 0}), grp("S", NEG, 4, {"A0": 0, "A1": 1})], pg_pins=pg)


@pytest.fixture
def stand_in(kit, tmp_path, monkeypatch):
    """(library path, netlist path, calls, wrong): the written library and a stand-in reference_runs."""
    from pohit.checks.interp import bilinear
    from pohit.liberty import write_library
    path = tmp_path / "mux.lib"
    write_library(path, [_mux_timing()], kit)
    net = tmp_path / "mux.spice"
    net.write_text(f".subckt {MUX} A0 A1 S VGND VNB VPB VPWR Y\n.ends\n")
    g = libread.read_cell(path, MUX)
    calls = []
    wrong = {}

    def fake(netlist, subckt, requests, fig, run_dir, kit=None, deck_path=None, workers=1, tag="ref"):
        out = []
        for r in requests:
            related, out_pin, side, slew_s, load_F = r.related, r.out_pin, dict(r.side), r.slew_s, r.load_F
            function = g.one("pin", out_pin).attrs["function"]
            sense = dict((_vt(x), s) for x, s in unseen.sensitize_all(function, ["A0", "A1", "S"], related))[_vt(side)]
            tabs = libread.arc_tables(g, out_pin, related, sense)
            f = FACTOR.get(_vt(side), {t: 1.0 for t in TYPES}) if related == "A0" else {t: 1.0 for t in TYPES}
            vals = {t: bilinear(tabs[t], slew_s / fig.time_s, load_F / fig.cap_F) * fig.time_s * f[t] for t in TYPES}
            calls.append((related, _vt(side), slew_s, load_F, r.second_edge))
            out.append(unseen.ArcRun(slew_s, load_F, vals, wrong.get(_vt(side), sense)))
        return out
    monkeypatch.setattr(unseen, "reference_runs", fake)
    return path, net, calls, wrong


@pytest.mark.parametrize("workers", [1, 2])
def test_reference_is_the_worst_over_the_sense_vectors(stand_in, tmp_path, workers):
    path, net, calls, _ = stand_in
    pts = unseen.compare_arc(path, MUX, "Y", "A0", net, tmp_path / "run", workers=workers)
    assert len(pts) == 4 * len(unseen.POINTS)
    assert len(calls) == 2 * len(unseen.POINTS)
    assert {c[1] for c in calls} == set(FACTOR)
    # the second input edge (the settling check) on the first fixed point's runs only
    first = unseen.unseen_points(I1, I2)[0]
    assert [c[4] for c in calls] == [(c[2], c[3]) == (first[0] * 1e-9, first[1] * 1e-12) for c in calls]
    assert sum(c[4] for c in calls) == len(FACTOR) * len(unseen.SETTLE_CHECK_POINTS)
    for p in pts:
        want_vec = max(FACTOR, key=lambda vt: FACTOR[vt][p.table])
        assert p.vector == want_vec
        assert p.reference_s == pytest.approx(p.model_s * FACTOR[want_vec][p.table], rel=1e-9)
        assert p.sense == NEG
    # not the least: at the taken factors every point is above its model on cell_rise
    assert all(p.reference_s > p.model_s for p in pts if p.table == "cell_rise")


def test_each_s_group_runs_its_own_sense_vector(stand_in, tmp_path):
    path, net, calls, _ = stand_in
    for sense, vec in ((POS, "A0=1 A1=0"), (NEG, "A0=0 A1=1")):
        calls.clear()
        pts = unseen.compare_arc(path, MUX, "Y", "S", net, tmp_path / sense, sense=sense)
        assert {c[1] for c in calls} == {vec} and len(calls) == len(unseen.POINTS)
        assert {p.vector for p in pts} == {vec} and {p.sense for p in pts} == {sense}
        # the model is the written group's own table: the stand-in returns it exactly
        assert all(p.error_s == pytest.approx(0.0, abs=1e-18) for p in pts)
        assert unseen.judge(pts) == []


def test_two_groups_and_no_sense_named_is_undecided(stand_in, tmp_path):
    path, net, _, _ = stand_in
    with pytest.raises(CheckError, match="name the sense"):
        unseen.compare_arc(path, MUX, "Y", "S", net, tmp_path / "run")


def test_written_senses_must_be_the_function_s(kit, stand_in, tmp_path):
    from pohit.checks import GateFailed
    from pohit.liberty import write_library
    _, net, _, _ = stand_in
    one = tmp_path / "one.lib"
    write_library(one, [_mux_timing()], kit, exclude=[(MUX, "S", "Y", NEG)])
    with pytest.raises(GateFailed, match="timing_sense"):
        unseen.compare_arc(one, MUX, "Y", "S", net, tmp_path / "run", sense=POS)


def test_a_run_showing_another_sense_fails(stand_in, tmp_path):
    from pohit.checks import GateFailed
    path, net, _, wrong = stand_in
    wrong["A1=1 S=0"] = POS
    with pytest.raises(GateFailed, match="A1=1 S=0"):
        unseen.compare_arc(path, MUX, "Y", "A0", net, tmp_path / "run")


def test_kit_axes_add_the_refined_cell_centres(stand_in, tmp_path):
    path, net, calls, _ = stand_in
    k1, k2 = np.delete(I1, 3), np.delete(I2, 2)      # the written grid then holds one added value per axis
    pts = unseen.compare_arc(path, MUX, "Y", "S", net, tmp_path / "run", sense=POS, kit_axes=(k1, k2))
    extra = unseen.refined_cell_centres(I1, I2, k1, k2)
    # every cell in the two rows and the two columns that hold an added value
    n1, n2 = len(I1) - 1, len(I2) - 1
    assert len(extra) == n1 * n2 - (n1 - 2) * (n2 - 2)
    assert len(pts) == 4 * (len(unseen.POINTS) + len(extra))
    got = {(round(p.slew_s * 1e15, 6), round(p.load_F * 1e18, 6)) for p in pts}
    for x1, x2 in extra:
        assert (round(x1 * 1e-9 * 1e15, 6), round(x2 * 1e-12 * 1e18, 6)) in got
    with pytest.raises(CheckError):
        unseen.compare_arc(path, MUX, "Y", "S", net, tmp_path / "run2", sense=POS,
                           kit_axes=(np.append(I1, 3.0), I2))


def test_compare_cell_runs_every_group_in_one_batch(stand_in, tmp_path, monkeypatch):
    """compare_cell hands the runs of all four groups to one reference_runs call, and its points are
    those of compare_arc group by group, in the library's order."""
    path, net, calls, _ = stand_in
    batches = []
    inner = unseen.reference_runs

    def counting(netlist, subckt, requests, *a, **k):
        batches.append(len(requests))
        return inner(netlist, subckt, requests, *a, **k)
    monkeypatch.setattr(unseen, "reference_runs", counting)
    pts = unseen.compare_cell(path, MUX, net, tmp_path / "cell", workers=2)
    # side vectors: A0 and A1 two each (the other data input either way), each S group one
    assert len(batches) == 1 and batches[0] == len(calls) == len(unseen.POINTS) * (2 + 2 + 1 + 1)
    each = []
    for rel, sense in (("A0", NEG), ("A1", NEG), ("S", POS), ("S", NEG)):
        each += unseen.compare_arc(path, MUX, "Y", rel, net, tmp_path / rel, sense=sense)
    assert pts == each
