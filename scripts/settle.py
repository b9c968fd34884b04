"""Measure how long each case's transient must be: its playback lead, settle and final.

    .venv/bin/python scripts/settle.py [--work DIR] [--reports DIR] [--reuse] [CASE ...]

Not a test.  Plays every case (or those named) as the main job does, full net and reduced
model, skew 0 and the worst-alignment search, at the long timing (playback.Timing's lead
1 ns, settle and final 3 ns, the one every case used before it had its own), then
measures:

  settle  the last time after a CLK edge that another follows (a run's rise window) that
          any driver or receiver pin of any net is more than TOL from where it comes to rest
          at the window's end, over every run of both nets;
  final   the same in each run's last window: after its fall CLK edge, or after the
          aggressors' aim in a glitch run;
  lead    the shortest lead that clips neither edge's skew window nor the glitch search's
          half width (result['search']['lead_needed']): the earliest aggressor the
          search places, its input edge inside the window.

and rounds each, with its margin, up to GRID.  Writes reports/settle.md; cases.py holds the
chosen values (tests/test_settle.py checks they are the report's, and that the figures
at them are those at the long timing).  ngspice one thread a run, one run a core
(URCOUPLINGREDUCE_JOBS); --reuse keeps finished runs of unchanged decks.
"""
import argparse
import dataclasses
import math
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from urcouplingreduce import alignment, cases, flow, measure, ngspice, playback, raw  # noqa

LONG = playback.Timing()
TOL = playback.GLITCH_FLOOR       # 1 mV: under it a node is drifting, not moving
SETTLE_MARGIN = 0.10              # of the measured settle, then up to GRID
LEAD_MARGIN = 50e-12
GRID = 100e-12
NODES = ("v(d_", "v(r_")          # every net's driver and receiver pin


def long_timing(case):
    return dataclasses.replace(flow.timing(case), lead=LONG.lead, settle=LONG.settle,
                               final=LONG.final)


def windows(T, t_end):
    """[(window, last)] of a run that ends at t_end: a glitch_low run has its one window,
    every other run the rise window (another edge follows) and the fall window (last)."""
    if t_end < T.tstop:
        return [(T.glitch_window("glitch_low"), True)]
    return [(T.window("rise"), False), (T.window("fall"), True)]


def settle_of(folder, T):
    """{'settle': ..., 'final': ...}, each (seconds after the window's CLK edge or glitch aim,
    node, run) of the latest departure by more than TOL over every run under `folder`:
    in windows another edge follows (settle) and in a run's last window (final)."""
    worst = {k: (-math.inf, None, None) for k in ("settle", "final")}
    for path in sorted(Path(folder).rglob(ngspice.RAW)):
        p = raw.read(path, "time")[-1]
        for (lo, hi), last in windows(T, p["time"][-1]):
            key = "final" if last else "settle"
            for name in p:
                if name.startswith(NODES):
                    s = measure.settle_time(p["time"], p[name], TOL, lo, hi) - (lo + T.lead)
                    worst[key] = max(worst[key],
                                     (s, name, str(path.parent.relative_to(folder))))
    return worst


def up(x):
    return math.ceil(x / GRID - 1e-9) * GRID


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cases", nargs="*")
    ap.add_argument("--work", default=str(REPO / "build" / "settle"))
    ap.add_argument("--reports", default=str(REPO / "reports"))
    ap.add_argument("--reuse", action="store_true")
    a = ap.parse_args(argv)
    names = a.cases or list(cases.CASES)
    work = Path(a.work)
    gens, where = [], []
    for name in names:
        w = work / name
        sub, _, _ = flow.model(name, w / "model")
        for net, subckt in (("full", flow.reference(name, w / "full")), ("model", sub)):
            gens.append(playback.scenarios(subckt, cases.get(name).roles(), w / f"play_{net}",
                                           long_timing(name), search=alignment.Search()))
            where.append((name, net))
    done = [0]

    def progress(folder, error, how=None):
        done[0] += 1
        print(f"[{done[0]}] {folder}{' FAILED' if error else ''}", file=sys.stderr, flush=True)

    out = ngspice.run_rounds(gens, progress=progress, reuse=a.reuse)
    rows, bad = [], []
    for name in names:
        figs = {net: r for (n, net), r in zip(where, out) if n == name}
        failed = [f"{net}: {r}" for net, r in figs.items() if isinstance(r, Exception)]
        if failed:
            bad += [f"{name} {f}" for f in failed]
            continue
        T = long_timing(name)
        got = [settle_of(work / name / f"play_{net}", T) for net in figs]
        s, f = (max(g[k] for g in got) for k in ("settle", "final"))
        lead = max(r["search"]["lead_needed"] for r in figs.values())
        chosen = [min(up(x[0] * (1 + SETTLE_MARGIN)), LONG.settle) for x in (s, f)]
        chosen_lead = min(up(lead + LEAD_MARGIN), LONG.lead)
        c = cases.get(name)
        over = " (past the long lead: its window is clipped)" if lead > LONG.lead else ""
        rows.append(f"| {name} | {lead * 1e12:.0f}{over} | {chosen_lead * 1e9:.1f} | "
                    f"{s[0] * 1e12:.0f} | {s[1]} in {s[2]} | {chosen[0] * 1e9:.1f} | "
                    f"{f[0] * 1e12:.0f} | {f[1]} in {f[2]} | {chosen[1] * 1e9:.1f} | "
                    f"{c.lead * 1e9:.1f}, {c.settle * 1e9:.1f}, {c.final * 1e9:.1f} |")
    text = f"""# Each case's playback lead, settle and final

Measured by scripts/settle.py at the long timing (lead {LONG.lead * 1e9:g} ns, settle and
final {LONG.settle * 1e9:g} ns), full net and reduced model, skew 0 and the worst-alignment
search (every run of both nets).  Settle: the latest time after a CLK edge that another
follows (a run's rise window) that any driver or receiver pin is more than {TOL * 1e3:g} mV
from where it comes to rest at the window's end; final: the same in a run's last window
(after its fall CLK edge, or a glitch run's aim); each chosen {SETTLE_MARGIN:.0%} more, up to
{GRID * 1e12:.0f} ps.  Lead: the shortest that clips neither skew window nor the glitch
half width; chosen: {LEAD_MARGIN * 1e12:.0f} ps more, up to {GRID * 1e12:.0f} ps.  None
past the long timing.  A run is t0 + lead + settle + final long, a glitch_low run t0 + final
(the first CLK edge t0 = lead + {LONG.start * 1e9:g} ns, at least
{2 * playback.RECOVERY * 1e9:g} ns).

| case | lead needed (ps) | lead chosen (ns) | settle measured (ps) | set by | settle chosen (ns) | final measured (ps) | set by | final chosen (ns) | cases.py lead, settle, final (ns) |
|---|---:|---:|---:|---|---:|---:|---|---:|---:|
""" + "\n".join(rows) + "\n"
    if bad:
        text += "\nFailed, no figure:\n\n" + "\n".join(f"- {b}" for b in bad) + "\n"
    Path(a.reports).mkdir(parents=True, exist_ok=True)
    (Path(a.reports) / "settle.md").write_text(text)
    print(text)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
