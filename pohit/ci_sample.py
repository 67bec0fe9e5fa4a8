"""The fixed sample that CI runs (the specification, section 6.1): named here and nowhere else.

CI runs ngspice on these cells only and writes their models afresh (`pohit run --sample ci`, the
command .ci/run gives, which prints this sample first). Its figures must equal those of the
committed full run for the same cells (pohit.checks.sample_figures): the full run is the README's
main job, whose output is committed in COMMITTED and whose list of unmet figures is the committed
UNMET.md. A committed sample made by older code then fails CI.

What the sample holds, and why (each a kind of state or arc the full main job has):
sky130A, tt_025C_1v80:
  SET nor3_2     Y=0 is a state given by seven input vectors whose Qcrit spread far beyond
                 qcrit_agreement (169 to 443 fC): the search for the least over vectors; Y=1 is a
                 state of one vector.
  SET fa_1       a cell of two outputs (COUT and SUM), each struck in both states.
  timing fa_1    the non-unate arcs A, B, CIN -> SUM (a positive_unate and a negative_unate group
                 each), refined grids (its groups' last slew interval is split), and the timed
                 paths fa_cout, fa_sum_pos and fa_sum_neg.
  timing inv_1, nand2_1, clkbuf_8
                 the three cells Yosys's abc needs (the specification, section 5) and OpenSTA
                 reads; their refined grids; the timed paths chain (through a two-input gate with
                 a side input) and inv_buf (no side input: the path that catches planted fault 7.6
                 by value).
  timing nor3_2  a cell the second Yosys design (mux_nor_aoi) must use, so that gate runs too.
  plain netlists inv_1, nand2_1, nor3_2, clkbuf_8: the kit median on the kit's plain netlists
                 (kit_median_plain) of the timing cells but fa_1.
ihp-sg13g2, typ_1p20V_25C (the specification, section 2.4: the SET side of the sg13g2 pass):
  SET inv_1      both states of sg13g2_inv_1: the kit's OSDI (PSP 103) models, its GDS layout
                 extracted by Magic and matched by Netgen with the kit's set-up, the playback
                 against its separately written reference deck in tests/cases, the SER playback.
Every gate of the main job runs on it: LVS, the DC transfer of each simulation netlist against
the kit's netlist, SET playback and Qcrit agreement, the strike deck against the reference deck,
the SER playback, OpenSTA, both Yosys designs, the kit median, the unseen points, the timed paths
and the kit median on plain netlists. Left out, to keep CI within the specification's time
(section 6.7): SET of sky130A's inv_1, a2bb2oi_1, mux2i_4 and clkbuf_8, timing of a2bb2oi_1 and
mux2i_4, and SET of ihp-sg13g2's nor3_2, a22oi_1, mux2_2, xor2_1 and buf_8; their figures come
only from the full main job. (sky130A's inv_1 SET and ihp-sg13g2's inv_1 SET also run in the
planted-fault tests, tests/test_faults.py.) mux2i_4's timing, the cell on the committed
known-miss list of the kit median (left out of the written library, its paths mux2i_s_neg and
mux2i_s_pos listed as not timed), left the sample on 2026-12-20: it took 142 s of the sample's
1030 s on this machine's 2 cores (sweeps and grid refinement of a cell that is then left out) and
30 s more on its plain netlist; the case it stood for, a listed miss left out of the written
library while every gate passes, and the same miss failing CI once it is taken off the list, runs
in CI in tests/test_flow_timing_run.py on the same cell. fa_1 on its plain netlist left the
sample the same day: 95 to 134 s of the sample on those 2 cores, for one more cell of a gate the
other four plain netlists run; its listed miss there (the input pin capacitance) stands in the
committed UNMET.md from the main job, and the listed-miss path of that gate runs in CI in
tests/test_flow_timing_run.py on mux2i_4's plain netlist.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class SamplePart:
    """The sample's cells of one kit and corner, and where the committed full run's folder of that
    library and corner lies (from the checkout's top)."""
    kit: str
    corner: str
    set_cells: tuple
    timing_cells: tuple
    committed: str
    plain_cells: tuple | None = None     # the timing cells also run on the kit's plain netlists (None: all)

    def text(self) -> str:
        plain = "" if self.plain_cells is None else f" (on the kit's plain netlists {', '.join(self.plain_cells)})"
        return (f"{self.kit} {self.corner}: SET of {', '.join(self.set_cells) or 'none'}; timing of "
                f"{', '.join(self.timing_cells) or 'none'}{plain}")


@dataclass(frozen=True)
class FixedSample:
    name: str
    parts: tuple              # SamplePart, one per kit and corner
    committed_unmet: str      # the committed full run's list of unmet figures

    def text(self) -> str:
        return (f"fixed sample '{self.name}' (pohit/ci_sample.py): " + "; ".join(p.text() for p in self.parts)
                + "; figures compared with the committed full run in "
                + ", ".join(p.committed for p in self.parts) + f" and {self.committed_unmet}")

    def part(self, kit: str) -> SamplePart:
        got = [p for p in self.parts if p.kit == kit]
        if len(got) != 1:
            raise KeyError(f"fixed sample {self.name!r} has no part of kit {kit!r}")
        return got[0]


CI = FixedSample(
    name="ci",
    parts=(SamplePart(kit="sky130A", corner="tt_025C_1v80", set_cells=("nor3_2", "fa_1"),
                      timing_cells=("inv_1", "nand2_1", "nor3_2", "fa_1", "clkbuf_8"),
                      committed="samples/sky130_fd_sc_hd/tt_025C_1v80",
                      plain_cells=("inv_1", "nand2_1", "nor3_2", "clkbuf_8")),
           SamplePart(kit="ihp-sg13g2", corner="typ_1p20V_25C", set_cells=("inv_1",), timing_cells=(),
                      committed="samples/sg13g2_stdcell/typ_1p20V_25C")),
    committed_unmet="UNMET.md",
)

SAMPLES = {CI.name: CI}


def checkout() -> Path:
    """The checkout this package runs from (the committed sample lies in it)."""
    return Path(__file__).resolve().parents[1]
