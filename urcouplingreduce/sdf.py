"""SDF (OVI Standard Delay Format 3.0) of a case's crosstalk: what the coupling adds to the
victim's stage, as INCREMENT entries OpenSTA adds to its own delay calculation.

The stage is the victim driver's CLK -> Q arc and the wire from its Q to the receiver pin;
playback measures both at the worst alignments the search found.  Each edge's stage delta
(worst delay minus quiet delay, CLK 50% to receiver pin 50%) is split where it happens:

  IOPATH (posedge CLK) Q        the change of the driver pin's crossing (CLK -> Q), because
                                the driver's output sees the coupled aggressors: its own
                                arc is slowed or sped up, whatever the wire does after it
  INTERCONNECT Q -> receiver    the change of the wire delay (driver pin -> receiver pin)

so the two add up to the stage delta exactly and OpenSTA's arrival at each pin moves by what
playback measured there.  Where the receiver pin clocks its cell (a flop's CLK, a latch's
GATE_N) the path goes on to that cell's Q, and crosstalk moves that arc too: it leaves a
different slew at the pin (sharper where the aggressors switch with the victim), and SDF
carries no slew, so OpenSTA would time the receiving cell with its quiet one.  That move,
measured in the kit's whole-path runs of the model (playback.path_runs: CLK to the
receiving cell's Q, less CLK to its pin, against the quiet run), goes as

  IOPATH (posedge CLK) Q        on the receiving cell, for the Q edge the victim's edge
                                makes there (the other slot left empty: not measured)
  Each entry is (rise) (fall), named by the transition at the arc's
end (the victim's rise: Q rises, the receiver pin rises); each triple is (min::max): min =
the worst same-direction delta (aggressors switching with the victim speed it up), max =
the worst opposite-direction delta.  OpenSTA reads the first slot for min analysis and the
third for max and ignores the typ slot, so it is left empty.

Units are converted here only: seconds inside, the Liberty header's time_unit as the SDF
TIMESCALE in the file.
"""
import math
import re
from pathlib import Path

from . import cells, liberty
from .kit import kit as _kit

EDGES = ("rise", "fall")
DIRECTIONS = ("same", "opposite")        # the min and the max slot
ARCS = ("iopath", "interconnect")
RECEIVER = "receiver_iopath"
DESIGN = "coupled"                       # the Verilog top OpenSTA links (sta.TOP)
DECIMALS = 6                             # in the TIMESCALE unit: 1 fs at 1 ns
# Planted faults the writer knows (tests/test_sdf.py plants them, one at a time): each is
# caught by the entry's value as OpenSTA annotates it against the independent simulation.
FAULTS = {
    "sdf_factor_2": "every increment written at twice its value",
    "sdf_edge_swapped": "the rise and fall slots of every entry swapped",
    "sdf_min_max_swapped": "the min and max slots of every entry swapped (the same-direction "
                           "delta written for max analysis)",
}


class SdfError(ValueError):
    pass


def increments(case, figs, path=None):
    """{(arc, edge): (min, max)} in seconds from a searched net's figures (playback's result
    with 'worst'): the IOPATH and INTERCONNECT shares of each edge's worst same- and
    opposite-direction stage delta; with `path` (playback.path_runs' result for the same
    net at the same skews), (RECEIVER, Q's edge): the receiving cell's CLK -> Q change.  A
    case whose search found no valid worst point on an edge and direction (every skew a
    functional failure) is an error naming both."""
    if "worst" not in figs:
        raise SdfError(f"case {case}: no worst-case alignment searched; the SDF needs one")
    out = {}
    if path is not None:
        out.update(_receiver(case, path))
    for e in EDGES:
        q = figs[e]["quiet"]
        q_iopath = q["delay"] - q["wire_delay"]
        slots = {}
        for d in DIRECTIONS:
            w = figs["worst"].get(e, {}).get(d)
            if w is None or w.get("failure") is not None \
                    or not all(math.isfinite(w.get(k, math.nan)) for k in ("delay", "wire_delay")):
                raise SdfError(f"case {case}: {e} {d}: no valid worst point (every skew the "
                               f"search tried is a functional failure)")
            slots[d] = {"iopath": w["delay"] - w["wire_delay"] - q_iopath,
                        "interconnect": w["wire_delay"] - q["wire_delay"]}
        for a in ARCS:
            out[(a, e)] = (slots["same"][a], slots["opposite"][a])
    return out


def _receiver(case, path):
    found = [(e, k) for e in EDGES for k in DIRECTIONS + ("quiet",)
             if "q_delay" in path[k][e]]
    edges = {e for e, _ in found}
    if len(edges) != 1 or len(found) != 3:
        raise SdfError(f"case {case}: the whole-path runs measure the receiving cell's Q on "
                       f"{sorted(found)}; one edge, quiet and both directions, expected")
    e = edges.pop()
    stage = {k: path[k][e]["q_delay"] - path[k][e]["delay"] for k in DIRECTIONS + ("quiet",)}
    return {(RECEIVER, path["quiet"][e]["q_edge"]):
            (stage["same"] - stage["quiet"], stage["opposite"] - stage["quiet"])}


