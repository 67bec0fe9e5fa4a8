"""Timed path gate (the specification, section 9: path_rel 10 %, limits.PATH_REL): a short chain
inv_1 -> nand2_1 (B tied to 1, its non-controlling value) -> clkbuf_8, timed by OpenSTA on a
written library and run in ngspice on the cells' extracted netlists, for a rising and a falling
input; each STA arrival time must be within PATH_REL of the transistor-level delay.

The chain is pohit/checks/chain.v, its constraints pohit/checks/chain.sdc (input transition and
output load, no clock: the path is reported unconstrained). The transistor-level run is the
separately written deck tests/cases/chain_ref.sp; its ramp has the SDC's transition between the
library's slew thresholds (20-80 %: full ramp = transition / 0.6) and the SDC's load on y.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import limits, spice
from . import CASES, CheckError, GateFailed, existing_file, run_sta, tool
from .unseen import LibFigures, library_figures, ramp_s, subckt_ports

CHAIN_V = Path(__file__).with_name("chain.v")
CHAIN_SDC = Path(__file__).with_name("chain.sdc")
CHAIN_DECK = CASES / "chain_ref.sp"
TOP = "chain"
IN_PORT, OUT_PORT = "a", "y"
# The chain's cells, their instances in chain.v, and the port order chain_ref.sp is written for.
CHAIN = (
    ("sky130_fd_sc_hd__inv_1", "u1", "Y", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]),
    ("sky130_fd_sc_hd__nand2_1", "u2", "Y", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]),
    ("sky130_fd_sc_hd__clkbuf_8", "u3", "X", ["A", "VGND", "VNB", "VPB", "VPWR", "X"]),
)
EDGES = ("rise", "fall")
RAIL_FRACTION = 0.02


# --- SDC ------------------------------------------------------------------------------------

_SDC_LINE = re.compile(r"^(set_input_transition|set_load)\s+([-+0-9.eE]+)\s+\[get_ports\s+(\w+)\]\s*$")


def read_sdc(path=CHAIN_SDC) -> dict:
    """{'input_transition': value, 'load': value} (library units) from the chain's SDC; any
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


_ROW = re.compile(r"^(?P<nums>(?:\s*-?[0-9.]+(?:e[-+]?\d+)?)+)\s+(?P<edge>[\^v])\s+(?P<pin>\S+)(?:\s+\((?P<cell>[^)]*)\))?\s*$")
_ARRIVAL = re.compile(r"^\s*(-?[0-9.]+)\s+data arrival time\s*$")
_KNOWN = [re.compile(p) for p in (
    r"^Startpoint: \S+ \(input port\)$", r"^Endpoint: \S+ \(output port\)$", r"^Path Group: unconstrained$",
    r"^Path Type: max$", r"^(Cap\s+)?(Slew\s+)?Delay\s+Time\s+Description$", r"^-+$",
    r"^\(Path is unconstrained\)$")]


def parse_report(text: str, edge: str) -> StaPath:
    """One `report_checks -format full` section of the chain; CheckError on a missing section
    (start, end, the chain's pins, data arrival time) or a line it does not know."""
    start = end = ptype = None
    rows, arrival = [], None
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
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
    if start != IN_PORT or end != OUT_PORT:
        raise CheckError(f"STA report is not the path {IN_PORT} -> {OUT_PORT} (start {start}, end {end})")
    if arrival is None:
        raise CheckError("STA report has no data arrival time")
    if ptype != "max":
        raise CheckError(f"STA report's path type is {ptype!r}, not max")
    pins = [r.pin for r in rows]
    need = [IN_PORT] + [f"{inst}/{out}" for _, inst, out, _ in CHAIN] + [OUT_PORT]
    it = iter(pins)
    if not all(p in it for p in need):
        raise CheckError(f"STA path {pins} does not run through {need}")
    first = next(r for r in rows if r.pin == IN_PORT)
    if first.edge != ("^" if edge == "rise" else "v"):
        raise CheckError(f"STA path for a {edge} input starts with {first.edge} at {IN_PORT}")
    if abs(rows[-1].time - arrival) > 1e-9 * max(1.0, abs(arrival)) or rows[-1].pin != OUT_PORT:
        raise CheckError(f"STA data arrival time {arrival} is not the time at {OUT_PORT}")
    return StaPath(edge=edge, arrival=arrival, rows=tuple(rows))


def parse_sta_log(text: str) -> dict:
    """{edge: StaPath} from the log of the chain's STA script; any warning or error fails."""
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
        out[edge] = parse_report(body, edge)
    if "@@END" not in out:
        raise CheckError("OpenSTA did not finish the chain's script (no @@END)")
    del out["@@END"]
    missing = [e for e in EDGES if e not in out]
    if missing:
        raise CheckError(f"STA report sections missing: {missing}")
    return out


