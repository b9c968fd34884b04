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

With a search (alignment.Search), the worst-case alignment follows, in more rounds: each
aggressor gets a skew of its own (its driver-pin crossing minus the quiet victim driver
pin's), same and opposite stage delays are searched per edge (a run carries one rise and one
fall point), and the glitch peaks over the aggressors' relative skews.  A point where the
receiver pin crosses its threshold more than once, or before the victim driver pin has left
its rail (the aggressors alone drove it across), is a functional failure, never a delay.
"""
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

from . import alignment, cells, liberty, measure, ngspice
from .kit import kit as _kit
from .sta import OUTPUT_LOAD

DECK = Path(__file__).resolve().parent.parent / "decks" / "playback.sp"
# Deviations up to this are drift (slow charge leakage of a quiet net), not a glitch; well
# under the specification's 15 mV glitch gate.
GLITCH_FLOOR = 1e-3
SETTLED = 0.02          # a net must be within 2% of VDD of its rail before the next event
QUIET_STATE = "aggressor outputs held low"


# The transient runs this many steps past tstop, ending half a step off the step grid:
# ngspice 45 aborted on the very last point ("Timestep too small; time = 2.1e-08, timestep =
# 6.25e-24") of runs whose waveform was complete, when the last regular step landed a
# rounding error short of the stop time (seen at 2 steps past too, never at 2.5).
# Measurements end at tstop.
RUN_PAST = 2.5
# ngspice's MINBREAK (s): a breakpoint (a source corner) a time point lands within this of is
# taken as reached.  ngspice 45 (an XSPICE build) sets it to 10 x its smallest step, 1e-10 of
# the step (1e-22 s at 1 ps).  After each corner its steps climb 0.1, 0.2, 0.4, 0.8 of the
# step and then go on at the whole step, so a corner that lies a whole number of steps plus
# half a step after the one before is reached by a run of equal steps whose round-off can
# leave it 1e-22 s short, just over that distance: the forced leftover step of 1.1e-22 s
# does not converge and the run aborts ("Timestep too small; time = 3.0167e-09, timestep =
# 1.25e-24" on q2_clk_tm2_2000_rlc's model, a corner 1246.5 ps after the one before at a
# 1 ps step; tests/test_decks.py).  1e-16 s is over a thousand times the most round-off 10^4
# steps of a 10 ns run can gather (1.6e-20 s) and a thousandth of TIME_GRID: corners stay
# distinct, and a corner taken as reached a tenth of a femtosecond early moves nothing
# measured.
MINBREAK = 1e-16
# RESET_B rises at least this long before the first CLK edge: twice the Liberty's largest
# recovery_rising of sg13g2_dfrbp_1 at slews up to ours (0.12 ns at 19 ps; 0.05 ns at 516 ps)
RECOVERY = 0.25e-9


class PlaybackError(RuntimeError):
    pass


@dataclass(frozen=True)
class Timing:
    """When things happen (seconds).  Edges are given by their threshold crossing times.

    Each victim edge has a window from `lead` before its CLK edge to `settle` after it, or
    to `final` after it where the run ends with it; the next window follows at once, so the
    CLK period is lead + settle.  `lead` holds the aggressors that switch early (the
    search's skews reach back to it); `settle` and `final` are the case's own: how long its
    nets take to come to rest after an edge and the aggressors the search places, before the
    next edge (settle) and before the run ends (final; the edge and aggressors differ, so
    does the time) (cases.py, measured by scripts/settle.py).  The first window opens
    `start` after the run begins; RESET_B rises halfway to the first CLK edge, at least
    RECOVERY before it.  A glitch_low run (the victim still and low from reset) has the
    first window alone; a glitch_high run needs the victim high, so its aggressors switch
    in the second window."""
    lead: float = 1e-9        # window before each CLK edge
    settle: float = 3e-9      # window after a CLK edge that another follows
    final: float = 3e-9       # window after a run's last CLK edge (a glitch run's aim)
    ramp: float = 100e-12     # 0-100% time of every source edge (CLK, D, RESET_B, aggressor A)
    tstep: float = 5e-12      # .tran step and TMAX; 10 ps moved a fall delay 0.17 ps from 5 ps
                              # (0.25 ps from 1 ps); tests/test_playback.py checks 5 vs 2.5 ps
    # room before the first window for a glitch search's earliest aggressor input edge
    # (relative skews reach lead - ramp before the aim; an input edge runs its driver's
    # delay, about 100 ps, before its output crossing, less half a ramp)
    start: float = 0.1e-9
    glitch_low_first: bool = True

    @property
    def t0(self):
        """The first CLK edge (rise of Q); the second (fall of Q) one period on."""
        return max(self.start + self.lead, 2 * RECOVERY)

    @property
    def period(self):
        """CLK period; D falls at t0 + period/2, CLK falls there too."""
        return self.lead + self.settle

    @property
    def tstop(self):
        return self.t0 + self.period + self.final

    def window(self, edge):
        """(after, before) of the victim's rise or fall: from `lead` before its CLK edge to
        `settle` (rise) or `final` (fall, the run's last) after it."""
        if edge == "rise":
            return self.t0 - self.lead, self.t0 + self.settle
        clk = self.t0 + self.period
        return clk - self.lead, clk + self.final

    def t_glitch(self, kind):
        """The aim of a glitch run's aggressors (their relative skews are about it)."""
        return self.glitch_window(kind)[0] + self.lead

    def glitch_window(self, kind):
        """(after, before) of a glitch run, the victim still: its last window."""
        if kind == "glitch_low" and self.glitch_low_first:
            return self.t0 - self.lead, self.t0 + self.final
        return self.window("fall")

    def stop(self, kind=None):
        """Where a run of this kind ends its measurements (a glitch run at its window's
        end, every other at tstop)."""
        return self.glitch_window(kind)[1] if kind in GLITCHES else self.tstop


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


def inverting(kit, roles, flipped=()):
    """{aggressor net: True if its driver inverts}, from the Liberty's timing_sense.
    flipped: cells whose sense is read flipped (the planted fault)."""
    out = {}
    for net, (inst, cell, pin), _ in roles[1:]:
        a = cells.aggressor_input(kit, cell)
        sense = liberty.timing_sense(cell, pin, a, kit.liberty, flipped=cell in flipped)
        if sense not in ("positive_unate", "negative_unate"):
            raise PlaybackError(f"aggressor driver {cell} {a}->{pin} is {sense}: playback "
                                f"needs a unate driver")
        out[net] = sense == "negative_unate"
    return out


def lengthened(kit, cell, pin, folder):
    """The planted fault 'cell_l_doubled': a copy of the kit's cell netlist in `folder` in
    which the pull-up transistor driving `cell`'s output `pin` (the first pmos whose drain is
    the pin) has twice its length.  Returns the copy's path."""
    text = kit.cells_spice.read_text()
    lines = text.splitlines(keepends=True)
    inside = False
    for k, line in enumerate(lines):
        w = line.split()
        if w and w[0].lower() == ".subckt":
            inside = w[1] == cell
        elif inside and len(w) > 5 and "pmos" in w[5] and w[1] == pin:
            m = re.search(r"\bl=([0-9.]+)n\b", line)
            if m is None:
                raise PlaybackError(f"{kit.cells_spice}:{k + 1}: {w[0]} has no l=...n")
            new = f"l={2 * float(m.group(1)):.2f}n"
            lines[k] = line[:m.start()] + new + line[m.end():]
            folder = Path(folder)
            folder.mkdir(parents=True, exist_ok=True)
            path = folder / "cells_l_doubled.spice"
            path.write_text("".join(lines))
            return path
    raise PlaybackError(f"{kit.cells_spice}: no pmos drives {cell} {pin}")


def render(scenario, net_file, roles, timing, hdr, kit, agg, victim=True, clk_one_edge=False,
           d_stays_high=False, cells_netlist="sg13g2_stdcell.spice", nodeset=None, stop=None,
           live=False):
    """Deck text.  agg: {aggressor net: PWL point string of its driver's input}; victim
    False holds the victim driver's CLK at 0 (Q stays low from reset).  nodeset: {node:
    volts}, the starting guess of the DC operating point (see `initial_state`).  stop: the
    measurements' end (timing.tstop unless given).  live: the victim's receiving cell wired
    so that the victim's edge changes its Q (cells.LIVE), Q saved and loaded by the SDC's
    output load, as in OpenSTA's design."""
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
    instances = cells.instances(kit, roles, live=live)
    if live and cells.capture(kit, roles):
        saves.append(f"v({cells.Q_NODE})")
        instances.append(f"Cq_load {cells.Q_NODE} 0 {_num(OUTPUT_LOAD)}")
    fields = dict(
        scenario=scenario, net_name=subckt_name(net_file, 2 * len(roles)),
        net_file=str(net_file), cells_netlist=str(cells_netlist),
        corner_lib=kit.corner_lib, corner=kit.corner,
        temp=_num(hdr.nom_temperature), vdd=_num(vdd), sources="\n".join(sources),
        cells="\n".join(instances),
        net_ports=" ".join(f"d_{net} r_{net}" for net in nets), saves=" ".join(saves),
        tstep=_num(T.tstep), tstop=_num((stop or T.tstop) + RUN_PAST * T.tstep),
        minbreak=_num(MINBREAK),
        nodeset=_nodeset(nodeset))
    return Template(DECK.read_text()).substitute(fields)


def _nodeset(solution, per_line=4):
    if not solution:
        return "* (no operating point known yet)"
    items = [f"v({n})={_num(v)}" for n, v in solution.items()]
    return "\n".join(("+ " if k else ".nodeset ") + " ".join(items[k:k + per_line])
                     for k in range(0, len(items), per_line))


_SOURCE_START = re.compile(r"^V\w+ \S+ 0 PWL\(0 (\S+?)[ )]", re.M)


def initial_state(deck_text):
    """Every source's level at t = 0: decks that share it share their DC operating point
    (the cells' latches settle the same way), whatever their sources do later."""
    return tuple(_SOURCE_START.findall(deck_text))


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

    def ringing(self, node, after):
        """(overshoot, undershoot) of a pin past its rails after `after` (volts)."""
        return self._do(f"{node} ringing", measure.overshoot, self.t, self.v(node), 0.0,
                        self.vdd, after)

    def level(self, node, when):
        return self._do(f"{node} level", measure.level_at, self.t, self.v(node), when)

    def settled(self, node, when, high):
        v = self.level(node, when)
        rail = self.vdd if high else 0.0
        if abs(v - rail) > SETTLED * self.vdd:
            raise PlaybackError(f"run {self.folder}: {node} is {v:.4g} V at {when:.4g} s, not "
                                f"settled at {rail:.4g} V; lengthen the case's settle (final, "
                                f"in a run's last window)")

    def victim(self, edge, window, onset=None):
        """delay CLK -> r_victim, wire delay d_victim -> r_victim, slew at r_victim (each to
        the receiver's last crossing), how often r_victim crossed its input threshold in
        the edge's direction over the edge's window (more than once when an aggressor pulls
        it back), and `failure`: why this is a functional failure, not a delay, or None
        (`failure_kind`: the same without this run's counts and times).

        A failure: the receiver pin crosses its threshold more than once, or (given the
        victim's `onset`, the time its driver pin leaves its rail in the quiet run) crosses
        before the victim has begun: the aggressors alone drove it across."""
        rising = edge == "rise"
        level = self.hdr.threshold("input", rising) * self.vdd
        n = len(measure.crossings(self.t, self.v("r_victim"), level, rising, *window))
        back = len(measure.crossings(self.t, self.v("r_victim"), level, not rising, *window))
        t_clk = self.cross("clk", "input", True, window, which="first")
        out = dict(crossings=n)
        failure = kind = None
        if n != 1 or back:
            kind = f"receiver pin crosses its {level:.2f} V threshold {n + back} times"
            failure = f"{kind} ({n} {'up' if rising else 'down'})"
        elif onset is not None:
            t_r = self.cross("r_victim", "input", rising, window)
            if t_r < onset:
                kind = f"aggressors alone drive the receiver pin across {level:.2f} V"
                failure = (f"{kind}, {(onset - t_r) * 1e12:.1f} ps before the victim driver "
                           f"pin leaves its rail")
        out.update(failure=failure, failure_kind=kind)
        if failure is not None and onset is not None:
            return out
        # over the whole window: an early aggressor may move the receiver pin before CLK
        t_d = self.cross("d_victim", "output", rising, window)
        t_r = self.cross("r_victim", "input", rising, window)
        for node in ("d_victim", "r_victim"):
            self.settled(node, window[1], rising)
        out.update(delay=t_r - t_clk, wire_delay=t_r - t_d,
                   slew=self.slew("r_victim", rising, window))
        return out

    def switch(self, node, window):
        """(time, rising) of `node`'s last crossing of its output threshold within the
        window, in either direction: where an aggressor driver pin switched."""
        found = sorted(
            (float(x), rising) for rising in (True, False)
            for x in self._do(f"{node} switch", measure.crossings, self.t, self.v(node),
                              self.hdr.threshold("output", rising) * self.vdd, rising, *window))
        if not found:
            raise PlaybackError(f"run {self.folder}: {node} crossing: none of its output "
                                f"threshold, either way, within [{window[0]:.4g}, "
                                f"{window[1]:.4g}] s")
        return found[-1]

    def departs(self, node, rising, window):
        """Where `node` leaves its rail for an edge: its first crossing SETTLED * VDD off it."""
        level = (SETTLED if rising else 1 - SETTLED) * self.vdd
        return self._do(f"{node} departure", measure.crossing, self.t, self.v(node), level,
                        rising, *window, which="first")

    def edge_begins(self, node, rising, window):
        """Where `node` begins an edge: its first crossing of the near slew threshold."""
        return self.cross(node, "slew_lower" if rising else "slew_upper", rising, window,
                          which="first")

    def edge_ends(self, node, rising, window):
        """Where `node` ends an edge: its last crossing of the far slew threshold."""
        return self.cross(node, "slew_upper" if rising else "slew_lower", rising, window)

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

    def tail(self, start, stop, frac):
        """Last time after the glitch peak that |r_victim - quiet| is at least frac * |peak|."""
        quiet = self.level("r_victim", start)
        return self._do("r_victim glitch tail", measure.glitch_span, self.t,
                        self.v("r_victim"), quiet, frac, start, stop)[1]


# Planted faults playback knows (tests/test_pipeline.py and tests/test_faults.py plant
# them, one at a time).
FAULTS = {
    "aggressor_swapped": "the same-direction deck drives the aggressors the opposite way and "
                         "the opposite-direction deck the same way",
    "rise_fall_swapped": "the victim's rise figures reported as its fall figures and the "
                         "fall as the rise",
    "timing_sense_flipped": "sg13g2_inv_4's timing_sense read flipped from the Liberty: the "
                            "inverting aggressor rests high and switches the wrong way",
    "cell_l_doubled": "in a copy of the kit's cell netlist, the victim driver's Q pull-up "
                      "transistor at twice its length",
}
# The aggressor cell whose timing_sense the 'timing_sense_flipped' fault reads flipped.
SENSE_FAULT_CELL = "sg13g2_inv_4"
EDGES = ("rise", "fall")
DIRECTIONS = ("same", "opposite")
GLITCHES = ("glitch_low", "glitch_high")
# The search window's early end: an aggressor whose coupled disturbance at the receiver pin
# has decayed to this fraction of its peak before the victim begins its edge no longer moves
# the receiver's crossing.
TAIL = 0.1


class _Bench:
    """Renders and measures the runs of one net: its decks, its aggressors' placement."""

    def __init__(self, net_file, roles, workdir, timing, kit, faults, live=False):
        self.kit = kit
        self.live = live
        self.capture = cells.capture(kit, roles) if live else None
        self.hdr = liberty.header(kit.liberty)
        self.net_file, self.roles, self.workdir = net_file, roles, workdir
        self.T = timing
        self.vdd = self.hdr.nom_voltage
        self.inv = inverting(kit, roles, flipped={SENSE_FAULT_CELL}
                             if "timing_sense_flipped" in faults else ())
        self.aggs = list(self.inv)
        self.faults = faults
        self.cells_netlist = "sg13g2_stdcell.spice"
        if "cell_l_doubled" in faults:
            self.cells_netlist = lengthened(kit, roles[0][1][1], roles[0][1][2], workdir)
        self.win = {e: timing.window(e) for e in EDGES}
        self.place = None    # set from the quiet and calibrate runs
        # DC operating points by initial_state, learnt from the first run of each: the
        # later runs start from it (ngspice's gmin stepping is a fifth of a short run)
        self.op, self.state = {}, {}

    def job(self, name, kind=None, **kw):
        """(deck, folder, run options) of one run; kind: a glitch kind ends at its window."""
        stop = self.T.stop(kind)
        deck = render(name, self.net_file, self.roles, self.T, self.hdr, self.kit,
                      cells_netlist=self.cells_netlist, stop=stop, live=self.live, **kw)
        state = initial_state(deck)
        if self.op.get(state):
            deck = render(name, self.net_file, self.roles, self.T, self.hdr, self.kit,
                          cells_netlist=self.cells_netlist, nodeset=self.op[state],
                          stop=stop, live=self.live, **kw)
        self.state[name] = state
        return (deck, self.workdir / name, dict(kit=self.kit, scale_end=stop, expect="time"))

    def run(self, plots, name):
        state = self.state.get(name)
        if state is not None and state not in self.op:
            self.op[state] = ngspice.initial_solution(self.workdir / name) or None
        return _Run(plots, self.workdir / name, self.hdr)

    def waves(self, out_edges, out_start):
        """PWL strings for every aggressor input so that its output, starting at out_start,
        crosses at each (per-aggressor times, output rising) in turn; delays from
        calibrate."""
        low, high = 0.0, self.vdd
        out = {}
        for k, a in enumerate(self.aggs):
            edges_in = []
            for times, out_rising in out_edges:
                in_rising = out_rising != self.inv[a]
                d = self.place["aggressor_delay"][f"{a}_{'rise' if out_rising else 'fall'}"]
                edges_in.append((times[k] - d, high if in_rising else low))
            out[a] = pwl(out_start if not self.inv[a] else self.vdd - out_start, edges_in,
                         self.T.ramp, self.vdd, self.hdr)
        return out

    def directions(self, direction):
        """Aggressor output directions (rise edge, fall edge) of a deck; a planted
        'aggressor_swapped' fault swaps same and opposite."""
        if "aggressor_swapped" in self.faults:
            direction = "same" if direction == "opposite" else "opposite"
        return (True, False) if direction == "same" else (False, True)

    def delay_job(self, name, direction, skews):
        """Victim rises then falls; aggressors switch at target + skew on each edge.
        skews: {edge: tuple, one skew an aggressor}."""
        dirs = self.directions(direction)
        tgt = self.place["target"]
        out = [([tgt[e] + s for s in skews[e]], r) for e, r in zip(EDGES, dirs)]
        return self.job(name, agg=self.waves(out, 0.0 if dirs[0] else self.vdd))

    def glitch_job(self, name, kind, skews):
        """Victim still (low, or high after one edge); aggressors switch towards the other
        rail at t_glitch + skew."""
        times = [self.T.t_glitch(kind) + s for s in skews]
        if kind == "glitch_low":
            return self.job(name, kind, victim=False, agg=self.waves([(times, True)], 0.0))
        return self.job(name, kind, clk_one_edge=True, d_stays_high=True,
                        agg=self.waves([(times, False)], self.vdd))

    def quiet_inputs(self):
        """PWL of every aggressor input holding its output low."""
        return {a: pwl(self.vdd if self.inv[a] else 0.0, [], self.T.ramp, self.vdd, self.hdr)
                for a in self.aggs}

    def with_q(self, r, e, f):
        """f plus q_delay (victim CLK to the receiving cell's Q) and q_edge (Q's direction)
        on the edge that moves Q in a live run."""
        if self.capture and self.capture[1] == e and f.get("delay") is not None:
            up = self.capture[2] == "rise"
            w = self.win[e]
            f["q_delay"] = r.cross(cells.Q_NODE, "output", up, w) \
                - r.cross("clk", "input", True, w, which="first")
            f["q_edge"] = self.capture[2]
        return f

    def delay_points(self, plots, name, direction, skews, onset=True):
        """{edge: figures} of a delay run, each with its skews and the aggressors' achieved
        placement error (driver-pin crossing minus its aim)."""
        r = self.run(plots, name)
        dirs = self.directions(direction)
        out = {}
        for e, rising in zip(EDGES, dirs):
            f = self.with_q(r, e, r.victim(e, self.win[e],
                                           self.place["onset"][e] if onset else None))
            f["skews"] = tuple(skews[e])
            f["aligned"] = {a: r.switch(f"d_{a}", self.win[e])[0]
                            - (self.place["target"][e] + s) for a, s in zip(self.aggs, skews[e])}
            f["placement_error"] = max(abs(x) for x in f["aligned"].values())
            out[e] = f
        return out

    def glitch_point(self, plots, name, kind, skews):
        T = self.T
        g = self.run(plots, name).glitch(*T.glitch_window(kind), kind == "glitch_high")
        g["skews"] = tuple(skews)
        return g


def scenarios(net_subckt_path, roles, workdir, timing=Timing(), faults=(), kit=None,
              search=None, out=None):
    """Generator of the playback's ngspice jobs, in rounds; returns the net's crosstalk
    figures (SI units):

    result[edge][scenario] = {delay, wire_delay, slew, crossings, failure} for edge
    'rise'/'fall' and scenario 'quiet'/'same'/'opposite' (aggressors at skew 0);
    result[edge]['delta'][s] and ['delta_wire'][s] = the same figure minus quiet;
    result['glitch_low'|'glitch_high'] = {peak, width, threshold, crosses}; and, to judge
    the alignment, result['aggressor_delay'] and result['alignment'] (aggressor driver-pin
    crossing minus its target).

    With `search` (an alignment.Search), the worst-case alignment follows: result['worst']
    (see `_search`).  out: a dict filled as the figures are measured, and returned (a job
    stopped part way keeps there what it measured; result['searched'] holds the search's
    points as they come)."""
    bad = set(faults) - set(FAULTS)
    if bad:
        raise PlaybackError(f"unknown playback fault(s) {sorted(bad)}; known: {sorted(FAULTS)}")
    kit = kit or _kit()
    B = _Bench(Path(net_subckt_path).resolve(), roles, Path(workdir).resolve(), timing, kit,
               tuple(faults))
    T, vdd, inv, aggs = timing, B.vdd, B.inv, B.aggs

    # Round 1.  Quiet aggressors sit with their outputs low.
    t1, t2 = T.t0, T.t0 + T.period
    low, high = 0.0, vdd
    quiet_agg = B.quiet_inputs()
    cal_agg = {a: pwl(high if inv[a] else low, [(t1, low if inv[a] else high),
                                                 (t2, high if inv[a] else low)], T.ramp, vdd,
                      B.hdr)
               for a in aggs}
    quiet_p, cal_p = yield [B.job("quiet", agg=quiet_agg),
                            B.job("calibrate", victim=False, agg=cal_agg)]
    quiet, cal = B.run(quiet_p, "quiet"), B.run(cal_p, "calibrate")

    win = B.win
    result = {} if out is None else out
    result.update({e: {"quiet": quiet.victim(e, win[e])} for e in EDGES})
    # aggressor delays, input threshold -> driver-pin output threshold, by output direction,
    # and how long each driver pin's edge runs before its 50% crossing
    agg_delay, agg_lead = {}, {}
    # each net's 20-80% slew at its driver pin: the edges whose band the wire sees
    driver_slew = {f"victim_{e}": quiet.slew("d_victim", e == "rise", win[e]) for e in EDGES}
    for a in aggs:
        for e in EDGES:
            out_rising = e == "rise"
            in_rising = out_rising != inv[a]
            t_in = cal.cross(f"a_{a}", "input", in_rising, win[e], which="first")
            # the driver pin's switch whichever way it went: the deck's direction follows the
            # Liberty's timing_sense, and a wrong sense must show in the figures, not here
            t_out, went_up = cal.switch(f"d_{a}", (t_in, win[e][1]))
            agg_delay[f"{a}_{e}"] = t_out - t_in
            driver_slew[f"{a}_{e}"] = cal.slew(f"d_{a}", went_up, (t_in, win[e][1]))
            agg_lead[f"{a}_{e}"] = t_out - cal.edge_begins(f"d_{a}", went_up,
                                                            (t_in, win[e][1]))
    # Ringing, from round 1 alone: each net's receiver pin past its rails while that net
    # switches and the others are still (the victim in the quiet run, the aggressors in the
    # calibration run: they switch together there, but sit on either side of the still
    # victim).
    result["ringing"] = {
        net: dict(zip(("overshoot", "undershoot"),
                      (quiet if net == "victim" else cal).ringing(f"r_{net}", T.t0 - T.lead)))
        for net, *_ in B.roles}
    B.place = dict(
        # where the quiet victim driver pin crosses: skew 0 of every aggressor
        target={e: quiet.cross("d_victim", "output", e == "rise", win[e]) for e in EDGES},
        # where the quiet victim driver pin leaves its rail (by SETTLED, the bound a settled
        # net keeps): a receiver crossing before it is the aggressors' alone
        onset={e: quiet.departs("d_victim", e == "rise", win[e]) for e in EDGES},
        aggressor_delay=agg_delay)

    zero = tuple(0.0 for _ in aggs)
    zeros = {e: zero for e in EDGES}
    runs = yield [B.delay_job(d, d, zeros) for d in DIRECTIONS] \
        + [B.glitch_job(g, g, zero) for g in GLITCHES]
    # skew 0: the figures to the receiver's last crossing (as reported), and as the search
    # judges them (a functional failure has no delay)
    shown = {d: B.delay_points(p, d, d, zeros, onset=False) for d, p in zip(DIRECTIONS, runs)}
    points = {d: B.delay_points(p, d, d, zeros) for d, p in zip(DIRECTIONS, runs)}
    for d in DIRECTIONS:
        for e in EDGES:
            result[e][d] = {k: shown[d][e][k] for k in
                            ("delay", "wire_delay", "slew", "crossings", "failure")}
    for e in EDGES:
        q = result[e]["quiet"]
        result[e]["delta"] = {s: result[e][s]["delay"] - q["delay"] for s in DIRECTIONS}
        result[e]["delta_wire"] = {s: result[e][s]["wire_delay"] - q["wire_delay"]
                                   for s in DIRECTIONS}
    for g, p in zip(GLITCHES, runs[2:]):
        result[g] = B.glitch_point(p, g, g, zero)
    result["aggressor_delay"] = agg_delay
    result["driver_slew"] = driver_slew
    result["alignment"] = {d: {e: shown[d][e]["aligned"] for e in EDGES} for d in DIRECTIONS}
    result["vdd"] = vdd
    result["tstep"] = T.tstep
    result["quiet_state"] = QUIET_STATE
    result["placement"] = B.place
    result["operating_points"] = B.op
    if "rise_fall_swapped" in B.faults:
        result["rise"], result["fall"] = result["fall"], result["rise"]
    if search is None:
        return result

    # the skew window of each edge, and the relative-skew half width of the glitches
    tails = {g: B.run(p, g).tail(*T.glitch_window(g), TAIL) - T.t_glitch(g)
             if abs(result[g]["peak"]) > GLITCH_FLOOR else 0.0
             for g, p in zip(GLITCHES, runs[2:])}
    windows, why = {}, {}
    # the shortest Timing.lead that clips neither window nor glitch half width (the
    # case's lead is chosen from it: scripts/settle.py)
    lead_needed = max(result[g]["width"] for g in GLITCHES) + T.ramp
    for e in EDGES:
        rising = e == "rise"
        tgt = B.place["target"][e]
        begins = B.place["onset"][e] - tgt
        ends = quiet.edge_ends("r_victim", rising, win[e]) - tgt
        lead = max(agg_lead.values())
        tail = max(tails["glitch_low" if rising else "glitch_high"], lead)
        lo, hi = begins - tail, ends + lead
        # keep every aggressor input edge inside the victim edge's window
        floor = win[e][0] - tgt + max(agg_delay.values()) + T.ramp
        lead_needed = max(lead_needed, T.lead + floor - lo)
        clipped = lo < floor
        lo = max(lo, floor)
        if not lo < 0 < hi:
            raise PlaybackError(f"run {B.workdir / 'quiet'}: {e} skew window "
                                f"[{lo * 1e12:.1f}, {hi * 1e12:.1f}] ps does not hold skew 0")
        windows[e] = (lo, hi)
        why[e] = (f"from the victim driver pin's departure from its rail "
                  f"({begins * 1e12:+.0f} ps) less the aggressor glitch's decay to "
                  f"{TAIL:.0%} of its peak ({tail * 1e12:.0f} ps)"
                  + (f", clipped at {lo * 1e12:+.0f} ps to keep the aggressor inputs in the "
                     f"edge's window" if clipped else "")
                  + f", to the receiver pin's end of edge ({ends * 1e12:+.0f} ps) plus the "
                  f"aggressor driver pin's lead ({lead * 1e12:.0f} ps)")
    # Relative skews of the glitch search: the aggressors' disturbances add where their peaks
    # lie within the glitch's half-peak width of each other.
    half = min(max(result[g]["width"] for g in GLITCHES), T.lead - T.ramp)
    if not half > 0:
        raise PlaybackError(f"run {B.workdir / 'glitch_low'}: no glitch above "
                            f"{GLITCH_FLOOR * 1e3:g} mV at skew 0; nothing to align")
    result["worst"] = yield from _search(B, search, result, points, windows, half)
    del result["searched"]            # in result['worst'] now, each with its figures
    result["search"] = dict(window=windows, window_reason=why, glitch_half_width=half,
                            lead_needed=lead_needed, clipped=lead_needed > T.lead,
                            settings=search if isinstance(search, alignment.Search) else None)
    return result


def _objective(direction, fig):
    """The searched value of a delay point: the largest delay (opposite) or the smallest
    (same) where the receiver crosses once; None on a functional failure."""
    if fig["failure"] is not None:
        return None
    return fig["delay"] if direction == "opposite" else -fig["delay"]


def _search(B, settings, result, zero_points, windows, half_width):
    """Search every (edge, direction) and glitch kind side by side (`settings`: an
    alignment.Search, or a plan as alignment.plan makes); rise and fall points of
    a direction share runs (a run has one victim rise and one fall).  Returns
    worst[edge][direction] and worst[glitch kind]: the figures at the worst point, its
    skews, every point measured and the runs used."""
    zero = tuple(0.0 for _ in B.aggs)
    starts = {(d, e): _objective(d, zero_points[d][e]) for d in DIRECTIONS for e in EDGES}
    starts.update({(g,): abs(result[g]["peak"]) for g in GLITCHES})
    plan = settings if callable(settings) else alignment.plan(settings)
    searches = plan(len(B.aggs), windows, starts, half_width)
    figures = {key: {zero: (dict(zero_points[key[0]][key[1]]) if len(key) == 2
                            else dict(result[key[0]]))} for key in searches}
    result["searched"] = figures      # as the points come, for a job stopped part way
    runs = {d: 1 for d in DIRECTIONS + GLITCHES}
    steps = alignment.lockstep(searches)
    try:
        asked = next(steps)
        while True:
            jobs, back = [], []
            for d in DIRECTIONS:
                rise, fall = asked.get((d, "rise"), []), asked.get((d, "fall"), [])
                for i in range(max(len(rise), len(fall))):
                    sk = {"rise": rise[i] if i < len(rise) else zero,
                          "fall": fall[i] if i < len(fall) else zero}
                    name = f"search/{d}_{runs[d]:02d}"
                    runs[d] += 1
                    jobs.append(B.delay_job(name, d, sk))
                    back.append(("delay", d, name, sk, i < len(rise), i < len(fall)))
            for g in GLITCHES:
                for sk in asked.get((g,), []):
                    name = f"search/{g}_{runs[g]:02d}"
                    runs[g] += 1
                    jobs.append(B.glitch_job(name, g, sk))
                    back.append(("glitch", g, name, sk))
            plots = yield jobs
            vals = {k: [] for k in asked}
            for b, p in zip(back, plots):
                if b[0] == "delay":
                    _, d, name, sk, has_rise, has_fall = b
                    pts = B.delay_points(p, name, d, sk)
                    for e, has in (("rise", has_rise), ("fall", has_fall)):
                        if has:
                            figures[(d, e)][sk[e]] = dict(pts[e], run=name)
                            vals[(d, e)].append(_objective(d, pts[e]))
                else:
                    _, g, name, sk = b
                    f = B.glitch_point(p, name, g, sk)
                    figures[(g,)][sk] = dict(f, run=name)
                    vals[(g,)].append(abs(f["peak"]))
            asked = steps.send(vals)
    except StopIteration as stop:
        found = stop.value

    worst = {e: {} for e in EDGES}
    for key, fd in found.items():
        best, _ = fd.best
        pts = [dict(figures[key][x], skews=x) for x, _ in fd.points]
        if len(key) == 2:
            d, e = key
            if best is None:
                raise PlaybackError(f"run {B.workdir / 'search'}: every {e} {d} point is a "
                                    f"functional failure")
            w = dict(figures[key][best])
            w["delta"] = w["delay"] - result[e]["quiet"]["delay"]
            w.update(skews=best, points=pts, evaluated=fd.runs, runs=runs[d],
                     failures=[dict(first=a, last=b, valid_before=c, valid_after=dd)
                               for a, b, c, dd in alignment.failure_ranges(fd.common())],
                     failure_kinds=sorted({p["failure_kind"] for p in pts if p["failure"]}))
            worst[e][d] = w
        else:
            (g,) = key
            w = dict(figures[key][best])
            w.update(skews=best, points=pts, evaluated=fd.runs, runs=runs[g])
            worst[g] = w
    return worst


def replay(net_subckt_path, roles, workdir, placement, delay_skews, glitch_skews,
           timing=Timing(), kit=None, operating_points=None, onset=True):
    """Generator: one net played at given skews, placed by `placement` (another playback's
    result['placement'] of the same net: its quiet target, onset and aggressor delays;
    operating_points: its result['operating_points']).
    delay_skews: {direction: {edge: skews}}; glitch_skews: {kind: skews}.  Returns
    {direction: {edge: figures}, kind: figures}.  onset False: a receiver crossing before
    the victim driver pin leaves its rail is measured, not judged a functional failure."""
    kit = kit or _kit()
    B = _Bench(Path(net_subckt_path).resolve(), roles, Path(workdir).resolve(), timing, kit,
               ())
    B.place = placement
    B.op = dict(operating_points or {})
    keys = list(delay_skews) + list(glitch_skews)
    plots = yield [B.delay_job(d, d, delay_skews[d]) for d in delay_skews] \
        + [B.glitch_job(g, g, glitch_skews[g]) for g in glitch_skews]
    out = {}
    for k, p in zip(keys, plots):
        out[k] = (B.delay_points(p, k, k, delay_skews[k], onset) if k in delay_skews
                  else B.glitch_point(p, k, k, glitch_skews[k]))
    return out


def path_runs(net_subckt_path, roles, workdir, placement, delay_skews, timing=Timing(),
              kit=None):
    """Generator: one net's whole-path runs, the victim's receiving cell live (cells.LIVE:
    the victim's edge changes its Q), quiet and each direction at the given skews, placed
    by `placement` (the net's own playback's).  Returns {'quiet' | direction: {edge:
    figures}}, each edge's figures as playback's plus q_delay on the edge that moves Q."""
    kit = kit or _kit()
    B = _Bench(Path(net_subckt_path).resolve(), roles, Path(workdir).resolve(), timing, kit,
               (), live=True)
    if B.capture is None:
        raise PlaybackError(f"{roles[0][2][1]} {roles[0][2][2]}: the receiver pin clocks "
                            f"nothing; a timed path ends there")
    B.place = placement
    plots = yield [B.job("quiet", agg=B.quiet_inputs())] \
        + [B.delay_job(d, d, delay_skews[d]) for d in delay_skews]
    r = B.run(plots[0], "quiet")
    out = {"quiet": {e: B.with_q(r, e, r.victim(e, B.win[e])) for e in EDGES}}
    for d, p in zip(delay_skews, plots[1:]):
        out[d] = B.delay_points(p, d, d, delay_skews[d], onset=False)
    return out


def play(net_subckt_path, roles, workdir, timing=Timing(), workers=None, faults=(),
         search=None):
    """The scenarios of one net (see `scenarios`)."""
    (out,) = ngspice.run_rounds([scenarios(net_subckt_path, roles, workdir, timing, faults,
                                           search=search)], workers)
    if isinstance(out, Exception):
        raise out
    return out
