"""Main job: cases from wires to crosstalk numbers, printed and written to reports/.

    python -m urcouplingreduce [CASE | --all] [--kit KIT] [--work DIR] [--reports DIR] [--reuse]

Each case is played at skew 0 and then searched for its worst-case aggressor alignment
(alignment.py), full net and reduced model alike; the full net is then played at the
model's worst skews.  Then the crosstalk in timing: the model's worst-case deltas as an SDF
(reports/CASE.sdf, and its quiet delays as CASE_quiet.sdf), OpenSTA's victim path with it
against the whole path run at transistor level (paths.py; reports/CASE_path.png).  One case
writes reports/CASE.md with a Bode and a waveform plot; --all plays every case (all ngspice
runs of a round in one process pool, one thread a run) and also writes reports/cases.md,
reports/cases.json and reports/paths.md.  Exit status 1 if any figure misses its gate or
any run fails; 2 on bad input (an unknown case or kit, a folder that
cannot be written, a case file that does not read), found before any ngspice run starts.
A failing run deletes nothing already in --reports: each report is written whole once its
case has finished, and the set's summary only when every case has.
"""
import argparse
import json
import os
import sys
import tempfile
import time
from pathlib import Path

from . import (alignment, cases, flow, gates, independent, ngspice, paths, plots, report,
               sdf, sta, tables)
from .cells import CellError
from .geometry import GeometryError
from .kit import KitError, kit as get_kit
from .liberty import LibertyError
from .spef import SpefError
from .stack import StackError

# Errors in the kit's inputs (a case's files, the process kit's): exit 2 before any run.
INPUT_ERRORS = (KitError, cases.CaseError, SpefError, LibertyError, CellError,
                GeometryError, StackError)

REPO = Path(__file__).resolve().parent.parent


