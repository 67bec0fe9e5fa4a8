"""The unseen-points gate's reference runs, many to an ngspice process (pohit.checks.unseen.reference_runs),
and the gate read back from the written Liberty (pohit.checks.unseen.rejudge).

ngspice: the figures at the points recorded by the code before this change
(tests/cases/unseen_reference_points.json, made by tests/cases/unseen_reference_points_make.py; its
header names the commit and command) are within a tenth of the specification's unseen bound
(section 9: unseen_rel 5 %, unseen_abs 2 ps) of the recorded ones, with one input edge and with the
settling check's second edge; and a point's figures do not depend on the deck it shares (fa_1 A->SUM in
one deck, in decks of one point, in reverse order: equal to the last digit).

No ngspice: reading a one-edge run (settled start and end, no second crossing, no second edge), the
split into decks, and rejudge on the synthetic library (tests/cases/synthetic_hd.lib) and copies of it
with one table changed or removed.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from checks_support import GOOD, INV, KITLIKE, write, without_cell, without_group
from pohit import libread, limits
from pohit.checks import CheckError, unseen
from pohit.checks.interp import bilinear

CASES = Path(__file__).parent / "cases"
RECORDED = json.loads((CASES / "unseen_reference_points.json").read_text())
TENTH = 0.1


@pytest.fixture(scope="module", autouse=True)
def points(tmp_path_factory):
    """One point store for this module's runs (pohit.spice.use_store): a deck that two tests run
    with the same text and included contents runs once. The tests that compare two ways of running
    the same points compare decks of other texts (another grouping, a stop condition), which run."""
    from pohit import spice
    spice.use_store(tmp_path_factory.mktemp("unseen_batch_points"))
    yield
    spice.use_store(None)


# --- the recorded figures (ngspice) -------------------------------------------------------------------

def _requests(rows, second_edge):
    return [unseen.RunRequest(r["related"], r["out_pin"], tuple(r["side"].items()), r["slew_s"], r["load_F"],
                              tuple(r["open_pins"]), second_edge) for r in rows]


def _by_cell():
    out = {}
    for r in RECORDED["points"]:
        out.setdefault(r["cell"], []).append(r)
    return out


def test_recorded_header():
    h = RECORDED["header"]
    assert re.fullmatch(r"[0-9a-f]{40}", h["commit"]) and "unseen_reference_points_make.py" in h["command"]
    cells = {r["cell"] for r in RECORDED["points"]}
    assert cells == {"inv_1", "nand2_1", "fa_1", "clkbuf_8"}
    senses = {(r["cell"], r["sense"]) for r in RECORDED["points"]}
    assert ("fa_1", "positive_unate") in senses and ("fa_1", "negative_unate") in senses
    # two of clkbuf_8's points are where the time step is above its 1 ps floor
    fig = unseen.library_figures(KITLIKE)
    steps = [unseen.run_times(unseen.ramp_s(r["slew_s"], fig) * 1e9, r["load_F"] * 1e12, False)["step"]
             for r in RECORDED["points"] if r["cell"] == "clkbuf_8"]
    assert sum(s > unseen.MIN_STEP_NS for s in steps) == 2


@pytest.mark.slow
@pytest.mark.parametrize("second_edge", [False, True], ids=["one_edge", "two_edges"])
def test_figures_within_a_tenth_of_the_bound_of_the_recorded(kit, extracted, tmp_path, second_edge):
    fig = unseen.library_figures(kit.reference_liberty)
    report, worst = [], 0.0
    for cell, rows in _by_cell().items():
        runs = unseen.reference_runs(extracted(cell).rc_netlist, rows[0]["subckt"], _requests(rows, second_edge), fig,
                                     tmp_path / cell, kit=kit, workers=2)
        for r, run in zip(rows, runs):
            assert run.sense == r["sense"]
            assert set(run.values) == set(r["values_s"])
            for t, was in r["values_s"].items():
                moved = abs(run.values[t] - was) / limits.unseen_bound(was)
                worst = max(worst, moved)
                report.append(f"{cell} {r['related']}->{r['out_pin']} {r['side']} slew {r['slew_s'] * 1e12:.1f} ps "
                              f"load {r['load_F'] * 1e15:.2f} fF {t}: recorded {was * 1e12:.3f} ps, now "
                              f"{run.values[t] * 1e12:.3f} ps, {moved:.4f} of the bound")
    assert worst <= TENTH, "\n".join(report)


@pytest.mark.slow
def test_a_points_figures_do_not_depend_on_its_deck(kit, extracted, tmp_path, monkeypatch):
    rows = _by_cell()["fa_1"]
    fig = unseen.library_figures(kit.reference_liberty)
    net = extracted("fa_1").rc_netlist
    reqs = _requests(rows, False)
    together = unseen.reference_runs(net, rows[0]["subckt"], reqs, fig, tmp_path / "a", kit=kit, workers=1)
    monkeypatch.setattr(unseen, "POINTS_PER_DECK", 2)
    alone = unseen.reference_runs(net, rows[0]["subckt"], reqs[::-1], fig, tmp_path / "b", kit=kit, workers=2)[::-1]
    decks = {p.parent.name for p in (tmp_path / "b").rglob("unseen_ref.sp")}
    assert len(decks) == len(reqs)
    assert len({p.parent.name for p in (tmp_path / "a").rglob("unseen_ref.sp")}) == 4       # one per side vector
    assert together == alone


# --- reading a run (no ngspice) -------------------------------------------------------------------------

VDD = 1.8
FIG = unseen.library_figures(GOOD)
ONE = {"v_out_start": 1.8, "v_out_between": 0.001, "v_out_stop": None, "t_in_1": 1e-9, "t_in_2": None,
       "t_out_1": 1.05e-9, "t_out_2": None, "t_hi_1": 1.03e-9, "t_lo_1": 1.07e-9, "t_lo_2": None, "t_hi_2": None}


def test_one_edge_run_read():
    e = unseen.first_edge_from_measures(ONE, VDD, FIG)
    assert e == {"cell_fall": pytest.approx(50e-12, rel=1e-9), "fall_transition": pytest.approx(40e-12, rel=1e-9)}


@pytest.mark.parametrize("key, v", [("v_out_start", 0.9), ("v_out_between", 0.9), ("v_out_between", 1.8),
                                    ("v_out_start", 0.04)])
def test_one_edge_run_not_settled_is_undecided(key, v):
    with pytest.raises(CheckError, match="not settled"):
        unseen.first_edge_from_measures({**ONE, key: v}, VDD, FIG)


@pytest.mark.parametrize("key", ["t_out_2", "t_lo_2", "t_hi_2"])
def test_one_edge_run_crossing_twice_is_undecided(key):
    with pytest.raises(CheckError, match="second time"):
        unseen.first_edge_from_measures({**ONE, key: 2e-9}, VDD, FIG)


@pytest.mark.parametrize("key, v", [("v_out_stop", 1.8), ("t_in_2", 3e-9)])
def test_one_edge_run_with_a_second_edge_is_undecided(key, v):
    with pytest.raises(CheckError, match="second input edge"):
        unseen.first_edge_from_measures({**ONE, key: v}, VDD, FIG)


def test_two_edge_run_with_a_failed_second_edge_measure_is_undecided():
    rising = {**ONE, "v_out_stop": 1.8, "t_in_2": 5e-9, "t_out_2": 5.1e-9, "t_lo_2": 5.05e-9, "t_hi_2": None}
    falling = {**rising, "v_out_start": 0.0, "v_out_between": 1.8, "v_out_stop": 0.0, "t_hi_2": 5.2e-9}
    with pytest.raises(CheckError, match="t_hi_2 of the second input edge failed"):
        unseen.first_edges(rising, falling, VDD, FIG, second_edge=True)
    got = unseen.first_edges({**rising, "t_hi_2": 5.2e-9}, falling, VDD, FIG, second_edge=True)
    assert set(got) == set(libread.TABLE_TYPES)


def test_both_runs_giving_the_same_first_edge_is_undecided():
    with pytest.raises(CheckError, match="undecided"):
        unseen.first_edges(ONE, ONE, VDD, FIG, second_edge=False)


def test_step_and_times():
    t1 = unseen.run_times(0.1, 0.01, False)
    t2 = unseen.run_times(0.1, 0.01, True)
    assert t1["step"] == t2["step"] == unseen.MIN_STEP_NS
    assert t1["t_settled"] == t2["t_settled"] == t2["t_back"]
    assert t1["t_stop"] < t1["t_back"] and t2["t_stop"] > t2["t_end"] > t2["t_back"]
    heavy = unseen.run_times(2.0, 0.9, False)
    assert heavy["step"] == pytest.approx(unseen.run_times(2.0, 0.9, True)["t_stop"] / unseen.REF_STEPS)
    assert heavy["step"] > unseen.MIN_STEP_NS


# --- the split into decks (no ngspice) -------------------------------------------------------------------

def _reqs(n, related="A", side=(("B", 1),)):
    return [unseen.RunRequest(related, "Y", side, 1e-11 * (k + 1), 1e-15, (), False) for k in range(n)]


def test_split_decks():
    per = unseen.POINTS_PER_DECK // 2
    reqs = _reqs(3 * per + 1) + _reqs(5, "B", (("A", 1),)) + _reqs(4, "A", (("B", 0),))
    decks = unseen.split_decks(reqs, 2)
    assert sorted(i for d in decks for i in d.requests) == list(range(len(reqs)))
    assert all(2 * len(d.requests) <= unseen.POINTS_PER_DECK for d in decks)
    assert len(decks) == 4 + 1 + 1
    for d in decks:
        assert len({reqs[i].wiring for i in d.requests}) == 1
    # few requests: split until every worker has a deck
    assert len(unseen.split_decks(_reqs(5), 2)) == 2
    assert len(unseen.split_decks(_reqs(5), 3)) == 3
    assert len(unseen.split_decks(_reqs(2), 4)) == 2
    with pytest.raises(CheckError):
        unseen.split_decks(_reqs(2), 0)


# --- rejudge: the written library read back (no ngspice) --------------------------------------------------

SLEWS_LOADS = [(0.02, 0.001), (0.11, 0.007), (0.9, 0.1)]


def candidate_points():
    """Points of inv_1 A->Y of the synthetic library, each reference 1 % above its model."""
    tabs = libread.arc_tables(libread.read_cell(GOOD, INV), "Y", "A")
    pts = []
    for t in libread.TABLE_TYPES:
        for x1, x2 in SLEWS_LOADS:
            m = bilinear(tabs[t], x1, x2) * 1e-9
            pts.append(unseen.UnseenPoint(INV, "A->Y", t, x1 * 1e-9, x2 * 1e-12, m, m * 1.01, tabs["timing_sense"]))
    return pts


def changed_table(text: str, cell: str, kind: str, f) -> str:
    """`text` with every value of the first `kind` table of `cell` put through f."""
    c = libread.cell_text(text, cell)
    m = re.search(rf"{kind}\s*\([^)]*\)\s*\{{.*?values\((.*?)\);", c, re.S)
    assert m, kind
    new = re.sub(r"[-+]?\d+\.\d+(?:[eE][-+]?\d+)?", lambda n: f"{f(float(n.group(0))):.7f}", m.group(1))
    return text.replace(c, c[:m.start(1)] + new + c[m.end(1):], 1)


def test_rejudge_the_same_library_changes_nothing():
    pts = candidate_points()
    assert unseen.judge(pts) == []
    again = unseen.rejudge(GOOD, pts, candidate=GOOD)
    assert [p.model_s for p in again] == pytest.approx([p.model_s for p in pts], rel=1e-12)
    assert [p.reference_s for p in again] == [p.reference_s for p in pts]
    assert unseen.judge(again) == []


def test_rejudge_a_written_table_off_by_more_than_the_bound_fails_there(tmp_path):
    pts = candidate_points()
    lib = write(tmp_path, "written.lib", changed_table(GOOD.read_text(), INV, "cell_fall", lambda v: v * 1.2 + 0.01))
    again = unseen.rejudge(lib, pts)
    for p, q in zip(pts, again):
        assert (q.cell, q.arc, q.table, q.slew_s, q.load_F, q.reference_s, q.sense) == \
            (p.cell, p.arc, p.table, p.slew_s, p.load_F, p.reference_s, p.sense)
        assert q.ok == (q.table != "cell_fall")
        if q.table == "cell_fall":
            assert q.error_s > q.bound_s
    fails = unseen.judge(again)
    assert len(fails) == len(SLEWS_LOADS) and all(f.startswith("cell_fall:") for f in fails)


@pytest.mark.parametrize("kind", libread.TABLE_TYPES)
def test_rejudge_a_removed_table_raises(tmp_path, kind):
    lib = write(tmp_path, "written.lib", without_group(GOOD.read_text(), INV, kind))
    with pytest.raises(CheckError, match=f"{INV} A->Y"):
        unseen.rejudge(lib, candidate_points())


def test_rejudge_a_removed_cell_or_group_raises(tmp_path):
    lib = write(tmp_path, "nocell.lib", without_cell(GOOD.read_text(), INV))
    with pytest.raises(CheckError, match="no cell"):
        unseen.rejudge(lib, candidate_points())
    other = [unseen.UnseenPoint(p.cell, p.arc, p.table, p.slew_s, p.load_F, p.model_s, p.reference_s,
                                "positive_unate") for p in candidate_points()]
    with pytest.raises(CheckError, match="0 timing groups"):
        unseen.rejudge(GOOD, other)
    bad = [unseen.UnseenPoint(INV, "A-Y", "cell_rise", 1e-11, 1e-15, 1e-11, 1e-11)]
    with pytest.raises(CheckError, match="related->out"):
        unseen.rejudge(GOOD, bad)
    with pytest.raises(CheckError, match="missing"):
        unseen.rejudge(tmp_path / "none.lib", candidate_points())


def test_rejudge_other_thresholds_than_the_candidate_raises(tmp_path):
    lib = write(tmp_path, "written.lib", GOOD.read_text().replace("output_threshold_pct_rise : 50.0;",
                                                                    "output_threshold_pct_rise : 40.0;")
                .replace("output_threshold_pct_fall : 50.0;", "output_threshold_pct_fall : 40.0;"))
    with pytest.raises(CheckError, match="thresholds"):
        unseen.rejudge(lib, candidate_points(), candidate=GOOD)


# --- a one-edge run stops once settled (no ngspice, then ngspice) ----------------------------------------

@pytest.mark.parametrize("sense, rises_first, rail", [("positive_unate", True, 1), ("positive_unate", False, 0),
                                                      ("negative_unate", True, 0), ("negative_unate", False, 1)])
def test_end_rail_by_sense_and_first_edge(sense, rises_first, rail):
    assert unseen.end_rail(sense, rises_first) == rail


def test_end_rail_of_no_sense_is_refused():
    with pytest.raises(CheckError, match="timing sense"):
        unseen.end_rail("non_unate", True)


def test_stop_condition_text():
    s = unseen.stop_when_settled(2.0, 1.8, 1.8, 0)
    assert s.startswith("stop when time < 1.999999998")
    assert "when v(in) > 1.7999982" in s and "when v(out) < 0.03564" in s
    s = unseen.stop_when_settled(2.0, 0.0, 1.8, 1)
    assert "when v(in) < 1.8e-06" in s and "when v(out) > 1.76436" in s


@pytest.mark.parametrize("t_stop, rail", [(0.0, 0), (float("inf"), 1), (1.0, 2)])
def test_stop_condition_refuses_a_bad_stop_time_or_rail(t_stop, rail):
    with pytest.raises(CheckError):
        unseen.stop_when_settled(t_stop, 1.8, 1.8, rail)


@pytest.mark.slow
def test_a_run_stopped_once_settled_gives_the_figures_of_a_run_to_its_stop_time(kit, extracted, tmp_path):
    """Every recorded point, one input edge, with the stop condition (the sense given) and without:
    the same figures to the last digit (ngspice's `stop when` adds no time point)."""
    fig = unseen.library_figures(kit.reference_liberty)
    for cell, rows in _by_cell().items():
        plain = _requests(rows, False)
        stopped = [unseen.RunRequest(r.related, r.out_pin, r.side, r.slew_s, r.load_F, r.open_pins, False, row["sense"])
                   for r, row in zip(plain, rows)]
        a = unseen.reference_runs(extracted(cell).rc_netlist, rows[0]["subckt"], plain, fig, tmp_path / f"{cell}_a",
                                  kit=kit, workers=2)
        b = unseen.reference_runs(extracted(cell).rc_netlist, rows[0]["subckt"], stopped, fig, tmp_path / f"{cell}_b",
                                  kit=kit, workers=2)
        assert a == b, cell
        decks = sorted((tmp_path / f"{cell}_b").rglob("unseen_ref.sp"))
        assert decks and all("stop when time <" in d.read_text() for d in decks)


@pytest.mark.slow
def test_a_run_given_the_wrong_sense_is_not_stopped_and_still_shows_its_own(kit, extracted, tmp_path):
    """A stop condition at the wrong rail never holds: the run goes to its stop time and shows the
    sense the cell has, which the gate then compares with the function's."""
    fig = unseen.library_figures(kit.reference_liberty)
    rows = [r for r in _by_cell()["inv_1"]][:1]
    r = _requests(rows, False)[0]
    wrong = unseen.RunRequest(r.related, r.out_pin, r.side, r.slew_s, r.load_F, r.open_pins, False, "positive_unate")
    run, = unseen.reference_runs(extracted("inv_1").rc_netlist, rows[0]["subckt"], [wrong], fig, tmp_path, kit=kit)
    assert run.sense == "negative_unate"
    plain, = unseen.reference_runs(extracted("inv_1").rc_netlist, rows[0]["subckt"], [r], fig, tmp_path / "p", kit=kit)
    assert run.values == pytest.approx(plain.values, rel=1e-6)
