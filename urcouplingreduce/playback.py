"""Play a coupled net back between transistor-level SG13G2 cells and measure crosstalk.

The net is a `.subckt` whose ports are the driver and receiver pin of each net, victim first
(CoupledNet.ports()).  decks/playback.sp puts it between the case's cells (cells.py: port
order from the kit's spice netlist, idle inputs tied by pin function).  The victim driver is
a flop (CLK -> Q); each aggressor driver is a buffer or inverter whose sense is the Liberty's
`timing_sense`.  One deck a scenario:

  quiet        aggressors still, outputs low (a buffer's input low, an inverter's high);
               the victim rises at CLK edge 1 and falls at edge 2
  calibrate    victim still; each aggressor output rises then falls, to measure the
               aggressor drivers' own delays (input -> driver pin)
  same         aggressor outputs switch with the victim, their driver-pin crossings placed on
               the victim driver pin's crossing in `quiet` (skew 0, every aggressor)
  opposite     the same alignment, aggressors switching the other way
  glitch_low   victim held low, every aggressor rises (driver-pin crossings aligned)
  glitch_high  victim held high, every aggressor falls

`quiet` and `calibrate` run first; the other four need their crossings.  `scenarios` is a
generator that yields each round's jobs, so that ngspice.run_rounds can run the rounds of
many nets in one process pool.
"""
from dataclasses import dataclass
from pathlib import Path
from string import Template

from . import cells, liberty, measure, ngspice
from .kit import kit as _kit

DECK = Path(__file__).resolve().parent.parent / "decks" / "playback.sp"
# Deviations up to this are drift (slow charge leakage of a quiet net), not a glitch; well
# under the mission's 15 mV glitch gate.
GLITCH_FLOOR = 1e-3
SETTLED = 0.02          # a net must be within 2% of VDD of its rail before the next event
QUIET_STATE = "aggressor outputs held low"


# The transient runs this many steps past tstop, ending half a step off the step grid:
# ngspice 45 aborted on the very last point ("Timestep too small; time = 2.1e-08, timestep =
# 6.25e-24") of runs whose waveform was complete, when the last regular step landed a
# rounding error short of the stop time (seen at 2 steps past too, never at 2.5).
# Measurements end at tstop.
RUN_PAST = 2.5


class PlaybackError(RuntimeError):
    pass


@dataclass(frozen=True)
class Timing:
    """When things happen (seconds).  Edges are given by their threshold crossing times."""
    t0: float = 1e-9          # victim CLK edge 1 (rise of Q); edge 2 (fall of Q) at t0 + period
    period: float = 4e-9      # CLK period; D falls at t0 + period/2, CLK falls there too
    ramp: float = 100e-12     # 0-100% time of every source edge (CLK, D, RESET_B, aggressor A)
    tstep: float = 5e-12      # .tran step and TMAX; 10 ps moved a fall delay 0.17 ps from 5 ps
                              # (0.25 ps from 1 ps); tests/test_playback.py checks 5 vs 2.5 ps

    @property
    def tstop(self):
        return self.t0 + 2 * self.period

    def window(self, edge):
        """(after, before) of the victim's rise or fall: from a quarter period before its
        CLK edge to a quarter period before the next one."""
        start = self.t0 + (0 if edge == "rise" else self.period) - self.period / 4
        return start, start + self.period

    @property
    def t_glitch(self):
        return self.t0 + self.period


def subckt_name(path, nports):
    """Name of the first `.subckt` in `path`; it must have `nports` ports."""
    found = cells.subckts(Path(path).read_text())
    if not found:
        raise PlaybackError(f"{path}: no .subckt line")
    name, ports = next(iter(found.items()))
    if len(ports) != nports:
        raise PlaybackError(f"{path}: .subckt {name} has {len(ports)} ports, "
                            f"the case needs {nports} (driver and receiver a net)")
    return name


def _num(x):
    return f"{x:.12g}"


# Source corner times are snapped to this grid, and every source (CLK too) is a PWL: two
# corners that should coincide but differ by float rounding (a PULSE's delay + ramp + width
# against a PWL's literal time, 1e-22 s apart) collapse ngspice's step ("Timestep too small").
TIME_GRID = 1e-13


def _time(t):
    return round(t / TIME_GRID) * TIME_GRID


