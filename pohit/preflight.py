"""The preflight of the main job: everything the asked job needs, checked before anything is
deleted or run. A job that cannot run is refused here, in a second, with one line naming what is
missing (Refused; the `pohit` command exits 2), never after minutes of runs.

A job is one or more parts, each one kit and corner with its SET and timing cells (the main
job: sky130A's and ihp-sg13g2's, pohit.job.MAIN_JOB); check_job checks every part, then the
output folder for all of them. It checks, in this order, per part:
- the counts: at least one cell asked, at least one worker;
- the kit and corner exist (pohit.kit.load_kit), and the corner is one Pohit has built
  (KNOWN_KITS[kit]["built_corners"]: the SET playback's reference decks are written for it);
  timing is asked only of a kit whose timing side is built (ihp-sg13g2's is not yet);
- every asked cell is in the kit's netlist and has a layout;
- every tool the asked stages need is on PATH (TOOLS);
- every SET cell has its separately written reference deck, for this corner and every output
  (pohit.checks.playback.reference_set_deck: sky130A's are package data, ihp-sg13g2's lie in the
  checkout's tests/cases);
- the timing cells make a library that Yosys can map and OpenSTA can time: an inverter, a
  two-input gate and a buffer (the specification, section 5), and at least one timed path of
  pohit.checks.path made of them only, with the reference decks those checks run;
- the output folder can take the run (pohit.outdir.preflight), for every part's
  <library>/<corner> folder; no two parts share one.
"""
from __future__ import annotations

import shutil
from dataclasses import dataclass, field
from pathlib import Path

from .errors import PohitError, Refused
from .kit import KNOWN_KITS, Kit, load_kit
from .outdir import PARTIAL_SUFFIX

# The programs each stage runs. Extraction (Magic) and LVS (Netgen) come before every stage.
TOOLS = {
    "extraction and LVS": ("magic", "netgen"),
    "SET": ("ngspice",),
    "timing and its checks": ("ngspice", "sta", "yosys"),
}
KINDS_NEEDED = ("inverter", "two-input gate", "buffer")


@dataclass(frozen=True)
class Plan:
    """What the preflight let through."""
    kit: Kit
    out: Path
    set_cells: tuple
    timing_cells: tuple
    workers: int
    paths: tuple = field(default=())          # the timed paths (pohit.checks.path.PathSpec) to run
    kinds: dict = field(default_factory=dict)  # timing cell -> inverter / buffer / two-input gate / None
    form: str = "c"                            # the simulation netlist's form (pohit.extract.NETLIST_FORMS; the product's PRODUCT_FORM)
    plain_cells: tuple | None = None           # the timing cells run on the kit's plain netlists (None: every one)

    @property
    def plain(self) -> tuple:
        """The timing cells run on the kit's plain netlists (kit_median_plain)."""
        return tuple(self.timing_cells) if self.plain_cells is None else tuple(self.plain_cells)

    @property
    def cells(self) -> list:
        return list(dict.fromkeys(list(self.set_cells) + list(self.timing_cells)))


def _unique(cells) -> tuple:
    return tuple(dict.fromkeys(c for c in cells if c))


def cell_kind(logic) -> str | None:
    """inverter, buffer or two-input gate, from a cell's pins and function (CellLogic); None for
    any other cell. A two-input gate is one output of both its two inputs, unate in each (NAND,
    NOR, AND, OR and their kind): with an inverter it makes every function, which an exclusive-or
    (binate in both) does not, so abc could map nothing with it."""
    if len(logic.outputs) != 1:
        return None
    (expr,) = logic.outputs.values()
    ins = list(logic.inputs)
    if len(ins) == 1:
        got = [expr.eval({ins[0]: v}) for v in (0, 1)]
        return {(1, 0): "inverter", (0, 1): "buffer"}.get(tuple(got))
    if len(ins) == 2:
        for p, q in (ins, ins[::-1]):
            steps = {expr.eval({p: 1, q: v}) - expr.eval({p: 0, q: v}) for v in (0, 1)}
            if steps in ({0}, {1, -1}):       # does not depend on p, or binate in it
                return None
        return "two-input gate"
    return None


def missing_tools(set_cells, timing_cells) -> dict:
    """{tool: the stages that need it} of every needed tool not on PATH."""
    need = {}
    stages = ["extraction and LVS"] + (["SET"] if set_cells else []) + (["timing and its checks"] if timing_cells else [])
    for s in stages:
        for t in TOOLS[s]:
            need.setdefault(t, []).append(s)
    return {t: s for t, s in need.items() if shutil.which(t) is None}


def check_job(parts, out, workers: int, seeds=()) -> list:
    """The Plans of a job of several parts (pohit.job.JobPart: kit, corner, set_cells,
    timing_cells), each checked by check(), the output folder for all of them, and the point
    stores it reads (`seeds`, each a folder); Refused naming the first thing that stops it."""
    parts = list(parts)
    if not parts:
        raise Refused("nothing to run: no kit asked")
    for s in seeds:
        if not Path(s).is_dir():
            raise Refused(f"--seed-points {s}: no such folder (another run's runs/points)")
    plans = [check(p.kit, p.corner, out, p.set_cells, p.timing_cells, workers, out_check=False, form=p.form,
                   plain_cells=p.plain_cells) for p in parts]
    dirs = [f"{pl.kit.library}/{pl.kit.conditions.corner}" for pl in plans]
    if len(set(dirs)) != len(dirs):
        raise Refused(f"a library and corner is asked twice: {', '.join(dirs)}")
    check_out(plans[0].out, dirs)
    return plans


