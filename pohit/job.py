"""What a job asks: its parts (JobPart: one kit and corner with its SET and timing cells) and the
main job, MAIN_JOB (sky130A's cells of the specification, sections 2.2 and 5, then the SET of
ihp-sg13g2's nearest equivalents, section 2.4). pohit.flow.run runs a job; the command line
(pohit.cli) makes one."""
from __future__ import annotations

from dataclasses import dataclass

from .kit import SG13G2_EQUIVALENTS

DEFAULT_SET_CELLS = ("inv_1", "nor3_2", "a2bb2oi_1", "mux2i_4", "fa_1", "clkbuf_8")   # section 2.2
DEFAULT_TIMING_CELLS = ("inv_1", "nand2_1", "nor3_2", "a2bb2oi_1", "mux2i_4", "fa_1", "clkbuf_8")   # 2.2 and 5


@dataclass(frozen=True)
class JobPart:
    """One kit and corner of a job, with its SET and timing cells (short names)."""
    kit: str
    corner: str
    set_cells: tuple = ()
    timing_cells: tuple = ()
    form: str | None = None       # the simulation netlist's form (pohit.extract.NETLIST_FORMS); None: the product's
    plain_cells: tuple | None = None   # the timing cells also run on the kit's plain netlists (kit_median_plain);
                                       # None: every timing cell (the main job)


# The main job (README's command): sky130A's cells of the specification, sections 2.2 and 5, and
# the SET side of the ihp-sg13g2 pass (section 2.4) on the nearest equivalents of section 2.2's cells.
SG13G2_SET_CELLS = tuple(v for v, _ in SG13G2_EQUIVALENTS.values())
MAIN_JOB = (JobPart("sky130A", "tt_025C_1v80", DEFAULT_SET_CELLS, DEFAULT_TIMING_CELLS),
            JobPart("ihp-sg13g2", "typ_1p20V_25C", SG13G2_SET_CELLS, ()))


def default_part(kit_name: str, corner: str | None = None) -> JobPart:
    """The main job's part of a kit, at `corner` (default its built corner)."""
    for p in MAIN_JOB:
        if p.kit == kit_name:
            return JobPart(kit_name, corner or p.corner, p.set_cells, p.timing_cells)
    return JobPart(kit_name, corner or "", (), ())
