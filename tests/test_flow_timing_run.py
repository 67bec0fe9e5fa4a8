"""The timing side of the main job (pohit.flow.run_timing: the stages of
pohit.stages.TIMING_STAGES) run for real on ngspice: a cell that misses the kit median is left
out of the written library and the library still passes its gates; the timed paths through the
cell stand in UNMET.md as not timed. The case is sky130_fd_sc_hd's
mux2i_4, on the committed known-miss list (pohit.known_misses.TIMING_KNOWN_MISSES) for the kit
median on its extracted netlist and on the kit's plain one, and on the paths mux2i_s_neg and
mux2i_s_pos (pohit.checks.path.PATHS).

Two runs of inv_1, nand2_1, clkbuf_8 and mux2i_4, on the paths the preflight chooses for them:
- "listed": the committed list: mux2i_4 is left out as a listed miss and every gate passes;
- "unlisted": the committed list less mux2i_4's kit_median_extracted entry: the same miss fails
  the kit median gate, whose failure line carries the measured median.

What the test makes cheaper than the job, and nothing else: mux2i_4's sweep on its extracted
netlist runs on the kit's grid without refinement (refine=False). The kit median compares only at
the kit's own points (pohit.checks.kit_tables), which the refinement does not change, and the cell
is left out of the written library in both runs, so its refined points are never written. The
written cells run as in the job (refined), and every gate runs on what is written. A subset of the
kit's grid is no cheaper way: the kit median gate refuses a written index without the kit's values
and the unseen points need six load values. The second run is made in the first's run folder
with its point store (pohit.spice.use_store), as a resumed job is: a deck it runs again is answered
from there. What each run wrote there (its candidate library, its plain-netlist library) is read
as soon as it ends. The store also reads from the stores tests/conftest.py's seed_points names (in
CI the fixed sample's, which runs these cells' decks too): a deck found there is answered with what
ngspice printed for it there, any other runs.
"""
import io
import re
import time
from types import SimpleNamespace

import pytest

from conftest import seed_points
from pohit import flow, limits, libread, spice
from pohit.checks import kit_tables
from pohit.known_misses import TIMING_KNOWN_MISSES
from pohit.liberty import library_name
from pohit.progress import Progress
from pohit.unmet import render

KIT, CORNER = "sky130A", "tt_025C_1v80"
CELLS = ["inv_1", "nand2_1", "clkbuf_8", "mux2i_4"]
MUX = "sky130_fd_sc_hd__mux2i_4"
LISTED_EXTRACTED = (KIT, CORNER, MUX, "kit_median_extracted")
GATES = ["the library holds every cell asked (5)", "OpenSTA reads the library (6.2)", "Yosys maps adder2 (6.3)",
         "kit median (9)", "output drive report", "unseen points (9)", "timed paths (9)",
         "kit median, plain netlists (9)"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory, kit, extracted):
    import pohit.timing.nldm as nldm
    from pohit.preflight import check

    root = tmp_path_factory.mktemp("timing_run")
    nets = {c: extracted(c) for c in CELLS}
    paths = check(KIT, CORNER, root / "unused", [], CELLS, 2).paths
    real = nldm.characterise_cell

    def sweep(kit, cell, netlist, run_dir, **kw):
        if cell == "mux2i_4" and kw.get("refine"):
            kw["refine"] = False                # the kit's grid only: see the module's docstring
        return real(kit, cell, netlist, run_dir, **kw)

    lists = {"listed": None,
             "unlisted": {k: v for k, v in TIMING_KNOWN_MISSES.items() if k != LISTED_EXTRACTED}}
    out = {}
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(nldm, "characterise_cell", sweep)
        spice.use_store(root / "points", seeds=seed_points())
        try:
            for name, known in lists.items():
                res, stream = flow.Outcome(), io.StringIO()
                out_dir, run_dir = root / name / "lib", root / "runs"
                out_dir.mkdir(parents=True)
                t, before = time.monotonic(), spice.counts()
                lib = flow.run_timing(kit, CELLS, out_dir, run_dir, nets, res, 2, paths=paths,
                                      progress=Progress(stream), known=known)
                after = spice.counts()
                lname = library_name(kit)
                out[name] = SimpleNamespace(
                    res=res, lib=lib, progress=stream.getvalue().splitlines(),
                    candidate=kit_tables.compare(run_dir / "candidate" / f"{lname}.lib", kit.reference_liberty),
                    plain=kit_tables.compare(run_dir / "plain" / f"{lname}.plain.lib"),
                    seconds=time.monotonic() - t, ngspice_run=after["run"] - before["run"],
                    ngspice_reused=after["reused"] - before["reused"])
                print(f"{name}: {out[name].seconds:.1f} s, {out[name].ngspice_run} ngspice processes run, "
                      f"{out[name].ngspice_reused} decks from the point store")
        finally:
            spice.use_store(None)
    return out


def _row(res, item):
    rows = [r for r in res.unmet if r.item == item]
    assert len(rows) == 1, (item, [r.item for r in res.unmet])
    return rows[0]


def _what(line):
    m = re.match(r"pohit: \[\s*\d+ s\] (.*?): \d+ ngspice points", line)
    assert m, line
    return m.group(1)


