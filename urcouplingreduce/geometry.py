"""Wires and cells of a coupled-net case, in microns.

One description feeds both the kit's own extraction (nets.py -> SPEF) and the layout
(layout.py -> DEF -> OpenRCX), so the two extractions see the same wires.

The spine case: three parallel Metal3 runs at minimum width and spacing, victim in the
middle; each pin reaches its run by Via1 on the Metal1 pin shape, a Metal2 riser and Via2.
Stubs are ordered so that no riser crosses another net's run:

      agg1 ==========================================  (y0 + pitch)
      |  victim ================================    |  (y0)
      |  |  agg2 =========================    |     |  (y0 - pitch)
      |  |  |                            |    |     |
    [agg1][vdrv][agg2]           [a2rcv][vrcv][a1rcv]   row at y = 0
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


def lef_pin_rects(lef_path, cell, pin, layer="Metal1"):
    """Rectangles of one pin on one layer, in the cell's own frame (LEF units: um)."""
    text = _lef_text(str(lef_path))
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise KeyError(f"{lef_path}: no MACRO {cell}")
    p = re.search(rf"^\s*PIN {re.escape(pin)}\s*$(.*?)^\s*END {re.escape(pin)}\s*$", m.group(1), re.M | re.S)
    if not p:
        raise KeyError(f"{lef_path}: MACRO {cell} has no PIN {pin}")
    rects, on = [], False
    for line in p.group(1).splitlines():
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


# The spine case: drivers and receivers of the mission, one name each.
SPINE_CELLS = {
    # net: (driver inst, cell, pin), (receiver inst, cell, pin)
    "victim": (("u_vdrv", "sg13g2_dfrbp_1", "Q"), ("u_vrcv", "sg13g2_dfrbp_1", "CLK")),
    "agg1": (("u_agg1", "sg13g2_buf_8", "X"), ("u_a1rcv", "sg13g2_dllrq_1", "GATE_N")),
    "agg2": (("u_agg2", "sg13g2_inv_4", "Y"), ("u_a2rcv", "sg13g2_slgcp_1", "GATE")),
}


def three_runs(lef_path, name="spine_rc", run_um=400.0, layer="Metal3", width=0.20,
               spacing=0.21, riser_layer="Metal2", riser_width=0.20, y_run=12.0, gap_um=4.0):
    """Victim between two aggressors on `layer`, parallel over about `run_um`."""
    pitch = width + spacing
    y_of = {"agg1": y_run + pitch, "victim": y_run, "agg2": y_run - pitch}
    # Left: agg1, victim, agg2 drivers; right: agg2, victim, agg1 receivers.
    left = ["agg1", "victim", "agg2"]
    right = ["agg2", "victim", "agg1"]
    places, x = {}, 0.0
    for net in left:
        inst, cell, _ = SPINE_CELLS[net][0]
        places[inst] = Placement(inst, cell, _site(x), 0.0)
        x += lef_cell_width(lef_path, cell) + gap_um
    x = x + run_um
    for net in right:
        inst, cell, _ = SPINE_CELLS[net][1]
        places[inst] = Placement(inst, cell, _site(x), 0.0)
        x += lef_cell_width(lef_path, cell) + gap_um
    die = (0.0, 0.0, _site(x), snap(y_run + 10.0))
    # Cells sit in one row; a row's N/FS orientation does not matter to the pins used here.
    v1 = {"Metal1": "Via1_XX"}
    routes = []
    for net in ("victim", "agg1", "agg2"):
        (di, dc, dp), (ri, rc, rp) = SPINE_CELLS[net]
        d, r = Pin(di, dc, dp), Pin(ri, rc, rp)
        (xd, yd), (xr, yr) = pin_access(lef_path, places[di], dp), pin_access(lef_path, places[ri], rp)
        y = snap(y_of[net])
        path = [
            Via(v1["Metal1"], "Metal1", riser_layer, xd, yd),
            Wire(riser_layer, xd, yd, xd, y, riser_width),
            Via("Via2_XX", riser_layer, layer, xd, y),
            Wire(layer, xd, y, xr, y, width),
            Via("Via2_XX", riser_layer, layer, xr, y),
            Wire(riser_layer, xr, y, xr, yr, riser_width),
            Via(v1["Metal1"], "Metal1", riser_layer, xr, yr),
        ]
        routes.append(Route(net, d, r, path))
    lay = Layout(name, list(places.values()), routes, die)
    lay.notes.update(run_um=run_um, layer=layer, width=width, spacing=spacing)
    return lay
