"""The one process pool: simulator runs, one worker a run, stopped as one.

Each worker leads a process group of its own, and the simulator it starts stays in that
group.  A terminal's Ctrl-C (SIGINT to the foreground group) therefore reaches the main
process alone, and so does a SIGTERM sent to it; the main process then cancels what is
queued and kills each worker's group: the worker and the simulator it was running end
together, with no window in which a simulator is left behind.  A run folder is finished
only once its log is written after the simulator exits (ngspice.run), so a killed run is
never kept as finished and `--reuse` runs it again.

The same stop ends the pool at a failed run where the caller asks for that (the main job:
a failed run ends its scheduling at once).
"""
import os
import signal
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait


class Interrupted(KeyboardInterrupt):
    """SIGINT or SIGTERM reached the main process."""

    def __init__(self, signum):
        super().__init__(signal.Signals(signum).name)
        self.signum = signum


def workers_default(env="URCOUPLINGREDUCE_JOBS"):
    """Simulator processes at once, one thread each: $URCOUPLINGREDUCE_JOBS, else one for
    each core this process may run on."""
    n = os.environ.get(env, "")
    if n:
        if not n.isdigit() or int(n) < 1:
            raise ValueError(f"{env}={n!r}: a positive count")
        return int(n)
    return len(os.sched_getaffinity(0)) or 1


STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM)


def on_signals():
    """In the main process: SIGINT and SIGTERM raise Interrupted, once; a second signal
    while the first is being handled is ignored, so the stop finishes its work.  Returns
    the handlers it replaced (for `restore_signals`)."""
    def stop(signum, frame):
        for s in STOP_SIGNALS:
            signal.signal(s, signal.SIG_IGN)
        raise Interrupted(signum)

    old = {s: signal.getsignal(s) for s in STOP_SIGNALS}
    for s in STOP_SIGNALS:
        signal.signal(s, stop)
    return old


def restore_signals(old):
    for s, h in old.items():
        signal.signal(s, h)


def _own_group():
    os.setpgrp()


class Pool:
    """A ProcessPoolExecutor whose workers each lead their own process group.  Leaving the
    `with` block by an exception (a signal, a stop at a failed run) kills every worker's
    group before the executor is shut down, so nothing queued starts and nothing running
    goes on."""

    def __init__(self, workers):
        self.ex = ProcessPoolExecutor(max_workers=workers, initializer=_own_group)

    def __enter__(self):
        return self

    def submit(self, fn, *args):
        return self.ex.submit(fn, *args)

    def __exit__(self, kind, value, tb):
        if kind is None:
            self.ex.shutdown(wait=True)
            return False
        self.kill()
        return False

    def kill(self):
        procs = list((self.ex._processes or {}).values())
        self.ex.shutdown(wait=False, cancel_futures=True)
        for p in procs:
            try:
                os.killpg(p.pid, signal.SIGKILL)
            except (ProcessLookupError, PermissionError):
                pass
        for p in procs:
            p.join()


def first_failure(futures, failed):
    """Wait for `futures`; return at the first whose exception `failed(e)` accepts (that
    exception), else None once all are done."""
    pending = set(futures)
    while pending:
        done, pending = wait(pending, return_when=FIRST_EXCEPTION)
        for f in done:
            e = f.exception()
            if e is not None and failed(e):
                return e
    return None
