"""Kit records: where a process kit's models, cell netlists, layouts and reference Liberty lie,
and the conditions (model section, temperature, supply) of one of its corners.

Everything is found below $PDK_ROOT; nothing is copied into the repository. A wrong kit name,
corner, cell or a missing file raises KitError naming what is wrong.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import PohitError


class KitError(PohitError):
    """A kit, corner, cell or file that is not there."""


# The kits Pohit has a record for. ihp-sg13g2 is on this machine but its pass is not built
# yet (the specification, section 2.3); it stands in UNMET.md.
# built_corners: the corners the main job can run (pohit.preflight refuses any other before a
# run): the SET playback's separately written reference decks are written for these conditions,
# and the rest of the kit's corners stand in UNMET.md as not built (the specification, 2.3).
KNOWN_KITS = {
    "sky130A": {"library": "sky130_fd_sc_hd", "built_corners": ("tt_025C_1v80",)},
}
KITS_NOT_YET_BUILT = {"ihp-sg13g2": "the sg13g2_stdcell pass (the specification, section 2.3) is not built yet"}

_CORNER_RE = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$")


@dataclass(frozen=True)
class Conditions:
    corner: str          # the kit's Liberty corner name, e.g. tt_025C_1v80
    section: str         # model library section, e.g. tt
    temperature: float   # C
    vdd: float           # V

    @classmethod
    def from_corner(cls, corner: str) -> "Conditions":
        m = _CORNER_RE.match(corner)
        if not m:
            raise KitError(f"corner {corner!r} is not of the kit's form like tt_025C_1v80")
        sec, neg, temp, v_int, v_frac = m.groups()
        t = -float(temp) if neg else float(temp)
        return cls(corner=corner, section=sec, temperature=t, vdd=float(f"{v_int}.{v_frac}"))


@dataclass(frozen=True)
class Kit:
    name: str
    library: str
    pdk_root: Path
    conditions: Conditions
    files: dict = field(default_factory=dict, compare=False)

    # --- paths -------------------------------------------------------------------------
    @property
    def root(self) -> Path:
        return self.pdk_root / self.name

    @property
    def combined(self) -> Path:
        return self.root / "libs.tech" / "combined"

    @property
    def cell_netlist(self) -> Path:
        return self.root / "libs.ref" / self.library / "spice" / f"{self.library}.spice"

    @property
    def layout_dir(self) -> Path:
        return self.root / "libs.ref" / self.library / "mag"

    @property
    def gds(self) -> Path:
        return self.root / "libs.ref" / self.library / "gds" / f"{self.library}.gds"

    @property
    def reference_liberty(self) -> Path:
        return self.root / "libs.ref" / self.library / "lib" / f"{self.library}__{self.conditions.corner}.lib"

    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def netgen_setup(self) -> Path:
        return self.root / "libs.tech" / "netgen" / f"{self.name}_setup.tcl"

    @property
    def full_model_lib(self) -> Path:
        return self.combined / "sky130.lib.spice"

    def cell_name(self, cell: str) -> str:
        """Full cell name: inv_1 -> sky130_fd_sc_hd__inv_1 (a full name is returned as is)."""
        return cell if cell.startswith(self.library + "__") else f"{self.library}__{cell}"

    def layout(self, cell: str) -> Path:
        p = self.layout_dir / f"{self.cell_name(cell)}.mag"
        if not p.is_file():
            raise KitError(f"kit {self.name}: no layout for cell {cell!r} ({p.name} not in {self.layout_dir})")
        return p

    # --- model cards -------------------------------------------------------------------
    def model_lines(self, form: str = "short") -> list[str]:
        """SPICE lines that load the kit's models for this corner's section.

        short: the FET models with their parameter files (about 0.3 s to load in ngspice);
        full:  the kit's whole combined model library, .lib section (about 5 s).
        tests/test_kit.py shows both give the same inv_1 delay to the printed digit."""
        sec = self.conditions.section
        if form == "full":
            return [f'.lib "{self.full_model_lib}" {sec}']
        if form != "short":
            raise KitError(f"model form {form!r}: use 'short' or 'full'")
        c = self.combined / "continuous"
        files = [c / f"parameters_fet_{sec}.spice", c / "parameters_res_nom.spice",
                 c / "parameters_cap_nom.spice", c / "models_global.spice", c / "models_fet.spice"]
        for f in files:
            if not f.is_file():
                raise KitError(f"kit {self.name}: model file missing: {f}")
        lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
        lines += [f'.include "{f}"' for f in files]
        return lines

    # --- cells -------------------------------------------------------------------------
    def cell_subckt(self, cell: str) -> str:
        """The kit's SPICE netlist text (.subckt .. .ends) of one cell."""
        name = self.cell_name(cell)
        text = _read_cached(self.cell_netlist)
        m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S | re.I)
        if not m:
            raise KitError(f"kit {self.name}: no cell {cell!r} in {self.cell_netlist.name}")
        return m.group(0) + "\n"

    def cell_ports(self, cell: str) -> list[str]:
        first = self.cell_subckt(cell).splitlines()[0].split()
        return first[2:]


_CACHE: dict[Path, str] = {}


def _read_cached(p: Path) -> str:
    if p not in _CACHE:
        _CACHE[p] = p.read_text()
    return _CACHE[p]


def pdk_root() -> Path:
    r = os.environ.get("PDK_ROOT")
    if not r:
        raise KitError("PDK_ROOT is not set: Pohit finds every kit below $PDK_ROOT")
    p = Path(r)
    if not p.is_dir():
        raise KitError(f"PDK_ROOT={r} is not a folder")
    return p


def load_kit(name: str = "sky130A", corner: str = "tt_025C_1v80", library: str | None = None) -> Kit:
    """The kit record for `name` at `corner`; raises KitError naming anything missing."""
    if name in KITS_NOT_YET_BUILT:
        raise KitError(f"kit {name!r}: {KITS_NOT_YET_BUILT[name]}")
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit {name!r}: Pohit has records for {', '.join(sorted(KNOWN_KITS))}")
    lib = library or KNOWN_KITS[name]["library"]
    if lib != KNOWN_KITS[name]["library"]:
        raise KitError(f"kit {name!r}: library {lib!r} has no record (known: {KNOWN_KITS[name]['library']})")
    root = pdk_root()
    if not (root / name).is_dir():
        raise KitError(f"kit {name!r} is not in PDK_ROOT={root}")
    kit = Kit(name=name, library=lib, pdk_root=root, conditions=Conditions.from_corner(corner))
    for label, p in (("cell netlist", kit.cell_netlist), ("layout folder", kit.layout_dir),
                     ("reference Liberty", kit.reference_liberty), ("magic rc", kit.magicrc),
                     ("netgen setup", kit.netgen_setup), ("model library", kit.full_model_lib)):
        if not p.exists():
            raise KitError(f"kit {name!r} corner {corner!r}: {label} missing: {p}")
    return kit
