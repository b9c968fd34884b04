"""Block Krylov bases about a real expansion point s0 (Freund, DAC'99, section 3).

With K = G + s0 C, the n-th block Krylov subspace is K_n(A, R) with A = -K^-1 C and
R = K^-1 B (eq. (10)); the J-form (JG, JC) gives the same A and R (Lemma 1), so one basis
serves both the projected and the Pade model.

block_arnoldi: vector-wise block Arnoldi with deflation (a candidate whose norm falls
below dtol times its norm before orthogonalisation is dropped, and so is its column of
the next block), twice-repeated Gram-Schmidt.

sym_lanczos (SyMPVL, section 5): K is symmetric, so K = M S M^T with S = diag(+-1) its
signature (S = I and M the Cholesky factor for RC nets, where K is positive definite).
With A' = M^-1 C M^-T (symmetric) and R' = M^-1 B,

    Z(s0 + sigma) = R'^T (S + sigma A')^-1 R',

and K_n(A, R) = M^-T K_n(S A', S R').  S A' is self-adjoint in <x, y>_S = x^T S y, so a
band Lanczos recurrence in that inner product builds W with W^T S W = Delta = diag(+-1):
each new vector is S-orthogonalised only against the last 2p + 1 vectors (p = the current
block width), which is what makes it Lanczos; T = W^T A' W is then banded and the Pade
model is Z(s0 + sigma) = rho^T (Delta + sigma T)^-1 rho, rho = W^T R' (the representation
(30); Delta = I for RC).  With V = M^-T W this is the congruence of the symmetric
(non-J) G, C, B onto K_n(A, R): G_p = Delta - s0 T = V^T G V, C_p = T = V^T C V,
B_p = rho = V^T B, which matches 2q moments because the left and right Krylov spaces of
a symmetric pencil coincide.  In an indefinite inner product a vector can have
<w, w>_S = 0 while w != 0: a Lanczos breakdown.  No look-ahead here: such a candidate
raises Breakdown.  Full reorthogonalisation is on by default, as the paper allows.
"""
from dataclasses import dataclass

import numpy as np
import scipy.linalg as la
from scipy.sparse.linalg import splu


class Breakdown(ArithmeticError):
    """A Lanczos candidate with |<w, w>_S| tiny against |w|^2 (no look-ahead)."""


@dataclass
class Basis:
    V: np.ndarray          # N x n, orthonormal columns
    blocks: list           # column indices of each block
    s0: float
    deflated: int          # candidates dropped

    @property
    def q(self):
        return len(self.blocks)


def _orth(w, V, passes=2, S=None, delta=None):
    """w minus its components along V: Euclidean (S None) or S-orthogonal, the columns of V
    having <v_i, v_i>_S = delta_i = +-1."""
    for _ in range(passes):
        if V:
            M = np.column_stack(V)
            if S is None:
                w = w - M @ (M.T @ w)
            else:
                w = w - M @ (np.asarray(delta) * (M.T @ (S * w)))
    return w


def _grow(start, apply, q, dtol, window=None, S=None, btol=1e-8):
    """Vector-wise block Krylov: columns of `start` are block 1; each accepted vector v
    puts apply(v) into the next block.  A candidate orthogonalised to below dtol of its own
    norm is deflated.  window(p): orthogonalise against only the last window(p) vectors
    (None: all).  S (a vector of +-1): orthogonalise in <x, y>_S and scale each vector to
    <w, w>_S = +-1; |<w, w>_S| < btol |w|^2 after orthogonalisation is a breakdown.
    Returns (basis matrix, blocks' column indices, deflated count, <w, w>_S / |w|^2 of
    each accepted vector before scaling: its sign is <v, v>_S of the scaled vector)."""
    cand, V, blocks, deflated, ratio = list(start.T), [], [], 0, []
    for _ in range(q):
        block, keep = [], None if window is None else window(len(cand))
        for v in cand:
            last = slice(None) if keep is None else slice(-keep, None)
            w = _orth(v.copy(), V[last], S=S, delta=np.sign(ratio[last]))
            nv = np.linalg.norm(w)
            if nv <= dtol * np.linalg.norm(v):
                deflated += 1
                continue
            ip = 1.0 if S is None else float(w @ (S * w)) / nv**2
            if abs(ip) < btol:
                raise Breakdown(
                    f"Lanczos breakdown at vector {len(V) + 1}: |<w, w>_S| = {abs(ip):.3g} "
                    f"|w|^2 < {btol:.3g} |w|^2 (no look-ahead)")
            V.append(w / (nv * np.sqrt(abs(ip))))
            ratio.append(ip)
            block.append(len(V) - 1)
        if not block:
            break
        blocks.append(block)
        cand = [apply(V[i]) for i in block]
    return np.column_stack(V), blocks, deflated, np.array(ratio)


