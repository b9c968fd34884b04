"""Port admittance of a subcircuit by ngspice AC analysis, against the kit's Z(s).

Voltage sources on every port give a DC operating point for nets without a DC path to
ground (a current-source drive would leave every net floating); Y = Z^-1 is compared.
"""
from pathlib import Path
from string import Template

import numpy as np

from . import ngspice

DECKS = Path(__file__).resolve().parent.parent / "decks"
# ngspice `ac dec 1 1e7 1e11`: 5 frequencies, one a decade, around the edges' band.
AC_SWEEP = ("dec", 1, 1e7, 1e11)


def deck(subckt_path, subckt_name, m, sweep=AC_SWEEP):
    ports = [f"p{k}" for k in range(m)]
    sources = "\n".join(f"V{k} p{k} 0 dc 0 ac 0" for k in range(m))
    vecs = " ".join(f"i(v{k})" for k in range(m))
    runs = []
    for k in range(m):
        if k:
            runs.append(f"alter @V{k - 1}[acmag] = 0")
        runs += [f"alter @V{k}[acmag] = 1", "ac " + " ".join(str(v) for v in sweep),
                 f"write {ngspice.RAW} {vecs}"]
    return Template((DECKS / "ac_ports.sp").read_text()).substitute(
        title=f"port admittance of {subckt_name}", subckt=str(Path(subckt_path).resolve()),
        subckt_name=subckt_name, port_nodes=" ".join(ports), sources=sources,
        runs="\n".join(runs))


def admittance(subckt_path, subckt_name, m, folder):
    """(f, Y) with Y[f_index] the m x m port admittance measured by ngspice."""
    return _admittance(ngspice.run(deck(subckt_path, subckt_name, m), folder,
                                   expect="frequency"), m, folder)


def admittances(items, workers=None):
    """admittance() of many (subckt_path, subckt_name, m, folder) in one process pool;
    each result is (f, Y) or the exception of its run."""
    runs = ngspice.run_many([(deck(p, n, m), folder, dict(expect="frequency"))
                             for p, n, m, folder in items], workers,
                            return_exceptions=True)
    out = []
    for (_, _, m, folder), plots in zip(items, runs):
        try:
            out.append(plots if isinstance(plots, Exception) else _admittance(plots, m, folder))
        except ngspice.RunError as e:
            out.append(e)
    return out


def _admittance(plots, m, folder):
    if len(plots) != m:
        raise ngspice.RunError(folder, f"expected {m} AC plots, raw file has {len(plots)}")
    f = np.real(plots[0][plots[0].scale])
    Y = np.zeros((len(f), m, m), complex)
    for k, plot in enumerate(plots):
        for j in range(m):
            Y[:, j, k] = -plot[f"i(v{j})"]
    return f, Y

