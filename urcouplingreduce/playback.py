"""Play a coupled net back between transistor-level SG13G2 cells and measure crosstalk.

The net is a `.subckt` file with ports `d_victim r_victim d_agg1 r_agg1 d_agg2 r_agg2` (driver
and receiver pin of the victim and of two aggressors).  decks/playback.sp puts it between a
dfrbp_1 victim driver (CLK -> Q), a buf_8 and an inv_4 aggressor driver, and a dfrbp_1,
dllrq_1 and slgcp_1 as receivers.  One deck a scenario:

  quiet        aggressors still (outputs low); the victim rises at CLK edge 1, falls at edge 2
  calibrate    victim still; each aggressor output rises then falls, to measure the
               aggressor drivers' own delays (input -> driver pin)
  same         aggressor outputs switch with the victim, their driver-pin crossings placed on
               the victim driver pin's crossing in `quiet`
  opposite     the same alignment, aggressors switching the other way
  glitch_low   victim held low, both aggressors rise (driver-pin crossings aligned)
  glitch_high  victim held high, both aggressors fall

`quiet` and `calibrate` run first (in parallel); the other four need their crossings.
"""
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

from . import liberty, measure, ngspice
from .kit import kit as _kit

DECK = Path(__file__).resolve().parent.parent / "decks" / "playback.sp"
PORTS = ("d_victim", "r_victim", "d_agg1", "r_agg1", "d_agg2", "r_agg2")
# Deviations up to this are drift (slow charge leakage of a quiet net), not a glitch; well
# under the mission's 15 mV glitch gate.
GLITCH_FLOOR = 1e-3
SETTLED = 0.02          # a net must be within 2% of VDD of its rail before the next event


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


def subckt_name(path):
    """Name of the first `.subckt` in `path`; it must have the six playback ports."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    for n, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            if len(ports) != len(PORTS):
                raise PlaybackError(f"{path}: .subckt {words[1]} has {len(ports)} ports, "
                                    f"playback needs {len(PORTS)}: {' '.join(PORTS)}")
            return words[1]
    raise PlaybackError(f"{path}: no .subckt line")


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


def render(scenario, net_file, timing, hdr, kit, agg1, agg2, victim=True, clk_one_edge=False,
           d_stays_high=False):
    """Deck text.  agg1/agg2: PWL point strings for the aggressor inputs; victim False holds
    the victim driver's CLK at 0 (Q stays low from reset)."""
    vdd = hdr.nom_voltage
    T = timing
    d_edges = [] if d_stays_high else [(T.t0 + T.period / 2, 0.0)]
    if not victim:
        clk_edges = []
    elif clk_one_edge:
        clk_edges = [(T.t0, vdd)]
    else:
        clk_edges = [(T.t0 + k * T.period / 2, vdd if k % 2 == 0 else 0.0) for k in range(4)]
    fields = dict(
        scenario=scenario, net_name=subckt_name(net_file), net_file=str(net_file),
        corner_lib=kit.corner_lib, corner=kit.corner, temp=_num(hdr.nom_temperature),
        vdd=_num(vdd), clk_wave=pwl(0.0, clk_edges, T.ramp, vdd, hdr),
        d_wave=pwl(vdd, d_edges, T.ramp, vdd, hdr),
        rst_wave=pwl(0.0, [(T.t0 / 2, vdd)], T.ramp, vdd, hdr),
        a1_wave=agg1, a2_wave=agg2,
        tstep=_num(T.tstep), tstop=_num(T.tstop))
    if any(c.isspace() for c in str(net_file)):
        raise PlaybackError(f"{net_file}: ngspice .include cannot take a path with blanks")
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
        """delay CLK -> r_victim, wire delay d_victim -> r_victim, slew at r_victim."""
        rising = edge == "rise"
        t_clk = self.cross("clk", "input", True, window, which="first")
        t_d = self.cross("d_victim", "output", rising, (t_clk, window[1]))
        t_r = self.cross("r_victim", "input", rising, (t_clk, window[1]))
        for node in ("d_victim", "r_victim"):
            self.settled(node, window[1], rising)
        return dict(delay=t_r - t_clk, wire_delay=t_r - t_d,
                    slew=self.slew("r_victim", rising, (t_clk, window[1])))

    def glitch(self, start, stop, high):
        quiet = self.level("r_victim", start)
        self.settled("r_victim", start, high)
        self.settled("r_victim", stop, high)
        peak, width = self._do("r_victim glitch", measure.glitch, self.t, self.v("r_victim"),
                               quiet, start, stop, floor=GLITCH_FLOOR)
        return dict(peak=peak, width=width)


# Planted faults playback knows (tests/test_pipeline.py plants them).
FAULTS = {"aggressor_swapped": "the same-direction deck drives the aggressors the opposite "
                               "way and the opposite-direction deck the same way"}


