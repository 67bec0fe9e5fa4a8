"""Kit median gate at the plain-netlist figure (the specification, section 9: kit_median_plain,
limits.KIT_MEDIAN_PLAIN, 25 %), which the main job passes to kit_tables.check for the library
it characterises on the kit's own netlists. The synthetic libraries are those of
tests/checks_support.py (made up by tests/cases/make_synthetic.py); tests/test_checks_kit_tables.py
covers the extracted figure (10 %)."""
import pytest

from checks_support import BUF, CELLS, INV, KITLIKE, NAND, map_values, write
from pohit import limits
from pohit.checks import GateFailed, kit_tables

PLAIN = limits.KIT_MEDIAN_PLAIN
STEP = 0.0001          # 0.01 % of the kit's value


def written_with_errors(tmp_path, err_of, name="written.lib"):
    """The kit-like library's values times (1 + err_of(cell, kind, k)) (as
    tests/test_checks_kit_tables.py builds its written libraries)."""
    text = map_values(KITLIKE.read_text(), lambda c, kind, k, x: x * (1 + err_of(c, kind, k)))
    return write(tmp_path, name, text.replace("pohit_synthetic_kit", "pohit_written"))


def spread(m):
    """Errors whose median is m: one entry in seven 50 % (worse than m), one in seven 0, the
    rest m; so the median, not the mean or the worst, must decide."""
    return lambda c, kind, k: 0.5 if k % 7 == 0 else (0.0 if k % 7 == 1 else m)


def test_plain_limit_is_the_specification_s():
    """The edge tests below are written in fractions of PLAIN; this pins PLAIN itself."""
    assert PLAIN == pytest.approx(0.25)
    assert limits.SPEC["kit_median_plain"] == (25.0, "%")


@pytest.mark.parametrize("sign", [1, -1], ids=["above_kit", "below_kit"])
def test_plain_just_past_the_limit_fails(tmp_path, sign):
    """Every cell's median and the library's at 25.01 %, the written values above (sign +1) or
    below (-1) the kit's: four failures, and check() raises.
    Catches: a widened limit; '<' turned to '<= limit + slack'; a signed error (below-kit
    entries would then be negative and pass)."""
    lib = written_with_errors(tmp_path, lambda c, kind, k: sign * spread(PLAIN + STEP)(c, kind, k))
    rep = kit_tables.compare(lib, KITLIKE)
    assert rep.library.median == pytest.approx(PLAIN + STEP, abs=1e-7)
    fails = kit_tables.judge(rep, limit=PLAIN)
    assert len(fails) == 4                    # three cells and the library
    assert all("25.010%" in f and "limit of 25%" in f for f in fails)
    assert sorted(c for c in CELLS if any(c in f for f in fails)) == sorted(CELLS)
    with pytest.raises(GateFailed, match="25.010%"):
        kit_tables.check(lib, KITLIKE, limit=PLAIN)


@pytest.mark.parametrize("sign", [1, -1], ids=["above_kit", "below_kit"])
def test_plain_just_within_the_limit_passes(tmp_path, sign):
    """Every median at 24.99 %, above or below the kit: passes at the plain limit, and fails at
    the extracted one (10 %).
    Catches: judge() or check() ignoring its `limit` argument (the default is the extracted
    figure); a narrowed limit; an absolute instead of relative error."""
    lib = written_with_errors(tmp_path, lambda c, kind, k: sign * spread(PLAIN - STEP)(c, kind, k))
    rep = kit_tables.check(lib, KITLIKE, limit=PLAIN)
    assert rep.library.median == pytest.approx(PLAIN - STEP, abs=1e-7)
    for s in rep.per_cell.values():
        assert s.median == pytest.approx(PLAIN - STEP, abs=1e-7)
        assert s.worst == pytest.approx(0.5, abs=1e-7)
    assert kit_tables.judge(rep, limit=PLAIN) == []
    assert len(kit_tables.judge(rep)) == 4    # the default, kit_median_extracted
    with pytest.raises(GateFailed):
        kit_tables.check(lib, KITLIKE)


@pytest.mark.parametrize("failing", CELLS)
@pytest.mark.parametrize("sign", [1, -1], ids=["above_kit", "below_kit"])
def test_plain_one_cell_fails_alone(tmp_path, failing, sign):
    """One cell at 25.01 %, the other two at 24.98 %: exactly one failure, naming that cell;
    the library's median (mixed; 24.995 % when nand2_1, half the entries, is the failing one)
    stays within the limit.
    Catches: per-cell medians taken over the whole library (or the library's used for every
    cell), and a gate that reports only the library."""
    def err(c, kind, k):
        return sign * spread(PLAIN + STEP if c == failing else PLAIN - 2 * STEP)(c, kind, k)
    lib = written_with_errors(tmp_path, err)
    rep = kit_tables.compare(lib, KITLIKE)
    fails = kit_tables.judge(rep, limit=PLAIN)
    assert len(fails) == 1, fails
    assert fails[0].startswith(failing + ":") and "25.010%" in fails[0]
    for c in CELLS:
        want = PLAIN + STEP if c == failing else PLAIN - 2 * STEP
        assert rep.per_cell[c].median == pytest.approx(want, abs=1e-7)
    assert rep.library.median < PLAIN - 0.4 * STEP
    with pytest.raises(GateFailed, match=failing):
        kit_tables.check(lib, KITLIKE, limit=PLAIN)


def test_plain_markdown_verdicts_follow_the_limit(tmp_path):
    """The report's table marks cells by the limit it is given: at 24.99 % 'pass' under the
    plain limit, 'FAIL' under the extracted one. Catches: markdown() ignoring its limit."""
    lib = written_with_errors(tmp_path, spread(PLAIN - STEP))
    rep = kit_tables.compare(lib, KITLIKE)
    md_plain = kit_tables.markdown(rep, limit=PLAIN)
    md_ext = kit_tables.markdown(rep)
    assert "limit 25%" in md_plain and "FAIL" not in md_plain
    assert md_ext.count("| FAIL |") == 4
    for c in (INV, NAND, BUF):
        assert f"| cell {c} |" in md_plain
