"""Yosys maps a small design with a written cell library (the specification, section 6.3).

map_check() synthesises a design (by default pohit/checks/adder2.v, a 2-bit adder), maps it with
`abc -liberty` onto the library, prints `stat -liberty`, and writes the mapped netlist as JSON.
It fails unless:
  - yosys exits 0 and its log holds no ERROR;
  - the mapped netlist holds at least one cell, and only cells of the library (no internal $_*_
    cell left unmapped, no cell of another library);
  - at least one cell with two inputs was used: Yosys's abc maps nothing with fewer than three
    cell classes or without a two-input gate (the specification, section 5), so a library of an
    inverter, a three-input gate and a buffer must not pass, whatever abc makes of it;
  - when `must_use` names cells (full names or base names such as nor3_2), the mapped netlist
    holds at least one of them: a library that lacks the cells a design was chosen to exercise
    fails even where abc maps the design onto the remaining cells;
  - `stat -liberty` reports the same cells and a chip area;
  - a second yosys run proves the mapped netlist equivalent to the design (miter and SAT, with
    the cells' functions read from the same library).

DESIGN_SIX (pohit/checks/mux_nor_aoi.v) is the design that exercises the written cells beyond the
inverter, two-input gate and buffer; DESIGN_SIX_MUST_USE names the cells its mapping must use
(one of them at least). fa_1 is not among them: Yosys's abc leaves cells with two outputs out of
the cells it maps onto.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import libread
from . import CheckError, existing_file, tool, unsafe_in_path

ADDER2 = Path(__file__).with_name("adder2.v")
DESIGN_SIX = Path(__file__).with_name("mux_nor_aoi.v")
DESIGN_SIX_MUST_USE = ("sky130_fd_sc_hd__nor3_2", "sky130_fd_sc_hd__a2bb2oi_1", "sky130_fd_sc_hd__mux2i_4")


@dataclass(frozen=True)
class MapResult:
    cells: dict                    # cell name -> count in the mapped netlist
    two_input_cells: tuple         # library cells with two inputs that were used
    area: float                    # stat -liberty's chip area
    warnings: tuple = field(default=())
    mapped_verilog: Path | None = None
    must_use_used: tuple = field(default=())   # cells of `must_use` the mapping holds


def library_cells(liberty_path: Path) -> dict:
    """{cell name: number of input pins} of a Liberty file, as Pohit's reader sees it."""
    try:
        lib = libread.parse(Path(liberty_path).read_text())
    except libread.LibertyParseError as e:
        raise CheckError(f"{liberty_path}: Pohit's Liberty reader cannot read it: {e}") from None
    out = {}
    for c in lib.sub("cell"):
        out[c.name] = sum(1 for p in c.sub("pin") if p.attrs.get("direction") == "input")
    if not out:
        raise CheckError(f"{liberty_path}: no cells")
    return out


def _env() -> dict:
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    env.setdefault("TERM", "dumb")
    return env


