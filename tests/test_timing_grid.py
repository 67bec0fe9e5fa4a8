"""Index grid refinement rule (pohit.timing.grid; the specification, section 5: the kit's index grid
refined with added points where bilinear interpolation on it misses section 9's unseen limit; every
kit index point is kept). Every function of the module, no ngspice run.

The probe bound is REFINE_FRACTION of the base unseen bound (the specification, section 9:
unseen_rel 5 % and unseen_abs 2 ps, the larger applies; no class's wider bound)."""
import numpy as np
import pytest

from pohit import libread, limits
from pohit.checks.interp import bilinear
from pohit.timing import grid
from pohit.timing.grid import Probe

TYPES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# A 3x4 table (3 slews, 4 loads; not square, so a transposed lookup cannot pass).
I1 = np.array([0.1, 0.3, 0.7])
I2 = np.array([0.001, 0.003, 0.009, 0.02])
T = np.array([[1.0, 1.5, 2.7, 4.4],
              [1.9, 2.6, 3.9, 5.8],
              [3.1, 4.0, 5.6, 7.9]])


def test_every_interval_has_four_different_corners():
    for i in range(len(I1) - 1):
        for j in range(len(I2) - 1):
            c = {T[i, j], T[i + 1, j], T[i, j + 1], T[i + 1, j + 1]}
            assert len(c) == 4


# --- probes -----------------------------------------------------------------------------------------

def test_centre_probes():
    ps = grid.centre_probes(I1, I2)
    assert len(ps) == (len(I1) - 1) * (len(I2) - 1)
    assert [(p.i, p.j) for p in ps] == [(i, j) for i in range(2) for j in range(3)]
    for p in ps:
        assert p.kind == "centre" and p.label == f"centre_{p.i}_{p.j}"
        assert p.slew == pytest.approx(0.5 * (I1[p.i] + I1[p.i + 1]), rel=1e-15)
        assert p.load == pytest.approx(0.5 * (I2[p.j] + I2[p.j + 1]), rel=1e-15)


def test_cell_key_names_a_cell_by_its_corners():
    assert grid.cell_key(I1, I2, 1, 2) == (0.3, 0.7, 0.009, 0.02)
    # the same cell in a grid with other values added elsewhere keeps its key
    w1 = np.array([0.1, 0.2, 0.3, 0.7])
    assert grid.cell_key(w1, I2, 2, 2) == grid.cell_key(I1, I2, 1, 2)


def test_new_centre_probes_skip_probed_cells_and_find_the_cells_a_split_made():
    probed = {grid.cell_key(I1, I2, p.i, p.j) for p in grid.centre_probes(I1, I2)}
    assert grid.new_centre_probes(I1, I2, probed) == []
    assert len(grid.new_centre_probes(I1, I2, set())) == (len(I1) - 1) * (len(I2) - 1)
    # split slew interval 1 (0.3..0.7) and load interval 0 (0.001..0.003)
    n1, n2 = grid.refined_axis(I1, [1]), grid.refined_axis(I2, [0])
    new = grid.new_centre_probes(n1, n2, probed)
    # every cell of the new row pair (slew 0.3..0.5, 0.5..0.7) in each of 4 load intervals, and
    # the two new cells of row 0 (0.1..0.3) in the split load interval: 8 + 2
    cells = sorted((round(p.slew, 12), round(p.load, 12)) for p in new)
    assert len(cells) == 10
    assert {x for x, _ in cells} == {0.2, 0.4, 0.6}
    assert sorted(y for x, y in cells if x == 0.2) == [0.0015, 0.0025]
    for x in (0.4, 0.6):
        assert sorted(y for gx, y in cells if gx == x) == [0.0015, 0.0025, 0.006, 0.0145]
    # a cell the split left whole (row 0, load 0.003..0.009) is not probed again
    assert (0.2, 0.006) not in cells