def main(argv=None):
    ap = argparse.ArgumentParser(prog="urcouplingreduce", description=__doc__.splitlines()[0])
    ap.add_argument("case", nargs="?", default="spine_rc")
    ap.add_argument("--all", action="store_true", help="every case, and the set's summary")
    ap.add_argument("--kit", default="sg13g2")
    ap.add_argument("--work", default=str(REPO / "build" / "main"))
    ap.add_argument("--reports", default=str(REPO / "reports"))
    ap.add_argument("--reuse", action="store_true",
                    help="keep a finished run whose deck and .spiceinit are unchanged")
    a = ap.parse_args(argv)
    try:
        kit = get_kit(a.kit)
        names = list(cases.CASES) if a.all else [cases.get(a.case).name]
        ngspice.default_workers()
    except (KitError, cases.CaseError, ValueError) as e:
        ap.exit(2, f"urcouplingreduce: {e}\n")
    t0 = time.perf_counter()
    work, out = Path(a.work), Path(a.reports)
    for flag, folder in (("--work", work), ("--reports", out)):
        why = _unwritable(folder)
        if why:
            ap.exit(2, f"urcouplingreduce: {flag} {folder}: cannot write there ({why})\n")

    items, models = [], {}
    try:
        for name in names:
            w = work / name
            models[name] = flow.model(name, w / "model", kit=kit)
            items += [(name, flow.reference(name, w / "full", kit), w / "play_full", (),
                       alignment.Search()),
                      (name, models[name][0], w / "play_model", (), alignment.Search())]
    except INPUT_ERRORS as e:
        ap.exit(2, f"urcouplingreduce: {e}\n")
    done = [0]

    def progress(folder, error):
        done[0] += 1
        rel = Path(folder).relative_to(work.resolve()) if work.resolve() in Path(folder).parents \
            else folder
        print(f"[{done[0]}] {rel}{' FAILED' if error else ''}", file=sys.stderr, flush=True)

    print(f"urcouplingreduce: {len(names)} case(s), {len(items)} nets, 6 ngspice runs a net "
          f"at skew 0, then at most {alignment.Search().budget} a search",
          file=sys.stderr, flush=True)
    played = flow.play_all(items, kit, progress=progress, reuse=a.reuse)
    ok, summaries, all_rows, all_tables = True, [], {}, {}
    both = {}
    for k, name in enumerate(names):
        ref, mod = played[2 * k], played[2 * k + 1]
        for r in (ref, mod):
            if isinstance(r, Exception):
                print(f"urcouplingreduce: {name}: {r}", file=sys.stderr)
        if isinstance(ref, Exception) or isinstance(mod, Exception):
            ok = False
            continue
        both[name] = ref, mod
    # the full net at the model's worst skews
    replayed = dict(zip(both, flow.replay_all(
        [(name, items[2 * names.index(name)][1], work / name / "replay_full", ref, mod)
         for name, (ref, mod) in both.items()], kit, progress=progress, reuse=a.reuse)))
    # whole timed paths: the model's own runs with the receiving cell live, where the
    # receiver pin clocks its cell (the SDF's receiving-cell IOPATH) ...
    live = [name for name in both if paths.capture(name)]
    kit_paths = dict(zip(live, flow.path_all(
        [(name, models[name][0], work / name / "path_model", both[name][1]) for name in live],
        kit, progress=progress, reuse=a.reuse)))
    # ... and the reference: the independent simulation's runs of each case (full net,
    # receiving cell live) at the model's worst skews, all in one pool
    print(f"urcouplingreduce: whole timed paths, {4 * len(both)} independent ngspice runs",
          file=sys.stderr, flush=True)
    try:
        path_refs = dict(zip(both, independent.play_many(
            [paths.reference_item(name, mod, work / name / "path_ngspice")
             for name, (ref, mod) in both.items()])))
    except independent.IndependentError as e:
        print(f"urcouplingreduce: whole timed paths: {e}", file=sys.stderr)
        ok, path_refs = False, {}
    path_results = []
    for name, (ref, mod) in both.items():
        sub, red, cn = models[name]
        rows = all_rows[name] = flow.compare(mod, ref)
        sta_rows = flow.sta_compare(name, ref, work / name / "sta")
        try:
            if isinstance(replayed[name], Exception):
                raise replayed[name]
            worst_rows = flow.worst_compare(mod, ref, replayed[name])
        except Exception as e:
            print(f"urcouplingreduce: {name}: worst case, model against net: {e}",
                  file=sys.stderr)
            ok = False
            continue
        table_rows = all_tables[name] = tables.rows(name, ref, kit)
        path_lines, path_summary = [], None
        if name in path_refs:
            try:
                if isinstance(kit_paths.get(name), Exception):
                    raise kit_paths[name]
                sdf_path = paths.write_sdf(name, mod, out / f"{name}.sdf",
                                           path_runs=kit_paths.get(name))
                quiet_sdf = paths.write_quiet_sdf(name, mod, out / f"{name}_quiet.sdf",
                                                  path_runs=kit_paths.get(name))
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
                path_lines = report.paths_section(name, **found)
                path_summary = report.paths_summary(name, **found)
                path_results.append((name, path_summary))
            except (sdf.SdfError, sta.StaError, independent.IndependentError,
                    flow.playback.PlaybackError, ngspice.RunError) as e:
                print(f"urcouplingreduce: {name}: whole timed path: {e}", file=sys.stderr)
                ok = False
        text = report.render(name, cn, red, ref, mod, rows, sta_rows, time.perf_counter() - t0,
                             worst_rows, table_rows, path_lines)
        _write(out / f"{name}.md", text)
        plots.waveforms(work / name, out / f"{name}_waveforms.png")
        plots.bode(cn, red, out / f"{name}_bode.png")
        s = report.summary(name, cn, red, ref, mod, rows, sta_rows,
                           report.victim_run(cases.layout(name, kit)), worst_rows, kit)
        s["paths"] = path_summary
        summaries.append(s)
        ok &= s["model_ok"] and s["sta_ok"] and s["signs_ok"] and s["worst_ok"] \
            and path_summary is not None and path_summary["paths_ok"] \
            and path_summary["sdf_ok"] and path_summary["sdf_path_ok"]
        print(text if not a.all else
              f"{name}: model {'ok' if s['model_ok'] else 'MISS'}, OpenSTA "
              f"{'ok' if s['sta_ok'] else 'MISS'}, signs {'ok' if s['signs_ok'] else 'WRONG'}, "
              f"worst case {'ok' if s['worst_ok'] else 'MISS'}, timed path "
              f"{'ok' if path_summary and path_summary['paths_ok'] else 'MISS'}")
    if a.all and len(summaries) < len(names):
        print(f"urcouplingreduce: {len(names) - len(summaries)} case(s) did not finish; "
              f"{out / 'cases.md'} and {out / 'cases.json'} are left as they were",
              file=sys.stderr)
    elif a.all:
        try:
            tables.check([r for name in names for r in all_tables[name]])
        except gates.GateError as e:
            print(f"urcouplingreduce: the kit's tables against ngspice: {e}", file=sys.stderr)
            ok = False
        _write(out / "cases.md", report.cases_table(
            summaries, [r for name in names for r in all_tables[name]]))
        _write(out / "cases.json", json.dumps(summaries, indent=1, sort_keys=True,
                                              allow_nan=False) + "\n")
        plots.error_histograms(all_rows, out / "cases_errors.png", report.CLASSES)
        _write(out / "paths.md", report.paths_table(path_results))
        print(f"wrote {out / 'cases.md'} and {out / 'cases.json'} "
              f"({time.perf_counter() - t0:.0f} s)")
    return 0 if ok and len(summaries) == len(names) else 1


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
    """Write a report whole or not at all: a failure mid-write leaves the old one."""
    tmp = path.with_name(path.name + ".part")
    tmp.write_text(text)
    os.replace(tmp, path)


if __name__ == "__main__":
    sys.exit(main())
