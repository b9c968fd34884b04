"""Run ngspice, one folder a run, one thread a run; never measure.

KIT_FACTS (ngspice 45 + IHP SG13G2): `.spiceinit` is read from the working directory only, so
each run folder gets a copy (plus `set num_threads=1`); `$PDK` must be `ihp-sg13g2` or the OSDI
models and `cornerMOSlv.lib` are not found.
"""
import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import raw
from .kit import kit as _kit

def default_workers():
    """ngspice processes at once, one thread each: $URCOUPLINGREDUCE_JOBS, else one for each
    core this process may run on."""
    n = os.environ.get("URCOUPLINGREDUCE_JOBS", "")
    if n:
        if not n.isdigit() or int(n) < 1:
            raise ValueError(f"URCOUPLINGREDUCE_JOBS={n!r}: a positive count")
        return int(n)
    return len(os.sched_getaffinity(0)) or 1


DECK = "deck.sp"
RAW = "out.raw"
LOG = "ngspice.log"

# Lines in ngspice's output that mean the numbers cannot be trusted.
# 'Error' is matched case-sensitively: ngspice lower-cases node names it lists, so a node
# called error_1 cannot trip it; the echoed title line ('Circuit: ...') is skipped.
_FAILURE = re.compile(r"\bError\b|\bERROR\b|(?i:singular matrix|timestep too small|"
                      r"no convergence|simulation\(s\) aborted)")


class RunError(RuntimeError):
    def __init__(self, folder, why):
        super().__init__(f"ngspice run {folder}: {why}")
        self.folder, self.why = Path(folder), why

    def __reduce__(self):      # raised in a pool worker, re-raised in the parent
        return RunError, (self.folder, self.why)


def run(deck_text, folder, kit=None, scale_end=None, reuse=False):
    """Write `deck_text` to `folder`/deck.sp, run `ngspice -b -r out.raw deck.sp` there and
    return the plots of out.raw (see `raw.read`).

    `scale_end`: if given, the last plot's scale (time) must reach it, else the run was cut
    short.  `reuse`: a folder holding this very deck and .spiceinit, whose log shows no
    failure and whose raw file reads complete, is not run again (a long benchmark resumes).
    Raises RunError naming the folder on any failure."""
    kit = kit or _kit()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit.spiceinit.read_text().rstrip("\n") + "\nset num_threads=1\n"
    if reuse and _same(folder, deck_text, spiceinit):
        try:
            return _plots(folder, scale_end)
        except RunError:
            pass                                # run it again
    for stale in (RAW, LOG):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / DECK).write_text(deck_text)
    env = dict(os.environ, PDK=kit.pdk, PDK_ROOT=str(kit.root.parent), OMP_NUM_THREADS="1")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RunError(folder, "ngspice not on PATH")
    proc = subprocess.run([ngspice, "-b", "-r", RAW, DECK], cwd=folder, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          errors="replace")
    log = proc.stdout + ("\n--- stderr ---\n" + proc.stderr if proc.stderr else "")
    (folder / LOG).write_text(log)
    if proc.returncode != 0:
        raise RunError(folder, f"exit code {proc.returncode}; see {folder / LOG}: "
                               f"{_first_failure(log)}")
    bad = _first_failure(log)
    if bad:
        raise RunError(folder, f"log says {bad!r}; see {folder / LOG}")
    return _plots(folder, scale_end)


def _plots(folder, scale_end):
    if not (folder / RAW).is_file():
        raise RunError(folder, f"no {RAW} written; see {folder / LOG}")
    try:
        plots = raw.read(folder / RAW)
    except raw.RawError as e:
        raise RunError(folder, str(e)) from None
    if scale_end is not None:
        scale = plots[-1][plots[-1].scale]
        if not scale[-1] >= scale_end * (1 - 1e-9):
            raise RunError(folder, f"{plots[-1].plotname} ends at {scale[-1]:.6g}, "
                                   f"expected {scale_end:.6g}")
    return plots


def _same(folder, deck_text, spiceinit):
    """The folder holds a finished run of this deck: same deck and .spiceinit, a log with
    no failure line."""
    try:
        if (folder / DECK).read_text() != deck_text \
                or (folder / ".spiceinit").read_text() != spiceinit:
            return False
        log = (folder / LOG).read_text()
    except OSError:
        return False
    return not _first_failure(log) and "Total elapsed time" in log


def _first_failure(log):
    for line in log.splitlines():
        if _FAILURE.search(line) and not line.startswith("Circuit:"):
            return line.strip()
    return ""


def _job(job):
    deck_text, folder, kwargs = job
    return run(deck_text, folder, **kwargs)


def run_many(jobs, workers=None, return_exceptions=False, progress=None, reuse=False):
    """Run jobs (deck_text, folder) or (deck_text, folder, run-kwargs) in a process pool.

    Returns the results in job order.  A failed job's RunError is raised after all jobs have
    finished, or, with return_exceptions, returned in its place.  progress(folder, error)
    is called as each job ends.  reuse: see `run`."""
    jobs = [(j[0], j[1], dict(j[2] if len(j) > 2 else {}, reuse=reuse)) for j in jobs]
    if not jobs:
        return []
    n = max(1, min(workers or default_workers(), len(jobs)))
    with ProcessPoolExecutor(max_workers=n) as pool:
        futures = [pool.submit(_job, j) for j in jobs]
        if progress:
            for f, j in zip(futures, jobs):
                f.add_done_callback(lambda f, folder=j[1]: progress(folder, f.exception()))
        errors = [f.exception() for f in futures]
    if not return_exceptions:
        for e in errors:
            if e is not None:
                raise e
    return [e if e is not None else f.result() for f, e in zip(futures, errors)]


def run_rounds(procedures, workers=None, progress=None, reuse=False):
    """Step generators that yield lists of jobs and receive their results (a round each), all
    of one round in one pool; a failed job is thrown into its own generator only.

    Returns each generator's return value, or the exception that ended it."""
    out, pending = [None] * len(procedures), {}

    def step(i, send):
        try:
            pending[i] = send()
        except StopIteration as stop:
            out[i] = stop.value
        except Exception as e:      # the generator's own error ends that net only
            out[i] = e

    for i, g in enumerate(procedures):
        step(i, lambda g=g: next(g))
    while pending:
        batch, pending = pending, {}
        flat = [(i, job) for i, jobs in batch.items() for job in jobs]
        results = run_many([job for _, job in flat], workers, return_exceptions=True,
                           progress=progress, reuse=reuse)
        for i in batch:
            mine = [r for (k, _), r in zip(flat, results) if k == i]
            err = next((r for r in mine if isinstance(r, Exception)), None)
            g = procedures[i]
            step(i, (lambda g=g, err=err: g.throw(err)) if err is not None
                 else (lambda g=g, mine=mine: g.send(mine)))
    return out