def check_out(out: Path, corner_dirs) -> None:
    """The output folder: a path the tools' scripts can take, and a folder that can take the run."""
    from .checks import unsafe_in_path
    from .outdir import preflight as out_preflight
    bad = unsafe_in_path(str(out) + PARTIAL_SUFFIX)
    if bad:
        raise Refused(f"--out {out}: its path holds {' '.join(repr(c) for c in bad)}, which the Magic, Yosys and "
                      "OpenSTA scripts of the run cannot take: choose a path without them")
    out_preflight(out, corner_dirs)


def check(kit_name: str, corner: str | None, out, set_cells, timing_cells, workers: int,
          out_check: bool = True, form: str | None = None, plain_cells=None) -> Plan:
    """The Plan of a job (one kit and corner; None: the kit's built corner) that can run; Refused
    naming the first thing that stops it. out_check False leaves the output folder to check_job.
    form: the simulation netlist's form (pohit.extract.NETLIST_FORMS; None: the product's).
    plain_cells: the timing cells also run on the kit's plain netlists (None: every one); each must
    be a timing cell."""
    from .checks import playback
    from .checks.playback import reference_set_deck
    from .checks.path import paths_for
    from .checks.unseen import REF_DECK
    from .timing.arcs import cell_logic

    from .extract import NETLIST_FORMS, PRODUCT_FORM
    form = PRODUCT_FORM if form is None else form
    if form not in NETLIST_FORMS:
        raise Refused(f"--netlist-form {form}: one of {', '.join(NETLIST_FORMS)}")
    set_cells, timing_cells = _unique(set_cells), _unique(timing_cells)
    if not set_cells and not timing_cells:
        raise Refused("nothing to run: no SET cell and no timing cell asked")
    if workers < 1:
        raise Refused(f"--workers {workers}: at least 1")
    try:
        kit = load_kit(kit_name, corner)
    except PohitError as e:
        raise Refused(str(e)) from None
    corner = kit.conditions.corner
    built = KNOWN_KITS[kit.name].get("built_corners", ())
    if corner not in built:
        raise Refused(f"corner {corner} of {kit.name} is not built yet: Pohit runs {', '.join(built)} (its SET "
                      f"reference decks are written for those conditions; the kit's other corners stand in "
                      f"UNMET.md, the specification, section 2.3)")
    if timing_cells and not kit.spec.timing_built:
        raise Refused(f"timing of {kit.library} ({kit.name}) is not built yet (UNMET.md; the specification, section "
                      f"2.3): give it --timing-cells none")
    for c in list(set_cells) + list(timing_cells):
        try:
            kit.cell_subckt(c)
            kit.layout(c)
        except PohitError as e:
            raise Refused(str(e)) from None

    gone = missing_tools(set_cells, timing_cells)
    if gone:
        raise Refused("not on PATH: " + "; ".join(f"{t} (needed by {', '.join(s)})" for t, s in gone.items()))

    logic = {}

    def logic_of(c):
        if c not in logic:
            logic[c] = cell_logic(kit.reference_liberty, kit.cell_name(c))
        return logic[c]

    for c in set_cells:
        deck = reference_set_deck(kit.name, kit.short_name(c))
        if not deck.is_file():
            raise Refused(f"SET of {c}: no separately written reference deck for its playback ({deck.name} is not in "
                          f"{deck.parent}); the cells that have one: "
                          + ", ".join(sorted(p.name[:-len('_set_direct.sp')] for p in deck.parent.glob('*_set_direct.sp'))))
        try:
            for pin in logic_of(c).outputs:
                playback.read_reference(deck, kit.cell_name(c), pin, corner)
        except PohitError as e:
            raise Refused(f"SET of {c}: {e}") from None

    kinds, paths = {}, ()
    if timing_cells:
        for c in timing_cells:
            try:
                kinds[c] = cell_kind(logic_of(c))
            except PohitError as e:
                raise Refused(f"timing of {c}: {e}") from None
        lack = [k for k in KINDS_NEEDED if k not in kinds.values()]
        if lack:
            raise Refused(f"the timing cells ({', '.join(timing_cells)}) lack {' and '.join(lack)}: every written "
                          "library holds at least an inverter, a two-input gate and a buffer, without which Yosys's "
                          "abc maps nothing (the specification, section 5; in sky130_fd_sc_hd: inv_1, nand2_1, "
                          "clkbuf_8)")
        paths = paths_for(kit.cell_name(c) for c in timing_cells)
        if not paths:
            from .checks.path import PATHS
            made = sorted({" -> ".join(c.cell.split("__")[-1] for c in p.cells) for p in PATHS})
            raise Refused(f"no timed path is made of the timing cells ({', '.join(timing_cells)}): a written library "
                          "is timed (the specification, section 9, path_rel) on a path through its inverter, a "
                          "two-input gate and a buffer (section 5), and the paths with a separately written reference "
                          f"deck are {'; '.join(made)}; other cells of the kit are not built yet (UNMET.md)")
        for d in [REF_DECK] + [p.deck for p in paths]:
            if not Path(d).is_file():
                raise Refused(f"the timing checks' reference deck {d} is missing")

    out = Path(out).resolve()
    if out_check:
        check_out(out, f"{kit.library}/{corner}")
    if plain_cells is not None:
        plain_cells = _unique(plain_cells)
        stray = [c for c in plain_cells if c not in timing_cells]
        if stray:
            raise Refused(f"plain-netlist cells {', '.join(stray)} are not timing cells of the job")
    return Plan(kit=kit, out=out, set_cells=set_cells, timing_cells=timing_cells, workers=workers,
                paths=paths, kinds=kinds, form=form, plain_cells=plain_cells)
