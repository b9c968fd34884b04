"""One case from wires to crosstalk numbers: the pipe the main job and the tests share.

    geometry -> nets.build ------------------------------> full subckt  (reference)
    geometry -> nets.build -> SPEF -> read -> MNA -> PRIMA -> reduced subckt (model)
    both played back in ngspice; OpenSTA reads the SPEF beside them.

The reference never passes through the SPEF writer/reader nor the reduction, so a fault
planted in either shows as a model figure outside its gate.
"""
import dataclasses
import math
from pathlib import Path

from . import (alignment, cases, cells, gates, liberty, mna, ngspice, nets, playback, project,
               realise, spef, sta)
from .kit import kit as _kit

EDGES = playback.EDGES
SCENARIOS = ("quiet", "same", "opposite")
TIME_FIGURES = ("delay", "wire_delay", "slew")
# Faults this pipe can plant (the fault list; SPEF-writer faults are spef.FAULTS).
FAULTS = {
    **{k: "SPEF writer: " + v for k, v in spef.FAULTS.items()},
    "cc_to_ground": "reduction: each coupling cap lumped to ground at both its nodes",
    **{k: "playback: " + v for k, v in playback.FAULTS.items()},
}
# Where each fault is planted (CI plants it there, one at a time: tests/conftest.py) and
# what catches it: the arc's value outside its tolerance, against a reference that does not
# pass through the faulted step (tests/test_pipeline.py, tests/test_faults.py).  The
# doubled length goes on a short net: on the spine the slowed driver, pulled back by
# opposite-direction aggressors, is still 0.1 V off its rail at the end of its window (an
# error, not a value).
FAULT_CHECKS = {
    "cc_pf_as_ff": ("spine_rc", "model's delta delays and glitch peaks against the full net "
                                "(built from the geometry, not read from SPEF)"),
    "r_kohm_as_ohm": ("spine_rc", "model's quiet wire delay against the full net (built from "
                                  "the geometry, not read from SPEF)"),
    "cc_to_ground": ("spine_rc", "model's glitch peak against the full net (the glitch dies)"),
    "aggressor_swapped": ("spine_rc", "delta delays against the full net's unfaulted "
                                      "playback"),
    "rise_fall_swapped": ("spine_rc", "quiet stage delay of each edge against the independent "
                                      "simulation (urcouplingreduce/independent.py)"),
    "timing_sense_flipped": ("spine_rc", "same- and opposite-direction delta delays against "
                                         "the independent simulation (sense from the "
                                         "Liberty's function)"),
    "cell_l_doubled": ("q2_gate_m2_60", "victim CLK->Q rise at the driver pin against the "
                                        "independent simulation (the kit's shipped cell "
                                        "netlist)"),
}


def timing(case, kit=None):
    """Playback timing of a case: its windows, source edges with the SDC's 20-80% slews."""
    h = liberty.header((kit or _kit()).liberty)
    if sta.CLOCK_TRANSITION != sta.INPUT_TRANSITION:
        raise ValueError("playback gives every source one ramp; the SDC's clock and input "
                         "transitions differ")
    ramp = sta.CLOCK_TRANSITION / (h.slew_upper_rise - h.slew_lower_rise)
    c = cases.get(case)
    return dataclasses.replace(playback.Timing(), ramp=ramp, lead=c.lead, settle=c.settle,
                               final=c.final, tstep=c.tstep)


def ground_couplings(cn):
    """The 'cc_to_ground' fault: every coupling cap becomes two ground caps."""
    nets = {}
    owner = cn.net_of()
    for name, net in cn.nets.items():
        extra = [(n, c) for x, y, c in cn.ccap for n in (x, y) if owner[n] == name]
        nets[name] = dataclasses.replace(net, cap=list(net.cap) + extra)
    return dataclasses.replace(cn, nets=nets, ccap=[])


def model(case, workdir, faults=(), kit=None):
    """The kit's reduced model of a case, through SPEF, MNA and PRIMA.  Returns
    (subckt path, Reduced, CoupledNet as read back)."""
    bad = set(faults) - set(FAULTS)
    if bad:
        raise ValueError(f"unknown fault(s) {sorted(bad)}; known: {sorted(FAULTS)}")
    kit = kit or _kit()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    written = [f for f in faults if f in spef.FAULTS]
    if written:
        path = cases.write(case, folder=workdir, kit=kit, faults=written)
    else:
        path = cases.spef_path(case)
    cn = spef.read(path).coupled()
    if "cc_to_ground" in faults:
        cn = ground_couplings(cn)
    c = cases.get(case)
    red = project.prima(mna.stamp(cn), c.s0, c.q)
    sub = workdir / "reduced.sp"
    sub.write_text(realise.subckt(red, cn.ports()))
    return sub, red, cn


