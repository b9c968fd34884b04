"""Short Markdown reports: one case's figures, full against reduced, with their gates; and
the case set's summary, one row a case (cases.md), with the same figures in SI (cases.json)."""
import math
import re

from . import alignment, cases, cells, flow, gates, playback, sdf, sta, tables
from .kit import kit as _kit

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
    """Glitch peaks in mV, everything else (times) in ps; NaN (no figure: a failed point)
    as a dash."""
    if math.isnan(x):
        return "-"
    return f"{x * 1e3:.2f} mV" if "peak" in name else f"{x * 1e12:.2f} ps"


def table(rows, head=("figure", "model", "reference", "error", "bound", "ok")):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name, m, r, err, bound, ok, _ in rows:
        out.append(f"| {name} | {_v(name, m)} | {_v(name, r)} | {_v(name, err)} | "
                   f"{_v(name, bound)} | {'yes' if ok else '**NO**'} |")
    return "\n".join(out)


def _coupling(cn):
    return sum(cn.coupling_cap("victim", a) for a in cn.nets if a != "victim")


def render(case, cn, red, ref, mod, rows, sta_rows, seconds, worst_rows=None,
           table_rows=None, path_lines=()):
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
        f"s0 = {red.s0:.3g} rad/s"
        + (", J-form (RLC)." if any(n.ind for n in cn.nets.values()) else "."),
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
        *(rlc_section(case, cn, ref, mod) if any(n.ind for n in cn.nets.values()) else []),
        *(_worst_section(case, ref, worst_rows) if "worst" in ref else []),
        *(tables_section(table_rows) if table_rows else []),
        *path_lines,
        *fault_list(),
        f"Pictures, written beside this report by the main job (README: only the default "
        f"case's are committed): {case}_bode.png (Z(s), full net and model), "
        f"{case}_waveforms.png (receiver pins, full net against model), {case}_path.png "
        f"(the whole timed path, OpenSTA's arrivals marked).",
        "",
        f"Wall time {seconds:.0f} s.",
        "",
    ]
    return "\n".join(lines)


def tables_section(table_rows):
    """The kit's shipped NLDM tables against ngspice (full net, quiet): victim CLK->Q at its
    driver pin and each aggressor driver's delay, per arc."""
    return ["## The kit's shipped timing tables against ngspice (full net)", "",
            "Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), "
            "bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance "
            "(ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q "
            "at its driver pin, each aggressor's input -> driver pin with the victim still.  "
            "Error = (ngspice - table) / table; the cells' spice netlists have no layout "
            "parasitics (plain: median gate 25%).", "", tables.render(table_rows)]


def fault_list():
    """The planted faults CI runs, one at a time, and the value that catches each."""
    return ["## Planted faults (CI, one at a time)", "",
            "Each is caught by a value outside its tolerance on that arc, never by a "
            "simulator error, against a reference that does not pass through the faulted "
            "step.", ""] + [f"- `{f}` ({what}): {': '.join(flow.FAULT_CHECKS[f])}."
                            for f, what in flow.FAULTS.items()] \
        + [f"- `{f}` (SDF writer: {what}): spine_rc: each SDF entry as OpenSTA annotates it "
           "against the independent simulation's whole-path runs (tests/test_paths.py)."
           for f, what in sdf.FAULTS.items()] + [""]