def pwl(v0, edges, ramp, vdd, hdr):
    """PWL points for a source starting at v0 and switching to each (t_cross, v_new) in turn,
    with each edge placed so it crosses its Liberty input threshold at t_cross."""
    points = [(0.0, v0)]
    v = v0
    for t_cross, v_new in edges:
        rising = v_new > v
        f = hdr.threshold("input", rising)
        start = t_cross - (f if rising else 1 - f) * ramp
        if start <= points[-1][0]:
            raise PlaybackError(f"PWL edge at {t_cross:.4g} s starts at {start:.4g} s, before "
                                f"the previous point {points[-1][0]:.4g} s")
        points += [(_time(start), v), (_time(start + ramp), v_new)]
        v = v_new
    return " ".join(f"{_num(t)} {_num(u)}" for t, u in points)


def inverting(kit, roles):
    """{aggressor net: True if its driver inverts}, from the Liberty's timing_sense."""
    out = {}
    for net, (inst, cell, pin), _ in roles[1:]:
        a = cells.aggressor_input(kit, cell)
        sense = liberty.timing_sense(cell, pin, a, kit.liberty)
        if sense not in ("positive_unate", "negative_unate"):
            raise PlaybackError(f"aggressor driver {cell} {a}->{pin} is {sense}: playback "
                                f"needs a unate driver")
        out[net] = sense == "negative_unate"
    return out


def render(scenario, net_file, roles, timing, hdr, kit, agg, victim=True, clk_one_edge=False,
           d_stays_high=False):
    """Deck text.  agg: {aggressor net: PWL point string of its driver's input}; victim
    False holds the victim driver's CLK at 0 (Q stays low from reset)."""
    vdd = hdr.nom_voltage
    T = timing
    d_edges = [] if d_stays_high else [(T.t0 + T.period / 2, 0.0)]
    if not victim:
        clk_edges = []
    elif clk_one_edge:
        clk_edges = [(T.t0, vdd)]
    else:
        clk_edges = [(T.t0 + k * T.period / 2, vdd if k % 2 == 0 else 0.0) for k in range(4)]
    if any(c.isspace() for c in str(net_file)):
        raise PlaybackError(f"{net_file}: ngspice .include cannot take a path with blanks")
    nets = [net for net, *_ in roles]
    sources = [f"VCLK clk 0 PWL({pwl(0.0, clk_edges, T.ramp, vdd, hdr)})",
               f"VD d_vdrv 0 PWL({pwl(vdd, d_edges, T.ramp, vdd, hdr)})",
               f"VRST rst_vdrv 0 PWL({pwl(0.0, [(T.t0 / 2, vdd)], T.ramp, vdd, hdr)})"]
    sources += [f"VA_{net} a_{net} 0 PWL({agg[net]})" for net in nets[1:]]
    saves = ["v(clk)"] + [f"v({e}_{net})" for net in nets for e in "dr"] \
        + [f"v(a_{net})" for net in nets[1:]]
    fields = dict(
        scenario=scenario, net_name=subckt_name(net_file, 2 * len(roles)),
        net_file=str(net_file), corner_lib=kit.corner_lib, corner=kit.corner,
        temp=_num(hdr.nom_temperature), vdd=_num(vdd), sources="\n".join(sources),
        cells="\n".join(cells.instances(kit, roles)),
        net_ports=" ".join(f"d_{net} r_{net}" for net in nets), saves=" ".join(saves),
        tstep=_num(T.tstep), tstop=_num(T.tstop + RUN_PAST * T.tstep))
    return Template(DECK.read_text()).substitute(fields)


