"""The fixed sample's comparison with the committed full run (pohit.checks.sample_figures, the
specification, section 6.1), and what the one place that names the sample holds
(pohit/ci_sample.py).

The comparison is run on a copy of the committed sample against the committed sample itself (no
difference), then with one figure planted in the copy, one kind at a time: each must show, and a
change outside the sampled cells must not.
"""
import json
import re
import shutil
from pathlib import Path

import pytest

from pohit import ci_sample
from pohit.checks import CheckError, path as pathmod
from pohit.checks.sample_figures import compare
from pohit.kit import load_kit
from pohit.set.characterise import cell_pins, vectors_by_state
from pohit.stages import sample as sample_stage

ROOT = Path(__file__).resolve().parents[1]
CI = ci_sample.CI
S = CI.part("sky130A")          # the sample's cells of sky130A (the ihp-sg13g2 part: tests/test_sample_sg13g2.py)
COMMITTED = ROOT / S.committed
UNMET = ROOT / CI.committed_unmet
LIB = "pohit_sky130_fd_sc_hd__tt_025C_1v80"
PATHS = [p.name for p in pathmod.paths_for([f"sky130_fd_sc_hd__{c}" for c in S.timing_cells])]


@pytest.fixture
def copy(tmp_path):
    d = tmp_path / "run"
    shutil.copytree(COMMITTED, d)
    shutil.copy(UNMET, tmp_path / "UNMET.md")
    return d


def _cmp(d, plain=S.plain_cells):
    return compare(d, d.parent / "UNMET.md", COMMITTED, UNMET, S.set_cells, S.timing_cells, PATHS, LIB,
                   plain_cells=plain)


def _edit(p: Path, old: str, new: str, count: int = 1):
    t = p.read_text()
    assert old in t, old
    p.write_text(t.replace(old, new, count))


def test_the_committed_sample_equals_itself(copy):
    assert _cmp(copy) == []


def test_a_set_json_figure(copy):
    p = copy / "sky130_fd_sc_hd__fa_1.set.json"
    d = json.loads(p.read_text())
    d["states"][3]["playback"]["w_direct_ps"][0] += 0.001
    p.write_text(json.dumps(d, indent=1))
    diffs = _cmp(copy)
    assert len(diffs) == 1 and "fa_1.set.json /states[3]/playback/w_direct_ps[0]" in diffs[0], diffs


def test_a_csv_table(copy):
    p = copy / "sky130_fd_sc_hd__nor3_2.Y_0.wq.csv"
    lines = p.read_text().splitlines()
    # five units of the first number's last printed digit: more than a host's rounding can move it
    lines[2] = re.sub(r"\d(?=[,\n]|$)", lambda m: str((int(m.group(0)) + 5) % 10), lines[2], count=1)
    p.write_text("\n".join(lines) + "\n")
    diffs = _cmp(copy)
    assert len(diffs) == 1 and "nor3_2.Y_0.wq.csv line 3" in diffs[0], diffs


def test_a_missing_csv_table(copy):
    (copy / "sky130_fd_sc_hd__fa_1.SUM_1.ppulse.csv").unlink()
    assert any("CSV tables" in d for d in _cmp(copy))


def test_a_liberty_value_of_a_sampled_cell_and_not_of_another(copy):
    p = copy / f"{LIB}.lib"
    t = p.read_text()
    cell = re.search(r"cell \(\"?sky130_fd_sc_hd__a2bb2oi_1\"?\)", t)
    assert cell, "the committed library holds a2bb2oi_1, which the sample does not run"
    i = t.index("values", cell.start())
    j = t.index(".", i) + 1
    p.write_text(t[:j] + str((int(t[j]) + 1) % 10) + t[j + 1:])
    assert _cmp(copy) == []                     # a2bb2oi_1 is not sampled
    t = p.read_text()
    i = t.index("values", re.search(r"cell \(\"?sky130_fd_sc_hd__fa_1\"?\)", t).start())
    j = t.index(".", i) + 1
    p.write_text(t[:j] + str((int(t[j]) + 1) % 10) + t[j + 1:])
    diffs = _cmp(copy)
    assert len(diffs) == 1 and diffs[0].startswith(f"{LIB}.lib cell fa_1 line"), diffs


