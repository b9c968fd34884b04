"""Main job: cases from wires to crosstalk numbers, printed and written to reports/.

Each case is played at skew 0 and then searched for its worst-case aggressor alignment
(alignment.py), full net and reduced model alike; the full net is then played at the
model's worst skews.  Then the crosstalk in timing: the model's worst-case deltas as an SDF
(reports/CASE.sdf, and its quiet delays as CASE_quiet.sdf), OpenSTA's victim path with it
against the whole path run at transistor level (paths.py; reports/CASE_path.png).  One case
writes reports/CASE.md with a Bode and a waveform plot; --all plays every case (all ngspice
runs of a round in one process pool, one thread a run) and also writes reports/cases.md,
reports/cases.json and reports/paths.md.

Exit status: 0 every figure within its gate; 1 a figure missed its gate (the verdict at the
end lists each, with its UNMET.md row where the specification's figure stands there);
2 bad input (an unknown case or kit, a folder that cannot be written, a case file that does
not read), found before any ngspice run starts; 3 a run failed: scheduling ends at once, and
what was measured goes to reports/CASE_partial.md, naming the failed run folder and
ngspice's message; 128 + the signal's number (130, 143) after SIGINT or SIGTERM: every
ngspice run ended, finished runs kept, and `--reuse` resumes.  A failure or a signal deletes
nothing already in --reports: each report is written whole once its case has finished
(written to a .part file, then renamed), and the set's summary only when every case has.
"""
import argparse
import json
import os
import shlex
import sys
import tempfile
import time
from pathlib import Path

from . import (__version__, alignment, cases, flow, gates, independent, jobs, ngspice,
               paths, plots, report, sdf, sta, tables)
from .cells import CellError
from .geometry import GeometryError
from .kit import KITS, KitError, kit as get_kit
from .liberty import LibertyError
from .progress import Progress
from .spef import SpefError
from .stack import StackError

# Errors in the kit's inputs (a case's files, the process kit's): exit 2 before any run.
INPUT_ERRORS = (KitError, cases.CaseError, SpefError, LibertyError, CellError,
                GeometryError, StackError)
OK, MISSED, BAD_INPUT, RUN_FAILED = 0, 1, 2, 3
EXIT_MEANING = {
    OK: "every figure within its gate",
    MISSED: "a figure missed its gate (listed above)",
    BAD_INPUT: "bad input, found before any run",
    RUN_FAILED: "a run failed; scheduling ended there and a partial report names it",
}
DEFAULT_CASE = "spine_rc"

REPO = Path(__file__).resolve().parent.parent


def parser():
    ap = argparse.ArgumentParser(
        prog="urcouplingreduce",
        description="Coupled nets between IHP SG13G2 cells to crosstalk numbers: full net "
                    "against its reduced model in ngspice, the worst-case aggressor "
                    "alignment, OpenSTA with the kit's SDF against whole-path runs.",
        epilog="Exit status: " + "; ".join(f"{k} {v}" for k, v in EXIT_MEANING.items())
               + "; 130/143 stopped by SIGINT/SIGTERM (resume with --reuse).")
    ap.add_argument("case", nargs="?", default=None,
                    help=f"the case to play (default {DEFAULT_CASE}); --list names them all")
    ap.add_argument("--all", action="store_true",
                    help="play every case, then write the set's summary (reports/cases.md, "
                         "cases.json, paths.md); takes no case name")
    ap.add_argument("--list", action="store_true",
                    help="list the cases (kind, victim driver and receiver pin, aggressors, "
                         "transient, the most ngspice runs the job may take) and exit")
    ap.add_argument("-j", "--jobs", type=int, metavar="N",
                    help="ngspice runs at once, one thread each (default: "
                         "$URCOUPLINGREDUCE_JOBS, else one for each core this process may "
                         "use)")
    ap.add_argument("--kit", default="sg13g2",
                    help=f"the process kit (known here: {', '.join(sorted(KITS))})")
    ap.add_argument("--work", default=str(REPO / "build" / "main"), metavar="DIR",
                    help="run folders, one an ngspice run (default: build/main in the "
                         "repository)")
    ap.add_argument("--reports", default=str(REPO / "reports"), metavar="DIR",
                    help="where the reports, SDF files and pictures go (default: reports/ "
                         "in the repository)")
    ap.add_argument("--reuse", action="store_true",
                    help="keep a finished run whose deck, .spiceinit and included files are "
                         "unchanged: resume a stopped job, or rewrite the reports")
    ap.add_argument("--version", action="version", version=f"%(prog)s {__version__}")
    return ap


