"""One line a simulator run, for the CPU budget (scripts/ci_budget.py): where it ran, what it
ran (a key of the deck and what it includes) and the CPU it took, from the rusage of the
waited-for child.  Written only where $URCOUPLINGREDUCE_RUNLOG names a file; every pool
worker appends to the same file (one short line a write, in append mode)."""
import json
import os
import resource

ENV = "URCOUPLINGREDUCE_RUNLOG"


def children_cpu():
    """User + system seconds of this process's waited-for children so far."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def record(path_kind, folder, key, cpu, shared=False):
    """Append one run: path_kind 'kit' or 'independent' (the two simulation paths); shared:
    not simulated, its results taken from an earlier run of the same deck."""
    log = os.environ.get(ENV)
    if not log:
        return
    line = json.dumps(dict(path=path_kind, folder=str(folder), key=key, cpu=round(cpu, 4),
                           shared=shared))
    with open(log, "a") as f:
        f.write(line + "\n")


def read(path, offset=0):
    """(runs appended after byte `offset`, the new offset); a line still being written (no
    newline yet) is left for the next read."""
    try:
        with open(path, "rb") as f:
            f.seek(offset)
            data = f.read()
    except FileNotFoundError:
        return [], offset
    end = data.rfind(b"\n") + 1
    runs = [json.loads(x) for x in data[:end].splitlines() if x.strip()]
    return runs, offset + end
