"""The few Liberty facts playback needs: the library header (units, thresholds, nominal
conditions) and input pin capacitances.  Values leave this module in SI (seconds, farads,
volts) and thresholds as fractions of the supply; temperatures stay in degrees Celsius, the
unit both Liberty and SPICE's `.temp` use.  This is the one place Liberty units are converted.

The parser reads Liberty's generic syntax (groups `name (args) { ... }`, simple attributes
`name : value ;`, complex attributes `name (args) ;`), keeping each statement's line number
so that every error names the file and line.
"""
import functools
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(RuntimeError):
    pass


_TOKEN = re.compile(r"""
    (?P<ws>[ \t\r\f]+|\\\r?\n) |
    (?P<nl>\n) |
    (?P<comment>/\*.*?\*/|//[^\n]*) |
    (?P<string>"(?:[^"\\\n]|\\.)*") |
    (?P<punct>[(){}:;,]) |
    (?P<word>[^\s(){}:;,"]+)
""", re.VERBOSE | re.DOTALL)


def _tokens(text, path):
    line = 1
    pos = 0
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if m is None:
            raise LibertyError(f"{path}:{line}: cannot read {text[pos:pos + 20]!r}")
        kind = m.lastgroup
        s = m.group()
        if kind == "string":
            yield "word", s[1:-1], line
        elif kind in ("punct", "word"):
            yield kind, s, line
        line += s.count("\n")
        pos = m.end()
    yield "eof", "", line


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attrs: dict = field(default_factory=dict)      # name -> (value, line)
    complex: dict = field(default_factory=dict)    # name -> [(args, line), ...]
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups
                if g.kind == kind and (name is None or (g.args and g.args[0] == name))]


class _Parser:
    def __init__(self, text, path):
        self.path = path
        self.toks = list(_tokens(text, path))
        self.i = 0

    def peek(self):
        return self.toks[self.i]

    def take(self, kind=None, value=None):
        tok = self.toks[self.i]
        if (kind and tok[0] != kind) or (value is not None and tok[1] != value):
            want = value if value is not None else kind
            raise LibertyError(f"{self.path}:{tok[2]}: expected {want!r}, found {tok[1]!r}")
        self.i += 1
        return tok

    def args(self):
        self.take("punct", "(")
        out = []
        while self.peek()[1] != ")":
            tok = self.take()
            if tok[0] == "eof":
                raise LibertyError(f"{self.path}:{tok[2]}: end of file inside '( )'")
            if tok[1] != ",":
                out.append(tok[1])
        self.take("punct", ")")
        return out

    def body(self, group):
        while True:
            kind, name, line = self.peek()
            if kind == "eof" or name == "}":
                return
            self.take("word")
            nxt = self.peek()
            if nxt[1] == ":":
                self.take()
                value = []
                while self.peek()[1] not in (";", "}") and self.peek()[0] != "eof" \
                        and (not value or self.peek()[2] == line):
                    value.append(self.take()[1])
                if self.peek()[1] == ";":
                    self.take()
                if not value:
                    raise LibertyError(f"{self.path}:{line}: attribute {name!r} has no value")
                group.attrs[name] = (" ".join(value), line)
            elif nxt[1] == "(":
                args = self.args()
                if self.peek()[1] == "{":
                    self.take()
                    sub = Group(name, args, line)
                    self.body(sub)
                    self.take("punct", "}")
                    group.groups.append(sub)
                else:
                    if self.peek()[1] == ";":
                        self.take()
                    group.complex.setdefault(name, []).append((args, line))
            else:
                raise LibertyError(f"{self.path}:{nxt[2]}: after {name!r} expected ':' or "
                                   f"'(', found {nxt[1]!r}")

    def library(self):
        kind, name, line = self.take("word")
        if name != "library":
            raise LibertyError(f"{self.path}:{line}: expected 'library', found {name!r}")
        lib = Group(name, self.args(), line)
        self.take("punct", "{")
        self.body(lib)
        self.take("punct", "}")
        return lib


