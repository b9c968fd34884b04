"""The kit's own extraction: a Layout's wires become a coupled RC net (SI units).

Each straight wire is cut at common breakpoints into pi sections (R in series, half the
ground C at each end); wires of different nets on one layer that run parallel within
`couple_within_um` get their Sakurai-Tamaru coupling per section, half at each end, so
coupling caps join nodes facing each other.  Vias are resistors (LEF RESISTANCE).
"""
from dataclasses import dataclass, field

import numpy as np

from .geometry import Via, Wire
from .inductance import per_metre
from .stack import lef_via_resistance, read_itf


@dataclass
class Net:
    name: str
    driver: object          # geometry.Pin
    receiver: object
    res: list = field(default_factory=list)     # (node_a, node_b, ohm)
    cap: list = field(default_factory=list)     # (node, farad) to ground
    ind: list = field(default_factory=list)     # (node_a, node_b, henry)

    def nodes(self):
        seen = {self.driver.node: None}
        for a, b, _ in self.res + self.ind:
            seen.setdefault(a)
            seen.setdefault(b)
        seen.setdefault(self.receiver.node)
        return list(seen)


@dataclass
class CoupledNet:
    name: str
    nets: dict                                  # name -> Net, victim first
    ccap: list = field(default_factory=list)    # (node_a, node_b, farad), each pair once
    notes: dict = field(default_factory=dict)

    def ports(self):
        """Driver and receiver pin nodes, net by net: the order of every subckt's ports."""
        return [p.node for n in self.nets.values() for p in (n.driver, n.receiver)]

    def instances(self):
        return {p.inst: p.cell for n in self.nets.values() for p in (n.driver, n.receiver)}

    def net_of(self):
        return {node: n.name for n in self.nets.values() for node in n.nodes()}

    def wire_resistance(self, net):
        """Driver pin to receiver pin, through the resistor graph (a chain here); inductors
        are shorts at DC."""
        n = self.nets[net]
        return path_resistance(n.res, n.driver.node, n.receiver.node,
                               shorts=[(a, b) for a, b, _ in n.ind])

    def inductance(self, net):
        return sum(l for *_, l in self.nets[net].ind)

    def ground_cap(self, net):
        return sum(c for _, c in self.nets[net].cap)

    def coupling_cap(self, a, b):
        owner = self.net_of()
        return sum(c for x, y, c in self.ccap if {owner[x], owner[y]} == {a, b})

    def coupling_total(self, net):
        """Every coupling cap of `net`, to any other net."""
        owner = self.net_of()
        return sum(c for x, y, c in self.ccap if net in (owner[x], owner[y]))

    def total_cap(self, net):
        return self.ground_cap(net) + self.coupling_total(net)


def shorted_inductors(cn):
    """The net with every inductor a short (its two nodes one): what a reader that drops
    *INDUC should have seen.  OpenSTA drops them and with them the resistor path through each
    series inductor, leaving the drivers partially unannotated; this is the view it is given
    to time an RLC net.  A pin, else a node with a cap, names the joined node."""
    rename = {}
    nets = {}
    for name, net in cn.nets.items():
        keep = {net.driver.node: 2, net.receiver.node: 2, **{n: 1 for n, _ in net.cap}}
        find = _joined([(a, b) for a, b, _ in net.ind], rank=lambda n: keep.get(n, 0))
        for n in net.nodes():
            rename[n] = find(n)
        nets[name] = Net(name, net.driver, net.receiver,
                         [(rename[a], rename[b], r) for a, b, r in net.res],
                         _merge([(rename[n], c) for n, c in net.cap]))
    return CoupledNet(cn.name, nets, _merge_pairs([(rename[a], rename[b], c)
                                                   for a, b, c in cn.ccap]), dict(cn.notes))


def _joined(pairs, rank=lambda n: 0):
    """find(node) -> the node naming its group, each pair's nodes one group; of two groups
    joined, the one whose name ranks higher names both."""
    root = {}

    def find(n):
        while root.get(n, n) != n:
            n = root[n]
        return n

    for a, b in pairs:
        a, b = find(a), find(b)
        if a != b:
            lo, hi = sorted((a, b), key=rank)
            root[lo] = hi
    return find


def path_resistance(res, src, dst, shorts=()):
    """Series resistance src -> dst: the effective resistance of the resistor graph, the
    node pairs in `shorts` joined."""
    find = _joined(shorts)
    res = [(find(a), find(b), r) for a, b, r in res]
    src, dst = find(src), find(dst)
    nodes = sorted({n for a, b, _ in res for n in (a, b)})
    ix = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, r in res:
        i, j = ix[a], ix[b]
        g[i, i] += 1 / r; g[j, j] += 1 / r; g[i, j] -= 1 / r; g[j, i] -= 1 / r
    # Ground dst and push 1 A into src: the voltage at src is the resistance.
    keep = [k for k in range(len(nodes)) if k != ix[dst]]
    rhs = np.zeros(len(keep)); rhs[keep.index(ix[src])] = 1.0
    v = np.linalg.solve(g[np.ix_(keep, keep)], rhs)
    return float(v[keep.index(ix[src])])