def play(net_subckt_path, workdir, timing=Timing(), workers=ngspice.MAX_WORKERS, faults=()):
    """Run the six scenarios on the net and return its crosstalk figures (SI units):

    result[edge][scenario] = {delay, wire_delay, slew} for edge 'rise'/'fall' and scenario
    'quiet'/'same'/'opposite'; result[edge]['delta'][s] and ['delta_wire'][s] = the same
    figure minus quiet; result['glitch_low'|'glitch_high'] = {peak, width}; and, to judge the
    alignment, result['aggressor_delay'] and result['alignment'] (aggressor driver-pin
    crossing minus its target)."""
    bad = set(faults) - set(FAULTS)
    if bad:
        raise PlaybackError(f"unknown playback fault(s) {sorted(bad)}; known: {sorted(FAULTS)}")
    kit = _kit()
    hdr = liberty.header(kit.liberty)
    net_file = Path(net_subckt_path).resolve()
    workdir = Path(workdir).resolve()
    T = timing
    vdd = hdr.nom_voltage
    low, high = 0.0, vdd

    def job(name, **kw):
        return (render(name, net_file, T, hdr, kit, **kw), workdir / name,
                dict(kit=kit, scale_end=T.tstop))

    # Round 1.  Quiet aggressors sit with their outputs low: buf_8 input low, inv_4 input high.
    t1, t2 = T.t0, T.t0 + T.period
    first = [
        job("quiet", agg1=pwl(low, [], T.ramp, vdd, hdr), agg2=pwl(high, [], T.ramp, vdd, hdr)),
        job("calibrate", victim=False,
            agg1=pwl(low, [(t1, high), (t2, low)], T.ramp, vdd, hdr),
            agg2=pwl(high, [(t1, low), (t2, high)], T.ramp, vdd, hdr)),
    ]
    quiet_p, cal_p = ngspice.run_many(first, workers)
    quiet = _Run(quiet_p, workdir / "quiet", hdr)
    cal = _Run(cal_p, workdir / "calibrate", hdr)

    edges = ("rise", "fall")
    win = {e: T.window(e) for e in edges}
    result = {e: {"quiet": quiet.victim(e, win[e])} for e in edges}
    # where the victim driver pin crosses, the target for the aggressor driver pins
    target = {e: quiet.cross("d_victim", "output", e == "rise", win[e]) for e in edges}

    # aggressor delays, input threshold -> driver-pin output threshold, by output direction
    agg_delay = {}
    for agg, inverting in (("agg1", False), ("agg2", True)):
        for e in edges:
            out_rising = e == "rise"
            in_rising = out_rising != inverting
            t_in = cal.cross(f"a_{agg}", "input", in_rising, win[e], which="first")
            t_out = cal.cross(f"d_{agg}", "output", out_rising, (t_in, win[e][1]))
            agg_delay[f"{agg}_{e}"] = t_out - t_in

    def inputs(out_edges, out_start):
        """PWL strings for both aggressor inputs so that their outputs, starting at
        out_start, cross at the given (time, output direction) list."""
        waves = {}
        for agg, inverting in (("agg1", False), ("agg2", True)):
            v_in = out_start if not inverting else vdd - out_start
            edges_in = []
            for t_out, out_rising in out_edges:
                in_rising = out_rising != inverting
                t_in = t_out - agg_delay[f"{agg}_{'rise' if out_rising else 'fall'}"]
                edges_in.append((t_in, high if in_rising else low))
            waves[agg] = pwl(v_in, edges_in, T.ramp, vdd, hdr)
        return dict(agg1=waves["agg1"], agg2=waves["agg2"])

    same_out = [(target["rise"], True), (target["fall"], False)]
    opp_out = [(target["rise"], False), (target["fall"], True)]
    if "aggressor_swapped" in faults:
        same_out, opp_out = opp_out, same_out
    second = [
        job("same", **inputs(same_out, low if same_out[0][1] else high)),
        job("opposite", **inputs(opp_out, low if opp_out[0][1] else high)),
        job("glitch_low", victim=False, **inputs([(T.t_glitch, True)], low)),
        job("glitch_high", clk_one_edge=True, d_stays_high=True,
            **inputs([(T.t_glitch, False)], high)),
    ]
    same_p, opp_p, gl_p, gh_p = ngspice.run_many(second, workers)
    runs = {"same": _Run(same_p, workdir / "same", hdr),
            "opposite": _Run(opp_p, workdir / "opposite", hdr)}

    alignment = {}
    for s, r in runs.items():
        alignment[s] = {}
        for e in edges:
            result[e][s] = r.victim(e, win[e])
            # the direction the aggressors were driven (a planted fault may swap it)
            out_rising = dict(same=same_out, opposite=opp_out)[s][edges.index(e)][1]
            alignment[s][e] = {
                agg: r.cross(f"d_{agg}", "output", out_rising, win[e]) - target[e]
                for agg in ("agg1", "agg2")}
    for e in edges:
        q = result[e]["quiet"]
        result[e]["delta"] = {s: result[e][s]["delay"] - q["delay"] for s in runs}
        result[e]["delta_wire"] = {s: result[e][s]["wire_delay"] - q["wire_delay"]
                                   for s in runs}

    # A quarter period before the aggressors: the victim's own edge (a period before) has
    # settled to within 0.05 mV there, so a missing glitch reads as drift below GLITCH_FLOOR.
    g_start, g_stop = T.t_glitch - T.period / 4, T.tstop
    result["glitch_low"] = _Run(gl_p, workdir / "glitch_low", hdr).glitch(g_start, g_stop,
                                                                          False)
    result["glitch_high"] = _Run(gh_p, workdir / "glitch_high", hdr).glitch(g_start, g_stop,
                                                                            True)
    result["aggressor_delay"] = agg_delay
    result["alignment"] = alignment
    result["vdd"] = vdd
    result["tstep"] = T.tstep
    return result
