"""OpenSTA beside the kit: read a case's SPEF with coupling kept and report its quiet wire
delay, and the victim's timed path quiet and with the kit's SDF of its crosstalk.

The design is a case's cells (its roles: driver and receiver of each net, victim first)
written as a Verilog top, constrained by tcl/case.sdc and driven by the Tcl templates
tcl/sta_read.tcl, tcl/sta_wire.tcl and tcl/sta_path.tcl.  Each run has its own folder; a
run that fails, warns or leaves a coupled net's driver unannotated raises StaError naming
that folder.  Values are SI (seconds, farads) here, Liberty units in the SDC.
"""
import math
import re
import subprocess
from pathlib import Path
from string import Template

from .kit import kit
from . import cells
from .liberty import header as liberty_header, pin_functions

TCL = Path(__file__).resolve().parent.parent / "tcl"
STA = "sta"

TOP = "coupled"
CLOCK = "clk"
CLOCK_PORT = "clk"

# Constraints: the spec test compares these with the spec's values, so they live here only.
CLOCK_PERIOD = 10e-9       # s; long enough that no check of the case is near its limit
CLOCK_TRANSITION = 100e-12  # s, 20-80% (Liberty slew thresholds); the victim driver's CLK slew
INPUT_TRANSITION = 100e-12  # s, 20-80%; the aggressor drivers' input slew
OUTPUT_LOAD = 5e-15        # F on every used output port

# Delay calculators whose wire delay means something on this NLDM-only Liberty.  Left out:
# prima and ccs_ceff need CCS tables and silently fall back to dmp_ceff_elmore; lumped_cap and
# unit give no wire delay (KIT_FACTS, OpenSTA).
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi")
# dmp_ceff_two_pole came closest to ngspice on resistive dfrbp_1-driven nets (KIT_FACTS).
DEFAULT_CALCULATOR = "dmp_ceff_two_pole"


class Design:
    """The Verilog top of a case: each coupled net a wire; every other input pin on a top
    input port (clock pins on the one clock port, which the victim driver's CLK shares),
    every other receiver output on a top output port; drivers' spare outputs (Q_N) open, as
    in the playback deck."""

    def __init__(self, roles, kit_=None):
        k = kit_ or kit()
        self.roles = roles
        self.conns, inputs, outputs = {}, [CLOCK_PORT], []
        for net, d, r in roles:
            for inst, cell, pin in (d, r):
                self.conns.setdefault(inst, (cell, {}))[1][pin] = net
        for net, d, r in roles:
            for end, (inst, cell, _) in enumerate((d, r)):
                pins = self.conns[inst][1]
                for p, f in pin_functions(cell, k.liberty).items():
                    if p in pins:
                        continue
                    port = f"{inst}_{p}".lower()
                    if f == "output":
                        if end == 1:
                            pins[p] = port
                            outputs.append(port)
                    elif f == "clock":
                        pins[p] = CLOCK_PORT
                    else:
                        pins[p] = port
                        inputs.append(port)
        self.inputs, self.outputs = tuple(inputs), tuple(outputs)
        self.data_inputs = tuple(p for p in inputs if p != CLOCK_PORT)

    def verilog(self):
        lines = [f"module {TOP} ({', '.join(self.inputs + self.outputs)});",
                 f"  input {', '.join(self.inputs)};",
                 f"  output {', '.join(self.outputs)};",
                 f"  wire {', '.join(net for net, *_ in self.roles)};"]
        for inst, (cell, pins) in self.conns.items():
            lines.append(f"  {cell} {inst} ({', '.join(f'.{p}({n})' for p, n in pins.items())});")
        lines.append("endmodule")
        return "\n".join(lines) + "\n"

    def coupled_drivers(self):
        return {f"{inst}/{pin}" for _, (inst, _, pin), _ in self.roles}

    def victim_pins(self):
        _, (di, _, dp), (ri, _, rp) = self.roles[0]
        return f"{di}/{dp}", f"{ri}/{rp}"


def sdc_values():
    """The SDC's constraints, SI units, keyed as in tcl/case.sdc."""
    return {"clock_period": CLOCK_PERIOD, "clock_transition": CLOCK_TRANSITION,
            "input_transition": INPUT_TRANSITION, "output_load": OUTPUT_LOAD}


