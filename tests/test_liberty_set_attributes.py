"""SET figures written into the Liberty as user attributes declared with define() (pohit.liberty):
read back with pohit.libread, refused where the writer would have to invent a value, read by
OpenSTA with no error and no warning, mapped with by Yosys; the fixed sample's comparison of
Liberty groups (pohit.checks.sample_figures) with them; and README.md's Tcl block that reads them
in OpenSTA, run as it stands."""
import copy
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pohit import ci_sample, libread
from pohit.checks import opensta, path as pathmod, yosys
from pohit.checks.sample_figures import compare, without_set_attributes
from pohit.liberty import (SET_ATTRIBUTES, SET_QCRIT_ATTRIBUTES, SET_SER_ATTRIBUTE, LibertyWriteError, library_name,
                           write_library)
from pohit.timing.nldm import CellTiming
from test_liberty_writer import PG, arc, cells

ROOT = Path(__file__).resolve().parents[1]
INV, NAND, BUF, FA = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__clkbuf_8",
                      "sky130_fd_sc_hd__fa_1")
DEFINES = [["set_least_qcrit_at_0_fc", "pin", "float"], ["set_least_qcrit_at_1_fc", "pin", "float"],
           ["set_ser_per_s", "cell", "float"]]

# made-up figures; state 0 above state 1 on one cell and below it on the others, so that a swap of
# the two states cannot pass; SER values not round to 7 digits
FIGURES = {
    INV: {"qcrit_fC": {"Y": {0: 86.125, 1: 40.5}}, "ser_per_s": 3.0512349e-17},
    BUF: {"qcrit_fC": {"X": {0: 256.5, 1: 389.625}}, "ser_per_s": 2.0917761e-33},
    FA: {"qcrit_fC": {"COUT": {0: 110.75, 1: 63.5}, "SUM": {0: 63.625, 1: 112.5}}, "ser_per_s": 4.1234567e-21},
}


def fa_cell():
    """A two-output cell (made-up tables), to carry figures on two pins."""
    caps = {"capacitance": 0.0032, "rise_capacitance": 0.0033, "fall_capacitance": 0.0031}
    return CellTiming(FA, 20.0192, {p: dict(caps) for p in ("A", "B", "CIN")},
                      {"COUT": "(A&B) | (A&CIN) | (B&CIN)", "SUM": "(A^B)^CIN"},
                      [a for k, (p, q) in enumerate((("A", "B"), ("B", "A"), ("CIN", "A")))
                       for a in (arc(p, "COUT", "positive_unate", 5 + 3 * k, side={q: 0}),
                                 arc(p, "SUM", "positive_unate", 6 + 3 * k, side={q: 0}),
                                 arc(p, "SUM", "negative_unate", 7 + 3 * k, side={q: 1}))], pg_pins=dict(PG))


def four():
    return cells() + [fa_cell()]


@pytest.fixture(scope="module")
def kit():
    from pohit.kit import load_kit
    return load_kit()


def figures(**edits):
    return {**copy.deepcopy(FIGURES), **edits}


# --- read back -------------------------------------------------------------------------------------
def test_attributes_read_back_equal_the_figures(kit, tmp_path):
    path = tmp_path / "lib.lib"
    rep = write_library(path, four(), kit, set_figures=figures())
    assert rep.set_cells == [INV, BUF, FA]
    lib = libread.parse(path.read_text())
    assert lib.complex["define"] == DEFINES
    for cell, f in FIGURES.items():
        g = lib.one("cell", cell)
        assert float(g.attrs[SET_SER_ATTRIBUTE]) == pytest.approx(f["ser_per_s"], rel=1e-6, abs=0)
        assert f"{float(g.attrs[SET_SER_ATTRIBUTE]):.5e}" == f"{f['ser_per_s']:.5e}"     # 6 significant digits
        for pin, states in f["qcrit_fC"].items():
            p = g.one("pin", pin)
            got = {s: float(p.attrs[a]) for s, a in SET_QCRIT_ATTRIBUTES.items()}
            assert got == states                                   # exact: the figures have 3 decimals
            assert got[0] != got[1]
        # nothing of the cell's own on another pin or a timing group
        for p in g.sub("pin"):
            if p.name not in f["qcrit_fC"]:
                assert not [k for k in p.attrs if k.startswith("set_")], (cell, p.name)
            for t in p.sub("timing"):
                assert not [k for k in t.attrs if k.startswith("set_")]