@functools.lru_cache(maxsize=4)
def _parse(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: Liberty file missing") from None
    return _Parser(text, path).library()


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit(text, base, path, line):
    """'1ns' -> 1e-9 (base 's'); also the complex form's ('1', 'pf')."""
    m = re.fullmatch(r"\s*(1|10|100)\s*([fpnumk]?)" + base + r"\s*", text, re.IGNORECASE)
    if m is None:
        raise LibertyError(f"{path}:{line}: unit {text!r} is not 1/10/100 [fpnumk]{base}")
    prefix = m.group(2)
    # 'm' is milli except in 'M'...; Liberty writes these lower-case.
    return float(m.group(1)) * _PREFIX[prefix.lower()]


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    temperature: float       # degrees Celsius
    voltage: float           # volts


@dataclass(frozen=True)
class Header:
    path: Path
    name: str
    time_unit: float                 # seconds per Liberty time unit
    capacitive_load_unit: float      # farads per Liberty capacitance unit
    voltage_unit: float              # volts per Liberty voltage unit
    input_threshold_rise: float      # fractions of the supply
    input_threshold_fall: float
    output_threshold_rise: float
    output_threshold_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate_from_library: float
    nom_voltage: float               # volts
    nom_temperature: float           # degrees Celsius
    nom_process: float
    operating_conditions: dict       # name -> OperatingConditions
    default_operating_conditions: str

    def threshold(self, kind, rising):
        """kind 'input' / 'output' / 'slew_lower' / 'slew_upper' -> fraction of the supply."""
        if kind not in ("input", "output", "slew_lower", "slew_upper"):
            raise ValueError(f"threshold kind {kind!r}")
        name = f"{kind}_threshold" if kind in ("input", "output") else kind
        return getattr(self, f"{name}_{'rise' if rising else 'fall'}")


def _lib(path):
    from .kit import kit
    return Path(path) if path is not None else kit().liberty


def _number(lib, name, path):
    try:
        value, line = lib.attrs[name]
    except KeyError:
        raise LibertyError(f"{path}:{lib.line}: library has no '{name}' attribute") from None
    try:
        return float(value), line
    except ValueError:
        raise LibertyError(f"{path}:{line}: '{name}' is {value!r}, not a number") from None


def _pct(lib, name, path):
    value, line = _number(lib, name, path)
    if not 0.0 < value < 100.0:
        raise LibertyError(f"{path}:{line}: '{name}' is {value}, not within 0..100")
    return value / 100.0


def header(path=None):
    """The library header of `path` (default: the kit's typical Liberty) in SI units."""
    path = _lib(path)
    lib = _parse(path)
    t, tline = lib.attrs.get("time_unit", (None, lib.line))
    v, vline = lib.attrs.get("voltage_unit", (None, lib.line))
    if t is None or v is None:
        raise LibertyError(f"{path}:{lib.line}: library lacks time_unit or voltage_unit")
    caps = lib.complex.get("capacitive_load_unit")
    if not caps:
        raise LibertyError(f"{path}:{lib.line}: library has no capacitive_load_unit")
    (cargs, cline), = caps
    if len(cargs) != 2:
        raise LibertyError(f"{path}:{cline}: capacitive_load_unit needs (number, unit)")
    try:
        cap_unit = float(cargs[0]) * _unit("1" + cargs[1], "f", path, cline)
    except ValueError:
        raise LibertyError(f"{path}:{cline}: capacitive_load_unit {cargs}") from None
    voltage_unit = _unit(v, "v", path, vline)
    conds = {}
    for g in lib.find("operating_conditions"):
        if not g.args:
            raise LibertyError(f"{path}:{g.line}: operating_conditions without a name")
        conds[g.args[0]] = OperatingConditions(
            g.args[0], _number(g, "process", path)[0], _number(g, "temperature", path)[0],
            _number(g, "voltage", path)[0] * voltage_unit)
    default = lib.attrs.get("default_operating_conditions", ("", 0))[0]
    if default and default not in conds:
        raise LibertyError(f"{path}:{lib.attrs['default_operating_conditions'][1]}: "
                           f"default_operating_conditions {default!r} is not defined")
    slew_derate = (_number(lib, "slew_derate_from_library", path)[0]
                   if "slew_derate_from_library" in lib.attrs else 1.0)
    return Header(
        path=path, name=lib.args[0] if lib.args else "",
        time_unit=_unit(t, "s", path, tline),
        capacitive_load_unit=cap_unit,
        voltage_unit=voltage_unit,
        input_threshold_rise=_pct(lib, "input_threshold_pct_rise", path),
        input_threshold_fall=_pct(lib, "input_threshold_pct_fall", path),
        output_threshold_rise=_pct(lib, "output_threshold_pct_rise", path),
        output_threshold_fall=_pct(lib, "output_threshold_pct_fall", path),
        slew_lower_rise=_pct(lib, "slew_lower_threshold_pct_rise", path),
        slew_upper_rise=_pct(lib, "slew_upper_threshold_pct_rise", path),
        slew_lower_fall=_pct(lib, "slew_lower_threshold_pct_fall", path),
        slew_upper_fall=_pct(lib, "slew_upper_threshold_pct_fall", path),
        slew_derate_from_library=slew_derate,
        nom_voltage=_number(lib, "nom_voltage", path)[0] * voltage_unit,
        nom_temperature=_number(lib, "nom_temperature", path)[0],
        nom_process=_number(lib, "nom_process", path)[0],
        operating_conditions=conds,
        default_operating_conditions=default,
    )


def _cell(cell, path):
    lib = _parse(path)
    cells = lib.find("cell", cell)
    if not cells:
        raise LibertyError(f"{path}:{lib.line}: library has no cell {cell!r}")
    if len(cells) > 1:
        raise LibertyError(f"{path}:{cells[1].line}: cell {cell!r} defined twice")
    return cells[0]


def _pin(c, cell, pin, path):
    pins = [g for g in c.find("pin") if pin in g.args]
    if not pins:
        raise LibertyError(f"{path}:{c.line}: cell {cell!r} has no pin {pin!r}")
    return pins[0]


def pin_capacitance(cell, pin, path=None):
    """The Liberty `capacitance` of `cell`/`pin` in farads."""
    path = _lib(path)
    c = _cell(cell, path)
    p = _pin(c, cell, pin, path)
    if "capacitance" not in p.attrs:
        raise LibertyError(f"{path}:{p.line}: pin {cell}/{pin} has no 'capacitance'")
    value, _ = _number(p, "capacitance", path)
    return value * header(path).capacitive_load_unit


def _signal(expr):
    """'!RESET_B' -> ('RESET_B', True); 'CLK' -> ('CLK', False); anything else None."""
    m = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", expr or "")
    return (m.group(2), m.group(1) == "!") if m else None


# Roles of a sequential group's attributes: (attribute, active-high name, active-low name).
_SEQ_ROLES = {
    "ff": (("clocked_on", "clock", "clock_n"), ("clear", "reset", "reset_n"),
           ("preset", "set", "set_n")),
    "latch": (("enable", "gate", "gate_n"), ("clear", "reset", "reset_n"),
              ("preset", "set", "set_n")),
}


def pin_functions(cell, path=None):
    """{pin: function} of a cell's pins, read from its Liberty group:

    output pins 'output'; inputs by what the cell's ff/latch group does with them
    ('clock', 'reset_n', 'set_n', 'gate_n', ...), by the test_cell's signal_type
    ('scan_enable', 'scan_in'), by clock-gating pin attributes ('clock_gate_enable',
    'clock_gate_test'), by `clock : true` ('clock'); any other input is 'data'."""
    path = _lib(path)
    c = _cell(cell, path)
    out = {}
    for g in c.find("pin"):
        direction = g.attrs.get("direction", ("", g.line))[0]
        for name in g.args:
            if direction == "output":
                out[name] = "output"
            elif direction == "input":
                out[name] = None
    for kind, roles in _SEQ_ROLES.items():
        for g in c.find(kind):
            for attr, high, low in roles:
                sig = _signal(g.attrs.get(attr, ("", 0))[0])
                if sig and out.get(sig[0], "output") is None:
                    out[sig[0]] = low if sig[1] else high
    for t in c.find("test_cell"):
        for g in t.find("pin"):
            st = g.attrs.get("signal_type", ("", 0))[0]
            for name in g.args:
                if st.startswith("test_scan_") and out.get(name, "output") is None:
                    out[name] = st[len("test_"):]
    for g in c.find("pin"):
        for name in g.args:
            if out.get(name, "output") is not None:
                continue
            if g.attrs.get("clock_gate_enable_pin", ("", 0))[0] == "true":
                out[name] = "clock_gate_enable"
            elif g.attrs.get("clock_gate_test_pin", ("", 0))[0] == "true":
                out[name] = "clock_gate_test"
            elif g.attrs.get("clock", ("", 0))[0] == "true":
                out[name] = "clock"
            else:
                out[name] = "data"
    return out


def state_output(cell, path=None):
    """The output pin that is the cell's stored state: the one whose `function` is the
    first variable of its ff or latch group (IQ), e.g. a flop's or a latch's Q."""
    path = _lib(path)
    c = _cell(cell, path)
    seq = c.find("ff") + c.find("latch")
    if len(seq) != 1 or not seq[0].args:
        raise LibertyError(f"{path}:{c.line}: cell {cell!r} has {len(seq)} ff/latch groups, "
                           f"needs one")
    state = seq[0].args[0].strip('"')
    pins = [name for g in c.find("pin") for name in g.args
            if g.attrs.get("direction", ("", 0))[0] == "output"
            and g.attrs.get("function", ("", 0))[0].strip('"').replace(" ", "") == state]
    if len(pins) != 1:
        raise LibertyError(f"{path}:{seq[0].line}: cell {cell!r} has {len(pins)} outputs "
                           f"whose function is {state!r}, needs one")
    return pins[0]


# Timing checks by Liberty timing_type: (the check's name at max, at min analysis)
CHECK_TYPES = {"setup": "max", "hold": "min", "recovery": "max", "removal": "min"}


def checks(cell, pin, path=None):
    """{timing_type: related_pin} of the timing checks on `cell`/`pin` (setup_rising,
    hold_rising, recovery_rising, removal_rising, ...)."""
    path = _lib(path)
    p = _pin(_cell(cell, path), cell, pin, path)
    out = {}
    for g in p.find("timing"):
        t = g.attrs.get("timing_type", ("combinational", 0))[0]
        if t.split("_")[0] in CHECK_TYPES:
            out[t] = g.attrs.get("related_pin", ("", 0))[0]
    return out


# The planted fault 'timing_sense_flipped' reads these the other way round.
FLIPPED_SENSE = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}


