"""The kit's shipped timing tables as a second reference for its ngspice figures.

Each driver stage the playback measures is looked up in the typical Liberty's NLDM tables:
the victim flop's CLK->Q (quiet aggressors, at its driver pin) and each aggressor driver's
input->output delay (victim still, at its driver pin), cell_rise for an output rising edge
and cell_fall for a falling one.  The lookup point is the stimulus's slew (the SDC's 20-80%
transition) and the net's total capacitance as OpenSTA sees it with
-keep_capacitive_coupling: ground caps, coupling caps grounded at factor 1, and the receiver
pin's Liberty `capacitance`.  The cells' spice netlists are schematic (no layout parasitics),
so the specification's bound for plain netlists applies: median |error| at most
gates.MEDIAN_PLAIN.  SI units throughout; Liberty units are converted in liberty.py.
"""
import statistics
from dataclasses import dataclass

import numpy as np

from . import cases, gates, liberty, spef, sta
from .kit import kit as _kit

EDGES = ("rise", "fall")
DELAY_TABLE = {"rise": "cell_rise", "fall": "cell_fall"}     # by the OUTPUT edge
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
# A clocked arc's input edge is its timing_type's, whatever its sense (non_unate on a flop).
_CLOCKED = {"rising_edge": "rise", "falling_edge": "fall"}
# liberty.pin_functions' name of a flop's clock pin -> the timing_type of its CLK->Q arcs
_CLOCK_TYPE = {"clock": "rising_edge", "clock_n": "falling_edge"}


class TablesError(ValueError):
    pass


def interpolate(table, **point):
    """The NLDM lookup of `table` (liberty.Table) at `point` (each of table.variables by name,
    SI): linear along each axis in turn, so bilinear within a cell of a 2-D table, and past
    the table's edges the border cell's surface extended (linear extrapolation, as OpenSTA
    does).  An axis of one point is constant along it."""
    if set(point) != set(table.variables):
        raise TablesError(f"{table.path}:{table.line}: {table.name} ({table.template}) is "
                          f"indexed by {table.variables}, given {tuple(sorted(point))}")
    v = np.asarray(table.values, dtype=float)
    for var, idx in zip(table.variables, table.index):
        x, idx = float(point[var]), np.asarray(idx, dtype=float)
        if len(idx) == 1:
            v = v[0]
            continue
        i = int(np.clip(np.searchsorted(idx, x, side="right") - 1, 0, len(idx) - 2))
        w = (x - idx[i]) / (idx[i + 1] - idx[i])
        v = (1.0 - w) * v[i] + w * v[i + 1]
    return float(v)


def table_slew(slew, hdr):
    """The input_net_transition index for a slew measured between the library's slew
    thresholds (20-80% here).  Liberty: a table transition times slew_derate_from_library is
    the time between those thresholds, so the index is slew / derate (1 in this library:
    the SDC's 100 ps is looked up at 100 ps)."""
    if not hdr.slew_derate_from_library > 0:
        raise TablesError(f"{hdr.path}: slew_derate_from_library is "
                          f"{hdr.slew_derate_from_library}, not positive")
    return slew / hdr.slew_derate_from_library


def input_edge(arc, edge):
    """The related pin's edge that makes output `edge` on `arc` (liberty.Arc): a clocked arc
    its clock edge; positive_unate the same edge, negative_unate the other."""
    if arc.timing_type in _CLOCKED:
        return _CLOCKED[arc.timing_type]
    if arc.timing_type == "combinational":
        if arc.timing_sense == "positive_unate":
            return edge
        if arc.timing_sense == "negative_unate":
            return "fall" if edge == "rise" else "rise"
    raise TablesError(f"{arc.path}:{arc.line}: arc {arc.related_pin}->{arc.cell}/{arc.pin} "
                      f"is {arc.timing_type} {arc.timing_sense}: no one input edge")