def sta_path(liberty_path, run_dir, verilog=CHAIN_V, sdc=CHAIN_SDC) -> dict:
    """OpenSTA's arrival time at y for a rising and a falling input: {edge: StaPath}."""
    lib = existing_file(Path(liberty_path).resolve(), "Liberty file")
    verilog = existing_file(Path(verilog).resolve(), "chain Verilog")
    sdc = existing_file(Path(sdc).resolve(), "chain SDC")
    tool("sta")  # fail at once, naming it, when OpenSTA is missing
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for p in (lib, verilog, sdc):
        if any(ch in str(p) for ch in "{}\\\n "):
            raise CheckError(f"path not usable in Tcl: {p}")
    fields = "-format full -digits 4 -fields {slew cap}"
    script = run_dir / "chain_sta.tcl"
    script.write_text(f"read_liberty {{{lib}}}\n"
                      f"read_verilog {{{verilog}}}\n"
                      f"link_design {TOP}\n"
                      f"read_sdc {{{sdc}}}\n"
                      f'puts "@@REPORT rise"\n'
                      f"report_checks -unconstrained -path_delay max -rise_from [get_ports {IN_PORT}] "
                      f"-to [get_ports {OUT_PORT}] {fields}\n"
                      f'puts "@@REPORT fall"\n'
                      f"report_checks -unconstrained -path_delay max -fall_from [get_ports {IN_PORT}] "
                      f"-to [get_ports {OUT_PORT}] {fields}\n"
                      f'puts "@@END"\n')
    return parse_sta_log(run_sta(script, run_dir, "chain_sta.log"))


# --- ngspice ----------------------------------------------------------------------------------

def spice_path(netlists: dict, run_dir, fig: LibFigures, sdc=CHAIN_SDC, kit=None, deck_path=CHAIN_DECK) -> dict:
    """Transistor-level delay (s) of the chain, a -> y, for a rising and a falling input.
    netlists maps each chain cell (full name) to its extracted netlist."""
    from ..kit import load_kit
    kit = kit or load_kit()
    c = read_sdc(sdc)
    template = existing_file(deck_path, "chain reference deck").read_text()
    paths = {}
    for cell, _, _, ports in CHAIN:
        if cell not in netlists:
            raise CheckError(f"no extracted netlist for {cell}")
        p = existing_file(netlists[cell], f"extracted netlist of {cell}")
        got = subckt_ports(p, cell)
        if got != ports:
            raise CheckError(f"{p}: ports {got}, the chain deck is written for {ports}")
        paths[cell] = str(p.resolve())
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
    deck = spice.render(template, models="\n".join(kit.model_lines("short")),
                        inv_netlist=paths[CHAIN[0][0]], nand_netlist=paths[CHAIN[1][0]],
                        buf_netlist=paths[CHAIN[2][0]], vdd=f"{vdd:g}", temp_C=f"{kit.conditions.temperature:g}",
                        ramp_ns=f"{ramp_ns:.9g}", load_pF=f"{load_pF:.9g}", t_rise_ns=f"{t_rise:.9g}",
                        t_fall_ns=f"{t_fall:.9g}", t_end_ns=f"{t_end:.9g}", t_stop_ns=f"{t_stop:.9g}",
                        step_ns="0.001", v_in_mid=f"{vdd * fig.input_pct / 100:.9g}",
                        v_out_mid=f"{vdd * fig.output_pct / 100:.9g}")
    try:
        m = spice.run_deck(deck, run_dir, "chain_ref",
                           expect=("y_start", "y_between", "y_end", "path_rise", "path_fall")).only()
    except spice.SpiceError as e:
        raise CheckError(f"chain reference run: {e}") from None
    tol = RAIL_FRACTION * vdd
    if not (abs(m["y_start"]) <= tol and abs(m["y_between"] - vdd) <= tol and abs(m["y_end"]) <= tol):
        raise CheckError(f"chain output not settled (start {m['y_start']:.4g} V, between {m['y_between']:.4g} V, "
                         f"end {m['y_end']:.4g} V): undecided")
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


@dataclass(frozen=True)
class PathResult:
    sta_s: dict
    reference_s: dict
    sta: dict

    def rel(self, edge: str) -> float:
        return abs(self.sta_s[edge] - self.reference_s[edge]) / self.reference_s[edge]


def check(liberty_path, run_dir, netlists: dict | None = None, kit=None, sdc=CHAIN_SDC) -> PathResult:
    """The path gate on a written library; GateFailed on a miss, CheckError if it cannot run."""
    from ..extract import extract_and_lvs
    from ..kit import load_kit
    kit = kit or load_kit()
    run_dir = Path(run_dir)
    fig = library_figures(liberty_path)
    sta = sta_path(liberty_path, run_dir / "sta", sdc=sdc)
    sta_s = {e: p.arrival * fig.time_s for e, p in sta.items()}
    nets = dict(netlists or {})
    for cell, *_ in CHAIN:
        if cell not in nets:
            nets[cell] = extract_and_lvs(kit, cell, run_dir / "extract" / cell).rc_netlist
    ref = spice_path(nets, run_dir / "spice", fig, sdc=sdc, kit=kit)
    fails = judge(sta_s, ref)
    if fails:
        raise GateFailed("timed path gate failed:\n  " + "\n  ".join(fails))
    return PathResult(sta_s=sta_s, reference_s=ref, sta=sta)
