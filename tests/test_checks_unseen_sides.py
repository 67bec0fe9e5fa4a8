"""Unseen-points gate (the specification, section 9: unseen_rel 5 %, unseen_abs 2 ps, the larger
bound applies): one point of several failing while the others pass, with the model below the
reference (under side) as well as above it (over side), just past the bound and just within it,
on the relative term (reference large: 5 % of it above 2 ps) and on the absolute term
(reference small: 2 ps above 5 % of it). Every point has sense "" so that no class's wider bound
applies. And a reference run whose ngspice fails is undecided (CheckError), never a pass."""
import os

import pytest

from checks_support import GOOD, INV
from pohit import limits
from pohit.checks import CheckError, unseen
from pohit.checks.unseen import UnseenPoint

PS = 1e-12
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ARCS = ("A->Y", "B->Y")
CELL = "sky130_fd_sc_hd__nand2_1"

# (reference ps, its bound ps): the relative term decides at 100 and 400 ps (5 and 20 ps), the
# absolute one at 20 and 4 ps (5 % of them is 1 and 0.2 ps, under 2 ps).
RELATIVE = [(100.0, 5.0), (400.0, 20.0)]
ABSOLUTE = [(20.0, 2.0), (4.0, 2.0)]


def pt(arc, table, slew_ps, model_ps, ref_ps):
    return UnseenPoint(cell=CELL, arc=arc, table=table, slew_s=slew_ps * PS, load_F=3e-15,
                       model_s=model_ps * PS, reference_s=ref_ps * PS, sense="")


def test_bounds_are_the_specification_s():
    """The cases below take their bounds from RELATIVE and ABSOLUTE (literal numbers); this ties
    those to the specification's two terms and to limits.unseen_bound."""
    assert limits.SPEC["unseen_rel"] == (5.0, "%") and limits.SPEC["unseen_abs"] == (2.0, "ps")
    for ref, bound in RELATIVE:
        assert 0.05 * ref > 2.0
        assert limits.unseen_bound(ref * PS) == pytest.approx(bound * PS, rel=1e-12, abs=0)
    for ref, bound in ABSOLUTE:
        assert 0.05 * ref < 2.0
        assert limits.unseen_bound(ref * PS) == pytest.approx(bound * PS, rel=1e-12, abs=0)
    for ref, _ in RELATIVE + ABSOLUTE:
        for t in TABLES:
            assert pt("A->Y", t, 50.0, ref, ref).bound_s == pytest.approx(limits.unseen_bound(ref * PS), rel=1e-12, abs=0)


def others():
    """Passing points on every table of two arcs, at both terms, each at 80 to 99 % of its bound
    (model above and below the reference), at slews 11 to 42 ps (the victim's is 123.45)."""
    pts, k = [], 0
    for arc in ARCS:
        for t in TABLES:
            for ref, bound in RELATIVE + ABSOLUTE:
                k += 1
                sign = 1 if k % 2 else -1
                frac = (0.80, 0.90, 0.95, 0.99)[k % 4]
                pts.append(pt(arc, t, 10.0 + k, ref + sign * frac * bound, ref))
    return pts


def test_the_others_pass():
    pts = others()
    assert len(pts) == len(ARCS) * len(TABLES) * 4
    assert unseen.judge(pts) == []


VICTIMS = [(a, t) for a in ARCS for t in TABLES]
REFS = RELATIVE + ABSOLUTE
IDS_REF = [f"{'rel' if r in RELATIVE else 'abs'}_{r[0]:g}ps" for r in REFS]


