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

An RLC model projected in the J-form (Freund, DAC'99, eq. (22) with J = diag(I, -I)) has a
non-symmetric G_n (its symmetric part PSD) and a symmetric positive definite C_n.  With
C_n = c0 L L^T, the states z = L^T x obey c0 dz/dt + Gz z = P i, v = P^T z (Gz =
L^-1 G_n L^-T, P = L^-1 B_n: the state form), and Gz's real block-diagonal form
Gz T = T Lambda (a real eigenvalue a 1 x 1 block, a pair a +- jb the 2 x 2 block
[[a, b], [-b, a]] on the real and imaginary parts of its eigenvector) gives states y:

    c0 dy/dt + Lambda y = T^-1 P i,   v = (T^T P)^T y,

each state a capacitor c0 and a resistor 1/a, each pair joined by two VCCS (+-b), ports as
in the modal form with separate input and output weights.  The charge states (eigenvalues
below lam_floor of the largest, one a net: at q = 6 on the RLC cases 1e-11 of it, the
rounding of a null vector of JG the basis holds) get no resistor, as in the modal form;
coupled to nothing, they leave the DC operating point to the drivers, where a dense state
form would leave ngspice a nearly singular one (its gmin stepping fails).  T is well
conditioned here (cond 2 to 3: Gz is nearly normal).  subckt() picks the form.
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
    c0, Gz, P = state_form(red, (red.G + red.G.T) / 2)
    lam, U = la.eigh((Gz + Gz.T) / 2)
    return c0, lam, U.T @ P


def symmetric(G):
    return np.allclose(G, G.T, atol=1e-12 * np.abs(G).max())


def reduced_subckt(red, ports, name="net_reduced", lam_floor=1e-9):
    """The modal realisation of an RC model (J = I).  lam below lam_floor * max(lam) is
    a charge state (G_n's null space) and gets no resistor."""
    if not symmetric(red.G):
        raise ValueError("modal realisation needs a symmetric G_n (RC nets)")
    c0, lam, P = modal(red)
    lam = np.where(lam > lam_floor * lam.max(), lam, 0.0)
    return _states(red, ports, name, "modal form", c0, np.diag(lam), P, P)


def _states(red, ports, name, what, c0, Lam, Pin, Pout):
    """States y of c0 dy/dt + Lam y = Pin i, v = Pout^T y: a capacitor c0 each, Lam's
    diagonal a resistor (none where 0: a charge state), its off-diagonals VCCS."""
    pnames = [node(p) for p in ports]
    n = len(Lam)
    out = [f"* reduced model: n = {n}, q = {red.q}, s0 = {red.s0:.6g} rad/s, "
           f"{what}, c0 = {c0:.6g} F",
           f".subckt {name} {' '.join(pnames)}"]
    for k in range(n):
        out.append(f"Cz{k} z{k} 0 {_fmt(c0)}")
        if Lam[k, k] > 0:
            out.append(f"Rz{k} z{k} 0 {_fmt(1.0 / Lam[k, k])}")
        elif Lam[k, k] < 0:
            raise ValueError(f"state {k}: a pole in Re s > 0 ({-Lam[k, k] / c0:.3g} rad/s)")
        for j in np.flatnonzero(Lam[k]):
            if j != k:
                # G n+ n- nc+ nc- gm: gm * v(nc) flows from n+ through it into n-, so
                # Lam[k, j] v(z_j) leaves state k, as row k of Lam y says.
                out.append(f"Gz{k}_{j} z{k} 0 z{j} 0 {_fmt(Lam[k, j])}")
    return "\n".join(out + _ports(pnames, Pin, name, Pout)) + "\n"


def _ports(pnames, P, name, Pout=None):
    """Port p: a 0 V ammeter into a B source v = sum_k Pout[k, p] v(z_k); its current feeds
    each state k through a CCCS of gain P[k, p].  Pout = P unless given."""
    Pout = P if Pout is None else Pout
    out, n = [], P.shape[0]
    for p, pn in enumerate(pnames):
        out.append(f"Vi{p} {pn} e{p} 0")
        terms = " + ".join(f"({_fmt(Pout[k, p])})*v(z{k})" for k in range(n))
        out.append(f"Be{p} e{p} 0 v = {terms}")
        for k in range(n):
            # F n+ n- V gain: gain * I(V) flows from n+ through the source into n-.
            out.append(f"Fz{k}_{p} 0 z{k} Vi{p} {_fmt(P[k, p])}")
    out.append(f".ends {name}")
    return out


def state_form(red, G=None):
    """(c0, Gz, P) of a model with C_n symmetric positive definite and any G_n (or the G
    given in its place)."""
    C = (red.C + red.C.T) / 2
    c0 = float(np.mean(np.diag(C)))
    try:
        L = la.cholesky(C / c0, lower=True)
    except la.LinAlgError:
        raise ValueError("C_n is not positive definite: no realisation in states") from None
    G = red.G if G is None else G
    Gz = la.solve_triangular(L, la.solve_triangular(L, G, lower=True).T, lower=True).T
    return c0, Gz, la.solve_triangular(L, red.B, lower=True)


def blocks(red, lam_floor=1e-9):
    """(c0, Lambda, Pin, Pout) of the real block-diagonal form of a model with C_n
    symmetric positive definite: c0 dy/dt + Lambda y = Pin i, v = Pout^T y.  Eigenvalues
    below lam_floor * max|lam| are set to 0 (charge states)."""
    c0, Gz, P = state_form(red)
    lam, W = la.eig(Gz)
    big = np.abs(lam).max()
    lam = np.where(np.abs(lam) < lam_floor * big, 0.0, lam)
    order = np.argsort(-lam.imag)          # a pair's +b member before its conjugate
    lam, W = lam[order], W[:, order]
    cols, diag, k = [], [], 0
    done = np.zeros(len(lam), bool)
    for i in range(len(lam)):
        if done[i]:
            continue
        done[i] = True
        if abs(lam[i].imag) > lam_floor * big:
            rest = np.flatnonzero(~done)
            done[rest[np.argmin(np.abs(lam[rest] - lam[i].conj()))]] = True
            cols += [W[:, i].real, W[:, i].imag]
            diag.append(("pair", lam[i].real, lam[i].imag))
        else:
            cols.append(W[:, i].real)
            diag.append(("real", lam[i].real, 0.0))
    T = np.column_stack(cols)
    Lam = np.zeros((len(T), len(T)))
    for kind, a, b in diag:
        if kind == "real":
            Lam[k, k] = a
            k += 1
        else:
            # Gz (u + jv) = (a + jb)(u + jv): Gz u = a u - b v, Gz v = b u + a v
            Lam[k:k + 2, k:k + 2] = [[a, b], [-b, a]]
            k += 2
    return c0, Lam, la.solve(T, P), T.T @ P


def general_subckt(red, ports, name="net_reduced", lam_floor=1e-9):
    """The real block-modal realisation of a model with non-symmetric G_n (J-form RLC)."""
    c0, Lam, Pin, Pout = blocks(red, lam_floor)
    return _states(red, ports, name, "real block-modal form", c0, Lam, Pin, Pout)


def form(red):
    """'modal' for a symmetric G_n, else 'block-modal'.  Symmetric: RC (J = I), and an RLC
    J-form model of one block, whose basis K^-1 B has inductor currents (s0 L)^-1 A_l^T x
    slaved to its node voltages x, so the skew part of V^T JG V cancels."""
    return "modal" if symmetric(red.G) else "block-modal"


def subckt(red, ports, name="net_reduced"):
    """The reduced model as a subckt in the form its G_n allows."""
    return (reduced_subckt if form(red) == "modal" else general_subckt)(red, ports, name)
