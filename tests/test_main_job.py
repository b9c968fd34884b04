"""The main job as a user meets it: its command line, a failed run that ends it with a
partial report, SIGINT and SIGTERM that stop it with nothing left running and `--reuse`
that finishes it, the verdict it ends with, and its progress count."""
import io
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from urcouplingreduce import __main__ as cli
from urcouplingreduce import __version__, cases, flow, ngspice, report
from urcouplingreduce.progress import Progress

REPO = Path(__file__).resolve().parent.parent
# The cheapest case (the shortest transient): what a whole job here costs.
CHEAP = "q2_rstb_m3_200_low"


# -- command line ---------------------------------------------------------------------------
def test_every_argument_has_help_text():
    for action in cli.parser()._actions:
        assert action.help and action.help.strip(), action.dest


def test_version(capsys):
    with pytest.raises(SystemExit) as e:
        cli.main(["--version"])
    assert e.value.code == 0
    assert capsys.readouterr().out.strip() == f"urcouplingreduce {__version__}"


def test_list_names_every_case_with_its_kind_and_most_runs(capsys):
    assert cli.main(["--list"]) == 0
    out = capsys.readouterr().out
    for name, c in cases.CASES.items():
        line = next(x for x in out.splitlines() if x.split()[:1] == [name])
        assert line.split()[1] == ("RLC" if c.inductance else "RC")
        assert line.split()[-1] == str(sum(flow.run_budget(name).values()))


def test_all_with_a_case_name_is_refused(capsys, tmp_path):
    with pytest.raises(SystemExit) as e:
        cli.main(["--all", "spine_rc", "--work", str(tmp_path / "w")])
    assert e.value.code == 2
    assert "--all plays every case; give no case name" in capsys.readouterr().err
    assert not (tmp_path / "w").exists()


@pytest.mark.parametrize("n", ["0", "-2"])
def test_jobs_must_be_a_positive_count(capsys, n):
    with pytest.raises(SystemExit) as e:
        cli.main([CHEAP, "-j", n])
    assert e.value.code == 2
    assert "a positive count" in capsys.readouterr().err


def test_jobs_is_the_pools_size(monkeypatch, tmp_path):
    seen = {}

    def run(self, models):
        seen["workers"] = self.workers
        return 0
    monkeypatch.setattr(cli.Job, "run", run)
    monkeypatch.setattr(cli.Job, "models", lambda self: {})
    monkeypatch.delenv("URCOUPLINGREDUCE_JOBS", raising=False)
    assert cli.main([CHEAP, "-j", "3", "--work", str(tmp_path / "w"),
                     "--reports", str(tmp_path / "r")]) == 0
    assert seen["workers"] == 3


