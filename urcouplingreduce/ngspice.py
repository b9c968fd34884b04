"""Run ngspice, one folder a run, one thread a run; never measure.

KIT_FACTS (ngspice 45 + IHP SG13G2): `.spiceinit` is read from the working directory only, so
each run folder gets a copy (plus `set num_threads=1`); `$PDK` must be `ihp-sg13g2` or the OSDI
models and `cornerMOSlv.lib` are not found.
"""
import hashlib
import os
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

from . import jobs as jobs_, raw, runlog
from .kit import kit as _kit

def default_workers():
    """ngspice processes at once, one thread each: $URCOUPLINGREDUCE_JOBS, else one for each
    core this process may run on."""
    return jobs_.workers_default()


DECK = "deck.sp"
RAW = "out.raw"
LOG = "ngspice.log"
# Where $URCOUPLINGREDUCE_SHARED names a folder, each finished run's raw file and log are
# kept there under its deck_key, and a later run of the same deck (the same quiet run asked
# for by two tests, a planted fault that changes no deck) takes them instead of simulating
# again; its folder gets the deck and a SHARED file naming the run it took them from.
# tests/conftest.py sets it for a test session.
SHARED = "URCOUPLINGREDUCE_SHARED"

# Lines in ngspice's output that mean the numbers cannot be trusted.
# 'Error' is matched case-sensitively: ngspice lower-cases node names it lists, so a node
# called error_1 cannot trip it; the echoed title line ('Circuit: ...') is skipped.
# A warning means ngspice changed the circuit it was given; ngspice 45 prints (on stderr)
#   Warning: 'r2 y' is not a valid resistor instance line, ignored!     (too few nodes)
#   warning, can't find model '1q' from line                           (C1 b 0 1q)
# and a clean playback or AC run of the kit's decks prints no warning at all.
_FAILURE = re.compile(r"\bError\b|\bERROR\b|\bWarning\b|\bWARNING\b|^\s*warning\b|"
                      r"(?i:singular matrix|timestep too small|no convergence|"
                      r"simulation\(s\) aborted)")

# Time points a transient may have: tstop / min(tstep, TMAX), from the deck's .tran line,
# before it runs (a limit by count, never by seconds).  The kit's own decks: playback and
# the alignment search 9 ns at 5 ps (1.8 k points), the step check at 2.5 ps (3.6 k), the raw
# reader's RC deck 2.5 k; 10 k is 2.8x the largest and refuses a stop time typed 1 for 1n
# (2e11 points at 5 ps) or a step of 5f for 5p (1.8 M).
MAX_POINTS = 10_000
# SPICE scale suffixes as ngspice 45 reads them (case-insensitive; M is milli).  ngspice
# ignores any other letters after a number without a word: '5q', '5x', '5e' read as 5.
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)
_NUMERIC = re.compile(r"[+-]?\.?\d")
# Analyses whose every argument is a number or a keyword; elsewhere only values after '='
# (parameters) and the values of R, C, L, K, V and I lines are checked: node names may
# start with a digit.
_ANALYSES = {"tran", "ac", "dc", "op", "noise", "temp", "four", "pz", "sens", "tf"}