def test_a_swap_of_the_states_is_seen(kit, tmp_path):
    """The writer puts state 0's figure on ..._at_0_fc: a copy with the two swapped reads back
    differently on every output."""
    swapped = figures()
    for f in swapped.values():
        for pin in f["qcrit_fC"]:
            f["qcrit_fC"][pin] = {0: f["qcrit_fC"][pin][1], 1: f["qcrit_fC"][pin][0]}
    path = tmp_path / "lib.lib"
    write_library(path, four(), kit, set_figures=swapped)
    lib = libread.parse(path.read_text())
    for cell, f in FIGURES.items():
        for pin, states in f["qcrit_fC"].items():
            p = lib.one("cell", cell).one("pin", pin)
            assert float(p.attrs["set_least_qcrit_at_0_fc"]) == states[1] != states[0]


def test_where_the_lines_stand(kit, tmp_path):
    path = tmp_path / "lib.lib"
    write_library(path, four(), kit, set_figures=figures())
    text = path.read_text()
    lines = text.splitlines()
    d = [k for k, l in enumerate(lines) if l.strip().startswith("define (")]
    assert [lines[k].strip() for k in d] == [f"define ({', '.join(x)});" for x in DEFINES]
    assert d == list(range(d[0], d[0] + 3))
    last_header = max(k for k, l in enumerate(lines) if re.match(r"\s*(voltage_map|default_operating_conditions)\b", l))
    first_template = min(k for k, l in enumerate(lines) if "lu_table_template" in l)
    assert last_header < d[0] and d[-1] < first_template
    comment = "\n".join(lines[last_header + 1:d[0]])
    assert comment.strip().startswith("/*") and comment.strip().endswith("*/")
    for words in ("least Qcrit", "section 3.4", "latch-window masking only", "section 4.2",
                  '"Pulse-width generation probability for gate SER", section 4.1'):
        assert words in " ".join(comment.split()), words
    cell = libread.cell_text(text, INV).splitlines()
    k = [i for i, l in enumerate(cell) if l.strip().startswith("area :")][0]
    assert cell[k + 1].strip() == "set_ser_per_s : 3.051235e-17;"
    k = [i for i, l in enumerate(cell) if l.strip().startswith("function :")][0]
    assert [l.strip() for l in cell[k + 1:k + 3]] == ["set_least_qcrit_at_0_fc : 86.1250;",
                                                     "set_least_qcrit_at_1_fc : 40.5000;"]


def test_a_cell_without_figures_carries_none(kit, tmp_path):
    path = tmp_path / "lib.lib"
    write_library(path, four(), kit, set_figures=figures())
    assert "set_" not in libread.cell_text(path.read_text(), NAND)
    g = libread.read_cell(path, NAND)
    assert not [k for k in g.attrs if k.startswith("set_")]
    assert not [k for p in g.sub("pin") for k in p.attrs if k.startswith("set_")]


@pytest.mark.parametrize("set_figures", [None, {}])
def test_no_figures_no_define(kit, tmp_path, set_figures):
    path = tmp_path / "lib.lib"
    rep = write_library(path, four(), kit, set_figures=set_figures)
    text = path.read_text()
    assert rep.set_cells == [] and "define" not in text and "set_" not in text
    assert "define" not in libread.parse(text).complex


def test_figures_of_a_left_out_cell_are_not_written(kit, tmp_path):
    """inv_1 excluded: no attribute of it anywhere, and no define line when it alone had figures."""
    path = tmp_path / "lib.lib"
    rep = write_library(path, four(), kit, exclude=[INV], set_figures={INV: FIGURES[INV]})
    text = path.read_text()
    assert INV not in rep.cells and rep.set_cells == []
    assert "define" not in text and "set_" not in text
    # with another cell's figures beside it, only that cell's are written
    rep = write_library(path, four(), kit, exclude=[INV], set_figures={INV: FIGURES[INV], BUF: FIGURES[BUF]})
    assert rep.set_cells == [BUF]
    assert len(re.findall(r"set_ser_per_s :", path.read_text())) == 1


