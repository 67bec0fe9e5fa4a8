"""Yosys maps a small design with the whole seven-cell library (the specification, sections 5 and 6.3).

tests/cases/synthetic_seven.lib holds the seven cells of the written library with made-up tables
and the layouts' areas (tests/cases/make_synthetic.py). The design yosys.DESIGN_SIX must map onto
at least one of nor3_2, a2bb2oi_1 and mux2i_4 and be proved equal to its mapping; a library that
lacks those cells must fail map_check with must_use, even though abc maps the design onto the
remaining cells.
"""
import os
import re

import pytest

from checks_support import CASES, INV, NAND, BUF, without_cell, write
from pohit import libread
from pohit.checks import CheckError, CheckFailed, opensta, yosys

SEVEN = CASES / "synthetic_seven.lib"
NOR3, A2BB, MUX, FA = ("sky130_fd_sc_hd__nor3_2", "sky130_fd_sc_hd__a2bb2oi_1",
                       "sky130_fd_sc_hd__mux2i_4", "sky130_fd_sc_hd__fa_1")
SEVEN_CELLS = (INV, NAND, BUF, NOR3, A2BB, MUX, FA)


@pytest.fixture(scope="module")
def full_map(tmp_path_factory):
    """map_check of DESIGN_SIX on the seven-cell library, with its must_use, run once."""
    run = tmp_path_factory.mktemp("seven_full")
    return yosys.map_check(SEVEN, yosys.DESIGN_SIX, run, must_use=yosys.DESIGN_SIX_MUST_USE)


def lacking(tmp_path, cells, name):
    text = SEVEN.read_text()
    for c in cells:
        text = without_cell(text, c)
    lib = write(tmp_path, name, text.replace("pohit_synthetic_seven", name.replace(".", "_")))
    assert set(yosys.library_cells(lib)) == set(SEVEN_CELLS) - set(cells)
    return lib


# --- the library file itself ------------------------------------------------------------------

def test_seven_library_has_the_seven_cells_and_their_shapes():
    lib = libread.parse(SEVEN.read_text())
    cells = {c.name: c for c in lib.sub("cell")}
    assert set(cells) == set(SEVEN_CELLS)
    for c in cells.values():
        assert {p.name for p in c.sub("pg_pin")} == {"VGND", "VNB", "VPB", "VPWR"}
        for p in c.sub("pin"):
            if p.attrs.get("direction") == "input":
                assert float(p.attrs["capacitance"]) > 0
    assert [p.name for p in cells[FA].sub("pin") if p.attrs.get("direction") == "output"] == ["COUT", "SUM"]

    def groups(cell, out):
        pin = [p for p in cells[cell].sub("pin") if p.name == out][0]
        return [(t.attrs["related_pin"], t.attrs["timing_sense"]) for t in pin.sub("timing")]

    both = ["positive_unate", "negative_unate"]
    assert groups(MUX, "Y") == [("A0", "negative_unate"), ("A1", "negative_unate"),
                                ("S", both[0]), ("S", both[1])]
    assert groups(FA, "SUM") == [(p, s) for p in ("A", "B", "CIN") for s in both]
    assert groups(FA, "COUT") == [(p, "positive_unate") for p in ("A", "B", "CIN")]
    assert groups(A2BB, "Y") == [("A1_N", "positive_unate"), ("A2_N", "positive_unate"),
                                 ("B1", "negative_unate"), ("B2", "negative_unate")]


def test_seven_library_areas_are_the_layouts(kit):
    from pohit.timing.nldm import cell_area_um2
    lib = libread.parse(SEVEN.read_text())
    for c in lib.sub("cell"):
        base = c.name.split("__", 1)[1]
        assert float(c.attrs["area"]) == pytest.approx(cell_area_um2(kit, base), abs=5e-5), base


def test_opensta_reads_the_seven_library_with_no_warning(tmp_path):
    got = opensta.read_check([SEVEN], tmp_path, required_cells=SEVEN_CELLS)
    assert got[0].library == "pohit_synthetic_seven"
    assert set(got[0].cells) == set(SEVEN_CELLS)


# --- (a) the design maps, is proved equal, and uses the cells it exercises ---------------------

def test_design_six_maps_onto_the_seven_library(full_map):
    r = full_map
    # measured with this library: 4 mux2i_4, 4 nor3_2, 4 nand2_1, 1 a2bb2oi_1
    assert r.must_use_used == tuple(sorted((NOR3, A2BB, MUX)))
    assert r.cells[MUX] == 4 and r.cells[NOR3] == 4 and r.cells[A2BB] == 1
    assert NAND in r.two_input_cells
    assert FA not in r.cells        # abc leaves the two-output cell out
    assert any("multi-output" in w and FA in w for w in r.warnings)
    assert r.area == pytest.approx(sum(n * {NAND: 3.7536, INV: 3.7536, NOR3: 10.0096, A2BB: 8.7584,
                                            MUX: 22.5216}[c] for c, n in r.cells.items()), abs=1e-3)
    text = r.mapped_verilog.read_text()
    for c in r.must_use_used:
        assert c in text


def test_must_use_takes_base_names(full_map, tmp_path):
    r = yosys.map_check(SEVEN, yosys.DESIGN_SIX, tmp_path, must_use=("mux2i_4",))
    assert r.must_use_used == (MUX,)
    assert r.cells == full_map.cells


# --- (b) a library lacking the cells the design needs fails -----------------------------------

