"""Shared by the planted-fault workloads (run as scripts in a copy of the project)."""
from __future__ import annotations

import json
import sys
from pathlib import Path


def pohit_from_copy() -> tuple[Path, Path]:
    """(the copy, pohit's source file): the workload must import pohit from the copy it runs in,
    not from the project the virtual environment has installed."""
    import pohit
    here = Path.cwd().resolve()
    src = Path(pohit.__file__).resolve()
    if here not in src.parents:
        raise SystemExit(f"pohit imported from {src}, not from the copy {here}")
    return here, src


def run(main) -> None:
    result = main(Path(sys.argv[1]).resolve())
    print("@@RESULT " + json.dumps(result))