def test_a_cell_written_in_one_and_left_out_of_the_other(copy):
    p = copy / f"{LIB}.lib"
    t = p.read_text()
    t2 = re.sub(r'cell \("?sky130_fd_sc_hd__clkbuf_8"?\)', 'cell ("sky130_fd_sc_hd__clkbuf_9")', t)
    assert t2 != t
    p.write_text(t2)
    assert any("clkbuf_8: absent (committed written)" in d for d in _cmp(copy))


@pytest.mark.parametrize("section, row_start", [
    ("Kit median (the specification, section 9, kit_median_extracted)", "| cell sky130_fd_sc_hd__nand2_1 |"),
    ("Kit median on the kit's plain netlists", "| pin capacitance of sky130_fd_sc_hd__nor3_2 |"),
    ("Timed paths", "| inv_buf |"),
    ("Unseen points", "| clkbuf_8 |"),
    ("Timing groups and side vectors", "| fa_1 | A->SUM negative_unate |"),
    ("Output drive against the kit's tables", "| inv_1 A->Y"),
    ("Pohit's speed-up on each SET state", "| nor3_2 | Y=0 |"),
    ("SET of fa_1", "| COUT=1 |"),
])
def test_a_report_row_of_a_sampled_cell(copy, section, row_start):
    p = copy / "report.md"
    t = p.read_text()
    s = t.index(f"## {section}")
    i = t.index(row_start, s)
    end = t.index("\n", i)
    row = t[i:end]
    k = max(row.rfind(ch) for ch in "0123456789")
    assert k > 0, row
    # five units of the row's last printed digit: more than a host's rounding can move a number
    p.write_text(t[:i] + row[:k] + str((int(row[k]) + 5) % 10) + row[k + 1:] + t[end:])
    diffs = _cmp(copy)
    assert len(diffs) == 1 and "report.md" in diffs[0], diffs


def test_plain_netlist_rows_only_of_the_cells_run_on_them(copy):
    p = copy / "report.md"
    t = p.read_text()
    s = t.index("## Kit median on the kit's plain netlists")
    i = t.index("| pin capacitance of sky130_fd_sc_hd__fa_1 |", s)
    row = t[i:t.index("\n", i)]
    moved = row.replace("| 9 | 42.63 |", "| 9 | 52.63 |")
    assert moved != row
    p.write_text(t.replace(row, moved, 1))
    assert _cmp(copy) == []                      # fa_1 does not run on its plain netlist in the sample
    assert any("pin capacitance of sky130_fd_sc_hd__fa_1" in d for d in _cmp(copy, plain=S.plain_cells + ("fa_1",)))


def test_library_wide_rows_are_not_compared(copy):
    p = copy / "report.md"
    t = p.read_text()
    i = t.index("| library |", t.index("## Kit median (the specification, section 9, kit_median_extracted)"))
    p.write_text(t[:i] + "| library | 1 | 99.99 | 99.99 | x | pass |" + t[t.index("\n", i):])
    assert _cmp(copy) == []


def test_unmet_rows_both_ways(copy):
    """Rows naming a sampled cell are compared both ways; fa_1's row on its plain netlist only when
    the sample runs fa_1 there (the fixed sample does not, plain_cells)."""
    assert "fa_1" in S.timing_cells and "fa_1" not in S.plain_cells
    u = copy.parent / "UNMET.md"
    item = "| timing of fa_1 on the kit's plain netlist |"
    rows = [l for l in u.read_text().splitlines() if l.startswith(item)]
    assert rows, "the committed UNMET.md lists fa_1's listed miss on its plain netlist"
    _edit(u, rows[0] + "\n", "")
    assert _cmp(copy) == []                                   # not run on its plain netlist: not compared
    diffs = _cmp(copy, plain=S.plain_cells + ("fa_1",))
    assert any(d.startswith("UNMET.md row only in the committed run: timing of fa_1 on") for d in diffs), diffs
    _edit(u, "| timing of sg13g2_stdcell |", "| timing of fa_1 |")
    assert any(d.startswith("UNMET.md row only in this run: timing of fa_1 |") for d in _cmp(copy))
    # a row of a cell the sample does not run (mux2i_4's) is not compared
    rows = [l for l in u.read_text().splitlines() if l.startswith("| timing of mux2i_4 |")]
    assert rows and "mux2i_4" not in S.timing_cells
    _edit(u, rows[0] + "\n", "")
    assert not any("mux2i_4" in d for d in _cmp(copy))


