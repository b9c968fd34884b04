"""Per-unit-length R and C of a straight wire from the kit's layer stack (ITF) and LEF.

Capacitance: T. Sakurai and K. Tamaru, "Simple formulas for two- and three-dimensional
capacitances", IEEE Trans. Electron Devices 30(2):183-185, 1983, eqs. (1) and (3):

    Cg / eps = 1.15 (W/H) + 2.80 (T/H)^0.222
    Cc / eps = [0.03 (W/H) + 0.83 (T/H) - 0.07 (T/H)^0.222] (S/H)^-1.34

one ground plane (the substrate) at height H below the wire, one uniform dielectric.
Stated range 0.3 < W/H, T/H < 10 and 0.5 < S/H < 10; our wires sit below it (S/H ~ 0.07 on
Metal3), which is why the ground term alone is far off OpenRCX while total C and Cc at
minimum spacing stay within 25% (KIT_FACTS).  Resistance: RPSQ * L / W from the ITF; vias
as the LEF's RESISTANCE (20 ohm), which is what OpenRCX uses.
"""
import re
from dataclasses import dataclass
from functools import lru_cache

EPS0 = 8.8541878128e-12   # F/m
UM = 1e-6


class StackError(ValueError):
    pass


@dataclass(frozen=True)
class Conductor:
    name: str
    thickness: float   # um
    height: float      # um, bottom of the conductor above the substrate
    rpsq: float        # ohm/sq
    wmin: float
    smin: float


@dataclass(frozen=True)
class Stack:
    conductors: dict
    er: float          # one dielectric constant, the inter-metal oxide's

    def r_per_m(self, layer, width_um):
        c = self.conductors[layer]
        return c.rpsq / (width_um * UM)

    def cg_per_m(self, layer, width_um):
        c = self.conductors[layer]
        w, t, h = width_um / c.height, c.thickness / c.height, 1.0
        return EPS0 * self.er * (1.15 * w + 2.80 * t ** 0.222) * h

    def cc_per_m(self, layer, width_um, spacing_um):
        c = self.conductors[layer]
        w, t, s = width_um / c.height, c.thickness / c.height, spacing_um / c.height
        return EPS0 * self.er * (0.03 * w + 0.83 * t - 0.07 * t ** 0.222) * s ** -1.34


@lru_cache(maxsize=None)
def read_itf(path, er_layer="ox2"):
    """Conductors of an ITF with their height over the substrate.

    ITF lists layers top to bottom; a conductor stands on the dielectric listed after it,
    so its height is the sum of the dielectrics below it (repeated names counted once per
    line, as written)."""
    layers = []
    with open(path) as f:
        for ln, line in enumerate(f, 1):
            m = re.match(r"\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}", line)
            if not m:
                continue
            kind, name, body = m.groups()
            props = dict(re.findall(r"(\w+)\s*=\s*([^\s}]+)", body))
            try:
                layers.append((kind, name, float(props["THICKNESS"]), props, ln))
            except KeyError:
                raise StackError(f"{path}:{ln}: {kind} {name} has no THICKNESS") from None
    if not layers:
        raise StackError(f"{path}: no DIELECTRIC/CONDUCTOR lines")
    # The file repeats its top oxide line (oxTopMetal2 twice, adjacent): drop the echo.
    dedup = [l for i, l in enumerate(layers) if i == 0 or l[:3] != layers[i - 1][:3]]
    conductors, er = {}, None
    for i, (kind, name, t, props, ln) in enumerate(dedup):
        if kind == "DIELECTRIC" and name == er_layer:
            er = float(props["ER"])
        if kind != "CONDUCTOR":
            continue
        h = sum(l[2] for l in dedup[i + 1:] if l[0] == "DIELECTRIC")
        try:
            conductors[name] = Conductor(name, t, h, float(props["RPSQ"]),
                                         float(props.get("WMIN", 0)), float(props.get("SMIN", 0)))
        except KeyError:
            raise StackError(f"{path}:{ln}: CONDUCTOR {name} has no RPSQ") from None
    if er is None:
        raise StackError(f"{path}: no DIELECTRIC {er_layer} to take the dielectric constant from")
    return Stack(conductors, er)


@lru_cache(maxsize=None)
def lef_via_resistance(path):
    """RESISTANCE of each via definition in a tech LEF (ohms)."""
    out, name = {}, None
    with open(path) as f:
        for line in f:
            t = line.split()
            if len(t) >= 2 and t[0].upper() == "VIA":
                name = t[1]
            elif name and t[:1] == ["RESISTANCE"]:
                out[name] = float(t[1])
            elif name and t[:1] == ["END"]:
                name = None
    return out
