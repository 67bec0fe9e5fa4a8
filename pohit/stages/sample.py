"""The fixed sample's gate (the specification, section 6.1): a part's figures, as its files were
written, against the committed full run's (pohit.checks.sample_figures). pohit.flow.run runs it on
each part of a run of a fixed sample (pohit.ci_sample), after the parts' outputs are written, and
writes them again with its verdict.

Takes: the part's Outcome, the sample (pohit.ci_sample.FixedSample) and its part of this kit, the
part's <library>/<corner> folder, the run folder (its UNMET.md) and the part's plan.
Produces: the gate SAMPLE_GATE on the Outcome.
"""
from __future__ import annotations

from pathlib import Path

from ..checks import GateFailed
from ..outcome import Outcome


SAMPLE_GATE = "the sample's figures equal the committed full run's (6.1)"


def sample_gate(res: Outcome, sample, sample_part, out_dir: Path, part: Path, plan) -> None:
    """One part's figures against the committed full run's (pohit.checks.sample_figures)."""
    from ..checks import sample_figures
    from ..ci_sample import checkout
    from ..liberty import library_name
    try:
        top = checkout()
        kit = plan.kit
        diffs = sample_figures.compare(out_dir, part / "UNMET.md", top / sample_part.committed,
                                       top / sample.committed_unmet, plan.set_cells, plan.timing_cells,
                                       [p.name for p in plan.paths], library_name(kit),
                                       cell_prefix=kit.spec.cell_prefix, label=kit.label, plain_cells=plan.plain)
        if diffs:
            raise GateFailed(f"{len(diffs)} figures differ from the committed full run's (the committed sample "
                             "is stale, or a figure moved): " + "; ".join(diffs[:12])
                             + (f"; and {len(diffs) - 12} more" if len(diffs) > 12 else ""))
        res.gate(SAMPLE_GATE, True, f"{sample_part.text()}: every figure of its cells and paths equal")
    except Exception as e:
        res.fail(SAMPLE_GATE, e)