def test_a_listed_kit_median_miss_is_left_out_and_the_library_passes(runs, kit):
    r = runs["listed"]
    res = r.res
    # the written library: every cell asked but mux2i_4
    cells = [c.name for c in libread.parse(r.lib.read_text()).sub("cell")]
    assert sorted(cells) == sorted(kit.cell_name(c) for c in CELLS if c != "mux2i_4")
    # every gate ran, in order, and passed
    assert list(res.gates) == GATES
    assert res.failed == [], {g: res.gates[g]["detail"] for g in res.failed}
    assert "of them on the known-miss list: mux2i_4" in res.gates["the library holds every cell asked (5)"]["detail"]
    assert not res.internal and not res.incomplete
    # mux2i_4 stands in UNMET.md naming the list, with its measured median against the kit's
    lim = f"the specification's limit {limits.SPEC['kit_median_extracted'][0]:g}%"
    row = _row(res, "timing of mux2i_4")
    assert row.section == "5, 9 (kit_median_extracted)"
    assert lim in row.reason and "(on the known-miss list)" in row.reason and "NOT" not in row.reason
    st = r.candidate.per_cell[MUX]
    assert st.median > limits.KIT_MEDIAN_EXTRACTED
    m = re.match(r"median (\d+\.\d+)% over (\d+) entries, worst (\d+\.\d)% at (.+)$", row.measured)
    assert m, row.measured
    assert abs(float(m.group(1)) - 100 * st.median) <= 0.01 and int(m.group(2)) == st.n
    # the paths through mux2i_4 are not timed and say why; the others are timed
    for p in ("mux2i_s_neg", "mux2i_s_pos"):
        row = _row(res, f"timed path {p}")
        assert row.section == "9 (path_rel)"
        assert row.reason == (f"not timed: mux2i_4 is left out of the written library (its tables miss the kit "
                              f"median ({100 * st.median:.2f}%))")
    timed = res.gates["timed paths (9)"]["detail"]
    assert sorted(re.findall(r"(\w+) (rise|fall): STA", timed)) == sorted(
        (p, e) for p in ("chain", "inv_buf") for e in ("rise", "fall"))
    assert not any(r.item.startswith("timed path") and "mux2i" not in r.item for r in res.unmet)
    # the second Yosys design is not mapped: the written library holds none of its cells
    assert any(line.startswith("Yosys does not map mux_nor_aoi.v") for line in res.report)
    # progress: each cell's sweep, the unseen points of each cell kept, each gate after it ran
    want = ([f"timing sweeps {c} (cell {k} of 4)" for k, c in enumerate(CELLS, 1)]
            + [f"unseen points {c} (cell {k} of 4)" for k, c in enumerate(CELLS, 1) if c != "mux2i_4"]
            + GATES[1:-1]
            + [f"timing sweeps on the kit's plain netlist {c} (cell {k} of 4)" for k, c in enumerate(CELLS, 1)]
            + GATES[-1:])
    assert [_what(line) for line in r.progress] == want


def test_an_unlisted_kit_median_miss_fails_with_its_measured_median(runs):
    r = runs["unlisted"]
    res = r.res
    cells = [c.name for c in libread.parse(r.lib.read_text()).sub("cell")]
    assert MUX not in cells and len(cells) == 3
    g = res.gates["kit median (9)"]
    assert g["passed"] is False
    m = re.search(r"\bmux2i_4 tables (\d+\.\d+)%", g["detail"])
    assert m, g["detail"]
    st = r.candidate.per_cell[MUX]
    assert abs(float(m.group(1)) - 100 * st.median) <= 0.01, (g["detail"], st.median)
    row = _row(res, "timing of mux2i_4")
    assert "(NOT on the known-miss list: fails CI)" in row.reason
    assert abs(float(re.match(r"median (\d+\.\d+)%", row.measured).group(1)) - float(m.group(1))) <= 0.01
    # a path through a cell so left out cannot run: it is not listed as "not timed"
    assert not any(x.item.startswith("timed path") for x in res.unmet)
    assert res.gates["timed paths (9)"]["passed"] is False
    assert res.gates["the library holds every cell asked (5)"]["passed"] is False


def test_the_plain_netlist_miss_row_holds_reason_and_measured_in_their_columns(runs):
    """UNMET.md's row of a listed kit_median_plain miss (mux2i_4's tables on the kit's plain
    netlist, the committed list's entry): item, specification, reason (the limit and the list),
    measured (the plain library's figures) each in its own column."""
    r = runs["listed"]
    st = r.plain.per_cell[MUX]
    assert st.median > limits.KIT_MEDIAN_PLAIN
    item = "timing of mux2i_4 on the kit's plain netlist"
    lines = [line for line in render(r.res.unmet).splitlines() if line.startswith(f"| {item} |")]
    assert len(lines) == 1, lines
    cols = [c.strip() for c in lines[0].strip("|").split(" | ")]
    assert len(cols) == 4, cols
    got_item, section, reason, measured = cols
    assert (got_item, section) == (item, "9 (kit_median_plain)")
    assert f"the specification's limit {limits.SPEC['kit_median_plain'][0]:g}%" in reason
    assert "tables" in reason and "(on the known-miss list)" in reason and "NOT" not in reason
    m = re.fullmatch(r"median (\d+\.\d+)% over (\d+) entries, worst (\d+\.\d)% at (.+)", measured)
    assert m, measured
    assert abs(float(m.group(1)) - 100 * st.median) <= 0.01
    assert int(m.group(2)) == st.n
    assert abs(float(m.group(3)) - 100 * st.worst) <= 0.051 and m.group(4) == st.worst_where
    assert r.res.gates["kit median, plain netlists (9)"]["passed"] is True
