"""Timed path gate (the specification, section 9: path_rel 10 %, limits.PATH_REL): short chains of
cells, each timed by OpenSTA on a written library and run in ngspice on the cells' extracted
netlists, for a rising and a falling input; each STA arrival time must be within PATH_REL of the
transistor-level delay.

The paths (PATHS, in this order; inv_buf a -> u1 -> u2 -> y, every other a -> u1 -> u2 -> u3
-> y; each with inv_1 first and clkbuf_8 last):
  chain        inv_1 -> nand2_1 pin A (B tied to 1, its non-controlling value) -> clkbuf_8;
               a rising input gives a rising output.
  mux2i_s_neg  inv_1 -> mux2i_4 pin S (A0 tied to 0, A1 to 1: Y = !S) -> clkbuf_8; the arc S -> Y
               is not unate in the cell, negative unate under these ties; rising gives rising.
  mux2i_s_pos  inv_1 -> mux2i_4 pin S (A0 tied to 1, A1 to 0: Y = S) -> clkbuf_8; the same arc,
               positive unate under these ties; rising gives falling.
  fa_cout      inv_1 -> fa_1 pin A -> COUT (B tied to 0, CIN to 1: COUT = A; SUM left open)
               -> clkbuf_8; rising gives falling.
  inv_buf      inv_1 -> clkbuf_8, no side inputs (no constants for OpenSTA to propagate);
               rising gives falling. With every timing_sense written the other way (the planted
               fault of the specification, section 7.6) OpenSTA still finds this path, through
               inv_1's and clkbuf_8's tables of the other output edge, and its delay leaves
               path_rel (tests/test_faults.py); on chain and fa_cout it instead disables the arc
               through u2, whose sense it works out from the ties, and finds no path
               (tests/test_checks_path_paths.py).
  fa_sum_pos   inv_1 -> fa_1 pin A -> SUM (B tied to 0, CIN to 0: SUM = A; COUT left open)
               -> clkbuf_8; the arc A -> SUM is not unate in the cell, positive unate under
               these ties; rising gives falling.
  fa_sum_neg   inv_1 -> fa_1 pin A -> SUM (B tied to 0, CIN to 1: SUM = !A; COUT left open)
               -> clkbuf_8; the same arc, negative unate under these ties; rising gives rising.
               Each fa_sum path's ties are the slower, for a rising input in ngspice, of the two
               that give its sense (its deck's header). With every timing_sense written the other
               way OpenSTA still finds both fa_sum paths (fa_1's two A -> SUM groups swap their
               senses) with other delays (tests/test_checks_path_paths.py).
Each path has its Verilog module (pohit/checks/chain.v, chain_<name>.v) and its separately
written reference deck (pohit/reference_decks/chain_ref.sp, chain_<name>_ref.sp). All share the constraints
pohit/checks/chain.sdc (input transition on a and load on y, no clock: the paths are reported
unconstrained); each deck's ramp has the SDC's transition between the library's slew thresholds
(20-80 %: full ramp = transition / 0.6) and the SDC's load on y.

OpenSTA and the non-unate arcs: the Verilog ties mux2i_4's A0 and A1 (fa_1's B and CIN) to
constants, and OpenSTA (3.1) propagates them. It times S -> Y (A -> SUM) through the timing group
whose sense the ties give, and only that one: asked for the other output edge at y, report_checks
finds no path for either input edge, and scaling the other group's delay tables leaves mux2i_4's
(fa_1's) delay on the path as it was (tests/test_checks_path_paths.py). The transition it carries
on from Y (SUM) is not so filtered: with the positive_unate group's tables alone scaled up, the
mux2i_s_neg path's slew at Y became the scaled group's (the larger), and on the seven-cell
synthetic library the fa_sum_pos path's slew at SUM is the negative_unate group's, so the
downstream clkbuf_8 delay may see the other group's transition. The STA script names the output
edge at y that the deck's ties give (-rise_to / -fall_to), so that STA times the edge the deck
measures; the report's edge at y and the cell on each of the path's pins are checked, and a report
with no path fails (CheckError).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from .. import limits, spice
from . import REFERENCE_DECKS, CheckError, GateFailed, existing_file, run_sta, tool
from .unseen import LibFigures, library_figures, ramp_s, subckt_ports

HERE = Path(__file__).parent
CHAIN_V = HERE / "chain.v"
CHAIN_SDC = HERE / "chain.sdc"
CHAIN_DECK = REFERENCE_DECKS / "chain_ref.sp"
TOP = "chain"
IN_PORT, OUT_PORT = "a", "y"
EDGES = ("rise", "fall")
RAIL_FRACTION = 0.02


class ChainCell(NamedTuple):
    """One cell of a path: its full name, its instance in the path's Verilog, its output pin on
    the path, the port order the path's deck is written for, and the deck field that takes the
    path of its extracted netlist."""
    cell: str
    inst: str
    out: str
    ports: tuple
    field: str


@dataclass(frozen=True)
class PathSpec:
    name: str
    verilog: Path
    top: str
    deck: Path
    cells: tuple               # ChainCell, from a to y
    y_edges: tuple             # ((input edge at a, output edge at y), ...) for rise and fall
    ties: str                  # the side inputs, in words
    in_port: str = IN_PORT
    out_port: str = OUT_PORT

    def y_edge(self, edge: str) -> str:
        """The edge at y that the deck's side inputs give for `edge` at a."""
        got = dict(self.y_edges)
        if edge not in got:
            raise CheckError(f"path {self.name}: no output edge for a {edge} input")
        return got[edge]

    def rows(self) -> list:
        """The pins the STA report must list, in order."""
        return [self.in_port] + [f"{c.inst}/{c.out}" for c in self.cells] + [self.out_port]


