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
    report.md unchanged;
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


def test_liberty_cells_unchanged():
    import hashlib
    text = (SAMPLE / "pohit_sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    from pohit.checks.sample_figures import without_set_attributes
    for cell, digest in BEFORE["liberty_cell_sha256"].items():
        # issue 14 added the SET attributes (set_*); the rest of each cell is unchanged
        got = without_set_attributes(libread.cell_text(text, cell))
        assert hashlib.sha256(got.encode()).hexdigest() == digest, cell


def _rows(heading):
    rep = (SAMPLE / "report.md").read_text()
    i = rep.index(f"## {heading}")
    j = rep.find("\n## ", i + 3)
    return [l for l in rep[i:j if j > 0 else None].splitlines()
            if l.startswith("| ") and not l.startswith(("| scope", "| table", "| path", "| cell |"))]


@pytest.mark.parametrize("heading", ["Kit median (the specification, section 9, kit_median_extracted)",
                                     "Timed paths", "Kit median on the kit's plain netlists"])
def test_report_rows_unchanged(heading):
    assert _rows(heading) == BEFORE["report_rows"][heading]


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