def test_a_cell_without_a_ser_figure(kit, tmp_path):
    """ser_per_s None: the Qcrit attributes are written, set_ser_per_s and its define are not."""
    path = tmp_path / "lib.lib"
    f = figures()
    for c in f.values():
        c["ser_per_s"] = None
    write_library(path, four(), kit, set_figures=f)
    lib = libread.parse(path.read_text())
    assert lib.complex["define"] == DEFINES[:2]
    assert all(SET_SER_ATTRIBUTE not in g.attrs for g in lib.sub("cell"))
    assert lib.one("cell", INV).one("pin", "Y").attrs["set_least_qcrit_at_1_fc"] == "40.5000"
    # one cell with a SER figure brings its define back
    f[BUF]["ser_per_s"] = 1.5e-30
    write_library(path, four(), kit, set_figures=f)
    lib = libread.parse(path.read_text())
    assert lib.complex["define"] == DEFINES
    assert [g.name for g in lib.sub("cell") if SET_SER_ATTRIBUTE in g.attrs] == [BUF]


def test_the_attribute_names():
    assert SET_ATTRIBUTES == ("set_least_qcrit_at_0_fc", "set_least_qcrit_at_1_fc", "set_ser_per_s")


# --- refusals --------------------------------------------------------------------------------------
def _bad(edit):
    f = figures()
    edit(f)
    return f


def _set(cell, *keys, value):
    def edit(f):
        d = f[cell]
        for k in keys[:-1]:
            d = d[k]
        d[keys[-1]] = value
    return edit


