"""The main job: kit -> extracted netlists -> SET and NLDM runs -> models -> files -> checks.

run() runs a job of parts (JobPart: one kit and corner each; the main job, MAIN_JOB, is
sky130A's cells of the specification, sections 2.2 and 5, then the SET of ihp-sg13g2's nearest
equivalents, section 2.4; pohit.job). For each part, run_part walks the stages of
pohit.stages.STAGES, one module each: it extracts every cell, checks it by LVS and by the DC
transfer of its simulation netlist against the kit's netlist, characterises the SET cells and the
timing cells, writes the W(Q) and Ppulse(W) tables, the <cell>.set.json files, the error
histogram and (timing) one Liberty library into <out>/<library>/<corner>/, runs every check on
what it wrote and makes the part's time table. Then run() writes the side-by-side table of the two
kits (in the ihp-sg13g2 report), each part's report.md and summary.json, and one UNMET.md in <out>
for the whole job (pohit.stages.report). The preflight (pohit.preflight) refuses a job that cannot
run before anything is touched; the run is made in <out>.partial and moved into <out> when it has
ended and its checks are written (pohit.outdir), its ngspice points kept in a point store there
(pohit.spice).

What misses is handled as the specification asks. A SET state whose written model misses the
playback gate is left out of the tables and stands in UNMET.md with its measured error; unless it
is on the committed known-miss list (pohit.known_misses) the playback gate fails too, and a
listed state that now passes is reported for removal from the list. Each state's and cell's gate
SER is played back by pohit.checks.ser_playback from the written <cell>.set.json: an unlisted
miss fails CI, a listed one (pohit.known_misses.SER_KNOWN_MISSES) stands in UNMET.md and the
cell leaves the ranking's SER column and its Liberty SER attribute. A timing cell whose kit
median misses is left out of the written library and stands in UNMET.md with its measured error;
the kit median gate fails unless the cell is on the committed list (pohit.known_misses,
TIMING_KNOWN_MISSES), and a listed cell that passes is reported for removal. A timed path through
a cell so left out is not timed and stands in UNMET.md. An arc that misses the unseen-points gate
is left out of the written library, stands in UNMET.md, and fails the gate (section 6.5: an
accuracy gate fails CI and never stands on that list only). The checks on the written library
(OpenSTA read, Yosys map, kit median, unseen points, timed path, kit median on plain netlists)
must all pass, else run() reports them as failed and the command exits 1. A stage that fails is
reported as failed; what the stages before it made is still written. An exception that is not a
PohitError is an internal error as well (Outcome.fail): the run stays in <out>.partial with its
tracebacks, and the command exits 3. A run that did not make all it was asked (a cell's
extraction or SET, or a stage, did not run: Outcome.did_not_run) stays in <out>.partial too, and
the command exits 1.
"""
from __future__ import annotations

import datetime
import time
from pathlib import Path

from . import stages
from .job import DEFAULT_SET_CELLS, DEFAULT_TIMING_CELLS, MAIN_JOB, SG13G2_SET_CELLS, JobPart, default_part
from .outcome import JobOutcome, Outcome, PartRun
from .progress import Progress
from .provenance import checkout_commit
from .stages import report, set_stage
from .stages import sample as sample_stage

# The job (pohit.job) and the records of a run (pohit.outcome) are named here too: run() takes
# JobParts and returns a JobOutcome of PartRuns and Outcomes.
__all__ = ["run", "run_part", "run_timing", "JobPart", "MAIN_JOB", "DEFAULT_SET_CELLS", "DEFAULT_TIMING_CELLS",
           "SG13G2_SET_CELLS", "default_part", "JobOutcome", "Outcome", "PartRun"]


