"""The `pohit` command.

    pohit run [--out out] [--workers 2]

runs the main job (pohit.flow.run, pohit.job.MAIN_JOB): sky130A at tt_025C_1v80, SET of
inv_1,nor3_2,a2bb2oi_1,mux2i_4,fa_1,clkbuf_8 and timing of those with nand2_1; then ihp-sg13g2 at
typ_1p20V_25C, SET of their nearest equivalents inv_1,nor3_2,a22oi_1,mux2_2,xor2_1,buf_8 (the
specification, section 2.4) and the side-by-side table of the two kits.

    pohit run --kit KIT [--corner CORNER] [--set-cells c1,c2|none] [--timing-cells c1,c2|none] [--out out]

runs one kit: sky130A or ihp-sg13g2 (default cells: its part of the main job; ihp-sg13g2 has no
timing yet). --corner, --set-cells or --timing-cells without --kit name sky130A's. Exit codes:
    0    every check passed
    1    a check failed (each is printed; the run is in place with its report, unless a cell or
         stage did not run: then it stays in <out>.partial and the earlier output is as it was)
    2    bad input, or the preflight refused the job (nothing was deleted or run)
    3    an internal error (one line here; the traceback is kept in the run folder's
         runs/pohit-error.log; the earlier output is as it was)
    130  interrupted (one line; the earlier output is as it was, the unfinished run is kept in
         <out>.partial, and the same command resumes it)

    pohit run --sample ci [--out out] [--workers 2]

runs the fixed sample that CI runs (pohit/ci_sample.py names it: its kit, corner and cells) and
compares its figures with the committed full run's (the specification, section 6.1): a check
like the others, so a difference exits 1. --sample takes no --kit, --corner, --set-cells or
--timing-cells: the sample names its kits, corners and cells.

    pohit sample [ci]

prints what a fixed sample holds.

    pohit study-set-form [--cell inv_1] [--out docs/set_model_study.md] [--runs runs/study]

runs the study that fixed the written W(Q) model's form and m (pohit.set.study).
"""
from __future__ import annotations

import argparse
import os
import shlex
import signal
import sys
import tempfile
import traceback
from dataclasses import replace
from pathlib import Path

EXIT_PASS, EXIT_CHECK_FAILED, EXIT_BAD_INPUT, EXIT_INTERNAL, EXIT_INTERRUPTED = 0, 1, 2, 3, 130


def _cells(s: str) -> list:
    return [c for c in s.split(",") if c] if s not in ("", "none") else []


class _Parser(argparse.ArgumentParser):
    def error(self, message):                 # one line and exit 2, as for every bad input
        self.exit(EXIT_BAD_INPUT, f"pohit: {message} (pohit run --help)\n")


SIGNALS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)
_STOPPING: list = []


def _on_signal(signum, frame):
    """The first SIGINT, SIGTERM or SIGHUP stops the job: no new ngspice run starts, the running
    ones are stopped (each is in a session of its own, out of the terminal's reach), and
    KeyboardInterrupt unwinds the job. A second one while it unwinds is not acted on, so that the
    job still ends with its one line."""
    from . import spice
    if _STOPPING:
        return
    _STOPPING.append(signum)
    spice.abort()
    raise KeyboardInterrupt


