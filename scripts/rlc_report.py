"""The RLC cases' figures in one page: reports/rlc.md.

    .venv/bin/python scripts/rlc_report.py [--work DIR] [--reports DIR] [--reuse] [CASE ...]

Not a test (tests/test_rlc.py, test_reduction.py, test_realise.py and test_pipeline.py gate
these figures).  For each RLC case (cases.Case.inductance): each net as a line (L', R', C',
Z0, flight time, omega L'/R' at its edges); the J-form projection's n and q, the moments it
and the SyMPVL Pade model of the same size match, both models' passivity; the ngspice AC
error of the realisation; playback, model against full net, at skew 0 and at the worst
points of the alignment search; the ringing at each receiver pin, full net, model and the
same net with its inductors shorted (what the inductance adds); OpenSTA's quiet wire delay
(on that shorted view: it drops *INDUC) against ngspice on the RLC net and on the shorted
one.  ngspice one thread a run, one run a core (URCOUPLINGREDUCE_JOBS).
"""
import argparse
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from urcouplingreduce import (ac, alignment, cases, flow, gates, krylov, mna, nets,  # noqa
                              project, realise, report, sta)

RINGING_NETS = ("full", "model", "no_l")


def _max_over_bound(rows):
    return max((abs(r[3]) / r[4], r[0]) for r in rows if np.isfinite(r[3]))


def _misses(rows):
    return "; ".join(f"{r[0]}: model {_v(r[0], r[1])}, net {_v(r[0], r[2])}" for r in rows
                     if not r[5]) or "none"


