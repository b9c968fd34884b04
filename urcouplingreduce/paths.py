"""Crosstalk in timing: the kit's SDF read by OpenSTA, against whole timed paths in ngspice.

For a searched case:

  1. the SDF (sdf.py) from the reduced model's worst alignments: what the coupling adds to
     the victim driver's CLK -> Q (IOPATH) and to the wire (INTERCONNECT), min = the worst
     same-direction delta, max = the worst opposite-direction one;
  2. OpenSTA (sta.paths, tcl/sta_path.tcl) on the case's design, SDC and SPEF: the arrival
     at the receiver pin (and through a receiving flop or latch to its Q) and the check
     slacks there, quiet and then with the SDF;
  3. the reference: the independent simulation path (independent.py, its own deck, reader
     and measurements) on the full net with the receiving cell live (its Q switches), quiet
     and at the model's worst same- and opposite-direction skews: one transistor-level run
     of the whole path each.

OpenSTA's quiet arrival is compared with the quiet run, its min arrival with the SDF with
the same-direction run and its max with the opposite-direction one, each within the
specification's 10% over whole timed paths.  Each SDF entry, as OpenSTA annotates it (its
arc delay with the SDF minus without), is compared with the same runs' share of the stage
delta (the driver pin's crossing for IOPATH, the wire delay for INTERCONNECT).
"""
import math
from pathlib import Path

from . import cases, cells, flow, gates, independent, liberty, sdf, sta
from .kit import kit

EDGES = ("rise", "fall")
SLOT = {"min": "same", "max": "opposite"}          # SDF slot -> the run it comes from


def reference_item(case, model_figs, workdir):
    """independent.play_many's item for a case's whole-path runs: the full net, receiving
    cell live, quiet and at the model's worst skews (aggressors placed from its own
    calibration run, as the kit places them)."""
    return dict(case_name=case, workdir=Path(workdir), skews=flow.worst_skews(model_figs)[0],
                corrections=0, live=True, zero=False,
                tstep=min(independent.TSTEP, cases.get(case).tstep))


def write_sdf(case, model_figs, path, faults=(), path_runs=None):
    """The case's SDF from the model's searched figures (and its whole-path runs, where the
    receiver pin clocks its cell: playback.path_runs)."""
    return sdf.write(case, cases.get(case).roles(), model_figs, path, faults=faults,
                     path_runs=path_runs)


def write_quiet_sdf(case, model_figs, path, path_runs=None):
    """The ABSOLUTE variant: the quiet delays the kit measures on its model, the same arcs
    (sdf.quiet)."""
    return sdf.write(case, cases.get(case).roles(), model_figs, path, path_runs=path_runs,
                     absolute=True)


def timing(case, sdf_path, workdir, absolute=None):
    """OpenSTA's victim path of a case, quiet and with `sdf_path` (sta.paths); with
    `absolute` (write_quiet_sdf's file) also with the kit's quiet delays in place of its
    own, then `sdf_path` on top.  An RLC net is timed with its inductors shorted
    (flow.sta_spef), every driver annotated."""
    return sta.paths(flow.sta_spef(case, workdir), sdf_path, Path(workdir) / "path",
                     cases.get(case).roles(), absolute=absolute)


def _ref_delay(ref, edge, kind, figure):
    """ngspice's figure of an edge: quiet, or at the worst skews of min's or max's run."""
    f = ref[edge]["quiet"] if kind == "quiet" else ref["worst"][edge][SLOT[kind]]
    return f.get(figure, math.nan)


def sta_arrival(st, tag, pin, rf, clock_edge=None):
    """(min, max) of OpenSTA's arrival at a pin for a transition, from the one clock edge
    that has it (or the given one)."""
    found = {k: v for k, v in st["arrival"][tag].get(pin, {}).items()
             if k[0] == rf and clock_edge in (None, k[1])}
    if len(found) != 1:
        raise sta.StaError(f"OpenSTA: {len(found)} {rf} arrivals at {pin} ({tag}); expected "
                           f"one: {sorted(found)}")
    return next(iter(found.values()))