def build(layout, kit, sections=25, couple_within_um=1.0, inductance=False):
    """CoupledNet of a Layout.  `sections` pi sections over the longest parallel run.

    inductance: each section of a run (a horizontal wire) gets its share of the run's partial
    self-inductance (inductance.py), in series after its resistor through a node of its own
    (no cap: the section's C stays at its ends).  Risers and vias get none: a riser's partial
    self-inductance (under 10 um, a few pH) is three orders under its run's."""
    stack = read_itf(str(kit.itf))
    via_r = lef_via_resistance(str(kit.tech_lef))
    um = 1e-6
    runs = [(r.net, w) for r in layout.routes for w in r.path
            if isinstance(w, Wire) and w.horizontal]
    # Common breakpoints: every run's ends and a uniform grid over their span.
    xs = sorted({x for _, w in runs for x in (w.x0, w.x1)})
    longest = max(w.length for _, w in runs)
    grid = np.arange(xs[0], xs[-1], longest / sections)
    cuts = [float(x) for x in np.unique(np.round(np.concatenate([grid, xs]), 6))]

    # Neighbour pairs: same layer, different nets, facing over a common x interval.
    pairs = []
    for i, (na, a) in enumerate(runs):
        for nb, b in runs[i + 1:]:
            if na == nb or a.layer != b.layer:
                continue
            s = abs(a.y0 - b.y0) - (a.width + b.width) / 2
            lo = max(min(a.x0, a.x1), min(b.x0, b.x1))
            hi = min(max(a.x0, a.x1), max(b.x0, b.x1))
            if 0 < s <= couple_within_um and hi > lo and not _between(runs, a, b, lo, hi):
                pairs.append((na, a, nb, b, s, lo, hi))

    nets, node_at = {}, {}   # node_at[(net, wire id, x)] -> node name for coupling
    for route in layout.routes:
        net = Net(route.net, route.driver, route.receiver)
        count = [0]

        def new():
            count[0] += 1
            return f"{route.net}:{count[0]}"

        here = route.driver.node
        for k, item in enumerate(route.path):
            last = k == len(route.path) - 1
            if isinstance(item, Via):
                nxt = route.receiver.node if last else new()
                net.res.append((here, nxt, via_r[item.name] / item.cuts))
                here = nxt
                continue
            w = item
            if w.horizontal:
                lo, hi = sorted((w.x0, w.x1))
                pts = [x for x in cuts if lo < x < hi]
                xs_w = [w.x0] + (pts if w.x1 > w.x0 else pts[::-1]) + [w.x1]
            else:
                xs_w = [None, None]   # risers: one pi section, no coupling
            node_at[(route.net, id(w), xs_w[0])] = here
            r_m, cg_m = stack.r_per_m(w.layer, w.width), stack.cg_per_m(w.layer, w.width)
            l_m = (per_metre(w.length * um, w.width * um, stack.conductors[w.layer].thickness
                             * um) if inductance and w.horizontal else 0.0)
            for j in range(1, len(xs_w)):
                seg = (abs(xs_w[j] - xs_w[j - 1]) if w.horizontal else w.length) * um
                nxt = route.receiver.node if (last and j == len(xs_w) - 1) else new()
                if l_m:
                    mid = new()
                    net.res.append((here, mid, r_m * seg))
                    net.ind.append((mid, nxt, l_m * seg))
                else:
                    net.res.append((here, nxt, r_m * seg))
                net.cap += [(here, cg_m * seg / 2), (nxt, cg_m * seg / 2)]
                here = nxt
                node_at[(route.net, id(w), xs_w[j])] = here
        net.cap = _merge(net.cap)
        nets[route.net] = net

    ccap = []
    for na, a, nb, b, s, lo, hi in pairs:
        cc_m = stack.cc_per_m(a.layer, (a.width + b.width) / 2, s)
        xs_p = [x for x in cuts if lo <= x <= hi]
        for x0, x1 in zip(xs_p, xs_p[1:]):
            half = cc_m * (x1 - x0) * um / 2
            for x in (x0, x1):
                ccap.append((node_at[(na, id(a), x)], node_at[(nb, id(b), x)], half))
    cn = CoupledNet(layout.name, nets, _merge_pairs(ccap))
    cn.notes.update(layout.notes, sections=sections, stack="Sakurai-Tamaru 1983, ITF typ")
    return cn


def _between(runs, a, b, lo, hi):
    """A third wire on the layer lies between a and b over [lo, hi]: it shields them
    (Sakurai-Tamaru's coupling term is for nearest neighbours)."""
    ylo, yhi = sorted((a.y0, b.y0))
    return any(w is not a and w is not b and w.layer == a.layer and ylo < w.y0 < yhi
               and min(w.x0, w.x1) < hi and max(w.x0, w.x1) > lo for _, w in runs)


def _merge(caps):
    out = {}
    for n, c in caps:
        out[n] = out.get(n, 0.0) + c
    return list(out.items())


def _merge_pairs(ccap):
    out = {}
    for a, b, c in ccap:
        out[(a, b)] = out.get((a, b), 0.0) + c
    return [(a, b, c) for (a, b), c in out.items()]
