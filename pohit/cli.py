"""The `pohit` command.

    pohit run [--kit sky130A] [--corner tt_025C_1v80] [--out out]
              [--set-cells inv_1,nor3_2,a2bb2oi_1,mux2i_4,fa_1,clkbuf_8]
              [--timing-cells inv_1,nand2_1,clkbuf_8] [--workers 2]

runs the main job (pohit.flow.run) and exits 1 when any check on what it wrote failed.

    pohit study-set-form [--cell inv_1] [--out docs/set_model_study.md] [--runs runs/study]

runs the study that fixed the written W(Q) model's form and m (pohit.set.study).
"""
from __future__ import annotations

import argparse
import os
import shlex
import sys
from pathlib import Path


def _cells(s: str) -> list:
    return [c for c in s.split(",") if c] if s not in ("", "none") else []


def main(argv=None) -> int:
    os.environ.setdefault("MPLCONFIGDIR", str(Path(os.environ.get("TMPDIR", "/tmp")) / "pohit-mpl"))
    args = list(sys.argv[1:] if argv is None else argv)
    if args[:1] == ["study-set-form"]:
        from .set.study import main as study_main
        return study_main(args[1:])
    p = argparse.ArgumentParser(prog="pohit", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="cmd", required=True)
    sub.add_parser("study-set-form", help="the study that fixed the written W(Q) model (pohit.set.study)")
    r = sub.add_parser("run", help="characterise, write the models and check them")
    r.add_argument("--kit", default="sky130A")
    r.add_argument("--corner", default="tt_025C_1v80")
    r.add_argument("--out", default="out", type=Path)
    from .flow import DEFAULT_SET_CELLS, DEFAULT_TIMING_CELLS
    r.add_argument("--set-cells", default=",".join(DEFAULT_SET_CELLS), type=_cells, help="comma-separated, or none")
    r.add_argument("--timing-cells", default=",".join(DEFAULT_TIMING_CELLS), type=_cells,
                   help="comma-separated, or none")
    r.add_argument("--workers", default=2, type=int, help="ngspice processes at once (one thread each)")
    a = p.parse_args(argv)
    if a.cmd == "run":
        from .flow import run
        from .kit import KitError
        if a.workers < 1:
            p.error("--workers must be at least 1")
        cmd = "pohit " + " ".join(shlex.quote(x) for x in (argv if argv is not None else sys.argv[1:]))
        try:
            res = run(a.kit, a.corner, a.out, a.set_cells, a.timing_cells, a.workers, command=cmd)
        except (KitError, ValueError) as e:
            print(f"pohit: {e}", file=sys.stderr)
            return 2
        for k, v in res.gates.items():
            print(f"{'pass' if v['passed'] else 'FAIL'}  {k}: {v['detail']}")
        for n in res.notes:
            print(f"note: {n}")
        print(f"unmet rows measured: {len(res.unmet)}; written: {', '.join(str(f) for f in res.files)}")
        if res.failed:
            print(f"pohit: {len(res.failed)} checks failed: {', '.join(res.failed)}", file=sys.stderr)
            return 1
        return 0
    return 2


if __name__ == "__main__":
    sys.exit(main())