def main(argv=None) -> int:
    os.environ.setdefault("MPLCONFIGDIR", str(Path(os.environ.get("TMPDIR", "/tmp")) / "pohit-mpl"))
    args = list(sys.argv[1:] if argv is None else argv)
    if args[:1] == ["study-set-form"]:
        from .set.study import main as study_main
        return study_main(args[1:])
    if args[:1] == ["netlist-forms"]:
        from .netlist_forms import main as forms_main
        return forms_main(args[1:])
    p = _Parser(prog="pohit", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    sub.add_parser("study-set-form", help="the study that fixed the written W(Q) model (pohit.set.study)")
    sub.add_parser("netlist-forms", help="runs on the three netlist forms, side by side (pohit.netlist_forms)")
    r = sub.add_parser("run", help="characterise, write the models and check them",
                       description="Exit codes: 0 every check passed; 1 a check failed; 2 bad input or refused "
                                   "by the preflight; 3 an internal error (traceback in the run folder); "
                                   "130 interrupted (the same command resumes).")
    sp = sub.add_parser("sample", help="print what a fixed sample holds (pohit/ci_sample.py)")
    sp.add_argument("name", nargs="?", default="ci")
    r.add_argument("--kit", default=None, help="one kit, sky130A or ihp-sg13g2 (default: the main job, both; with "
                                               "--corner or cells and no --kit, sky130A)")
    r.add_argument("--corner", default=None, help="default the kit's built corner (tt_025C_1v80; typ_1p20V_25C)")
    r.add_argument("--sample", default=None, help="run a fixed sample (pohit/ci_sample.py) and compare its figures "
                                                  "with the committed full run's")
    r.add_argument("--out", default="out", type=Path)
    from .job import MAIN_JOB
    r.add_argument("--set-cells", default=None, type=_cells,
                   help="comma-separated, or none (default: the kit's part of the main job; "
                        + "; ".join(f"{p.kit}: {','.join(p.set_cells) or 'none'}" for p in MAIN_JOB) + ")")
    r.add_argument("--timing-cells", default=None, type=_cells,
                   help="comma-separated, or none (default: the kit's part of the main job; "
                        + "; ".join(f"{p.kit}: {','.join(p.timing_cells) or 'none'}" for p in MAIN_JOB) + ")")
    r.add_argument("--workers", default=2, type=int, help="ngspice processes at once (one thread each)")
    r.add_argument("--seed-points", default=[], action="append", type=Path, metavar="FOLDER",
                   help="another run's point store (its runs/points folder), read only: a deck that ran there "
                        "with the same text and included contents is answered with what ngspice printed for it "
                        "(pohit.spice; may be given more than once)")
    from .extract import NETLIST_FORMS, PRODUCT_FORM
    r.add_argument("--netlist-form", default=None, choices=NETLIST_FORMS,
                   help=f"the extracted simulation netlist: capacitance only (c), with the stress distances sa and "
                        f"sb (c+sasb), and with the wiring resistance too (c+sasb+r); default {PRODUCT_FORM}, the "
                        "product's (docs/results.md, 'Netlist forms', says why): the others are for measuring what each adds")
    a = p.parse_args(args)
    from .ci_sample import SAMPLES
    if a.cmd == "sample":
        if a.name not in SAMPLES:
            p.error(f"no fixed sample {a.name!r} (there is {', '.join(SAMPLES)})")
        print(SAMPLES[a.name].text())
        return EXIT_PASS
    if a.cmd != "run":
        return EXIT_BAD_INPUT
    from .job import MAIN_JOB, JobPart, default_part
    from .kit import KITS
    a.fixed = None
    given = [f"--{k.replace('_', '-')}" for k in ("kit", "corner", "set_cells", "timing_cells")
             if getattr(a, k) is not None]
    if a.sample is not None:
        if a.sample not in SAMPLES:
            p.error(f"no fixed sample {a.sample!r} (there is {', '.join(SAMPLES)})")
        if given:
            p.error(f"--sample names its own kits, corners and cells: give no {', '.join(given)}")
        a.fixed = s = SAMPLES[a.sample]
        a.parts = [JobPart(x.kit, x.corner, tuple(x.set_cells), tuple(x.timing_cells), a.netlist_form, x.plain_cells)
                   for x in s.parts]
    elif not given:
        a.parts = [replace(x, form=a.netlist_form) for x in MAIN_JOB]
    else:
        kit = a.kit or "sky130A"
        if kit not in KITS:
            print(f"pohit: unknown kit {kit!r}: Pohit has records for {', '.join(KITS)}", file=sys.stderr)
            return EXIT_BAD_INPUT
        base = default_part(kit, a.corner)
        a.parts = [JobPart(kit, base.corner, tuple(base.set_cells if a.set_cells is None else a.set_cells),
                           tuple(base.timing_cells if a.timing_cells is None else a.timing_cells), a.netlist_form)]
    cmd = "pohit " + " ".join(shlex.quote(x) for x in args)
    old = {}
    _STOPPING.clear()
    try:
        for s in SIGNALS:
            old[s] = signal.signal(s, _on_signal)
    except ValueError:                        # not the main thread: Python's own KeyboardInterrupt stands
        pass
    try:
        return _run(a, cmd)
    finally:
        # An interrupted run of the `pohit` command (argv None) ends with exit 130 whatever comes
        # after: a second Ctrl-C that the interpreter acts on only after this point (seen once in
        # CI, tests/test_installed.py: the process then died by SIGINT, -2, after printing its line)
        # is ignored until the process ends. A caller in the same process gets its handlers back.
        for s, h in old.items():
            signal.signal(s, signal.SIG_IGN if (_STOPPING and argv is None) else h)


def _run(a, cmd: str) -> int:
    from . import outdir
    from .errors import Refused
    from .flow import run

    def partial():
        try:
            p = outdir.partial_of(a.out.resolve())
            return p if p.is_dir() else None
        except (ValueError, OSError):
            return None
    try:
        res = run(a.parts, a.out, a.workers, command=cmd, sample=a.fixed, seeds=a.seed_points)
    except KeyboardInterrupt:
        part = partial()
        kept = f"the unfinished run is kept in {part} and the same command resumes it" if part else \
            "nothing of this run was kept"
        how = {signal.SIGTERM: " (SIGTERM)", signal.SIGHUP: " (SIGHUP)"}.get(_STOPPING[0] if _STOPPING else None, "")
        print(f"pohit: interrupted{how}; {a.out} is as it was; {kept}", file=sys.stderr)
        return EXIT_INTERRUPTED
    except Refused as e:
        print(f"pohit: {e}", file=sys.stderr)
        return EXIT_BAD_INPUT
    except Exception as e:
        part = partial()
        log = (part / "runs" if part else Path(tempfile.mkdtemp(prefix="pohit-error-"))) / "pohit-error.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(traceback.format_exc())
        print(f"pohit: internal error: {type(e).__name__}: {e} (traceback in {log}; {a.out} is as it was)",
              file=sys.stderr)
        return EXIT_INTERNAL
    for k, v in res.gates.items():
        print(f"{'pass' if v['passed'] else 'FAIL'}  {k}: {v['detail']}")
    for n in res.notes:
        print(f"note: {n}")
    if res.internal:
        where = ", ".join(w for w, _ in res.internal)
        print(f"pohit: internal error in {where} (traceback in {res.error_log}; {a.out} is as it was, this run "
              f"stays in {res.partial})", file=sys.stderr)
        return EXIT_INTERNAL
    if res.partial is not None:
        print(f"pohit: {len(res.failed)} checks failed: {', '.join(res.failed)}; the run was not moved into place: "
              f"it stays in {res.partial} and {a.out} is as it was", file=sys.stderr)
        return EXIT_CHECK_FAILED
    print(f"unmet rows measured: {len(res.unmet)}; written into {a.out}: {len(res.files)} files")
    if res.failed:
        print(f"pohit: {len(res.failed)} checks failed: {', '.join(res.failed)}", file=sys.stderr)
        return EXIT_CHECK_FAILED
    return EXIT_PASS


if __name__ == "__main__":
    sys.exit(main())
