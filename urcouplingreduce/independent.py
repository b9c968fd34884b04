"""An independent simulation path that checks the playback figures.

Written apart from playback.py, measure.py, raw.py, ngspice.py, cells.py and their deck: it
reads the case's SPEF itself, writes its own deck (decks/independent.sp) with the whole
coupled net as R and C elements between the kit's transistor-level cells, runs ngspice for an
ASCII raw file, reads that and measures with its own NumPy code.  Shared with the kit: the
case data (cases.py), the kit's file paths (kit.py), the SDC's slews (sta.py), the CPU
accounting of runs (runlog.py) and the process pool (jobs.py: job control only).

Conditions (the kit's definitions, so that figures compare): t0 = the case's lead + 0.1 ns,
at least 0.5 ns; P = the case period (its lead + settle); each victim edge measured from
lead before its CLK edge to settle after it (final after the fall, the run's last); every
source a linear ramp whose 20-80% time is the SDC transition, placed to cross the Liberty
input threshold at its named time; quiet aggressor outputs held low; skew of an
aggressor = its driver-pin 50% crossing minus the quiet victim driver pin's.  Aggressor
inputs are placed from a calibration run (victim still, each output rising at t0, falling
at t0 + P): that round's figures compare with the kit's, which places them the same way;
`corrections` further rounds move each input until its driver pin crosses at its aim (the
skew's definition) and give r['exact'].

Whole timed paths (`live`): the victim's receiving flop or latch is wired so that the
victim's edge changes its Q (LIVE, CAPTURE), its Q loaded by the SDC's output load, and
each edge's figures gain q_delay, CLK to that Q: the reference OpenSTA's timed path with
the kit's SDF is checked against (paths.py).
"""
import copy
import hashlib
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path
from string import Template

import numpy as np

from . import cases, jobs, runlog
from .kit import kit as _kit
from .sta import CLOCK_TRANSITION, INPUT_TRANSITION, OUTPUT_LOAD

DECK = Path(__file__).resolve().parent.parent / "decks" / "independent.sp"
# The first CLK edge: the case's lead after a START, and no sooner than T0_MIN (RESET_B
# rises halfway to it, 0.25 ns ahead: about twice the dfrbp recovery time).  Each run ends
# the case's `final` after its last edge.
START, T0_MIN = 0.1e-9, 0.5e-9
# .tran step and TMAX, by convergence (tests/test_independent.py: halving it moves no
# figure by more than half its gate's bound).  On q2_scd_m2_80 (skew 0; its 60 ps wide
# glitches move most) against 1 ps: 1.5 ps 0.14 mV, 2 ps 0.34 mV, 3 ps 1.03 mV, 4 ps
# 1.19 mV on a glitch peak gated at 1 mV; time figures 0.06 ps at 2 ps, 0.19 at 3 and 0.25
# at 4 (gate 0.5 ps).  On spine_rc 2 ps is within 0.034 ps and 0.017 mV of 0.5 ps.  A step
# of its own, not the kit's 5 ps: no step artefact shared.
TSTEP = 2e-12
RUN_PAST = 40e-12       # the run goes this far past tstop; measurements end at tstop
MAX_POINTS = 20000      # tstop / tstep of a deck; more is refused
CORRECTIONS = 3         # placement rounds after the calibrated one
TIME_GRID = 1e-14       # source corners snapped to this: no two corners 1e-20 s apart
# ngspice's MINBREAK: a source corner that a run of equal steps reaches a round-off short
# (1e-22 s) is taken as reached.  Left at ngspice's own 1e-10 of the step, the forced
# leftover step does not converge and the run aborts ("Timestep too small") where a corner
# lies a whole number of steps and a half after the one before.
MINBREAK = 1e-16
EDGES = ("rise", "fall")
DIRECTIONS = ("same", "opposite")
GLITCHES = ("glitch_low", "glitch_high")
QUIET_STATE = "aggressor outputs held low"