def test_max_rounds_is_a_small_count():
    assert isinstance(grid.MAX_ROUNDS, int) and 2 <= grid.MAX_ROUNDS <= 8


def test_edge_probes():
    ps = grid.edge_probes(I1, I2, [(1, 2), (0, 0)])
    assert [(p.kind, p.i, p.j) for p in ps] == [("slew_edge", 1, 2), ("load_edge", 1, 2),
                                               ("slew_edge", 0, 0), ("load_edge", 0, 0)]
    s, l = ps[0], ps[1]
    assert s.slew == pytest.approx(0.5, rel=1e-15) and s.load == I2[2]        # slew middle, lower load
    assert l.slew == I1[1] and l.load == pytest.approx(0.0145, rel=1e-15)     # lower slew, load middle
    assert ps[2].label == "slew_edge_0_0" and ps[3].label == "load_edge_0_0"
    assert grid.edge_probes(I1, I2, []) == []


def test_edge_probes_are_linear_on_one_axis():
    """At an edge probe bilinear interpolation reduces to linear interpolation along one axis."""
    s, l = grid.edge_probes(I1, I2, [(1, 2)])
    assert grid.interpolated(T, I1, I2, s) == pytest.approx(0.5 * (T[1, 2] + T[2, 2]), rel=1e-12)
    assert grid.interpolated(T, I1, I2, l) == pytest.approx(0.5 * (T[1, 2] + T[1, 3]), rel=1e-12)


# --- interpolated ------------------------------------------------------------------------------------

# (i, j, slew, load, bilinear value written out from the formula below): u, v the fractions in the interval
# value = (1-u)(1-v) T[i,j] + u(1-v) T[i+1,j] + (1-u)v T[i,j+1] + uv T[i+1,j+1]
WRITTEN_OUT = [
    # first interval of both, u = 0.25, v = 0.75: 0.1875*1.0 + 0.0625*1.9 + 0.5625*1.5 + 0.1875*2.6
    (0, 0, 0.15, 0.0025, 1.6375),
    # last slew interval only, u = 0.75, v = 1/3: 2.6/6 + 0.5*4.0 + 3.9/12 + 0.25*5.6
    (1, 1, 0.6, 0.005, 2.6 / 6 + 2.0 + 0.325 + 1.4),
    # last load interval only, u = 0.5, v = 0.25: 0.375*(2.7+3.9) + 0.125*(4.4+5.8)
    (0, 2, 0.2, 0.01175, 3.75),
    # last interval of both, u = 0.25, v = 0.5: 0.375*3.9 + 0.125*5.6 + 0.375*5.8 + 0.125*7.9
    (1, 2, 0.4, 0.0145, 5.325),
]


@pytest.mark.parametrize("i, j, slew, load, want", WRITTEN_OUT, ids=["first", "last_slew", "last_load", "last_both"])
def test_interpolated_against_written_out_values(i, j, slew, load, want):
    p = Probe("centre", i, j, slew, load)
    assert I1[i] < slew < I1[i + 1] and I2[j] < load < I2[j + 1]          # off the grid on both axes
    got = grid.interpolated(T, I1, I2, p)
    assert got == pytest.approx(want, rel=1e-12)
    # the independent lookup of the checks (it finds the interval itself)
    assert got == pytest.approx(bilinear(libread.Table(I1, I2, T), slew, load), rel=1e-12)


def test_interpolated_against_checks_bilinear_everywhere():
    rng = np.random.default_rng(5)
    tab = libread.Table(I1, I2, T)
    for _ in range(200):
        i, j = int(rng.integers(0, 2)), int(rng.integers(0, 3))
        u, v = rng.uniform(0.01, 0.99, 2)
        x = I1[i] + u * (I1[i + 1] - I1[i])
        y = I2[j] + v * (I2[j + 1] - I2[j])
        assert grid.interpolated(T, I1, I2, Probe("centre", i, j, x, y)) == pytest.approx(bilinear(tab, x, y), rel=1e-12)