def test_a_missing_error_histogram_of_a_sampled_cell_is_a_difference(copy):
    (copy / "sky130_fd_sc_hd__fa_1.set_errors.png").unlink()
    assert _cmp(copy) == ["sky130_fd_sc_hd__fa_1.set_errors.png: absent (committed written)"]


@pytest.mark.parametrize("name", ["report.md", "set_ranking.csv", f"{LIB}.lib", "sky130_fd_sc_hd__nor3_2.set.json"])
def test_a_missing_file_cannot_pass(copy, name):
    (copy / name).unlink()
    with pytest.raises(CheckError, match="is missing"):
        _cmp(copy)


@pytest.mark.parametrize("side", ["run", "committed"])
def test_a_garbled_set_json_cannot_pass(copy, tmp_path, side):
    """A set.json that is not JSON, in this run or in the committed sample, is a CheckError."""
    name = "sky130_fd_sc_hd__fa_1.set.json"
    if side == "run":
        p = copy / name
        p.write_text(p.read_text()[:-300])
        with pytest.raises(CheckError, match="is not JSON"):
            _cmp(copy)
    else:
        committed = tmp_path / "committed"
        shutil.copytree(COMMITTED, committed)
        p = committed / name
        p.write_text(p.read_text()[:-300])
        with pytest.raises(CheckError, match="is not JSON"):
            compare(copy, copy.parent / "UNMET.md", committed, UNMET, S.set_cells, S.timing_cells, PATHS, LIB)


def test_a_missing_report_section_is_a_difference(copy):
    p = copy / "report.md"
    _edit(p, "## SET of nor3_2 (the specification, section 3)", "## SET of nor3_9 (the specification, section 3)")
    assert any("no section 'SET of nor3_2'" in d for d in _cmp(copy))



# --- byte for byte where the sample writes the same file, and the sampled cells' own checks ---------
def test_a_set_json_of_the_same_figures_in_other_bytes(copy):
    p = copy / "sky130_fd_sc_hd__nor3_2.set.json"
    p.write_text(json.dumps(json.loads(p.read_text()), indent=2))
    diffs = _cmp(copy)
    assert len(diffs) == 1 and diffs[0].startswith("sky130_fd_sc_hd__nor3_2.set.json line 2"), diffs


def test_a_csv_table_with_other_line_ends(copy):
    p = copy / "sky130_fd_sc_hd__fa_1.COUT_0.ppulse.csv"
    b = p.read_bytes()
    p.write_bytes(b.replace(b"\r\n", b"\n") if b"\r\n" in b else b.replace(b"\n", b"\r\n"))
    diffs = _cmp(copy)
    assert len(diffs) == 1 and "fa_1.COUT_0.ppulse.csv" in diffs[0] and "other line ends" in diffs[0], diffs