# Tie-offs of inputs nothing drives, by (cell, pin): clocks and data low; active-low
# reset, set and latch gate high (inactive, holding); scan enable high, scan data low;
# clock-gate enable and test low.
TIES = {
    ("sg13g2_dfrbp_1", "CLK"): 0, ("sg13g2_dfrbp_1", "D"): 0, ("sg13g2_dfrbp_1", "RESET_B"): 1,
    ("sg13g2_dfrbp_2", "CLK"): 0, ("sg13g2_dfrbp_2", "D"): 0, ("sg13g2_dfrbp_2", "RESET_B"): 1,
    ("sg13g2_dllrq_1", "D"): 0, ("sg13g2_dllrq_1", "GATE_N"): 1, ("sg13g2_dllrq_1", "RESET_B"): 1,
    ("sg13g2_sdfbbp_1", "CLK"): 0, ("sg13g2_sdfbbp_1", "D"): 0,
    ("sg13g2_sdfbbp_1", "RESET_B"): 1, ("sg13g2_sdfbbp_1", "SCD"): 0,
    ("sg13g2_sdfbbp_1", "SCE"): 1, ("sg13g2_sdfbbp_1", "SET_B"): 1,
    ("sg13g2_slgcp_1", "CLK"): 0, ("sg13g2_slgcp_1", "GATE"): 0, ("sg13g2_slgcp_1", "SCE"): 0,
}
# A whole timed path runs on through a receiving flop or latch to its Q: these receiver
# pins (cell, pin) get their other inputs set so that the victim's edge changes Q, and the
# victim edge that does it and Q's direction.  The flop: D high, reset released before the
# first CLK edge, so the victim's rise captures a 1.  The latch (open while GATE_N is low):
# D falls while the victim holds it closed (between its rise and fall), so the victim's
# fall opens it and Q falls.
LIVE = {("sg13g2_dfrbp_1", "CLK"): {"D": "vdd", "RESET_B": "rstb"},
        ("sg13g2_dllrq_1", "GATE_N"): {"D": "d"}}
CAPTURE = {("sg13g2_dfrbp_1", "CLK"): ("Q", "rise", True),
           ("sg13g2_dllrq_1", "GATE_N"): ("Q", "fall", False)}
OUTPUTS = ("Q", "Q_N", "X", "Y", "GCLK")                     # left open when unused
SUPPLIES = {"VDD": "vdd", "VSS": "0"}
FLOP_INPUTS = {"CLK": "clk", "D": "d", "RESET_B": "rstb"}   # victim driver pin -> source
SPEF_UNITS = {"C": {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}, "R": {"OHM": 1.0, "KOHM": 1e3},
              "L": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6, "NH": 1e-9}}


class IndependentError(RuntimeError):
    pass


# ---------------------------------------------------------------- SPEF, Liberty, cells
def read_spef(path):
    """({net: {'conn': [(node, 'I'|'O', cell)], 'cap': [(node, F)], 'res': [(a, b, ohm)]}},
    [(a, b, F)] coupling caps, each pair once although both nets list it)."""
    path = Path(path)
    unit, names, nets, cc, net, section = {}, {}, {}, {}, None, None

    def name(s):
        head, sep, tail = s.partition(":")
        return names.get(head, head) + sep + tail

    def value(s, kind, n):
        if kind not in unit:
            raise IndependentError(f"{path}:{n}: a value before *{kind}_UNIT")
        return float(s.split(":")[0]) * unit[kind]     # a triplet's first value

    for n, line in enumerate(path.read_text().splitlines(), 1):
        w = line.split()
        if not w or w[0].startswith("//"):
            continue
        if w[0] in ("*C_UNIT", "*R_UNIT", "*L_UNIT"):
            scale = SPEF_UNITS[w[0][1]].get(w[2].upper())
            if scale is None:
                raise IndependentError(f"{path}:{n}: unknown unit {w[2]}")
            unit[w[0][1]] = float(w[1]) * scale
        elif w[0] in ("*NAME_MAP", "*CONN", "*CAP", "*RES", "*INDUC"):
            section = w[0]
        elif w[0] == "*D_NET":
            net, section = name(w[1]), None
            nets[net] = dict(conn=[], cap=[], res=[], ind=[])
        elif w[0] == "*END":
            net = section = None
        elif section == "*NAME_MAP" and len(w) == 2:
            names[w[0]] = w[1]
        elif section == "*CONN" and w[0] in ("*I", "*P"):
            nets[net]["conn"].append((name(w[1]), w[2], w[4] if len(w) > 4 else None))
        elif section == "*CAP" and len(w) == 3:
            nets[net]["cap"].append((name(w[1]), value(w[2], "C", n)))
        elif section == "*CAP" and len(w) == 4:
            key, c = frozenset((name(w[1]), name(w[2]))), value(w[3], "C", n)
            if key in cc and abs(cc[key] - c) > 1e-5 * c:
                raise IndependentError(f"{path}:{n}: coupling {w[1]} {w[2]} is {c} F here, "
                                       f"{cc[key]} F in the other net")
            cc[key] = c
        elif section == "*RES" and len(w) == 4:
            nets[net]["res"].append((name(w[1]), name(w[2]), value(w[3], "R", n)))
        elif section == "*INDUC" and len(w) == 4:
            nets[net]["ind"].append((name(w[1]), name(w[2]), value(w[3], "L", n)))
        elif section is not None and section != "*NAME_MAP":
            raise IndependentError(f"{path}:{n}: cannot read {line.strip()!r}")
    return nets, [(*sorted(k), c) for k, c in cc.items()]