def _worst_section(case, ref, worst_rows):
    a = worst_alignment(case, ref)
    out = ["## Worst-case aggressor alignment (full net)", "",
           f"Quiet state: {ref['quiet_state']}.  Skew: each aggressor's driver-pin 50% "
           "crossing minus the quiet victim driver pin's.  A point where the receiver pin "
           "crosses its threshold more than once, or before the victim driver pin leaves its "
           "rail, is a functional failure, not a delay.", ""]
    for e in flow.EDGES:
        out.append(f"- {e} window [{a['window'][e][0] * 1e12:+.0f}, "
                   f"{a['window'][e][1] * 1e12:+.0f}] ps: {a['window_reason'][e]}.")
        for d in playback.DIRECTIONS:
            x = a["delay"][e][d]
            out.append(f"  - {d}: delay {x['delay'] * 1e12:.1f} ps, delta "
                       f"{x['delta'] * 1e12:+.1f} ps (skew 0: {x['skew0_delta'] * 1e12:+.1f}) "
                       f"at {skews_text(x['skews'])}, {x['points']} runs ({x['runs']} for "
                       f"both edges); functional failures: {x['failures_text']}.")
    for g in playback.GLITCHES:
        x = a["glitch"][g]
        out.append(f"- {g}: peak {x['peak'] * 1e3:+.1f} mV (skew 0: "
                   f"{x['skew0_peak'] * 1e3:+.1f}), width {x['width'] * 1e12:.0f} ps at "
                   f"relative skews {skews_text(x['skews'])}, {x['points']} runs; "
                   + (f"**functional glitch** across {x['threshold'] * 1e3:.0f} mV at "
                      f"{x['pin_function']}: {x['effect']}." if x["functional"] else
                      f"below the {x['threshold'] * 1e3:.0f} mV threshold."))
    if worst_rows:
        out += ["", "Model against net at the worst points:", "", table(worst_rows)]
    return out + [""]


def line_figures(case, cn, figs, kit=None):
    """Each net of an RLC case as a line: {net: {length, L, R, C (per metre), Z0, flight,
    slew, omega_l_over_r}}.  L the run's partial self-inductance per metre (inductance.py),
    R its resistance per metre, C the net's total capacitance (ground and coupling) over its
    run's length, Z0 = sqrt(L/C), flight = length sqrt(L C); omega = 1 / slew, the fastest
    20-80% slew at the net's driver pin (figs['driver_slew']), the low end of its edges'
    band."""
    from .geometry import Wire
    from .inductance import per_metre
    from .stack import read_itf
    kit = kit or _kit()
    c, st = cases.get(case), read_itf(str(kit.itf))
    lay = cases.layout(case, kit)
    out = {}
    for net in cn.nets:
        (run,) = [w for w in lay.route(net).path if isinstance(w, Wire) and w.horizontal]
        length = run.length * 1e-6
        l_m = per_metre(length, c.width * 1e-6, st.conductors[c.layer].thickness * 1e-6)
        r_m = st.r_per_m(c.layer, c.width)
        c_m = cn.total_cap(net) / length
        slew = min(v for k, v in figs["driver_slew"].items() if k.rsplit("_", 1)[0] == net)
        out[net] = dict(length=length, L=l_m, R=r_m, C=c_m, Z0=math.sqrt(l_m / c_m),
                        flight=length * math.sqrt(l_m * c_m), slew=slew,
                        omega_l_over_r=l_m / (r_m * slew))
    return out