def timing_sense(cell, pin, related_pin, path=None, flipped=False):
    """`timing_sense` of the combinational arc related_pin -> pin ('positive_unate',
    'negative_unate' or 'non_unate').  flipped: the planted fault, a unate sense read as
    its opposite."""
    path = _lib(path)
    c = _cell(cell, path)
    p = _pin(c, cell, pin, path)
    senses = {g.attrs["timing_sense"][0] for g in p.find("timing")
              if g.attrs.get("related_pin", ("", 0))[0] == related_pin
              and g.attrs.get("timing_type", ("combinational", 0))[0] == "combinational"
              and "timing_sense" in g.attrs}
    if len(senses) != 1:
        raise LibertyError(f"{path}:{p.line}: pin {cell}/{pin} has {len(senses)} timing "
                           f"senses from {related_pin!r}: {sorted(senses)}")
    sense = senses.pop()
    return FLIPPED_SENSE.get(sense, sense) if flipped else sense


# --- NLDM timing tables -------------------------------------------------------------------
# Liberty table variables and the unit their index values are written in.
_VARIABLE_UNIT = {
    "input_net_transition": "time",
    "related_pin_transition": "time",
    "constrained_pin_transition": "time",
    "input_transition_time": "time",
    "total_output_net_capacitance": "capacitance",
}
# Tables whose values are times (delays, transitions, constraints).
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint")