def liberty_header(path):
    """Thresholds (fractions), nom_voltage (V) and nom_temperature of the library header."""
    text = Path(path).read_text()
    head = text[:re.search(r"^\s*cell\s*\(", text, re.M).start()]
    out = {}
    for key in [f"{k}_threshold_pct_{e}" for k in ("input", "output", "slew_lower",
                                                   "slew_upper") for e in EDGES] \
            + ["nom_voltage", "nom_temperature"]:
        m = re.search(rf"^\s*{key}\s*:\s*([-+0-9.eE]+)\s*;", head, re.M)
        if m is None:
            raise IndependentError(f"{path}: no {key} in the library header")
        out[key] = float(m.group(1)) / (100 if "pct" in key else 1)
    return out


def inverts(liberty_path, cell, pin):
    """(inverting, input pin) of a one-input cell's output `pin`, from its `function`."""
    text = Path(liberty_path).read_text()
    start = re.search(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)", text, re.M)
    if start is None:
        raise IndependentError(f"{liberty_path}: no cell {cell}")
    nxt = re.compile(r"^\s*cell\s*\(", re.M).search(text, start.end())
    body = text[start.end():nxt.start() if nxt else len(text)]
    m = re.search(rf"\bpin\s*\(\s*\"?{pin}\"?\s*\)\s*\{{(.*?)(\bpin\s*\(|\Z)", body, re.S)
    f = m and re.search(r"\bfunction\s*:\s*\"([^\"]*)\"", m.group(1))
    if not f:
        raise IndependentError(f"{liberty_path}: no function on {cell}/{pin}")
    fn = f.group(1).replace(" ", "")
    inv = re.fullmatch(r"!\(?(\w+)\)?|\(!(\w+)\)", fn)
    if inv:
        return True, inv.group(1) or inv.group(2)
    buf = re.fullmatch(r"\(?(\w+)\)?", fn)
    if buf:
        return False, buf.group(1)
    raise IndependentError(f"{cell}/{pin} function {fn!r} is neither a buffer nor an inverter")


def subckt_ports(spice_path):
    text = re.sub(r"\n\+", " ", Path(spice_path).read_text())
    return {m.group(1): m.group(2).split()
            for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)", text, re.M | re.I)}


# ---------------------------------------------------------------- deck
def _node(spef_node):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", spef_node).lower()


def _pwl(level0, edges, vdd, hdr, ramp):
    """PWL text from level0 (0/1) through each (time at the input threshold, new level);
    ramp[rising] is the 0-100% time."""
    pts, v = [(0.0, level0)], level0
    for t, new in edges:
        rising = new > v
        f = hdr["input_threshold_pct_rise"] if rising else 1 - hdr["input_threshold_pct_fall"]
        start = round((t - f * ramp[rising]) / TIME_GRID) * TIME_GRID
        if start <= pts[-1][0]:
            raise IndependentError(f"source edge at {t:.4g} s overlaps the one before")
        pts += [(start, v), (start + ramp[rising], new)]
        v = new
    return " ".join(f"{t:.6e} {lv * vdd:.6g}" for t, lv in pts)


def crossings(t, v, level, rising, lo, hi):
    """Every crossing of `level` in [lo, hi], rising or falling, linearly interpolated."""
    m = (t >= lo) & (t <= hi)
    t, d = t[m], v[m] - level
    past = d >= 0 if rising else d <= 0
    i = np.flatnonzero(~past[:-1] & past[1:])
    return t[i] - d[i] * (t[i + 1] - t[i]) / (d[i + 1] - d[i])


