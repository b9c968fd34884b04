"""Wires and cells of a coupled-net case, in microns.

One description feeds both the kit's own extraction (nets.py -> SPEF) and the layout
(layout.py -> DEF -> OpenRCX), so the two extractions see the same wires.

A case is a victim run on one layer with aggressor runs on the tracks beside it: at most one
above (it spans the whole victim run) and any number below, end to end on one track, each
over its own fraction of the victim's run.  Every cell sits in one row at y = 0; each pin
reaches its run by a via stack on its Metal1 pin shape and a vertical riser on the layer
beside the run's (Metal2 under a Metal3 run, Metal3 over a Metal2 run, Metal5 under
TopMetal1, TopMetal1 under TopMetal2).  Cells are ordered
so that no riser crosses another net's run (the spine case, spine_rc):

      agg1 ==========================================  (y0 + pitch)
      |  victim ================================    |  (y0)
      |  |  agg2 ========      agg3 ==========    |     |  (y0 - pitch)
      |  |  |           |      |             |    |     |
    [agg1][vdrv][agg2] [a2rcv][agg3]     [a3rcv][vrcv][a1rcv]   row at y = 0

Metal2 runs are horizontal, across Metal2's preferred (vertical) direction: neither the
kit's closed-form extraction nor OpenRCX's pattern tables depend on direction, and one
shape for both layers keeps the cases comparable.
"""
import re
from dataclasses import dataclass, field
from functools import lru_cache

GRID = 0.005  # LEF MANUFACTURINGGRID
SITE_W = 0.48  # CoreSite width: placements on the site grid