def test_interpolated_at_grid_points_is_the_entry():
    for i in range(2):
        for j in range(3):
            for di in (0, 1):
                for dj in (0, 1):
                    p = Probe("centre", i, j, float(I1[i + di]), float(I2[j + dj]))
                    assert grid.interpolated(T, I1, I2, p) == pytest.approx(T[i + di, j + dj], rel=1e-12)


def test_interpolated_transposed_table_differs():
    """A lookup with the axes swapped would not give the written-out value (guards the test's power)."""
    slew, load = 0.4, 0.0145
    want = 5.325
    u, v = (slew - I1[1]) / (I1[2] - I1[1]), (load - I2[2]) / (I2[3] - I2[2])
    swapped = (1 - u) * (1 - v) * T[1, 2] + (1 - u) * v * T[2, 2] + u * (1 - v) * T[1, 3] + u * v * T[2, 3]
    assert abs(swapped - want) > 0.01


# --- errors and misses ----------------------------------------------------------------------------

def base_allowed_ns(d_ns):
    """REFINE_FRACTION of the specification's bound (section 9) for a direct value d (ns)."""
    rel = limits.SPEC["unseen_rel"][0] / 100.0
    abs_ns = limits.SPEC["unseen_abs"][0] * 1e-3
    return grid.REFINE_FRACTION * max(rel * d_ns, abs_ns)


def test_refine_fraction_is_a_fraction_of_the_base_bound():
    assert 0 < grid.REFINE_FRACTION <= 1
    assert limits.SPEC["unseen_rel"] == (5.0, "%") and limits.SPEC["unseen_abs"] == (2.0, "ps")


P = Probe("centre", 1, 2, 0.4, 0.0145)          # interpolated value of T there: 5.325


def tables(scale):
    return {k: T * scale * (1 + 0.1 * n) for n, k in enumerate(TYPES)}


def direct_rel(m, side, f):
    """A direct value d with |m - d| = f * REFINE_FRACTION * unseen_rel * d (the relative term)."""
    k = f * grid.REFINE_FRACTION * limits.UNSEEN_REL
    return m / (1 - k) if side > 0 else m / (1 + k)


def direct_abs(m, side, f):
    """A direct value d with |m - d| = f * REFINE_FRACTION * unseen_abs (ns)."""
    return m + side * f * grid.REFINE_FRACTION * limits.UNSEEN_ABS * 1e9


@pytest.mark.parametrize("side", [1, -1], ids=["direct_over", "direct_under"])
@pytest.mark.parametrize("victim", TYPES)
def test_relative_term_one_table_of_four_misses(side, victim):
    """Large values (1 to 8 ns): 5 % of d is the larger term. The victim just past
    REFINE_FRACTION of the bound, the others just within it."""
    tabs = tables(1.0)
    ms = {k: grid.interpolated(tabs[k], I1, I2, P) for k in TYPES}
    direct = {k: direct_rel(ms[k], side, 1.001 if k == victim else 0.999) for k in TYPES}
    for d in direct.values():
        assert limits.UNSEEN_REL * d * 1e-9 > limits.UNSEEN_ABS          # the relative term decides
    errs = grid.errors(tabs, I1, I2, P, direct)
    assert [e[0] for e in errs] == list(TYPES)
    for k, m, d, err, allowed in errs:
        assert m == pytest.approx(ms[k], rel=1e-12) and d == direct[k]
        assert err == pytest.approx(abs(m - d), rel=1e-12)
        assert allowed == pytest.approx(base_allowed_ns(d), rel=1e-9)
        assert (d - m) * side > 0
    got = grid.misses(tabs, I1, I2, P, direct)
    assert [e[0] for e in got] == [victim]
    assert grid.worst_ratio(errs) == pytest.approx(1.001, rel=1e-6)


