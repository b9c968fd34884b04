"""The kit's playback figures against the independent simulation path, on the searched sample.

    .venv/bin/python scripts/independent_check.py [--work DIR] [--reports DIR]

Plays each case of the sample (conftest's SEARCHED) with the kit (full net, worst-case
search; finished runs in WORK/kit are reused) and with urcouplingreduce/independent.py (skew
0 and the kit's worst skews; its calibrated placement, as the kit places the aggressors,
and `independent.CORRECTIONS` more rounds onto the exact skews), and writes
reports/independent.md: every figure with its gate, the agreement per figure class, the
aggressors' placement errors, and what exact placement changes in the kit's figures.
ngspice runs one thread each, URCOUPLINGREDUCE_JOBS at once (default: the cores).
"""
import argparse
import re
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from urcouplingreduce import alignment, flow, gates  # noqa: E402
from urcouplingreduce import independent as ind  # noqa: E402

SAMPLE = ("spine_rc", "q2_gaten_m3_600_3agg", "q2_scd_m2_80", "q2_gate_m2_60",
          "q2_rstb_m3_200_low")      # tests/conftest.py SEARCHED
GATE = {"time": gates.INDEPENDENT_TIME, "wire": gates.INDEPENDENT_WIRE,
        "glitch": gates.INDEPENDENT_GLITCH}
UNIT = {"time": (1e12, "ps"), "wire": (1e12, "ps"), "glitch": (1e3, "mV")}
NOTE = 0.5          # ps or mV: a disagreement worth investigating


def exact_of(r):
    """The independent result with its exactly placed scenarios in place of the calibrated."""
    x = r["exact"]
    out = dict(r, worst=x["worst"], **{g: x[g] for g in ind.GLITCHES})
    for e in ind.EDGES:
        out[e] = dict(r[e], **x[e])
    return out


def figure_class(f):
    """'delay', 'slew', ... ; 'worst ...' apart."""
    last = "aggressor_delay" if f.startswith("aggressor_delay") else f.split()[-1]
    return ("worst " if f.startswith("worst") else "") + last


def placement(kit_f, mine):
    """Largest |error| (s): the kit's achieved placement, this path's calibrated one, their
    difference, and this path's after correction (skew 0 and worst delay points)."""
    k, m, d, x = [], [], [], []
    for dr in ind.DIRECTIONS:
        for e in ind.EDGES:
            for src_k, src_m, src_x in (
                    (kit_f["alignment"][dr][e], mine["alignment"][dr][e],
                     mine["exact"]["alignment"][dr][e]),
                    (kit_f["worst"][e][dr]["aligned"], mine["worst"][e][dr]["alignment"],
                     mine["exact"]["worst"][e][dr]["alignment"])):
                for a in src_k:
                    k.append(abs(src_k[a]))
                    m.append(abs(src_m[a]))
                    d.append(abs(src_k[a] - src_m[a]))
                    x.append(abs(src_x[a]))
    for g in ind.GLITCHES:
        m += [abs(v) for v in mine["alignment"][g].values()]
        x += [abs(v) for v in mine["exact"]["alignment"][g].values()]
        x += [abs(v) for v in mine["exact"]["worst"][g]["alignment"].values()]
    return max(k), max(m), max(d), max(x)


def gate_text(g, scale, unit):
    parts = ([f"{g.rel:.1%}"] if g.rel else []) + ([f"{g.abs * scale:g} {unit}"] if g.abs else [])
    return f"{g.name}: {' or '.join(parts)}"


