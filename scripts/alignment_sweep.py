"""Benchmark: the alignment search against dense sweeps of the same full nets.

    .venv/bin/python scripts/alignment_sweep.py [--work DIR] [--reports DIR] [--redo TAG]

Results are kept in WORK/results.json; a second call runs only what is missing (or what
--redo names: search, dense, box) and rewrites the report.

Not a test: it runs a few thousand transients (one thread each, one a core,
URCOUPLINGREDUCE_JOBS sets the count) and writes reports/alignment_sweep.md, the search's
worst against each sweep's worst, in ps, with the run count of each:

  dense       common skew every 2 ps over the search's own window, both cases
  box         one skew an aggressor, every 10 ps about the dense sweep's worst: same
              direction over -100..+100 ps, opposite over -100..+400 ps (an aggressor
              alone goes on past the common cliff) (the 2-aggressor case; a whole-window
              grid would be some 10^4 runs)
  glitch      relative skew of the second aggressor every 10 ps over the search's glitch
              window (the 2-aggressor case)

The search goal is to come within 1 ps of the dense sweep (worse by at most 1 ps).
"""
import argparse
import json
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from urcouplingreduce import alignment, cases, flow, ngspice, playback  # noqa: E402

TWO, THREE = "spine_rc", "q1_gaten_m3_600_3agg"
DENSE, BOX, GLITCH = 2e-12, 10e-12, 10e-12
# the box about the dense worst, each aggressor, by direction: (below, above)
BOX_SPAN = {"same": (100e-12, 100e-12), "opposite": (100e-12, 400e-12)}
GOAL = 1e-12


# common skew every DENSE ps; the second aggressor's relative glitch skew every GLITCH ps
dense_plan = alignment.grid_plan(DENSE, GLITCH)


def box_plan(centres):
    def make(n, windows, starts, half):
        out = {}
        for key, c in centres.items():
            below, above = BOX_SPAN[key[0]]
            ks = range(-round(below / BOX), round(above / BOX) + 1)
            lo, hi = windows[key[1]]          # as the search: every skew in the window
            out[key] = alignment.grid_search([(c + i * BOX, c + j * BOX)
                                              for i in ks for j in ks
                                              if lo <= c + i * BOX <= hi
                                              and lo <= c + j * BOX <= hi])
        return out
    return make


def play(jobs, work):
    done = [0]

    def progress(folder, error, how=None):
        done[0] += 1
        if done[0] % 100 == 0 or error:
            print(f"[{done[0]}] {folder}{' FAILED: ' + str(error) if error else ''}",
                  file=sys.stderr, flush=True)
    gens = [playback.scenarios(sub, cases.get(c).roles(), work / c / tag, flow.timing(c),
                               search=plan) for c, tag, sub, plan in jobs]
    # a run folder holding the same deck finished is read, not run again: the benchmark
    # resumes where it stopped
    out = ngspice.run_rounds(gens, progress=progress, reuse=True)
    for (c, tag, *_), r in zip(jobs, out):
        if isinstance(r, Exception):
            raise SystemExit(f"alignment_sweep: {c} {tag}: {r}")
    return out


def summary(r):
    """The worst point of each key, SI: {key: {value, skews, runs, failure}}."""
    out = {}
    for e in playback.EDGES:
        for d in playback.DIRECTIONS:
            if d in r["worst"].get(e, {}):
                w = r["worst"][e][d]
                out[f"{e} {d}"] = dict(delay=w["delay"], skews=list(w["skews"]),
                                       points=w["evaluated"], runs=w["runs"])
    for g in playback.GLITCHES:
        if g in r["worst"]:
            w = r["worst"][g]
            out[g] = dict(peak=w["peak"], skews=list(w["skews"]), points=w["evaluated"],
                          runs=w["runs"])
    return out


def table(name, search, sweep):
    return [f"| {name} | {k} | {_fmt(search[k])} | {_fmt(sweep[k])} | "
            f"{_gap(k, search[k], sweep[k])} |" for k in sweep if k in search]


def _fmt(x):
    v = f"{x['delay'] * 1e12:.2f} ps" if "delay" in x else f"{x['peak'] * 1e3:+.2f} mV"
    sk = ", ".join(f"{s * 1e12:+.1f}" for s in x["skews"])
    return f"{v} at ({sk}) ps, {x['points']} points / {x['runs']} runs"


def worse_by(key, search, sweep):
    """How much worse the search's worst is than the sweep's (>0: the sweep found worse)."""
    if "peak" in search:
        return abs(sweep["peak"]) - abs(search["peak"])
    sign = 1 if key.endswith("opposite") else -1
    return sign * (sweep["delay"] - search["delay"])