def block_arnoldi(mna, s0, q, dtol=1e-10):
    if not s0 > 0:
        raise ValueError(f"s0 must be a positive real (G is singular: no DC path), got {s0}")
    lu = splu((mna.G + s0 * mna.C).tocsc())
    C = mna.C

    def A(v):
        return -lu.solve(C @ v)

    V, blocks, deflated, _ = _grow(lu.solve(mna.B), A, q, dtol)
    return Basis(V, blocks, s0, deflated)


@dataclass
class Pade:
    """Z(s) = rho^T (Delta + (s - s0) T)^-1 rho; Delta = diag(delta) = W^T S W."""
    T: np.ndarray          # W^T A' W, symmetric and banded
    rho: np.ndarray
    s0: float
    W: np.ndarray          # Lanczos vectors (in the M^-1-scaled coordinates)
    blocks: list
    delta: np.ndarray = None   # +-1 per Lanczos vector; None: all +1 (RC)
    margin: float = 1.0        # smallest |<w, w>_S| / |w|^2 met: how near a breakdown

    @property
    def n(self):
        return self.T.shape[0]

    @property
    def Delta(self):
        return np.eye(self.n) if self.delta is None else np.diag(self.delta)

    # Descriptor form Z = B_p^T (G_p + s C_p)^-1 B_p, congruent to V^T G V, V^T C V, V^T B.
    @property
    def G_p(self):
        return self.Delta - self.s0 * self.T

    @property
    def C_p(self):
        return self.T

    @property
    def B_p(self):
        return self.rho

    def Z(self, s):
        return self.rho.T @ np.linalg.solve(self.Delta + (s - self.s0) * self.T, self.rho)

    def bandwidth(self):
        i, j = np.nonzero(np.abs(self.T) > 1e-12 * np.abs(self.T).max())
        return int(np.abs(i - j).max())


def signature_factor(K):
    """(M, S) with K = M S M^T, S = diag(+-1), for a symmetric nonsingular K: Bunch-Kaufman
    K = L D L^T, then each 1x1 / 2x2 block of D as Q |Lambda|^1/2 sign(Lambda) |Lambda|^1/2
    Q^T.  S holds K's inertia (Sylvester): for RLC MNA, + per node and - per inductor."""
    lu, d, perm = la.ldl(K, lower=True)
    F, S, k, n = np.zeros_like(K), np.zeros(K.shape[0]), 0, K.shape[0]
    while k < n:
        b = 2 if k + 1 < n and d[k + 1, k] != 0 else 1
        lam, Q = la.eigh(d[k:k + b, k:k + b])
        if np.any(lam == 0):
            raise la.LinAlgError("K = G + s0 C is singular: choose another s0")
        F[k:k + b, k:k + b] = Q * np.sqrt(np.abs(lam))
        S[k:k + b] = np.sign(lam)
        k += b
    return lu @ F, S


def sym_lanczos(mna, s0, q, dtol=1e-10, full_reorth=True, btol=1e-8):
    """The Pade model of q blocks about s0 (SyMPVL): Cholesky for RC, the signature factor
    for RLC.  Raises Breakdown where a candidate has |<w, w>_S| < btol |w|^2."""
    K = (mna.G + s0 * mna.C).toarray()
    C = mna.C.toarray()
    if mna.rc:
        M, S = la.cholesky(K, lower=True), None
        solve = lambda X: la.solve_triangular(M, X, lower=True)
    else:
        M, S = signature_factor(K)
        lu = la.lu_factor(M)
        solve = lambda X: la.lu_solve(lu, X)
    Ap = solve(solve(C).T).T
    Ap = (Ap + Ap.T) / 2
    Rp = solve(mna.B)
    start, apply = (Rp, lambda v: Ap @ v) if S is None else \
        (S[:, None] * Rp, lambda v: S * (Ap @ v))

    # Band recurrence: a new vector meets only the last 2p + 1 vectors (p = block width).
    Wm, blocks, _, ratio = _grow(start, apply, q, dtol,
                                 window=None if full_reorth else lambda p: 2 * p + 1,
                                 S=S, btol=btol)
    T = Wm.T @ Ap @ Wm
    T = (T + T.T) / 2                  # symmetric to rounding; exactly, for G_p and C_p
    rho = Wm.T @ Rp
    # Pade in sigma = s - s0: K + sigma C = M (S + sigma A') M^T.
    if S is None:
        return Pade(T, rho, s0, Wm, blocks)
    return Pade(T, rho, s0, Wm, blocks, np.sign(ratio), float(np.abs(ratio).min()))