class Bench:
    """One case: its net, cells and stimulus.  Renders decks and measures their waves."""

    def __init__(self, name, kit=None, live=False):
        self.kit = kit or _kit()
        self.name, case = name, cases.get(name)
        self.roles, self.P = case.roles(), case.lead + case.settle
        self.t0 = T0 = max(case.lead + START, T0_MIN)
        self.hdr = h = liberty_header(self.kit.liberty)
        self.vdd, self.tstop = h["nom_voltage"], T0 + self.P + case.final
        self.ramp = {src: {r: tr / (h[f"slew_upper_threshold_pct_{e}"]
                                   - h[f"slew_lower_threshold_pct_{e}"])
                           for r, e in ((True, "rise"), (False, "fall"))}
                     for src, tr in (("clock", CLOCK_TRANSITION), ("input", INPUT_TRANSITION))}
        self.windows = {"rise": (T0 - case.lead, T0 + case.settle),
                        "fall": (T0 + self.P - case.lead, self.tstop)}
        self.t_glitch = T0 + self.P
        self.glitch_window = self.windows["fall"]
        spef = cases.spef_path(name)
        nets, cc = read_spef(spef)
        self.aggs = [net for net, *_ in self.roles[1:]]
        self.inv, self.saves, wire, driven = {}, {"clk": "clk"}, [], {}
        for k, (net, drv, rcv) in enumerate(self.roles):
            if net not in nets:
                raise IndependentError(f"{spef}: no *D_NET {net}")
            if k == 0:
                key = (rcv[1], rcv[2])
                self.capture = CAPTURE.get(key) if live else None
                if self.capture:
                    driven.setdefault(rcv[0], {}).update(LIVE[key])
                    driven[rcv[0]][self.capture[0]] = self.saves["q_victim"] = \
                        f"q_{rcv[0]}".lower()
            for (inst, cell, pin), d in ((drv, "O"), (rcv, "I")):
                if (f"{inst}:{pin}", d, cell) not in nets[net]["conn"]:
                    raise IndependentError(f"{spef}: {net} *CONN lacks {inst}:{pin} {d} {cell}")
            self.saves[f"d_{net}"] = driven.setdefault(drv[0], {})[drv[2]] = \
                _node(f"{drv[0]}:{drv[2]}")
            self.saves[f"r_{net}"] = driven.setdefault(rcv[0], {})[rcv[2]] = \
                _node(f"{rcv[0]}:{rcv[2]}")
            if k == 0:
                driven[drv[0]].update(FLOP_INPUTS)
            else:
                self.inv[net], a = inverts(self.kit.liberty, drv[1], drv[2])
                driven[drv[0]][a] = self.saves[f"in_{net}"] = f"in_{net}"
            wire += [f"R{net}_{j} {_node(a)} {_node(b)} {r:.9g}"
                     for j, (a, b, r) in enumerate(nets[net]["res"], 1)]
            wire += [f"C{net}_{j} {_node(a)} 0 {c:.9g}"
                     for j, (a, c) in enumerate(nets[net]["cap"], 1)]
            wire += [f"L{net}_{j} {_node(a)} {_node(b)} {v:.9g}"
                     for j, (a, b, v) in enumerate(nets[net]["ind"], 1)]
        wire += [f"Cc_{j} {_node(a)} {_node(b)} {c:.9g}" for j, (a, b, c) in enumerate(cc, 1)]
        if self.capture:
            # the receiving cell's Q drives the SDC's output load, as in OpenSTA's design
            wire.append(f"Cq_load {self.saves['q_victim']} 0 {OUTPUT_LOAD:.9g}")
        ports, lines = subckt_ports(self.kit.cells_spice), []
        for _, drv, rcv in self.roles:
            for inst, cell, _ in (drv, rcv):
                if cell not in ports:
                    raise IndependentError(f"{self.kit.cells_spice}: no .subckt {cell}")
                conn = []
                for p in ports[cell]:
                    if p in driven[inst]:
                        conn.append(driven[inst][p])
                    elif p in SUPPLIES:
                        conn.append(SUPPLIES[p])
                    elif (cell, p) in TIES:
                        conn.append("vdd" if TIES[(cell, p)] else "0")
                    elif p in OUTPUTS:
                        conn.append(f"open_{inst}_{p}".lower())
                    else:
                        raise IndependentError(f"{cell}/{p}: no tie-off for this pin")
                lines.append(f"X{inst} {' '.join(conn)} {cell}")
        self.cells, self.wire = "\n".join(lines), "\n".join(wire)

    def deck(self, title, victim, aggs, tstep=TSTEP):
        """victim: 'toggle' (Q rises at CLK edge 1, falls at edge 3), 'still' (CLK low) or
        'once' (one CLK edge, D stays high).  aggs: {net: (input level at 0, [(t, level)])}."""
        P, h, vdd, ramp, T0 = self.P, self.hdr, self.vdd, self.ramp["input"], self.t0
        clk = {"toggle": [(T0 + k * P / 2, (k + 1) % 2) for k in range(4)], "still": [],
               "once": [(T0, 1)]}[victim]
        d = [] if victim == "once" else [(T0 + P / 2, 0)]
        src = [f"Vclk clk 0 PWL({_pwl(0, clk, vdd, h, self.ramp['clock'])})",
               f"Vd d 0 PWL({_pwl(1, d, vdd, h, ramp)})",
               f"Vrstb rstb 0 PWL({_pwl(0, [(T0 / 2, 1)], vdd, h, ramp)})"]
        src += [f"Vin_{a} in_{a} 0 PWL({_pwl(*aggs[a], vdd, h, ramp)})" for a in self.aggs]
        run_to = self.tstop + RUN_PAST
        if run_to / tstep > MAX_POINTS:
            raise IndependentError(f"{self.name} {title}: {run_to / tstep:.0f} points, more "
                                   f"than {MAX_POINTS}")
        return Template(DECK.read_text()).substitute(
            title=f"{self.name} {title}", corner_lib=self.kit.corner_lib,
            corner=self.kit.corner, temp=f"{h['nom_temperature']:g}", vdd=f"{vdd:g}",
            sources="\n".join(src), cells=self.cells, wire=self.wire,
            saves=" ".join(f"v({n})" for n in self.saves.values()),
            tstep=f"{tstep:g}", tstop=f"{run_to:.6e}", tmax=f"{tstep:g}",
            minbreak=f"{MINBREAK:g}")

    # ------------------------------------------------------------ measurement
    def cross(self, w, sig, frac, rising, lo, hi, which=-1):
        times = crossings(w["time"], w[sig], frac * self.vdd, rising, lo, hi)
        if not len(times):
            raise IndependentError(f"run {w['folder']}: {sig} never crosses {frac:.0%} "
                                   f"{'up' if rising else 'down'} in [{lo:.4g}, {hi:.4g}] s")
        return float(times[which])

    def driver_pin(self, w, net, rising, window):
        frac = self.hdr[f"output_threshold_pct_{'rise' if rising else 'fall'}"]
        return self.cross(w, f"d_{net}", frac, rising, *window)

    def edge(self, w, e):
        """Victim figures of one edge, to the receiver pin's last crossing in the window."""
        h, rising, (lo, hi) = self.hdr, e == "rise", self.windows[e]
        t_clk = self.cross(w, "clk", h["input_threshold_pct_rise"], True, lo, hi, which=0)
        t_d = self.driver_pin(w, "victim", rising, (lo, hi))
        t_r = self.cross(w, "r_victim", h[f"input_threshold_pct_{e}"], rising, lo, hi)
        near, far = h[f"slew_lower_threshold_pct_{e}"], h[f"slew_upper_threshold_pct_{e}"]
        if not rising:
            near, far = far, near
        t_far = self.cross(w, "r_victim", far, rising, lo, hi)
        t_near = self.cross(w, "r_victim", near, rising, lo, t_far)
        n = len(crossings(w["time"], w["r_victim"], h[f"input_threshold_pct_{e}"] * self.vdd,
                          rising, lo, hi))
        out = dict(delay=t_r - t_clk, wire_delay=t_r - t_d, clk_to_q=t_d - t_clk,
                   slew=t_far - t_near, crossings=n)
        if self.capture and self.capture[1] == e:
            up = self.capture[2]
            frac = h[f"output_threshold_pct_{'rise' if up else 'fall'}"]
            out["q_delay"] = self.cross(w, "q_victim", frac, up, lo, hi) - t_clk
        return out

    def glitch(self, w):
        """Peak: largest signed deviation from the level at the window start; width: how
        long |deviation| stays above half the peak around it."""
        lo, hi = self.glitch_window
        t, v = w["time"], w["r_victim"]
        keep = (t >= lo) & (t <= hi)
        ts, dev = t[keep], v[keep] - np.interp(lo, t, v)
        k = int(np.argmax(np.abs(dev)))
        peak = float(dev[k])
        s = dev / peak if peak else dev
        left, right = np.flatnonzero(s[:k] < 0.5), np.flatnonzero(s[k:] < 0.5)
        if peak == 0 or not len(left) or not len(right):
            raise IndependentError(f"run {w['folder']}: glitch of {peak:.3g} V has no half-"
                                   f"peak crossing on both sides in [{lo:.4g}, {hi:.4g}] s")
        i, j = left[-1], k + right[0]
        t_l = ts[i] + (ts[i + 1] - ts[i]) * (0.5 - s[i]) / (s[i + 1] - s[i])
        t_r = ts[j - 1] + (ts[j] - ts[j - 1]) * (s[j - 1] - 0.5) / (s[j - 1] - s[j])
        return dict(peak=peak, width=float(t_r - t_l))