def _yosys(script: Path, log: Path, run_dir: Path) -> str:
    proc = subprocess.run([tool("yosys"), "-q", "-l", str(log), str(script)], cwd=run_dir, env=_env(),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = (log.read_text() if log.is_file() else "") + "\n" + proc.stdout + "\n" + proc.stderr
    errors = [ln.strip() for ln in text.splitlines() if "ERROR" in ln]
    if errors:
        raise CheckError(f"yosys ({script.name}) reports: " + " | ".join(dict.fromkeys(errors)))
    if proc.returncode != 0:
        raise CheckError(f"yosys ({script.name}) exited {proc.returncode}; see {log}")
    return text


def _top_module(design: Path) -> str:
    mods = re.findall(r"^\s*module\s+([A-Za-z_]\w*)", design.read_text(), re.M)
    if len(mods) != 1:
        raise CheckError(f"{design}: expected one module, found {mods}")
    return mods[0]


def _path(p: Path) -> str:
    if unsafe_in_path(p):
        raise CheckError(f"path not usable in a yosys script: {str(p)!r}")
    return str(p)


_STAT_CELL = re.compile(r"^\s*(\d+)\s+(\d[\d.eE+-]*)\s+(\S+)\s*$")
_STAT_AREA = re.compile(r"Chip area for module '\\?(\S+)':\s*([-\d.eE+]+)")


def parse_stat(log: str, top: str) -> tuple[dict, float]:
    """(cell counts, chip area) from the last `stat -liberty` section of a yosys log."""
    i = log.rfind("Printing statistics.")
    if i < 0:
        raise CheckError("yosys log has no stat section")
    sec = log[i:]
    areas = _STAT_AREA.findall(sec)
    if not areas or areas[0][0] != top:
        raise CheckError(f"stat -liberty gave no chip area for {top}")
    cells = {}
    for line in sec[:sec.find("Chip area")].splitlines():
        m = _STAT_CELL.match(line)
        if m and not m.group(3).endswith("cells"):
            cells[m.group(3)] = int(m.group(1))
    return cells, float(areas[0][1])


def judge_mapping(used: dict, lib_cells: dict) -> tuple:
    """The two-input library cells used; CheckError when a cell is not of the library, nothing
    was mapped, or no two-input cell was used."""
    if not used or sum(used.values()) == 0:
        raise CheckError("the mapped netlist holds no cell")
    foreign = sorted(c for c in used if c not in lib_cells)
    if foreign:
        raise CheckError(f"the mapped netlist holds cells that are not of the library: {foreign}")
    two = tuple(sorted(c for c in used if lib_cells[c] == 2))
    if not two:
        raise CheckError(f"no two-input cell was used (mapped cells: {dict(used)}); abc mapped only "
                         f"cells of other input counts")
    return two


def _must_use_names(must_use) -> tuple:
    names = (must_use,) if isinstance(must_use, str) else tuple(must_use)
    if any(not isinstance(n, str) or not n.strip() for n in names):
        raise CheckError(f"must_use holds a name that is not a cell name: {names!r}")
    return names


def _names_cell(name: str, cell: str) -> bool:
    """A full cell name, or a base name (nor3_2) matching the part after the library's `__`."""
    return cell == name or ("__" not in name and cell.endswith("__" + name))


def judge_must_use(used: dict, lib_cells: dict, must_use) -> tuple:
    """The cells of the mapping that `must_use` names (sorted); CheckError naming them when the
    mapping holds none of them. An empty `must_use` asks for nothing and returns ()."""
    names = _must_use_names(must_use)
    if not names:
        return ()
    hit = tuple(sorted(c for c in used if used[c] > 0 and any(_names_cell(n, c) for n in names)))
    if not hit:
        absent = [n for n in names if not any(_names_cell(n, c) for c in lib_cells)]
        note = f"; not in the library: {absent}" if absent else ""
        raise CheckError(f"the mapped netlist uses none of the cells it must use {list(names)}{note} "
                         f"(mapped cells: {dict(used)})")
    return hit


def prove_equivalent(design, mapped_verilog, liberty_path, run_dir, top: str) -> None:
    """Prove with yosys (miter and SAT, cell functions from the library) that the mapped netlist
    computes what the design does; CheckError if the proof is not found."""
    design = existing_file(Path(design).resolve(), "design")
    mapped = existing_file(Path(mapped_verilog).resolve(), "mapped netlist")
    lib = existing_file(Path(liberty_path).resolve(), "Liberty file")
    run_dir = Path(run_dir).resolve()
    eq = run_dir / "equiv.ys"
    eq.write_text(f"read_verilog {_path(design)}\n"
                  f"proc\n"
                  f"rename {top} pohit_gold\n"
                  f"read_verilog {_path(mapped)}\n"
                  f"rename {top} pohit_gate\n"
                  f"read_liberty -ignore_miss_func {_path(lib)}\n"
                  f"miter -equiv -flatten -make_assert pohit_gold pohit_gate pohit_miter\n"
                  f"hierarchy -top pohit_miter\n"
                  f"sat -verify -prove-asserts pohit_miter\n")
    eq_log = _yosys(eq, run_dir / "equiv.log", run_dir)
    if "SAT proof finished - no model found: SUCCESS!" not in eq_log:
        raise CheckError("yosys did not prove the mapped netlist equivalent to the design")


def _abc_copy(lib: Path, run_dir: Path) -> Path:
    """A copy of the library named by its content, for `abc -liberty`. Yosys keeps the library it
    converts for abc in a cache under /tmp found by the file's path and reused while the file is
    not newer than the cache entry (seen with Yosys 0.69: a library rewritten at the same path
    within the same second was mapped with the cells of the old one); a name that changes with
    the content keeps a rewritten library from being mapped with an earlier one's cells."""
    data = lib.read_bytes()
    copy = run_dir / f"abc_{hashlib.sha256(data).hexdigest()[:16]}.lib"
    if not copy.is_file() or copy.read_bytes() != data:
        copy.write_bytes(data)
    return copy


def map_check(liberty_path, design_verilog=ADDER2, run_dir=".", top: str | None = None,
              must_use=()) -> MapResult:
    """Map `design_verilog` onto the library at `liberty_path` in run_dir; raise CheckError on a miss.
    `must_use`: cell names (full, or base names such as nor3_2) of which the mapping must hold at
    least one; empty asks for nothing beyond the other rules."""
    names = _must_use_names(must_use)
    lib = existing_file(Path(liberty_path).resolve(), "Liberty file")
    design = existing_file(Path(design_verilog).resolve(), "design")
    top = top or _top_module(design)
    lib_cells = library_cells(lib)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    mapped_v, mapped_json = run_dir / "mapped.v", run_dir / "mapped.json"
    for p in (mapped_v, mapped_json):
        p.unlink(missing_ok=True)
    abc_lib = _abc_copy(lib, run_dir)
    script = run_dir / "map.ys"
    script.write_text(f"read_verilog {_path(design)}\n"
                      f"synth -flatten -top {top}\n"
                      f"abc -liberty {_path(abc_lib)}\n"
                      f"opt_clean\n"
                      f"stat -liberty {_path(lib)}\n"
                      f"write_json {_path(mapped_json)}\n"
                      f"write_verilog -noattr {_path(mapped_v)}\n")
    log = _yosys(script, run_dir / "map.log", run_dir)
    if not mapped_json.is_file():
        raise CheckError("yosys wrote no mapped netlist")
    net = json.loads(mapped_json.read_text())
    if top not in net.get("modules", {}):
        raise CheckError(f"the mapped netlist has no module {top}")
    # $scopeinfo cells only record the hierarchy that flattening removed; they hold no logic
    used = Counter(c["type"] for c in net["modules"][top].get("cells", {}).values() if c["type"] != "$scopeinfo")
    internal = sorted(t for t in used if t.startswith("$"))
    if internal:
        raise CheckError(f"cells left unmapped by abc: {internal}")
    two = judge_mapping(dict(used), lib_cells)
    hit = judge_must_use(dict(used), lib_cells, names)
    stat_cells, area = parse_stat(log, top)
    if stat_cells != dict(used):
        raise CheckError(f"stat -liberty reports {stat_cells}, the netlist holds {dict(used)}")
    if not area > 0:
        raise CheckError(f"stat -liberty gives chip area {area}")
    prove_equivalent(design, mapped_v, lib, run_dir, top)
    warnings = tuple(dict.fromkeys(ln.strip() for ln in log.splitlines()
                                   if "Warning" in ln and "network is combinational" not in ln))
    return MapResult(cells=dict(used), two_input_cells=two, area=area, warnings=warnings, mapped_verilog=mapped_v,
                     must_use_used=hit)
