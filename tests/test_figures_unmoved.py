"""Issue 13's cheaper runs move no written figure by more than a tenth of its bound.

tests/cases/figures_before_issue13.json holds the figures of the main job at 4c130fb, before the changes
(the search over vectors without bisecting each, the playback's reference decks stopped at
1.4 ns, the unseen reference runs batched with one settling edge); the committed sample, made
again by the main job after them, is compared with it here:
  - each SET state's Qcrit and finer-bisection Qcrit within a tenth of qcrit_agreement;
  - the playback's direct W at each unseen charge of the record within a tenth of
    limits.unseen_bound(W) (issue 14 added one charge below Qmax, which the record has not), and
    the written model's worst error likewise;
  - each written Liberty cell unchanged (its text, less issue 14's SET attributes), and the kit median and timed paths' rows of
    report.md unchanged. Since the grid refinement probes the cells its splits make (issue 29), the
    written grids hold more points: each table holds every point of the library before that change
    (tests/cases/liberty_tables_before_issue29.json, which names it) with the same value, and the
    rest of each cell is unchanged; the timed paths' ngspice figures are unchanged, and OpenSTA's,
    which interpolate in the refined tables, within a tenth of path_rel of theirs before;
  - the unseen points' worst reference value per table type within a tenth of its bound.
"""
import json
from pathlib import Path

import pytest

from pohit import libread, limits
from pohit.checks import playback as pbk

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "samples" / "sky130_fd_sc_hd" / "tt_025C_1v80"
BEFORE = json.loads((Path(__file__).parent / "cases" / "figures_before_issue13.json").read_text())
TENTH = 0.1


def _state(cell, pin, state):
    doc = json.loads((SAMPLE / f"{cell}.set.json").read_text())
    s, = [s for s in doc["states"] if (s["pin"], s["state"]) == (pin, state)]
    return s


@pytest.mark.parametrize("rec", BEFORE["set"], ids=lambda r: f"{r['cell'].split('__')[1]}-{r['pin']}{r['state']}")
def test_set_figures(rec):
    s = _state(rec["cell"], rec["pin"], rec["state"])
    lim = TENTH * limits.QCRIT_AGREEMENT_FC
    assert abs(s["qcrit_fC"] - rec["qcrit_fC"]) <= lim
    assert abs(s["qcrit_fine_fC"] - rec["qcrit_fine_fC"]) <= lim
    pb = s["playback"]
    # issue 14 added one charge below Qmax (pohit.checks.playback.END_OFFSETS_FC); every charge of
    # the record is still played back
    now = dict(zip(pb["unseen_fC"], pb["w_direct_ps"]))
    assert set(rec["unseen_fC"]) <= set(now)
    assert len(now) - len(rec["unseen_fC"]) == len(pbk.END_OFFSETS_FC)
    for q, b in zip(rec["unseen_fC"], rec["w_direct_ps"]):
        a = now[q]
        assert abs(a - b) * 1e-12 <= TENTH * limits.unseen_bound(b * 1e-12), (q, a, b)
    bound = limits.unseen_bound(0.0) * 1e12
    assert abs(pb["by_model"]["written"]["worst_error_ps"] - rec["written_worst_error_ps"]) <= TENTH * bound


BEFORE_29 = json.loads((Path(__file__).parent / "cases" / "liberty_tables_before_issue29.json").read_text())


def test_liberty_cells_hold_every_earlier_point_unmoved():
    """Every table of the library before issue 29's refinement, at every one of its index points,
    has the same value in the committed library (whose grids only add points), and the rest of each
    cell (pins, functions, areas, capacitances; its SET attributes apart) is the same text."""
    import hashlib
    import sys
    sys.path.insert(0, str(Path(__file__).parent / "cases"))
    from liberty_tables_before_issue29_make import without_tables
    text = (SAMPLE / "pohit_sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    assert set(BEFORE_29["cells"]) == set(BEFORE["liberty_cell_sha256"])
    for cell, rec in BEFORE_29["cells"].items():
        ct = libread.cell_text(text, cell)
        assert hashlib.sha256(without_tables(ct).encode()).hexdigest() == rec["rest_sha256"], cell
        group = libread.parse(ct)
        for g in rec["groups"]:
            now = libread.arc_tables(group, g["out_pin"], g["related_pin"], g["timing_sense"])
            i1, i2 = list(now["cell_rise"].index_1), list(now["cell_rise"].index_2)
            rows, cols = [i1.index(x) for x in g["index_1"]], [i2.index(y) for y in g["index_2"]]
            for k, values in g["values"].items():
                got = now[k].values[rows][:, cols].tolist()
                assert got == values, (cell, g["related_pin"], g["out_pin"], g["timing_sense"], k)


def _rows(heading):
    rep = (SAMPLE / "report.md").read_text()
    i = rep.index(f"## {heading}")
    j = rep.find("\n## ", i + 3)
    return [l for l in rep[i:j if j > 0 else None].splitlines()
            if l.startswith("| ") and not l.startswith(("| scope", "| table", "| path", "| cell |"))]


@pytest.mark.parametrize("heading", ["Kit median (the specification, section 9, kit_median_extracted)",
                                     "Kit median on the kit's plain netlists"])
def test_report_rows_unchanged(heading):
    assert _rows(heading) == BEFORE["report_rows"][heading]


def test_timed_paths_ngspice_unchanged_and_sta_within_a_tenth_of_path_rel():
    """The paths' reference runs are the same; OpenSTA interpolates in the refined tables, so its
    delay may move, by at most a tenth of path_rel of the ngspice delay."""
    now, was = _rows("Timed paths"), BEFORE["report_rows"]["Timed paths"]
    assert len(now) == len(was)
    for a, b in zip(now, was):
        ca, cb = [c.strip() for c in a.split("|")[1:-1]], [c.strip() for c in b.split("|")[1:-1]]
        assert ca[:3] == cb[:3] and ca[4] == cb[4], (a, b)              # path, side inputs, edge; ngspice
        assert abs(float(ca[3]) - float(cb[3])) <= TENTH * limits.PATH_REL * float(cb[4]), (a, b)


def test_unseen_worst_per_table_within_a_tenth_of_its_bound():
    now = {r.split("|")[1].strip(): [c.strip() for c in r.split("|")[1:-1]] for r in _rows("Unseen points")
           if r.split("|")[1].strip() in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for r in BEFORE["report_rows"]["Unseen points"]:
        c = [x.strip() for x in r.split("|")[1:-1]]
        n = now[c[0]]
        if n[1] == c[1]:                          # the same worst point: its reference value
            assert abs(float(n[3]) - float(c[3])) <= TENTH * float(c[5]), (n, c)
        else:                                     # another point became the worst: its error within the bound
            assert float(n[4]) <= float(n[5]), n
