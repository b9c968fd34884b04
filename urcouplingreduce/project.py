"""Congruence projection onto a Krylov basis, moments and passivity (Freund, DAC'99).

G_n = V^T JG V, C_n = V^T JC V, B_n = V^T B (eq. (22)); Z_n(s) = B_n^T (G_n + s C_n)^-1 B_n.
Theorem 1: Z_n depends only on span(V).  Theorem 2: it matches q block moments about s0
(2q for RC, where J = I and the model equals the Pade model).  Theorem 3: it is passive.
Projecting the symmetric G, C instead (j_form=False) gives the SyMPVL Pade model (section
5): 2q moments, but symmetric indefinite G_n, C_n on RLC nets and no passivity guarantee;
passivity_report says how far a model of either kind is from passive.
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
        return _spectra(self.G, self.C)[2]


def congruence(mna, V, q, s0, j_form=True):
    """j_form: project JG, JC (eq. (22), passive by Theorem 3); else the symmetric G, C."""
    G, C = ((mna.J @ mna.G), (mna.J @ mna.C)) if j_form else (mna.G, mna.C)
    return Reduced(V.T @ (G @ V), V.T @ (C @ V), V.T @ mna.B, s0, q)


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


def moment_errors(mna, G, C, B, s0, k):
    """Relative error of each of the first k block moments of a model's (G, C, B) against
    the full net's, each by max|difference| / max|full|."""
    full = moments(mna.G, mna.C, mna.B, s0, k)
    mine = moments(G, C, B, s0, k)
    return [float(np.abs(b - a).max() / np.abs(a).max()) for a, b in zip(full, mine)]


def matched(errors, rel):
    """How many leading moments are within rel."""
    k = 0
    while k < len(errors) and errors[k] <= rel:
        k += 1
    return k


@dataclass
class Passivity:
    sym_G_min: float       # smallest eigenvalue of (G_n + G_n^T)/2, relative to its largest
    C_min: float           # smallest eigenvalue of C_n, relative
    pole_re_max: float     # largest Re of a pole, relative to the largest |pole|

    def ok(self, tol=1e-9):
        return self.sym_G_min >= -tol and self.C_min >= -tol and self.pole_re_max <= tol


def _spectra(G, C):
    """(smallest eigenvalue of sym(G), of sym(C), each relative to its largest |.|; the
    finite poles, s with det(G + s C) = 0)."""
    from scipy.linalg import eigvals
    eg = np.linalg.eigvalsh((G + G.T) / 2)
    ec = np.linalg.eigvalsh((C + C.T) / 2)
    p = eigvals(-G, C)
    return (float(eg.min() / np.abs(eg).max()), float(ec.min() / np.abs(ec).max()),
            p[np.isfinite(p)])


def passivity(red):
    g_min, c_min, p = _spectra(red.G, red.C)
    return Passivity(g_min, c_min, float(p.real.max() / np.abs(p).max()) if p.size else 0.0)


# Frequencies of the positive-real check: 10 a decade from 1 MHz to 1 THz, a decade beyond
# the AC sweep (ac.AC_SWEEP) each side.  Lower down Z is its charge poles' 1/(j omega C)
# and He Z sinks into the rounding of Z (3e-9 of ||Z|| at 100 kHz on a 1 mm RLC bundle).
PR_GRID_HZ = np.logspace(6, 12, 61)


@dataclass
class PassivityReport:
    """Passivity figures of a model Z = B^T (G + s C)^-1 B: reported, not required.

    The conditions of Freund, DAC'99, section 4 (Z has no poles in Re s > 0; Re x^H Z x >= 0
    there): sym(G) and C positive semidefinite (C symmetric) imply both (the proof of
    Theorem 3), but not the other way round; pr_min is the direct test on the j omega axis,
    which an unstable model can pass."""
    sym_G_min: float       # smallest eigenvalue of (G + G^T)/2, relative to its largest |.|
    C_min: float           # smallest eigenvalue of (C + C^T)/2, relative
    rhp_poles: int         # poles with Re s > tol * max |pole|
    pole_re_max: float     # largest Re of a pole, rad/s
    pole_re_rel: float     # the same relative to the largest |pole|
    pr_min: float          # min over PR_GRID_HZ of lambda_min((Z + Z^H)/2) / ||Z||_2
    pr_hz: float           # where pr_min is
    tol: float             # for the eigenvalue and pole figures
    pr_tol: float          # for pr_min

    def psd(self):
        return self.sym_G_min >= -self.tol and self.C_min >= -self.tol

    def stable(self):
        return self.rhp_poles == 0

    def positive_real(self):
        """On the grid: He Z(j omega) >= 0 to rounding, relative to ||Z(j omega)||_2, the
        scale of Z's own rounding."""
        return self.pr_min >= -self.pr_tol

    def row(self):
        return (f"{self.sym_G_min:+.3e}  {self.C_min:+.3e}  {self.rhp_poles:3d}  "
                f"{self.pole_re_max:+.3e} ({self.pole_re_rel:+.2e})  "
                f"{self.pr_min:+.3e} at {self.pr_hz:.3g} Hz")


def _descriptor(model):
    if hasattr(model, "G_p"):                  # krylov.Pade
        return model.G_p, model.C_p, model.B_p
    return model.G, model.C, model.B


def passivity_report(model, tol=1e-9, pr_tol=1e-8):
    """PassivityReport of a projected model (Reduced) or a Pade model (krylov.Pade).

    pr_tol: pr_min of one function through two congruent pencils (a Pade model and the
    non-J projection it equals) differs by up to 1.9e-9 at 1 MHz on a 1 mm RLC bundle,
    where Z is nearly all 1/(j omega C); 1e-8 is 5x that."""
    G, C, _ = _descriptor(model)
    g_min, c_min, p = _spectra(G, C)
    scale = np.abs(p).max() if p.size else 1.0
    pr = []
    for f in PR_GRID_HZ:
        Z = model.Z(2j * np.pi * f)
        pr.append(np.linalg.eigvalsh((Z + Z.conj().T) / 2).min() / np.linalg.norm(Z, 2))
    k = int(np.argmin(pr))
    re_max = float(p.real.max()) if p.size else -np.inf
    return PassivityReport(g_min, c_min, int((p.real > tol * scale).sum()), re_max, re_max / scale,
                           float(pr[k]), float(PR_GRID_HZ[k]), tol, pr_tol)


def passivity_table(reports):
    """{name: PassivityReport} side by side, one line each."""
    w = max(len(n) for n in reports)
    head = (f"{'model':<{w}}  sym(G) min  C min       RHP  max Re pole (rad/s, rel)     "
            f"min eig He Z(jw)/|Z|")
    return "\n".join([head] + [f"{n:<{w}}  {r.row()}" for n, r in reports.items()]) + "\n"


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