def _v(name, x):
    return f"{x * 1e3:.2f} mV" if "peak" in name else f"{x * 1e12:.2f} ps"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cases", nargs="*")
    ap.add_argument("--work", default=str(REPO / "build" / "rlc"))
    ap.add_argument("--reports", default=str(REPO / "reports"))
    ap.add_argument("--reuse", action="store_true")
    a = ap.parse_args(argv)
    names = a.cases or [n for n, c in cases.CASES.items() if c.inductance]
    work = Path(a.work)
    items, models = [], {}
    for name in names:
        w = work / name
        models[name] = flow.model(name, w / "model")
        no_l = w / "no_l" / "full.sp"
        no_l.parent.mkdir(parents=True, exist_ok=True)
        no_l.write_text(realise.full_subckt(nets.shorted_inductors(cases.net(name))))
        items += [(name, flow.reference(name, w / "full"), w / "play_full", (),
                   alignment.Search()),
                  (name, models[name][0], w / "play_model", (), alignment.Search()),
                  (name, no_l, w / "play_no_l")]
    done = [0]

    def progress(folder, error, how=None):
        done[0] += 1
        print(f"[{done[0]}] {folder}{' FAILED' if error else ''}", file=sys.stderr, flush=True)

    played = flow.play_all(items, progress=progress, reuse=a.reuse)
    figs = {}
    for k, name in enumerate(names):
        figs[name] = dict(zip(RINGING_NETS, played[3 * k:3 * k + 3]))
        for net, r in figs[name].items():
            if isinstance(r, Exception):
                raise SystemExit(f"rlc_report: {name} {net}: {r}")
    replayed = dict(zip(names, flow.replay_all(
        [(n, items[3 * k][1], work / n / "replay_full", figs[n]["full"], figs[n]["model"])
         for k, n in enumerate(names)], progress=progress, reuse=a.reuse)))
    acs = dict(zip(names, ac.admittances(
        [(models[n][0], "net_reduced", len(models[n][2].ports()), work / n / "ac")
         for n in names])))

    out = ["# The RLC cases: inductance, the J-form projection, the Pade model, playback", "",
           "Written by scripts/rlc_report.py.  Each net's inductance is its run's partial "
           "self-inductance (Grover 1946, the return current at infinity), written as SPEF "
           "*INDUC in series with each section's resistor; SPEF has no mutual inductance.  "
           "Moments about s0 scaled by s0^j, matched where within "
           f"{gates.MOMENT_MATCH_RLC.rel:g} relative (gates.MOMENT_MATCH_RLC).  Passivity: "
           "smallest eigenvalue of sym(G) and of C (relative to the largest), poles with "
           "Re s > 0 and the largest Re, the smallest eigenvalue of the Hermitian part of "
           "Z(j omega) over 1 MHz..1 THz relative to |Z| (project.passivity_report).  "
           "Playback gates: times 5% or 2 ps, glitch peak 15 mV; error/bound is the worst "
           "figure's error over its bound (1 = at the gate); the worst skews, model against "
           "net, 2 ps (gates.WORST_SKEW).  Ringing: each receiver pin past its rails while its "
           "net switches and the others are still; 'no L' is the same net with every "
           "inductor shorted: what it still shows is the driver's own overshoot (its input "
           "edge through the output stage's gate-drain capacitance), the difference is the "
           "line's.  The drivers' output resistance is several times the lines' Z0, so the "
           "lines ring little.", ""]
    for name in names:
        sub, red, cn = models[name]
        full, mod, no_l = (figs[name][k] for k in RINGING_NETS)
        m = mna.stamp(cn)
        c = cases.get(name)
        pade = krylov.sym_lanczos(m, c.s0, c.q)
        e_red = project.moment_errors(m, red.G, red.C, red.B, c.s0, 2 * c.q + 2)
        e_pade = project.moment_errors(m, pade.G_p, pade.C_p, pade.B_p, c.s0, 2 * c.q + 2)
        rel = gates.MOMENT_MATCH_RLC.rel
        f, Y = acs[name] if not isinstance(acs[name], Exception) else (None, None)
        if f is None:
            raise SystemExit(f"rlc_report: {name} AC: {acs[name]}")
        Yz = np.array([np.linalg.inv(red.Z(2j * np.pi * fk)) for fk in f])
        ac_err = float(np.abs(Y - Yz).max() / np.abs(Yz).max())
        rows = flow.compare(mod, full)
        worst_rows = flow.worst_compare(mod, full, replayed[name])
        sta_rows = flow.sta_compare(name, full, work / name / "sta")
        sta_no_l = flow.sta_compare(name, no_l, work / name / "sta_no_l")
        lines = report.line_figures(name, cn, full)
        reps = {"J-form projection": project.passivity_report(red),
                "Pade (SyMPVL)": project.passivity_report(pade)}
        out += [f"## {name}", "",
                f"{c.layer}, {c.width:g} um wide, victim run {c.run_um:g} um; "
                f"{len(cn.nets)} nets, {sum(len(n.ind) for n in cn.nets.values())} inductors; "
                f"n = {red.n} states, q = {red.q} blocks about s0 = {c.s0:.3g} rad/s.", "",
                "| net | run | L' (nH/mm) | R' (ohm/mm) | C' (fF/mm) | Z0 (ohm) | flight (ps) "
                "| fastest driver slew (ps) | omega L'/R' | overshoot full / model / no L "
                "(mV) | undershoot full / model / no L (mV) |",
                "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
        for net, x in lines.items():
            r = [figs[name][k]["ringing"][net] for k in RINGING_NETS]
            out.append(
                f"| {net} | {x['length'] * 1e6:.0f} um | {x['L'] * 1e6:.3f} | "
                f"{x['R'] * 1e-3:.2f} | {x['C'] * 1e12:.1f} | {x['Z0']:.0f} | "
                f"{x['flight'] * 1e12:.1f} | {x['slew'] * 1e12:.0f} | "
                f"{x['omega_l_over_r']:.2f} | "
                + " / ".join(f"{y['overshoot'] * 1e3:.1f}" for y in r) + " | "
                + " / ".join(f"{y['undershoot'] * 1e3:.1f}" for y in r) + " |")
        out += ["",
                f"- Moments matched: J-form projection {project.matched(e_red, rel)} of "
                f"{len(e_red)} (first miss {e_red[project.matched(e_red, rel)]:.1e}; "
                f"Theorem 2 asks q = {c.q}); Pade {project.matched(e_pade, rel)} of "
                f"{len(e_pade)} (2q = {2 * c.q}).",
                f"- ngspice AC of the realised model ({realise.form(red)} form) against "
                f"Z_n(s) at {len(f)} frequencies: {ac_err:.1e} relative "
                f"(gate {gates.AC_MATCH.rel:g}).",
                "- Playback, model against full net: skew 0 worst {:.2f} of its bound ({}); "
                "at the worst points, figures {:.2f} ({}), the worst skews {:.2f} ({}).  "
                "Misses: {}.".format(
                    *_max_over_bound(rows),
                    *_max_over_bound([r for r in worst_rows if not r[0].endswith(" skew")]),
                    *_max_over_bound([r for r in worst_rows if r[0].endswith(" skew")]),
                    _misses(rows + worst_rows)),
                "- OpenSTA quiet wire delay (" + sta.DEFAULT_CALCULATOR + ", the net with its "
                "inductors shorted) against ngspice: " + "; ".join(
                    f"{r[0].split()[0]} {r[1] * 1e12:.2f} ps against {r[2] * 1e12:.2f} ps on "
                    f"the RLC net ({'ok' if r[5] else 'MISS'}), {s[2] * 1e12:.2f} ps on it "
                    f"without L ({'ok' if s[5] else 'MISS'})"
                    for r, s in zip(sta_rows, sta_no_l)) + ".",
                "", "```", project.passivity_table(reps).rstrip(), "```", ""]
    (Path(a.reports) / "rlc.md").write_text("\n".join(out).rstrip("\n") + "\n")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
