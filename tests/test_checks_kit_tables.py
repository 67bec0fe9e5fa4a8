"""Kit median gate (the specification, section 9: kit_median_extracted)."""
import pytest

from checks_support import BUF, CELLS, GOOD, INV, KITLIKE, NAND, map_values, without_cell, without_group, write
from pohit import limits
from pohit.checks import CheckError, CheckFailed, GateFailed, kit_tables
from pohit.checks.kit_tables import Entry, Stat

LIMIT = limits.KIT_MEDIAN_EXTRACTED


def written_with_errors(tmp_path, err_of, name="written.lib"):
    """A written library: the kit-like library's values times (1 + err_of(cell, kind, k))."""
    text = map_values(KITLIKE.read_text(), lambda c, kind, k, x: x * (1 + err_of(c, kind, k)))
    return write(tmp_path, name, text.replace("pohit_synthetic_kit", "pohit_written"))


def spread(m):
    """Errors whose median is m: one in seven +50 %, one in seven 0, the rest m."""
    return lambda c, kind, k: 0.5 if k % 7 == 0 else (0.0 if k % 7 == 1 else m)


def test_synthetic_pair_passes():
    rep = kit_tables.check(GOOD, KITLIKE)
    assert rep.library.median == pytest.approx(0.04, rel=1e-4)
    assert set(rep.per_cell) == set(CELLS)
    assert rep.pin_cap.median == pytest.approx(0.03, rel=1e-3)
    md = kit_tables.markdown(rep)
    for word in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "pin capacitance", "library"):
        assert word in md


@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_limit_fails(tmp_path, sign):
    lib = written_with_errors(tmp_path, lambda c, kind, k: sign * spread(LIMIT + 0.0001)(c, kind, k))
    rep = kit_tables.compare(lib, KITLIKE)
    assert rep.library.median == pytest.approx(0.1001, abs=1e-7)
    fails = kit_tables.judge(rep)
    assert len(fails) == 4        # three cells and the library
    assert all("10.010%" in f for f in fails)
    with pytest.raises(GateFailed):
        kit_tables.check(lib, KITLIKE)


@pytest.mark.parametrize("sign", [1, -1])
def test_just_within_the_limit_passes(tmp_path, sign):
    lib = written_with_errors(tmp_path, lambda c, kind, k: sign * spread(LIMIT - 0.0001)(c, kind, k))
    rep = kit_tables.check(lib, KITLIKE)
    assert rep.library.median == pytest.approx(0.0999, abs=1e-7)
    for s in rep.per_cell.values():
        assert s.median == pytest.approx(0.0999, abs=1e-7)
        assert s.worst == pytest.approx(0.5, abs=1e-7)


def test_one_cell_fails_alone(tmp_path):
    lib = written_with_errors(tmp_path, lambda c, kind, k: 0.12 if c == NAND else 0.03)
    rep = kit_tables.compare(lib, KITLIKE)
    fails = kit_tables.judge(rep)
    assert len(fails) == 1
    assert NAND in fails[0] and "12.000%" in fails[0]
    assert rep.library.median == pytest.approx(0.075, abs=1e-7)


def test_one_table_type_is_reported(tmp_path):
    lib = written_with_errors(tmp_path, lambda c, kind, k: 0.3 if kind == "rise_transition" else 0.02)
    rep = kit_tables.check(lib, KITLIKE)
    assert rep.per_type["rise_transition"].median == pytest.approx(0.3, abs=1e-7)
    assert rep.per_type["cell_rise"].median == pytest.approx(0.02, abs=1e-7)


def test_missing_table_fails(tmp_path):
    lib = write(tmp_path, "w.lib", without_group(GOOD.read_text(), INV, "rise_transition"))
    with pytest.raises(GateFailed, match="rise_transition"):
        kit_tables.compare(lib, KITLIKE)


