"""Short Markdown reports: one case's figures, full against reduced, with their gates; and
the case set's summary, one row a case (cases.md), with the same figures in SI (cases.json)."""
from . import cases, flow, gates, playback, sta

# Figure classes of the summary: the compare() rows each class takes.
CLASSES = {
    "delay": lambda n: n.endswith(" delay") and "delta" not in n and "wire" not in n,
    "wire_delay": lambda n: n.endswith("wire_delay"),
    "slew": lambda n: n.endswith(" slew"),
    "delta_delay": lambda n: n.endswith("delta delay"),
    "glitch_peak": lambda n: n.endswith(" peak"),
    "glitch_width": lambda n: n.endswith(" width"),
}


def _v(name, x):
    """Glitch peaks in mV, everything else (times) in ps."""
    return f"{x * 1e3:.2f} mV" if "peak" in name else f"{x * 1e12:.2f} ps"


def table(rows, head=("figure", "model", "reference", "error", "bound", "ok")):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name, m, r, err, bound, ok, _ in rows:
        out.append(f"| {name} | {_v(name, m)} | {_v(name, r)} | {_v(name, err)} | "
                   f"{_v(name, bound)} | {'yes' if ok else '**NO**'} |")
    return "\n".join(out)


def _coupling(cn):
    return sum(cn.coupling_cap("victim", a) for a in cn.nets if a != "victim")


def render(case, cn, red, ref, mod, rows, sta_rows, seconds):
    ccv = _coupling(cn)
    aggs = ", ".join(f"{a} {n.driver.cell}/{n.driver.pin} -> {n.receiver.cell}/"
                     f"{n.receiver.pin} ({100 * cn.coupling_cap('victim', a) / cn.total_cap('victim'):.0f}%)"
                     for a, n in cn.nets.items() if a != "victim")
    lines = [
        f"# {case}: crosstalk, full net against reduced model",
        "",
        f"Victim: {cn.nets['victim'].driver.node} ({cn.nets['victim'].driver.cell}) -> "
        f"{cn.nets['victim'].receiver.node}; wire R {cn.wire_resistance('victim'):.1f} ohm, "
        f"total C {cn.total_cap('victim') * 1e15:.1f} fF of which coupling "
        f"{ccv * 1e15:.1f} fF ({100 * ccv / cn.total_cap('victim'):.0f}%).",
        f"Aggressors: {aggs}.",
        f"Reduced model: PRIMA, q = {red.q} blocks, n = {red.n} states, "
        f"s0 = {red.s0:.3g} rad/s.",
        "",
        "## Playback (ngspice 45, tt, transistor-level cells), model against full net",
        f"Gates: times {gates.PLAYBACK_DELAY.rel:.0%} or {gates.PLAYBACK_DELAY.abs * 1e12:g} ps, "
        f"glitch peak {gates.PLAYBACK_GLITCH.abs * 1e3:g} mV.",
        "",
        table(rows),
        "",
        "Signs (full net): " + ", ".join(f"{k}: {'yes' if v else '**NO**'}"
                                         for k, v in flow.signs(ref).items()),
        "",
        f"Quiet state: {ref['quiet_state']}.  Aggressors aligned at skew 0: each aggressor's "
        "driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver "
        "pin's input threshold (Liberty header): " + ", ".join(
            f"{g} {ref[g]['peak'] * 1e3:+.1f} mV "
            f"{'**crosses**' if ref[g]['crosses'] else 'stays below'} "
            f"{ref[g]['threshold'] * 1e3:.0f} mV" for g in ("glitch_low", "glitch_high"))
        + ".  Receiver pin crossing its threshold more than once (delay to the last): "
        + (", ".join(f"{e} {s} ({ref[e][s]['crossings']} times)" for e in flow.EDGES
                     for s in flow.SCENARIOS if ref[e][s]["crossings"] > 1) or "none") + ".",
        "",
        "## OpenSTA quiet wire delay against ngspice (full net)",
        f"Delay calculator {sta.DEFAULT_CALCULATOR} (closest to ngspice on resistive "
        "flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk "
        f"analysis).  Gate {gates.STA_WIRE_DELAY.rel:.0%} or "
        f"{gates.STA_WIRE_DELAY.abs * 1e12:g} ps.",
        "",
        table(sta_rows, ("figure", "OpenSTA", "ngspice", "error", "bound", "ok")),
        "",
        f"Wall time {seconds:.0f} s.",
        "",
    ]
    return "\n".join(lines)


def victim_run(layout):
    """Length of the victim's run (m), the horizontal wire of its route."""
    from .geometry import Wire
    (run,) = [w for w in layout.route("victim").path if isinstance(w, Wire) and w.horizontal]
    return run.length * 1e-6