def capture(case):
    """(victim edge, Q's direction) where the path goes on to the receiving cell's Q, or
    None (cells.capture)."""
    c = cells.capture(kit(), cases.get(case).roles())
    return c[1:] if c else None


def arrivals(case, st, ref, tags=("quiet", "sdf")):
    """Rows (path, kind, OpenSTA, ngspice) of every arrival the case has: at the receiver
    pin on each victim edge, and at the receiving cell's Q on the edge that changes it;
    kind 'quiet' (OpenSTA without the SDF: its max, and min where it differs), 'min'
    (with the SDF, against the same-direction run) and 'max' (against the opposite one).
    tags: OpenSTA's stages for quiet and for crosstalk (('absolute', 'kit'): with the
    kit's quiet delays in place of OpenSTA's)."""
    out = []
    pin = st["receiver_pin"]
    ends = [(pin, e, e, None, "delay") for e in EDGES]
    cap = capture(case)
    if cap is not None:
        if st["q_pin"] is None:
            raise sta.StaError(f"case {case}: OpenSTA reports no path on through {pin}")
        edge, q_rf = cap
        ends.append((st["q_pin"], edge, q_rf, "^" if edge == "rise" else "v", "q_delay"))
    for p, edge, rf, clock_edge, figure in ends:
        name = f"{p} {rf}" + (f" (victim {edge})" if p != pin else "")
        q_lo, q_hi = sta_arrival(st, tags[0], p, rf, clock_edge)
        s_lo, s_hi = sta_arrival(st, tags[1], p, rf, clock_edge)
        quiet = _ref_delay(ref, edge, "quiet", figure)
        out += [(name, "quiet max", q_hi, quiet), (name, "quiet min", q_lo, quiet),
                (name, "min", s_lo, _ref_delay(ref, edge, "min", figure)),
                (name, "max", s_hi, _ref_delay(ref, edge, "max", figure))]
    return out


def path_rows(case, st, ref, gate=gates.TIMED_PATH, tags=("quiet", "sdf")):
    """Rows (figure, OpenSTA, ngspice, error, bound, ok, gate) of the timed-path gate."""
    return [(f"{name} {kind} arrival", s, r, s - r, gate.bound(r), gate.ok(s, r), gate)
            for name, kind, s, r in arrivals(case, st, ref, tags)]


KIT_TAGS = ("absolute", "kit")


def annotated(st):
    """{(arc, edge, min|max): OpenSTA's arc delay with the SDF minus without}: each SDF
    entry as OpenSTA applied it.  arc 'iopath' (the driver's CLK rise -> Q edge),
    'interconnect' (driver pin -> receiver pin, edge at both ends) or sdf.RECEIVER (the
    receiving cell's pin -> Q edge)."""
    q, s = st["arc"]["quiet"], st["arc"]["sdf"]
    out = {}
    for (name, fe, te, mm), v in s.items():
        if (name, fe, te, mm) not in q:
            raise sta.StaError(f"OpenSTA: {name} {fe}->{te} {mm} has no quiet delay")
        out[(name, te, mm)] = v - q[(name, fe, te, mm)]
    return out


def measured_entries(case, ref):
    """{(arc, edge, min|max): the same share of the stage delta measured in the reference
    runs}: IOPATH the change of CLK -> driver pin, INTERCONNECT of the wire delay, and
    where the path goes on through the receiving cell, its pin -> Q on Q's edge."""
    out = {}
    for e in EDGES:
        q = ref[e]["quiet"]
        for mm, d in SLOT.items():
            w = ref["worst"][e][d]
            out[("iopath", e, mm)] = w["clk_to_q"] - q["clk_to_q"]
            out[("interconnect", e, mm)] = w["wire_delay"] - q["wire_delay"]
    cap = capture(case)
    if cap is not None:
        e, q_rf = cap
        q = ref[e]["quiet"]
        for mm, d in SLOT.items():
            w = ref["worst"][e][d]
            out[(sdf.RECEIVER, q_rf, mm)] = (w["q_delay"] - w["delay"]) \
                - (q["q_delay"] - q["delay"])
            # the other Q edge is not measured: the SDF leaves it, OpenSTA keeps its delay
            out[(sdf.RECEIVER, "fall" if q_rf == "rise" else "rise", mm)] = 0.0
    return out


