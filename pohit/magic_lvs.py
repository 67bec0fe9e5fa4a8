"""Layout to netlist with the kit's own tools: Magic's extraction of a kit cell and Netgen's LVS
against the kit's netlist. The simulation netlist's forms are built on it in pohit.extract (with
pohit.lod and pohit.extract_res, which use this module too).

extract_cell() runs Magic, with the kit's own technology set-up (its .magicrc), on the kit's
layout of one cell (a .mag file of sky130A, or the cell's structure in ihp-sg13g2's library GDS)
and writes two netlists in the run folder: <cell>.lvs.spice (devices only, for LVS) and
<cell>.rc.spice (devices with their diffusion geometry ad/as/pd/ps and every parasitic
capacitance, for simulation: the "c" form). Both keep the kit netlist's port order. An
extraction whose devices lack a positive diffusion area or perimeter, or that holds no parasitic
capacitance, raises ExtractError. lvs() runs Netgen with the kit's set-up and raises LvsError on
anything but a unique match without property errors (netgen exits 0 on a mismatch, so its
verdict is parsed).

Device sizes are read in um (w, l, pd, ps) and um2 (ad, as) whatever the kit's extracted netlist
writes: sky130A's are plain numbers in um, ihp-sg13g2's are SI with unit suffixes (the kit
record's extract_unit_m).
"""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .errors import PohitError
from .kit import Kit


class ExtractError(PohitError):
    """Magic gave no usable netlist."""


class LvsError(PohitError):
    """Netgen did not find a unique match without property errors."""


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: dict

    def area_on(self, node: str) -> float:
        """Diffusion area (um2) of this device's terminals on `node`."""
        a = 0.0
        try:
            if self.d == node:
                a += self.params["ad"]
            if self.s == node:
                a += self.params["as"]
        except KeyError as e:
            raise ExtractError(f"device {self.name} has no {e.args[0]} in the extraction") from None
        return a

    @property
    def polarity(self) -> str:
        m = self.model.lower()
        if "nfet" in m or "nmos" in m:
            return "n"
        if "pfet" in m or "pmos" in m:
            return "p"
        raise ExtractError(f"device {self.name}: cannot tell the polarity of model {self.model}")


@dataclass(frozen=True)
class Extracted:
    cell: str                 # full cell name
    ports: list
    lvs_netlist: Path
    rc_netlist: Path          # the simulation netlist, of the form `form`
    devices: list             # the devices of the "c" netlist (sizes in um, um2)
    caps: dict                # the "c" netlist's capacitances: (node_a, node_b) -> farads
    form: str = "c"
    netlists: dict = field(default_factory=dict)   # every form built: form -> its netlist

    def node_cap(self, node: str) -> float:
        return sum(v for (a, b), v in self.caps.items() if node in (a, b))


def _tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise ExtractError(f"{name} is not on PATH")
    return p