_INV = ChainCell("sky130_fd_sc_hd__inv_1", "u1", "Y", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), "inv_netlist")
_BUF = ChainCell("sky130_fd_sc_hd__clkbuf_8", "u3", "X", ("A", "VGND", "VNB", "VPB", "VPWR", "X"), "buf_netlist")
_SAME = (("rise", "rise"), ("fall", "fall"))
_INVERTED = (("rise", "fall"), ("fall", "rise"))

# The first path: its cells, their instances in chain.v, and the port order chain_ref.sp is
# written for (CHAIN[i][0] is the i-th cell's full name).
CHAIN = (
    _INV,
    ChainCell("sky130_fd_sc_hd__nand2_1", "u2", "Y", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), "nand_netlist"),
    _BUF,
)
CHAIN_SPEC = PathSpec("chain", CHAIN_V, TOP, CHAIN_DECK, CHAIN, _SAME, "nand2_1 B = 1")

_MUX = ChainCell("sky130_fd_sc_hd__mux2i_4", "u2", "Y", ("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"),
                 "mux_netlist")
_FA = ChainCell("sky130_fd_sc_hd__fa_1", "u2", "COUT", ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"),
                "fa_netlist")

# fa_1 with SUM on the path (the non-unate arc A -> SUM); same ports and deck field as _FA
_FA_SUM = _FA._replace(out="SUM")

# inv_buf's clkbuf_8 is the second instance of its Verilog (chain_inv_buf.v)
_BUF_U2 = _BUF._replace(inst="u2")