# ---------------------------------------------------------------- runs
def read_raw(path):
    """{vector name: array} of an ASCII raw file with one real plot."""
    head, sep, body = Path(path).read_text().partition("\nValues:\n")
    nv = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    npt = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not sep or not nv or not npt or "Flags: real" not in head or head.count("Plotname:") != 1:
        raise IndependentError(f"{path}: not one real ASCII plot")
    nv, npt = int(nv.group(1)), int(npt.group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:", 1)[1], re.M)
    tok = body.split()
    if len(names) != nv or len(tok) != npt * (nv + 1):
        raise IndependentError(f"{path}: {len(tok)} values for {npt} points of {nv} vectors")
    a = np.array(tok, dtype=float).reshape(npt, nv + 1)
    return {n: a[:, k + 1] for k, n in enumerate(names)}


def simulate(deck, folder, saves, tstop, kit=None):
    """Run one deck in its own folder: {signal: array, 'time', 'folder', 'cpu'}."""
    kit = kit or _kit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for f in ("out.raw", "ngspice.log"):
        (folder / f).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text()
                                       + "\nset num_threads=1\nset filetype=ascii\n")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK=kit.pdk, PDK_ROOT=str(kit.root.parent))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    p = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "-r", "out.raw",
                        "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    runlog.record("independent", folder, hashlib.sha1(deck.encode()).hexdigest()[:16],
                  after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)
    log = p.stdout + p.stderr
    (folder / "ngspice.log").write_text(log)
    bad = re.search(r"^.*\b(error|timestep too small|singular matrix)\b.*$", log, re.M | re.I)
    if p.returncode or bad:
        raise IndependentError(f"run {folder}: ngspice exit {p.returncode}"
                               + (f", log: {bad.group(0).strip()!r}" if bad else ""))
    if not (folder / "out.raw").is_file():
        raise IndependentError(f"run {folder}: no out.raw")
    vec = read_raw(folder / "out.raw")
    if vec["time"][-1] < tstop:
        raise IndependentError(f"run {folder}: out.raw ends at {vec['time'][-1]:.4g} s, "
                               f"before {tstop:.4g} s")
    out = {"time": vec["time"], "folder": str(folder),
           "cpu": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime}
    for sig, node in saves.items():
        if f"v({node})" not in vec:
            raise IndependentError(f"run {folder}: no v({node}) in out.raw")
        out[sig] = vec[f"v({node})"]
    return out