def _site(v):
    return round(-(-v // SITE_W) * SITE_W, 3)


def snap(v):
    return round(round(v / GRID) * GRID, 3)


@dataclass(frozen=True)
class Pin:
    inst: str
    cell: str
    pin: str

    @property
    def node(self):          # SPEF *CONN / *I name
        return f"{self.inst}:{self.pin}"


@dataclass(frozen=True)
class Wire:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    width: float

    @property
    def length(self):
        return abs(self.x1 - self.x0) + abs(self.y1 - self.y0)

    @property
    def horizontal(self):
        return self.y0 == self.y1


@dataclass(frozen=True)
class Via:
    name: str        # LEF via definition
    lower: str
    upper: str
    x: float
    y: float
    cuts: int = 1    # an array of this many of the definition, in parallel


@dataclass
class Route:
    """One net: driver pin, receiver pin and the path between them, in order."""
    net: str
    driver: Pin
    receiver: Pin
    path: list       # Via and Wire items from driver pin to receiver pin


@dataclass
class Placement:
    inst: str
    cell: str
    x: float
    y: float
    orient: str = "N"


@dataclass
class Layout:
    name: str
    placements: list
    routes: list                         # victim first
    die: tuple = (0.0, 0.0, 0.0, 0.0)    # x0 y0 x1 y1
    notes: dict = field(default_factory=dict)

    def route(self, net):
        return next(r for r in self.routes if r.net == net)


@lru_cache(maxsize=None)
def _lef_text(path):
    with open(path) as f:
        return f.read()


@lru_cache(maxsize=None)
def lef_pins(lef_path, cell):
    """{pin: body of its PIN ... END statement} of one MACRO in a cell LEF."""
    text = _lef_text(str(lef_path))
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise KeyError(f"{lef_path}: no MACRO {cell}")
    return dict(re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", m.group(1), re.M | re.S))


def lef_pin_use(lef_path, cell):
    """{pin: USE} of one MACRO (SIGNAL where the LEF says nothing)."""
    return {pin: (re.findall(r"\bUSE\s+(\w+)", body) or ["SIGNAL"])[0]
            for pin, body in lef_pins(lef_path, cell).items()}


def lef_pin_rects(lef_path, cell, pin, layer="Metal1"):
    """Rectangles of one pin on one layer, in the cell's own frame (LEF units: um)."""
    body = lef_pins(str(lef_path), cell).get(pin)
    if body is None:
        raise KeyError(f"{lef_path}: MACRO {cell} has no PIN {pin}")
    rects, on = [], False
    for line in body.splitlines():
        t = line.split()
        if t[:1] == ["LAYER"]:
            on = t[1] == layer
        elif t[:1] == ["RECT"] and on:
            rects.append(tuple(float(v) for v in t[1:5]))
    if not rects:
        raise KeyError(f"{lef_path}: PIN {cell}/{pin} has no {layer} shape")
    return rects


def lef_cell_width(lef_path, cell):
    text = _lef_text(str(lef_path))
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE ([\d.]+) BY ([\d.]+)", text, re.M | re.S)
    if not m:
        raise KeyError(f"{lef_path}: no MACRO {cell}")
    return float(m.group(1))


def pin_access(lef_path, place, pin):
    """A point inside the pin's largest Metal1 rectangle, on the grid, in die coordinates."""
    x0, y0, x1, y1 = max(lef_pin_rects(lef_path, place.cell, pin),
                         key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
    return snap(place.x + (x0 + x1) / 2), snap(place.y + (y0 + y1) / 2)


# Riser layer and via stack (pin to riser, riser to run) for each run layer.
_UP_TO_METAL5 = [("Via1_XX", "Metal1", "Metal2"), ("Via2_XX", "Metal2", "Metal3"),
                 ("Via3_XX", "Metal3", "Metal4"), ("Via4_XX", "Metal4", "Metal5")]
RISER = {
    "Metal3": ("Metal2", [("Via1_XX", "Metal1", "Metal2")], ("Via2_XX", "Metal2", "Metal3")),
    "Metal2": ("Metal3", [("Via1_XX", "Metal1", "Metal2"), ("Via2_XX", "Metal2", "Metal3")],
               ("Via2_XX", "Metal2", "Metal3")),
    # The top metals (the RLC cases): wide runs on risers at their layer's LEF WIDTH.
    "TopMetal1": ("Metal5", _UP_TO_METAL5, ("TopVia1EWNS", "Metal5", "TopMetal1")),
    "TopMetal2": ("TopMetal1", _UP_TO_METAL5 + [("TopVia1EWNS", "Metal5", "TopMetal1")],
                  ("TopVia2EWNS", "TopMetal1", "TopMetal2")),
}
# Riser width where it is not the run's: tech LEF WIDTH of the riser layer.
RISER_WIDTH = {"TopMetal1": 0.20, "TopMetal2": 1.64}
# Via cuts a stack up to a top-metal run: single cuts (20 ohm each in the tech LEF) would put
# 100 ohm or more at each end of a wire of a few ohm, which no one routes a wide top-metal
# net with; 2 cuts on the Metal1 pin, 2 x 2 arrays above it.
TOP_CUTS = {"Via1_XX": 2}
TOP_CUTS_ABOVE = 4


class GeometryError(ValueError):
    pass


@dataclass(frozen=True)
class Track:
    """An aggressor's run: its net, driver and receiver (inst, cell, pin), the side of the
    victim it runs on (+1 above, -1 below), its edge-to-edge spacing to the victim (um) and
    the fraction (f0, f1) of the victim's run it runs beside."""
    net: str
    driver: tuple
    receiver: tuple
    side: int = 1
    spacing: float = 0.21
    span: tuple = (0.0, 1.0)


def coupled_runs(lef_path, name, victim, tracks, run_um=400.0, layer="Metal3", width=0.20,
                 y_run=12.0, gap_um=4.0):
    """Layout of a victim (driver, receiver as (inst, cell, pin)) and its aggressor Tracks.

    `run_um` is the free row between the left cells (drivers of the victim, of the aggressor
    above and of a below aggressor starting at f0 = 0) and the right ones (their receivers);
    below aggressors that start or end inside the run have their cells in that stretch, at
    their span's fraction of it."""
    if layer not in RISER:
        raise GeometryError(f"{name}: run layer {layer!r} not one of {sorted(RISER)}")
    riser_layer, pin_vias, run_via = RISER[layer]
    above = [t for t in tracks if t.side > 0]
    below = sorted((t for t in tracks if t.side < 0), key=lambda t: t.span)
    for t in tracks:
        f0, f1 = t.span
        if t.side not in (1, -1) or not 0.0 <= f0 < f1 <= 1.0 or t.spacing <= 0:
            raise GeometryError(f"{name}: {t.net}: side {t.side}, span {t.span}, spacing "
                                f"{t.spacing}: need side +1/-1, 0 <= f0 < f1 <= 1, spacing > 0")
    if len(above) > 1 or any(t.span != (0.0, 1.0) for t in above):
        raise GeometryError(f"{name}: at most one aggressor above the victim, spanning the "
                            f"whole run (its risers must not cross the victim's run)")
    for a, b in zip(below, below[1:]):
        if b.span[0] < a.span[1] or a.spacing != b.spacing:
            raise GeometryError(f"{name}: {a.net} and {b.net} share the track below the "
                                f"victim: their spans overlap or their spacings differ")
    vd, vr = victim
    left = [t.driver for t in above] + [vd] + [t.driver for t in below if t.span[0] == 0.0]
    right = ([t.receiver for t in below if t.span[1] == 1.0] + [vr]
             + [t.receiver for t in above[::-1]])
    places, x = {}, 0.0
    for inst, cell, _ in left:
        places[inst] = Placement(inst, cell, _site(x), 0.0)
        x += lef_cell_width(lef_path, cell) + gap_um
    x0 = x
    for t in below:
        if t.span[0] > 0.0:
            inst, cell, _ = t.driver
            places[inst] = Placement(inst, cell, _site(x0 + t.span[0] * run_um), 0.0)
        if t.span[1] < 1.0:
            inst, cell, _ = t.receiver
            w = lef_cell_width(lef_path, cell)
            places[inst] = Placement(inst, cell,
                                     _site(x0 + t.span[1] * run_um - gap_um - w), 0.0)
    x = x0 + run_um
    for inst, cell, _ in right:
        places[inst] = Placement(inst, cell, _site(x), 0.0)
        x += lef_cell_width(lef_path, cell) + gap_um
    row = sorted(places.values(), key=lambda p: p.x)
    for a, b in zip(row, row[1:]):
        if b.x < a.x + lef_cell_width(lef_path, a.cell):
            raise GeometryError(f"{name}: cells {a.inst} and {b.inst} overlap in the row "
                                f"(x {a.x} and {b.x} um); lengthen run_um or move the spans")
    die = (0.0, 0.0, _site(x), snap(y_run + 10.0))
    # Cells sit in one row; a row's N/FS orientation does not matter to the pins used here.
    y_of = {"victim": y_run}
    for t in tracks:
        y_of[t.net] = y_run + t.side * (width + t.spacing)
    riser_w = RISER_WIDTH.get(layer, width)

    def cuts(via):
        return TOP_CUTS.get(via, TOP_CUTS_ABOVE) if layer in RISER_WIDTH else 1

    routes = []
    for net, (d, r) in [("victim", victim)] + [(t.net, (t.driver, t.receiver)) for t in tracks]:
        dp, rp = Pin(*d), Pin(*r)
        (xd, yd) = pin_access(lef_path, places[dp.inst], dp.pin)
        (xr, yr) = pin_access(lef_path, places[rp.inst], rp.pin)
        y = snap(y_of[net])
        path = ([Via(v, lo, up, xd, yd, cuts(v)) for v, lo, up in pin_vias]
                + [Wire(riser_layer, xd, yd, xd, y, riser_w),
                   Via(*run_via, xd, y, cuts(run_via[0])),
                   Wire(layer, xd, y, xr, y, width), Via(*run_via, xr, y, cuts(run_via[0])),
                   Wire(riser_layer, xr, y, xr, yr, riser_w)]
                + [Via(v, lo, up, xr, yr, cuts(v)) for v, lo, up in pin_vias[::-1]])
        routes.append(Route(net, dp, rp, path))
    lay = Layout(name, list(places.values()), routes, die)
    lay.notes.update(run_um=run_um, layer=layer, width=width,
                     spacing={t.net: t.spacing for t in tracks})
    return lay