def test_the_error_histogram_byte_for_byte(copy):
    p = copy / "sky130_fd_sc_hd__fa_1.set_errors.png"
    b = bytearray(p.read_bytes())
    b[len(b) // 2] ^= 1
    p.write_bytes(bytes(b))
    diffs = _cmp(copy)
    assert len(diffs) == 1 and diffs[0].startswith("sky130_fd_sc_hd__fa_1.set_errors.png:"), diffs
    p.unlink()
    assert _cmp(copy) == ["sky130_fd_sc_hd__fa_1.set_errors.png: absent (committed written)"]
    (copy / "sky130_fd_sc_hd__a2bb2oi_1.set_errors.png").unlink()      # not a sampled SET cell
    assert len(_cmp(copy)) == 1


def test_the_liberty_header(copy):
    p = copy / f"{LIB}.lib"
    _edit(p, "    nom_temperature : 25.0000000000;", "    nom_temperature : 26.0000000000;")
    diffs = _cmp(copy)
    assert len(diffs) == 1 and diffs[0].startswith(f"{LIB}.lib header: line ") and "nom_temperature" in diffs[0], diffs


def test_the_liberty_header_takes_the_templates_and_defines_of_the_cells_written(copy):
    """The sample writes fewer cells: a template or define() line fewer is no difference; one the
    committed library has not is."""
    p = copy / f"{LIB}.lib"
    t = p.read_text()
    t2 = re.sub(r'    lu_table_template \("del_1_8_7"\) \{\n.*?\n    \}\n', "", t, count=1, flags=re.S)
    assert t2 != t
    p.write_text(t2.replace("    define (set_ser_per_s, cell, float);\n", ""))
    assert _cmp(copy) == []
    _edit(p, '    lu_table_template ("del_1_7_7") {', '    lu_table_template ("del_1_7_6") {')
    diffs = _cmp(copy)
    assert diffs == [f'{LIB}.lib header: table template not in the committed library: lu_table_template ("del_1_7_6") {{'], diffs


@pytest.mark.parametrize("gate", ["SET Qcrit agreement nor3_2 (3.5)", "LVS clkbuf_8",
                                  "DC transfer nand2_1: simulation netlist against the kit's netlist"])
def test_a_sampled_cells_own_check_in_the_report_and_the_summary(copy, gate):
    p = copy / "report.md"
    t = p.read_text()
    i = t.index(f"| {gate} | pass | ")
    p.write_text(t[:i] + t[i:].replace(" | pass | ", " | FAIL | ", 1))
    diffs = _cmp(copy)
    assert len(diffs) == 1 and diffs[0].startswith(f"report.md checks {gate!r}"), diffs
    p.write_text(t)
    q = copy / "summary.json"
    d = json.loads(q.read_text())
    d["gates"][gate]["detail"] += " (edited)"
    q.write_text(json.dumps(d, indent=1))
    diffs = _cmp(copy)
    assert len(diffs) == 1 and diffs[0].startswith(f"summary.json gates {gate!r}"), diffs
    del d["gates"][gate]
    q.write_text(json.dumps(d, indent=1))
    assert _cmp(copy) == [f"summary.json gates {gate!r}: None (committed {json.loads((COMMITTED / 'summary.json').read_text())['gates'][gate]})"]


@pytest.mark.parametrize("gate", ["kit median (9)", "SET Qcrit agreement a2bb2oi_1 (3.5)", "LVS a2bb2oi_1",
                                  "Yosys maps mux_nor_aoi with nor3_2 or a2bb2oi_1 (6.3)"])
def test_a_library_check_or_another_cells_is_not_compared(copy, gate):
    q = copy / "summary.json"
    d = json.loads(q.read_text())
    d["gates"][gate]["detail"] += " (edited)"
    q.write_text(json.dumps(d, indent=1))
    assert _cmp(copy) == []


def test_the_points_run_per_cell_but_their_wall_time(copy):
    p = copy / "report.md"
    t = p.read_text()
    row = re.search(r"^\| fa_1 \| (\d+) \| (\d+) \| [^|]+ \| ([0-9.]+) \|$", t, re.M)
    assert row, "the committed report has the points run per cell"
    p.write_text(t[:row.start(3)] + "1.0" + t[row.end(3):])
    assert _cmp(copy) == []
    p.write_text(t[:row.start(1)] + str(int(row.group(1)) + 1) + t[row.end(1):])
    diffs = _cmp(copy)
    assert len(diffs) == 1 and diffs[0].startswith("report.md Timing groups and side vectors: fa_1:"), diffs


def test_the_second_kits_side_by_side_columns(tmp_path):
    """The ihp-sg13g2 part (inv_1): its columns of the two kits' table are compared; sky130A's
    half of the row is not (it depends on which sky130A cells ran)."""
    sg = CI.part("ihp-sg13g2")
    kit = load_kit(sg.kit, sg.corner)
    run = tmp_path / "run"
    shutil.copytree(ROOT / sg.committed, run)
    shutil.copy(UNMET, tmp_path / "UNMET.md")

    def cmp():
        return compare(run, tmp_path / "UNMET.md", ROOT / sg.committed, UNMET, sg.set_cells, sg.timing_cells, [],
                       "pohit_sg13g2_stdcell__typ_1p20V_25C", cell_prefix=kit.spec.cell_prefix, label=kit.label)
    assert cmp() == []
    p = run / "set_side_by_side.csv"
    lines = p.read_text().splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("inv_1,"))
    f = lines[k].split(",")
    f[1] = "40.625"                                   # sky130_least_qcrit_fC of sky130A's inv_1
    lines[k] = ",".join(f)
    p.write_text("\n".join(lines) + "\n")
    assert cmp() == []
    f[6] = "64.250"                                   # sg13g2_least_qcrit_fC of sg13g2_inv_1
    lines[k] = ",".join(f)
    p.write_text("\n".join(lines) + "\n")
    diffs = cmp()
    assert len(diffs) == 1 and diffs[0].startswith("set_side_by_side.csv inv_1:") and "64.250" in diffs[0], diffs

