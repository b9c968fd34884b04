"""OpenRCX (inside OpenROAD) on a Layout: the independent extraction the kit's own is checked
against.  One run folder a run; a run that warns, errors or loses a pin raises RcxError naming
its folder, so no SPEF from a bad run reaches a comparison.
"""
import re
import subprocess
from pathlib import Path
from string import Template

from . import spef as spef_io
from .geometry import Via, Wire
from .kit import kit as default_kit
from .layout import write_def

TCL = Path(__file__).resolve().parent.parent / "tcl" / "rcx.tcl"
LOG = "openroad.log"   # beside the SPEF in the run folder: spef.with_name(LOG)
# OpenROAD's logger writes "[WARNING RCX-0114] ...", Tcl failures "Error: ...".
BAD_LINE = re.compile(r"\b(warning|error|critical)\b", re.I)


class RcxError(RuntimeError):
    pass


def _lef_widths(tech_lef):
    """LEF WIDTH of each routing layer (um)."""
    widths, layer = {}, None
    for line in Path(tech_lef).read_text().splitlines():
        t = line.split()
        if t[:1] == ["LAYER"] and len(t) == 2:
            layer = t[1]
        elif t[:1] == ["END"]:
            layer = None
        elif layer and t[:1] == ["WIDTH"] and layer not in widths:
            widths[layer] = float(t[1])
    return widths


def check_widths(layout, tech_lef):
    """DEF regular wiring has no width field: each wire is drawn at its layer's LEF WIDTH.
    A Wire of another width would be extracted at the wrong width without a word."""
    widths = _lef_widths(tech_lef)
    for r in layout.routes:
        for w in r.path:
            if isinstance(w, Wire) and abs(w.width - widths[w.layer]) > 1e-9:
                raise RcxError(f"net {r.net}: {w.layer} wire of width {w.width} um; DEF "
                               f"regular wiring draws {w.layer} at its LEF WIDTH "
                               f"{widths[w.layer]} um (a NONDEFAULTRULE would be needed)")
            if isinstance(w, Via) and w.cuts != 1:
                raise RcxError(f"net {r.net}: {w.name} array of {w.cuts} cuts; the DEF "
                               f"writer draws single cuts")


def extract(layout, workdir, kit=None):
    """Write the DEF, run OpenRCX in `workdir` (a new or empty folder), return the SPEF path.

    The log is `spef.with_name(LOG)`.  Raises RcxError on a nonzero exit, on any WARNING or
    ERROR line, and on a net whose *CONN lacks its driver or receiver: OpenRCX says
    RCX-0114 only when a route's first point misses its pin; a receiver that is missed is
    dropped from *CONN without a word (seen on this machine, OpenROAD 26Q2).
    """
    kit = kit or default_kit()
    run = Path(workdir)
    if run.exists() and any(run.iterdir()):
        raise RcxError(f"run folder {run} is not empty: one run a folder")
    run.mkdir(parents=True, exist_ok=True)
    try:
        check_widths(layout, kit.tech_lef)
    except RcxError as e:
        raise RcxError(f"OpenRCX run {run} not started: {e}") from None
    def_path, spef, log = run / f"{layout.name}.def", run / f"{layout.name}.spef", run / LOG
    write_def(layout, def_path)
    script = run / "rcx.tcl"
    script.write_text(Template(TCL.read_text()).substitute(
        tech_lef=kit.tech_lef, cells_lef=kit.cells_lef, def_file=def_path.name,
        rules=kit.rcx_rules, spef_file=spef.name))
    with open(log, "w") as f:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                               script.name], cwd=run, stdout=f, stderr=subprocess.STDOUT)
    lines = log.read_text().splitlines()
    bad = [f"{LOG}:{i}: {line}" for i, line in enumerate(lines, 1) if BAD_LINE.search(line)]
    if done.returncode != 0 or bad:
        raise RcxError(f"OpenRCX run {run} (exit {done.returncode}):\n  " +
                       "\n  ".join(bad or lines[-5:]))
    if not spef.is_file():
        raise RcxError(f"OpenRCX run {run}: no {spef.name} written (log {log})")
    try:
        nets = spef_io.read(spef).nets
    except spef_io.SpefError as e:
        raise RcxError(f"OpenRCX run {run}: {e}") from None
    for r in layout.routes:
        conn = {node for node, *_ in nets[r.net].conn} if r.net in nets else set()
        missing = [p.node for p in (r.driver, r.receiver) if p.node not in conn]
        if missing:
            raise RcxError(f"OpenRCX run {run}: net {r.net} *CONN lacks {', '.join(missing)} "
                           f"(the route does not land on the pin shape)")
    return spef
