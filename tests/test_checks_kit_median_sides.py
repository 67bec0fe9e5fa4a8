"""Kit median gate at the extracted figure (the specification, section 9: kit_median_extracted,
10 %): one cell just past the limit while the others pass, with the written values BELOW the
kit's (the under side) as well as above it, for the tables and, separately, for the input pin
capacitances; and the same cell just within the limit, which passes.

The kit is the made-up stand-in tests/cases/synthetic_kit.lib (tests/cases/make_synthetic.py);
each written library is its text with values rewritten as the stand-in's times (1 + error), so
every error is known exactly. Only kit_tables.compare, judge and check are used."""
import re

import pytest

from checks_support import CELLS, KITLIKE, NAND, map_values, write
from pohit import limits
from pohit.checks import GateFailed, kit_tables

LIMIT = limits.KIT_MEDIAN_EXTRACTED
STEP = 0.0001          # 0.01 % of the kit's value
SIDES = pytest.mark.parametrize("sign", [-1, 1], ids=["below_kit", "above_kit"])


def test_extracted_limit_is_the_specification_s():
    """The cases below are written in fractions of LIMIT; this pins LIMIT itself."""
    assert LIMIT == pytest.approx(0.10)
    assert limits.SPEC["kit_median_extracted"] == (10.0, "%")


# --- tables ------------------------------------------------------------------------------------

def spread(m):
    """Table errors whose median is m: one entry in seven 50 % (worse than m), one in seven 0, the
    rest m; so the median, not the mean or the worst, decides."""
    return lambda c, kind, k: 0.5 if k % 7 == 0 else (0.0 if k % 7 == 1 else m)


def tables_with_errors(tmp_path, err_of):
    """The stand-in's text with every table value times (1 + err_of(cell, kind, k)); its pin
    capacitances are the stand-in's own (error 0)."""
    text = map_values(KITLIKE.read_text(), lambda c, kind, k, x: x * (1 + err_of(c, kind, k)))
    return write(tmp_path, "written.lib", text.replace("pohit_synthetic_kit", "pohit_written"))


@pytest.mark.parametrize("failing", CELLS)
@SIDES
def test_tables_one_cell_just_past_fails_alone(tmp_path, failing, sign):
    """`failing` at a median of 10.01 %, the other two at 9.98 %, all on the same side of the
    kit: exactly one failure, naming that cell at 10.010 %; the library's median stays within.
    Catches, on the under side: a signed error (written - kit) / kit, under which every entry
    below the kit is negative and passes; on either side: a widened limit, per-cell medians
    taken over the whole library."""
    def err(c, kind, k):
        return sign * spread(LIMIT + STEP if c == failing else LIMIT - 2 * STEP)(c, kind, k)
    lib = tables_with_errors(tmp_path, err)
    rep = kit_tables.compare(lib, KITLIKE)
    for c in CELLS:
        want = LIMIT + STEP if c == failing else LIMIT - 2 * STEP
        assert rep.per_cell[c].median == pytest.approx(want, abs=1e-7)
        assert rep.pin_cap_per_cell[c].median == pytest.approx(0.0, abs=1e-9)
    assert rep.library.median < LIMIT
    fails = kit_tables.judge(rep, limit=LIMIT)
    assert len(fails) == 1, fails
    assert fails[0].startswith(failing + ":") and "median error 10.010%" in fails[0]
    assert "pin capacitance" not in fails[0]
    with pytest.raises(GateFailed, match=failing):
        kit_tables.check(lib, KITLIKE, limit=LIMIT)


@pytest.mark.parametrize("cell", CELLS)
@SIDES
def test_tables_one_cell_just_within_passes(tmp_path, cell, sign):
    """The same library with `cell` at 9.99 % (the others at 9.98 %): no failure."""
    def err(c, kind, k):
        return sign * spread(LIMIT - STEP if c == cell else LIMIT - 2 * STEP)(c, kind, k)
    lib = tables_with_errors(tmp_path, err)
    rep = kit_tables.check(lib, KITLIKE, limit=LIMIT)
    assert rep.per_cell[cell].median == pytest.approx(LIMIT - STEP, abs=1e-7)
    assert rep.per_cell[cell].worst == pytest.approx(0.5, abs=1e-7)
    assert kit_tables.judge(rep, limit=LIMIT) == []


# --- input pin capacitance ---------------------------------------------------------------------

_CELL = re.compile(r'^\s*cell \("([^"]+)"\)')
_PIN = re.compile(r'^\s*pin \("(\w+)"\)')
_CAP = re.compile(r"^(\s*)(capacitance|rise_capacitance|fall_capacitance)(\s*:\s*)([-0-9.eE+]+);\s*$")