def timescale(seconds):
    """SDF TIMESCALE text of a time unit: 1, 10 or 100 of s, ms, us, ns, ps, fs."""
    for unit, scale in (("s", 1.0), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12),
                        ("fs", 1e-15)):
        for n in (1, 10, 100):
            if math.isclose(seconds, n * scale, rel_tol=1e-9):
                return f"{n}{unit}", n * scale
    raise SdfError(f"time unit {seconds:g} s has no SDF TIMESCALE (1, 10 or 100 of s..fs)")


def _triple(lo, hi, unit):
    return f"({lo / unit:.{DECIMALS}f}::{hi / unit:.{DECIMALS}f})"


def text(case, roles, inc, kit=None, faults=(), kind="INCREMENT"):
    """The SDF text of one case: `inc` as `increments` returns it; `roles` the case's
    (victim first).  A slot `inc` lacks is written empty: no annotation.  kind 'ABSOLUTE':
    `inc` holds delays (`quiet`), not increments."""
    bad = set(faults) - set(FAULTS)
    if bad:
        raise ValueError(f"unknown SDF fault(s) {sorted(bad)}; known: {sorted(FAULTS)}")
    kit = kit or _kit()
    h = liberty.header(kit.liberty)
    ts, unit = timescale(h.time_unit)
    _, (di, dc, dp), (ri, rc, rp) = roles[0]
    clock = cells.pin_of(kit, dc, "clock")

    def slots(arc):
        v = {e: inc[(arc, e)] for e in EDGES if (arc, e) in inc}
        if "sdf_factor_2" in faults:
            v = {e: (2 * lo, 2 * hi) for e, (lo, hi) in v.items()}
        if "sdf_min_max_swapped" in faults:
            v = {e: (hi, lo) for e, (lo, hi) in v.items()}
        order = EDGES[::-1] if "sdf_edge_swapped" in faults else EDGES
        return " ".join(_triple(*v[e], unit) if e in v else "()" for e in order)

    receiver = []
    if any(a == RECEIVER for a, _ in inc):
        cap = cells.capture(kit, roles)
        if cap is None:
            raise SdfError(f"case {case}: {rc}/{rp} clocks nothing; no receiving-cell IOPATH")
        q, victim_edge, _ = cap
        edge = "posedge" if victim_edge == "rise" else "negedge"
        receiver = [
            " (CELL",
            f'  (CELLTYPE "{rc}")',
            f"  (INSTANCE {ri})",
            "  (DELAY",
            f"   ({kind}",
            f"    (IOPATH ({edge} {rp}) {q} {slots(RECEIVER)})",
            "   )",
            "  )",
            " )"]

    return "\n".join([
        "(DELAYFILE",
        ' (SDFVERSION "3.0")',
        f' (DESIGN "{DESIGN}")',
        f' (VENDOR "urcouplingreduce")',
        f' (PROGRAM "urcouplingreduce.sdf")',
        f' (VERSION "0.1")',
        " (DIVIDER /)",
        f" (VOLTAGE {h.nom_voltage:g}::{h.nom_voltage:g})",
        f" (TEMPERATURE {h.nom_temperature:g}::{h.nom_temperature:g})",
        f" (TIMESCALE {ts})",
        *([f" // case {case}: crosstalk at the worst alignments (min: same direction, max:",
           " // opposite direction), added to the quiet delays OpenSTA computes"]
          if kind == "INCREMENT" else
          [f" // case {case}: the quiet delays the kit measures (aggressors still), in place",
           " // of those OpenSTA computes"]),
        " (CELL",
        f'  (CELLTYPE "{dc}")',
        f"  (INSTANCE {di})",
        "  (DELAY",
        f"   ({kind}",
        f"    (IOPATH (posedge {clock}) {dp} {slots('iopath')})",
        "   )",
        "  )",
        " )",
        " (CELL",
        f'  (CELLTYPE "{DESIGN}")',
        "  (INSTANCE)",
        "  (DELAY",
        f"   ({kind}",
        f"    (INTERCONNECT {di}/{dp} {ri}/{rp} {slots('interconnect')})",
        "   )",
        "  )",
        " )",
        *receiver,
        ")",
        ""])


def quiet(case, figs, path=None):
    """{(arc, edge): (d, d)}: the quiet delays of the same arcs as `increments`, as the kit
    measures them (aggressors still): the victim driver's CLK -> Q at its driver pin, the
    wire delay, and with `path` the receiving cell's pin -> Q on the edge it measures."""
    out = {}
    for e in EDGES:
        q = figs[e]["quiet"]
        out[("iopath", e)] = (q["delay"] - q["wire_delay"],) * 2
        out[("interconnect", e)] = (q["wire_delay"],) * 2
    if path is not None:
        e = next(e for e in EDGES if "q_delay" in path["quiet"][e])
        q = path["quiet"][e]
        out[(RECEIVER, q["q_edge"])] = (q["q_delay"] - q["delay"],) * 2
    return out