MUST_FAIL = r"uses none of the cells it must use"


def test_library_without_the_three_cells_fails(tmp_path):
    lib = lacking(tmp_path, (NOR3, A2BB, MUX), "no_three.lib")
    # abc still maps the design onto the cells left; only must_use catches it
    r = yosys.map_check(lib, yosys.DESIGN_SIX, tmp_path / "plain")
    assert not {NOR3, A2BB, MUX} & set(r.cells)
    with pytest.raises(CheckError, match=MUST_FAIL + r".*not in the library") as e:
        yosys.map_check(lib, yosys.DESIGN_SIX, tmp_path / "run", must_use=yosys.DESIGN_SIX_MUST_USE)
    for c in (NOR3, A2BB, MUX):
        assert c in str(e.value)


def test_library_without_the_cells_abc_used_fails(full_map, tmp_path):
    used = full_map.must_use_used
    assert used
    lib = lacking(tmp_path, used, "no_used.lib")
    with pytest.raises(CheckError, match=MUST_FAIL):
        yosys.map_check(lib, yosys.DESIGN_SIX, tmp_path / "run", must_use=yosys.DESIGN_SIX_MUST_USE)


@pytest.mark.parametrize("gone", [NOR3, A2BB, MUX])
def test_library_without_one_cell_fails_when_it_alone_is_required(tmp_path, gone):
    lib = lacking(tmp_path, (gone,), "no_one.lib")
    with pytest.raises(CheckError, match=MUST_FAIL + r".*not in the library: \['" + re.escape(gone)):
        yosys.map_check(lib, yosys.DESIGN_SIX, tmp_path / "run", must_use=(gone,))


def test_judge_must_use():
    lib = {c: 2 for c in SEVEN_CELLS}
    assert yosys.judge_must_use({NAND: 2, MUX: 1}, lib, ("nor3_2", MUX)) == (MUX,)
    assert yosys.judge_must_use({NAND: 2}, lib, ()) == ()
    with pytest.raises(CheckError, match=MUST_FAIL):
        yosys.judge_must_use({NAND: 2, INV: 1}, lib, yosys.DESIGN_SIX_MUST_USE)
    with pytest.raises(CheckError, match=MUST_FAIL):
        yosys.judge_must_use({NAND: 2, MUX: 0}, lib, ("mux2i_4",))
    # a base name matches the part after the library's "__" only, not any ending
    with pytest.raises(CheckError, match=MUST_FAIL):
        yosys.judge_must_use({"sky130_fd_sc_hd__clkinv_1": 1}, lib, ("inv_1",))
    with pytest.raises(CheckError, match="not a cell name"):
        yosys.judge_must_use({NAND: 2}, lib, ("",))


# --- (c) must_use with a garbled or absent library ----------------------------------------------

def test_must_use_with_a_garbled_library_fails(tmp_path):
    text = SEVEN.read_text()
    lib = write(tmp_path, "cut.lib", text[: len(text) // 2])
    with pytest.raises(CheckFailed, match="Pohit's Liberty reader cannot read it"):
        yosys.map_check(lib, yosys.DESIGN_SIX, tmp_path / "run", must_use=yosys.DESIGN_SIX_MUST_USE)


def test_must_use_with_an_absent_or_empty_library_fails(tmp_path):
    with pytest.raises(CheckFailed, match="missing"):
        yosys.map_check(tmp_path / "none.lib", yosys.DESIGN_SIX, tmp_path / "run",
                        must_use=yosys.DESIGN_SIX_MUST_USE)
    empty = write(tmp_path, "empty.lib", "")
    with pytest.raises(CheckFailed, match="empty"):
        yosys.map_check(empty, yosys.DESIGN_SIX, tmp_path / "run", must_use=yosys.DESIGN_SIX_MUST_USE)


def test_must_use_with_a_library_of_no_cells_fails(tmp_path):
    text = SEVEN.read_text()
    for c in SEVEN_CELLS:
        text = without_cell(text, c)
    lib = write(tmp_path, "nocells.lib", text)
    with pytest.raises(CheckError, match="no cells"):
        yosys.map_check(lib, yosys.DESIGN_SIX, tmp_path / "run", must_use=yosys.DESIGN_SIX_MUST_USE)


# --- (d) the adder still maps onto the seven-cell library ---------------------------------------

def test_adder2_maps_onto_the_seven_library(tmp_path):
    r = yosys.map_check(SEVEN, yosys.ADDER2, tmp_path)
    assert NAND in r.two_input_cells
    assert set(r.cells) <= set(SEVEN_CELLS) - {FA}
    assert r.must_use_used == ()
    assert r.area > 0


def test_library_rewritten_at_the_same_path_is_mapped_afresh(tmp_path):
    """Yosys caches the library it converts for abc by path; map_check hands abc a copy named by
    the content, so a library rewritten at once at the same path is not mapped with the old cells."""
    lib = write(tmp_path, "same.lib", SEVEN.read_text())
    first = yosys.map_check(lib, yosys.DESIGN_SIX, tmp_path / "run")
    assert MUX in first.cells
    before = lib.stat().st_mtime
    write(tmp_path, "same.lib", without_cell(SEVEN.read_text(), MUX))
    os.utime(lib, (before - 10, before - 10))   # not newer than Yosys's cache entry for the path
    second = yosys.map_check(lib, yosys.DESIGN_SIX, tmp_path / "run")
    assert MUX not in second.cells
    assert NOR3 in second.cells