# --- what the sample holds (the specification, section 6.1) ----------------------------------------
def test_the_sample_holds_every_kind_the_issue_names():
    kit = load_kit(S.kit, S.corner)
    assert (S.kit, S.corner) == ("sky130A", "tt_025C_1v80")
    # nor3_2 Y=0: many vectors, their Qcrit spread beyond qcrit_agreement (the search over vectors
    # no longer bisects them all, so the spread is that of the recorded full search)
    assert "nor3_2" in S.set_cells
    assert len(vectors_by_state(cell_pins(kit, "nor3_2"), "Y")[0]) == 7
    full = json.loads((Path(__file__).parent / "cases" / "set_qcrit_by_vector_full.json").read_text())["states"]
    y0, = [s for s in full if (s["cell"], s["pin"], s["state"]) == ("sky130_fd_sc_hd__nor3_2", "Y", 0)]
    qs = [e["qcrit_fC"] for e in y0["qcrit_by_vector_fC"]]
    assert max(qs) - min(qs) > 0.2
    # a cell of two outputs
    assert "fa_1" in S.set_cells and cell_pins(kit, "fa_1").outputs == ("COUT", "SUM")
    # a non-unate group and a refined grid among the sampled timing cells (the committed report)
    rep = (COMMITTED / "report.md").read_text()
    assert "| fa_1 | A->SUM positive_unate |" in rep and "| fa_1 | A->SUM negative_unate |" in rep
    refined = re.findall(r"^\| (\w+) \| \S+ \S+ \| 7x7 \| (\d+)x(\d+) \|", rep, re.M)
    assert any(c in S.timing_cells and (int(a), int(b)) != (7, 7) for c, a, b in refined)
    # every kind of timed path the full run times (the paths through mux2i_4, which the full run
    # leaves out of its library as a listed miss, it lists as not timed), the one that catches fault
    # 7.6 (inv_buf) among them
    timed = {p.name for p in pathmod.PATHS if not any("mux2i_4" in c.cell for c in p.cells)}
    assert set(PATHS) == timed and "inv_buf" in PATHS
    unmet = UNMET.read_text()
    for p in pathmod.PATHS:
        if p.name not in timed:
            assert f"| timed path {p.name} | 9 (path_rel) | not timed: mux2i_4 is left out" in unmet
    # the three cells Yosys and OpenSTA need
    assert {"inv_1", "nand2_1", "clkbuf_8"} <= set(S.timing_cells)


def test_ci_runs_the_sample_and_prints_it():
    ci = (ROOT / ".ci" / "run").read_text()
    assert "pohit sample ci" in ci and "--sample ci" in ci


# --- the gate in the main job (pohit.stages.sample.sample_gate) --------------------------------------
def _plan():
    from types import SimpleNamespace
    return SimpleNamespace(set_cells=list(S.set_cells), timing_cells=list(S.timing_cells), plain=tuple(S.plain_cells),
                           paths=[SimpleNamespace(name=n) for n in PATHS], kit=load_kit("sky130A", "tt_025C_1v80"))


def test_sample_gate_passes_on_equal_figures_and_fails_on_one_moved(copy):
    from pohit import flow
    res = flow.Outcome()
    sample_stage.sample_gate(res, CI, S, copy, copy.parent, _plan())
    assert res.gates[sample_stage.SAMPLE_GATE]["passed"] is True, res.gates
    p = copy / "sky130_fd_sc_hd__nor3_2.set.json"
    d = json.loads(p.read_text())
    d["states"][0]["qcrit_fC"] += 0.125
    p.write_text(json.dumps(d, indent=1))
    res = flow.Outcome()
    sample_stage.sample_gate(res, CI, S, copy, copy.parent, _plan())
    g = res.gates[sample_stage.SAMPLE_GATE]
    assert g["passed"] is False and "nor3_2.set.json /states[0]/qcrit_fC" in g["detail"]
    assert not res.internal


def test_sample_gate_fails_on_a_garbled_file_without_an_internal_error(copy):
    from pohit import flow
    p = copy / "sky130_fd_sc_hd__fa_1.set.json"
    p.write_text(p.read_text()[:-300])
    res = flow.Outcome()
    sample_stage.sample_gate(res, CI, S, copy, copy.parent, _plan())
    g = res.gates[sample_stage.SAMPLE_GATE]
    assert g["passed"] is False and "is not JSON" in g["detail"]
    assert not res.internal