BAD = {
    "a name that is not a cell given": lambda f: f.update({"sky130_fd_sc_hd__nor2_1": FIGURES[INV]}),
    "a pin that is an input": _set(INV, "qcrit_fC", "A", value={0: 50.0, 1: 60.0}),
    "a pin the cell lacks": _set(INV, "qcrit_fC", "Z", value={0: 50.0, 1: 60.0}),
    "an output without state 1": _set(INV, "qcrit_fC", "Y", value={0: 86.125}),
    "an output without state 0": _set(BUF, "qcrit_fC", "X", value={1: 389.625}),
    "states given as strings": _set(INV, "qcrit_fC", "Y", value={"0": 86.125, "1": 40.5}),
    "a state that is no state": _set(INV, "qcrit_fC", "Y", value={0: 86.125, 1: 40.5, 2: 1.0}),
    "an output left out of two": lambda f: f[FA]["qcrit_fC"].pop("SUM"),
    "no qcrit_fC": lambda f: f[INV].pop("qcrit_fC"),
    "no ser_per_s": lambda f: f[INV].pop("ser_per_s"),
    "a key the writer does not know": _set(INV, "ser_per_second", value=1e-17),
    "Qcrit nan": _set(INV, "qcrit_fC", "Y", 0, value=math.nan),
    "Qcrit inf": _set(FA, "qcrit_fC", "SUM", 1, value=math.inf),
    "Qcrit 0": _set(INV, "qcrit_fC", "Y", 1, value=0.0),
    "Qcrit negative": _set(INV, "qcrit_fC", "Y", 0, value=-86.125),
    "Qcrit 0 to four decimals": _set(INV, "qcrit_fC", "Y", 0, value=1e-6),
    "Qcrit None": _set(INV, "qcrit_fC", "Y", 0, value=None),
    "Qcrit a string": _set(INV, "qcrit_fC", "Y", 0, value="86.125"),
    "Qcrit a bool": _set(INV, "qcrit_fC", "Y", 0, value=True),
    "SER nan": _set(BUF, "ser_per_s", value=math.nan),
    "SER inf": _set(BUF, "ser_per_s", value=math.inf),
    "SER negative": _set(BUF, "ser_per_s", value=-3e-17),
    "SER a string": _set(BUF, "ser_per_s", value="3e-17"),
    "figures not a dict": lambda f: f.update({INV: [86.125, 40.5]}),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_refuses_what_it_would_have_to_invent(kit, tmp_path, case):
    path = tmp_path / "lib.lib"
    with pytest.raises(LibertyWriteError):
        write_library(path, four(), kit, set_figures=_bad(BAD[case]))
    assert not path.exists()


def test_a_ser_of_zero_is_written(kit, tmp_path):
    """Every pulse narrower than the latch window gives a SER of 0 (pohit.set.ser): a figure, written."""
    path = tmp_path / "lib.lib"
    write_library(path, four(), kit, set_figures=_bad(_set(BUF, "ser_per_s", value=0.0)))
    cell = libread.parse(path.read_text()).one("cell", BUF)
    assert cell.attrs["set_ser_per_s"] == "0.000000e+00"


def test_set_figures_must_be_a_dict_of_cells(kit, tmp_path):
    with pytest.raises(LibertyWriteError):
        write_library(tmp_path / "lib.lib", four(), kit, set_figures=[FIGURES[INV]])


def test_the_writer_does_not_change_the_figures(kit, tmp_path):
    f = figures()
    write_library(tmp_path / "lib.lib", four(), kit, set_figures=f)
    assert f == FIGURES


# --- the tools -------------------------------------------------------------------------------------
def test_opensta_reads_it_with_no_error_and_no_warning(kit, tmp_path):
    path = tmp_path / "lib.lib"
    write_library(path, four(), kit, set_figures=figures())
    got = opensta.read_check([path], tmp_path / "sta", required_cells=(INV, NAND, BUF, FA))
    assert got[0].library == library_name(kit) and set(got[0].cells) == {INV, NAND, BUF, FA}


def test_yosys_maps_with_it(kit, tmp_path):
    """The three cells Yosys needs (as tests/test_checks_yosys.py maps them), with figures on two."""
    path = tmp_path / "lib.lib"
    write_library(path, cells(), kit, set_figures={INV: FIGURES[INV], BUF: FIGURES[BUF]})
    assert "define (" in path.read_text()
    r = yosys.map_check(path, yosys.ADDER2, tmp_path / "yosys")
    assert NAND in r.two_input_cells and r.cells[NAND] > 0
    assert set(r.cells) <= {INV, NAND, BUF} and r.area > 0


# --- the fixed sample's comparison (pohit.checks.sample_figures) ------------------------------------
CI = ci_sample.CI
S = CI.part("sky130A")          # the sample's cells of sky130A (the ihp-sg13g2 part: tests/test_sample_sg13g2.py)
COMMITTED = ROOT / S.committed
UNMET = ROOT / CI.committed_unmet
LIB = "pohit_sky130_fd_sc_hd__tt_025C_1v80"
PATHS = [p.name for p in pathmod.paths_for([f"sky130_fd_sc_hd__{c}" for c in S.timing_cells])]


def with_set_attributes(lib_text: str, cell: str, ser: str | None, qcrit: dict) -> str:
    """lib_text with SET attribute lines put into `cell`'s group as the writer puts them: the SER
    after area, each output pin's {0: text, 1: text} after its function."""
    g = libread.cell_text(lib_text, cell)
    new = g
    if ser is not None:
        new = re.sub(r"^(\s*)(area : [^;]*;\n)", lambda m: f"{m.group(1)}{m.group(2)}{m.group(1)}set_ser_per_s : {ser};\n",
                     new, count=1, flags=re.M)
    for pin, states in qcrit.items():
        m = re.search(r'pin \("?' + re.escape(pin) + r'"?\) \{.*?^(\s*)(function : [^;]*;\n)', new, re.M | re.S)
        assert m, (cell, pin)
        ind = m.group(1)
        add = "".join(f"{ind}{SET_QCRIT_ATTRIBUTES[s]} : {states[s]};\n" for s in (0, 1))
        new = new[:m.end()] + add + new[m.end():]
    assert new != g
    return lib_text.replace(g, new, 1)


def with_defines(lib_text: str, which) -> str:
    i = lib_text.index("    lu_table_template")
    return lib_text[:i] + "".join(f"    define ({', '.join(DEFINES[k])});\n" for k in which) + lib_text[i:]


@pytest.fixture
def sample(tmp_path):
    """(this run's folder, the committed folder), both copies of the committed sample, whose library
    the main job wrote with the SET attributes of every cell it ran for SET; this run's library
    as the fixed sample writes it, with SET attributes on its own SET cells only (nor3_2, fa_1)."""
    assert set(S.set_cells) == {"nor3_2", "fa_1"} and {"inv_1", "nand2_1", "clkbuf_8"} <= set(S.timing_cells)
    run, committed = tmp_path / "run", tmp_path / "committed"
    for d in (run, committed):
        shutil.copytree(COMMITTED, d)
    shutil.copy(UNMET, tmp_path / "UNMET.md")
    shutil.copy(UNMET, tmp_path / "UNMET_committed.md")
    full = (committed / f"{LIB}.lib").read_text()
    for c in ("inv_1", "nor3_2", "fa_1", "clkbuf_8", "a2bb2oi_1"):    # the main job's SET cells in its library
        assert "set_ser_per_s :" in libread.cell_text(full, f"sky130_fd_sc_hd__{c}"), c
    assert "set_" not in libread.cell_text(full, NAND)                   # timed only
    ours = full
    for c in S.timing_cells:
        if c not in S.set_cells and f"sky130_fd_sc_hd__{c}" in full:
            g = libread.cell_text(ours, f"sky130_fd_sc_hd__{c}")
            ours = ours.replace(g, without_set_attributes(g), 1)
    (run / f"{LIB}.lib").write_text(ours)
    return run, committed


def _fa_ser_line() -> str:
    return re.search(r"set_ser_per_s : [^;]*;", libread.cell_text((COMMITTED / f"{LIB}.lib").read_text(), FA)).group(0)


def _last_digit_moved(line: str) -> str:
    """The SER line with the mantissa's last digit moved by five units (3.508002e-20 -> 3.508007e-20):
    more than the one unit a host's rounding may move a printed number by
    (pohit.checks.sample_figures.same_number)."""
    k = line.rindex("e")
    return line[:k - 1] + str((int(line[k - 1]) + 5) % 10) + line[k:]


def _cmp(run, committed):
    return compare(run, run.parent / "UNMET.md", committed, run.parent / "UNMET_committed.md", S.set_cells,
                   S.timing_cells, PATHS, LIB)


def _edit_lib(d: Path, fn):
    p = d / f"{LIB}.lib"
    t = p.read_text()
    t2 = fn(t)
    assert t2 != t
    p.write_text(t2)


def test_set_attributes_of_timing_only_cells_are_not_compared(sample):
    run, committed = sample
    assert _cmp(run, committed) == []
    # the run writes figures the committed run lacks, on a timing-only cell: still not reported
    _edit_lib(run, lambda t: with_set_attributes(t, NAND, "1.000000e-18", {"Y": {0: "50.0000", 1: "60.0000"}}))
    # the header's define lines differ: not a cell group
    _edit_lib(run, lambda t: t.replace("    define (set_ser_per_s, cell, float);\n", "", 1))
    assert _cmp(run, committed) == []


def test_other_lines_of_a_timing_only_cell_still_count(sample):
    run, committed = sample
    # a SET value of inv_1 (timed only in the sample) moved in the committed run: not compared
    _edit_lib(committed, lambda t: t.replace("set_least_qcrit_at_0_fc : 86.0000;", "set_least_qcrit_at_0_fc : 86.1250;", 1))
    assert _cmp(run, committed) == []
    # an edit of inv_1's area beside its SER line is still a difference
    g = libread.cell_text((run / f"{LIB}.lib").read_text(), INV)
    area = re.search(r"area : ([^;]*);", g).group(0)
    moved = re.sub(r"(\d)(\d{7};)$", lambda m: str((int(m.group(1)) + 5) % 10) + m.group(2), area)   # 3rd decimal
    assert moved != area
    _edit_lib(run, lambda t: t.replace(g, g.replace(area, moved), 1))
    diffs = _cmp(run, committed)
    assert len(diffs) == 1 and diffs[0].startswith(f"{LIB}.lib cell inv_1 line"), diffs


@pytest.mark.parametrize("old, new", [
    ("set_least_qcrit_at_0_fc : 169.3750;", "set_least_qcrit_at_0_fc : 169.5000;"),     # nor3_2 Y=0
    ("set_least_qcrit_at_1_fc : 63.6250;", "set_least_qcrit_at_1_fc : 63.5000;"),       # fa_1 SUM=1
    (_fa_ser_line(), _last_digit_moved(_fa_ser_line())),                               # fa_1
])
def test_set_attributes_of_a_cell_in_both_lists_are_compared(sample, old, new):
    run, committed = sample
    _edit_lib(run, lambda t: t.replace(old, new, 1))
    diffs = _cmp(run, committed)
    cell = "nor3_2" if "169" in old else "fa_1"
    assert len(diffs) == 1 and diffs[0].startswith(f"{LIB}.lib cell {cell} line") and new in diffs[0], diffs


def test_a_set_attribute_missing_from_a_cell_in_both_lists_is_reported(sample):
    run, committed = sample
    _edit_lib(run, lambda t: t.replace(libread.cell_text(t, FA), without_set_attributes(libread.cell_text(t, FA)), 1))
    diffs = _cmp(run, committed)
    assert len(diffs) == 1 and diffs[0].startswith(f"{LIB}.lib cell fa_1 line"), diffs


def test_without_set_attributes_takes_only_those_lines():
    g = ('    cell ("c") {\n        area : 3.7536000000;\n        set_ser_per_s : 1.234567e-17;\n'
         '        pin ("Y") {\n            function : "!A";\n            set_least_qcrit_at_0_fc : 86.0000;\n'
         '            set_least_qcrit_at_1_fc : 40.5000;\n            set_least_qcrit_at_2_fc : 1.0000;\n'
         '            direction : "output";\n        }\n    }')
    assert without_set_attributes(g) == (
        '    cell ("c") {\n        area : 3.7536000000;\n'
        '        pin ("Y") {\n            function : "!A";\n'
        '            set_least_qcrit_at_2_fc : 1.0000;\n'
        '            direction : "output";\n        }\n    }')


# --- README.md's Tcl block, run in OpenSTA -----------------------------------------------------------
BEGIN, END = "# pohit-set-figures: begin", "# pohit-set-figures: end"


def readme_block() -> str:
    text = (ROOT / "README.md").read_text()
    m = re.search(r"^```tcl\n(" + re.escape(BEGIN) + r"\n.*?^" + re.escape(END) + r")\n```$", text, re.M | re.S)
    assert m, "README.md has no ```tcl block between the pohit-set-figures markers"
    assert text.count(BEGIN) == 1 and text.count(END) == 1
    return m.group(1) + "\n"


def run_readme_block(tmp_path: Path, cells_, set_figures, kit):
    block = readme_block()
    m = re.search(r"^read_liberty (\S+)$", block, re.M)
    assert m and m.group(1) == f"{S.committed}/{LIB}.lib", "the block reads the library where the main job writes it"
    lib = tmp_path / m.group(1)
    write_library(lib, cells_, kit, set_figures=set_figures)
    assert library_name(kit) == LIB
    script = tmp_path / "readme_set_figures.tcl"
    script.write_text(block)
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH: the check cannot run"
    p = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       cwd=tmp_path, timeout=120)
    return p, p.stdout + p.stderr


