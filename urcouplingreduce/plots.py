"""Lecture plots: Bode of Z(s) full against reduced, waveform overlays from the raw files."""
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import mna, ngspice, raw  # noqa: E402


def bode(cn, red, path, f=np.logspace(7, 11, 81)):
    """|Z| of the victim's driver-point and transfer impedances, full against reduced."""
    m = mna.stamp(cn)
    Zf = np.array([m.Z(2j * np.pi * fk) for fk in f])
    Zr = np.array([red.Z(2j * np.pi * fk) for fk in f])
    fig, ax = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for (i, j), label in (((0, 0), "Z11 victim driver"), ((1, 0), "Z21 victim rcv<-drv"),
                          ((2, 0), "Z31 agg1 drv<-victim drv")):
        ax[0].loglog(f, np.abs(Zf[:, i, j]), label=f"{label} full")
        ax[0].loglog(f, np.abs(Zr[:, i, j]), "--", label=f"{label} n={red.n}")
        ax[1].semilogx(f, np.abs(Zr[:, i, j] - Zf[:, i, j]) / np.abs(Zf[:, i, j]), label=label)
    ax[0].set_ylabel("|Z| (ohm)")
    ax[0].legend(fontsize=7)
    ax[1].set_yscale("log")
    ax[1].set_ylabel("relative error")
    ax[1].set_xlabel("f (Hz)")
    ax[1].axvline(red.s0 / (2 * np.pi), color="k", lw=0.5)
    fig.suptitle(f"PRIMA q={red.q}, s0={red.s0:.3g} rad/s")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return Path(path)


def waveforms(work, path, scenarios=("quiet", "same", "opposite", "glitch_low")):
    """Victim receiver pin and aggressor driver pins, full (solid) against model (dashed)."""
    work = Path(work)
    fig, axs = plt.subplots(len(scenarios), 1, figsize=(8, 2.2 * len(scenarios)), sharex=True)
    for ax, s in zip(axs, scenarios):
        for tag, style in (("play_full", "-"), ("play_model", "--")):
            p = raw.read(work / tag / s / ngspice.RAW, expect="time")[-1]
            t = np.real(p[p.scale]) * 1e9
            for node, color in (("v(d_victim)", "C0"), ("v(r_victim)", "C1"), ("v(d_agg1)", "C2")):
                ax.plot(t, np.real(p[node]), style, color=color, lw=1,
                        label=f"{node} {tag[5:]}" if s == scenarios[0] else None)
        ax.set_ylabel(f"{s} (V)")
    axs[0].legend(fontsize=7, ncol=3)
    axs[-1].set_xlabel("t (ns)")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return Path(path)


def error_histograms(rows_by_case, path, classes):
    """Model against full net over every case and scenario: one histogram a figure class
    of |error| / bound (the gate is at 1), on a log scale."""
    fig, axs = plt.subplots(2, 3, figsize=(10, 5.5), sharey=True)
    bins = np.logspace(-6, 1, 29)
    for ax, (cls, takes) in zip(axs.flat, classes.items()):
        ratios = [max(abs(r[3]) / r[4], bins[0]) for rows in rows_by_case.values()
                  for r in rows if takes(r[0])]
        ax.hist(ratios, bins=bins, color="C0")
        ax.axvline(1.0, color="C3", lw=1)
        ax.set_xscale("log")
        ax.set_title(f"{cls} ({len(ratios)} figures)", fontsize=9)
        ax.set_xlabel("|model - full| / gate bound", fontsize=8)
    axs[0, 0].set_ylabel("count")
    axs[1, 0].set_ylabel("count")
    fig.suptitle(f"Reduced model against full net: {len(rows_by_case)} cases, "
                 "every scenario and edge")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return Path(path)


def path_waveforms(case, ref_folder, st, path):
    """One timed path of a case (the independent simulation's whole-path runs, read from
    their raw files): each victim edge from its launching CLK edge, the victim driver pin,
    the receiver pin and the receiving cell's Q, quiet / min (same direction) / max
    (opposite direction) overlaid; OpenSTA's arrivals with the kit's SDF marked."""
    from . import independent, paths
    B = independent.Bench(case, live=True)
    folder = Path(ref_folder)
    runs = {"quiet": "quiet", "min": "worst_same_0", "max": "worst_opposite_0"}
    waves = {k: independent.read_raw(folder / v / "out.raw") for k, v in runs.items()}
    cap = paths.capture(case)
    fig, axs = plt.subplots(1, 2, figsize=(11, 3.8), sharey=True)
    for ax, e in zip(axs, ("rise", "fall")):
        lo, hi = B.windows[e]
        for k, style in (("quiet", "-"), ("min", "--"), ("max", ":")):
            w = waves[k]
            t = w["time"]
            keep = (t >= lo) & (t <= hi)
            t_clk = independent.crossings(t, w[f"v({B.saves['clk']})"],
                                          B.hdr["input_threshold_pct_rise"] * B.vdd, True,
                                          lo, hi)[0]
            x = (t[keep] - t_clk) * 1e12
            for sig, color in (("clk", "0.6"), ("d_victim", "C0"), ("r_victim", "C1"),
                               ("q_victim", "C2")):
                if sig in B.saves and (sig != "q_victim" or (cap and cap[0] == e)):
                    ax.plot(x, w[f"v({B.saves[sig]})"][keep], style, color=color, lw=1,
                            label=f"{sig} {k}" if e == "rise" or sig == "q_victim" else None)
        pin = st["receiver_pin"]
        marks = [(pin, e, None, "C1")]
        if cap and cap[0] == e:
            marks.append((st["q_pin"], cap[1], "^" if e == "rise" else "v", "C2"))
        for p, rf, ce, color in marks:
            q = paths.sta_arrival(st, "quiet", p, rf, ce)[1]
            lo_s, hi_s = paths.sta_arrival(st, "sdf", p, rf, ce)
            for t, style in ((q, "-"), (lo_s, "--"), (hi_s, ":")):
                ax.axvline(t * 1e12, color=color, ls=style, lw=0.7)
        ax.set_title(f"victim {e}: OpenSTA arrivals (vertical) quiet / min / max", fontsize=9)
        ax.set_xlabel("t from the launching CLK edge (ps)")
        ax.set_xlim(-100, None)
    axs[0].set_ylabel("V")
    axs[0].legend(fontsize=6, ncol=2)
    if cap:
        axs[1 if cap[0] == "fall" else 0].legend(fontsize=6, ncol=2)
    fig.suptitle(f"{case}: whole timed path, ngspice (independent runs) against OpenSTA with "
                 "the kit's SDF", fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return Path(path)