def test_missing_cell_fails(tmp_path):
    lib = write(tmp_path, "w.lib", without_cell(GOOD.read_text(), BUF))
    with pytest.raises(GateFailed, match="clkbuf_8"):
        kit_tables.compare(lib, KITLIKE, cells=CELLS)


def test_cell_missing_from_the_kit_fails(tmp_path):
    kit = write(tmp_path, "k.lib", without_cell(KITLIKE.read_text(), INV))
    with pytest.raises(CheckError, match="inv_1"):
        kit_tables.compare(GOOD, kit)


def test_other_grid_fails_without_interpolating(tmp_path):
    text = GOOD.read_text().replace("0.0700000, 0.1500000", "0.0710000, 0.1500000", 1)
    lib = write(tmp_path, "w.lib", text)
    with pytest.raises(GateFailed, match="index_1"):
        kit_tables.compare(lib, KITLIKE)


def test_other_grid_than_the_real_kit_fails():
    """The synthetic grid is made up, so against the kit's own Liberty the gate refuses."""
    with pytest.raises(GateFailed, match="kit's grid only"):
        kit_tables.compare(GOOD)


def test_missing_arc_fails(tmp_path):
    text = GOOD.read_text()
    c = text[text.index(f'cell ("{NAND}")'):]
    j = c.index('related_pin : "B"')
    start = c.rfind("timing ()", 0, j)
    depth, e = 0, start
    while True:
        if c[e] == "{":
            depth += 1
        elif c[e] == "}":
            depth -= 1
            if depth == 0:
                break
        e += 1
    lib = write(tmp_path, "w.lib", text.replace(c, c[:start] + c[e + 1:], 1))
    fails = kit_tables.judge(kit_tables.compare(lib, KITLIKE))
    assert any("B->Y" in f and "missing" in f for f in fails)


def test_wrong_timing_sense_fails(tmp_path):
    lib = write(tmp_path, "w.lib", GOOD.read_text().replace('"positive_unate"', '"negative_unate"'))
    fails = kit_tables.judge(kit_tables.compare(lib, KITLIKE))
    assert len(fails) == 1 and "clkbuf_8" in fails[0] and "timing_sense" in fails[0]


def test_missing_pin_capacitance_fails(tmp_path):
    text = GOOD.read_text()
    c = text[text.index(f'cell ("{INV}")'):]
    cut = c.replace("            capacitance : 0.0031000;\n", "", 1)
    assert cut != c
    lib = write(tmp_path, "w.lib", text.replace(c, cut, 1))
    fails = kit_tables.judge(kit_tables.compare(lib, KITLIKE))
    assert any("no capacitance" in f for f in fails)


def test_zero_kit_value_is_undecided(tmp_path):
    kit = write(tmp_path, "k.lib", map_values(KITLIKE.read_text(), lambda c, kind, k, x: 0.0 if k == 3 else x))
    with pytest.raises(CheckError, match="is 0"):
        kit_tables.compare(GOOD, kit)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(CheckFailed):
        kit_tables.compare(tmp_path / "none.lib", KITLIKE)
    with pytest.raises(CheckFailed):
        kit_tables.compare(GOOD, tmp_path / "none.lib")
    text = GOOD.read_text()
    with pytest.raises(CheckFailed):
        kit_tables.compare(write(tmp_path, "cut.lib", text[: len(text) // 2]), KITLIKE)


def _e(w, k, i):
    return Entry("c", "Y", "A", "cell_rise", i, 0, w, k)


def test_worst_is_the_largest_in_either_order():
    small, large = _e(1.01, 1.0, 0), _e(1.3, 1.0, 1)
    for order in ([small, large], [large, small]):
        s = Stat.of(order)
        assert s.worst == pytest.approx(0.3)
        assert "[1][0]" in s.worst_where


def test_median_of_an_even_count():
    s = Stat.of([_e(1.0 + x, 1.0, i) for i, x in enumerate((0.01, 0.02, 0.04, 0.5))])
    assert s.median == pytest.approx(0.03)