def rlc_section(case, cn, ref, mod, kit=None):
    """An RLC case's lines and the ringing at each receiver pin, full net against model."""
    lines = line_figures(case, cn, ref, kit)
    out = ["## Inductance (RLC net)", "",
           "*INDUC: each run's partial self-inductance (Grover 1946; return current at "
           "infinity), no mutual inductance (SPEF has none).  OpenSTA drops *INDUC: it times "
           "the net with each inductor shorted (flow.sta_spef).  omega = 1 / (fastest 20-80% "
           "slew at the net's driver pin).  Ringing: the receiver pin past its rails while its "
           "net switches and the others are still.", "",
           "| net | run | L' (nH/mm) | R' (ohm/mm) | C' (fF/mm) | Z0 (ohm) | flight (ps) | "
           "slew (ps) | omega L'/R' | overshoot full / model (mV) | undershoot full / model "
           "(mV) |", "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for net, x in lines.items():
        rf, rm = ref["ringing"][net], mod["ringing"][net]
        out.append(f"| {net} | {x['length'] * 1e6:.0f} um | {x['L'] * 1e6:.3f} | "
                   f"{x['R'] * 1e-3:.2f} | {x['C'] * 1e12:.1f} | {x['Z0']:.0f} | "
                   f"{x['flight'] * 1e12:.1f} | {x['slew'] * 1e12:.0f} | "
                   f"{x['omega_l_over_r']:.2f} | {rf['overshoot'] * 1e3:.1f} / "
                   f"{rm['overshoot'] * 1e3:.1f} | {rf['undershoot'] * 1e3:.1f} / "
                   f"{rm['undershoot'] * 1e3:.1f} |")
    return out + [""]


def victim_run(layout):
    """Length of the victim's run (m), the horizontal wire of its route."""
    from .geometry import Wire
    (run,) = [w for w in layout.route("victim").path if isinstance(w, Wire) and w.horizontal]
    return run.length * 1e-6


def _ps(x):
    return f"{x * 1e12:+.0f}"


def skews_text(skews):
    return "(" + ", ".join(f"{s * 1e12:+.1f}" for s in skews) + ") ps"


def failures_text(w):
    """The common-skew ranges where a search met functional failures, and their kinds."""
    if not w["failures"]:
        return "none"
    parts = []
    for f in w["failures"]:
        a, b = f["first"], f["last"]
        span = f"{_ps(a)} ps" if a == b else f"{_ps(a)}..{_ps(b)} ps"
        parts.append(span)
    return ", ".join(parts) + " (" + "; ".join(w["failure_kinds"]) + ")"


def _finite(x):
    """JSON has no NaN: a figure the net could not give (a failed point) is null."""
    return None if math.isnan(x) else x


def worst_alignment(case, ref, worst_rows=None, kit=None):
    """The worst-case alignment of a searched case (full net), SI units."""
    kit = kit or _kit()
    c = cases.get(case)
    s = ref["search"]
    out = {"window": {e: list(s["window"][e]) for e in flow.EDGES},
           "window_reason": dict(s["window_reason"]),
           "glitch_half_width": s["glitch_half_width"], "delay": {}, "glitch": {}}
    for e in flow.EDGES:
        out["delay"][e] = {}
        for d in playback.DIRECTIONS:
            w = ref["worst"][e][d]
            out["delay"][e][d] = dict(
                skew0_delay=ref[e][d]["delay"], skew0_delta=ref[e]["delta"][d],
                delay=w["delay"], delta=w["delta"], wire_delay=w["wire_delay"],
                slew=w["slew"], skews=list(w["skews"]), points=w["evaluated"],
                runs=w["runs"], failures=w["failures"], failure_kinds=w["failure_kinds"],
                failures_text=failures_text(w))
    for g in playback.GLITCHES:
        w = ref["worst"][g]
        high = g == "glitch_high"
        function, effect = cells.glitch_effect(kit, c.receiver.cell, c.receiver.pin, high)
        out["glitch"][g] = dict(
            skew0_peak=ref[g]["peak"], peak=w["peak"], width=w["width"],
            skews=list(w["skews"]), points=w["evaluated"], runs=w["runs"],
            threshold=w["threshold"], functional=bool(w["crosses"]),
            pin_function=function, effect=effect if w["crosses"] else None)
    if worst_rows is not None:
        out["model_vs_net"] = {
            "ok": all(r[5] for r in worst_rows),
            "error_over_bound": max(abs(r[3]) / r[4] for r in worst_rows
                                    if not math.isnan(r[3])),
            "rows": [{"figure": r[0], "model": r[1], "net": _finite(r[2]),
                      "error": _finite(r[3]), "bound": r[4], "ok": r[5]}
                     for r in worst_rows]}
    return out


def summary(case, cn, red, ref, mod, rows, sta_rows, run_m, worst_rows=None, kit=None):
    """One case's figures, SI units, keys named for the figures.  With the alignment search
    (ref['worst']), the headline delta delay and glitch are the worst-case ones, skew 0 kept
    beside them."""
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
        "s0": red.s0, "q": red.q, "n": red.n, "period": c.period, "lead": c.lead,
        "settle": c.settle, "final": c.final,
        "quiet_state": ref["quiet_state"],
        "quiet_delay": {e: ref[e]["quiet"]["delay"] for e in flow.EDGES},
        "quiet_wire_delay": {e: ref[e]["quiet"]["wire_delay"] for e in flow.EDGES},
        "quiet_slew": {e: ref[e]["quiet"]["slew"] for e in flow.EDGES},
        "delta_delay_skew0": {e: dict(ref[e]["delta"]) for e in flow.EDGES},
        "glitch_skew0": {g: {k: ref[g][k] for k in ("peak", "width", "threshold", "crosses")}
                         for g in ("glitch_low", "glitch_high")},
        "delta_delay": ({e: {d: ref["worst"][e][d]["delta"] for d in playback.DIRECTIONS}
                         for e in flow.EDGES} if "worst" in ref else None),
        "glitch": ({g: {k: ref["worst"][g][k] for k in ("peak", "width", "threshold",
                                                         "crosses")}
                    for g in playback.GLITCHES} if "worst" in ref else None),
        "alignment": worst_alignment(case, ref, worst_rows, kit) if "worst" in ref else None,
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
        "worst_ok": None if worst_rows is None else all(r[5] for r in worst_rows),
    }


