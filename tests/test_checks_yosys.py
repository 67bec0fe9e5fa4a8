"""Yosys maps a small design with every written library (the specification, 6.3)."""
import pytest

from checks_support import GOOD, INV, NAND, NOR3, without_cell, write
from pohit.checks import CheckError, CheckFailed, yosys


def test_good_library_maps_the_adder(tmp_path):
    r = yosys.map_check(GOOD, yosys.ADDER2, tmp_path)
    assert NAND in r.two_input_cells
    assert set(r.cells) <= {INV, NAND, "sky130_fd_sc_hd__clkbuf_8"}
    assert r.cells[NAND] > 0
    assert r.area > 0
    assert "sky130_fd_sc_hd__nand2_1" in r.mapped_verilog.read_text()


# abc maps nothing without a two-input gate (the specification, section 5): yosys stops with an
# ABC error, or, should abc map anyway, the two-input rule of map_check refuses the mapping.
NO_TWO_INPUT = r"yosys \(map\.ys\) reports: ERROR: ABC|no two-input cell"


def test_library_without_nand2_fails(tmp_path):
    lib = write(tmp_path, "nonand.lib", without_cell(GOOD.read_text(), NAND))
    with pytest.raises(CheckError, match=NO_TWO_INPUT):
        yosys.map_check(lib, yosys.ADDER2, tmp_path / "run")


def test_inv_nor3_clkbuf_library_fails(tmp_path):
    """Three cell classes but no two-input gate: the adder must not pass."""
    with pytest.raises(CheckError, match=NO_TWO_INPUT):
        yosys.map_check(NOR3, yosys.ADDER2, tmp_path)


def test_mapping_to_inverters_only_fails(tmp_path):
    """A design that maps onto nothing beyond an inverter is caught by the two-input rule."""
    d = write(tmp_path, "inv.v", "module notonly (input wire a, output wire y);\n  assign y = ~a;\nendmodule\n")
    with pytest.raises(CheckError, match="no two-input cell"):
        yosys.map_check(NOR3, d, tmp_path / "run")


def test_judge_mapping():
    lib = {INV: 1, NAND: 2, "sky130_fd_sc_hd__nor3_2": 3}
    assert yosys.judge_mapping({INV: 3, NAND: 4}, lib) == (NAND,)
    with pytest.raises(CheckError, match="no two-input"):
        yosys.judge_mapping({INV: 3, "sky130_fd_sc_hd__nor3_2": 2}, lib)
    with pytest.raises(CheckError, match="not of the library"):
        yosys.judge_mapping({INV: 3, NAND: 1, "other_lib__nand2": 1}, lib)
    with pytest.raises(CheckError, match="no cell"):
        yosys.judge_mapping({}, lib)


def test_wrong_mapped_netlist_is_not_equivalent(tmp_path):
    r = yosys.map_check(GOOD, yosys.ADDER2, tmp_path / "ok")
    text = r.mapped_verilog.read_text()
    i = text.index(".A(a[0])")
    bad = write(tmp_path, "bad_mapped.v", text[:i] + ".A(a[1])" + text[i + 8:])
    (tmp_path / "eq").mkdir()
    with pytest.raises(CheckError, match="proof did fail|did not prove the mapped netlist equivalent"):
        yosys.prove_equivalent(yosys.ADDER2, bad, GOOD, tmp_path / "eq", "adder2")


def test_parse_stat_needs_its_section():
    with pytest.raises(CheckError, match="no stat"):
        yosys.parse_stat("nothing here", "adder2")
    with pytest.raises(CheckError, match="no chip area"):
        yosys.parse_stat("Printing statistics.\n  10  37.5  cellx\n", "adder2")


def test_missing_files_fail(tmp_path):
    with pytest.raises(CheckFailed, match="missing"):
        yosys.map_check(tmp_path / "none.lib", yosys.ADDER2, tmp_path)
    with pytest.raises(CheckFailed, match="missing"):
        yosys.map_check(GOOD, tmp_path / "none.v", tmp_path)


def test_garbled_library_fails(tmp_path):
    text = GOOD.read_text()
    lib = write(tmp_path, "cut.lib", text[: len(text) // 3])
    with pytest.raises(CheckFailed, match="Pohit's Liberty reader cannot read it"):
        yosys.map_check(lib, yosys.ADDER2, tmp_path / "run")


def test_yosys_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CheckError, match="yosys is not on PATH"):
        yosys.map_check(GOOD, yosys.ADDER2, tmp_path)
