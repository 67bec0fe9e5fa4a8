"""The project's figures against the specification's: section 9's table, row by row, against
pohit.limits.SPEC; section 2.1's kit and conditions against the kit record the checks use; and
the timed path's constraints against the kit's table grids. The specification lies beside the
repository, in shared/; a missing file fails, it is not skipped."""
import re
from pathlib import Path

import pytest

from pohit import libread, limits

SPEC = Path(__file__).resolve().parents[2] / "shared" / "specification.md"


def spec_text() -> str:
    assert SPEC.is_file(), f"the specification is missing: {SPEC}"
    return SPEC.read_text()


def section(text: str, number: str) -> str:
    m = re.search(rf"^## {re.escape(number)}\. .*?$(.*?)(?=^## |\Z)", text, re.M | re.S)
    assert m, f"no section {number} in the specification"
    return m.group(1)


def spec_rows() -> list:
    rows = []
    for line in section(spec_text(), "9").splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if not line.strip().startswith("|") or cells[0] in ("name", "") or set(cells[0]) <= {"-"}:
            continue
        assert len(cells) == 4, f"row not understood: {line!r}"
        rows.append(tuple(cells[:3]))
    return rows


def test_spec_file_is_there():
    spec_text()


def test_section_9_rows_match_limits():
    rows = spec_rows()
    assert len(rows) >= 19
    names = [r[0] for r in rows]
    assert len(set(names)) == len(names)
    assert set(names) == set(limits.SPEC), (set(names) ^ set(limits.SPEC))
    for name, value, unit in rows:
        v, u = limits.SPEC[name]
        assert float(value) == float(v), f"{name}: specification {value}, limits {v}"
        assert unit == u, f"{name}: specification unit {unit}, limits {u}"


def test_derived_constants_follow_spec():
    s = limits.SPEC
    assert limits.UNSEEN_REL == s["unseen_rel"][0] / 100
    assert limits.UNSEEN_ABS == s["unseen_abs"][0] * 1e-12
    assert limits.PATH_REL == s["path_rel"][0] / 100
    assert limits.KIT_MEDIAN_EXTRACTED == s["kit_median_extracted"][0] / 100
    assert limits.KIT_MEDIAN_PLAIN == s["kit_median_plain"][0] / 100


def test_kit_and_conditions_are_section_2_1():
    from pohit.kit import load_kit
    sec = section(spec_text(), "2")
    m = re.search(r"^2\.1 (\S+), library (\S+),.*?section (\w+), (-?\d+) C, ([\d.]+) V, the conditions of the kit's (\w+) Liberty",
                  sec, re.M)
    assert m, "section 2.1 not understood"
    kit_name, library, model_section, temp, vdd, corner = m.groups()
    k = load_kit()
    assert (k.name, k.library) == (kit_name, library)
    assert k.conditions.corner == corner
    assert k.conditions.section == model_section
    assert k.conditions.temperature == float(temp)
    assert k.conditions.vdd == float(vdd)
    assert k.reference_liberty.name == f"{library}__{corner}.lib"


def test_gates_use_extracted_parasitics():
    """The checks run on extracted netlists (RC), so the kit median gate's default limit is
    kit_median_extracted."""
    import inspect
    from pohit.checks import kit_tables, path, unseen
    for f in (kit_tables.check, kit_tables.judge):
        assert inspect.signature(f).parameters["limit"].default == limits.KIT_MEDIAN_EXTRACTED
    for mod in (path, unseen):
        assert "extract_and_lvs" in inspect.getsource(mod.check)


def test_path_constraints_lie_on_the_kit_grids():
    """The SDC's input transition and load are inside the kit's grids for the chain's first
    input and last output, so the path gate compares without extrapolating past the kit's range."""
    from pohit.checks import path
    from pohit.kit import load_kit
    c = path.read_sdc()
    k = load_kit()
    first = libread.arc_tables(libread.read_cell(k.reference_liberty, path.CHAIN[0][0]), "Y", "A")["cell_rise"]
    last = libread.arc_tables(libread.read_cell(k.reference_liberty, path.CHAIN[2][0]), "X", "A")["cell_rise"]
    assert first.index_1[0] < c["input_transition"] < first.index_1[-1]
    assert last.index_2[0] < c["load"] < last.index_2[-1]


def test_reference_ramp_follows_the_sdc():
    """20-80 % equals the SDC's transition: the full ramp is transition / 0.6 with the kit's thresholds."""
    from pohit.checks import path, unseen
    from pohit.kit import load_kit
    fig = unseen.library_figures(load_kit().reference_liberty)
    assert (fig.slew_lo_pct, fig.slew_hi_pct, fig.slew_derate) == (20.0, 80.0, 1.0)
    t = path.read_sdc()["input_transition"] * fig.time_s
    assert unseen.ramp_s(t, fig) == pytest.approx(t / 0.6)