@pytest.mark.parametrize("side", [1, -1], ids=["direct_over", "direct_under"])
@pytest.mark.parametrize("victim", TYPES)
def test_absolute_term_one_table_of_four_misses(side, victim):
    """Small values (about 20 to 30 ps): 2 ps is the larger term."""
    tabs = tables(0.004)
    ms = {k: grid.interpolated(tabs[k], I1, I2, P) for k in TYPES}
    direct = {k: direct_abs(ms[k], side, 1.001 if k == victim else 0.999) for k in TYPES}
    for d in direct.values():
        assert limits.UNSEEN_REL * d * 1e-9 < limits.UNSEEN_ABS           # the absolute term decides
    errs = grid.errors(tabs, I1, I2, P, direct)
    for k, m, d, err, allowed in errs:
        assert allowed == pytest.approx(grid.REFINE_FRACTION * 0.002, rel=1e-9)
        assert allowed == pytest.approx(base_allowed_ns(d), rel=1e-9)
    assert [e[0] for e in grid.misses(tabs, I1, I2, P, direct)] == [victim]
    assert grid.worst_ratio(errs) == pytest.approx(1.001, rel=1e-6)


@pytest.mark.parametrize("term", ["relative", "absolute"])
def test_all_just_within_misses_nothing(term):
    tabs = tables(1.0 if term == "relative" else 0.004)
    ms = {k: grid.interpolated(tabs[k], I1, I2, P) for k in TYPES}
    for side in (1, -1):
        mk = direct_rel if term == "relative" else direct_abs
        direct = {k: mk(ms[k], side, 0.999) for k in TYPES}
        assert grid.misses(tabs, I1, I2, P, direct) == []
        assert grid.worst_ratio(grid.errors(tabs, I1, I2, P, direct)) < 1.0


def test_the_bound_is_the_base_one_without_a_wider_class(monkeypatch):
    """With a wider bound planted for cell_fall of negative_unate arcs (here, by monkeypatch), the
    probe's allowed error is REFINE_FRACTION of the base bound all the same (errors() names no
    sense)."""
    monkeypatch.setitem(limits.WIDER_UNSEEN, ("cell_fall", "negative_unate"), (2.0, "planted by this test"))
    tabs = tables(1.0)
    m = grid.interpolated(tabs["cell_fall"], I1, I2, P)
    (k, _, d, _, allowed), = grid.errors(tabs, I1, I2, P, {"cell_fall": m})
    assert allowed == pytest.approx(grid.REFINE_FRACTION * limits.unseen_bound(d * 1e-9) * 1e9, rel=1e-12)
    assert allowed < grid.REFINE_FRACTION * limits.unseen_bound(d * 1e-9, "cell_fall", "negative_unate") * 1e9


def test_units_picoseconds():
    """Tables in ps (time_s = 1e-12): the same verdicts, the allowed error in ps."""
    tabs = {k: v * 1000.0 for k, v in tables(0.004).items()}        # about 20 to 30 ps
    ms = {k: grid.interpolated(tabs[k], I1, I2, P) for k in TYPES}
    half = grid.REFINE_FRACTION * 2.0                                 # ps
    direct = {"cell_rise": ms["cell_rise"] + 1.001 * half, "cell_fall": ms["cell_fall"] - 0.999 * half}
    errs = grid.errors(tabs, I1, I2, P, direct, time_s=1e-12)
    assert [e[4] for e in errs] == [pytest.approx(half, rel=1e-9)] * 2
    assert [e[0] for e in grid.misses(tabs, I1, I2, P, direct, time_s=1e-12)] == ["cell_rise"]


def test_only_measured_tables_are_judged():
    tabs = tables(1.0)
    assert grid.errors(tabs, I1, I2, P, {}) == [] and grid.misses(tabs, I1, I2, P, {}) == []
    assert grid.worst_ratio([]) == 0.0


def test_worst_ratio():
    errs = [("a", 0, 0, 1.0, 2.0), ("b", 0, 0, 3.0, 2.0), ("c", 0, 0, 0.5, 0.1)]
    assert grid.worst_ratio(errs) == pytest.approx(5.0)
    assert grid.worst_ratio(errs[:2]) == pytest.approx(1.5)


