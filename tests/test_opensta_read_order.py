"""The read order that makes Pohit's timing count in OpenSTA (docs/opensta_read_order.md).

When two libraries read define the same cell, OpenSTA (3.1, as run here) links the instance to the
cell of the FIRST library read but times it from the LAST one read. A design of Pohit's inverter
between two of the kit's flip-flops (tests/cases/opensta_read_order.v and .sdc) is timed with the
kit's Liberty and Pohit's committed library read in each order; each arc of the inverter that
OpenSTA reports (report_dcalc, and the row of the timed path through it) must equal the table of
the library read last, looked up bilinearly at the slew and load OpenSTA reports, and differ from
the other library's table at that point by far more than the tolerance:

- kit first, Pohit's library last (the order the doc gives): Pohit's tables;
- Pohit's library first, the kit last: the kit's tables (what the wrong order silently gives).

A check that cannot run fails: no sta on PATH, a missing library or case file, a warning or error
in OpenSTA's log, or a report this test cannot parse.
"""
import re
from pathlib import Path

import pytest

from pohit import libread
from pohit.checks import CheckError, existing_file, run_sta
from pohit.checks.interp import bilinear

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
DESIGN = CASES / "opensta_read_order.v"
SDC = CASES / "opensta_read_order.sdc"
POHIT_LIB = REPO / "samples" / "sky130_fd_sc_hd" / "tt_025C_1v80" / "pohit_sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__inv_1"

# ns. OpenSTA prints 9 digits here; the slew (ns) and load (pF) it prints are rounded to 1e-9, which
# moves a bilinear lookup by under 1e-8 ns (the tables' slopes are below 10 ns/pF and 1 ns/ns).
TOL_NS = 1e-6
# the two libraries' tables must differ at the reported point by at least this many tolerances,
# so that matching one of them within TOL_NS cannot be matching the other
APART = 100

# OpenSTA's arc names (input edge -> output edge) and the Liberty table each is timed from
ARCS = {("^", "v"): "cell_fall", ("v", "^"): "cell_rise"}


def _tcl_word(p: Path) -> str:
    s = str(p)
    if any(ch in s for ch in "{}\\\n"):
        raise CheckError(f"path not usable in a Tcl script: {s!r}")
    return "{" + s + "}"


def _library_name(path: Path) -> str:
    with open(path) as f:
        head = f.read(4000)
    m = re.search(r'^\s*library\s*\(\s*"?([^")\s]+)"?\s*\)', head, re.M)
    if not m:
        raise CheckError(f"{path}: no library group at its head")
    return m.group(1)


_NUM = r"-?\d+\.\d+"


def parse_dcalc(text: str) -> dict:
    """{(in edge, out edge): {'library', 'slew', 'load', 'delay'}} of a `report_dcalc -from u1/A
    -to u1/Y` report; CheckError on anything it cannot account for."""
    lib = re.findall(r"^Library: (\S+)$", text, re.M)
    cell = re.findall(r"^Cell: (\S+)$", text, re.M)
    if len(lib) != 1 or cell != [CELL]:
        raise CheckError(f"report_dcalc: expected one Library line and Cell {CELL}, got {lib} {cell}")
    heads = list(re.finditer(r"^A ([\^v]) -> Y ([\^v])$", text, re.M))
    if [(m.group(1), m.group(2)) for m in heads] != list(ARCS):
        raise CheckError(f"report_dcalc: arcs {[m.group(0) for m in heads]}, expected {list(ARCS)}")
    out = {}
    for k, m in enumerate(heads):
        block = text[m.end():heads[k + 1].start() if k + 1 < len(heads) else len(text)]
        slews = re.findall(rf"input_net_transition = ({_NUM})$", block, re.M)
        loads = re.findall(rf"total_output_net_capacitance = ({_NUM})$", block, re.M)
        delays = re.findall(rf"^Delay = ({_NUM})$", block, re.M)
        if len(slews) != 2 or len(loads) != 2 or len(delays) != 1 or len(set(slews)) != 1 or len(set(loads)) != 1:
            raise CheckError(f"report_dcalc arc {m.group(0)}: cannot read its slew, load and delay:\n{block}")
        out[(m.group(1), m.group(2))] = {"library": lib[0], "slew": float(slews[0]), "load": float(loads[0]),
                                         "delay": float(delays[0])}
    return out


