"""A Layout (geometry.py) as DEF 5.8, for OpenROAD to read and OpenRCX to extract.

Coordinates are microns inside the kit and integer database units in the file; DBU is the
tech LEF's `DATABASE MICRONS` (1000 for SG13G2), the one conversion made here.
"""
from pathlib import Path

from .geometry import Via, Wire

DBU = 1000  # sg13g2_tech.lef: UNITS DATABASE MICRONS 1000


def _dbu(um):
    return int(round(um * DBU))


def _pt(x, y):
    return f"( {_dbu(x)} {_dbu(y)} )"


def _routed(path):
    """`+ ROUTED` statement of one net: each Via and Wire its own segment, joined by NEW.

    Regular wiring (NETS, not SPECIALNETS) carries no width: every wire takes its layer's LEF
    WIDTH and extends width/2 past each end point (DEF 5.8, "Regular Wiring").  A via segment
    is `layer ( x y ) viaName`, the via's lower layer named first.
    """
    segments = []
    for item in path:
        if isinstance(item, Via):
            segments.append(f"{item.lower} {_pt(item.x, item.y)} {item.name}")
        elif isinstance(item, Wire):
            segments.append(f"{item.layer} {_pt(item.x0, item.y0)} {_pt(item.x1, item.y1)}")
        else:
            raise TypeError(f"route item {item!r} is neither a Via nor a Wire")
    return "\n    + ROUTED " + "\n      NEW ".join(segments)


def def_text(layout):
    x0, y0, x1, y1 = layout.die
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"DESIGN {layout.name} ;",
        f"UNITS DISTANCE MICRONS {DBU} ;",
        f"DIEAREA {_pt(x0, y0)} {_pt(x1, y1)} ;",
        "",
        f"COMPONENTS {len(layout.placements)} ;",
    ]
    for p in layout.placements:
        lines.append(f"  - {p.inst} {p.cell} + PLACED {_pt(p.x, p.y)} {p.orient} ;")
    lines += ["END COMPONENTS", "", f"NETS {len(layout.routes)} ;"]
    for r in layout.routes:
        lines.append(f"  - {r.net} ( {r.driver.inst} {r.driver.pin} ) "
                     f"( {r.receiver.inst} {r.receiver.pin} )"
                     f"{_routed(r.path)} ;")
    lines += ["END NETS", "", "END DESIGN", ""]
    return "\n".join(lines)


def write_def(layout, path):
    path = Path(path)
    path.write_text(def_text(layout))
    return path