def _sim(job):
    return simulate(*job)


def workers_default():
    n = os.environ.get("URCOUPLINGREDUCE_JOBS", "")
    if n and (not n.isdigit() or int(n) < 1):
        raise IndependentError(f"URCOUPLINGREDUCE_JOBS={n!r}: a positive count")
    return int(n) if n else len(os.sched_getaffinity(0))


def run_rounds(procedures, workers=None, progress=None):
    """Drive generators that yield lists of jobs and receive their waves: each round of
    all of them in one process pool, one ngspice thread a worker.  A failed run raises
    (the pool ended at once: jobs.Pool).  progress(folder, None, 'run') as each run ends."""
    out, pending = [None] * len(procedures), {}

    def step(i, send):
        try:
            pending[i] = send()
        except StopIteration as stop:
            out[i] = stop.value

    def done(f, folder):
        if progress is not None and not f.cancelled() and f.exception() is None:
            progress(folder, None, "run")

    for i, g in enumerate(procedures):
        step(i, g.__next__)
    with jobs.Pool(workers or workers_default()) as pool:
        while pending:
            batch = dict(pending)
            pending.clear()
            futures = {i: [pool.submit(_sim, job) for job in jobs_] for i, jobs_ in
                       batch.items()}
            for i, fs in futures.items():
                for f, job in zip(fs, batch[i]):
                    f.add_done_callback(lambda f, folder=job[1]: done(f, folder))
            for i, fs in futures.items():
                waves = [f.result() for f in fs]
                step(i, lambda g=procedures[i], w=waves: g.send(w))
    return out