def parse_path(text: str) -> dict:
    """{'slew', 'load', 'delay', 'edges'} of the inverter in one `report_checks -fields {slew cap
    input_pins}` path: the slew at u1/A, the load and delay at u1/Y."""
    rows = {}
    for line in text.splitlines():
        m = re.fullmatch(rf"\s*((?:{_NUM}\s+)+)([\^v]) (\S+) \((\S+)\)\s*", line)
        if m and m.group(3) in ("u1/A", "u1/Y"):
            if m.group(4) != CELL or m.group(3) in rows:
                raise CheckError(f"report_checks: unexpected row {line!r}")
            rows[m.group(3)] = ([float(x) for x in m.group(1).split()], m.group(2))
    if set(rows) != {"u1/A", "u1/Y"} or len(rows["u1/A"][0]) != 3 or len(rows["u1/Y"][0]) != 4:
        raise CheckError(f"report_checks: no rows of u1/A (slew, delay, time) and u1/Y (cap, slew, delay, "
                         f"time) in:\n{text}")
    (a_slew, _, _), a_edge = rows["u1/A"]
    (y_cap, _, y_delay, _), y_edge = rows["u1/Y"]
    return {"slew": a_slew, "load": y_cap, "delay": y_delay, "edges": (a_edge, y_edge)}


def time_inverter(libraries, run_dir: Path) -> dict:
    """Read `libraries` in that order, time the design and return what OpenSTA reports of u1."""
    for p in [*libraries, DESIGN, SDC]:
        existing_file(p, "input of the read-order run")
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / "read_order.tcl"
    script.write_text(
        "".join(f"read_liberty {_tcl_word(p)}\n" for p in libraries)
        + f"read_verilog {_tcl_word(DESIGN)}\nlink_design top\nread_sdc {_tcl_word(SDC)}\n"
        "puts \"@@UNITS\"\nreport_units\n"
        "puts \"@@DCALC\"\nreport_dcalc -from u1/A -to u1/Y -digits 9\n"
        "puts \"@@RISE\"\nreport_checks -rise_through u1/Y -fields {slew cap input_pins} -digits 9\n"
        "puts \"@@FALL\"\nreport_checks -fall_through u1/Y -fields {slew cap input_pins} -digits 9\n"
        "puts \"@@DONE\"\n")
    log = run_sta(script, run_dir, "read_order.log")
    bad = [l for l in log.splitlines() if re.match(r"\s*(Warning|Error)", l)]
    if bad:
        raise CheckError("OpenSTA warned or failed:\n" + "\n".join(bad[:10]))
    parts = re.split(r"^@@(UNITS|DCALC|RISE|FALL|DONE)$", log, flags=re.M)
    if [parts[i] for i in range(1, len(parts), 2)] != ["UNITS", "DCALC", "RISE", "FALL", "DONE"]:
        raise CheckError(f"OpenSTA did not print every section of the script:\n{log[-2000:]}")
    sec = {parts[i]: parts[i + 1] for i in range(1, len(parts), 2)}
    if not (re.search(r"^\s*time 1ns$", sec["UNITS"], re.M) and re.search(r"^\s*capacitance 1pF$", sec["UNITS"], re.M)):
        raise CheckError(f"OpenSTA reports in units other than ns and pF:\n{sec['UNITS']}")
    return {"dcalc": parse_dcalc(sec["DCALC"]), "rise": parse_path(sec["RISE"]), "fall": parse_path(sec["FALL"])}


def tables(path: Path) -> dict:
    """{table type: Table} of the inverter's arc A -> Y in a Liberty file (libread checks shapes)."""
    return libread.arc_tables(libread.read_cell(path, CELL), "Y", "A")


