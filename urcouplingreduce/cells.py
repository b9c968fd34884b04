"""The cells of a case as ngspice instances: port order from the kit's spice netlist, pin
functions from its Liberty, supply pins from its LEF, and one tie-off rule a pin function.

Every input pin that no simulated net or source drives is tied by TIES, keyed by the pin's
function as liberty.pin_functions reads it; a function with no rule is an error naming the
case and the pin, never a default.  Unused outputs are left open, each on a node of its own.
"""
import functools
from pathlib import Path

from . import liberty
from .geometry import lef_pin_use

# Level an input is tied to when nothing else drives it, and why that state is sensible.
TIES = {
    "clock": ("low", "no clock edge but the victim driver's: a receiving flop holds, a "
                     "receiving clock gate's latch is transparent (CLK low), so its GATE is live"),
    "data": ("low", "a known level; data pins do not clock anything"),
    "reset_n": ("high", "active-low reset inactive"),
    "set_n": ("high", "active-low set inactive"),
    "gate_n": ("high", "active-low latch gate closed: the latch holds"),
    "scan_enable": ("high", "scan mode: the scan input (SCD) is the flop's live data input"),
    "scan_in": ("low", "a known level"),
    "clock_gate_enable": ("low", "clock gate disabled"),
    "clock_gate_test": ("low", "functional mode: the clock gate's GATE decides"),
}
SUPPLY = {"POWER": "vdd", "GROUND": "0"}
# What a glitch across its input threshold does at a receiver pin, by the pin's function:
# (on a quiet-low pin, pulled up; on a quiet-high pin, pulled down).
GLITCH_EFFECT = {
    "clock": ("a false rising clock edge: the flop captures D",
              "a falling then rising clock edge: the flop captures D on the return"),
    "gate_n": ("the latch gate closes and reopens: the latch may hold a wrong value",
               "the latch gate opens: the latch passes D while the glitch lasts"),
    "reset_n": ("the asynchronous reset releases briefly",
                "an asynchronous reset: the state is cleared"),
    "set_n": ("the asynchronous set releases briefly", "an asynchronous set: the state is set"),
    "scan_in": ("a scan data glitch: captured if it lies in the next clock edge's setup/hold "
                "window", "a scan data glitch: captured if it lies in the next clock edge's "
                "setup/hold window"),
    "data": ("a data glitch: captured if it lies in the next clock edge's setup/hold window",
             "a data glitch: captured if it lies in the next clock edge's setup/hold window"),
    "clock_gate_enable": ("the clock gate enables briefly (its latch is open while CLK is "
                          "low): a clock pulse may pass",
                          "the clock gate disables briefly: a clock pulse may be blocked"),
}


class CellError(ValueError):
    pass


def subckts(text):
    """{name: [ports in .subckt order]} of spice text, in file order (continuations joined)."""
    out = {}
    for line in text.replace("\n+", " ").splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt":
            out[w[1]] = [p for p in w[2:] if "=" not in p]
    return out


@functools.lru_cache(maxsize=None)
def subckt_ports(spice_path):
    """subckts() of the kit's cell netlist, read once."""
    return subckts(Path(spice_path).read_text())


def ports(kit, cell, where=""):
    p = subckt_ports(str(kit.cells_spice)).get(cell)
    if p is None:
        raise CellError(f"{where}cell {cell!r} is not in {kit.cells_spice}")
    return p


def check_pin(kit, cell, pin, direction, where=""):
    """The pin exists on the cell with the given Liberty direction ('input'/'output')."""
    order = ports(kit, cell, where)
    funcs = _functions(kit, cell, where)
    if pin not in order or pin not in funcs:
        raise CellError(f"{where}cell {cell} has no pin {pin!r} "
                        f"(pins: {' '.join(order)})")
    if (funcs[pin] == "output") != (direction == "output"):
        raise CellError(f"{where}pin {cell}/{pin} is not an {direction}")
    return funcs[pin]


def _functions(kit, cell, where):
    try:
        return liberty.pin_functions(cell, kit.liberty)
    except liberty.LibertyError as e:
        raise CellError(f"{where}{e}") from None


def pin_of(kit, cell, function, where=""):
    """The one input pin of `cell` with a given function (e.g. the flop's 'clock')."""
    pins = [p for p, f in _functions(kit, cell, where).items() if f == function]
    if len(pins) != 1:
        raise CellError(f"{where}cell {cell} has {len(pins)} '{function}' pins, needs one")
    return pins[0]


def tie(kit, cell, pin, where=""):
    """'vdd' or '0' for an input nothing drives, by its function."""
    f = _functions(kit, cell, where).get(pin)
    if f not in TIES:
        raise CellError(f"{where}pin {cell}/{pin} (function {f!r}) has no tie-off rule; "
                        f"rules exist for {', '.join(sorted(TIES))}")
    return "vdd" if TIES[f][0] == "high" else "0"