# ---------------------------------------------------------------- scenarios
def playing(name, workdir, skews=None, base=None, tstep=TSTEP, flip=(),
            corrections=CORRECTIONS, kit=None, live=False, zero=True):
    """Generator of one case's runs (see `play`)."""
    B = Bench(name, kit, live)
    W = Path(workdir).resolve()
    h, aggs, inv = B.hdr, B.aggs, B.inv
    at_zero, zero = zero, tuple(0.0 for _ in B.aggs)
    count = dict(runs=0, cpu=0.0)

    def run(specs, tag):
        count["runs"] += len(specs)
        waves = yield [(B.deck(s["title"], s["victim"], s["inputs"], tstep),
                        W / f"{s['title']}{tag}", B.saves, B.tstop, B.kit) for s in specs]
        count["cpu"] += sum(w["cpu"] for w in waves)
        return waves

    if base is None:
        rest = {a: (int(inv[a]), []) for a in aggs}                    # outputs low
        cal = {a: (int(inv[a]), [(B.t0, 1 - inv[a]), (B.t0 + B.P, int(inv[a]))]) for a in aggs}
        quiet_w, cal_w = yield from run([dict(title="quiet", victim="toggle", inputs=rest),
                                         dict(title="calibrate", victim="still", inputs=cal)],
                                        "")
        target = {e: B.driver_pin(quiet_w, "victim", e == "rise", B.windows[e]) for e in EDGES}
        agg_delay = {}
        for a in aggs:
            for e in EDGES:
                lo, hi = B.windows[e]
                up_in = (e == "rise") != inv[a]
                frac = h[f"input_threshold_pct_{'rise' if up_in else 'fall'}"]
                t_in = B.cross(cal_w, f"in_{a}", frac, up_in, lo, hi, which=0)
                agg_delay[f"{a}_{e}"] = B.driver_pin(cal_w, a, e == "rise", (t_in, hi)) - t_in
        quiet = {e: B.edge(quiet_w, e) for e in EDGES}
        result = {e: {"quiet": quiet[e]} for e in EDGES}
        result.update(aggressor_delay=agg_delay, vdd=B.vdd, tstep=tstep, quiet_state=QUIET_STATE,
                      placement=dict(target=target, quiet=quiet), runs=0, cpu=0.0)
    else:
        result = copy.deepcopy(base)
        target, agg_delay = base["placement"]["target"], base["aggressor_delay"]
        quiet = base["placement"]["quiet"]
    plan = [] if (base is not None or not at_zero) and not flip else \
        [(d, {e: zero for e in EDGES}, "") for d in DIRECTIONS] + [(g, zero, "") for g in GLITCHES]
    plan += [(k, v, "worst_") for k, v in (skews or {}).items()]

    # Each scenario: the victim's mode; each aggressor's output start and edges (aim of its
    # driver-pin crossing, output rising, window); `flip`ped aggressors switch the wrong way.
    specs = []
    for what, sk, tag in plan:
        up = {a: (what in ("same", "glitch_low")) != (a in flip) for a in aggs}
        if what in DIRECTIONS:
            edges = {a: [(target[e] + sk[e][k], (e == "rise") == up[a], B.windows[e])
                         for e in EDGES] for k, a in enumerate(aggs)}
            victim = "toggle"
        else:
            edges = {a: [(B.t_glitch + sk[k], up[a], B.glitch_window)]
                     for k, a in enumerate(aggs)}
            victim = "still" if what == "glitch_low" else "once"
        specs.append(dict(title=tag + what, kind=what, skews=sk, victim=victim, edges=edges,
                          start_high={a: not up[a] for a in aggs},
                          t_in={a: [aim - agg_delay[f"{a}_{'rise' if r else 'fall'}"]
                                    for aim, r, _ in edges[a]] for a in aggs}))
    rounds = []
    for rnd in range(corrections + 1 if specs else 0):
        for s in specs:
            s["inputs"] = {a: (int(s["start_high"][a] != inv[a]),
                               [(t, int(r != inv[a])) for t, (_, r, _) in
                                zip(s["t_in"][a], s["edges"][a])]) for a in aggs}
        waves = yield from run(specs, f"_{rnd}")
        for s, w in zip(specs, waves):
            s["error"] = {a: [B.driver_pin(w, a, r, win) - aim for aim, r, win in s["edges"][a]]
                          for a in aggs}
            s["t_in"] = {a: [_secant(s, a, i) for i in range(len(s["edges"][a]))] for a in aggs}
        rounds.append(_figures(B, specs, waves, quiet))
    for part, into in ((rounds[:1], result), (rounds[1:], result.setdefault("exact", {}))):
        for k, v in (part[-1] if part else {}).items():
            if k in EDGES or k == "alignment":
                into.setdefault(k, {}).update(v)
            else:
                into[k] = v
    if not result["exact"]:
        del result["exact"]
    result.update(runs=result["runs"] + count["runs"], cpu=result["cpu"] + count["cpu"])
    return result


def _secant(s, a, i):
    """Next input time of aggressor a's edge i: a secant step on (input time, placement
    error) over the last two rounds; slope 1 after the first, or where the input barely
    moved (the other aggressors' moves then dominate the slope).  The victim's coupled edge
    moves a driver's delay with its timing: slope 1 alone left 2.6 ps of 14.5 on spine_rc.
    The slope is kept within [0.5, 2]: at 0.25 an aggressor overshot by 0.9 ps."""
    hist = s.setdefault("hist", {}).setdefault((a, i), [])
    hist.append((s["t_in"][a][i], s["error"][a][i]))
    (t1, e1), slope = hist[-1], 1.0
    if len(hist) > 1 and abs(t1 - hist[-2][0]) > 0.2e-12:
        slope = min(max((e1 - hist[-2][1]) / (t1 - hist[-2][0]), 0.5), 2.0)
    return t1 - e1 / slope


def _figures(B, specs, waves, quiet):
    """One round's figures: {edge: {direction: figures, 'delta'}, glitch kind: figures,
    'alignment', 'worst'} of the scenarios it played."""
    out, worst = {}, {}
    for s, w in zip(specs, waves):
        what, err = s["kind"], s["error"]
        into = worst if s["title"].startswith("worst_") else out
        if what in DIRECTIONS:
            for i, e in enumerate(EDGES):
                f = B.edge(w, e)
                f.update(delta=f["delay"] - quiet[e]["delay"], skews=tuple(s["skews"][e]),
                         alignment={a: x[i] for a, x in err.items()})
                into.setdefault(e, {})[what] = f
                if into is out:
                    out[e].setdefault("delta", {})[what] = f["delta"]
                    out.setdefault("alignment", {}).setdefault(what, {})[e] = f["alignment"]
        else:
            into[what] = dict(B.glitch(w), skews=tuple(s["skews"]),
                              alignment={a: x[0] for a, x in err.items()})
            if into is out:
                out.setdefault("alignment", {})[what] = into[what]["alignment"]
    if worst:
        out["worst"] = worst
    return out


