"""Step 4: the invariants of Freund (DAC'99) on the spine net, each with a case just past
its limit that must fail."""
import numpy as np
import pytest

from urcouplingreduce import gates, krylov, project

# Five complex frequencies across and beyond the edges' band (rad/s).
S_TEST = 2 * np.pi * np.array([1e8j, 1e9j, 3e9 + 3e9j, 1e10j, 2e9 + 3e10j])


def _Z(model):
    return np.array([model.Z(s) for s in S_TEST])


@pytest.fixture(scope="module")
def basis(spine_mna, spine_reduce):
    return krylov.block_arnoldi(spine_mna, spine_reduce["s0"], spine_reduce["q"])


@pytest.fixture(scope="module")
def model(spine_mna, basis, spine_reduce):
    return project.congruence(spine_mna, basis.V, basis.q, spine_reduce["s0"])


def test_basis_is_orthonormal_and_full(basis, spine_reduce):
    n = basis.V.shape[1]
    assert basis.q == spine_reduce["q"] and n == 6 * spine_reduce["q"] - basis.deflated
    assert np.abs(basis.V.T @ basis.V - np.eye(n)).max() < 1e-12


def test_basis_independence(spine_mna, basis, model):
    rng = np.random.default_rng(20261216)
    Q, _ = np.linalg.qr(rng.standard_normal((basis.V.shape[1],) * 2))
    other = project.congruence(spine_mna, basis.V @ Q, basis.q, basis.s0)
    gates.BASIS_INDEPENDENCE.check_matrix(_Z(other), _Z(model))


def test_basis_independence_fails_for_another_subspace(spine_mna, basis, model):
    rng = np.random.default_rng(20261216)
    V = basis.V.copy()
    V[:, -1] = rng.standard_normal(V.shape[0])          # one direction outside K_n
    V, _ = np.linalg.qr(V)
    other = project.congruence(spine_mna, V, basis.q, basis.s0)
    with pytest.raises(gates.GateError):
        gates.BASIS_INDEPENDENCE.check_matrix(_Z(other), _Z(model))


def _moment_check(mna, red, k):
    full = project.moments(mna.G, mna.C, mna.B, red.s0, k)
    mine = project.moments(red.G, red.C, red.B, red.s0, k)
    for j, (a, b) in enumerate(zip(full, mine)):
        gates.MOMENT_MATCH.check_matrix(b, a, f"moment {j}")


def test_rc_model_matches_2q_moments(spine_mna, model):
    _moment_check(spine_mna, model, 2 * model.q)


def test_one_block_less_fails_the_2q_moment_check(spine_mna, spine_reduce):
    q = spine_reduce["q"]
    less = project.prima(spine_mna, spine_reduce["s0"], q - 1)
    with pytest.raises(gates.GateError, match=f"moment {2 * q - 2}"):
        _moment_check(spine_mna, less, 2 * q)


def test_moment_code_against_finite_differences(spine_mna, spine_reduce):
    """The moment code itself: M_1 is dZ/dt at t = 0 for Z(s0 (1 + t))."""
    s0, h = spine_reduce["s0"], 1e-4
    M = project.moments(spine_mna.G, spine_mna.C, spine_mna.B, s0, 2)
    d = (spine_mna.Z(s0 * (1 + h)) - spine_mna.Z(s0 * (1 - h))).real / (2 * h)
    assert np.abs(d - M[1]).max() < 1e-6 * np.abs(M[1]).max()
    assert np.abs(spine_mna.Z(s0).real - M[0]).max() < 1e-12 * np.abs(M[0]).max()


def test_passivity(model):
    p = project.passivity(model)
    assert p.ok(gates.PASSIVITY_TOL), p


def test_passivity_fails_just_past_its_limit(model):
    eg = np.linalg.eigvalsh(model.G)
    for shift, ok in ((1.01, False), (0.99, True)):
        bad = project.Reduced(model.G - (eg.min() + shift * gates.PASSIVITY_TOL * eg.max())
                              * np.eye(model.n), model.C, model.B, model.s0, model.q)
        assert project.passivity(bad).ok(gates.PASSIVITY_TOL) is ok


@pytest.mark.parametrize("full_reorth", [True, False], ids=["full-reorth", "band-recurrence"])
def test_pade_from_lanczos_equals_projection(spine_mna, model, spine_reduce, full_reorth):
    pade = krylov.sym_lanczos(spine_mna, spine_reduce["s0"], spine_reduce["q"],
                              full_reorth=full_reorth)
    assert pade.bandwidth() <= 2 * 6                      # block tridiagonal: Lanczos
    gates.PADE_AGREEMENT.check_matrix(_Z(pade), _Z(model))


def test_pade_of_another_order_differs(spine_mna, model, spine_reduce):
    pade = krylov.sym_lanczos(spine_mna, spine_reduce["s0"], spine_reduce["q"] - 1)
    with pytest.raises(gates.GateError):
        gates.PADE_AGREEMENT.check_matrix(_Z(pade), _Z(model))
