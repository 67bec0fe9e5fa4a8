"""OpenSTA reads every written Liberty with no error and no warning (the specification, 6.2)."""

import pytest

from checks_support import CELLS, GOOD, KITLIKE, write
from pohit.checks import CheckError, CheckFailed, opensta

ROW7 = '"0.0369660, 0.0411060, 0.0526060, 0.0802060, 0.1538060, 0.3332060, 0.8162060"'
ROW6 = '"0.0369660, 0.0411060, 0.0526060, 0.0802060, 0.1538060, 0.3332060"'


def test_good_library_loads_with_its_cells(tmp_path):
    got = opensta.read_check([GOOD], tmp_path, required_cells=CELLS)
    assert len(got) == 1
    assert got[0].library == "pohit_synthetic_hd"
    assert set(got[0].cells) == set(CELLS)


def test_two_libraries_in_one_run(tmp_path):
    got = opensta.read_check([GOOD, KITLIKE], tmp_path)
    assert [g.library for g in got] == ["pohit_synthetic_hd", "pohit_synthetic_kit"]


def test_kit_liberty_reads_clean(tmp_path):
    """A positive control on a large real file: the kit's own Liberty gives no warning."""
    from pohit.kit import load_kit
    got = opensta.read_check([load_kit().reference_liberty], tmp_path)
    assert len(got[0].cells) > 400


def test_row_of_six_in_a_7x7_table_fails(tmp_path):
    text = GOOD.read_text()
    assert text.count(ROW7) == 1
    bad = write(tmp_path, "bad.lib", text.replace(ROW7, ROW6))
    with pytest.raises(CheckError, match="row has 6 columns"):
        opensta.read_check([bad], tmp_path / "run")


def test_one_bad_file_among_good_ones_fails(tmp_path):
    bad = write(tmp_path, "bad.lib", GOOD.read_text().replace(ROW7, ROW6).replace("pohit_synthetic_hd", "bad_copy"))
    with pytest.raises(CheckError, match="row has 6 columns but axis has 7"):
        opensta.read_check([GOOD, bad, KITLIKE], tmp_path / "run")


def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckFailed, match="missing"):
        opensta.read_check([tmp_path / "none.lib"], tmp_path)


def test_no_file_fails(tmp_path):
    with pytest.raises(CheckFailed, match="no Liberty file given"):
        opensta.read_check([], tmp_path)


def test_truncated_file_fails(tmp_path):
    """A file cut in half is refused by Pohit's own Liberty reader (after OpenSTA is found)."""
    text = GOOD.read_text()
    bad = write(tmp_path, "cut.lib", text[: len(text) // 2])
    with pytest.raises(CheckFailed, match="Pohit's Liberty reader cannot read it"):
        opensta.read_check([bad], tmp_path / "run")


def test_sta_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CheckError, match="sta is not on PATH"):
        opensta.read_check([GOOD], tmp_path)


def test_missing_required_cell_fails(tmp_path):
    with pytest.raises(CheckError, match="lacks the required cells"):
        opensta.read_check([GOOD], tmp_path, required_cells=CELLS + ("sky130_fd_sc_hd__nor3_2",))


GOOD_LOG = """@@READ 0 1
@@LIB 0 libx 2
@@CELL 0 libx c1
@@CELL 0 libx c2
@@DONE 1
"""


def test_parse_log_good():
    assert opensta.parse_log(GOOD_LOG, 1) == {0: ("libx", ["c1", "c2"])}


@pytest.mark.parametrize("log, what", [
    (GOOD_LOG + "Warning 1: something\n", "Warning"),
    (GOOD_LOG.replace("@@DONE 1\n", "Error: file x\n@@DONE 1\n"), "Error"),
    (GOOD_LOG + "a line nobody expects\n", "nobody"),
    (GOOD_LOG.replace("@@DONE 1\n", ""), "no @@DONE"),
    (GOOD_LOG.replace("@@READ 0 1", "@@READ 0 0"), "returned"),
    (GOOD_LOG.replace("@@CELL 0 libx c2\n", ""), "lists 1"),
    ("@@READ 0 1\n@@DONE 0\n", "loaded no library"),
])
def test_parse_log_garbled_fails(log, what):
    with pytest.raises(CheckError, match=what):
        opensta.parse_log(log, 1)


def test_cells_must_match_the_file(tmp_path, monkeypatch):
    """OpenSTA's cell list is compared with the file's own: a file reader that saw another
    cell set fails the check."""
    real = opensta.file_cells
    monkeypatch.setattr(opensta, "file_cells", lambda p: (real(p)[0], real(p)[1] | {"extra_cell"}))
    with pytest.raises(CheckError, match="the file defines"):
        opensta.read_check([GOOD], tmp_path)


def test_function_on_an_unknown_pin_fails(tmp_path):
    """OpenSTA warns (and this build then crashes); either way the check fails."""
    text = GOOD.read_text()
    assert text.count('function : "(!A)";') == 1
    bad = write(tmp_path, "bad.lib", text.replace('function : "(!A)";', 'function : "(!Q)";'))
    with pytest.raises(CheckError, match="function references unknown port Q"):
        opensta.read_check([bad], tmp_path / "run")