def spice_number(tok):
    """The value of a SPICE number with an optional scale suffix ('5n', '1meg', '2.5e-12'),
    or None if ngspice would not read the whole token as that number."""
    m = _NUMBER.fullmatch(tok)
    if not m:
        return None
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def deck_problem(deck_text):
    """(line number, why) of the first thing ngspice would misread or could not finish in
    time in the deck itself (not in the files it includes), or None.

    A number followed by letters that are no scale suffix ('5q': ngspice reads 5); a
    transient of more than MAX_POINTS points; a .tran without a positive step and stop."""
    logical = []
    for ln, line in enumerate(deck_text.split("\n"), 1):
        s = line.strip()
        if ln == 1 or not s or s[0] == "*":
            continue                                   # the title, comments
        if s[0] == "+" and logical:
            logical[-1][1] += " " + s[1:]
            continue
        logical.append([ln, s])
    control = False
    for ln, s in logical:
        s = re.split(r"(?:^|\s)[$;]", s)[0]             # inline comments
        s = re.sub(r"\{[^}]*\}|'[^']*'", " ", s)        # expressions: ngspice evaluates them
        toks = [x for x in re.split(r"[\s(),=]+", s) if x]
        if not toks:
            continue
        word = toks[0].lower()
        if word in (".control", ".endc"):
            control = word == ".control"
            continue
        command = word[1:] if word.startswith(".") and not control else word
        if command in _ANALYSES and (control or word.startswith(".")):
            values = toks[1:]
        elif word[0] in "rclkvi" and not word.startswith(".") and not control:
            values = toks[3:]
        else:
            values = re.findall(r"=\s*([^\s(),=]+)", s)
        for tok in values:
            if _NUMERIC.match(tok) and spice_number(tok) is None:
                m = re.match(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?", tok, re.I)
                return ln, (f"{tok!r} is not a SPICE number: ngspice reads it as "
                            f"{float(m.group()):g} without a word (after a number it takes "
                            f"only the scale suffixes {' '.join(SCALE)})")
        if command == "tran" and (control or word.startswith(".")):
            why = _tran_problem([spice_number(x) for x in toks[1:] if _NUMERIC.match(x)])
            if why:
                return ln, why
    return None


def _tran_problem(nums):
    if len(nums) < 2 or not all(x > 0 for x in nums[:2]):
        return "a .tran needs a positive step and stop time"
    tstep, tstop = nums[:2]
    tstart = nums[2] if len(nums) > 2 else 0.0
    if not 0 <= tstart < tstop:
        return f".tran start {tstart:g} is not within [0, stop {tstop:g})"
    tmax = nums[3] if len(nums) > 3 and nums[3] > 0 else (tstop - tstart) / 50
    points = tstop / min(tstep, tmax)
    if points > MAX_POINTS * (1 + 1e-9):              # rounding of tstop / step only
        return (f".tran step {tstep:g} s, stop {tstop:g} s: {points:.6g} time points, more "
                f"than the kit's limit of {MAX_POINTS} (a stop time of 1 typed for 1n?)")
    return None


class RunError(RuntimeError):
    def __init__(self, folder, why):
        super().__init__(f"ngspice run {folder}: {why}")
        self.folder, self.why = Path(folder), why

    def __reduce__(self):      # raised in a pool worker, re-raised in the parent
        return RunError, (self.folder, self.why)


def run(deck_text, folder, kit=None, scale_end=None, reuse=False, expect=None):
    """Write `deck_text` to `folder`/deck.sp, run `ngspice -b -r out.raw deck.sp` there and
    return the plots of out.raw (see `raw.read`).

    `scale_end`: if given, the last plot's scale (time) must reach it, else the run was cut
    short.  `expect`: 'time' or 'frequency', what every plot must be (see `raw.read`).
    `reuse`: a folder holding this very deck and .spiceinit, whose log shows no failure and
    whose raw file reads complete, is not run again (a long benchmark resumes).
    A deck ngspice would misread or that has more than MAX_POINTS time points is not run
    (see `deck_problem`).  Raises RunError naming the folder on any failure; the deck and
    ngspice's log stay in the folder."""
    return _run(deck_text, folder, kit, scale_end, reuse, expect)[0]


def _run(deck_text, folder, kit, scale_end, reuse, expect):
    """`run`, and how its plots were had: 'run' (simulated now), 'reused' (a finished run in
    the folder, `reuse`) or 'shared' (an earlier run of the same deck, SHARED)."""
    kit = kit or _kit()
    folder = Path(folder).resolve()
    spiceinit = _spiceinit(kit)
    problem = deck_problem(deck_text)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        if reuse and not problem and _same(folder, deck_text, spiceinit):
            try:
                return _plots(folder, scale_end, expect), "reused"
            except RunError:
                pass                                # run it again
        for stale in (RAW, LOG):
            (folder / stale).unlink(missing_ok=True)
        (folder / ".spiceinit").write_text(spiceinit)
        (folder / DECK).write_text(deck_text)
    except OSError as e:
        raise RunError(folder, f"cannot write the run folder: {e.strerror or e}") from None
    if problem:
        ln, why = problem
        raise RunError(folder, f"not run: {folder / DECK}:{ln}: {why}")
    key = deck_key(deck_text, spiceinit)
    if _take_shared(key, folder):
        runlog.record("kit", folder, key, 0.0, shared=True)
        return _plots(folder, scale_end, expect), "shared"
    env = dict(os.environ, PDK=kit.pdk, PDK_ROOT=str(kit.root.parent), OMP_NUM_THREADS="1")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RunError(folder, "ngspice not on PATH")
    before = runlog.children_cpu()
    proc = subprocess.run([ngspice, "-b", "-r", RAW, DECK], cwd=folder, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          errors="replace")
    runlog.record("kit", folder, key, runlog.children_cpu() - before)
    log = proc.stdout + ("\n--- stderr ---\n" + proc.stderr if proc.stderr else "")
    try:
        # whole or not at all: a run is finished once its log is there (see `_same`)
        (folder / (LOG + ".part")).write_text(log)
        os.replace(folder / (LOG + ".part"), folder / LOG)
    except OSError as e:
        raise RunError(folder, f"cannot write {LOG}: {e.strerror or e}") from None
    if proc.returncode != 0:
        raise RunError(folder, f"exit code {proc.returncode}; see {folder / LOG}: "
                               f"{_first_failure(log)}")
    bad = _first_failure(log)
    if bad:
        raise RunError(folder, f"log says {bad!r}; see {folder / LOG}")
    plots = _plots(folder, scale_end, expect)
    _keep_shared(key, folder)
    return plots, "run"


def _shared(key):
    root = os.environ.get(SHARED)
    return Path(root) / key if root else None


def _take_shared(key, folder):
    """Link a finished run of the same deck into `folder`; False where there is none."""
    src = _shared(key)
    if src is None or not (src / "origin").is_file():
        return False
    try:
        for name in (RAW, LOG):
            _link(src / name, folder / name)
        (folder / "SHARED").write_text((src / "origin").read_text())
    except OSError:
        return False
    return True


def _keep_shared(key, folder):
    dst = _shared(key)
    if dst is None or dst.exists():
        return
    tmp = dst.with_name(f"{key}.{os.getpid()}.part")
    try:
        tmp.mkdir(parents=True)
        for name in (RAW, LOG):
            _link(folder / name, tmp / name)
        (tmp / "origin").write_text(f"{folder}\n")
        os.rename(tmp, dst)
    except OSError:
        shutil.rmtree(tmp, ignore_errors=True)     # another worker kept it first


def _link(src, dst):
    dst.unlink(missing_ok=True)
    try:
        os.link(src, dst)
    except OSError:
        shutil.copyfile(src, dst)


def initial_solution(folder):
    """{node: volts} of a finished transient's initial solution (its DC operating point), as
    ngspice prints it in the run's log ('Initial Transient Solution'); {} where the log has
    none.  Branch currents are left out."""
    try:
        lines = (Path(folder) / LOG).read_text().splitlines()
    except OSError:
        return {}
    out = {}
    try:
        k = lines.index("Initial Transient Solution")
    except ValueError:
        return out
    for line in lines[k + 1:]:
        w = line.split()
        if out and not w:
            break
        if len(w) == 2 and "#" not in w[0] and w[0] != "Node":
            v = spice_number(w[1])
            if v is not None:
                out[w[0]] = v
    return out


_INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\S+)", re.I | re.M)