def _units_ns_pf(path: Path):
    with open(path) as f:
        head = f.read(6000)
    assert re.search(r'time_unit\s*:\s*"1ns"', head), f"{path}: time_unit is not 1ns"
    assert re.search(r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)', head), f"{path}: load unit is not 1 pF"


@pytest.fixture(scope="module")
def libs(kit):
    kit_lib = existing_file(kit.reference_liberty, "the kit's Liberty")
    pohit_lib = existing_file(POHIT_LIB, "Pohit's committed library")
    for p in (kit_lib, pohit_lib):
        _units_ns_pf(p)
    return {"kit": (kit_lib, tables(kit_lib)), "pohit": (pohit_lib, tables(pohit_lib))}


def _check_timed_from(got: dict, libs: dict, timed: str, other: str, linked: str):
    """Each arc's delay (report_dcalc and the path row) is `timed`'s table at the reported point,
    within TOL_NS, and `other`'s table there is at least APART * TOL_NS away."""
    seen = []
    for (a, y), kind in ARCS.items():
        d = got["dcalc"][(a, y)]
        assert d["library"] == linked, f"OpenSTA linked u1 to {d['library']}, expected {linked}"
        path = got["rise" if y == "^" else "fall"]
        assert path["edges"] == (a, y)
        # the timed path uses the arc report_dcalc shows
        assert path["slew"] == pytest.approx(d["slew"], abs=2e-9)
        assert path["load"] == pytest.approx(d["load"], abs=2e-9)
        assert path["delay"] == pytest.approx(d["delay"], abs=TOL_NS)
        want_t, other_t = libs[timed][1][kind], libs[other][1][kind]
        for t in (want_t, other_t):   # inside both grids: no extrapolation
            assert t.index_1[0] <= d["slew"] <= t.index_1[-1] and t.index_2[0] <= d["load"] <= t.index_2[-1]
        want = bilinear(want_t, d["slew"], d["load"])
        not_this = bilinear(other_t, d["slew"], d["load"])
        assert abs(want - not_this) > APART * TOL_NS, (kind, want, not_this)
        assert d["delay"] == pytest.approx(want, abs=TOL_NS), (
            f"{kind} at slew {d['slew']} ns, load {d['load']} pF: OpenSTA {d['delay']} ns, {timed}'s table "
            f"{want:.9f} ns, {other}'s table {not_this:.9f} ns")
        seen.append((kind, d["slew"], d["load"], d["delay"], want, not_this))
    return seen


def test_kit_first_pohit_last_times_from_pohits_tables(libs, tmp_path):
    """The order of docs/opensta_read_order.md: the kit's Liberty, then Pohit's library. The
    inverter is linked to the kit's cell of that name but timed from Pohit's tables."""
    kit_lib, pohit_lib = libs["kit"][0], libs["pohit"][0]
    got = time_inverter([kit_lib, pohit_lib], tmp_path / "kit_then_pohit")
    _check_timed_from(got, libs, timed="pohit", other="kit", linked=_library_name(kit_lib))


def test_pohit_first_kit_last_times_from_the_kits_tables(libs, tmp_path):
    """The wrong order: Pohit's library, then the kit's. The inverter is linked to Pohit's cell
    (OpenSTA names Pohit's library) yet timed from the kit's tables."""
    kit_lib, pohit_lib = libs["kit"][0], libs["pohit"][0]
    got = time_inverter([pohit_lib, kit_lib], tmp_path / "pohit_then_kit")
    _check_timed_from(got, libs, timed="kit", other="pohit", linked=_library_name(pohit_lib))


def test_unparsed_report_fails():
    with pytest.raises(CheckError, match="cannot read its slew"):
        parse_dcalc(f"Library: x\nCell: {CELL}\nA ^ -> Y v\nDelay = 0.1\nA v -> Y ^\nDelay = 0.1\n")
    with pytest.raises(CheckError, match="no rows of u1/A"):
        parse_path("No paths found.\n")


def test_sta_missing_fails(libs, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CheckError, match="sta is not on PATH"):
        time_inverter([libs["kit"][0], libs["pohit"][0]], tmp_path / "run")
