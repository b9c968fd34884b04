"""SPEF (IEEE 1481) for coupled nets: write one CoupledNet, read any small SPEF back.

Units are converted here and nowhere else: SI inside, *C_UNIT/*R_UNIT/*L_UNIT in the file.
Coupling caps are written in both nets' *CAP sections, as extractors do, so a reader that
builds one net at a time (OpenSTA) sees each net's couplings; the reader keeps one copy.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from .geometry import Pin
from .nets import CoupledNet, Net

SPEF_UNITS = {
    "T": {"S": 1.0, "NS": 1e-9, "PS": 1e-12},
    "C": {"F": 1.0, "PF": 1e-12, "FF": 1e-15},
    "R": {"OHM": 1.0, "KOHM": 1e3},
    "L": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}
REQUIRED = ("*SPEF", "*DESIGN", "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER",
            "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
HEADER_UNITS = {"T": "NS", "C": "FF", "R": "OHM", "L": "HENRY"}
# Planted fault names the writer knows (tests/test_faults.py plants them).
FAULTS = {"cc_pf_as_ff"}   # coupling caps written as their value in pF under *C_UNIT 1 FF


class SpefError(ValueError):
    pass


def _num(v):
    return f"{v:.6g}"


def write(cn, path, faults=()):
    bad = set(faults) - FAULTS
    if bad:
        raise ValueError(f"unknown SPEF fault(s) {sorted(bad)}; known: {sorted(FAULTS)}")
    c_unit = SPEF_UNITS["C"][HEADER_UNITS["C"]]
    cc_unit = 1e-12 if "cc_pf_as_ff" in faults else c_unit
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{cn.name}"',
        '*DATE "urcouplingreduce case (deterministic)"',
        '*VENDOR "urcouplingreduce"',
        '*PROGRAM "urcouplingreduce.spef"',
        '*VERSION "0.1"',
        '*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        *(f"*{k}_UNIT 1 {v}" for k, v in HEADER_UNITS.items()),
        "",
    ]
    owner = cn.net_of()
    for net in cn.nets.values():
        cc = [(a, b, c) if owner[a] == net.name else (b, a, c)
              for a, b, c in cn.ccap if net.name in (owner[a], owner[b])]
        total = sum(c for _, c in net.cap) / c_unit + sum(c for *_, c in cc) / cc_unit
        lines += [f"*D_NET {net.name} {_num(total)}", "*CONN",
                  f"*I {net.driver.node} O *D {net.driver.cell}",
                  f"*I {net.receiver.node} I *D {net.receiver.cell}", "*CAP"]
        k = 0
        for n, c in net.cap:
            k += 1
            lines.append(f"{k} {n} {_num(c / c_unit)}")
        for a, b, c in cc:
            k += 1
            lines.append(f"{k} {a} {b} {_num(c / cc_unit)}")
        lines.append("*RES")
        for k, (a, b, r) in enumerate(net.res, 1):
            if r <= 0:   # OpenSTA's dmp_ceff_two_pole aborts on a 0 ohm resistor (KIT_FACTS)
                raise ValueError(f"net {net.name}: resistor {a} {b} is {r} ohm")
            lines.append(f"{k} {a} {b} {_num(r / SPEF_UNITS['R'][HEADER_UNITS['R']])}")
        if net.ind:
            lines.append("*INDUC")
            for k, (a, b, l) in enumerate(net.ind, 1):
                lines.append(f"{k} {a} {b} {_num(l / SPEF_UNITS['L'][HEADER_UNITS['L']])}")
        lines += ["*END", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


@dataclass
class SpefNet:
    name: str
    total: float
    line: int
    conn: list = field(default_factory=list)   # (node, direction, cell or None)
    cap: list = field(default_factory=list)    # (node, F)
    ccap: list = field(default_factory=list)   # (node, other net's node, F)
    res: list = field(default_factory=list)    # (a, b, ohm)
    ind: list = field(default_factory=list)    # (a, b, H)


@dataclass
class Spef:
    path: Path
    header: dict
    nets: dict

    def coupled(self):
        """The file's nets as a CoupledNet, driver/receiver from *CONN (one of each)."""
        nets, ccap = {}, {}
        for sn in self.nets.values():
            drv = [c for c in sn.conn if c[1] == "O"]
            rcv = [c for c in sn.conn if c[1] == "I"]
            if len(drv) != 1 or len(rcv) != 1:
                raise SpefError(f"{self.path}:{sn.line}: D_NET {sn.name} needs one driver and "
                                f"one receiver in *CONN, has {len(drv)} and {len(rcv)}")
            pins = []
            for node, _, cell in (drv[0], rcv[0]):
                inst, _, pin = node.partition(":")
                pins.append(Pin(inst, cell, pin))
            nets[sn.name] = Net(sn.name, pins[0], pins[1], list(sn.res), list(sn.cap), list(sn.ind))
            for a, b, c in sn.ccap:
                key = frozenset((a, b))
                if key in ccap and abs(ccap[key][2] - c) > 1e-6 * abs(c):
                    raise SpefError(f"{self.path}: coupling {a} {b} differs between nets: "
                                    f"{ccap[key][2]:.6g} and {c:.6g} F")
                ccap.setdefault(key, (a, b, c))
        return CoupledNet(self.header.get("*DESIGN", self.path.stem), nets, list(ccap.values()))