@dataclass(frozen=True)
class Table:
    """One lookup table in SI: values[i][j] at (index[0][i], index[1][j]); `variables` names
    each axis as its lu_table_template does (variable_1, variable_2)."""
    path: Path
    line: int
    name: str                # 'cell_rise', ...
    template: str
    variables: tuple         # ('input_net_transition', 'total_output_net_capacitance')
    index: tuple             # one tuple of SI values an axis
    values: tuple            # nested tuples, SI


@dataclass(frozen=True)
class Arc:
    """One timing group of a pin: related_pin -> pin, its type, sense and tables."""
    path: Path
    line: int
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    tables: dict             # table name -> Table


def _floats(text, path, line, what):
    try:
        return tuple(float(x) for x in text.replace(",", " ").split())
    except ValueError:
        raise LibertyError(f"{path}:{line}: {what} {text!r} is not a list of numbers") from None


def _template(lib, name, path, line):
    found = [g for g in lib.groups
             if g.kind == "lu_table_template" and g.args and g.args[0] == name]
    if not found:
        raise LibertyError(f"{path}:{line}: lu_table_template {name!r} is not defined")
    return found[0]


def _table(lib, group, path):
    """A table group (cell_rise (TEMPLATE) { index_1 ...; values ...; }) in SI."""
    h = header(path)
    unit = {"time": h.time_unit, "capacitance": h.capacitive_load_unit}
    if group.kind not in TIME_TABLES:
        raise LibertyError(f"{path}:{group.line}: {group.kind} is not a timing table")
    if len(group.args) != 1:
        raise LibertyError(f"{path}:{group.line}: {group.kind} needs one template name")
    tname = group.args[0]
    if tname == "scalar":
        variables = ()
    else:
        tpl = _template(lib, tname, path, group.line)
        variables = []
        for k in (1, 2, 3):
            if f"variable_{k}" in tpl.attrs:
                v, vline = tpl.attrs[f"variable_{k}"]
                if v not in _VARIABLE_UNIT:
                    raise LibertyError(f"{path}:{vline}: table variable {v!r} is not one of "
                                       f"{sorted(_VARIABLE_UNIT)}")
                variables.append(v)
        variables = tuple(variables)
    index = []
    for k, v in enumerate(variables, 1):
        # the table's own index overrides its template's (buf_8 and inv_4 do so)
        src = group if f"index_{k}" in group.complex else tpl
        if f"index_{k}" not in src.complex:
            raise LibertyError(f"{path}:{group.line}: {group.kind} ({tname}) has no index_{k}")
        (args, line), *again = src.complex[f"index_{k}"]
        if again:
            raise LibertyError(f"{path}:{again[0][1]}: index_{k} given twice")
        axis = _floats(" ".join(args), path, line, f"index_{k}")
        if not axis or any(b <= a for a, b in zip(axis, axis[1:])):
            raise LibertyError(f"{path}:{line}: index_{k} {axis} is not strictly increasing")
        index.append(tuple(x * unit[_VARIABLE_UNIT[v]] for x in axis))
    if "values" not in group.complex:
        raise LibertyError(f"{path}:{group.line}: {group.kind} has no values")
    (rows, vline), *again = group.complex["values"]
    if again:
        raise LibertyError(f"{path}:{again[0][1]}: {group.kind} values given twice")
    rows = [_floats(r, path, vline, "values row") for r in rows]
    shape = tuple(len(a) for a in index)
    if len(shape) == 0:
        ok = len(rows) == 1 and len(rows[0]) == 1
        values = rows[0][0] * h.time_unit if ok else None
    elif len(shape) == 1:
        flat = [x for r in rows for x in r]
        ok = len(flat) == shape[0]
        values = tuple(x * h.time_unit for x in flat)
    elif len(shape) == 2:
        ok = len(rows) == shape[0] and all(len(r) == shape[1] for r in rows)
        values = tuple(tuple(x * h.time_unit for x in r) for r in rows)
    else:
        raise LibertyError(f"{path}:{group.line}: {len(shape)}-D tables are not read")
    if not ok:
        raise LibertyError(f"{path}:{vline}: {group.kind} values are "
                           f"{[len(r) for r in rows]} rows x columns, index is {shape}")
    return Table(path, group.line, group.kind, tname, variables, tuple(index), values)


