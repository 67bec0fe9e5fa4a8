"""The one worker pool of Pohit: it runs independent jobs on threads, each thread (a worker)
driving one ngspice process at a time.

Every caller that runs ngspice on more than one thread goes through run_jobs: the SET stage
(pohit.set.characterise.deal), the NLDM sweeps (pohit.timing.nldm) and the unseen-points gate's
reference runs (pohit.checks.unseen).

- One queue: each worker takes the next job when its last one has ended, the costliest first when
  the caller gives a cost (so that no worker is left with the long ones at the end), else in the
  jobs' order.
- Results come back in the jobs' order, whichever worker ran a job and whenever it ended.
- A job that raises does not stop the others; when every job has ended, the error of the first
  job in the jobs' order that raised is raised (Interrupted, from pohit.spice.abort, included).
- With `folder`, worker k runs fn(job, folder / f"w{k}"): a run folder of its own, so that no two
  workers write the same files (run_deck writes .spiceinit in its folder). Which worker ran a job
  changes only the folder its deck lies in; a job's result must not depend on it (the decks name
  their netlists by absolute path), and tests/test_pool.py shows it for every caller.
- workers < 1 raises `error` (WorkersError unless the caller names its own PohitError subclass).
"""
from __future__ import annotations

import numbers
import os
import queue
import threading
from pathlib import Path
from typing import Callable, Sequence

from .errors import PohitError


class WorkersError(PohitError, ValueError):
    """A worker count that is not a whole number of at least 1."""


def default_workers() -> int:
    """Workers of a run when none is named: the machine's cores, at most 2 (the specification,
    section 6.7: CI runs on 2 cores)."""
    return max(1, min(os.cpu_count() or 1, 2))


def run_jobs(jobs: Sequence, workers: int, fn: Callable, *, folder: Path | None = None,
             cost: Callable | None = None, error: type = WorkersError) -> list:
    """[fn(job) for job in jobs] (or fn(job, folder / f"w{k}") with `folder`), run on `workers`
    threads; see the module text for order, errors and folders."""
    if isinstance(workers, bool) or not isinstance(workers, numbers.Integral) or workers < 1:
        raise error(f"workers={workers}: a worker count is a whole number of at least 1")
    jobs = list(jobs)
    order = list(range(len(jobs)))
    if cost is not None:
        keys = [float(cost(j)) for j in jobs]
        order.sort(key=lambda i: (-keys[i], i))
    todo: queue.Queue = queue.Queue()
    for i in order:
        todo.put(i)
    results: list = [None] * len(jobs)
    errors: dict = {}
    lock = threading.Lock()
    stop = threading.Event()

    def work(k: int) -> None:
        d = Path(folder) / f"w{k}" if folder is not None else None
        while not stop.is_set():
            try:
                i = todo.get_nowait()
            except queue.Empty:
                return
            try:
                r = fn(jobs[i]) if d is None else fn(jobs[i], d)
                with lock:
                    results[i] = r
            except BaseException as e:          # kept, raised below in the jobs' order
                with lock:
                    errors[i] = e

    threads = [threading.Thread(target=work, args=(k,), name=f"pohit-worker-{k}")
               for k in range(min(workers, len(jobs)))]
    for t in threads:
        t.start()
    try:
        for t in threads:
            t.join()
    except BaseException:
        # an interrupt in the calling thread (pohit.cli's signal handler has then stopped every
        # ngspice process): no worker takes another job; the running ones end before this returns
        stop.set()
        for t in threads:
            t.join()
        raise
    if errors:
        raise errors[min(errors)]
    return results