def main(argv=None):
    ap = parser()
    a = ap.parse_args(argv)
    if a.all and a.case is not None:
        ap.exit(BAD_INPUT, f"urcouplingreduce: --all plays every case; give no case name "
                           f"with it (got {a.case!r})\n")
    if a.jobs is not None and a.jobs < 1:
        ap.exit(BAD_INPUT, f"urcouplingreduce: -j/--jobs {a.jobs}: a positive count\n")
    try:
        kit = get_kit(a.kit)
        if a.list:
            print(case_list(kit))
            return OK
        names = list(cases.CASES) if a.all else [cases.get(a.case or DEFAULT_CASE).name]
        workers = a.jobs or ngspice.default_workers()
    except (KitError, cases.CaseError, ValueError) as e:
        ap.exit(BAD_INPUT, f"urcouplingreduce: {e}\n")
    work, out = Path(a.work).resolve(), Path(a.reports).resolve()
    for flag, folder in (("--work", work), ("--reports", out)):
        why = _unwritable(folder)
        if why:
            ap.exit(BAD_INPUT, f"urcouplingreduce: {flag} {folder}: cannot write there "
                               f"({why})\n")
    old = jobs.on_signals()
    job = Job(names, kit, work, out, a.reuse, workers, all_cases=a.all)
    try:
        try:
            models = job.models()
        except INPUT_ERRORS as e:
            ap.exit(BAD_INPUT, f"urcouplingreduce: {e}\n")
        status = job.run(models)
    except jobs.Interrupted as e:
        job.progress.close()
        resume = " ".join(shlex.quote(x) for x in [sys.executable, "-m", "urcouplingreduce"]
                          + (argv if argv is not None else sys.argv[1:]))
        print(f"\nurcouplingreduce: stopped by {e}: every ngspice run ended; "
              f"{len(job.progress.finished)} runs finished in this job are kept under {work}"
              f" (a run cut short is not).  Resume with:\n    "
              f"{resume}{'' if a.reuse else ' --reuse'}", file=sys.stderr, flush=True)
        return 128 + e.signum
    finally:
        jobs.restore_signals(old)
    return status


def case_list(kit):
    """The cases as a table: kind, victim driver and receiver pin, aggressors, transient and
    the most ngspice runs the main job may take (flow.run_budget)."""
    head = ("case", "kind", "victim driver -> receiver pin", "aggressor drivers",
            "run (ns)", "step (ps)", "runs at most")
    rows = []
    for name, c in cases.CASES.items():
        b = flow.run_budget(name, kit)
        rows.append((name, "RLC" if c.inductance else "RC",
                     f"{c.driver.cell} {c.driver.pin} -> {c.receiver.cell} {c.receiver.pin}",
                     ", ".join(a.driver.cell for a in c.aggressors),
                     f"{flow.timing(name, kit).tstop * 1e9:.1f}", f"{c.tstep * 1e12:g}",
                     str(sum(b.values()))))
    w = [max(len(r[k]) for r in rows + [head]) for k in range(len(head))]
    fmt = "  ".join(f"{{:{n}}}" for n in w)
    return "\n".join([fmt.format(*head).rstrip()] + [fmt.format(*r).rstrip() for r in rows]) + (
        "\n\nruns at most: the skew-0 scenarios and the alignment search's budget of each "
        "net (full and model), the full net's replay at the model's worst skews, the "
        "model's whole-path runs and the independent path's; a search that ends early "
        "takes fewer.  The README gives the wall time of a case by kind.")