@pytest.mark.parametrize("arc, table", VICTIMS, ids=[f"{a[0]}_{t}" for a, t in VICTIMS])
@pytest.mark.parametrize("ref, bound", REFS, ids=IDS_REF)
@pytest.mark.parametrize("side", [-1, 1], ids=["model_under", "model_over"])
def test_one_point_just_past_fails_alone(arc, table, ref, bound, side):
    """One point, its model 0.01 ps past the bound below (or above) the reference, among the
    passing others: exactly one failure, naming that point, its error and its bound.
    Catches: a signed error (model - reference > bound), which passes every model_under case;
    a bound that is the sum of the two terms, or only one of them; a widened bound; a judge
    that stops at the first table or arc."""
    victim = pt(arc, table, 123.45, ref + side * (bound + 0.01), ref)
    for pos in (0, len(others()) // 2, len(others())):
        pts = others()
        pts.insert(pos, victim)
        fails = unseen.judge(pts)
        assert len(fails) == 1, fails
        f = fails[0]
        assert f.startswith(f"{table}: worst {CELL} {arc} {table} at slew 123.45 ps"), f
        assert f"error {bound + 0.01:.3f} ps > bound {bound:.3f} ps" in f, f
        assert f"model {ref + side * (bound + 0.01):.3f} ps, reference {ref:.3f} ps" in f, f


@pytest.mark.parametrize("arc, table", VICTIMS, ids=[f"{a[0]}_{t}" for a, t in VICTIMS])
@pytest.mark.parametrize("ref, bound", REFS, ids=IDS_REF)
@pytest.mark.parametrize("side", [-1, 1], ids=["model_under", "model_over"])
def test_one_point_just_within_passes(arc, table, ref, bound, side):
    """The same point 0.01 ps inside its bound: no failure.
    Catches: a narrowed bound; the smaller of the two terms taken for the larger."""
    pts = others() + [pt(arc, table, 123.45, ref + side * (bound - 0.01), ref)]
    assert unseen.judge(pts) == []


@pytest.mark.parametrize("ref, bound", REFS, ids=IDS_REF)
def test_two_points_past_on_opposite_sides_both_named(ref, bound):
    """One point past the bound below the reference on cell_fall of A->Y, one past it above on
    cell_fall of B->Y: both named, the worse (further past) as the table's worst."""
    under = pt("A->Y", "cell_fall", 111.0, ref - (bound + 0.02), ref)
    over = pt("B->Y", "cell_fall", 222.0, ref + (bound + 0.01), ref)
    for pts in (others() + [under, over], [over] + others() + [under]):
        fails = unseen.judge(pts)
        assert len(fails) == 2, fails
        assert "worst" in fails[0] and "A->Y cell_fall at slew 111.00 ps" in fails[0]
        assert "also" in fails[1] and "B->Y cell_fall at slew 222.00 ps" in fails[1]


# --- ngspice fails in the reference run -----------------------------------------------------------

def garbled_deck(tmp_path):
    """The reference deck with one more instance line, of a subcircuit no file defines: ngspice
    cannot build the circuit. Every field of the template is kept, so the deck still renders."""
    text = unseen.REF_DECK.read_text()
    assert text.count("\nXdut ") == 1
    p = tmp_path / "garbled_ref.sp"
    p.write_text(text.replace("\nXdut ", "\nXbroken in out nosuchsubckt_{{subckt}}\nXdut ", 1))
    return p


def test_reference_run_with_ngspice_failing_is_undecided(tmp_path, kit, extracted):
    """A reference deck that ngspice cannot run: reference_run raises CheckError, and so does
    compare_arc on a written library (no points, no pass)."""
    net = extracted("inv_1").rc_netlist
    fig = unseen.library_figures(GOOD)
    deck = garbled_deck(tmp_path)
    with pytest.raises(CheckError, match=r"reference run .*ngspice"):
        unseen.reference_run(net, INV, "A", "Y", {}, 100e-12, 5e-15, fig, tmp_path / "run", kit=kit,
                             deck_path=deck)
    with pytest.raises(CheckError, match=r"reference run .*ngspice"):
        unseen.compare_arc(GOOD, INV, "Y", "A", net, tmp_path / "arc", kit=kit, deck_path=deck)


def test_reference_run_with_ngspice_exiting_1_is_undecided(tmp_path, kit, extracted, monkeypatch):
    """`ngspice` on PATH is a script that prints an error and exits 1: CheckError, not a pass."""
    net = extracted("inv_1").rc_netlist
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'fake ngspice: failing on purpose' >&2\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    fig = unseen.library_figures(GOOD)
    with pytest.raises(CheckError, match="exited 1"):
        unseen.reference_run(net, INV, "A", "Y", {}, 100e-12, 5e-15, fig, tmp_path / "run", kit=kit)
    with pytest.raises(CheckError, match="exited 1"):
        unseen.compare_arc(GOOD, INV, "Y", "A", net, tmp_path / "arc", kit=kit)
