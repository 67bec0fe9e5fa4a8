"""Pin capacitance part of the kit median gate (the specification, section 9, kit_median_extracted:
the median of each cell's written capacitance, rise_capacitance and fall_capacitance entries against
the kit's). The kit here is the made-up stand-in tests/cases/synthetic_kit.lib; the written library
is tests/cases/synthetic_hd.lib (tables 4 % off the stand-in, within the limit) with its input pin
capacitances rewritten as the stand-in's times (1 + error)."""
import re

import pytest

from checks_support import BUF, CELLS, GOOD, INV, KITLIKE, NAND, write
from pohit import libread, limits
from pohit.checks import CheckError, GateFailed, kit_tables

LIMIT = limits.KIT_MEDIAN_EXTRACTED
_PIN = re.compile(r'pin \("(\w+)"\) \{(.*?)\n\s*\}', re.S)
_ATTR = re.compile(r"^(\s*)(capacitance|rise_capacitance|fall_capacitance)(\s*:\s*)([-0-9.eE+]+);", re.M)


def kit_caps():
    lib = libread.parse(KITLIKE.read_text())
    return {(c.name, p.name, a): float(p.attrs[a]) for c in lib.sub("cell") for p in c.sub("pin")
            if p.attrs.get("direction") == "input" for a in kit_tables.PIN_CAP_ATTRS}


def with_pin_caps(text: str, err_of) -> str:
    """`text` with every input pin capacitance attribute set to the kit stand-in's value times
    (1 + err_of(cell, pin, attribute))."""
    caps = kit_caps()
    out = []
    cells = list(re.finditer(r'cell \("([^"]+)"\)', text))
    for k, m in enumerate(cells):
        end = cells[k + 1].start() if k + 1 < len(cells) else len(text)
        block = text[m.start():end]

        def pin(pm, cell=m.group(1)):
            if '"input"' not in pm.group(2):
                return pm.group(0)
            return _ATTR.sub(lambda am: f"{am.group(1)}{am.group(2)}{am.group(3)}"
                             f"{caps[(cell, pm.group(1), am.group(2))] * (1 + err_of(cell, pm.group(1), am.group(2))):.12g};",
                             pm.group(0))
        out.append((m.start(), end, _PIN.sub(pin, block)))
    res, pos = [], 0
    for s, e, b in out:
        res.append(text[pos:s] + b)
        pos = e
    return "".join(res) + text[pos:]


def lib_with(tmp_path, err_of, name="w.lib"):
    return write(tmp_path, name, with_pin_caps(GOOD.read_text(), err_of))


def test_rewrite_sets_the_errors(tmp_path):
    rep = kit_tables.compare(lib_with(tmp_path, lambda c, p, a: 0.07), KITLIKE)
    assert len(rep.pin_caps) == 12        # inv_1 A, nand2_1 A and B, clkbuf_8 A: three each
    assert all(e.rel == pytest.approx(0.07, abs=1e-9) for e in rep.pin_caps)
    assert set(rep.pin_cap_per_cell) == set(CELLS)


def test_synthetic_pair_passes_with_its_pin_caps():
    rep = kit_tables.check(GOOD, KITLIKE)
    for c in CELLS:
        assert rep.pin_cap_per_cell[c].median == pytest.approx(0.03, rel=1e-3)
    md = kit_tables.markdown(rep)
    for c in CELLS:
        assert re.search(rf"\| pin capacitance of {c} \| \d+ \| 3\.\d\d \| .* \| pass \|", md)


@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_limit_fails(tmp_path, sign):
    """10.01 % above (sign 1) or below (sign -1) the kit on every pin capacitance entry."""
    lib = lib_with(tmp_path, lambda c, p, a: sign * (LIMIT + 0.0001))
    rep = kit_tables.compare(lib, KITLIKE)
    fails = kit_tables.judge(rep)
    assert len(fails) == 3
    for c in CELLS:
        assert rep.pin_cap_per_cell[c].median == pytest.approx(0.1001, abs=1e-7)
        assert sum(c in f and "pin capacitance median error 10.010%" in f for f in fails) == 1
    assert rep.library.median <= LIMIT        # the tables alone pass
    with pytest.raises(GateFailed, match="pin capacitance"):
        kit_tables.check(lib, KITLIKE)
    md = kit_tables.markdown(rep)
    assert md.count("| FAIL |") == 3


