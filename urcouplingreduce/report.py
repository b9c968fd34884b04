"""A short Markdown report of one case: the figures, full against reduced, and their gates."""
from . import flow, gates, sta


def _v(name, x):
    """Glitch peaks in mV, everything else (times) in ps."""
    return f"{x * 1e3:.2f} mV" if "peak" in name else f"{x * 1e12:.2f} ps"


def table(rows, head=("figure", "model", "reference", "error", "bound", "ok")):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name, m, r, err, bound, ok, _ in rows:
        out.append(f"| {name} | {_v(name, m)} | {_v(name, r)} | {_v(name, err)} | "
                   f"{_v(name, bound)} | {'yes' if ok else '**NO**'} |")
    return "\n".join(out)


def render(case, cn, red, ref, mod, rows, sta_rows, seconds):
    ccv = cn.coupling_cap("victim", "agg1") + cn.coupling_cap("victim", "agg2")
    lines = [
        f"# {case}: crosstalk, full net against reduced model",
        "",
        f"Victim: {cn.nets['victim'].driver.node} ({cn.nets['victim'].driver.cell}) -> "
        f"{cn.nets['victim'].receiver.node}; wire R {cn.wire_resistance('victim'):.1f} ohm, "
        f"total C {cn.total_cap('victim') * 1e15:.1f} fF of which coupling "
        f"{ccv * 1e15:.1f} fF ({100 * ccv / cn.total_cap('victim'):.0f}%).",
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