class Job:
    """One main job: its cases' stages, each a round of ngspice runs in the process pool; the
    first failed run ends it (stop=True) and what was measured goes to a partial report."""

    def __init__(self, names, kit, work, out, reuse, workers, all_cases=False):
        self.names, self.kit, self.work, self.out = names, kit, work, out
        self.reuse, self.workers, self.all = reuse, workers, all_cases
        self.t0 = time.perf_counter()
        self.written = []
        self.misses = []            # (case, gate, detail)
        self.outs = {}              # (case, 'full' | 'model'): figures as measured
        self.rows = {}              # case: model against full net at skew 0 (flow.compare)
        self.stage = None
        self.progress = Progress(sum(sum(flow.run_budget(n, kit).values()) for n in names),
                                 work)

    def say(self, line):
        self.progress.say(line)

    def models(self):
        models = {}
        for name in self.names:
            models[name] = flow.model(name, self.work / name / "model", kit=self.kit)
        return models

    def _rounds(self, stage, fn, items, **kw):
        self.stage = stage
        return fn(items, self.kit, workers=self.workers, progress=self.progress,
                  reuse=self.reuse, stop=True, **kw)

    def run(self, models):
        names, work, kit = self.names, self.work, self.kit
        budgets = {n: flow.run_budget(n, kit) for n in names}
        items, net_budgets = [], []
        for name in names:
            w = work / name
            for label, sub in (("full", flow.reference(name, w / "full", kit)),
                               ("model", models[name][0])):
                self.outs[(name, label)] = {}
                items.append((name, sub, w / f"play_{label}", (), alignment.Search()))
                net_budgets.append(budgets[name]["play"] // 2)
        self.say(f"urcouplingreduce {__version__}: {len(names)} case(s), {len(items)} nets, "
                 f"at most {self.progress.total} ngspice runs, {self.workers} at once"
                 + (", a finished run in --work reused" if self.reuse else ""))
        try:
            played = self._rounds("skew 0 and the worst-case search", flow.play_all, items,
                                  budgets=net_budgets,
                                  outs=[self.outs[(n, l)] for n in names
                                        for l in ("full", "model")])
            both = {}
            for k, name in enumerate(names):
                ref, mod = played[2 * k], played[2 * k + 1]
                bad = [r for r in (ref, mod) if isinstance(r, Exception)]
                for r in bad:
                    self.say(f"urcouplingreduce: {name}: {r}")
                    self.misses.append((name, "playback", str(r)))
                if not bad:
                    both[name] = ref, mod
                else:                   # none of its later runs will be asked for
                    b = budgets[name]
                    self.progress.unused(b["replay"] + b["path_model"] + b["path_ngspice"])
            replayed = dict(zip(both, self._rounds(
                "the full net at the model's worst skews", flow.replay_all,
                [(name, items[2 * names.index(name)][1], work / name / "replay_full", ref,
                  mod) for name, (ref, mod) in both.items()])))
            live = [name for name in both if paths.capture(name)]
            kit_paths = dict(zip(live, self._rounds(
                "the model's whole-path runs", flow.path_all,
                [(name, models[name][0], work / name / "path_model", both[name][1])
                 for name in live])))
            self.stage = "the independent whole-path runs"
            self.say(f"urcouplingreduce: whole timed paths, {4 * len(both)} independent "
                     f"ngspice runs")
            path_refs = dict(zip(both, independent.play_many(
                [paths.reference_item(name, mod, work / name / "path_ngspice")
                 for name, (ref, mod) in both.items()], workers=self.workers,
                progress=self.progress)))
        except (ngspice.RunError, independent.IndependentError) as e:
            return self.stopped(e)
        self.progress.close()
        self.say(f"urcouplingreduce: {self.progress.line()}")
        summaries, path_results, all_tables = self.cases(models, both, replayed, kit_paths,
                                                         path_refs)
        if self.all:
            self.summary(summaries, path_results, all_tables)
        return self.verdict()

    def cases(self, models, both, replayed, kit_paths, path_refs):
        """Each finished case's comparisons, OpenSTA runs and report."""
        work, out, kit = self.work, self.out, self.kit
        summaries, path_results, all_tables = [], [], {}
        for name, (ref, mod) in both.items():
            sub, red, cn = models[name]
            rows = self.rows[name] = flow.compare(mod, ref)
            sta_rows = flow.sta_compare(name, ref, work / name / "sta")
            try:
                if isinstance(replayed[name], Exception):
                    raise replayed[name]
                worst_rows = flow.worst_compare(mod, ref, replayed[name])
            except Exception as e:
                self.say(f"urcouplingreduce: {name}: worst case, model against net: {e}")
                self.misses.append((name, "worst case", str(e)))
                continue
            table_rows = all_tables[name] = tables.rows(name, ref, kit)
            path_lines, path_summary = [], None
            try:
                if isinstance(kit_paths.get(name), Exception):
                    raise kit_paths[name]
                sdf_path = paths.write_sdf(name, mod, out / f"{name}.sdf",
                                           path_runs=kit_paths.get(name))
                quiet_sdf = paths.write_quiet_sdf(name, mod, out / f"{name}_quiet.sdf",
                                                  path_runs=kit_paths.get(name))
                self.written += [sdf_path, quiet_sdf]
                st = paths.timing(name, sdf_path, work / name / "sta_path", quiet_sdf)
                ref_path = path_refs[name]
                found = dict(
                    st=st, path_rows=paths.path_rows(name, st, ref_path),
                    entry_rows=paths.entry_rows(name, st, ref_path),
                    absolute_rows=paths.absolute_rows(name, st, ref_path),
                    slacks=paths.slacks(name, st),
                    kit_rows=paths.path_rows(name, st, ref_path, gates.SDF_PATH,
                                             paths.KIT_TAGS))
                plots.path_waveforms(name, work / name / "path_ngspice", st,
                                     out / f"{name}_path.png")
                self.written.append(out / f"{name}_path.png")
                path_lines = report.paths_section(name, **found)
                path_summary = report.paths_summary(name, **found)
                path_results.append((name, path_summary))
            except (sdf.SdfError, sta.StaError, independent.IndependentError,
                    flow.playback.PlaybackError, ngspice.RunError) as e:
                self.say(f"urcouplingreduce: {name}: whole timed path: {e}")
                self.misses.append((name, "timed path", str(e)))
            text = report.render(name, cn, red, ref, mod, rows, sta_rows,
                                 time.perf_counter() - self.t0, worst_rows, table_rows,
                                 path_lines)
            self.write(out / f"{name}.md", text)
            plots.waveforms(work / name, out / f"{name}_waveforms.png")
            plots.bode(cn, red, out / f"{name}_bode.png")
            self.written += [out / f"{name}_waveforms.png", out / f"{name}_bode.png"]
            s = report.summary(name, cn, red, ref, mod, rows, sta_rows,
                               report.victim_run(cases.layout(name, kit)), worst_rows, kit)
            s["paths"] = path_summary
            summaries.append(s)
            self.misses += report.missed(name, rows, sta_rows, worst_rows, flow.signs(ref),
                                         flow.signs(mod), path_summary)
            if not self.all:
                print(text)
        return summaries, path_results, all_tables

    def summary(self, summaries, path_results, all_tables):
        out, names = self.out, self.names
        if len(summaries) < len(names):
            self.say(f"urcouplingreduce: {len(names) - len(summaries)} case(s) did not "
                     f"finish; {out / 'cases.md'} and {out / 'cases.json'} are left as they "
                     f"were")
            return
        try:
            tables.check([r for name in names for r in all_tables[name]])
        except gates.GateError as e:
            self.misses.append(("all cases", "the kit's tables against ngspice", str(e)))
        self.write(out / "cases.md", report.cases_table(
            summaries, [r for name in names for r in all_tables[name]]))
        self.write(out / "cases.json", json.dumps(summaries, indent=1, sort_keys=True,
                                                  allow_nan=False) + "\n")
        plots.error_histograms(self.rows, out / "cases_errors.png", report.CLASSES)
        self.written.append(out / "cases_errors.png")
        self.write(out / "paths.md", report.paths_table(path_results))

    def write(self, path, text):
        _write(path, text)
        self.written.append(path)

    def stopped(self, e):
        """A run failed: the pool is ended; what was measured goes to a partial report
        (CASE_partial.md, or cases_partial.md for --all), then the verdict."""
        self.progress.close()
        self.say(f"urcouplingreduce: a run failed during {self.stage}; scheduling ended "
                 f"there ({self.progress.line()})")
        text = report.partial(self.stage, e, [
            (name, {"full net": self.outs.get((name, "full"), {}),
                    "reduced model": self.outs.get((name, "model"), {})},
             [f for f in self.progress.finished if self.work / name in f.parents])
            for name in self.names])
        self.write(self.out / ("cases_partial.md" if self.all
                               else f"{self.names[0]}_partial.md"), text)
        self.misses.append(("", "run failed", str(e)))
        return self.verdict(RUN_FAILED)

    def verdict(self, status=None):
        if status is None:
            status = MISSED if self.misses else OK
        rows = report.unmet_rows(REPO / "UNMET.md")
        lines = ["", "== verdict =="]
        for case, gate, detail in self.misses:
            row = report.unmet_row(rows, case, gate)
            lines.append(f"MISSED {case + ': ' if case else ''}{gate}: {detail}"
                         + (f"  [UNMET.md row {row}]" if row else ""))
        if not self.misses:
            lines.append("every figure within its gate")
        folders = {}
        for p in self.written:
            folders.setdefault(Path(p).parent, []).append(Path(p).name)
        lines += [f"written in {_short(d)}/: {', '.join(names)}" for d, names in folders.items()]
        if not self.written:
            lines.append("written: nothing")
        lines.append(f"exit {status}: {EXIT_MEANING[status]} "
                     f"({time.perf_counter() - self.t0:.0f} s)")
        print("\n".join(lines), flush=True)
        return status


def _short(p):
    p = Path(p)
    try:
        return p.relative_to(Path.cwd())
    except ValueError:
        return p


def _unwritable(folder):
    """Why a file cannot be written in `folder` (made if missing), or '' if it can."""
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as e:
        return e.strerror or str(e)
    return ""


def _write(path, text):
    """Write a report whole or not at all: a failure or a signal mid-write leaves the old
    one."""
    tmp = path.with_name(path.name + ".part")
    try:
        tmp.write_text(text)
        os.replace(tmp, path)
    finally:
        tmp.unlink(missing_ok=True)


def main_exit():
    """The `urcouplingreduce` command (pyproject.toml)."""
    sys.exit(main())


if __name__ == "__main__":
    main_exit()