def summary(case, cn, red, ref, mod, rows, sta_rows, run_m):
    """One case's figures, SI units, keys named for the figures."""
    c = cases.get(case)
    worst = {}
    for cls, takes in CLASSES.items():
        mine = [r for r in rows if takes(r[0])]
        worst[cls] = {"error": max(abs(r[3]) for r in mine),
                      "error_over_bound": max(abs(r[3]) / r[4] for r in mine)}
    return {
        "case": case,
        "victim": {"driver": f"{c.driver.cell}/{c.driver.pin}",
                   "receiver": f"{c.receiver.cell}/{c.receiver.pin}"},
        "aggressors": [{"driver": f"{a.driver.cell}/{a.driver.pin}",
                        "receiver": f"{a.receiver.cell}/{a.receiver.pin}",
                        "side": "above" if a.side > 0 else "below",
                        "spacing": a.spacing * 1e-6, "span": list(a.span),
                        "coupling_share": cn.coupling_cap("victim", f"agg{k}")
                        / cn.total_cap("victim")}
                       for k, a in enumerate(c.aggressors, 1)],
        "layer": c.layer, "victim_run": run_m,
        "victim_resistance": cn.wire_resistance("victim"),
        "victim_total_cap": cn.total_cap("victim"),
        "coupling_share": _coupling(cn) / cn.total_cap("victim"),
        "s0": red.s0, "q": red.q, "n": red.n, "period": c.period,
        "quiet_state": ref["quiet_state"],
        "quiet_delay": {e: ref[e]["quiet"]["delay"] for e in flow.EDGES},
        "quiet_wire_delay": {e: ref[e]["quiet"]["wire_delay"] for e in flow.EDGES},
        "quiet_slew": {e: ref[e]["quiet"]["slew"] for e in flow.EDGES},
        "delta_delay": {e: dict(ref[e]["delta"]) for e in flow.EDGES},
        "glitch": {g: {k: ref[g][k] for k in ("peak", "width", "threshold", "crosses")}
                   for g in ("glitch_low", "glitch_high")},
        # Edges where the receiver pin crossed its threshold more than once (full net): the
        # delay is to the last crossing; an aggressor pulled the pin back across it.
        "crosses_more_than_once": [f"{e} {s}" for e in flow.EDGES for s in flow.SCENARIOS
                                   if ref[e][s]["crossings"] > 1],
        "model_error": worst,
        "sta_wire_delay": {r[0].split()[0]: r[1] for r in sta_rows},
        "sta_error": {r[0].split()[0]: r[3] / r[2] for r in sta_rows},
        "sta_ok": all(r[5] for r in sta_rows),
        "model_ok": all(r[5] for r in rows),
        "signs_ok": all(flow.signs(ref).values()) and all(flow.signs(mod).values()),
    }


def cases_table(summaries):
    """reports/cases.md: one row a case."""
    head = ("case", "victim driver -> receiver", "aggressor drivers", "layer, run",
            "coupling", "q, n", "quiet delay rise/fall", "worst model error: delay, wire, "
            "slew, delta (ps), glitch peak (mV), width (ps)", "OpenSTA wire delay error "
            "rise/fall", "glitch low/high vs input threshold",
            "receiver crosses 50% more than once")
    out = ["# The case set: full net against reduced model, OpenSTA against ngspice", "",
           f"ngspice 45, tt, transistor-level cells; {playback.QUIET_STATE} when quiet; "
           "aggressors at skew 0.  Model gates: "
           f"times {gates.PLAYBACK_DELAY.rel:.0%} or {gates.PLAYBACK_DELAY.abs * 1e12:g} ps, "
           f"glitch peak {gates.PLAYBACK_GLITCH.abs * 1e3:g} mV.  OpenSTA "
           f"({sta.DEFAULT_CALCULATOR}, coupling grounded): {gates.STA_WIRE_DELAY.rel:.0%} "
           f"or {gates.STA_WIRE_DELAY.abs * 1e12:g} ps.  Figures in SI: cases.json.  Where "
           "the receiver pin crosses its 50% threshold more than once (an opposite-direction "
           "aggressor pulls it back), delay and slew are taken to its last crossing; issue 6's "
           "alignment search is to treat those as functional failures.  Error histograms over "
           "every case and scenario: cases_errors.png.", "",
           "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for s in summaries:
        w = s["model_error"]
        aggs = ", ".join(a["driver"].split("_", 1)[1].replace("/", " ")
                         for a in s["aggressors"])
        sta_txt = " / ".join(f"{100 * s['sta_error'][e]:+.1f}%" for e in flow.EDGES)
        glitch = " / ".join(f"{s['glitch'][g]['peak'] * 1e3:+.0f} mV "
                            f"{'**crosses**' if s['glitch'][g]['crosses'] else 'below'}"
                            for g in ("glitch_low", "glitch_high"))
        errs = ", ".join(f"{w[k]['error'] * 1e12:.2f}" for k in
                         ("delay", "wire_delay", "slew", "delta_delay")) \
            + f", {w['glitch_peak']['error'] * 1e3:.2f}, {w['glitch_width']['error'] * 1e12:.2f}"
        out.append(
            f"| {s['case']} | {s['victim']['driver'].split('_', 1)[1].replace('/', ' ')} -> "
            f"{s['victim']['receiver'].split('_', 1)[1].replace('/', ' ')} | {aggs} | "
            f"{s['layer']}, {s['victim_run'] * 1e6:.0f} um | {100 * s['coupling_share']:.0f}% | "
            f"{s['q']}, {s['n']} | {s['quiet_delay']['rise'] * 1e12:.1f} / "
            f"{s['quiet_delay']['fall'] * 1e12:.1f} ps | {errs}"
            f"{'' if s['model_ok'] else ' **MISS**'} | {sta_txt}"
            f"{'' if s['sta_ok'] else ' **MISS**'} | {glitch} | "
            f"{', '.join(s['crosses_more_than_once']) or '-'} |")
    return "\n".join(out) + "\n"