def cases_table(summaries, table_rows=None):
    """reports/cases.md: one row a case, then the worst-case alignment of each searched
    case and edge, the kit's tables against ngspice (every arc of every case) and the
    planted faults."""
    head = ("case", "victim driver -> receiver", "aggressor drivers", "layer, run",
            "coupling", "q, n", "quiet delay rise/fall", "worst model error at skew 0: delay, "
            "wire, slew, delta (ps), glitch peak (mV), width (ps)", "OpenSTA wire delay error "
            "rise/fall", "worst glitch low/high vs input threshold (skew 0)",
            "receiver crosses 50% more than once at skew 0")
    out = ["# The case set: full net against reduced model, OpenSTA against ngspice", "",
           f"ngspice 45, tt, transistor-level cells; {playback.QUIET_STATE} when quiet.  "
           "Model gates: "
           f"times {gates.PLAYBACK_DELAY.rel:.0%} or {gates.PLAYBACK_DELAY.abs * 1e12:g} ps, "
           f"glitch peak {gates.PLAYBACK_GLITCH.abs * 1e3:g} mV.  OpenSTA "
           f"({sta.DEFAULT_CALCULATOR}, coupling grounded): {gates.STA_WIRE_DELAY.rel:.0%} "
           f"or {gates.STA_WIRE_DELAY.abs * 1e12:g} ps.  Figures in SI: cases.json.  At skew "
           "0 every aggressor's driver-pin 50% crossing is on the quiet victim driver pin's; "
           "where the receiver pin crosses its 50% threshold more than once there, delay and "
           "slew are taken to its last crossing (the search below counts such points as "
           "functional failures).  Error histograms over every case and scenario: "
           "cases_errors.png.", "",
           "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for s in summaries:
        w = s["model_error"]
        aggs = ", ".join(a["driver"].split("_", 1)[1].replace("/", " ")
                         for a in s["aggressors"])
        sta_txt = " / ".join(f"{100 * s['sta_error'][e]:+.1f}%" for e in flow.EDGES)
        g_worst = s["glitch"] or s["glitch_skew0"]
        glitch = " / ".join(f"{g_worst[g]['peak'] * 1e3:+.0f} mV "
                            f"{'**crosses**' if g_worst[g]['crosses'] else 'below'} "
                            f"({s['glitch_skew0'][g]['peak'] * 1e3:+.0f})"
                            for g in playback.GLITCHES)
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
    searched = [s for s in summaries if s["alignment"]]
    if searched:
        out += ["", alignment_table(searched)]
    out += [""] + (tables_section(table_rows) if table_rows else []) + fault_list()
    return "\n".join(out).rstrip("\n") + "\n"


def alignment_table(summaries):
    """The worst-case alignment, a row per case and edge, and the worst glitches."""
    settings = (f"{alignment.Search().budget} runs a (case, edge, direction) and a "
                "glitch kind")
    out = ["## Worst-case aggressor alignment (full net)", "",
           "Skew: an aggressor's driver-pin 50% crossing minus the quiet victim driver pin's, "
           "one an aggressor.  The search (alignment.py, at most " + settings + ") takes the "
           "largest opposite-direction and the smallest same-direction stage delay (victim "
           "CLK 50% to receiver pin 50%) where the receiver pin crosses its threshold once; a "
           "point where it crosses more than once, or before the victim driver pin leaves its "
           "rail (the aggressors alone drove it across), is a functional failure, listed by "
           "its common-skew range, never a delay.  Window: from the victim driver pin leaving "
           "its rail less the aggressor glitch's decay to 10% of its peak, to the receiver "
           "pin's end "
           "of edge plus the aggressor driver pin's lead (each case's in cases.json).  "
           "Model against net: the reduced model's worst points against the full net played "
           "at the model's skews, and against the full net's own worst.", "",
           "| case | edge | quiet delay | same: skew 0 / worst delta, skews, runs | "
           "opposite: skew 0 / worst delta, skews, runs | functional failures (same; "
           "opposite) | model vs net |",
           "|---|---|---|---|---|---|---|"]
    for s in summaries:
        a = s["alignment"]
        mvn = a.get("model_vs_net")
        for e in flow.EDGES:
            cells_ = []
            for d in playback.DIRECTIONS:
                x = a["delay"][e][d]
                cells_.append(f"{x['skew0_delta'] * 1e12:+.1f} / **{x['delta'] * 1e12:+.1f}** "
                              f"ps at {skews_text(x['skews'])}, {x['points']} runs "
                              f"({x['runs']} for both edges)")
            fails = "; ".join(a["delay"][e][d]["failures_text"] for d in playback.DIRECTIONS)
            ok = "-" if mvn is None else (f"ok ({mvn['error_over_bound']:.2f} of bound)"
                                          if mvn["ok"] else "**MISS**")
            out.append(f"| {s['case']} | {e} | {s['quiet_delay'][e] * 1e12:.1f} ps | "
                       f"{cells_[0]} | {cells_[1]} | {fails} | {ok} |")
    out += ["", "| case | glitch | skew 0 peak | worst peak, width, relative skews, runs | "
            "vs input threshold | what the receiver pin does |", "|---|---|---|---|---|---|"]
    for s in summaries:
        for g in playback.GLITCHES:
            x = s["alignment"]["glitch"][g]
            out.append(f"| {s['case']} | {g} | {x['skew0_peak'] * 1e3:+.1f} mV | "
                       f"**{x['peak'] * 1e3:+.1f} mV**, {x['width'] * 1e12:.0f} ps, "
                       f"{skews_text(x['skews'])}, {x['points']} | "
                       f"{'**functional glitch**, crosses' if x['functional'] else 'below'} "
                       f"{x['threshold'] * 1e3:.0f} mV | {x['pin_function']}"
                       f"{': ' + x['effect'] if x['effect'] else ''} |")
    return "\n".join(out)


def paths_section(case, st, path_rows, entry_rows, absolute_rows, slacks, kit_rows):
    """Crosstalk in timing: OpenSTA with the kit's SDF against the whole path in ngspice."""
    from . import paths
    c = paths.capture(case)
    lines = [
        "## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path",
        "",
        f"The SDF ({case}.sdf beside this report) adds the reduced model's worst-case "
        "crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q "
        "(the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change "
        "of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction "
        "delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's "
        "whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output "
        "load), quiet and at the model's worst skews.  Arrivals from the launching clock "
        "edge; OpenSTA's quiet rows are without the SDF.  Gate "
        f"{gates.TIMED_PATH.rel:.0%} (the specification's, over whole timed paths).",
        "",
        table(path_rows, ("path", "OpenSTA", "ngspice", "error", "bound", "ok")),
        "",
    ]
    if c:
        lines += [f"The receiver pin clocks its cell: the victim net is a generated clock "
                  f"(divide by 2 at the victim driver pin, propagated) so that OpenSTA goes on "
                  f"through it to {st['q_pin']}, which the victim's {c[0]} moves ({c[1]}).  "
                  "SDF carries no slew, so OpenSTA would time the receiving cell with its "
                  "quiet slew at the pin; the move crosstalk makes there (the model's "
                  "whole-path runs: pin to Q against quiet) goes as INCREMENT IOPATH on the "
                  "receiving cell, for that Q edge (the other left without an entry).", ""]
    lines += ["Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus "
              "without) against the same share of the stage delta in the ngspice runs:", "",
              table(entry_rows + absolute_rows,
                    ("entry", "OpenSTA", "ngspice", "error", "bound", "ok")), "",
              f"OpenSTA with the kit's quiet delays in place of its own ({case}_quiet.sdf, "
              "the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell "
              "delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay "
              "calculation (the shipped Liberty) is taken out.  Gate "
              f"{gates.SDF_PATH.rel:.1%} or {gates.SDF_PATH.abs * 1e12:g} ps.", "",
              table(kit_rows, ("path", "OpenSTA", "ngspice", "error", "bound", "ok")), ""]
    if slacks:
        lines += ["Slack at the receiver pin (OpenSTA; the check's own time as in the quiet "
                  "path, the SDF moves the arrival only):", "",
                  "| check | edge | quiet | with crosstalk | change |", "|---|---|---|---|---|"]
        for (kind, rf), (q, s) in sorted(slacks.items()):
            lines.append(f"| {kind} | {rf} | {q * 1e12:.2f} ps | {s * 1e12:.2f} ps | "
                         f"{(s - q) * 1e12:+.2f} ps |")
        lines.append("")
    return lines


def paths_summary(case, st, path_rows, entry_rows, absolute_rows, slacks, kit_rows):
    """The same figures for cases.json, SI units."""
    entry_rows = entry_rows + absolute_rows
    return {
        "arrivals_with_kit_quiet_delays": [
            {"path": n, "opensta": s, "ngspice": r, "error": e / r if r else None, "ok": ok}
            for n, s, r, e, _, ok, _ in kit_rows],
        "sdf_path_ok": all(r[5] for r in kit_rows),
        "receiver_pin": st["receiver_pin"], "q_pin": st["q_pin"],
        "arrivals": [{"path": n, "opensta": s, "ngspice": r, "error": e / r if r else None,
                      "ok": ok} for n, s, r, e, _, ok, _ in path_rows],
        "sdf_entries": [{"entry": n, "opensta": s, "ngspice": r, "error": e, "ok": ok}
                        for n, s, r, e, _, ok, _ in entry_rows],
        "slack": [{"check": k, "edge": rf, "quiet": q, "crosstalk": s, "change": s - q}
                  for (k, rf), (q, s) in sorted(slacks.items())],
        "paths_ok": all(r[5] for r in path_rows),
        "sdf_ok": all(r[5] for r in entry_rows),
    }


def paths_table(results):
    """reports/paths.md: per case and receiver pin, quiet / min / max arrivals, OpenSTA with
    the kit's SDF against ngspice, and the slack changes.  results: [(case, summary)]."""
    out = ["# Whole timed paths: OpenSTA with the kit's SDF against ngspice", "",
           "Launch clock -> victim driver CLK -> Q -> receiver pin (and on through the "
           "receiving flop or latch to its Q where the pin clocks it).  OpenSTA 3.1 reads the "
           "shipped Liberty, the case's Verilog, SDC and SPEF, then the kit's SDF (INCREMENT "
           "IOPATH on the victim driver, INTERCONNECT on the wire; min = worst same-direction, "
           "max = worst opposite-direction crosstalk of the reduced model) with no Warning or "
           "Error line.  ngspice: the independent simulation's whole-path runs at transistor "
           "level (full net), quiet and at the model's worst skews.  Errors relative to "
           f"ngspice; gate {gates.TIMED_PATH.rel:.0%}.", "",
           "| case | path | quiet OpenSTA / ngspice | min OpenSTA / ngspice | max OpenSTA / "
           "ngspice | errors quiet, min, max | ok |", "|---|---|---|---|---|---|---|"]
    for case, s in results:
        by = {}
        for a in s["arrivals"]:
            name, kind = a["path"].rsplit(" arrival", 1)[0], None
            for k in ("quiet max", "quiet min", "min", "max"):
                if name.endswith(" " + k):
                    name, kind = name[: -len(k) - 1], k
                    break
            by.setdefault(name, {})[kind] = a
        for name, k in by.items():
            q, lo, hi = k["quiet max"], k["min"], k["max"]
            ok = all(x["ok"] for x in k.values())
            out.append(
                f"| {case} | {name} | {q['opensta'] * 1e12:.1f} / {q['ngspice'] * 1e12:.1f} | "
                f"{lo['opensta'] * 1e12:.1f} / {lo['ngspice'] * 1e12:.1f} | "
                f"{hi['opensta'] * 1e12:.1f} / {hi['ngspice'] * 1e12:.1f} | "
                f"{100 * q['error']:+.1f}%, {100 * lo['error']:+.1f}%, {100 * hi['error']:+.1f}% "
                f"| {'yes' if ok else '**NO**'} |")
    out += ["", "Slack change at the receiver pin's checks (OpenSTA, with the SDF against "
            "without; a negative change is lost slack):", "",
            "| case | receiver pin | check, edge: quiet slack -> with crosstalk (change) |",
            "|---|---|---|"]
    for case, s in results:
        if s["slack"]:
            out.append(f"| {case} | {s['receiver_pin']} | " + "; ".join(
                f"{x['check']} {x['edge']}: {x['quiet'] * 1e12:.1f} -> "
                f"{x['crosstalk'] * 1e12:.1f} ps ({x['change'] * 1e12:+.1f})"
                for x in s["slack"]) + " |")
    kit = max((abs(a["error"]), case, a["path"]) for case, s in results
              for a in s["arrivals_with_kit_quiet_delays"]) if results else None
    if kit:
        out += ["", f"With the kit's quiet delays in place of OpenSTA's (the ABSOLUTE SDF, "
                f"then the crosstalk SDF on top) every arrival is within "
                f"{100 * kit[0]:.2f}% of ngspice ({kit[1]}, {kit[2]}): the errors above are "
                "OpenSTA's own quiet delay calculation with the shipped Liberty."]
    worst = max((abs(e["error"]), case, e["entry"]) for case, s in results
                for e in s["sdf_entries"]) if results else None
    if worst:
        out += ["", f"SDF entries as OpenSTA annotates them against the ngspice runs: "
                f"largest error {worst[0] * 1e12:.2f} ps ({worst[1]}, {worst[2]}); gate "
                f"{gates.SDF_ENTRY.rel:.0%} or {gates.SDF_ENTRY.abs * 1e12:g} ps."]
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- the main job's verdict
def missed(case, rows, sta_rows, worst_rows, signs_ref, signs_mod, path_summary):
    """(case, gate, detail) of each gate a finished case missed: the first figure it missed
    on and how many."""
    out = []

    def gate(name, bad, what):
        if bad:
            out.append((case, name, f"{len(bad)} figure(s), first {what(bad[0])}"))

    def fig(r):
        return f"{r[0]}: {_v(r[0], r[1])} against {_v(r[0], r[2])} (bound {_v(r[0], r[4])})"

    gate("model against full net", [r for r in rows if not r[5]], fig)
    gate("OpenSTA wire delay", [r for r in sta_rows if not r[5]], fig)
    gate("worst case", [r for r in worst_rows or () if not r[5]], fig)
    gate("crosstalk signs", [k for k, v in {**{f"full net {k}": v for k, v in
                                                signs_ref.items()},
                                             **{f"model {k}": v for k, v in
                                                signs_mod.items()}}.items() if not v], str)
    if path_summary is not None:
        def arr(a):
            return (f"{a['path']}: OpenSTA {a['opensta'] * 1e12:.1f} ps against ngspice "
                    f"{a['ngspice'] * 1e12:.1f} ps ({a['error']:+.2%})")
        gate("whole timed path", [a for a in path_summary["arrivals"] if not a["ok"]], arr)
        gate("SDF entries against ngspice",
             [a for a in path_summary["sdf_entries"] if not a["ok"]], lambda a: a["entry"])
        gate("timed path with the kit's quiet delays",
             [a for a in path_summary["arrivals_with_kit_quiet_delays"] if not a["ok"]], arr)
    return out


def unmet_rows(path):
    """[(row id, figure text, measured text)] of UNMET.md's table; [] where there is
    none."""
    try:
        text = path.read_text()
    except OSError:
        return []
    out = []
    for line in text.splitlines():
        cells_ = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cells_) >= 3 and cells_[0] not in ("#", "") \
                and not set(cells_[0]) <= set("-"):
            out.append((cells_[0], cells_[1], cells_[2]))
    return out