ENTRY_NAMES = {"iopath": "IOPATH", "interconnect": "INTERCONNECT",
               sdf.RECEIVER: "IOPATH receiving cell"}


def entry_names(case):
    """The names of a case's entry rows, known before any run."""
    arcs = [(a, e) for a in sdf.ARCS + ((sdf.RECEIVER,) if capture(case) else ())
            for e in EDGES]
    return [f"SDF {ENTRY_NAMES[a]} {e} {mm}" for a, e in arcs for mm in SLOT]


def entry_rows(case, st, ref, gate=gates.SDF_ENTRY):
    """Rows (figure, SDF as OpenSTA reads it, ngspice, error, bound, ok, gate) of every SDF
    entry type: IOPATH and INTERCONNECT, rise and fall, min and max; and the receiving
    cell's IOPATH where the path goes on through it (its other Q edge, not measured, against
    no change: OpenSTA must keep its own delay there)."""
    got, want = annotated(st), measured_entries(case, ref)
    if set(want) != set(got):
        raise sta.StaError(f"OpenSTA times {sorted(got)}, the SDF's arcs are {sorted(want)}")
    rows = []
    for name, (a, e, mm) in zip(entry_names(case), sorted(want, key=_entry_order)):
        g, w = got[(a, e, mm)], want[(a, e, mm)]
        rows.append((name, g, w, g - w, gate.bound(w), gate.ok(g, w), gate))
    return rows


def absolute_rows(case, st, ref, gate=gates.SDF_ENTRY):
    """Rows of every ABSOLUTE SDF entry as OpenSTA annotates it (its arc delay after reading
    the kit's quiet SDF) against the quiet ngspice run: the driver's CLK -> Q, the wire and
    the receiving cell's pin -> Q on the edge the run measures (its other edge is OpenSTA's
    own, no entry)."""
    got = st["arc"].get("absolute")
    if not got:
        raise sta.StaError(f"case {case}: OpenSTA read no ABSOLUTE SDF")
    want = {}
    for e in EDGES:
        q = ref[e]["quiet"]
        want[("iopath", e)] = q["clk_to_q"]
        want[("interconnect", e)] = q["wire_delay"]
    cap = capture(case)
    if cap is not None:
        q = ref[cap[0]]["quiet"]
        want[(sdf.RECEIVER, cap[1])] = q["q_delay"] - q["delay"]
    rows = []
    for (a, e), w in want.items():
        for mm in SLOT:
            (g,) = [v for (n, _, te, m), v in got.items() if (n, te, m) == (a, e, mm)]
            rows.append((f"SDF ABSOLUTE {ENTRY_NAMES[a]} {e} {mm}", g, w, g - w,
                         gate.bound(w), gate.ok(g, w), gate))
    return rows


def _entry_order(key):
    a, e, mm = key
    return ((list(sdf.ARCS) + [sdf.RECEIVER]).index(a), EDGES.index(e), list(SLOT).index(mm))


def slacks(case, st):
    """{(check, edge): (quiet slack, slack with the SDF)} at the receiver pin: setup or
    recovery from max analysis, hold or removal from min, by the receiving cell's Liberty
    checks; empty where the pin has none (it clocks its cell)."""
    _, _, (_, cell, pin) = cases.get(case).roles()[0]
    out = {}
    q = st["slack"].get("quiet", {}).get(st["receiver_pin"], {})
    s = st["slack"].get("sdf", {}).get(st["receiver_pin"], {})
    for t in sorted(liberty.checks(cell, pin)):
        kind, _, edge = t.partition("_")
        mm = liberty.CHECK_TYPES[kind]
        for rf in EDGES:
            if rf in q and rf in s:
                i = 0 if mm == "min" else 1
                out[(kind, rf)] = (q[rf][i], s[rf][i])
    return out


def misses(rows):
    """The rows outside their gate, in order: the verdict over several paths."""
    return [r for r in rows if not r[5]]