PATHS = (
    CHAIN_SPEC,
    PathSpec("mux2i_s_neg", HERE / "chain_mux2i_s_neg.v", "chain_mux2i_s_neg", REFERENCE_DECKS / "chain_mux2i_s_neg_ref.sp",
             (_INV, _MUX, _BUF), _SAME, "mux2i_4 A0 = 0, A1 = 1 (Y = !S)"),
    PathSpec("mux2i_s_pos", HERE / "chain_mux2i_s_pos.v", "chain_mux2i_s_pos", REFERENCE_DECKS / "chain_mux2i_s_pos_ref.sp",
             (_INV, _MUX, _BUF), _INVERTED, "mux2i_4 A0 = 1, A1 = 0 (Y = S)"),
    PathSpec("fa_cout", HERE / "chain_fa_cout.v", "chain_fa_cout", REFERENCE_DECKS / "chain_fa_cout_ref.sp",
             (_INV, _FA, _BUF), _INVERTED, "fa_1 B = 0, CIN = 1 (COUT = A), SUM open"),
    PathSpec("inv_buf", HERE / "chain_inv_buf.v", "chain_inv_buf", REFERENCE_DECKS / "chain_inv_buf_ref.sp",
             (_INV, _BUF_U2), _INVERTED, "none"),
    PathSpec("fa_sum_pos", HERE / "chain_fa_sum_pos.v", "chain_fa_sum_pos", REFERENCE_DECKS / "chain_fa_sum_pos_ref.sp",
             (_INV, _FA_SUM, _BUF), _INVERTED, "fa_1 B = 0, CIN = 0 (SUM = A), COUT open"),
    PathSpec("fa_sum_neg", HERE / "chain_fa_sum_neg.v", "chain_fa_sum_neg", REFERENCE_DECKS / "chain_fa_sum_neg_ref.sp",
             (_INV, _FA_SUM, _BUF), _SAME, "fa_1 B = 0, CIN = 1 (SUM = !A), COUT open"),
)


def paths_for(cells) -> tuple:
    """The paths of PATHS whose every cell is in `cells` (full names), in PATHS' order: the paths
    a library of those cells can time."""
    have = set(cells)
    return tuple(p for p in PATHS if all(c.cell in have for c in p.cells))


def path_cells(paths=PATHS) -> list:
    """Full names of the cells the paths use, each once, in order of first use."""
    out = []
    for spec in paths:
        out += [c.cell for c in spec.cells if c.cell not in out]
    return out


# --- SDC ------------------------------------------------------------------------------------

_SDC_LINE = re.compile(r"^(set_input_transition|set_load)\s+([-+0-9.eE]+)\s+\[get_ports\s+(\w+)\]\s*$")


