"""MNA stamps of a coupled net: G, C, B, J of Freund (DAC'99) eqs. (3)-(8).

Unknowns are node voltages then inductor currents.  The symmetric form

    G = [[N, A_l], [A_l^T, 0]],   C = [[Q, 0], [0, -L]],   B = [[A_i], [0]]

gives Z(s) = B^T (G + s C)^-1 B with G, C symmetric (indefinite once inductors are in);
J = diag(I, -I) gives JG with a PSD symmetric part and JC PSD, the form the projection
keeps passive (Theorem 3).  For RC nets J = I.  Ports inject current at the pin nodes,
so Z is the port impedance matrix.
"""
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sp


@dataclass
class MNA:
    G: sp.csc_matrix
    C: sp.csc_matrix
    B: np.ndarray
    J: sp.csc_matrix
    nodes: list       # node names, index = row
    ports: list       # port node names, index = column of B
    n_nodes: int      # rows before the inductor currents

    @property
    def rc(self):
        return self.n_nodes == self.G.shape[0]

    def Z(self, s):
        """Port impedance matrix at complex frequency s (dense, m x m)."""
        from scipy.sparse.linalg import splu
        K = (self.G + s * self.C).astype(complex).tocsc()
        return self.B.T @ splu(K).solve(self.B.astype(complex))


def stamp(cn):
    nodes = []
    for net in cn.nets.values():
        nodes += net.nodes()
    ix = {n: i for i, n in enumerate(nodes)}
    if len(ix) != len(nodes):
        raise ValueError(f"{cn.name}: a node belongs to two nets")
    inductors = [l for net in cn.nets.values() for l in net.ind]
    nn, nl = len(nodes), len(inductors)
    N = nn + nl
    g, c = sp.lil_matrix((N, N)), sp.lil_matrix((N, N))

    def two(m, a, b, v):
        i, j = ix[a], ix[b]
        m[i, i] += v; m[j, j] += v; m[i, j] -= v; m[j, i] -= v

    for net in cn.nets.values():
        for a, b, r in net.res:
            two(g, a, b, 1.0 / r)
        for n, cap in net.cap:
            c[ix[n], ix[n]] += cap
    for a, b, cap in cn.ccap:
        two(c, a, b, cap)
    for k, (a, b, l) in enumerate(inductors):
        row = nn + k
        for n, sign in ((a, 1.0), (b, -1.0)):
            g[ix[n], row] += sign
            g[row, ix[n]] += sign
        c[row, row] = -l
    ports = cn.ports()
    B = np.zeros((N, len(ports)))
    for p, n in enumerate(ports):
        B[ix[n], p] = 1.0
    J = sp.diags(np.r_[np.ones(nn), -np.ones(nl)]).tocsc()
    return MNA(g.tocsc(), c.tocsc(), B, J, nodes, ports, nn)