@pytest.mark.parametrize("sign", [1, -1])
def test_just_within_the_limit_passes(tmp_path, sign):
    """9.99 % above or below the kit."""
    rep = kit_tables.check(lib_with(tmp_path, lambda c, p, a: sign * (LIMIT - 0.0001)), KITLIKE)
    for c in CELLS:
        assert rep.pin_cap_per_cell[c].median == pytest.approx(0.0999, abs=1e-7)


def test_one_cell_fails_alone(tmp_path):
    lib = lib_with(tmp_path, lambda c, p, a: 0.12 if c == NAND else 0.03)
    fails = kit_tables.judge(kit_tables.compare(lib, KITLIKE))
    assert len(fails) == 1
    assert NAND in fails[0] and "pin capacitance median error 12.000%" in fails[0]


def test_median_not_worst_nor_least(tmp_path):
    """inv_1's three entries at 2 %, 50 % and 5 % (median 5 %: passes, worst 50 % reported);
    clkbuf_8's at 50 %, 2 % and 50 % (median 50 %: fails although its least is 2 %)."""
    errs = {INV: {"capacitance": 0.02, "rise_capacitance": 0.5, "fall_capacitance": 0.05},
            BUF: {"capacitance": 0.5, "rise_capacitance": 0.02, "fall_capacitance": 0.5}}
    lib = lib_with(tmp_path, lambda c, p, a: errs[c][a] if c in errs else 0.03)
    rep = kit_tables.compare(lib, KITLIKE)
    assert rep.pin_cap_per_cell[INV].median == pytest.approx(0.05, abs=1e-9)
    assert rep.pin_cap_per_cell[INV].worst == pytest.approx(0.5, abs=1e-9)
    assert "rise_capacitance" in rep.pin_cap_per_cell[INV].worst_where
    assert rep.pin_cap_per_cell[BUF].median == pytest.approx(0.5, abs=1e-9)
    fails = kit_tables.judge(rep)
    assert len(fails) == 1 and BUF in fails[0]


def test_a_unit_off_by_1000_fails(tmp_path):
    """Values written in fF where the library says pF (the specification, section 7.5)."""
    lib = lib_with(tmp_path, lambda c, p, a: 999.0 if c == INV else 0.0)
    fails = kit_tables.judge(kit_tables.compare(lib, KITLIKE))
    assert len(fails) == 1 and INV in fails[0] and "99900.000%" in fails[0]


@pytest.mark.parametrize("attr", kit_tables.PIN_CAP_ATTRS)
def test_missing_attribute_fails(tmp_path, attr):
    text = GOOD.read_text()
    c = libread.cell_text(text, NAND)
    i = c.index('pin ("B")')
    cut = c[:i] + re.sub(rf"\n\s*{attr}\s*:[^;]*;", "", c[i:], count=1)
    assert cut != c
    fails = kit_tables.judge(kit_tables.compare(write(tmp_path, "w.lib", text.replace(c, cut, 1)), KITLIKE))
    assert fails == [f"{NAND}: pin B has no {attr} in the written library"]


def test_missing_input_pin_fails(tmp_path):
    text = GOOD.read_text()
    c = libread.cell_text(text, INV)
    m = re.search(r'\n\s*pin \("A"\) \{.*?\n\s*\}', c, re.S)
    lib = write(tmp_path, "w.lib", text.replace(c, c[:m.start()] + c[m.end():], 1))
    fails = kit_tables.judge(kit_tables.compare(lib, KITLIKE))
    assert any(INV in f and "input pin A missing" in f for f in fails)


def test_kit_pin_without_capacitance_is_undecided(tmp_path):
    text = KITLIKE.read_text()
    c = libread.cell_text(text, BUF)
    cut = re.sub(r"\n\s*(capacitance|rise_capacitance|fall_capacitance)\s*:[^;]*;", "", c)
    kit = write(tmp_path, "k.lib", text.replace(c, cut, 1))
    with pytest.raises(CheckError, match="clkbuf_8"):
        kit_tables.compare(GOOD, kit)


def test_kit_pin_capacitance_of_zero_is_undecided(tmp_path):
    text = KITLIKE.read_text()
    c = libread.cell_text(text, INV)
    cut = re.sub(r"(\n\s*fall_capacitance\s*:\s*)[^;]*;", r"\g<1>0.0;", c, count=1)
    kit = write(tmp_path, "k.lib", text.replace(c, cut, 1))
    with pytest.raises(CheckError, match="is 0"):
        kit_tables.compare(GOOD, kit)