def read_sdc(path=CHAIN_SDC) -> dict:
    """{'input_transition': value, 'load': value} (library units) from the paths' SDC; any
    other command fails."""
    got = {}
    for n, raw in enumerate(existing_file(path, "SDC").read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        m = _SDC_LINE.match(line)
        if not m:
            raise CheckError(f"{path} line {n}: not understood: {line!r}")
        cmd, val, port = m.groups()
        want = IN_PORT if cmd == "set_input_transition" else OUT_PORT
        if port != want:
            raise CheckError(f"{path} line {n}: {cmd} on port {port}, expected {want}")
        key = "input_transition" if cmd == "set_input_transition" else "load"
        if key in got:
            raise CheckError(f"{path}: {cmd} given twice")
        got[key] = float(val)
    for k in ("input_transition", "load"):
        if k not in got:
            raise CheckError(f"{path}: no {k}")
        if not got[k] > 0:
            raise CheckError(f"{path}: {k} {got[k]} is not positive")
    return got


# --- OpenSTA ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class PathRow:
    edge: str          # ^ or v
    pin: str
    cell: str          # the cell or port kind in parentheses
    delay: float
    time: float
    slew: float | None
    cap: float | None


@dataclass(frozen=True)
class StaPath:
    edge: str           # input edge: rise or fall
    arrival: float      # data arrival time, library time units
    rows: tuple


_MARK = {"rise": "^", "fall": "v"}
_ROW = re.compile(r"^(?P<nums>(?:\s*-?[0-9.]+(?:e[-+]?\d+)?)+)\s+(?P<edge>[\^v])\s+(?P<pin>\S+)(?:\s+\((?P<cell>[^)]*)\))?\s*$")
_ARRIVAL = re.compile(r"^\s*(-?[0-9.]+)\s+data arrival time\s*$")
_KNOWN = [re.compile(p) for p in (
    r"^Startpoint: \S+ \(input port\)$", r"^Endpoint: \S+ \(output port\)$", r"^Path Group: unconstrained$",
    r"^Path Type: max$", r"^(Cap\s+)?(Slew\s+)?Delay\s+Time\s+Description$", r"^-+$",
    r"^\(Path is unconstrained\)$")]


def parse_report(text: str, edge: str, spec: PathSpec = CHAIN_SPEC) -> StaPath:
    """One `report_checks -format full` section of a path; CheckError on a missing section
    (start, end, the path's pins, data arrival time), a line it does not know, a cell other than
    the path's on one of its pins, or an edge at a or y other than the input edge and the output
    edge the path's side inputs give."""
    start = end = ptype = None
    rows, arrival = [], None
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if line == "No paths found.":
            raise CheckError(f"path {spec.name}: OpenSTA found no path from a {edge} input at {spec.in_port} "
                             f"to a {spec.y_edge(edge)} output at {spec.out_port}")
        if line.startswith("Path Type:"):
            if ptype is not None:
                raise CheckError("two path types in one report")
            ptype = line.split(":", 1)[1].strip()
        if line.startswith("Startpoint:"):
            start = line.split()[1]
        if line.startswith("Endpoint:"):
            end = line.split()[1]
        if any(k.match(line) for k in _KNOWN):
            continue
        if m := _ARRIVAL.match(line):
            if arrival is not None:
                raise CheckError("two data arrival times in one report")
            arrival = float(m.group(1))
            continue
        if m := _ROW.match(raw.rstrip()):
            nums = [float(x) for x in m.group("nums").split()]
            if len(nums) not in (2, 3, 4):
                raise CheckError(f"STA report row not understood: {line!r}")
            slew = cap = None
            if len(nums) == 4:
                cap, slew = nums[0], nums[1]
            elif len(nums) == 3:
                slew = nums[0]
            rows.append(PathRow(m.group("edge"), m.group("pin"), m.group("cell") or "", nums[-2], nums[-1], slew, cap))
            continue
        if re.match(r"^\s*[0-9.]+\s+[0-9.]+\s+[\^v]\s+input external delay$", line):
            continue
        raise CheckError(f"STA report line not understood: {line!r}")
    if start != spec.in_port or end != spec.out_port:
        raise CheckError(f"STA report is not the path {spec.in_port} -> {spec.out_port} (start {start}, end {end})")
    if arrival is None:
        raise CheckError("STA report has no data arrival time")
    if ptype != "max":
        raise CheckError(f"STA report's path type is {ptype!r}, not max")
    pins = [r.pin for r in rows]
    need = spec.rows()
    it = iter(pins)
    if not all(p in it for p in need):
        raise CheckError(f"STA path {pins} does not run through {need}")
    kinds = {r.pin: r.cell for r in rows}
    for c in spec.cells:
        if kinds[f"{c.inst}/{c.out}"] != c.cell:
            raise CheckError(f"STA path's {c.inst}/{c.out} is a {kinds[f'{c.inst}/{c.out}']!r}, path {spec.name} "
                             f"has {c.cell} there")
    first = next(r for r in rows if r.pin == spec.in_port)
    if first.edge != _MARK[edge]:
        raise CheckError(f"STA path for a {edge} input starts with {first.edge} at {spec.in_port}")
    if abs(rows[-1].time - arrival) > 1e-9 * max(1.0, abs(arrival)) or rows[-1].pin != spec.out_port:
        raise CheckError(f"STA data arrival time {arrival} is not the time at {spec.out_port}")
    want = _MARK[spec.y_edge(edge)]
    if rows[-1].edge != want:
        raise CheckError(f"path {spec.name}: STA path for a {edge} input ends with {rows[-1].edge} at "
                         f"{spec.out_port}; the side inputs ({spec.ties}) give {want}")
    return StaPath(edge=edge, arrival=arrival, rows=tuple(rows))


def parse_sta_log(text: str, spec: PathSpec = CHAIN_SPEC) -> dict:
    """{edge: StaPath} from the log of a path's STA script; any warning or error fails."""
    bad = [ln.strip() for ln in text.splitlines() if re.search(r"\b(Warning|Error)\b", ln)]
    if bad:
        raise CheckError("OpenSTA warned or erred:\n  " + "\n  ".join(bad[:20]))
    parts = re.split(r"^@@REPORT (\w+)\s*$", text, flags=re.M)
    if parts[0].strip():
        raise CheckError(f"OpenSTA printed before the reports: {parts[0].strip()[:200]!r}")
    out = {}
    for edge, body in zip(parts[1::2], parts[2::2]):
        if "@@END" in body:
            body, tail = body.split("@@END", 1)
            if tail.strip():
                raise CheckError(f"OpenSTA printed after the reports: {tail.strip()[:200]!r}")
            out["@@END"] = None
        if edge not in EDGES or edge in out:
            raise CheckError(f"unexpected report section {edge!r}")
        out[edge] = parse_report(body, edge, spec)
    if "@@END" not in out:
        raise CheckError(f"OpenSTA did not finish the script of path {spec.name} (no @@END)")
    del out["@@END"]
    missing = [e for e in EDGES if e not in out]
    if missing:
        raise CheckError(f"STA report sections missing: {missing}")
    return out


def sta_script(lib: Path, verilog: Path, sdc: Path, spec: PathSpec = CHAIN_SPEC) -> str:
    """The Tcl script that reports a path's max arrival at y for a rising and a falling input,
    each to the output edge the path's side inputs give."""
    for p in (lib, verilog, sdc):
        if any(ch in str(p) for ch in "{}\\\n "):
            raise CheckError(f"path not usable in Tcl: {p}")
    fields = "-format full -digits 4 -fields {slew cap}"
    text = (f"read_liberty {{{lib}}}\n"
            f"read_verilog {{{verilog}}}\n"
            f"link_design {spec.top}\n"
            f"read_sdc {{{sdc}}}\n")
    for e in EDGES:
        text += (f'puts "@@REPORT {e}"\n'
                 f"report_checks -unconstrained -path_delay max -{e}_from [get_ports {spec.in_port}] "
                 f"-{spec.y_edge(e)}_to [get_ports {spec.out_port}] {fields}\n")
    return text + 'puts "@@END"\n'


def sta_path(liberty_path, run_dir, verilog=None, sdc=CHAIN_SDC, spec: PathSpec = CHAIN_SPEC) -> dict:
    """OpenSTA's arrival time at y for a rising and a falling input: {edge: StaPath}. The log is
    run_dir/<path name>_sta.log (chain_sta.log for the first path)."""
    lib = existing_file(Path(liberty_path).resolve(), "Liberty file")
    verilog = existing_file(Path(verilog or spec.verilog).resolve(), f"Verilog of path {spec.name}")
    sdc = existing_file(Path(sdc).resolve(), "path SDC")
    tool("sta")  # fail at once, naming it, when OpenSTA is missing
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / f"{spec.name}_sta.tcl"
    script.write_text(sta_script(lib, verilog, sdc, spec))
    return parse_sta_log(run_sta(script, run_dir, f"{spec.name}_sta.log"), spec)


# --- ngspice ----------------------------------------------------------------------------------

def rail_check(y_start: float, y_between: float, y_end: float, vdd: float, rising: bool = True,
               fraction: float = RAIL_FRACTION) -> None:
    """CheckError unless y sits within `fraction` of VDD of its rail before the first input edge,
    between the edges and at the end. rising: y rises for a rising input (it starts and ends
    low), else it starts and ends high."""
    lo, hi = (0.0, vdd) if rising else (vdd, 0.0)
    tol = fraction * vdd
    if not (abs(y_start - lo) <= tol and abs(y_between - hi) <= tol and abs(y_end - lo) <= tol):
        raise CheckError(f"path output not settled (start {y_start:.4g} V, between {y_between:.4g} V, "
                         f"end {y_end:.4g} V; expected {lo:g}, {hi:g}, {lo:g} V within {tol:.4g} V): undecided")


def spice_path(netlists: dict, run_dir, fig: LibFigures, sdc=CHAIN_SDC, kit=None, deck_path=None,
               spec: PathSpec = CHAIN_SPEC) -> dict:
    """Transistor-level delay (s) of a path, a -> y, for a rising and a falling input.
    netlists maps each of the path's cells (full name) to its extracted netlist."""
    from ..kit import load_kit
    kit = kit or load_kit()
    c = read_sdc(sdc)
    deck_path = deck_path or spec.deck
    template = existing_file(deck_path, f"reference deck of path {spec.name}").read_text()
    fields = {}
    for cell in spec.cells:
        if cell.cell not in netlists:
            raise CheckError(f"no extracted netlist for {cell.cell}")
        p = existing_file(netlists[cell.cell], f"extracted netlist of {cell.cell}")
        got = subckt_ports(p, cell.cell)
        if got != list(cell.ports):
            raise CheckError(f"{p}: ports {got}, the deck of path {spec.name} is written for {list(cell.ports)}")
        fields[cell.field] = str(p.resolve())
    vdd = kit.conditions.vdd
    if fig.vdd is not None and abs(fig.vdd - vdd) > 1e-9:
        raise CheckError(f"library nom_voltage {fig.vdd} V is not the kit corner's {vdd} V")
    ramp_ns = ramp_s(c["input_transition"] * fig.time_s, fig) * 1e9
    load_pF = c["load"] * fig.cap_F * 1e12
    settle_ns = 3.0 + 3.0 * ramp_ns + 20.0 * load_pF
    t_rise = 0.2
    t_fall = t_rise + ramp_ns + settle_ns
    t_end = t_fall + ramp_ns + settle_ns
    t_stop = t_end + 0.1
    try:
        deck = spice.render(template, models="\n".join(kit.model_lines("short")), **fields,
                            vdd=f"{vdd:g}", temp_C=f"{kit.conditions.temperature:g}",
                            ramp_ns=f"{ramp_ns:.9g}", load_pF=f"{load_pF:.9g}", t_rise_ns=f"{t_rise:.9g}",
                            t_fall_ns=f"{t_fall:.9g}", t_end_ns=f"{t_end:.9g}", t_stop_ns=f"{t_stop:.9g}",
                            step_ns="0.001", v_in_mid=f"{vdd * fig.input_pct / 100:.9g}",
                            v_out_mid=f"{vdd * fig.output_pct / 100:.9g}")
        m = spice.run_deck(deck, run_dir, f"{spec.name}_ref",
                           expect=("y_start", "y_between", "y_end", "path_rise", "path_fall")).only()
    except spice.SpiceError as e:
        raise CheckError(f"reference run of path {spec.name}: {e}") from None
    rail_check(m["y_start"], m["y_between"], m["y_end"], vdd, rising=spec.y_edge("rise") == "rise")
    return {"rise": m["path_rise"], "fall": m["path_fall"]}


# --- judging ----------------------------------------------------------------------------------

def judge(sta_s: dict, ref_s: dict, limit: float = limits.PATH_REL) -> list[str]:
    """Failures: each input edge whose STA delay is off the transistor-level one by more than
    `limit` (relative); a missing edge fails too."""
    fails = []
    for e in EDGES:
        if e not in sta_s or e not in ref_s:
            fails.append(f"{e}: no {'STA' if e not in sta_s else 'reference'} delay")
            continue
        s, r = sta_s[e], ref_s[e]
        if not r > 0:
            fails.append(f"{e}: reference delay {r} is not positive")
            continue
        rel = abs(s - r) / r
        if not rel <= limit:
            fails.append(f"{e} input: STA {s * 1e12:.2f} ps, ngspice {r * 1e12:.2f} ps, error {100 * rel:.3f}% "
                         f"> the specification's limit of {100 * limit:g}%")
    return fails


def judge_paths(sta_s: dict, ref_s: dict, limit: float = limits.PATH_REL) -> list[str]:
    """judge() on every path of the {path name: {edge: s}} dicts, each failure prefixed with its
    path's name; a path missing from either dict fails."""
    fails = []
    for name in list(ref_s) + [n for n in sta_s if n not in ref_s]:
        if name not in sta_s or name not in ref_s:
            fails.append(f"{name}: no {'STA' if name not in sta_s else 'reference'} delays")
            continue
        fails += [f"{name}: {f}" for f in judge(sta_s[name], ref_s[name], limit)]
    return fails


@dataclass(frozen=True)
class PathResult:
    sta_s: dict
    reference_s: dict
    sta: dict

    def rel(self, edge: str) -> float:
        return abs(self.sta_s[edge] - self.reference_s[edge]) / self.reference_s[edge]


def _netlists(kit, cells, netlists: dict | None, run_dir: Path, extract_and_lvs) -> dict:
    """netlists completed with an extraction (extract_and_lvs into run_dir/extract/<cell>, its
    RC netlist) of each cell it lacks."""
    nets = dict(netlists or {})
    for cell in cells:
        if cell not in nets:
            try:
                nets[cell] = extract_and_lvs(kit, cell, run_dir / "extract" / cell).rc_netlist
            except CheckError:
                raise
            except Exception as e:  # no netlist, no reference run: the gate cannot run
                raise CheckError(f"extraction of {cell}: {type(e).__name__}: {e}") from None
    return nets


def _time(spec: PathSpec, liberty_path, fig: LibFigures, nets: dict, kit, sta_dir, spice_dir, sdc) -> PathResult:
    sta = sta_path(liberty_path, sta_dir, sdc=sdc, spec=spec)
    ref = spice_path(nets, spice_dir, fig, sdc=sdc, kit=kit, spec=spec)
    return PathResult(sta_s={e: p.arrival * fig.time_s for e, p in sta.items()}, reference_s=ref, sta=sta)


def check(liberty_path, run_dir, netlists: dict | None = None, kit=None, sdc=CHAIN_SDC) -> PathResult:
    """The path gate on the first path (chain) of a written library; GateFailed on a miss,
    CheckError if it cannot run."""
    from ..extract import extract_and_lvs
    from ..kit import load_kit
    kit = kit or load_kit()
    run_dir = Path(run_dir)
    fig = library_figures(liberty_path)
    nets = _netlists(kit, [c.cell for c in CHAIN_SPEC.cells], netlists, run_dir, extract_and_lvs)
    r = _time(CHAIN_SPEC, liberty_path, fig, nets, kit, run_dir / "sta", run_dir / "spice", sdc)
    fails = judge(r.sta_s, r.reference_s)
    if fails:
        raise GateFailed("timed path gate failed:\n  " + "\n  ".join(fails))
    return r


def check_paths(liberty_path, run_dir, netlists: dict | None = None, kit=None, paths=PATHS) -> dict:
    """The path gate on every path of `paths`: {path name: PathResult}. Every path is run; then
    CheckError if any could not run (naming each, and any miss among the others), else GateFailed
    listing every path and edge that misses the specification's path_rel. netlists maps full cell
    names to extracted netlists; a cell it lacks is extracted under run_dir/extract."""
    from ..extract import extract_and_lvs
    from ..kit import load_kit
    kit = kit or load_kit()
    run_dir = Path(run_dir)
    if not paths:
        raise CheckError("no paths to time")
    names = [p.name for p in paths]
    if len(set(names)) != len(names):
        raise CheckError(f"path names repeat: {names}")
    fig = library_figures(liberty_path)
    results, errors = {}, []
    nets = dict(netlists or {})
    for spec in paths:
        try:
            nets = _netlists(kit, [c.cell for c in spec.cells], nets, run_dir, extract_and_lvs)
            results[spec.name] = _time(spec, liberty_path, fig, nets, kit, run_dir / spec.name / "sta",
                                       run_dir / spec.name / "spice", CHAIN_SDC)
        except CheckError as e:
            errors.append(f"{spec.name}: {e}")
    fails = judge_paths({n: r.sta_s for n, r in results.items()}, {n: r.reference_s for n, r in results.items()})
    if errors:
        raise CheckError("timed path gate could not run:\n  " + "\n  ".join(errors)
                         + ("\nmisses among the paths that ran:\n  " + "\n  ".join(fails) if fails else ""))
    if fails:
        raise GateFailed("timed path gate failed:\n  " + "\n  ".join(fails))
    return results