def test_the_installed_command_runs_outside_the_repository(tmp_path):
    """scripts/setup.sh installs the package (pyproject.toml): `urcouplingreduce`."""
    exe = Path(sys.executable).with_name("urcouplingreduce")
    assert exe.is_file(), f"{exe}: no urcouplingreduce command (pip install -e .)"
    p = subprocess.run([str(exe), "--version"], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0 and p.stdout.strip() == f"urcouplingreduce {__version__}"


# -- the verdict ------------------------------------------------------------------------------
def test_a_missed_timed_path_names_its_unmet_row():
    rows = report.unmet_rows(REPO / "UNMET.md")
    assert rows, "UNMET.md has no table rows"
    for rid, fig, _ in rows:
        m = re.match(r"Whole timed path within 10%: (\w+)$", fig)
        if m:
            assert report.unmet_row(rows, m.group(1), "whole timed path") == rid
    assert report.unmet_row(rows, "no_such_case", "whole timed path") is None
    assert report.unmet_row(rows, "spine_rc", "a gate with no row") is None


def test_a_row_that_names_its_cases_in_the_measured_value_is_found():
    rows = [("7", "Whole timed path within 10%", "not met on spine_rc_2 and q2_x"),
            ("8", "Playback at the worst-alignment points on the RLC nets", "q2_x: 3 ps")]
    assert report.unmet_row(rows, "q2_x", "worst case") == "8"
    assert report.unmet_row(rows, "q2_x", "whole timed path") == "7"
    assert report.unmet_row(rows, "spine_rc", "whole timed path") is None   # a whole name


def test_missed_lists_each_gate_with_its_first_miss():
    from urcouplingreduce import gates
    g = gates.PLAYBACK_DELAY
    rows = [("rise quiet delay", 101e-12, 100e-12, 1e-12, g.bound(100e-12), True, g),
            ("fall quiet delay", 130e-12, 100e-12, 30e-12, g.bound(100e-12), False, g)]
    out = report.missed("c", rows, [], [], {"x": True}, {"y": False}, None)
    assert [(c, gate) for c, gate, _ in out] == [("c", "model against full net"),
                                                  ("c", "crosstalk signs")]
    assert "1 figure(s), first fall quiet delay" in out[0][2]
    assert "model y" in out[1][2]


@pytest.mark.parametrize("order", [1, -1])
def test_partial_reports_best_so_far_is_the_search_objective(order):
    """Unequal points in both orders: opposite takes the largest delay, same the smallest,
    a glitch the largest |peak|; a failed point is never the best."""
    pts = [((-5e-12,), dict(delay=120e-12, failure=None)),
           ((5e-12,), dict(delay=130e-12, failure=None)),
           ((9e-12,), dict(delay=500e-12, failure="crosses twice"))][::order]
    pts = dict(pts)
    assert report.search_best(("opposite", "rise"), pts)[0] == (5e-12,)
    assert report.search_best(("same", "rise"), pts)[0] == (-5e-12,)
    g = dict([((0.0, 1e-12), dict(peak=-0.30)), ((0.0, 2e-12), dict(peak=0.20))][::order])
    assert report.search_best(("glitch_high",), g)[0] == (0.0, 1e-12)
    assert report.search_best(("same", "fall"), {(0.0,): dict(delay=1.0, failure="x")}) \
        is None


# -- progress ---------------------------------------------------------------------------------
def test_progress_counts_down_and_marks_reused_runs(tmp_path):
    s = io.StringIO()                       # not a terminal: no bar, failures only
    p = Progress(10, tmp_path, stream=s)
    p(tmp_path / "a", None, "run")
    p(tmp_path / "b", None, "reused")
    p(tmp_path / "c", None, "shared")
    p.unused(4)
    assert (p.total, p.done) == (6, 3)
    p.unused(100)                           # never below what is done
    assert p.total == 3
    assert p.line() == "1 ngspice runs simulated, 2 reused"
    assert s.getvalue() == ""
    p(tmp_path / "d", ngspice.RunError(tmp_path / "d", "planted"), None)
    assert "FAILED d: ngspice run" in s.getvalue() and "planted" in s.getvalue()
    assert p.finished == [tmp_path / "a", tmp_path / "b", tmp_path / "c"]


# -- a failed run ends the job ----------------------------------------------------------------
def test_a_failed_run_ends_the_job_with_a_partial_report(monkeypatch, tmp_path, capsys):
    """A run of the search's first round fails: the pool stops (no later round, no replay,
    no whole-path run starts), the partial report names the run folder and ngspice's
    message and holds the skew-0 figures measured before it, the earlier report stays, and
    the job exits 3."""
    real = ngspice._run
    planted = "planted: Timestep too small; time = 1e-09"

    def run(deck_text, folder, *a, **kw):     # the pool's workers fork with this in place
        if Path(folder).parent.name == "search" and Path(folder).name == "same_02" \
                and Path(folder).parent.parent.name == "play_model":
            raise ngspice.RunError(folder, planted)
        return real(deck_text, folder, *a, **kw)
    monkeypatch.setattr(ngspice, "_run", run)
    work, reports = tmp_path / "work", tmp_path / "reports"
    reports.mkdir()
    (reports / f"{CHEAP}.md").write_text("the earlier report\n")
    assert cli.main([CHEAP, "-j", "2", "--work", str(work), "--reports", str(reports)]) == 3
    out = capsys.readouterr()
    assert (reports / f"{CHEAP}.md").read_text() == "the earlier report\n"
    failed = work / CHEAP / "play_model" / "search" / "same_02"
    text = (reports / f"{CHEAP}_partial.md").read_text()
    assert text.startswith("# PARTIAL")
    assert str(failed) in text and planted in text
    assert "| rise | quiet |" in text and "| fall | opposite |" in text
    assert "exit 3: a run failed" in out.out and planted in out.out
    # nothing after the failed round was scheduled
    for later in ("replay_full", "path_model", "path_ngspice", "sta", "sta_path"):
        assert not (work / CHEAP / later).exists(), later
    first_round = {p.name for p in (work / CHEAP / "play_model" / "search").iterdir()}
    n = max(int(x.rsplit("_", 1)[1]) for x in first_round if x.startswith("same_"))
    assert n <= cli.alignment.Search().grid + 1, sorted(first_round)
    assert sorted(p.name for p in reports.iterdir()) == [f"{CHEAP}.md", f"{CHEAP}_partial.md"]


# -- signals ----------------------------------------------------------------------------------
def _ngspice_under(work):
    """pids of processes whose working folder is under `work` (the job's ngspice runs)."""
    out = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            cwd = os.readlink(d / "cwd")
        except OSError:
            continue
        if cwd.startswith(str(work)):
            out.append(int(d.name))
    return out


def _job_processes(work):
    """pids of any process whose command line names `work` (the job and its workers)."""
    out = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit() or int(d.name) == os.getpid():
            continue
        try:
            cmd = (d / "cmdline").read_bytes().replace(b"\0", b" ").decode()
        except OSError:
            continue
        if str(work) in cmd:
            out.append(int(d.name))
    return out


def _finished(work):
    return {p.parent for p in Path(work).rglob(ngspice.LOG)
            if "Total elapsed time" in p.read_text()}


def _start(work, reports, *extra, shared=False):
    """The job as a subprocess; without `shared`, every run a real ngspice run (none taken
    from the test session's earlier runs of the same deck), so there is one to stop."""
    env = dict(os.environ)
    if not shared:
        env.pop(ngspice.SHARED, None)
    return subprocess.Popen([sys.executable, "-m", "urcouplingreduce", CHEAP, "-j", "2",
                             "--work", str(work), "--reports", str(reports), *extra],
                            cwd=REPO, env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)


POLLS = 3000            # 0.1 s each: a bound on a hang, not a figure


def _signal_while_ngspice_runs(proc, work, sig, after):
    """Send `sig` once `after` more runs have finished and an ngspice is running; return
    the runs finished then."""
    base = len(_finished(work))
    for _ in range(POLLS):
        assert proc.poll() is None, "the job ended before it could be stopped"
        if len(_finished(work)) >= base + after and _ngspice_under(work):
            done = _finished(work)
            proc.send_signal(sig)
            return done
        time.sleep(0.1)
    raise AssertionError("no ngspice run to stop")


def _stopped(proc, work, done, sig):
    out, err = proc.communicate(timeout=POLLS * 0.1)
    assert proc.returncode == 128 + sig, (proc.returncode, err[-2000:])
    assert "Resume with:" in err and "--reuse" in err
    assert _ngspice_under(work) == [] and _job_processes(work) == []
    after = _finished(work)
    # the runs going at the signal were ended, not finished: at most the two the pool ran
    # could have ended between the count and the signal
    assert len(after - done) <= 2, sorted(after - done)
    # no half-written run left looking finished: a log is whole or absent
    for d in {p.parent for p in Path(work).rglob("deck.sp")} - after:
        assert not (d / ngspice.LOG).exists() or "Total elapsed" not in (d / ngspice.LOG).read_text()
    assert not list(Path(work).rglob("*.part"))
    return after


def test_sigint_and_sigterm_stop_the_job_and_reuse_finishes_it(tmp_path):
    work, reports = tmp_path / "work", tmp_path / "reports"
    proc = _start(work, reports)
    done = _signal_while_ngspice_runs(proc, work, signal.SIGINT, after=4)
    kept = _stopped(proc, work, done, signal.SIGINT)

    proc = _start(work, reports, "--reuse")
    done = _signal_while_ngspice_runs(proc, work, signal.SIGTERM, after=len(kept) + 4)
    kept = _stopped(proc, work, done, signal.SIGTERM)

    # to the end: what the stopped jobs finished is reused from --work; the rest may come
    # from the session's runs of the same decks (conftest.played searched this case)
    proc = _start(work, reports, "--reuse", shared=True)
    out, err = proc.communicate(timeout=POLLS * 0.1)
    assert proc.returncode in (0, 1), err[-3000:]
    m = re.search(r"^urcouplingreduce: (\d+) ngspice runs simulated, (\d+) reused", err, re.M)
    kit_runs = [d for d in kept if "path_ngspice" not in d.parts]   # the other path reruns
    assert m and int(m.group(2)) >= len(kit_runs), err[-2000:]
    assert f"exit {proc.returncode}:" in out
    assert (reports / f"{CHEAP}.md").is_file()


# -- what the repository holds ---------------------------------------------------------------
def test_committed_reports_link_only_committed_files():
    """Every Markdown link or picture in README.md and reports/*.md names a file that is in
    the repository, and each committed picture is under 200 KB."""
    tracked = set(subprocess.run(["git", "ls-files"], cwd=REPO, capture_output=True,
                                 text=True, check=True).stdout.split())
    for md in [REPO / "README.md"] + sorted((REPO / "reports").glob("*.md")):
        for target in re.findall(r"\]\(([^)#\s]+)\)", md.read_text()):
            if re.match(r"[a-z]+://", target):
                continue
            rel = (md.parent / target).resolve().relative_to(REPO).as_posix()
            assert rel in tracked, f"{md.name} links {target}, not in the repository"
    for png in (REPO / "reports").glob("*.png"):
        rel = png.relative_to(REPO).as_posix()
        if rel in tracked:
            assert png.stat().st_size < 200_000, rel


@pytest.mark.parametrize("when", ["write", "rename"])
def test_a_signal_while_a_report_is_written_leaves_the_previous_one(monkeypatch, tmp_path,
                                                                     when):
    from urcouplingreduce import jobs
    report_path = tmp_path / "spine_rc.md"
    report_path.write_text("the previous report\n")

    def interrupted(*a, **kw):
        raise jobs.Interrupted(signal.SIGINT)
    if when == "write":
        real = Path.write_text

        def write_text(self, text, *a, **kw):
            real(self, text[: len(text) // 2])     # half of it, then the signal
            interrupted()
        monkeypatch.setattr(Path, "write_text", write_text)
    else:
        monkeypatch.setattr(os, "replace", interrupted)
    with pytest.raises(jobs.Interrupted):
        cli._write(report_path, "a new report\n" * 100)
    assert report_path.read_text() == "the previous report\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["spine_rc.md"]