def arc_delay(cell, pin, related_pin, edge, slew, load, timing_type="combinational",
              path=None):
    """(delay, arc, table): the NLDM delay of output `edge` ('rise'/'fall') of the arc
    related_pin -> cell/pin at a 20-80% input `slew` (s) and a total output `load` (F)."""
    if edge not in EDGES:
        raise TablesError(f"edge {edge!r}; one of {EDGES}")
    path = path if path is not None else _kit().liberty
    arc = liberty.timing_arc(cell, pin, related_pin, timing_type, path)
    name = DELAY_TABLE[edge]
    if name not in arc.tables:
        raise TablesError(f"{arc.path}:{arc.line}: arc {related_pin}->{cell}/{pin} "
                          f"({timing_type}) has no {name}; it has {sorted(arc.tables)}")
    t = arc.tables[name]
    hdr = liberty.header(path)
    return interpolate(t, **{SLEW: table_slew(slew, hdr), LOAD: load}), arc, t


@dataclass(frozen=True)
class Load:
    """A net's load on its driver as the tables see it (F)."""
    ground: float
    coupling: float          # every coupling cap of the net, grounded at factor 1
    pin: float               # the receiver pin's Liberty capacitance

    @property
    def total(self):
        return self.ground + self.coupling + self.pin


def net_load(cn, net, path=None):
    """Load of `net` in a CoupledNet (as read back from its SPEF): its *CAP ground caps, its
    coupling caps grounded (OpenSTA -keep_capacitive_coupling, factor 1) and its receiver
    pin's Liberty capacitance.  The driver's own output pin adds nothing: the tables'
    total_output_net_capacitance excludes it."""
    if net not in cn.nets:
        raise TablesError(f"{cn.name}: no net {net!r}; nets {list(cn.nets)}")
    rcv = cn.nets[net].receiver
    return Load(ground=cn.ground_cap(net), coupling=cn.coupling_total(net),
                pin=liberty.pin_capacitance(rcv.cell, rcv.pin, path))


@dataclass(frozen=True)
class Row:
    """One arc of one case: the table's delay against ngspice's (SI)."""
    case: str
    net: str
    cell: str
    related_pin: str
    pin: str
    timing_type: str
    sense: str
    in_edge: str             # related pin's edge
    edge: str                # output edge
    table: str               # 'cell_rise' / 'cell_fall'
    line: int                # the table's line in the Liberty
    slew: float              # s, 20-80% at the related pin (the SDC's)
    load: float              # F, total (Load.total)
    table_delay: float       # s
    ngspice: float           # s

    @property
    def error(self):
        return (self.ngspice - self.table_delay) / self.table_delay

    @property
    def kind(self):
        return f"{self.cell} {self.related_pin}->{self.pin} {self.edge}"


def rows(case, figs, kit=None):
    """The rows of one case: the victim flop's CLK->Q on each edge and each aggressor
    driver's delay on each output edge.  figs: the case's full-net playback figures
    (playback.scenarios' result)."""
    kit = kit or _kit()
    path = kit.liberty
    c = cases.get(case)
    src = cases.spef_path(case)
    cn = spef.read(src).coupled()
    out = []
    for k, (net, (_, cell, pin), (_, rcell, rpin)) in enumerate(c.roles()):
        if net not in cn.nets:
            raise TablesError(f"{src}: no D_NET {net} (case {case} roles)")
        r = cn.nets[net].receiver
        if (r.cell, r.pin) != (rcell, rpin):
            raise TablesError(f"{src}: D_NET {net} receiver {r.cell}/{r.pin}, the case has "
                              f"{rcell}/{rpin}")
        load = net_load(cn, net, path).total
        if k == 0:       # the victim flop: CLK->Q at its driver pin, aggressors quiet
            clocks = [(p, f) for p, f in liberty.pin_functions(cell, path).items()
                      if f in _CLOCK_TYPE]
            if len(clocks) != 1:
                raise TablesError(f"{path}: victim driver {cell} has clock pins {clocks}; "
                                  f"needs one")
            related, ttype = clocks[0][0], _CLOCK_TYPE[clocks[0][1]]
            slew = sta.CLOCK_TRANSITION
            measured = {e: figs[e]["quiet"]["delay"] - figs[e]["quiet"]["wire_delay"]
                        for e in EDGES}
        else:            # an aggressor driver, victim still
            ins = [p for p, f in liberty.pin_functions(cell, path).items() if f != "output"]
            if len(ins) != 1:
                raise TablesError(f"{path}: aggressor driver {cell} has inputs {ins}; "
                                  f"needs one")
            related, ttype = ins[0], "combinational"
            slew = sta.INPUT_TRANSITION
            measured = {e: figs["aggressor_delay"][f"{net}_{e}"] for e in EDGES}
        for e in EDGES:
            d, arc, t = arc_delay(cell, pin, related, e, slew, load, ttype, path)
            out.append(Row(case, net, cell, related, pin, ttype, arc.timing_sense,
                           input_edge(arc, e), e, t.name, t.line, slew, load, d,
                           measured[e]))
    return out