def instance(kit, inst, cell, nodes, where=""):
    """`X<inst> ... <cell>` with `nodes` {pin: node} on the pins that are driven or
    observed; supplies from the LEF's USE; other inputs tied; other outputs open."""
    order = ports(kit, cell, where)
    try:
        use = lef_pin_use(str(kit.cells_lef), cell)
    except KeyError as e:
        raise CellError(f"{where}{e.args[0]}") from None
    funcs = _functions(kit, cell, where)
    unknown = set(nodes) - set(order)
    if unknown:
        raise CellError(f"{where}cell {cell} has no pin {', '.join(sorted(unknown))} "
                        f"(pins: {' '.join(order)})")
    conn = []
    for pin in order:
        if pin in nodes:
            conn.append(nodes[pin])
        elif use.get(pin) in SUPPLY:
            conn.append(SUPPLY[use[pin]])
        elif funcs.get(pin) == "output":
            conn.append(f"{inst}_{pin}".lower())
        else:
            conn.append(tie(kit, cell, pin, where))
    return f"X{inst} {' '.join(conn)} {cell}"


def aggressor_input(kit, cell, where=""):
    """The one input of an aggressor driver (a buffer or inverter)."""
    inputs = [p for p, f in _functions(kit, cell, where).items() if f != "output"]
    if len(inputs) != 1:
        raise CellError(f"{where}aggressor driver {cell} has inputs {inputs}; needs one")
    return inputs[0]


# A whole timed path goes on through a receiving cell that the victim clocks: by the
# function of the victim's receiver pin, the receiving cell's other inputs (by function) on
# these nodes, so that the victim's edge changes its stored state.  A flop: D high, reset
# from the victim driver's own (released before the first CLK edge), so the victim's rise
# captures a 1.  A latch open while its gate is low: D from the victim driver's D, which
# falls while the victim (high) holds the latch closed, so the victim's fall opens it and
# Q falls.
LIVE = {"clock": {"data": "vdd", "reset_n": "rst_vdrv"},
        "gate_n": {"data": "d_vdrv"}}
# ... and the victim edge that changes Q, and Q's direction.
CAPTURE = {"clock": ("rise", "rise"), "gate_n": ("fall", "fall")}
Q_NODE = "q_victim"


def capture(kit, roles, where=""):
    """(receiving cell's state output pin, victim edge, Q's direction) where the victim's
    receiver pin clocks its cell (LIVE), else None."""
    _, _, (_, rc, rp) = roles[0]
    f = _functions(kit, rc, where).get(rp)
    if f not in LIVE:
        return None
    try:
        q = liberty.state_output(rc, kit.liberty)
    except liberty.LibertyError as e:
        raise CellError(f"{where}{e}") from None
    return (q,) + CAPTURE[f]


def driven_pins(kit, roles, where="", live=False):
    """{inst: {pin: node}} of the pins the playback deck drives or observes: each net's
    driver pin d_<net> and receiver pin r_<net>; the victim driver's clock, data and
    active-low reset from the sources clk, d_vdrv, rst_vdrv; each aggressor driver's one
    input from a_<net>.  live: the victim's receiving cell wired by LIVE, its Q on
    Q_NODE."""
    out = {}
    for k, (net, (di, dc, dp), (ri, rc, rp)) in enumerate(roles):
        out.setdefault(di, {})[dp] = f"d_{net}"
        out.setdefault(ri, {})[rp] = f"r_{net}"
        if k == 0:
            for fn, node in (("clock", "clk"), ("data", "d_vdrv"), ("reset_n", "rst_vdrv")):
                out[di][pin_of(kit, dc, fn, where)] = node
            if live and capture(kit, roles, where):
                rule = LIVE[_functions(kit, rc, where)[rp]]
                for fn, node in rule.items():
                    out[ri][pin_of(kit, rc, fn, where)] = node
                out[ri][capture(kit, roles, where)[0]] = Q_NODE
        else:
            out[di][aggressor_input(kit, dc, where)] = f"a_{net}"
    return out


def instances(kit, roles, where="", live=False):
    """Instance lines of every cell of a case, in role order (driver, receiver a net)."""
    pins = driven_pins(kit, roles, where, live)
    lines = []
    for _, d, r in roles:
        for inst, cell, _ in (d, r):
            lines.append(instance(kit, inst, cell, pins[inst], where))
    return lines


def glitch_effect(kit, cell, pin, quiet_high, where=""):
    """What a glitch across the threshold does at a receiver pin (GLITCH_EFFECT)."""
    f = _functions(kit, cell, where).get(pin)
    if f not in GLITCH_EFFECT:
        raise CellError(f"{where}{cell} {pin}: pin function {f!r} has no glitch effect named")
    return f, GLITCH_EFFECT[f][1 if quiet_high else 0]