# The words an UNMET.md row uses for each gate the verdict names.
UNMET_WORDS = {"whole timed path": "timed path", "OpenSTA wire delay": "OpenSTA",
               "worst case": "worst-alignment", "model against full net": "playback"}


def unmet_row(rows, case, gate):
    """The id of the UNMET.md row that stands for `gate` missed on `case`, or None: the
    first row whose figure has the gate's word and names the case (or whose measured value
    does, where the figure names none)."""
    word = UNMET_WORDS.get(gate)
    if not word or not case:
        return None
    mine = [(rid, fig, val) for rid, fig, val in rows if word.lower() in fig.lower()]
    for rid, fig, _ in mine:
        if re.search(rf"\b{re.escape(case)}\b", fig):
            return rid
    for rid, fig, val in mine:
        if re.search(rf"\b{re.escape(case)}\b", val):
            return rid
    return None


def partial(stage, error, nets_by_case):
    """The report of a job stopped at a failed run: that run's folder and ngspice's message,
    then, per case and net, what was measured before it (skew-0 figures where that round
    finished; the search's points so far, with the best of each).  nets_by_case: [(case,
    {net label: figures as measured}, [finished run folders])]."""
    folder = getattr(error, "folder", None)
    why = getattr(error, "why", None) or str(error)
    lines = ["# PARTIAL: the job stopped at a failed run", "",
             f"Stage: {stage}.  Failed run: `{folder if folder is not None else '?'}`.", "",
             f"ngspice: {why}", "",
             "No figure below is a case's result: the job ended here, and nothing was "
             "compared, searched to the end or gated.  The previous full reports, where "
             "there are any, are left as they were.", ""]
    for case, nets_, finished in nets_by_case:
        lines += [f"## {case}", "", f"{len(finished)} runs finished in this job.", ""]
        for label, figs in nets_.items():
            lines += [f"### {label}", ""] + partial_figures(figs) + [""]
    return "\n".join(lines)