# --- split_axes ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("centre, s, l, want", [
    (False, 3.0, 3.0, (False, False)),    # centre not missed: nothing, whatever the edges
    (False, 0.2, 0.1, (False, False)),
    (True, 1.2, 0.3, (True, False)),      # slew edge misses only
    (True, 0.3, 1.2, (False, True)),      # load edge misses only
    (True, 1.5, 1.1, (True, True)),       # both edges miss
    (True, 1.1, 1.5, (True, True)),
    (True, 0.8, 0.4, (True, False)),      # neither misses: the larger ratio's axis (slew)
    (True, 0.4, 0.8, (False, True)),      # neither misses: the larger ratio's axis (load)
    (True, 1.0, 0.5, (True, False)),      # a ratio of exactly 1 is within (not > 1)
    (True, 0.0, 0.0, (True, False)),      # equal ratios: the product splits the slew axis (>=)
    (True, 0.6, 0.6, (True, False)),
], ids=["no_centre", "no_centre_small", "slew_only", "load_only", "both", "both_load_larger",
        "neither_slew_larger", "neither_load_larger", "ratio_one", "equal_zero", "equal"])
def test_split_axes(centre, s, l, want):
    assert grid.split_axes(centre, s, l) == want


def test_split_axes_a_missed_centre_always_splits_something():
    for s in (0.0, 0.3, 0.99, 1.0, 1.01, 4.0):
        for l in (0.0, 0.3, 0.99, 1.0, 1.01, 4.0):
            assert any(grid.split_axes(True, s, l))


# --- refined axes ----------------------------------------------------------------------------------

KIT = np.array([0.01, 0.03, 0.07, 0.15])


def test_refined_axis_keeps_every_value_and_adds_each_middle_once():
    r = grid.refined_axis(KIT, [2, 0, 2, 0])
    np.testing.assert_allclose(r, [0.01, 0.02, 0.03, 0.07, 0.11, 0.15], rtol=1e-15, atol=0)
    for a in KIT:
        assert np.count_nonzero(r == a) == 1           # kept exactly, once
    assert np.all(np.diff(r) > 0)
    np.testing.assert_array_equal(grid.refined_axis(KIT, []), KIT)
    np.testing.assert_array_equal(grid.refined_axis(KIT, set()), KIT)
    last = grid.refined_axis(KIT, {len(KIT) - 2})
    np.testing.assert_allclose(last, [0.01, 0.03, 0.07, 0.11, 0.15], rtol=1e-15, atol=0)


def test_positions_find_the_kit_values():
    r = grid.refined_axis(KIT, [0, 2])
    assert grid.positions(r, KIT) == [0, 2, 3, 5]
    assert grid.positions(KIT, KIT) == [0, 1, 2, 3]
    with pytest.raises(ValueError):
        grid.positions(np.delete(r, 3), KIT)            # 0.07 missing
    with pytest.raises(ValueError):
        grid.positions(r, np.append(KIT, 0.3))          # a kit value beyond the axis


def test_refined_middles_lists_the_split_intervals_only():
    r = grid.refined_axis(KIT, [0, 2])                  # 0.01 0.02 0.03 0.07 0.11 0.15
    got = grid.refined_middles(KIT, r)
    assert [k for k, _ in got] == [0, 1, 3, 4]          # not interval 2 (0.03 .. 0.07, the kit's own)
    np.testing.assert_allclose([m for _, m in got], [0.015, 0.025, 0.09, 0.13], rtol=1e-12, atol=0)
    assert grid.refined_middles(KIT, KIT) == []
    one = grid.refined_middles(KIT, grid.refined_axis(KIT, [1]))
    assert [k for k, _ in one] == [1, 2]
    np.testing.assert_allclose([m for _, m in one], [0.04, 0.06], rtol=1e-12, atol=0)
