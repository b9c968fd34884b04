"""Block Krylov bases about a real expansion point s0 (Freund, DAC'99, section 3).

With K = G + s0 C, the n-th block Krylov subspace is K_n(A, R) with A = -K^-1 C and
R = K^-1 B (eq. (10)); the J-form (JG, JC) gives the same A and R (Lemma 1), so one basis
serves both the projected and the Pade model.

block_arnoldi: vector-wise block Arnoldi with deflation (a candidate whose norm falls
below dtol times its norm before orthogonalisation is dropped, and so is its column of
the next block), twice-repeated Gram-Schmidt.

sym_lanczos: for RC nets K is symmetric positive definite, K = L L^T, and the Krylov
space of A' = L^-1 C L^-T (symmetric) from R' = L^-1 B is built by a band Lanczos
recurrence: each new vector is orthogonalised only against the last p vectors (p = the
current block width), which is what makes it Lanczos; T_n = W^T A' W is then banded and
the Pade model is Z(s0 + sigma) = rho^T (I + sigma T_n)^-1 rho, rho = W^T R' (SyMPVL's
representation (30)).  Full reorthogonalisation is on by default, as the paper allows.
"""
from dataclasses import dataclass

import numpy as np
import scipy.linalg as la
from scipy.sparse.linalg import splu


@dataclass
class Basis:
    V: np.ndarray          # N x n, orthonormal columns
    blocks: list           # column indices of each block
    s0: float
    deflated: int          # candidates dropped

    @property
    def q(self):
        return len(self.blocks)


def _orth(w, V, passes=2):
    for _ in range(passes):
        if V:
            M = np.column_stack(V)
            w = w - M @ (M.T @ w)
    return w


def _grow(start, apply, q, dtol, window=None):
    """Vector-wise block Krylov: columns of `start` are block 1; each accepted vector v
    puts apply(v) into the next block.  A candidate orthogonalised to below dtol of its own
    norm is deflated.  window(p): orthogonalise against only the last window(p) vectors
    (None: all).  Returns (basis matrix, blocks' column indices, deflated count)."""
    cand, V, blocks, deflated = list(start.T), [], [], 0
    for _ in range(q):
        block, keep = [], None if window is None else window(len(cand))
        for v in cand:
            w = _orth(v.copy(), V if keep is None else V[-keep:])
            nv = np.linalg.norm(w)
            if nv <= dtol * np.linalg.norm(v):
                deflated += 1
                continue
            V.append(w / nv)
            block.append(len(V) - 1)
        if not block:
            break
        blocks.append(block)
        cand = [apply(V[i]) for i in block]
    return np.column_stack(V), blocks, deflated


def block_arnoldi(mna, s0, q, dtol=1e-10):
    if not s0 > 0:
        raise ValueError(f"s0 must be a positive real (G is singular: no DC path), got {s0}")
    lu = splu((mna.G + s0 * mna.C).tocsc())
    C = mna.C

    def A(v):
        return -lu.solve(C @ v)

    V, blocks, deflated = _grow(lu.solve(mna.B), A, q, dtol)
    return Basis(V, blocks, s0, deflated)


@dataclass
class Pade:
    """Z(s) = rho^T (I + (s - s0) T)^-1 rho."""
    T: np.ndarray
    rho: np.ndarray
    s0: float
    W: np.ndarray          # Lanczos vectors (in the L^-1-scaled coordinates)
    blocks: list

    def Z(self, s):
        n = self.T.shape[0]
        return self.rho.T @ np.linalg.solve(np.eye(n) + (s - self.s0) * self.T, self.rho)

    def bandwidth(self):
        i, j = np.nonzero(np.abs(self.T) > 1e-12 * np.abs(self.T).max())
        return int(np.abs(i - j).max())


def sym_lanczos(mna, s0, q, dtol=1e-10, full_reorth=True):
    if not mna.rc:
        raise ValueError("sym_lanczos here is for RC nets (K symmetric positive definite); "
                         "use block_arnoldi and the J-form projection for RLC")
    K = (mna.G + s0 * mna.C).toarray()
    L = la.cholesky(K, lower=True)
    C = mna.C.toarray()
    Ap = la.solve_triangular(L, la.solve_triangular(L, C, lower=True).T, lower=True).T
    Ap = (Ap + Ap.T) / 2
    Rp = la.solve_triangular(L, mna.B, lower=True)

    # Band recurrence: a new vector meets only the last 2p + 1 vectors (p = block width).
    Wm, blocks, _ = _grow(Rp, lambda v: Ap @ v, q, dtol,
                          window=None if full_reorth else lambda p: 2 * p + 1)
    T = Wm.T @ Ap @ Wm
    rho = Wm.T @ Rp
    # Pade in sigma = s - s0: K + sigma C = L (I + sigma A') L^T.
    return Pade(T, rho, s0, Wm, blocks)