def play_many(items, workers=None, progress=None):
    """play() of many cases, each round of all of them in one pool.  items: dicts of
    play()'s keywords (case_name, workdir, skews, base, tstep, flip, corrections) and
    `live` (the receiver wired so that the victim's edge changes its Q: LIVE; each edge's
    figures then hold q_delay, CLK to the receiver's Q, on the edge CAPTURE names) and
    `zero` (False: no skew-0 scenarios, only quiet, calibrate and the given skews)."""
    return run_rounds([playing(it["case_name"], it["workdir"], it.get("skews"),
                               it.get("base"), it.get("tstep", TSTEP), it.get("flip", ()),
                               it.get("corrections", CORRECTIONS), live=it.get("live", False),
                               zero=it.get("zero", True)) for it in items], workers,
                      progress)


def play(case_name, workdir, skews=None, workers=None, base=None, tstep=TSTEP, flip=(),
         corrections=CORRECTIONS):
    """One case's figures, SI units, in the kit's key layout:

    r[edge][scenario] = {delay, wire_delay, clk_to_q, slew, crossings} for edge 'rise' /
    'fall', scenario 'quiet' / 'same' / 'opposite' (skew 0), the last two also with delta,
    skews and alignment (achieved placement error: driver-pin crossing minus its aim, by
    aggressor net); r[edge]['delta'][direction]; r['glitch_low' | 'glitch_high'] = {peak,
    width, skews, alignment}; r['aggressor_delay'][f'{net}_{output edge}'] (calibration
    run); r['alignment'][direction][edge][net], r['alignment'][glitch kind][net];
    r['placement'] = {target: quiet victim driver-pin crossing by edge, quiet};
    r['runs'], r['cpu'] (ngspice CPU-seconds).  These are played where the calibration
    places the aggressors (the kit's method), to compare with the kit's figures at the
    same physical alignment.  With corrections > 0, r['exact'] holds the scenario figures
    (and alignment) after that many rounds moving every aggressor onto its aim.

    skews: {'same' | 'opposite': {edge: (one skew an aggressor, roles order)},
    'glitch_low' | 'glitch_high': (skews)} adds r['worst'][edge][direction] and
    r['worst'][glitch kind] played there (and r['exact']['worst']).  base: an earlier
    result of the same case whose quiet and calibration runs and skew-0 figures are kept.
    flip: aggressor nets played the wrong way round in every scenario but quiet and
    calibrate (a planted wrong sense; with a base, the skew-0 scenarios are played again)."""
    (out,) = run_rounds([playing(case_name, workdir, skews, base, tstep, flip, corrections)],
                        workers)
    return out


# ---------------------------------------------------------------- comparison
def figures(f, worst=True):
    """{figure name: value} of a result in the kit's layout (the kit's or this path's):
    delay, wire delay, slew and clk_to_q (delay - wire_delay) of each edge and scenario,
    delta delays, glitch peaks (V) and widths, aggressor delays; with `worst`, the same at
    the worst skews where the result has them."""
    out = {}

    def delay_figs(prefix, x):
        for k in ("delay", "wire_delay", "slew"):
            out[f"{prefix} {k}"] = x[k]
        out[f"{prefix} clk_to_q"] = x["delay"] - x["wire_delay"]

    for e in EDGES:
        for s in ("quiet",) + DIRECTIONS:
            delay_figs(f"{e} {s}", f[e][s])
        for d in DIRECTIONS:
            out[f"{e} {d} delta"] = f[e]["delta"][d]
    for g in GLITCHES:
        out[f"{g} peak"], out[f"{g} width"] = f[g]["peak"], f[g]["width"]
    for k, v in f["aggressor_delay"].items():
        out[f"aggressor_delay {k}"] = v
    if worst and "worst" in f:
        w = f["worst"]
        for e in EDGES:
            for d in DIRECTIONS:
                delay_figs(f"worst {e} {d}", w[e][d])
                out[f"worst {e} {d} delta"] = w[e][d]["delta"]
        for g in GLITCHES:
            out[f"worst {g} peak"], out[f"worst {g} width"] = w[g]["peak"], w[g]["width"]
    return out


def kind(figure):
    """A figure's class: 'glitch' (a peak, volts), 'wire' (a wire delay), 'time'."""
    return {"peak": "glitch", "wire_delay": "wire"}.get(figure.split()[-1], "time")


def worst_skews(kit_figs):
    """A searched net's worst skews (the kit's result['worst']) in play()'s `skews` layout."""
    w = kit_figs["worst"]
    out = {d: {e: tuple(w[e][d]["skews"]) for e in EDGES} for d in DIRECTIONS}
    out.update({g: tuple(w[g]["skews"]) for g in GLITCHES})
    return out
