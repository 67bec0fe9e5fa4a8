"""The Liberty reader used for the kit's reference tables and to read written libraries back."""
import numpy as np
import pytest

from pohit import libread
from pohit.libread import LibertyParseError

SMALL = """library (tiny) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (c1) {
    area : 3.75;
    pin (A) { direction : input; capacitance : 0.0023; rise_capacitance : 0.0024; fall_capacitance : 0.0022; }
    pin (Y) {
      direction : output; function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 2, 3", \\
                  "4, 5, 6");
        }
        cell_fall (t2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01, 0.1"); values ("1, 2, 3", "4, 5, 6"); }
        rise_transition (t2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01, 0.1"); values ("1, 2, 3", "4, 5, 6"); }
        fall_transition (t2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01, 0.1"); values ("1, 2, 3", "4, 5, 6"); }
      }
    }
  }
}
"""


def test_parse_small():
    lib = libread.parse(SMALL)
    assert lib.kind == "library" and lib.name == "tiny"
    cell = lib.one("cell", "c1")
    t = libread.arc_tables(cell, "Y", "A")
    assert t["timing_sense"] == "negative_unate"
    np.testing.assert_array_equal(t["cell_rise"].values, [[1, 2, 3], [4, 5, 6]])
    np.testing.assert_array_equal(t["cell_rise"].index_2, [0.001, 0.01, 0.1])
    assert libread.pin_capacitance(cell, "A")["rise_capacitance"] == 0.0024
    assert cell.one("pin", "Y").attrs["function"] == "(!A)"


def test_wrong_row_length_raises():
    bad = SMALL.replace('values ("1, 2, 3", \\\n                  "4, 5, 6")', 'values ("1, 2, 3", \\\n                  "4, 5")')
    assert bad != SMALL
    with pytest.raises(LibertyParseError, match="rows"):
        libread.arc_tables(libread.parse(bad).one("cell", "c1"), "Y", "A")


def test_missing_index_raises():
    bad = SMALL.replace('cell_rise (t2) {\n          index_1 ("0.01, 0.1");', 'cell_rise (t2) {')
    assert bad != SMALL
    with pytest.raises(LibertyParseError, match="index_1"):
        libread.arc_tables(libread.parse(bad).one("cell", "c1"), "Y", "A")


def test_unclosed_group_raises():
    with pytest.raises(LibertyParseError):
        libread.parse(SMALL.rstrip().rstrip("}"))


def test_kit_inv_1_reads(kit):
    cell = libread.read_cell(kit.reference_liberty, "sky130_fd_sc_hd__inv_1")
    t = libread.arc_tables(cell, "Y", "A")
    assert t["timing_sense"] == "negative_unate"
    for k in libread.TABLE_TYPES:
        assert t[k].values.shape == (7, 7)
    assert t["cell_rise"].index_1[0] == pytest.approx(0.01) and t["cell_rise"].index_1[-1] == pytest.approx(1.5)


# --- text that ends early ------------------------------------------------------------------------
@pytest.mark.parametrize("text, where", [
    # right after a complex attribute's closing parenthesis (with and without a following ';')
    ('cell (x) { index_1 ("1, 2")', r"ends inside group cell\(x\), before its closing '}'"),
    ('cell (x) { index_1 ("1, 2");', r"ends inside group cell\(x\), before its closing '}'"),
    ('library (l) { cell (x) { pin (A) { capacitance : 1; } values ("1, 2")',
     r"ends inside group cell\(x\), before its closing '}'"),
    # inside a complex attribute's parentheses, and inside its quoted string
    ('cell (x) { index_1 ("1, 2"', r"ends in index_1 \(\.\.\.\) of group cell\(x\), before its '\)'"),
    ('cell (x) { index_1 ("1, 2', r"ends inside a string opened at line 1"),
    # a simple attribute without its ';', and a name with nothing after it
    ('cell (x) { area : 3.75', r"ends in attribute area of group cell\(x\), before its ';'"),
    ('cell (x) { area :', r"ends in attribute area of group cell\(x\), before its ';'"),
    ('cell (x) { area', r"ends after 'area' inside group cell\(x\)"),
    # a group's head cut before or after its name, before its body, inside a comment
    ('cell (x) { pin (A', r"ends in pin \(\.\.\.\) of group cell\(x\), before its '\)'"),
    ('cell (x) { pin (A) {', r"ends inside group pin\(A\), before its closing '}'"),
    ('cell (x', r"ends in the arguments of group cell, before their '\)'"),
    ('cell (x)', r"ends after group cell\(x\), before its body '{'"),
    ('cell', r"ends after 'cell', before the '\(' of a top group"),
    ('cell (x) { /* a comment', r"ends inside a comment opened at line 1"),
    ('', r"holds no group"),
])
def test_truncated_text_raises_saying_where_it_ends(text, where):
    """Catches an end-of-tokens guard dropped or loosened (an IndexError instead of the reader's
    own error): e.g. `if i < len(toks) and toks[i] == "{"` after a complex attribute's ')' cut
    to `if toks[i] == "{"`."""
    with pytest.raises(LibertyParseError, match=where):
        libread.parse(text)


def test_every_prefix_of_a_library_raises_the_readers_error():
    """SMALL cut after each of its characters: the reader's own error every time (never an
    IndexError or another exception), saying that the text ends early."""
    for n in range(len(SMALL.rstrip())):
        with pytest.raises(LibertyParseError, match="ends|holds no group"):
            libread.parse(SMALL[:n])
    assert libread.parse(SMALL.rstrip()).name == "tiny"


def test_unreadable_text_names_its_line():
    bad = SMALL.replace("area : 3.75;", "area 3.75;")
    assert bad != SMALL
    with pytest.raises(LibertyParseError, match=r"after 'area': unexpected '3.75' at line 5"):
        libread.parse(bad)