def sdc(design, liberty):
    # SDC numbers are in the first Liberty's units; liberty.header is where they are converted.
    h = liberty_header(liberty)
    fields = {k: _num(v / (h.capacitive_load_unit if k == "output_load" else h.time_unit))
              for k, v in sdc_values().items()}
    return _render("case.sdc", clock=CLOCK, clock_port=CLOCK_PORT,
                   data_inputs=" ".join(design.data_inputs),
                   outputs=" ".join(design.outputs), **fields)


def _num(v):
    return f"{v:.9g}"


def _render(name, **fields):
    return Template((TCL / name).read_text()).substitute(fields)


def _prepare(spef, workdir, design, delay_calculator):
    if delay_calculator not in CALCULATORS:
        raise ValueError(f"delay calculator {delay_calculator!r} not one of {CALCULATORS}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    liberty = kit().liberty
    (workdir / "top.v").write_text(design.verilog())
    (workdir / "top.sdc").write_text(sdc(design, liberty))
    (workdir / "read.tcl").write_text(_render(
        "sta_read.tcl", liberty=liberty, verilog=workdir / "top.v", top=TOP,
        sdc=workdir / "top.sdc", delay_calculator=delay_calculator,
        spef=Path(spef).resolve(), clock=CLOCK, clock_port=CLOCK_PORT,
        data_inputs=" ".join(design.data_inputs), outputs=" ".join(design.outputs)))
    return workdir


_PROBLEM = re.compile(r"^\s*(Warning|Error)\b.*$", re.M)


class StaError(RuntimeError):
    """An OpenSTA run that failed, warned or did not annotate what it must."""


def _run(workdir, script, design, annotated=True):
    p = subprocess.run([STA, "-no_init", "-no_splash", "-exit", script], cwd=workdir,
                       stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    log = p.stdout
    (workdir / "sta.log").write_text(log)
    problems = [m.group(0) for m in _PROBLEM.finditer(log)]
    if p.returncode != 0 or problems:
        raise StaError(f"OpenSTA run in {workdir} (exit {p.returncode}): "
                       + ("; ".join(problems[:5]) if problems else "see sta.log"))
    if annotated:
        _check_annotated(log, workdir, design)
    return log


def unannotated_drivers(log):
    """Pins report_parasitic_annotation -report_unannotated lists, fully or partially."""
    found = set()
    blocks = re.findall(r"^Found (\d+) ((?:partially )?unannotated) drivers\.\n((?:^ .*\n)*)",
                        log, re.M)
    if len(blocks) != 2:
        raise ValueError("no report_parasitic_annotation -report_unannotated in the log")
    for count, what, body in blocks:
        # a partially unannotated driver is followed by its unreached loads, indented further
        pins = [ln.strip() for ln in body.splitlines() if not ln.startswith("  ")]
        if len(pins) != int(count):
            raise ValueError(f"{what} drivers: {count} announced, {len(pins)} listed")
        found.update(pins)
    return found


def _check_annotated(log, workdir, design):
    try:
        missing = unannotated_drivers(log) & design.coupled_drivers()
    except ValueError as e:
        raise StaError(f"OpenSTA run in {workdir}: {e}") from None
    if missing:
        raise StaError(f"OpenSTA run in {workdir}: drivers without parasitics: "
                       f"{', '.join(sorted(missing))}")


def read(spef, workdir, roles, delay_calculator=DEFAULT_CALCULATOR, annotated=True):
    """Read `spef` on the case's design in run folder `workdir`; return OpenSTA's log.
    annotated=False: a coupled driver left unannotated is not an error (an RLC SPEF: OpenSTA
    drops *INDUC, and with it the resistor path through each series inductor)."""
    design = Design(roles)
    workdir = _prepare(spef, workdir, design, delay_calculator)
    return _run(workdir, "read.tcl", design, annotated)


def wire_delays(spef, workdir, roles, calculators=(DEFAULT_CALCULATOR,), from_pin=None,
                to_pin=None):
    """Quiet wire delay and load slew, max analysis, per delay calculator, in seconds.

    Returns {calculator: {"rise", "fall", "slew_rise", "slew_fall"}}, edges named at the
    load pin; each calculator runs in workdir/<calculator>.  Default edge: the victim's
    driver pin to its receiver pin.
    """
    if isinstance(calculators, str):
        calculators = (calculators,)
    design = Design(roles)
    d_pin, r_pin = design.victim_pins()
    from_pin, to_pin = from_pin or d_pin, to_pin or r_pin
    out = {}
    for calc in calculators:
        run = _prepare(spef, Path(workdir) / calc, design, calc)
        (run / "wire.tcl").write_text(_render(
            "sta_wire.tcl", read_script=run / "read.tcl", from_pin=from_pin, to_pin=to_pin))
        out[calc] = parse_wire(_run(run, "wire.tcl", design), run)
    return out


# Side-input functions a receiver's checks depend on, set by case analysis at the levels the
# decks tie them to (cells.TIES): scan mode on, clock-gate test off, asynchronous set and
# reset released.
CASE_ANALYSIS = ("scan_enable", "clock_gate_test", "reset_n", "set_n")
VICTIM_CLOCK = "victim_clock"


def path_setup(design, kit_=None):
    """The fields of tcl/sta_path.tcl for a design's victim path: (fields, receiver's Q pin
    or None)."""
    k = kit_ or kit()
    h = liberty_header(k.liberty)
    _, (di, dc, dp), (ri, rc, rp) = design.roles[0]
    funcs = pin_functions(rc, k.liberty)
    cases = []
    for pin, f in funcs.items():
        net = design.conns[ri][1].get(pin)
        if pin != rp and f in CASE_ANALYSIS and net in design.data_inputs:
            level = 1 if cells.TIES[f][0] == "high" else 0
            cases.append(f"set_case_analysis {level} [get_ports {net}]")
    q_pin = None
    clock_lines = "# (the receiver pin clocks nothing: the path ends at its check)"
    cap = cells.capture(k, design.roles)
    if cap is not None:
        # the path goes on through the receiving cell to its stored state's output
        q_pin = f"{ri}/{cap[0]}"
        # Q toggles at every launch clock rise in playback: a clock divided by 2.  Propagated
        # clocks take the clock port's input transition (the ideal clock's slew is gone).
        clock_lines = "\n".join([
            f"set_input_transition {_num(CLOCK_TRANSITION / h.time_unit)} "
            f"[get_ports {CLOCK_PORT}]",
            f"create_generated_clock -name {VICTIM_CLOCK} -source [get_ports {CLOCK_PORT}] "
            f"-divide_by 2 [get_pins {di}/{dp}]",
            "set_propagated_clock [all_clocks]"])
    driver_clock = f"{di}/{cells.pin_of(k, dc, 'clock')}"
    fields = dict(case_analysis="\n".join(cases) or "# (no side input to set)",
                  clock_lines=clock_lines, driver_clock=driver_clock,
                  driver_pin=f"{di}/{dp}", receiver_pin=f"{ri}/{rp}",
                  receiver_arc=(f"arc_delays $tag receiver_iopath {{{ri}/{rp}}} {{{q_pin}}}"
                                if q_pin else "# (no receiving-cell arc on the path)"),
                  arrival_pins=" ".join([f"{ri}/{rp}"] + ([q_pin] if q_pin else [])),
                  slack_pins="" if q_pin else f"{ri}/{rp}")
    return fields, q_pin


def paths(spef, sdf, workdir, roles, calculator=DEFAULT_CALCULATOR, absolute=None):
    """OpenSTA on a case's victim path, quiet and with `sdf` read on top (tcl/sta_path.tcl);
    with `absolute` (an ABSOLUTE SDF of the quiet delays), that read in place of OpenSTA's
    own (tag 'absolute') and then `sdf` again on top (tag 'kit').  Returns parse_path's
    dict, plus 'q_pin' (the receiving cell's Q where the path goes on through it, else
    None) and 'log'."""
    design = Design(roles)
    run = _prepare(spef, workdir, design, calculator)
    fields, q_pin = path_setup(design)
    sdf = Path(sdf).resolve()
    stages = "# (no ABSOLUTE SDF)"
    if absolute is not None:
        stages = "\n".join([f"read_sdf {{{Path(absolute).resolve()}}}", "stage absolute",
                            f"read_sdf {{{sdf}}}", "stage kit"])
    (run / "setup.tcl").write_text(_render(
        "sta_setup.tcl", path_end=q_pin or fields["receiver_pin"],
        **{k: fields[k] for k in ("case_analysis", "clock_lines", "driver_clock",
                                  "driver_pin", "receiver_pin")}))
    (run / "path.tcl").write_text(_render("sta_path.tcl", read_script=run / "read.tcl",
                                          setup_script=run / "setup.tcl", sdf=sdf,
                                          absolute_stages=stages, **fields))
    log = _run(run, "path.tcl", design)
    out = parse_path(log, run)
    out.update(q_pin=q_pin, receiver_pin=fields["receiver_pin"], log=log)
    return out


_ARRIVAL = re.compile(r"^\((\S+) ([\^v])\) r (\S+):(\S+) f (\S+):(\S+)\s*$")


def parse_path(log, workdir):
    """The lines tcl/sta_path.tcl prints, SI units:

    'arc'[tag][(arc, from edge, to edge, min|max)] = delay, arc 'iopath' / 'interconnect';
    'arrival'[tag][pin][(rise|fall, clock edge)] = (min, max), each from its clock edge's
    time; 'slack'[tag][pin][rise|fall] = (min, max) (hold or removal, setup or recovery);
    tag 'quiet', 'sdf', and with an ABSOLUTE SDF 'absolute' and 'kit' (sta.paths).  An
    edge with no value is absent."""
    # the clock edges come last (sta_path.tcl prints them after a timing update)
    clocks = {w[1]: [float(x) for x in w[3:5]] for w in map(str.split, log.splitlines())
              if len(w) == 5 and w[0] == "clock"}
    out = {"arc": {}, "arrival": {}, "slack": {}}
    section = None
    for line in log.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "arc" and len(w) == 7:
            tag, name, fe, te, mm, v = w[1:]
            out["arc"].setdefault(tag, {})[(name, fe, te, mm)] = float(v)
        elif w[0] in ("arrival", "slack") and len(w) == 3:
            section = (w[0], w[1], w[2])
            out[w[0]].setdefault(w[1], {}).setdefault(w[2], {})
        elif section and _ARRIVAL.match(line.strip()):
            clk, edge, *v = _ARRIVAL.match(line.strip()).groups()
            if clk not in clocks:
                raise StaError(f"OpenSTA run in {workdir}: clock {clk} has no edges in sta.log")
            t0 = clocks[clk][0 if edge == "^" else 1]
            kind, tag, pin = section
            into = out[kind][tag][pin]
            for rf, lo, hi in (("rise", v[0], v[1]), ("fall", v[2], v[3])):
                if lo.startswith("---"):
                    continue
                if kind == "arrival":
                    into[(rf, edge)] = (float(lo) * 1e-12 - t0, float(hi) * 1e-12 - t0)
                else:
                    into[rf] = (float(lo) * 1e-12, float(hi) * 1e-12)
    for tag in ("quiet", "sdf"):
        if not out["arc"].get(tag):
            raise StaError(f"OpenSTA run in {workdir}: no {tag} arc delays in sta.log")
    return out


def parse_wire(log, workdir):
    vals = {}
    for kind, rf, mm, v in re.findall(
            r"^(wire_delay|load_slew) (rise|fall) (max|min) (\S+)$", log, re.M):
        if mm == "max":
            vals["slew_" + rf if kind == "load_slew" else rf] = float(v)
    want = ("rise", "fall", "slew_rise", "slew_fall")
    bad = [k for k in want if not math.isfinite(vals.get(k, math.nan))]
    if bad:
        raise StaError(f"OpenSTA run in {workdir}: no value for {', '.join(bad)} in sta.log")
    return {k: vals[k] for k in want}


def sdc_as_read(log):
    """{name: [values]} of the 'sdc ...' lines sta_read.tcl prints, SI units."""
    out = {}
    for name, v in re.findall(r"^sdc (\w+) .* (\S+)$", log, re.M):
        out.setdefault(name, []).append(float(v))
    return out


def report_edges_ps(log):
    """{(from_edge, to_edge): (min, max)} in ps from report_edges' text, e.g. '^ -> ^ 1:2'."""
    return {(a, b): (float(lo), float(hi)) for a, b, lo, hi in
            re.findall(r"^\s+([\^v]) -> ([\^v]) (\S+):(\S+)$", log, re.M)}