_SI = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _num(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([fapnum]?)", v.strip())
    if not m:
        raise ExtractError(f"cannot read the number {v!r}")
    return float(m.group(1)) * _SI[m.group(2)]


# the power of the length unit in each device size: lengths (um) and areas (um2)
_SIZE_POWER = {"w": 1, "l": 1, "pd": 1, "ps": 1, "ad": 2, "as": 2}


def parse_netlist(text: str, cell: str, unit_m: float = 1e-6) -> tuple[list, list, dict]:
    """(ports, devices, caps) of subckt `cell` in a Magic-extracted netlist whose sizes are in
    units of `unit_m` metres (the kit record's extract_unit_m); device sizes come back in um and
    um2, capacitances in farads."""
    if not (unit_m > 0):
        raise ExtractError(f"length unit {unit_m} m is not positive")
    to_um = unit_m / 1e-6
    m = re.search(rf"^\.subckt {re.escape(cell)} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not m:
        raise ExtractError(f"no subckt {cell} in the extracted netlist")
    ports = m.group(1).split()
    devices, caps = [], {}
    for line in m.group(2).splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0][0].upper() == "X" and len(t) >= 6:
            params = {}
            for kv in t[6:]:
                k, _, v = kv.partition("=")
                k = k.lower()
                params[k] = _num(v) * to_um ** _SIZE_POWER.get(k, 0)
            devices.append(Device(t[0], t[1], t[2], t[3], t[4], t[5], params))
        elif t[0][0].upper() == "C" and len(t) >= 4:
            key = tuple(sorted((t[1], t[2])))
            caps[key] = caps.get(key, 0.0) + _num(t[3])
        else:
            raise ExtractError(f"unparsed line in the extracted netlist of {cell}: {line!r}")
    if not devices:
        raise ExtractError(f"the extracted netlist of {cell} has no devices")
    return ports, devices, caps


def _reorder_ports(text: str, cell: str, ports: list) -> str:
    m = re.search(rf"^\.subckt {re.escape(cell)} (.*)$", text, re.M)
    if not m:
        raise ExtractError(f"Magic wrote no subckt {cell}")
    got = m.group(1).split()
    if sorted(got) != sorted(ports):
        raise ExtractError(f"extracted ports of {cell} {got} differ from the kit's {ports}")
    return text[:m.start()] + f".subckt {cell} {' '.join(ports)}" + text[m.end():]


def canonical_caps(text: str) -> str:
    """The netlist with its parasitic capacitor lines in one fixed order (by their two nodes, then
    value), each with its two nodes in sorted order, and named C0, C1, ... in it. Magic writes the
    same capacitors in an order that changes from run to run, and the two nodes of a capacitor in
    an order that changes with its memory layout (sg13g2_inv_1's A-Y capacitor came out as "A Y" or
    "Y A" with the process's environment variables, 2026-12-20); a fixed order makes every run's
    netlist, and so every deck that includes it, the same text (the point store, pohit.spice, keys
    points by it). A capacitor's two nodes are interchangeable, so the circuit is the same."""
    lines = text.split("\n")
    at = [i for i, l in enumerate(lines) if l[:1] in ("C", "c") and len(l.split()) >= 4]
    caps = sorted((tuple(sorted(lines[i].split()[1:3])), lines[i].split()[3], lines[i].split()[4:]) for i in at)
    for k, (i, (nodes, value, rest)) in enumerate(zip(at, caps)):
        lines[i] = " ".join([f"C{k}", *nodes, value, *rest])
    return "\n".join(lines)


def _load_lines(kit: Kit, name: str, layout: Path) -> str:
    """Magic's lines that load the cell `name` from `layout`: a .mag file, or a GDS that holds it."""
    if layout.suffix.lower() in (".gds", ".gds2", ".gdsii"):
        return f'gds read "{layout}"\nload {name}\n'
    return f'load "{layout}"\n'


def extract_cell(kit: Kit, cell: str, run_dir: Path, layout: Path | None = None) -> Extracted:
    """Extract `cell` from the kit's layout (or from `layout`, a .mag file or a GDS holding the
    cell) into run_dir."""
    name = kit.cell_name(cell)
    ports = kit.cell_ports(cell)
    mag = Path(layout) if layout is not None else kit.layout(cell)
    if not mag.is_file() or mag.stat().st_size == 0:
        raise ExtractError(f"layout of {name} is missing or empty: {mag}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    lvs_out, rc_out = run_dir / f"{name}.lvs.spice", run_dir / f"{name}.rc.spice"
    for p in (lvs_out, rc_out):
        p.unlink(missing_ok=True)
    script = run_dir / "extract.tcl"
    script.write_text(
        _load_lines(kit, name, mag) +
        f"select top cell\n"
        f"extract path {run_dir}\n"
        f"extract all\n"
        f"ext2spice lvs\n"
        f'ext2spice -p {run_dir} -o "{lvs_out}"\n'
        f"ext2spice cthresh 0\n"
        f'ext2spice -p {run_dir} -o "{rc_out}"\n'
        f"quit -noprompt\n")
    proc = subprocess.run([_tool("magic"), "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)],
                          cwd=run_dir, capture_output=True, text=True)
    (run_dir / "magic.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not lvs_out.is_file() or not rc_out.is_file():
        raise ExtractError(f"Magic did not extract {name} (exit {proc.returncode}); see {run_dir / 'magic.log'}")
    if f"Extracting {name} " not in proc.stdout:
        raise ExtractError(f"Magic did not report extracting {name}; see {run_dir / 'magic.log'}")
    for p in (lvs_out, rc_out):
        p.write_text(canonical_caps(_reorder_ports(p.read_text(), name, ports)))
    _, devices, caps = parse_netlist(rc_out.read_text(), name, kit.extract_unit_m)
    check_devices(name, devices, caps)
    return Extracted(cell=name, ports=ports, lvs_netlist=lvs_out, rc_netlist=rc_out, devices=devices, caps=caps,
                     form="c", netlists={"c": rc_out})


def check_devices(name: str, devices: list, caps: dict) -> None:
    """ExtractError unless every device of the extraction has its size and a positive diffusion
    area and perimeter on both terminals (A of the specification, section 3.6, is read from them),
    and the extraction holds parasitic capacitance."""
    if not caps:
        raise ExtractError(f"the extraction of {name} holds no parasitic capacitance")
    for d in devices:
        for k in ("ad", "as", "pd", "ps", "w", "l"):
            if k not in d.params:
                raise ExtractError(f"{name} device {d.name} has no {k} in the extraction")
            if not d.params[k] > 0:
                raise ExtractError(f"{name} device {d.name} has {k} = {d.params[k]:g} in the extraction: "
                                   "no diffusion geometry" if k in ("ad", "as", "pd", "ps") else
                                   f"{name} device {d.name} has {k} = {d.params[k]:g} in the extraction")


@dataclass(frozen=True)
class LvsResult:
    cell: str
    verdict: str
    report: Path


def parse_lvs_report(text: str) -> str:
    """The verdict of a Netgen comparison report; raises LvsError unless it is a unique match
    without property errors and with equivalent pins."""
    finals = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    if not finals:
        raise LvsError("Netgen report has no 'Final result' line")
    verdict = finals[-1].strip() or "(empty)"
    bad = [s for s in ("Netlists do not match", "Property errors were found", "failed pin matching",
                       "Top level cell failed", "no matching instance")
           if s.lower() in text.lower()]
    if verdict != "Circuits match uniquely." or bad:
        raise LvsError(f"LVS failed: verdict {verdict!r}" + (f"; report says: {', '.join(bad)}" if bad else ""))
    if "Cell pin lists are equivalent" not in text:
        raise LvsError("LVS failed: Netgen did not find the pin lists equivalent")
    return verdict


def lvs(kit: Kit, extracted_netlist: Path, cell: str, run_dir: Path, reference: Path | None = None) -> LvsResult:
    """Netgen LVS of an extracted netlist against the kit's netlist of `cell` (or `reference`)."""
    name = kit.cell_name(cell)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if reference is None:
        reference = run_dir / f"{name}.kit.spice"
        reference.write_text(kit.cell_subckt(cell))
    for p in (Path(extracted_netlist), Path(reference)):
        if not p.is_file() or p.stat().st_size == 0:
            raise LvsError(f"LVS input missing or empty: {p}")
    report = run_dir / f"{name}.lvs.out"
    report.unlink(missing_ok=True)
    proc = subprocess.run([_tool("netgen"), "-batch", "lvs", f"{extracted_netlist} {name}", f"{reference} {name}",
                           str(kit.netgen_setup), str(report)], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "netgen.log").write_text(proc.stdout + proc.stderr)
    if not report.is_file():
        raise LvsError(f"Netgen wrote no report for {name} (exit {proc.returncode}); see {run_dir / 'netgen.log'}")
    verdict = parse_lvs_report(report.read_text())
    return LvsResult(cell=name, verdict=verdict, report=report)