def reference(case, workdir, kit=None):
    """The full net straight from the case's geometry, as an ngspice subckt."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sub = workdir / "full.sp"
    sub.write_text(realise.full_subckt(cases.net(case, kit)))
    return sub


def playing(case, subckt, workdir, kit=None, faults=(), search=None, out=None):
    """The playback generator of one net of a case (see playback.scenarios)."""
    return playback.scenarios(subckt, cases.get(case).roles(), workdir, timing(case, kit),
                              faults=[f for f in faults if f in playback.FAULTS], kit=kit,
                              search=search, out=out)


def play_all(items, kit=None, workers=None, progress=None, reuse=False, stop=False,
             budgets=None, outs=None):
    """Play many nets at once, each round of all of them in one process pool.
    items: (case, subckt, workdir[, faults[, search]]).  Returns figures or the exception of
    each.  reuse, stop, budgets: see ngspice.run_rounds; outs: a dict a net, filled as its
    figures are measured (playback.scenarios)."""
    outs = outs or [None] * len(items)
    return ngspice.run_rounds([playing(i[0], i[1], i[2], kit, i[3] if len(i) > 3 else (),
                                       i[4] if len(i) > 4 else None, o)
                               for i, o in zip(items, outs)], workers, progress, reuse, stop,
                              budgets)


def run_budget(case, kit=None, search=None):
    """The most ngspice runs the main job takes for a case, by stage: 'play' (both nets: six
    skew-0 runs and the search, whose rise and fall points of a direction share runs while
    both searches go on: at most twice the budget a direction, once a glitch kind),
    'replay' (the full net at the model's worst skews), 'path_model' (the model's whole-path
    runs, where the receiver pin clocks its cell) and 'path_ngspice' (the independent
    path's: quiet, calibrate, both directions)."""
    search = search or alignment.Search()
    net = 6 + 2 * 2 * search.budget + 2 * search.budget
    capture = cells.capture(kit or _kit(), cases.get(case).roles())
    return dict(play=2 * net, replay=len(playback.DIRECTIONS) + len(playback.GLITCHES),
                path_model=1 + len(playback.DIRECTIONS) if capture else 0, path_ngspice=4)


def worst_skews(figs):
    """The skews of a searched net's worst points: ({direction: {edge: skews}},
    {glitch kind: skews})."""
    w = figs["worst"]
    return ({d: {e: w[e][d]["skews"] for e in EDGES} for d in playback.DIRECTIONS},
            {g: w[g]["skews"] for g in playback.GLITCHES})


def replay_all(items, kit=None, workers=None, progress=None, reuse=False, stop=False):
    """Play nets at given skews.  items: (case, subckt, workdir, searched figures of the same
    net (for its placement), figures whose worst skews to play).  Returns, for each, what
    playback.replay returns, or the exception."""
    gens = []
    for case, subckt, workdir, own, other in items:
        d, g = worst_skews(other)
        gens.append(playback.replay(subckt, cases.get(case).roles(), workdir,
                                    own["placement"], d, g, timing(case, kit), kit,
                                    own.get("operating_points")))
    return ngspice.run_rounds(gens, workers, progress, reuse, stop)


def path_all(items, kit=None, workers=None, progress=None, reuse=False, stop=False):
    """The kit's whole-path runs (playback.path_runs: the receiving cell live, quiet and at
    the worst skews) of nets whose receiver pin clocks its cell.  items: (case, subckt,
    workdir, the same net's searched figures: its placement and worst skews).  Returns, for
    each, what path_runs returns, or the exception."""
    gens = []
    for case, subckt, workdir, figs in items:
        gens.append(playback.path_runs(subckt, cases.get(case).roles(), workdir,
                                       figs["placement"], worst_skews(figs)[0],
                                       timing(case, kit), kit))
    return ngspice.run_rounds(gens, workers, progress, reuse, stop)


def worst_compare(model_figs, ref_figs, ref_at_model):
    """Rows (figure, model, reference, error, bound, ok, gate) of the worst-case alignment:
    the model's worst points against the full net played at the model's skews
    ('at model skews'), and the model's worst against the full net's own worst ('worst'),
    figures and skews (largest aggressor difference, gated at the search's resolution).
    Where the full net fails at the model's skews the row's reference is NaN and it misses."""
    rows = []

    def row(name, gate, m, r):
        rows.append((name, m, r, m - r, gate.bound(r), gate.ok(m, r), gate))

    mw, rw = model_figs["worst"], ref_figs["worst"]
    for e in EDGES:
        q_m, q_r = model_figs[e]["quiet"]["delay"], ref_figs[e]["quiet"]["delay"]
        for d in playback.DIRECTIONS:
            m, at = mw[e][d], ref_at_model[d][e]
            if at["failure"] is not None:
                # no figure where the net fails (a cliff the model puts past the net's):
                # the model's delay stands against nothing, a miss
                rows.append((f"worst {e} {d} delay at model skews: the full net fails "
                             f"({at['failure']})", m["delay"], math.nan, math.nan,
                             gates.PLAYBACK_DELAY.bound(m["delay"]), False,
                             gates.PLAYBACK_DELAY))
            else:
                for f in TIME_FIGURES:
                    row(f"worst {e} {d} {f} at model skews", gates.PLAYBACK_DELAY, m[f],
                        at[f])
                row(f"worst {e} {d} delta delay at model skews", gates.PLAYBACK_DELAY,
                    m["delay"] - q_m, at["delay"] - q_r)
            row(f"worst {e} {d} delta delay", gates.PLAYBACK_DELAY, m["delta"],
                rw[e][d]["delta"])
            row(f"worst {e} {d} skew", gates.WORST_SKEW, *_furthest(m["skews"],
                                                                    rw[e][d]["skews"]))
    for g in playback.GLITCHES:
        m, at = mw[g], ref_at_model[g]
        row(f"worst {g} peak at model skews", gates.PLAYBACK_GLITCH, m["peak"], at["peak"])
        row(f"worst {g} width at model skews", gates.PLAYBACK_DELAY, m["width"], at["width"])
        row(f"worst {g} peak", gates.PLAYBACK_GLITCH, m["peak"], rw[g]["peak"])
        row(f"worst {g} skew", gates.WORST_SKEW, *_furthest(m["skews"], rw[g]["skews"]))
    return rows


def _furthest(a, b):
    """The (model, net) skew pair of the aggressor whose worst skews differ most."""
    return max(zip(a, b), key=lambda p: abs(p[0] - p[1]))


def compare(model_figs, ref_figs):
    """Rows (figure, model, reference, error, bound, ok, gate) of every gated playback
    figure."""
    rows = []

    def row(name, gate, m, r):
        rows.append((name, m, r, m - r, gate.bound(r), gate.ok(m, r), gate))

    for e in EDGES:
        for s in SCENARIOS:
            for f in TIME_FIGURES:
                row(f"{e} {s} {f}", gates.PLAYBACK_DELAY, model_figs[e][s][f], ref_figs[e][s][f])
        for s in ("same", "opposite"):
            row(f"{e} {s} delta delay", gates.PLAYBACK_DELAY,
                model_figs[e]["delta"][s], ref_figs[e]["delta"][s])
    for g in ("glitch_low", "glitch_high"):
        row(f"{g} peak", gates.PLAYBACK_GLITCH, model_figs[g]["peak"], ref_figs[g]["peak"])
        row(f"{g} width", gates.PLAYBACK_DELAY, model_figs[g]["width"], ref_figs[g]["width"])
    return rows


def signs(figs):
    """Physics: opposite-direction aggressors slow the victim, same-direction speed it up;
    a quiet-low victim glitches up, a quiet-high one down."""
    out = {}
    for e in EDGES:
        out[f"{e} opposite delta > 0"] = figs[e]["delta"]["opposite"] > 0
        out[f"{e} same delta < 0"] = figs[e]["delta"]["same"] < 0
    out["glitch_low peak > 0"] = figs["glitch_low"]["peak"] > 0
    out["glitch_high peak < 0"] = figs["glitch_high"]["peak"] < 0
    return out


def sta_spef(case, workdir):
    """The SPEF OpenSTA times a case with: the case's own, or for an RLC net its view with
    every inductor shorted (nets.shorted_inductors: OpenSTA drops *INDUC)."""
    path = cases.spef_path(case)
    cn = spef.read(path).coupled()
    if not any(n.ind for n in cn.nets.values()):
        return path
    Path(workdir).mkdir(parents=True, exist_ok=True)
    return spef.write(nets.shorted_inductors(cn), Path(workdir) / f"{case}_sta.spef")


def sta_compare(case, ref_figs, workdir, calculator=sta.DEFAULT_CALCULATOR):
    """OpenSTA's quiet wire delay, victim driver pin -> receiver pin, against ngspice's on
    the full net."""
    d = sta.wire_delays(sta_spef(case, workdir), workdir, cases.get(case).roles(),
                        calculators=(calculator,))[calculator]
    return [(f"{e} quiet wire delay", d[e], ref_figs[e]["quiet"]["wire_delay"],
             d[e] - ref_figs[e]["quiet"]["wire_delay"],
             gates.STA_WIRE_DELAY.bound(ref_figs[e]["quiet"]["wire_delay"]),
             gates.STA_WIRE_DELAY.ok(d[e], ref_figs[e]["quiet"]["wire_delay"]),
             gates.STA_WIRE_DELAY) for e in EDGES]