def timing_arc(cell, pin, related_pin, timing_type="combinational", path=None):
    """The timing group of `cell`/`pin` from `related_pin` of `timing_type` (a group with no
    timing_type is combinational), with its timing_sense and every timing table in SI."""
    path = _lib(path)
    lib = _parse(path)
    c = _cell(cell, path)
    p = _pin(c, cell, pin, path)
    found = [g for g in p.find("timing")
             if related_pin in g.attrs.get("related_pin", ("", 0))[0].split()
             and g.attrs.get("timing_type", ("combinational", 0))[0] == timing_type]
    if not found:
        have = sorted({(g.attrs.get("related_pin", ("?", 0))[0],
                        g.attrs.get("timing_type", ("combinational", 0))[0])
                       for g in p.find("timing")})
        raise LibertyError(f"{path}:{p.line}: pin {cell}/{pin} has no {timing_type} arc from "
                           f"{related_pin!r}; it has {have}")
    if len(found) > 1:
        raise LibertyError(f"{path}:{found[1].line}: pin {cell}/{pin} has {len(found)} "
                           f"{timing_type} arcs from {related_pin!r} (lines "
                           f"{[g.line for g in found]}); conditional arcs are not told apart")
    g = found[0]
    if "timing_sense" not in g.attrs:
        raise LibertyError(f"{path}:{g.line}: timing arc {related_pin}->{cell}/{pin} has no "
                           f"timing_sense")
    tables = {t.kind: _table(lib, t, path) for t in g.groups if t.kind in TIME_TABLES}
    return Arc(path, g.line, cell, pin, related_pin, timing_type, g.attrs["timing_sense"][0],
               tables)


def timing_table(cell, pin, related_pin, table, timing_type="combinational", path=None):
    """One table ('cell_rise', 'cell_fall', ...) of a timing arc, in SI."""
    arc = timing_arc(cell, pin, related_pin, timing_type, path)
    if table not in arc.tables:
        raise LibertyError(f"{arc.path}:{arc.line}: timing arc {related_pin}->{cell}/{pin} "
                           f"({timing_type}) has no {table}; it has {sorted(arc.tables)}")
    return arc.tables[table]
