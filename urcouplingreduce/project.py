"""Congruence projection onto a Krylov basis, moments and passivity (Freund, DAC'99).

G_n = V^T JG V, C_n = V^T JC V, B_n = V^T B (eq. (22)); Z_n(s) = B_n^T (G_n + s C_n)^-1 B_n.
Theorem 1: Z_n depends only on span(V).  Theorem 2: it matches q block moments about s0
(2q for RC, where J = I and the model equals the Pade model).  Theorem 3: it is passive.
"""
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sp
from scipy.linalg import lu_factor, lu_solve
from scipy.sparse.linalg import splu


@dataclass
class Reduced:
    G: np.ndarray
    C: np.ndarray
    B: np.ndarray
    s0: float
    q: int

    @property
    def n(self):
        return self.G.shape[0]

    def Z(self, s):
        return self.B.T @ np.linalg.solve(self.G + s * self.C, self.B.astype(complex))

    def poles(self):
        """Finite s with det(G_n + s C_n) = 0."""
        from scipy.linalg import eigvals
        lam = eigvals(-self.G, self.C)
        return lam[np.isfinite(lam)]


def congruence(mna, V, q, s0):
    JG, JC = (mna.J @ mna.G), (mna.J @ mna.C)
    return Reduced(V.T @ (JG @ V), V.T @ (JC @ V), V.T @ mna.B, s0, q)


def moments(G, C, B, s0, k, solve=None):
    """Block moments of Z about s0, scaled by s0^j so they are dimensionless in sigma/s0:

        Z(s0 (1 + t)) = sum_j M_j t^j,  M_j = B^T (-s0 K^-1 C)^j K^-1 B,  K = G + s0 C.

    Dense or sparse G, C; computed by repeated solves, not from any Krylov basis."""
    if solve is None:
        if hasattr(G, "tocsc"):
            solve = splu((G + s0 * C).tocsc()).solve
        else:
            lu = lu_factor(G + s0 * C)
            solve = lambda x: lu_solve(lu, x)
    X = solve(np.asarray(B, dtype=float))
    out = []
    for _ in range(k):
        out.append(B.T @ X)
        X = -s0 * solve(C @ X)
    return out


@dataclass
class Passivity:
    sym_G_min: float       # smallest eigenvalue of (G_n + G_n^T)/2, relative to its largest
    C_min: float           # smallest eigenvalue of C_n, relative
    pole_re_max: float     # largest Re of a pole, relative to the largest |pole|

    def ok(self, tol=1e-9):
        return self.sym_G_min >= -tol and self.C_min >= -tol and self.pole_re_max <= tol


def passivity(red):
    eg = np.linalg.eigvalsh((red.G + red.G.T) / 2)
    ec = np.linalg.eigvalsh((red.C + red.C.T) / 2)
    p = red.poles()
    return Passivity(float(eg.min() / np.abs(eg).max()), float(ec.min() / np.abs(ec).max()),
                     float(p.real.max() / np.abs(p).max()) if p.size else 0.0)


def prima(mna, s0, q):
    """Block Arnoldi basis of K_q(A, R) about s0, then congruence (PRIMA)."""
    from .krylov import block_arnoldi
    basis = block_arnoldi(mna, s0, q)
    return congruence(mna, basis.V, basis.q, s0)


def dc_gain(G, B, drivers):
    """Settled port voltages with each driver port held at 1 V in turn and every other port
    open: H[k, j] = voltage at non-driver port k with driver j at 1 V, the rest at 0 V.

    The nets have no DC path to ground, so the full net gives H = the net incidence (a
    receiver settles at its own driver's level, 0 elsewhere).  A reduced model whose G_n
    gained a path to ground (a low-order model about s0 > 0 can) settles short of it: this
    is the check that moments and passivity do not make.  Solves the saddle-point system
    [[G, -B_D], [B_D^T, 0]] [x; i_D] = [0; v_D]; G dense or sparse."""
    B = np.asarray(B, dtype=float)
    others = [k for k in range(B.shape[1]) if k not in drivers]
    BD, BO = B[:, drivers], B[:, others]
    n, d = G.shape[0], len(drivers)
    K = sp.bmat([[sp.csc_matrix(G), sp.csc_matrix(-BD)],
                 [sp.csc_matrix(BD.T), None]], format="csc")
    rhs = np.vstack([np.zeros((n, d)), np.eye(d)])
    X = splu(K).solve(rhs)[:n]
    return BO.T @ X