def deck_key(deck_text, spiceinit=""):
    """What a run computes, apart from where it runs: the deck's text and .spiceinit, each
    file the deck includes by absolute path (a net, a faulted cell netlist) named by its
    content.  Two runs with one key are the same simulation."""
    text = _INCLUDE.sub(lambda m: m.group(1) + _content(m.group(2)), deck_text)
    return hashlib.sha1((spiceinit + "\0" + text).encode()).hexdigest()[:16]


def _content(path):
    p = Path(path)
    if not p.is_absolute() or not p.is_file():
        return path                      # found on the .spiceinit sourcepath: the kit's own
    st = p.stat()
    return _file_hash(str(p), st.st_mtime_ns, st.st_size)


@lru_cache(maxsize=4096)
def _file_hash(path, mtime_ns, size):
    return "sha1:" + hashlib.sha1(Path(path).read_bytes()).hexdigest()


def _plots(folder, scale_end, expect=None):
    if not (folder / RAW).is_file():
        raise RunError(folder, f"no {RAW} written; see {folder / LOG}")
    try:
        plots = raw.read(folder / RAW, expect)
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
    """The first failure line of a log, with the line after it where ngspice names the
    deck line there ('... from line', '... or its substitute:')."""
    lines = log.splitlines()
    for k, line in enumerate(lines):
        if _FAILURE.search(line) and not line.startswith("Circuit:"):
            more = k + 1 < len(lines) and re.search(r"(from line|substitute:)\s*$", line)
            return line.strip() + (" " + lines[k + 1].strip() if more else "")
    return ""