class _Run:
    """Measurements on one run's plot, with thresholds from the Liberty header; every
    MeasureError is re-raised naming the run folder."""

    def __init__(self, plots, folder, hdr):
        self.p = plots[-1]
        self.folder = folder
        self.hdr = hdr
        self.vdd = hdr.nom_voltage
        self.t = self.p["time"]

    def v(self, node):
        return self.p[f"v({node})"]

    def _do(self, what, fn, *args, **kw):
        try:
            return fn(*args, **kw)
        except measure.MeasureError as e:
            raise PlaybackError(f"run {self.folder}: {what}: {e}") from None

    def cross(self, node, kind, rising, window, which="last"):
        level = self.hdr.threshold(kind, rising) * self.vdd
        return self._do(f"{node} crossing", measure.crossing, self.t, self.v(node), level,
                        rising, *window, which=which)

    def slew(self, node, rising, window):
        lo = self.hdr.threshold("slew_lower", rising) * self.vdd
        hi = self.hdr.threshold("slew_upper", rising) * self.vdd
        return self._do(f"{node} slew", measure.slew, self.t, self.v(node), lo, hi, rising,
                        *window)

    def level(self, node, when):
        return self._do(f"{node} level", measure.level_at, self.t, self.v(node), when)

    def settled(self, node, when, high):
        v = self.level(node, when)
        rail = self.vdd if high else 0.0
        if abs(v - rail) > SETTLED * self.vdd:
            raise PlaybackError(f"run {self.folder}: {node} is {v:.4g} V at {when:.4g} s, not "
                                f"settled at {rail:.4g} V; lengthen Timing.period")

    def victim(self, edge, window):
        """delay CLK -> r_victim, wire delay d_victim -> r_victim, slew at r_victim (each to
        the receiver's last crossing), and how often r_victim crossed its input threshold
        in the edge's direction: more than once when an aggressor pulls it back."""
        rising = edge == "rise"
        t_clk = self.cross("clk", "input", True, window, which="first")
        t_d = self.cross("d_victim", "output", rising, (t_clk, window[1]))
        t_r = self.cross("r_victim", "input", rising, (t_clk, window[1]))
        n = len(measure.crossings(self.t, self.v("r_victim"),
                                  self.hdr.threshold("input", rising) * self.vdd, rising,
                                  t_clk, window[1]))
        for node in ("d_victim", "r_victim"):
            self.settled(node, window[1], rising)
        return dict(delay=t_r - t_clk, wire_delay=t_r - t_d,
                    slew=self.slew("r_victim", rising, (t_clk, window[1])), crossings=n)

    def glitch(self, start, stop, high):
        quiet = self.level("r_victim", start)
        self.settled("r_victim", start, high)
        self.settled("r_victim", stop, high)
        peak, width = self._do("r_victim glitch", measure.glitch, self.t, self.v("r_victim"),
                               quiet, start, stop, floor=GLITCH_FLOOR)
        # Does the glitch take the receiver pin across its input threshold (Liberty header)?
        level = self.hdr.threshold("input", not high) * self.vdd
        crosses = quiet + peak <= level if high else quiet + peak >= level
        return dict(peak=peak, width=width, threshold=level, crosses=bool(crosses))


# Planted faults playback knows (tests/test_pipeline.py plants them).
FAULTS = {"aggressor_swapped": "the same-direction deck drives the aggressors the opposite "
                               "way and the opposite-direction deck the same way"}


