"""Shared by the planted-fault workloads (run as scripts in a copy of the project)."""
from __future__ import annotations

import json
import os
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
    """Run main(run folder) and print its result. A second argument names a point store
    (pohit.spice.use_store) shared by the runs of this workload on other copies: a deck whose text
    and included contents a fault leaves as they were is answered with what ngspice printed for it
    before; a deck the fault changes has another key and runs. The result carries the counts. With
    a store, the stores POHIT_TEST_SEED_POINTS names are read too (tests/conftest.py, seed_points)."""
    store = Path(sys.argv[2]).resolve() if len(sys.argv) > 2 else None
    # and the stores the tests read from (tests/conftest.py, seed_points: in CI the fixed sample's)
    seeds = [Path(s) for s in os.environ.get("POHIT_TEST_SEED_POINTS", "").split(os.pathsep) if s]
    from pohit import spice
    spice.use_store(store, seeds=seeds if store is not None else ())
    try:
        result = main(Path(sys.argv[1]).resolve())
        result["ngspice"] = spice.counts()
    finally:
        spice.use_store(None)
    print("@@RESULT " + json.dumps(result))
