"""OpenSTA beside the kit: read a case's SPEF with coupling kept and report its quiet wire delay.

The design is the spine case (geometry.SPINE_CELLS) written as a Verilog top, constrained by
tcl/spine.sdc and driven by the Tcl templates tcl/sta_read.tcl and tcl/sta_wire.tcl.  Each run
has its own folder; a run that fails, warns or leaves a coupled net's driver unannotated raises
StaError naming that folder.  Values are SI (seconds, farads) here, Liberty units in the SDC.
"""
import math
import re
import subprocess
from pathlib import Path
from string import Template

from .geometry import SPINE_CELLS
from .kit import kit
from .liberty import header as liberty_header

TCL = Path(__file__).resolve().parent.parent / "tcl"
STA = "sta"

TOP = "spine"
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

# Pins other than the coupled nets' driver and receiver, each tied to a top port so every
# input has a transition and every used output a load.  The clock gate runs on the same
# clock as the victim's driver.  Q_N stays unconnected.
SIDE_PINS = {
    "u_vdrv": {"CLK": CLOCK_PORT, "D": "d", "RESET_B": "rst_n"},
    "u_vrcv": {"D": "vrcv_d", "RESET_B": "rst_n", "Q": "vrcv_q"},
    "u_agg1": {"A": "a1_in"},
    "u_a1rcv": {"D": "lat_d", "RESET_B": "rst_n", "Q": "lat_q"},
    "u_agg2": {"A": "a2_in"},
    "u_a2rcv": {"CLK": CLOCK_PORT, "SCE": "sce", "GCLK": "gclk"},
}
INPUTS = (CLOCK_PORT, "d", "rst_n", "a1_in", "a2_in", "vrcv_d", "lat_d", "sce")
OUTPUTS = ("vrcv_q", "lat_q", "gclk")
DATA_INPUTS = tuple(p for p in INPUTS if p != CLOCK_PORT)

_PROBLEM = re.compile(r"^\s*(Warning|Error)\b.*$", re.M)


class StaError(RuntimeError):
    """An OpenSTA run that failed, warned or did not annotate what it must."""


def sdc_values():
    """The SDC's constraints, SI units, keyed as in tcl/spine.sdc."""
    return {"clock_period": CLOCK_PERIOD, "clock_transition": CLOCK_TRANSITION,
            "input_transition": INPUT_TRANSITION, "output_load": OUTPUT_LOAD}


def spine_connections():
    """{instance: (cell, {pin: net})} of the spine case, coupled nets from SPINE_CELLS."""
    conns = {}
    for net, ends in SPINE_CELLS.items():
        for inst, cell, pin in ends:
            conns.setdefault(inst, (cell, {}))[1][pin] = net
    for inst, pins in SIDE_PINS.items():
        conns[inst][1].update(pins)
    return conns