def test_the_readme_block_prints_the_figures_written(kit, tmp_path):
    p, out = run_readme_block(tmp_path, four(), figures(), kit)
    assert p.returncode == 0, out
    assert not [l for l in out.splitlines() if re.search(r"\b(Warning|Error)\b", l)], out
    f = FIGURES[INV]
    ser = re.search(r"^SER of inv_1: (\S+) /s$", out, re.M)
    q0 = re.search(r"^least Qcrit of inv_1 Y=0: (\S+) fC$", out, re.M)
    q1 = re.search(r"^least Qcrit of inv_1 Y=1: (\S+) fC$", out, re.M)
    assert ser and q0 and q1, out
    assert float(ser.group(1)) == pytest.approx(f["ser_per_s"], rel=1e-6, abs=0)
    assert (float(q0.group(1)), float(q1.group(1))) == (f["qcrit_fC"]["Y"][0], f["qcrit_fC"]["Y"][1])
    assert len(out.strip().splitlines()) == 3, out


def test_the_readme_block_fails_where_there_is_no_figure(kit, tmp_path):
    """On a library whose inv_1 carries no figures the block stops with an error, never a value."""
    p, out = run_readme_block(tmp_path, four(), {BUF: FIGURES[BUF]}, kit)
    assert "no set_ser_per_s on sky130_fd_sc_hd__inv_1" in out, out
    assert "SER of inv_1" not in out