def write(case, roles, figs, path, kit=None, faults=(), path_runs=None, absolute=False):
    """Write the case's SDF to `path` (whole or not at all); return the path.  path_runs:
    the kit's whole-path runs of the same net (see `increments`).  absolute: the ABSOLUTE
    variant, the quiet delays the kit measures (`quiet`)."""
    if absolute:
        body = text(case, roles, quiet(case, figs, path_runs), kit, faults, "ABSOLUTE")
    else:
        body = text(case, roles, increments(case, figs, path_runs), kit, faults)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".part")
    tmp.write_text(body)
    tmp.replace(path)
    return path


# --- reading back ---------------------------------------------------------------------------
_TOKEN = re.compile(r'\s+|//[^\n]*|"[^"]*"|[()]|[^\s()"]+')


def _parse(src, path):
    """Nested lists of (token, line) from SDF text; errors name the file and line."""
    stack, line = [[]], 1
    for m in _TOKEN.finditer(src):
        tok = m.group()
        if tok == "(":
            stack.append([])
        elif tok == ")":
            if len(stack) == 1:
                raise SdfError(f"{path}:{line}: ')' with no '(' open")
            done = stack.pop()
            stack[-1].append(done)
        elif not tok.isspace() and not tok.startswith("//"):
            stack[-1].append((tok, line))
        line += tok.count("\n")
    if len(stack) != 1:
        raise SdfError(f"{path}:{line}: {len(stack) - 1} '(' left open at the end")
    return stack[0]


def _word(x):
    return x[0] if isinstance(x, tuple) else None


def _value(group, unit, path):
    """A (min:typ:max) or (v) delay value in seconds: (min, typ, max), None where empty."""
    toks = [t for t in group if isinstance(t, tuple)]
    line = toks[0][1] if toks else "?"
    if len(toks) > 1 or len(toks) != len(group):
        raise SdfError(f"{path}:{line}: a delay value is one (min:typ:max) triple")
    if not toks:
        return (None, None, None)
    parts = toks[0][0].split(":")
    if len(parts) == 1:
        parts *= 3
    if len(parts) != 3:
        raise SdfError(f"{path}:{line}: {toks[0][0]!r} is not min:typ:max")
    try:
        return tuple(float(p) * unit if p else None for p in parts)
    except ValueError:
        raise SdfError(f"{path}:{line}: {toks[0][0]!r} is not a number triple") from None


def read(path):
    """The delay entries of an SDF file: {(kind, arc, from, to): {'rise': (min, typ, max),
    'fall': ...}} in seconds, kind 'INCREMENT' or 'ABSOLUTE', arc 'IOPATH' (from, to named
    instance/pin, the from pin with its edge, e.g. 'u_vdrv/posedge CLK') or
    'INTERCONNECT'.  Reads the kit's own subset of SDF 3.0: one-value or two-value (rise,
    fall) entries."""
    path = Path(path)
    top = _parse(path.read_text(), path)
    if len(top) != 1 or not top[0] or _word(top[0][0]) != "DELAYFILE":
        raise SdfError(f"{path}:1: not one (DELAYFILE ...)")
    unit, out = 1e-9, {}          # SDF's default TIMESCALE is 1ns
    for g in top[0][1:]:
        if not isinstance(g, list) or not g:
            continue
        key = _word(g[0])
        if key == "TIMESCALE":
            ts = "".join(t[0] for t in g[1:] if isinstance(t, tuple))
            m = re.fullmatch(r"(1|10|100)(\.0*)?\s*(s|ms|us|ns|ps|fs)", ts)
            if not m:
                raise SdfError(f"{path}:{g[0][1]}: TIMESCALE {ts!r}")
            unit = int(m.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9,
                                      "ps": 1e-12, "fs": 1e-15}[m.group(3)]
        elif key == "CELL":
            inst = ""
            for c in g[1:]:
                if isinstance(c, list) and c and _word(c[0]) == "INSTANCE":
                    inst = c[1][0] if len(c) > 1 else ""
            for c in g[1:]:
                if isinstance(c, list) and c and _word(c[0]) == "DELAY":
                    for kind in c[1:]:
                        _entries(kind, inst, unit, path, out)
    return out


def _entries(kind_group, inst, unit, path, out):
    kind, line = kind_group[0]
    if kind not in ("INCREMENT", "ABSOLUTE"):
        raise SdfError(f"{path}:{line}: {kind} delays are not read (INCREMENT, ABSOLUTE)")
    for e in kind_group[1:]:
        arc, line = e[0]
        if arc == "IOPATH":
            src = e[1]
            src = " ".join(t[0] for t in src) if isinstance(src, list) else src[0]
            ends, values = (f"{inst}/{src}", f"{inst}/{e[2][0]}"), e[3:]
        elif arc == "INTERCONNECT":
            ends, values = (e[1][0], e[2][0]), e[3:]
        else:
            raise SdfError(f"{path}:{line}: {arc} entries are not read (IOPATH, INTERCONNECT)")
        if not 1 <= len(values) <= 2 or not all(isinstance(v, list) for v in values):
            raise SdfError(f"{path}:{line}: {arc} needs one or two delay values (rise, fall)")
        v = [_value(x, unit, path) for x in values]
        out[(kind, arc) + ends] = {"rise": v[0], "fall": v[-1]}
