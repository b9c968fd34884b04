"""SPEF (IEEE 1481) for coupled nets: write one CoupledNet, read any small SPEF back.

Units are converted here and nowhere else: SI inside, *C_UNIT/*R_UNIT/*L_UNIT in the file.
Coupling caps are written in both nets' *CAP sections, as extractors do, so a reader that
builds one net at a time (OpenSTA) sees each net's couplings; the reader keeps one copy.
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .gates import DNET_TOTAL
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
# Planted faults the writer knows (tests/test_faults.py plants them, one at a time).
FAULTS = {
    "cc_pf_as_ff": "coupling caps written as their value in pF under *C_UNIT 1 FF",
    "r_kohm_as_ohm": "resistances written as their value in kOhm under *R_UNIT 1 OHM "
                     "(a unit off by 1000)",
}


class SpefError(ValueError):
    pass


def _num(v):
    return f"{v:.6g}"


def write(cn, path, faults=()):
    bad = set(faults) - set(FAULTS)
    if bad:
        raise ValueError(f"unknown SPEF fault(s) {sorted(bad)}; known: {sorted(FAULTS)}")
    c_unit = SPEF_UNITS["C"][HEADER_UNITS["C"]]
    cc_unit = 1e-12 if "cc_pf_as_ff" in faults else c_unit
    r_unit = 1e3 if "r_kohm_as_ohm" in faults else SPEF_UNITS["R"][HEADER_UNITS["R"]]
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
            lines.append(f"{k} {a} {b} {_num(r / r_unit)}")
        if net.ind:
            lines.append("*INDUC")
            for k, (a, b, l) in enumerate(net.ind, 1):
                lines.append(f"{k} {a} {b} {_num(l / SPEF_UNITS['L'][HEADER_UNITS['L']])}")
        lines += ["*END", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


CONN_DIRECTIONS = ("I", "O", "B")
# *CONN attributes after the direction, and how many values each takes (IEEE 1481 conn_attr)
CONN_ATTRS = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}
OPTIONAL = ("*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW")
# Bytes no SPEF (ASCII text) holds: C0 controls but tab, LF, CR; DEL.
_CONTROL = re.compile(r"[\x00-\x08\x0b-\x0c\x0e-\x1f\x7f]")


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
    # file line of each entry above, list for list ({"conn": [12, 13], ...}); *END's line
    lines: dict = field(default_factory=lambda: {k: [] for k in ("conn", "cap", "ccap",
                                                                  "res", "ind")})
    end: int = 0


@dataclass
class Spef:
    path: Path
    header: dict
    nets: dict

    def coupled(self):
        """The file's nets as a CoupledNet, driver/receiver from *CONN (one of each, both
        cell pins with their *D cell: playback instantiates them)."""
        nets, ccap, where = {}, {}, {}
        for sn in self.nets.values():
            drv = [k for k, c in enumerate(sn.conn) if c[1] == "O"]
            rcv = [k for k, c in enumerate(sn.conn) if c[1] == "I"]
            if len(drv) != 1 or len(rcv) != 1:
                raise SpefError(f"{self.path}:{sn.line}: D_NET {sn.name} needs one driver and "
                                f"one receiver in *CONN, has {len(drv)} and {len(rcv)}")
            pins = []
            for k in (drv[0], rcv[0]):
                node, _, cell = sn.conn[k]
                if cell is None:
                    raise SpefError(f"{self.path}:{sn.lines['conn'][k]}: *CONN pin {node} of "
                                    f"D_NET {sn.name} has no cell (*D): a coupled net is "
                                    f"played between cells")
                inst, _, pin = node.partition(":")
                pins.append(Pin(inst, cell, pin))
            nets[sn.name] = Net(sn.name, pins[0], pins[1], list(sn.res), list(sn.cap), list(sn.ind))
            for (a, b, c), ln in zip(sn.ccap, sn.lines["ccap"]):
                key = frozenset((a, b))
                if key in ccap and abs(ccap[key][2] - c) > 1e-6 * abs(c):
                    raise SpefError(f"{self.path}:{ln}: coupling {a} {b} is {c:.6g} F here and "
                                    f"{ccap[key][2]:.6g} F on line {where[key]}")
                if key not in ccap:
                    ccap[key], where[key] = (a, b, c), ln
        return CoupledNet(self.header.get("*DESIGN", self.path.stem), nets, list(ccap.values()))


def read(path):
    """Read a SPEF file: header, *NAME_MAP, and each *D_NET's *CONN, *CAP, *RES, *INDUC.

    Anything it cannot read exactly raises SpefError naming the file and line; nothing is
    guessed.  Refused: text that is not ASCII/UTF-8 or holds control bytes; a header keyword
    twice, or after the first *D_NET (units are set once); a unit scale that is not a
    positive finite number, a *DELIMITER other than ':'; a *NAME_MAP index never defined;
    a *CONN line without a pin and a direction I, O or B, or with an unknown attribute; an
    R, C, coupling C or L value that is zero, negative, NaN or infinite.  Each net's
    resistor (and inductor) graph must join every *CONN pin and every node with a cap to
    its driver (no open net, no floating node); no node may belong to two nets; each
    coupling joins a node of its net to a node of another net in this file.  The *D_NET
    total must equal the sum of the net's *CAP lines within DNET_TOTAL (relative): an error,
    not a warning.  With *DESIGN_FLOW "PIN_CAP" other than NONE the total may also hold pin
    caps the file does not list, so only a sum above the total is refused.
    The file is only read, never written."""
    path = Path(path)
    header, seen, nets, names = {}, {}, {}, {}
    units = {}
    net, section, in_map, first_net = None, None, False, None

    def err(ln, msg):
        raise SpefError(f"{path}:{ln}: {msg}")

    def name(tok, ln):
        # *NAME_MAP indices (*12 or *12:3) back to names.
        m = re.match(r"\*(\d+)(.*)$", tok)
        if not m:
            return tok
        if m.group(1) not in names:
            err(ln, f"{tok}: index *{m.group(1)} is not defined in *NAME_MAP")
        if m.group(2) and m.group(2)[0] not in ":/[":
            err(ln, f"{tok}: a *NAME_MAP index must be followed by ':', '/' or '[' or nothing")
        return names[m.group(1)] + m.group(2)

    def unit(kind, ln):
        if kind not in units:
            err(ln, f"*{kind}_UNIT missing before its first value")
        return units[kind]

    def value(tok, ln, what):
        """A positive finite number (triplets a:b:c: the first, as OpenSTA takes it)."""
        parts = tok.split(":")
        try:
            nums = [float(p) for p in parts]
        except ValueError:
            err(ln, f"not a number: {tok!r}")
        if len(parts) not in (1, 3):
            err(ln, f"not a number or a triplet a:b:c: {tok!r}")
        if not all(math.isfinite(v) and v > 0 for v in nums):
            err(ln, f"{what} {tok} must be a positive finite number")
        return nums[0]

    try:
        data = path.read_bytes()
    except OSError as e:
        raise SpefError(f"{path}: {e.strerror or e}") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as e:
        ln = data.count(b"\n", 0, e.start) + 1
        raise SpefError(f"{path}:{ln}: not text: byte 0x{data[e.start]:02x} at offset "
                        f"{e.start} (SPEF is ASCII)") from None
    for ln, raw in enumerate(text.split("\n"), 1):   # '\n' only: line numbers as editors count
        bad = _CONTROL.search(raw)
        if bad:
            err(ln, f"control byte 0x{ord(bad.group()):02x} in column {bad.start() + 1} "
                    f"(binary data? SPEF is ASCII)")
        line = raw.split("//")[0].strip()
        if not line:
            continue
        t = line.split()
        key = t[0]
        if key == "*NAME_MAP":
            if first_net:
                err(ln, f"*NAME_MAP after the first *D_NET (line {first_net})")
            in_map = True
            continue
        if in_map and re.match(r"\*\d+$", key):
            if len(t) != 2:
                err(ln, f"*NAME_MAP entry needs an index and a name, has {len(t)} fields")
            if names.get(key[1:], t[1]) != t[1]:
                err(ln, f"*NAME_MAP index {key} defined twice")
            names[key[1:]] = t[1]
            continue
        in_map = False
        if key in REQUIRED or key in OPTIONAL:
            if first_net:
                err(ln, f"{key} after the first *D_NET (line {first_net}): the header is "
                        f"given once, before the nets")
            if key in seen:
                err(ln, f"second {key} (first on line {seen[key]})")
            seen[key] = ln
            header[key] = " ".join(t[1:]).strip('"')
            m = re.match(r"\*([TCRL])_UNIT$", key)
            if m:
                if len(t) != 3:
                    err(ln, f"{key} needs a number and a unit")
                u = t[2].upper()
                if u not in SPEF_UNITS[m.group(1)]:
                    err(ln, f"unknown unit {t[2]!r} in {key}; known: {sorted(SPEF_UNITS[m.group(1)])}")
                units[m.group(1)] = value(t[1], ln, f"{key} scale") * SPEF_UNITS[m.group(1)][u]
            elif key in ("*DIVIDER", "*DELIMITER") and len(t) != 2:
                err(ln, f"{key} needs one character")
            elif key == "*DELIMITER" and t[1] != ":":
                err(ln, f"*DELIMITER {t[1]}: this reader takes ':' only (inst:pin, net:node)")
            continue
        if key in ("*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            if first_net:
                err(ln, f"{key} after the first *D_NET (line {first_net})")
            section = "skip"
            continue
        if key == "*D_NET":
            missing = [k for k in REQUIRED if k not in header]
            if missing:
                err(ln, f"header lacks {' '.join(missing)} before the first *D_NET")
            if len(t) != 3:
                err(ln, "*D_NET needs a net name and a total capacitance")
            if net is not None:
                err(ln, f"*D_NET {t[1]} starts before *END of {net.name}")
            first_net = first_net or ln
            try:
                total = float(t[2].split(":")[0])
            except ValueError:
                err(ln, f"not a number: {t[2]!r}")
            if not (math.isfinite(total) and total >= 0):
                err(ln, f"*D_NET total {t[2]} must be a finite number >= 0")
            net = SpefNet(name(t[1], ln), total * unit("C", ln), ln)
            section = None
            continue
        if key in ("*CONN", "*CAP", "*RES", "*INDUC"):
            if net is None:
                err(ln, f"{key} outside a *D_NET")
            if len(t) != 1:
                err(ln, f"{key} stands alone on its line")
            section = key
            continue
        if key == "*END":
            if net is None:
                err(ln, "*END without *D_NET")
            if net.name in nets:
                err(ln, f"net {net.name} appears twice (first *D_NET on line "
                        f"{nets[net.name].line})")
            net.end = ln
            nets[net.name] = net
            net, section = None, None
            continue
        if section == "skip":
            continue
        if net is None:
            err(ln, f"unexpected {key!r} outside a *D_NET")
        if section == "*CONN":
            if key not in ("*I", "*P", "*N"):
                err(ln, f"unexpected {key!r} in *CONN (*I, *P or *N)")
            if key == "*N":
                continue
            if len(t) < 3:
                err(ln, f"short *CONN line: {key} needs a pin and a direction (I, O or B)")
            if t[2] not in CONN_DIRECTIONS:
                err(ln, f"*CONN direction {t[2]!r} of {t[1]}: I, O or B")
            pin = name(t[1], ln)
            if key == "*I" and ":" not in pin.strip(":"):
                err(ln, f"*I pin {pin} is not instance:pin")
            cell, k = None, 3
            while k < len(t):
                n = CONN_ATTRS.get(t[k])
                if n is None:
                    err(ln, f"unknown *CONN attribute {t[k]!r} (known: {' '.join(CONN_ATTRS)})")
                if len(t) - k - 1 < n:
                    err(ln, f"*CONN attribute {t[k]} needs {n} value(s)")
                if t[k] == "*D":
                    cell = t[k + 1]
                k += n + 1
            if pin in (c[0] for c in net.conn):
                err(ln, f"*CONN pin {pin} listed twice")
            net.conn.append((pin, t[2], cell))
            net.lines["conn"].append(ln)
        elif section == "*CAP":
            if len(t) == 3:
                net.cap.append((name(t[1], ln), value(t[2], ln, "cap") * unit("C", ln)))
                net.lines["cap"].append(ln)
            elif len(t) == 4:
                a, b = name(t[1], ln), name(t[2], ln)
                if a == b:
                    err(ln, f"coupling cap from {a} to itself")
                net.ccap.append((a, b, value(t[3], ln, "coupling cap") * unit("C", ln)))
                net.lines["ccap"].append(ln)
            else:
                err(ln, f"*CAP line needs 3 or 4 fields, has {len(t)}")
        elif section in ("*RES", "*INDUC"):
            if len(t) != 4:
                err(ln, f"{section} line needs 4 fields, has {len(t)}")
            a, b = name(t[1], ln), name(t[2], ln)
            kind, what = ("res", "resistance") if section == "*RES" else ("ind", "inductance")
            if a == b:
                err(ln, f"{what} from {a} to itself")
            v = value(t[3], ln, what)
            getattr(net, kind).append((a, b, v * unit("R" if kind == "res" else "L", ln)))
            net.lines[kind].append(ln)
        else:
            err(ln, f"unexpected {key!r} before *CONN/*CAP/*RES")
    if net is not None:
        raise SpefError(f"{path}:{net.line}: *D_NET {net.name} has no *END")
    if not nets:
        missing = [k for k in REQUIRED if k not in header]
        raise SpefError(f"{path}: no *D_NET" + (f"; header lacks {' '.join(missing)}" if missing else ""))
    pin_cap = re.search(r"PIN_CAP\s+(\w+)", header.get("*DESIGN_FLOW", ""))
    pin_caps_in_total = (pin_cap.group(1).upper() if pin_cap else "INPUT_OUTPUT") != "NONE"
    owner = {}
    for sn in nets.values():
        nodes = _check_net(sn, err)
        for node, ln in nodes.items():
            if node in owner and owner[node][0] != sn.name:
                err(ln, f"node {node} of net {sn.name} is on net {owner[node][0]} too "
                        f"(line {owner[node][1]})")
            owner[node] = sn.name, ln
    for sn in nets.values():
        for (a, b, _), ln in zip(sn.ccap, sn.lines["ccap"]):
            oa, ob = owner.get(a, (None,))[0], owner.get(b, (None,))[0]
            if sn.name not in (oa, ob):
                err(ln, f"coupling {a} {b}: neither node is on net {sn.name}'s resistor tree")
            other, o = (b, ob) if oa == sn.name else (a, oa)
            if o is None:
                err(ln, f"coupling to {other}, a node of no *D_NET in this file")
        total = sum(c for _, c in sn.cap) + sum(c for *_, c in sn.ccap)
        if not DNET_TOTAL.ok(total, sn.total) and not (pin_caps_in_total and total < sn.total):
            c = unit("C", sn.line)
            off = f" ({(total - sn.total) / sn.total:+.3%})" if sn.total else ""
            err(sn.line, f"*D_NET {sn.name} total {sn.total / c:.6g} but its *CAP lines sum "
                         f"to {total / c:.6g}{off}: {DNET_TOTAL.name} within "
                         f"{DNET_TOTAL.rel:g} relative")
    return Spef(path, header, nets)


def _check_net(sn, err):
    """A net's pins, caps and R/L elements form one graph rooted at its driver; returns
    {node: first line} of the net's own nodes."""
    if not sn.conn:
        err(sn.line, f"D_NET {sn.name} has an empty *CONN")
    first = {}
    for kind in ("conn", "cap", "res", "ind"):
        for item, ln in zip(getattr(sn, kind), sn.lines[kind]):
            for node in (item[:1] if kind in ("conn", "cap") else item[:2]):
                first[node] = min(first.get(node, ln), ln)
    tree = {n for a, b, _ in sn.res + sn.ind for n in (a, b)}
    parent = {n: n for n in tree}

    def root(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for a, b, _ in sn.res + sn.ind:
        parent[root(a)] = root(b)
    elements = "*RES" + (" or *INDUC" if sn.ind else "")
    # the driver: a cell output (*I ... O) or an input port (*P ... I); else the first pin
    k = next((k for k, c in enumerate(sn.conn) if c[1] == "O"), 0)
    drv = sn.conn[k][0]
    if tree and drv not in tree:
        err(sn.lines["conn"][k], f"*CONN pin {drv} of D_NET {sn.name} never appears in "
                                 f"{elements}")
    for (node, *_), ln in zip(sn.conn, sn.lines["conn"]):
        if node == drv:
            continue
        if node not in tree:
            err(ln, f"*CONN pin {node} of D_NET {sn.name} never appears in {elements}")
        if root(node) != root(drv):
            err(ln, f"open net: {elements} of D_NET {sn.name} do not connect {node} to the "
                    f"driver {drv}")
    for (node, _), ln in zip(sn.cap, sn.lines["cap"]):
        if node != drv and (node not in tree or root(node) != root(drv)):
            err(ln, f"node {node} of D_NET {sn.name} has a cap but no {elements} ties it to "
                    f"the driver {drv}")
    for kind in ("res", "ind"):
        for (a, _, _), ln in zip(getattr(sn, kind), sn.lines[kind]):
            if root(a) != root(drv):
                err(ln, f"element {a} of D_NET {sn.name} is not connected to the driver {drv}")
    return first