def _job(job):
    deck_text, folder, kwargs = job
    return _run(deck_text, folder, kwargs.get("kit"), kwargs.get("scale_end"),
                kwargs.get("reuse", False), kwargs.get("expect"))


def run_many(jobs, workers=None, return_exceptions=False, progress=None, reuse=False,
             stop=False):
    """Run jobs (deck_text, folder) or (deck_text, folder, run-kwargs) in the process pool.

    Returns the results in job order.  A failed job's RunError is raised after all jobs have
    finished, or, with return_exceptions, returned in its place; with `stop`, the first
    failed job ends the pool at once (queued jobs never start, running ones are killed) and
    its RunError is raised.  progress(folder, error, how) is called as each job ends (how:
    'run', 'reused' or 'shared', see `_run`; None with an error).  reuse: see `run`."""
    jobs = [(j[0], j[1], dict(j[2] if len(j) > 2 else {}, reuse=reuse)) for j in jobs]
    if not jobs:
        return []
    # with a shared folder, a deck given twice runs once: the repeats follow from it
    first, repeats, seen = [], [], set()
    for k, j in enumerate(jobs):
        key = deck_key(j[0], _spiceinit(j[2].get("kit"))) if os.environ.get(SHARED) else k
        (repeats if key in seen else first).append(k)
        seen.add(key)
    results = [None] * len(jobs)
    n = max(1, min(workers or default_workers(), len(first)))

    def done(f, folder):
        if progress is None or f.cancelled():
            return
        e = f.exception()
        if isinstance(e, RunError) or e is None:     # not a pool killed by a stop
            progress(folder, e, None if e else f.result()[1])

    with jobs_.Pool(n) as pool:
        futures = {k: pool.submit(_job, jobs[k]) for k in first}
        for k, f in futures.items():
            f.add_done_callback(lambda f, folder=jobs[k][1]: done(f, folder))
        if stop:
            e = jobs_.first_failure(futures.values(), lambda e: True)
            if e is not None:
                raise e
        for k, f in futures.items():
            results[k] = f.exception() or f.result()[0]
    for k in repeats:
        try:
            results[k], how = _job(jobs[k])
        except RunError as e:
            if stop:
                raise
            results[k], how = e, None
        if progress:
            progress(jobs[k][1], results[k] if isinstance(results[k], Exception) else None,
                     how)
    if not return_exceptions:
        for r in results:
            if isinstance(r, Exception):
                raise r
    return results


def _spiceinit(kit):
    return (kit or _kit()).spiceinit.read_text().rstrip("\n") + "\nset num_threads=1\n"


def run_rounds(procedures, workers=None, progress=None, reuse=False, stop=False,
               budgets=None):
    """Step generators that yield lists of jobs and receive their results (a round each), all
    of one round in one pool; a failed job is thrown into its own generator only, or, with
    `stop`, ends every generator and the pool at once and is raised (see `run_many`).

    budgets: the most runs each generator may ask for; as one ends, the runs it did not ask
    for are told to `progress.unused(n)` where the progress has that method (a count of runs
    to go that only shrinks).  Returns each generator's return value, or the exception that
    ended it."""
    out, pending = [None] * len(procedures), {}
    used = [0] * len(procedures)
    unused = getattr(progress, "unused", None)

    def step(i, send):
        try:
            pending[i] = send()
            used[i] += len(pending[i])
            return
        except StopIteration as stop:
            out[i] = stop.value
        except Exception as e:      # the generator's own error ends that net only
            out[i] = e
        if unused and budgets:
            unused(max(0, budgets[i] - used[i]))

    for i, g in enumerate(procedures):
        step(i, lambda g=g: next(g))
    try:
        while pending:
            batch, pending = pending, {}
            flat = [(i, job) for i, jobs in batch.items() for job in jobs]
            results = run_many([job for _, job in flat], workers, return_exceptions=True,
                               progress=progress, reuse=reuse, stop=stop)
            for i in batch:
                mine = [r for (k, _), r in zip(flat, results) if k == i]
                err = next((r for r in mine if isinstance(r, Exception)), None)
                g = procedures[i]
                step(i, (lambda g=g, err=err: g.throw(err)) if err is not None
                     else (lambda g=g, mine=mine: g.send(mine)))
    except BaseException:
        for g in procedures:
            g.close()
        raise
    return out