def pin_caps_with_errors(tmp_path, err_of, table_err=0.03):
    """The stand-in's text with its tables 3 % above the kit (within the limit) and every input
    pin's capacitance attribute times (1 + err_of(cell, pin, attribute)). The rewrite walks the
    text line by line; it asserts that it rewrote the stand-in's twelve entries (inv_1 A,
    nand2_1 A and B, clkbuf_8 A: three each)."""
    text = map_values(KITLIKE.read_text(), lambda c, kind, k, x: x * (1 + table_err))
    out, cell, pin, is_input, n = [], None, None, False, 0
    for line in text.splitlines(keepends=True):
        if m := _CELL.match(line):
            cell, pin, is_input = m.group(1), None, False
        elif m := _PIN.match(line):
            pin, is_input = m.group(1), False
        elif pin and 'direction : "input"' in line:
            is_input = True
        elif is_input and (m := _CAP.match(line)):
            v = float(m.group(4)) * (1 + err_of(cell, pin, m.group(2)))
            line = f"{m.group(1)}{m.group(2)}{m.group(3)}{v:.12g};\n"
            n += 1
        out.append(line)
    assert n == 12, n
    return write(tmp_path, "written.lib", "".join(out).replace("pohit_synthetic_kit", "pohit_written"))


def cap_spread(m):
    """Pin capacitance errors whose median over a pin's three entries (and over nand2_1's six)
    is m: capacitance m, rise_capacitance 0.2 m, fall_capacitance 50 %."""
    return lambda attr: {"capacitance": m, "rise_capacitance": 0.2 * m, "fall_capacitance": 0.5}[attr]


@pytest.mark.parametrize("failing", CELLS)
@SIDES
def test_pin_caps_one_cell_just_past_fails_alone(tmp_path, failing, sign):
    """`failing`'s pin capacitance entries at a median of 10.01 %, the other cells' at 9.98 %, all
    on the same side of the kit; tables 3 % off. Exactly one failure: that cell's pin
    capacitance at 10.010 %. Catches, on the under side: a signed error; on either side: a
    widened limit, a pin capacitance median taken over the library instead of per cell."""
    def err(c, p, a):
        return sign * cap_spread(LIMIT + STEP if c == failing else LIMIT - 2 * STEP)(a)
    lib = pin_caps_with_errors(tmp_path, err)
    rep = kit_tables.compare(lib, KITLIKE)
    for c in CELLS:
        want = LIMIT + STEP if c == failing else LIMIT - 2 * STEP
        assert rep.pin_cap_per_cell[c].median == pytest.approx(want, abs=1e-7)
        assert rep.per_cell[c].median == pytest.approx(0.03, abs=1e-7)
    fails = kit_tables.judge(rep, limit=LIMIT)
    assert len(fails) == 1, fails
    assert fails[0].startswith(failing + ":") and "pin capacitance median error 10.010%" in fails[0]
    with pytest.raises(GateFailed, match="pin capacitance"):
        kit_tables.check(lib, KITLIKE, limit=LIMIT)


@pytest.mark.parametrize("cell", CELLS)
@SIDES
def test_pin_caps_one_cell_just_within_passes(tmp_path, cell, sign):
    """The same with `cell`'s pin capacitance median at 9.99 %: no failure."""
    def err(c, p, a):
        return sign * cap_spread(LIMIT - STEP if c == cell else LIMIT - 2 * STEP)(a)
    lib = pin_caps_with_errors(tmp_path, err)
    rep = kit_tables.check(lib, KITLIKE, limit=LIMIT)
    assert rep.pin_cap_per_cell[cell].median == pytest.approx(LIMIT - STEP, abs=1e-7)
    assert rep.pin_cap_per_cell[cell].worst == pytest.approx(0.5, abs=1e-7)
    assert kit_tables.judge(rep, limit=LIMIT) == []


def test_nand2_1_pin_caps_median_is_over_both_pins(tmp_path):
    """nand2_1 has two input pins: its median is over all six entries. A at 10.01 % below the
    kit on all three, B at 9.98 % below on all three: the median (the mean of the third and
    fourth of six) is 9.995 %, within; so the gate must not judge each pin alone."""
    def err(c, p, a):
        if c != NAND:
            return 0.03
        return -(LIMIT + STEP) if p == "A" else -(LIMIT - 2 * STEP)
    rep = kit_tables.check(pin_caps_with_errors(tmp_path, err), KITLIKE, limit=LIMIT)
    assert rep.pin_cap_per_cell[NAND].median == pytest.approx(LIMIT - 0.5 * STEP, abs=1e-7)
    assert rep.pin_cap_per_cell[NAND].n == 6