def _gap(key, search, sweep):
    w = worse_by(key, search, sweep)
    unit = (f"{w * 1e3:+.2f} mV" if "peak" in search else f"{w * 1e12:+.2f} ps")
    ok = "peak" in search or w <= GOAL
    return unit + ("" if ok else " **over 1 ps**")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", default=str(REPO / "build" / "alignment_sweep"))
    ap.add_argument("--reports", default=str(REPO / "reports"))
    ap.add_argument("--redo", action="append", default=[], choices=("search", "dense", "box"),
                    help="run these again though WORK/results.json has them")
    a = ap.parse_args(argv)
    work, out = Path(a.work), Path(a.reports)
    out.mkdir(parents=True, exist_ok=True)
    saved = work / "results.json"
    data = json.loads(saved.read_text()) if saved.is_file() else {}

    def todo(c, tag):
        return f"{c} {tag}" not in data or tag in a.redo

    subs = {c: flow.reference(c, work / c / "full") for c in (TWO, THREE)}
    jobs = [(c, tag, subs[c], plan) for c in (TWO, THREE)
            for tag, plan in (("search", alignment.Search()), ("dense", dense_plan))
            if todo(c, tag)]
    for (c, tag, *_), r in zip(jobs, play(jobs, work)):
        data[f"{c} {tag}"] = summary(r)
        data[f"{c} window"] = {e: list(r["search"]["window"][e]) for e in playback.EDGES}
    saved.write_text(json.dumps(data, indent=1) + "\n")
    if todo(TWO, "box"):
        centres = {(d, e): data[f"{TWO} dense"][f"{e} {d}"]["skews"][0]
                   for e in playback.EDGES for d in playback.DIRECTIONS}
        (box,) = play([(TWO, "box", subs[TWO], box_plan(centres))], work)
        data[f"{TWO} box"] = summary(box)
        saved.write_text(json.dumps(data, indent=1) + "\n")
    (out / "alignment_sweep.md").write_text(render(data))
    print(f"wrote {out / 'alignment_sweep.md'}")


def render(data):
    lines = ["# Alignment search against dense sweeps (full nets)", "",
             "Written by scripts/alignment_sweep.py.  Skews: each aggressor's driver-pin 50% "
             "crossing minus the quiet victim driver pin's (glitch: minus the first "
             "aggressor's).  Same direction: the smallest delay; opposite: the largest; "
             "points where the receiver pin crosses its threshold more than once, or before "
             "the victim driver pin leaves its rail, are functional failures and not delays.  "
             "'worse by' is how much worse the sweep's worst is than the search's (goal: at "
             "most +1 ps).  A search point is one victim edge; a run carries one rise and "
             "one fall point.", ""]
    for c in (TWO, THREE):
        w = data[f"{c} window"]
        lines.append(f"{c}: window rise [{w['rise'][0] * 1e12:+.0f}, {w['rise'][1] * 1e12:+.0f}]"
                     f" ps, fall [{w['fall'][0] * 1e12:+.0f}, {w['fall'][1] * 1e12:+.0f}] ps.")
    lines += ["", "| case | figure | search | sweep | worse by |", "|---|---|---|---|---|"]
    for c in (TWO, THREE):
        lines += table(c, data[f"{c} search"], data[f"{c} dense"])
    span = "; ".join(f"{d} -{b * 1e12:.0f}..+{a * 1e12:.0f} ps"
                     for d, (b, a) in BOX_SPAN.items())
    lines += ["", f"Per-aggressor grid ({TWO}, every {BOX * 1e12:.0f} ps about the dense "
              f"sweep's worst, each aggressor: {span}):", "",
              "| case | figure | search | grid | worse by |", "|---|---|---|---|---|"]
    lines += table(TWO, data[f"{TWO} search"], data[f"{TWO} box"])
    worst = {tag: max((worse_by(k, data[f"{c} search"][k], data[f"{c} {tag}"][k]), c, k)
                      for c in (TWO, THREE) if f"{c} {tag}" in data
                      for k in data[f"{c} {tag}"] if "peak" not in data[f"{c} {tag}"][k])
             for tag in ("dense", "box")}
    lines += ["", "Against the common-skew sweeps the search is at most "
              f"{worst['dense'][0] * 1e12:+.2f} ps short ({worst['dense'][1]} "
              f"{worst['dense'][2]}); against the per-aggressor grid, "
              f"{worst['box'][0] * 1e12:+.2f} ps ({worst['box'][1]} {worst['box'][2]}).  "
              "A negative figure: the search found worse than the sweep (an aggressor "
              "alone past the common cliff, or a point between the grid's).  Where the "
              "search falls short of a sweep by more than the goal, UNMET.md lists it."]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    main()