def scenarios(net_subckt_path, roles, workdir, timing=Timing(), faults=(), kit=None):
    """Generator of the six scenarios' ngspice jobs, in two rounds; returns the net's
    crosstalk figures (SI units):

    result[edge][scenario] = {delay, wire_delay, slew} for edge 'rise'/'fall' and scenario
    'quiet'/'same'/'opposite'; result[edge]['delta'][s] and ['delta_wire'][s] = the same
    figure minus quiet; result['glitch_low'|'glitch_high'] = {peak, width, crosses};
    and, to judge the alignment, result['aggressor_delay'] and result['alignment']
    (aggressor driver-pin crossing minus its target)."""
    bad = set(faults) - set(FAULTS)
    if bad:
        raise PlaybackError(f"unknown playback fault(s) {sorted(bad)}; known: {sorted(FAULTS)}")
    kit = kit or _kit()
    hdr = liberty.header(kit.liberty)
    net_file = Path(net_subckt_path).resolve()
    workdir = Path(workdir).resolve()
    T = timing
    vdd = hdr.nom_voltage
    low, high = 0.0, vdd
    inv = inverting(kit, roles)
    aggs = list(inv)

    def job(name, **kw):
        return (render(name, net_file, roles, T, hdr, kit, **kw), workdir / name,
                dict(kit=kit, scale_end=T.tstop))

    # Round 1.  Quiet aggressors sit with their outputs low.
    t1, t2 = T.t0, T.t0 + T.period
    quiet_agg = {a: pwl(high if inv[a] else low, [], T.ramp, vdd, hdr) for a in aggs}
    cal_agg = {a: pwl(high if inv[a] else low, [(t1, low if inv[a] else high),
                                                 (t2, high if inv[a] else low)], T.ramp, vdd, hdr)
               for a in aggs}
    quiet_p, cal_p = yield [job("quiet", agg=quiet_agg),
                            job("calibrate", victim=False, agg=cal_agg)]
    quiet = _Run(quiet_p, workdir / "quiet", hdr)
    cal = _Run(cal_p, workdir / "calibrate", hdr)

    edges = ("rise", "fall")
    win = {e: T.window(e) for e in edges}
    result = {e: {"quiet": quiet.victim(e, win[e])} for e in edges}
    # where the victim driver pin crosses, the target for the aggressor driver pins
    target = {e: quiet.cross("d_victim", "output", e == "rise", win[e]) for e in edges}

    # aggressor delays, input threshold -> driver-pin output threshold, by output direction
    agg_delay = {}
    for a in aggs:
        for e in edges:
            out_rising = e == "rise"
            in_rising = out_rising != inv[a]
            t_in = cal.cross(f"a_{a}", "input", in_rising, win[e], which="first")
            t_out = cal.cross(f"d_{a}", "output", out_rising, (t_in, win[e][1]))
            agg_delay[f"{a}_{e}"] = t_out - t_in

    def waves(out_edges, out_start):
        """PWL strings for every aggressor input so that their outputs, starting at
        out_start, cross at the given (time, output rising) list; delays from calibrate."""
        out = {}
        for a in aggs:
            edges_in = []
            for t_out, out_rising in out_edges:
                in_rising = out_rising != inv[a]
                t_in = t_out - agg_delay[f"{a}_{'rise' if out_rising else 'fall'}"]
                edges_in.append((t_in, high if in_rising else low))
            out[a] = pwl(out_start if not inv[a] else vdd - out_start, edges_in, T.ramp, vdd,
                         hdr)
        return out

    same_out = [(target["rise"], True), (target["fall"], False)]
    opp_out = [(target["rise"], False), (target["fall"], True)]
    if "aggressor_swapped" in faults:
        same_out, opp_out = opp_out, same_out
    same_p, opp_p, gl_p, gh_p = yield [
        job("same", agg=waves(same_out, low if same_out[0][1] else high)),
        job("opposite", agg=waves(opp_out, low if opp_out[0][1] else high)),
        job("glitch_low", victim=False, agg=waves([(T.t_glitch, True)], low)),
        job("glitch_high", clk_one_edge=True, d_stays_high=True,
            agg=waves([(T.t_glitch, False)], high)),
    ]
    runs = {"same": _Run(same_p, workdir / "same", hdr),
            "opposite": _Run(opp_p, workdir / "opposite", hdr)}

    alignment = {}
    for s, r in runs.items():
        alignment[s] = {}
        for e in edges:
            result[e][s] = r.victim(e, win[e])
            # the direction the aggressors were driven (a planted fault may swap it)
            out_rising = dict(same=same_out, opposite=opp_out)[s][edges.index(e)][1]
            alignment[s][e] = {a: r.cross(f"d_{a}", "output", out_rising, win[e]) - target[e]
                               for a in aggs}
    for e in edges:
        q = result[e]["quiet"]
        result[e]["delta"] = {s: result[e][s]["delay"] - q["delay"] for s in runs}
        result[e]["delta_wire"] = {s: result[e][s]["wire_delay"] - q["wire_delay"]
                                   for s in runs}

    # A quarter period before the aggressors: the victim's own edge (a period before) has
    # settled there, so a missing glitch reads as drift below GLITCH_FLOOR.
    g_start, g_stop = T.t_glitch - T.period / 4, T.tstop
    for name, p, high_side in (("glitch_low", gl_p, False), ("glitch_high", gh_p, True)):
        result[name] = _Run(p, workdir / name, hdr).glitch(g_start, g_stop, high_side)
    result["aggressor_delay"] = agg_delay
    result["alignment"] = alignment
    result["vdd"] = vdd
    result["tstep"] = T.tstep
    result["quiet_state"] = QUIET_STATE
    return result


def play(net_subckt_path, roles, workdir, timing=Timing(), workers=None, faults=()):
    """The six scenarios of one net (see `scenarios`)."""
    (out,) = ngspice.run_rounds([scenarios(net_subckt_path, roles, workdir, timing, faults)],
                                workers)
    if isinstance(out, Exception):
        raise out
    return out
