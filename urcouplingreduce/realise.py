"""Nets and reduced models as ngspice subcircuits, ports in CoupledNet.ports() order.

The reduced RC model is realised in its modal form.  With C_n = c0 L L^T and
L^-1 G_n L^-T = U diag(lam) U^T, the states z = U^T L^T x obey

    c0 dz/dt + diag(lam) z = P i,   v = P^T z,   P = U^T L^-1 B_n,

so each state is a node with a capacitor c0 and a conductance lam_k to ground, fed by
current-controlled current sources from the port currents; each port voltage is a
linear combination of state voltages (a B source behind a 0 V ammeter).  c0 is the
mean of diag(C_n), which keeps state voltages near port voltages.  States with lam = 0
(one per net: its total charge) get no resistor; the drivers fix them, as they fix the
full net, which has no DC path to ground either.
"""
import re

import numpy as np
import scipy.linalg as la


def node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def _fmt(v):
    return f"{v:.12e}"


def full_subckt(cn, name="net_full"):
    """Every R, C (and L) of the net as elements, ports the pin nodes."""
    ports = [node(p) for p in cn.ports()]
    out = [f"* {cn.name}: full net, {sum(len(n.res) for n in cn.nets.values())} R",
           f".subckt {name} {' '.join(ports)}"]
    k = 0
    for net in cn.nets.values():
        for a, b, r in net.res:
            k += 1
            out.append(f"R{k} {node(a)} {node(b)} {_fmt(r)}")
        for n, c in net.cap:
            k += 1
            out.append(f"C{k} {node(n)} 0 {_fmt(c)}")
        for a, b, l in net.ind:
            k += 1
            out.append(f"L{k} {node(a)} {node(b)} {_fmt(l)}")
    for a, b, c in cn.ccap:
        k += 1
        out.append(f"C{k} {node(a)} {node(b)} {_fmt(c)}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def modal(red):
    """(c0, lam, P) of an RC reduced model; raises if C_n is not positive definite."""
    C = (red.C + red.C.T) / 2
    G = (red.G + red.G.T) / 2
    c0 = float(np.mean(np.diag(C)))
    try:
        L = la.cholesky(C / c0, lower=True)
    except la.LinAlgError:
        raise ValueError("C_n is not positive definite: no modal realisation") from None
    Gh = la.solve_triangular(L, la.solve_triangular(L, G, lower=True).T, lower=True).T
    lam, U = la.eigh((Gh + Gh.T) / 2)
    P = U.T @ la.solve_triangular(L, red.B, lower=True)
    return c0, lam, P


def reduced_subckt(red, ports, name="net_reduced", lam_floor=1e-9):
    """The modal realisation of an RC model (J = I).  lam below lam_floor * max(lam) is
    a charge state (G_n's null space) and gets no resistor."""
    if not np.allclose(red.G, red.G.T, atol=1e-12 * np.abs(red.G).max()):
        raise ValueError("modal realisation needs a symmetric G_n (RC nets)")
    c0, lam, P = modal(red)
    pnames = [node(p) for p in ports]
    n = len(lam)
    out = [f"* reduced model: n = {n}, q = {red.q}, s0 = {red.s0:.6g} rad/s, "
           f"modal form, c0 = {c0:.6g} F",
           f".subckt {name} {' '.join(pnames)}"]
    for k in range(n):
        out.append(f"Cz{k} z{k} 0 {_fmt(c0)}")
        if lam[k] > lam_floor * lam.max():
            out.append(f"Rz{k} z{k} 0 {_fmt(1.0 / lam[k])}")
    for p, pn in enumerate(pnames):
        out.append(f"Vi{p} {pn} e{p} 0")
        terms = " + ".join(f"({_fmt(P[k, p])})*v(z{k})" for k in range(n))
        out.append(f"Be{p} e{p} 0 v = {terms}")
        for k in range(n):
            # F n+ n- V gain: gain * I(V) flows from n+ through the source into n-.
            out.append(f"Fz{k}_{p} 0 z{k} Vi{p} {_fmt(P[k, p])}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"