def partial_figures(figs):
    """Lines of what one net had measured: skew-0 figures, then the search so far."""
    if not figs or "rise" not in figs:
        return ["Nothing measured yet (the quiet and calibration runs had not finished)."]
    out = ["| edge | scenario | delay | wire delay | slew |", "|---|---|---|---|---|"]
    for e in flow.EDGES:
        for s in flow.SCENARIOS:
            f = figs[e].get(s)
            if f is None or f.get("delay") is None:
                continue
            out.append(f"| {e} | {s} | {_t(f['delay'])} | {_t(f['wire_delay'])} | "
                       f"{_t(f['slew'])} |")
    for g in playback.GLITCHES:
        if g in figs:
            out.append(f"\n{g} at skew 0: peak {figs[g]['peak'] * 1e3:.2f} mV, width "
                       f"{_t(figs[g]['width'])}.")
    searched = figs.get("searched")
    if searched:
        out += ["", "The search so far (each search's best valid point is the largest "
                    "opposite-direction delay, the smallest same-direction delay, the "
                    "largest glitch |peak|):", "",
                "| search | points | best so far | at skews |", "|---|---|---|---|"]
        for key, pts in searched.items():
            best = search_best(key, pts)
            name = " ".join(key[::-1]) if len(key) == 2 else key[0]
            out.append(f"| {name} | {len(pts)} | "
                       + (f"{best[1]} | {skews_text(best[0])} |" if best
                          else "none valid | - |"))
    return out


def search_best(key, points):
    """(skews, text) of the best valid point of a search so far, or None: the largest
    delay (opposite), the smallest (same), the largest |peak| (a glitch)."""
    if len(key) == 2:
        valid = [(x, f["delay"]) for x, f in points.items()
                 if f.get("failure") is None and f.get("delay") is not None]
        if not valid:
            return None
        pick = max if key[0] == "opposite" else min
        x, v = pick(valid, key=lambda p: p[1])
        return x, _t(v)
    valid = [(x, f["peak"]) for x, f in points.items() if f.get("peak") is not None]
    if not valid:
        return None
    x, v = max(valid, key=lambda p: abs(p[1]))
    return x, f"{v * 1e3:.2f} mV"


def _t(x):
    return f"{x * 1e12:.2f} ps"