def read(path):
    path = Path(path)
    header, nets, names = {}, {}, {}
    units = {}
    net, section = None, None

    def err(ln, msg):
        raise SpefError(f"{path}:{ln}: {msg}")

    def name(tok):
        # *NAME_MAP indices (*12 or *12:3) back to names.
        m = re.match(r"\*(\d+)(.*)$", tok)
        return names.get(m.group(1), tok) + m.group(2) if m else tok

    def unit(kind, ln):
        if kind not in units:
            err(ln, f"*{kind}_UNIT missing before its first value")
        return units[kind]

    def value(tok, ln):
        try:
            return float(tok.split(":")[0])   # triplets a:b:c -> first, as OpenSTA does
        except ValueError:
            err(ln, f"not a number: {tok!r}")

    try:
        text = path.read_text()
    except OSError as e:
        raise SpefError(f"{path}: {e}") from None
    in_map = False
    for ln, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//")[0].strip()
        if not line:
            continue
        t = line.split()
        key = t[0]
        if key == "*NAME_MAP":
            in_map = True
            continue
        if in_map and re.match(r"\*\d+$", key):
            names[key[1:]] = t[1]
            continue
        in_map = False
        if net is None and key in REQUIRED or key in ("*DATE", "*VENDOR", "*PROGRAM",
                                                      "*VERSION", "*DESIGN_FLOW"):
            header[key] = " ".join(t[1:]).strip('"')
            m = re.match(r"\*([TCRL])_UNIT$", key)
            if m:
                if len(t) != 3:
                    err(ln, f"{key} needs a number and a unit")
                u = t[2].upper()
                if u not in SPEF_UNITS[m.group(1)]:
                    err(ln, f"unknown unit {t[2]!r} in {key}; known: {sorted(SPEF_UNITS[m.group(1)])}")
                units[m.group(1)] = value(t[1], ln) * SPEF_UNITS[m.group(1)][u]
            continue
        if key in ("*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            section = "skip"
            continue
        if key == "*D_NET":
            missing = [k for k in REQUIRED if k not in header]
            if missing:
                err(ln, f"header lacks {' '.join(missing)} before the first *D_NET")
            if net is not None:
                err(ln, f"*D_NET {t[1]} starts before *END of {net.name}")
            if len(t) != 3:
                err(ln, "*D_NET needs a net name and a total capacitance")
            net = SpefNet(name(t[1]), value(t[2], ln) * unit("C", ln), ln)
            section = None
            continue
        if key in ("*CONN", "*CAP", "*RES", "*INDUC"):
            if net is None:
                err(ln, f"{key} outside a *D_NET")
            section = key
            continue
        if key == "*END":
            if net is None:
                err(ln, "*END without *D_NET")
            if net.name in nets:
                err(ln, f"net {net.name} appears twice")
            nets[net.name] = net
            net, section = None, None
            continue
        if section == "skip":
            continue
        if net is None:
            err(ln, f"unexpected {key!r} outside a *D_NET")
        if section == "*CONN":
            if key not in ("*I", "*P", "*N"):
                err(ln, f"unexpected {key!r} in *CONN")
            if key == "*N":
                continue
            cell = t[t.index("*D") + 1] if "*D" in t else None
            net.conn.append((name(t[1]), t[2], cell))
        elif section == "*CAP":
            if len(t) == 3:
                net.cap.append((name(t[1]), value(t[2], ln) * unit("C", ln)))
            elif len(t) == 4:
                net.ccap.append((name(t[1]), name(t[2]), value(t[3], ln) * unit("C", ln)))
            else:
                err(ln, f"*CAP line needs 3 or 4 fields, has {len(t)}")
        elif section in ("*RES", "*INDUC"):
            if len(t) != 4:
                err(ln, f"{section} line needs 4 fields, has {len(t)}")
            v = value(t[3], ln) * unit("R" if section == "*RES" else "L", ln)
            (net.res if section == "*RES" else net.ind).append((name(t[1]), name(t[2]), v))
        else:
            err(ln, f"unexpected {key!r} before *CONN/*CAP/*RES")
    if net is not None:
        raise SpefError(f"{path}:{net.line}: *D_NET {net.name} has no *END")
    if not nets:
        missing = [k for k in REQUIRED if k not in header]
        raise SpefError(f"{path}: no *D_NET" + (f"; header lacks {' '.join(missing)}" if missing else ""))
    if any(not n.conn for n in nets.values()):
        bad = next(n for n in nets.values() if not n.conn)
        raise SpefError(f"{path}:{bad.line}: D_NET {bad.name} has an empty *CONN")
    return Spef(path, header, nets)