def run(parts=MAIN_JOB, out: Path = Path("out"), workers: int = 2, command: str = "",
        progress: Progress | None = None, sample=None, seeds=()) -> JobOutcome:
    """The main job, or any job of parts (JobPart: kit, corner, cells), into `out`. The preflight
    (pohit.preflight.check_job) refuses a job that cannot run (Refused) before anything is deleted
    or run. The run is made in <out>.partial, beside `out`, with its ngspice points kept in the
    point store there (pohit.spice), each part's files in <library>/<corner>/ and its run folder
    in runs/<kit>/, and moved into `out` (pohit.outdir.commit) once it has ended and its checks are
    written. A run with an internal error stays in <out>.partial with its tracebacks in
    runs/pohit-error.log (error_log); so does an interrupted one (KeyboardInterrupt passes
    through). `out` is then as it was.

    When the job runs the SET of both kits, the ihp-sg13g2 part's report.md and
    set_side_by_side.csv hold the side-by-side table of each sky130A cell of section 2.2 and its
    sg13g2 equivalent (section 2.4).

    sample: a fixed sample (pohit.ci_sample.FixedSample) this run is of; each part's figures are
    then compared with the committed full run's (pohit.checks.sample_figures, the specification,
    section 6.1), a check like the others.

    seeds: other runs' point stores, read only (pohit.spice.use_store): a deck that ran there with
    the same text and included contents is answered from there and counted as reused; the
    preflight refuses one that is not a folder."""
    from . import outdir, preflight, spice

    seeds = [Path(s) for s in seeds]
    plans = preflight.check_job(parts, out, workers, seeds)
    out = plans[0].out
    progress = progress if progress is not None else Progress()
    held = outdir.begin(out, command)
    part, resumed = held.path, held.resumed
    spice.use_store(part / outdir.POINTS, seeds=seeds)
    job = JobOutcome(partial=part)
    facts = dict(command=command, commit=checkout_commit(),
                 date=datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"), workers=workers)
    try:
        progress.start()
        t0 = time.monotonic()
        for plan in plans:
            job.parts.append(run_part(plan, part, facts, resumed, progress, several=len(plans) > 1))
        progress.prefix = ""
        set_stage.side_by_side(job)
        job.own.facts["total_s"] = round(time.monotonic() - t0, 1)
        for pr in job.parts:
            report.write_part_outputs(pr)
        report.write_job_unmet(job, part, facts)
        if sample is not None:
            for pr in job.parts:
                sample_stage.sample_gate(pr.res, sample, sample.part(pr.plan.kit.name), pr.out_dir, part, pr.plan)
                report.write_part_outputs(pr)
            report.write_job_unmet(job, part, facts)
        if job.internal:
            job.error_log = part / "runs" / "pohit-error.log"
            job.error_log.write_text("".join(f"== {where}\n{tb}\n" for where, tb in job.internal))
            return job
        if job.incomplete:                      # not all it was asked: the earlier output stays
            progress.done("not moved in", note=f"the run stays in {part}: {', '.join(job.incomplete)} failed")
            return job
        try:
            moved, signalled = outdir.commit(part, out, [f"{p.kit.library}/{p.kit.conditions.corner}" for p in plans])
        except outdir.CommitError as e:
            job.own.gate("output moved into place", False, str(e))
            return job
    finally:
        spice.use_store(None)
        held.release()
    job.files = [out / Path(p).relative_to(part) if Path(p).is_relative_to(part) else p
                 for pr in job.parts for p in pr.res.files]
    job.partial = None
    if signalled:
        job.own.notes.append("an interrupt came while the finished run was moved into place; it was held until the "
                             "move ended, and the output is complete")
    progress.done("written", note=f"{len(moved)} files into {out}")
    return job


def run_part(plan, part: Path, facts: dict, resumed: bool, progress: Progress, several: bool = False) -> PartRun:
    """One kit and corner of a job: the stages of pohit.stages.STAGES in order (extraction, LVS
    and the DC transfer of each simulation netlist against the kit's netlist; SET; timing and its
    checks; the part's time table and its row of the main job's time). Its files go into
    <part>/<library>/<corner>/, its run folder is <part>/runs/<kit> (<part>/runs when the job has
    one part)."""
    from . import spice
    kit = plan.kit
    corner = kit.conditions.corner
    out_dir = part / kit.library / corner
    runs = part / "runs" / kit.name if several else part / "runs"
    pr = PartRun(plan=plan, res=Outcome(partial=part), out_dir=out_dir, runs=runs, progress=progress,
                 resumed=resumed, t0=time.monotonic(), spice_counts=spice.counts())
    out_dir.mkdir(parents=True, exist_ok=True)
    runs.mkdir(parents=True, exist_ok=True)
    pr.res.facts.update(command=facts["command"], commit=facts["commit"], date=facts["date"], kit=kit.name,
                        library=kit.library, corner=corner, workers=facts["workers"], netlist_form=plan.form)
    progress.prefix = f"{kit.name} " if several else ""
    stages.walk(pr)
    return pr


def run_timing(kit, cells, out_dir: Path, runs: Path, extracted: dict, res: Outcome, workers: int,
               paths=None, progress: Progress | None = None, known=None) -> Path | None:
    """The timing side of a part on `cells` (their extractions in `extracted`): the stages of
    pohit.stages.TIMING_STAGES in order (timing and Liberty, unseen points, timed paths, plain
    netlists), each run directly (an exception passes through to the caller). The timed paths
    are `paths` (default all of pohit.checks.path.PATHS); `known` is the timing known-miss list
    (default the committed one, pohit.known_misses.TIMING_KNOWN_MISSES). Returns the written
    library, or None when none was written."""
    from .preflight import Plan
    plan = Plan(kit=kit, out=Path(out_dir), set_cells=(), timing_cells=tuple(cells), workers=workers,
                paths=paths)
    pr = PartRun(plan=plan, res=res, out_dir=Path(out_dir), runs=Path(runs), progress=progress,
                 extracted=dict(extracted), known={"timing": known})
    for stage in stages.TIMING_STAGES:
        if stage.asked(pr):
            stage.run(pr)
    return pr.timing.lib