def spine_verilog():
    ports = INPUTS + OUTPUTS
    lines = [f"module {TOP} ({', '.join(ports)});",
             f"  input {', '.join(INPUTS)};",
             f"  output {', '.join(OUTPUTS)};",
             f"  wire {', '.join(SPINE_CELLS)};"]
    for inst, (cell, pins) in spine_connections().items():
        lines.append(f"  {cell} {inst} ({', '.join(f'.{p}({n})' for p, n in pins.items())});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spine_sdc(liberty):
    # SDC numbers are in the first Liberty's units; liberty.header is where they are converted.
    h = liberty_header(liberty)
    fields = {k: _num(v / (h.capacitive_load_unit if k == "output_load" else h.time_unit))
              for k, v in sdc_values().items()}
    return _render("spine.sdc", clock=CLOCK, clock_port=CLOCK_PORT,
                   data_inputs=" ".join(DATA_INPUTS), outputs=" ".join(OUTPUTS), **fields)


def _num(v):
    return f"{v:.9g}"


def _render(name, **fields):
    return Template((TCL / name).read_text()).substitute(fields)


def _prepare(spef, workdir, delay_calculator):
    if delay_calculator not in CALCULATORS:
        raise ValueError(f"delay calculator {delay_calculator!r} not one of {CALCULATORS}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    liberty = kit().liberty
    (workdir / "spine.v").write_text(spine_verilog())
    (workdir / "spine.sdc").write_text(spine_sdc(liberty))
    (workdir / "read.tcl").write_text(_render(
        "sta_read.tcl", liberty=liberty, verilog=workdir / "spine.v", top=TOP,
        sdc=workdir / "spine.sdc", delay_calculator=delay_calculator,
        spef=Path(spef).resolve(), clock=CLOCK, clock_port=CLOCK_PORT,
        data_inputs=" ".join(DATA_INPUTS), outputs=" ".join(OUTPUTS)))
    return workdir


def _run(workdir, script):
    p = subprocess.run([STA, "-no_init", "-no_splash", "-exit", script], cwd=workdir,
                       stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    log = p.stdout
    (workdir / "sta.log").write_text(log)
    problems = [m.group(0) for m in _PROBLEM.finditer(log)]
    if p.returncode != 0 or problems:
        raise StaError(f"OpenSTA run in {workdir} (exit {p.returncode}): "
                       + ("; ".join(problems[:5]) if problems else "see sta.log"))
    _check_annotated(log, workdir)
    return log


def unannotated_drivers(log):
    """Pins report_parasitic_annotation -report_unannotated lists, fully or partially."""
    found = set()
    blocks = re.findall(r"^Found (\d+) ((?:partially )?unannotated) drivers\.\n((?:^ .*\n)*)",
                        log, re.M)
    if len(blocks) != 2:
        raise ValueError("no report_parasitic_annotation -report_unannotated in the log")
    for count, what, body in blocks:
        pins = body.split()
        if len(pins) != int(count):
            raise ValueError(f"{what} drivers: {count} announced, {len(pins)} listed")
        found.update(pins)
    return found


def coupled_drivers():
    return {f"{inst}/{pin}" for (inst, _, pin), _ in SPINE_CELLS.values()}


def _check_annotated(log, workdir):
    try:
        missing = unannotated_drivers(log) & coupled_drivers()
    except ValueError as e:
        raise StaError(f"OpenSTA run in {workdir}: {e}") from None
    if missing:
        raise StaError(f"OpenSTA run in {workdir}: drivers without parasitics: "
                       f"{', '.join(sorted(missing))}")


def read(spef, workdir, delay_calculator=DEFAULT_CALCULATOR):
    """Read `spef` on the spine design in run folder `workdir`; return OpenSTA's log."""
    workdir = _prepare(spef, workdir, delay_calculator)
    return _run(workdir, "read.tcl")


def victim_pins():
    (di, _, dp), (ri, _, rp) = SPINE_CELLS["victim"]
    return f"{di}/{dp}", f"{ri}/{rp}"


def wire_delays(spef, workdir, calculators=(DEFAULT_CALCULATOR,), from_pin=None, to_pin=None):
    """Quiet wire delay and load slew, max analysis, per delay calculator, in seconds.

    Returns {calculator: {"rise", "fall", "slew_rise", "slew_fall"}}, edges named at the
    load pin; each calculator runs in workdir/<calculator>.  Default edge: the victim's
    driver pin to its receiver pin.
    """
    if isinstance(calculators, str):
        calculators = (calculators,)
    d_pin, r_pin = victim_pins()
    from_pin, to_pin = from_pin or d_pin, to_pin or r_pin
    out = {}
    for calc in calculators:
        run = _prepare(spef, Path(workdir) / calc, calc)
        (run / "wire.tcl").write_text(_render(
            "sta_wire.tcl", read_script=run / "read.tcl", from_pin=from_pin, to_pin=to_pin))
        out[calc] = parse_wire(_run(run, "wire.tcl"), run)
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