def median_abs(errors):
    return statistics.median(abs(e) for e in errors)


def gate(errors, limit=gates.MEDIAN_PLAIN, what="tables"):
    """The specification's gate: median |error| against the kit's tables at most `limit`
    (gates.MEDIAN_PLAIN for plain netlists).  Returns the median; raises GateError."""
    errors = list(errors)
    if not errors:
        raise TablesError(f"{what}: no errors to gate")
    m = median_abs(errors)
    if not m <= limit:
        raise gates.GateError(f"{what}: median |error| against the Liberty tables "
                              f"{m:.4g} > {limit:.4g} over {len(errors)} arcs")
    return m


def check(all_rows, limit=gates.MEDIAN_PLAIN):
    """gate() over every row's error."""
    return gate([r.error for r in all_rows], limit, "ngspice against the Liberty tables")


def summary(all_rows):
    """{arc kind: dict(n, median, median_abs, worst)} (errors as fractions; `worst` the
    error of largest magnitude, signed, and its case), and 'all' over every row."""
    groups = {}
    for r in all_rows:
        groups.setdefault(r.kind, []).append(r)
    groups["all"] = list(all_rows)
    out = {}
    for k, rs in groups.items():
        errs = [r.error for r in rs]
        w = max(rs, key=lambda r: abs(r.error))
        out[k] = dict(n=len(rs), median=statistics.median(errs), median_abs=median_abs(errs),
                      worst=w.error, worst_case=w.case)
    return out


def render(all_rows, limit=gates.MEDIAN_PLAIN):
    """Markdown: one line an arc, then the median and worst error of each arc kind."""
    lines = ["| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps "
             "| error % |",
             "|---|---|---|---|---|---:|---:|---:|---:|---:|"]
    for r in all_rows:
        arc = (f"{r.related_pin} {r.in_edge} -> {r.pin} {r.edge} "
               f"({r.table}, line {r.line})")
        sense = r.sense if r.timing_type == "combinational" else \
            f"{r.timing_type} {r.sense}"
        lines.append(f"| {r.case} | {r.net} | {arc} | {r.cell} | {sense} | "
                     f"{r.slew * 1e12:.1f} | {r.load * 1e15:.2f} | "
                     f"{r.table_delay * 1e12:.2f} | {r.ngspice * 1e12:.2f} | "
                     f"{r.error * 100:+.2f} |")
    s = summary(all_rows)
    lines += ["", "| arc kind | arcs | median error % | median abs % | worst % | worst case |",
              "|---|---:|---:|---:|---:|---|"]
    for k in sorted(s, key=lambda k: (k == "all", k)):
        v = s[k]
        lines.append(f"| {k} | {v['n']} | {v['median'] * 100:+.2f} | "
                     f"{v['median_abs'] * 100:.2f} | {v['worst'] * 100:+.2f} | "
                     f"{v['worst_case']} |")
    m = s["all"]["median_abs"] if all_rows else float("nan")
    lines += ["", f"Median |error| over {len(all_rows)} arcs: {m * 100:.2f}% "
              f"(gate: at most {limit * 100:.0f}%, plain netlists; "
              f"{'met' if m <= limit else 'NOT met'})."]
    return "\n".join(lines) + "\n"