def at_kit_step(work, case, figure, tstep):
    """A figure re-measured on the independent path's own calibrated run of it, re-run at
    the kit's .tran step (None for the aggressor delays): does the step explain a gap?"""
    if figure.startswith("aggressor_delay"):
        return None
    words = figure.split()
    worst = words[0] == "worst"
    words = words[1:] if worst else words
    b = ind.Bench(case)
    if words[0] in ind.GLITCHES:
        run = words[0]
    else:
        run = words[1] if words[1] != "quiet" else "quiet"
    run = ("worst_" if worst else "") + run + ("" if run == "quiet" else "_0")

    def again(run):
        deck = (work / "independent" / case / run / "deck.sp").read_text()
        deck = re.sub(r"^\.tran .*$", f".tran {tstep:g} {b.tstop + ind.RUN_PAST:.6e} 0 "
                      f"{tstep:g}", deck, flags=re.M)
        return ind.simulate(deck, work / "at_kit_step" / case / run, b.saves, b.tstop)

    if words[0] in ind.GLITCHES:
        return b.glitch(again(run))[words[1]]
    f = b.edge(again(run), words[0])
    if words[2] == "delta":
        return f["delay"] - b.edge(again("quiet"), words[0])["delay"]
    return f[words[2]]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", type=Path, default=REPO / "build" / "independent_check")
    ap.add_argument("--reports", type=Path, default=REPO / "reports")
    args = ap.parse_args()
    work = args.work.resolve()
    workers = ind.workers_default()
    t = time.time()
    items = [(n, flow.reference(n, work / "kit" / n / "full"), work / "kit" / n / "play_full",
              (), alignment.Search()) for n in SAMPLE]
    kit = dict(zip(SAMPLE, flow.play_all(items, workers=workers, reuse=True)))
    for n, r in kit.items():
        if isinstance(r, Exception):
            raise r
    t_kit = time.time() - t
    mine = dict(zip(SAMPLE, ind.play_many(
        [dict(case_name=n, workdir=work / "independent" / n, skews=ind.worst_skews(kit[n]))
         for n in SAMPLE], workers)))
    t_mine = time.time() - t - t_kit

    rows, classes, notes, exact_notes = [], {}, [], []
    for n in SAMPLE:
        fk, fm, fx = ind.figures(kit[n]), ind.figures(mine[n]), ind.figures(exact_of(mine[n]))
        for f in fk:
            k = ind.kind(f)
            g, (s, u) = GATE[k], UNIT[k]
            err = fk[f] - fm[f]
            rows.append(f"| {n} | {f} | {fk[f] * s:.3f} | {fm[f] * s:.3f} | {err * s:+.3f} | "
                        f"{g.bound(fm[f]) * s:.3f} | {'ok' if g.ok(fk[f], fm[f]) else '**FAIL**'}"
                        f" | {fx[f] * s:.3f} | {(fk[f] - fx[f]) * s:+.3f} |")
            c = classes.setdefault(figure_class(f), dict(n=0, abs=0.0, rel=0.0, unit=u,
                                                         scale=s, gate=g, fail=0, at=""))
            c["n"] += 1
            c["fail"] += not g.ok(fk[f], fm[f])
            if abs(err) * s > c["abs"]:
                c["abs"], c["at"] = abs(err) * s, f"{n} {f}"
            c["rel"] = max(c["rel"], abs(err) / abs(fm[f]) * 100)
            if abs(err) * s > NOTE:
                again = at_kit_step(work, n, f, kit[n]["tstep"])
                notes.append(f"- {n} {f}: kit {fk[f] * s:.3f} {u}, independent "
                             f"{fm[f] * s:.3f} {u} ({err * s:+.3f} {u})"
                             + ("" if again is None else
                                f"; the independent run again at the kit's "
                                f"{kit[n]['tstep'] * 1e12:g} ps step: {again * s:.3f} {u} "
                                f"(kit minus that {(fk[f] - again) * s:+.3f} {u})"))
            if abs(fk[f] - fx[f]) * s > NOTE:
                exact_notes.append((abs(fk[f] - fx[f]) * s, f"| {n} | {f} | {fk[f] * s:.3f} | "
                                    f"{fx[f] * s:.3f} | {(fx[f] - fk[f]) * s:+.3f} {u} |"))
    cpu = sum(r["cpu"] for r in mine.values())
    runs = sum(r["runs"] for r in mine.values())
    out = [
        "# The kit's playback against an independent simulation path",
        "",
        "Written by scripts/independent_check.py.  Independent path: urcouplingreduce/"
        "independent.py (its own SPEF reader, deck decks/independent.sp, ngspice runner, "
        "ASCII raw reader and measurements; "
        f".tran step {ind.TSTEP * 1e12:g} ps against the kit's 5 ps).  Quiet state: "
        f"{ind.QUIET_STATE}.  Both place the aggressors from a calibration run (victim "
        "still), so they compare at the same physical alignment; 'exact' is the independent "
        f"path after {ind.CORRECTIONS} more rounds moving each aggressor driver pin onto "
        "its nominal skew.  Kit: the full net, skew 0 and its worst skews (its own search).",
        "",
        f"Runs: {runs} independent ngspice runs, {cpu:.0f} CPU-s "
        f"({t_mine:.0f} s wall on {workers} workers); the kit's runs: {t_kit:.0f} s wall "
        f"(finished runs in WORK/kit are reused).",
        "",
        "## Agreement by figure class (kit minus independent, calibrated placement)",
        "",
        "| class | figures | worst abs | worst rel | gate | fails |",
        "|---|---|---|---|---|---|",
    ]
    for c, v in classes.items():
        out.append(f"| {c} | {v['n']} | {v['abs']:.3f} {v['unit']} ({v['at']}) | "
                   f"{v['rel']:.2f}% | {gate_text(v['gate'], v['scale'], v['unit'])} | "
                   f"{v['fail']} |")
    out += ["", "## Aggressor placement (driver-pin crossing minus its aim, largest |error|)",
            "", "| case | kit | independent, calibrated | kit - independent | independent, "
            "exact |", "|---|---|---|---|---|"]
    for n in SAMPLE:
        k, m, d, x = (v * 1e12 for v in placement(kit[n], mine[n]))
        out.append(f"| {n} | {k:.2f} ps | {m:.2f} ps | {d:.3f} ps | {x:.3f} ps |")
    out += ["", f"## Disagreements over {NOTE} ps / {NOTE} mV (calibrated placement)", ""]
    out += notes or ["None."]
    out += ["", f"## The kit's figures against exact placement (differences over {NOTE} ps / "
            f"{NOTE} mV)", "",
            "The kit calls its points skew 0 (or its worst skews) where its aggressor driver "
            "pins actually cross as the placement table shows; played exactly there:", "",
            "| case | figure | kit | independent, exact | exact - kit |", "|---|---|---|---|---|"]
    out += [r for _, r in sorted(exact_notes, reverse=True)] or ["| none | | | | |"]
    out += ["", "## Every figure", "",
            "| case | figure | kit | independent | kit - ind. | bound | gate | exact | "
            "kit - exact |", "|---|---|---|---|---|---|---|---|---|"] + rows
    args.reports.mkdir(parents=True, exist_ok=True)
    path = args.reports / "independent.md"
    path.write_text("\n".join(out) + "\n")
    print(path)


if __name__ == "__main__":
    main()
