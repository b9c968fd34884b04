"""The invariants of Freund (DAC'99) on every case, each with a case just past its limit that
must fail; and the DC check that moments and passivity do not make."""
import numpy as np
import pytest

from urcouplingreduce import cases, gates, krylov, project

CASE_NAMES = list(cases.CASES)
RC_CASES = [n for n in CASE_NAMES if not cases.get(n).inductance]

# Five complex frequencies across and beyond the edges' band (rad/s).
S_TEST = 2 * np.pi * np.array([1e8j, 1e9j, 3e9 + 3e9j, 1e10j, 2e9 + 3e10j])


def _Z(model):
    return np.array([model.Z(s) for s in S_TEST])


def _settings(name):
    c = cases.get(name)
    return c.s0, c.q


@pytest.fixture(scope="module")
def bases(stamped):
    return {n: krylov.block_arnoldi(m, *_settings(n)) for n, m in stamped.items()}


@pytest.mark.parametrize("case", CASE_NAMES)
def test_basis_is_orthonormal_and_full(stamped, bases, case):
    basis, m = bases[case], stamped[case].B.shape[1]
    n = basis.V.shape[1]
    assert basis.q == cases.get(case).q and n == m * basis.q - basis.deflated
    assert np.abs(basis.V.T @ basis.V - np.eye(n)).max() < 1e-12


@pytest.mark.parametrize("case", CASE_NAMES)
def test_basis_independence(stamped, bases, reduced, case):
    basis = bases[case]
    rng = np.random.default_rng(20261216)
    Q, _ = np.linalg.qr(rng.standard_normal((basis.V.shape[1],) * 2))
    other = project.congruence(stamped[case], basis.V @ Q, basis.q, basis.s0)
    gates.BASIS_INDEPENDENCE.check_matrix(_Z(other), _Z(reduced[case]), case)


@pytest.mark.parametrize("case", CASE_NAMES)
def test_basis_independence_fails_for_another_subspace(stamped, bases, reduced, case):
    basis = bases[case]
    rng = np.random.default_rng(20261216)
    V = basis.V.copy()
    # One direction of the first block (K^-1 B) swapped for one outside K_n.  The last
    # direction would not do: on the short nets Z_n hardly depends on it (1e-10..1e-9 here).
    V[:, 0] = rng.standard_normal(V.shape[0])
    V, _ = np.linalg.qr(V)
    other = project.congruence(stamped[case], V, basis.q, basis.s0)
    with pytest.raises(gates.GateError):
        gates.BASIS_INDEPENDENCE.check_matrix(_Z(other), _Z(reduced[case]))


def _moment_check(mna, red, k):
    full = project.moments(mna.G, mna.C, mna.B, red.s0, k)
    mine = project.moments(red.G, red.C, red.B, red.s0, k)
    for j, (a, b) in enumerate(zip(full, mine)):
        gates.MOMENT_MATCH.check_matrix(b, a, f"moment {j}")


@pytest.mark.parametrize("case", RC_CASES)
def test_rc_model_matches_2q_moments(stamped, reduced, case):
    _moment_check(stamped[case], reduced[case], 2 * reduced[case].q)


@pytest.mark.parametrize("case", RC_CASES)
def test_one_block_less_fails_the_2q_moment_check(stamped, case):
    s0, q = _settings(case)
    less = project.prima(stamped[case], s0, q - 1)
    with pytest.raises(gates.GateError, match=r"moment \d+"):
        _moment_check(stamped[case], less, 2 * q)


def test_moment_code_against_finite_differences(spine_mna, spine_reduce):
    """The moment code itself: M_1 is dZ/dt at t = 0 for Z(s0 (1 + t))."""
    s0, h = spine_reduce["s0"], 1e-4
    M = project.moments(spine_mna.G, spine_mna.C, spine_mna.B, s0, 2)
    d = (spine_mna.Z(s0 * (1 + h)) - spine_mna.Z(s0 * (1 - h))).real / (2 * h)
    assert np.abs(d - M[1]).max() < 1e-6 * np.abs(M[1]).max()
    assert np.abs(spine_mna.Z(s0).real - M[0]).max() < 1e-12 * np.abs(M[0]).max()


@pytest.mark.parametrize("case", CASE_NAMES)
def test_passivity(reduced, case):
    p = project.passivity(reduced[case])
    assert p.ok(gates.PASSIVITY_TOL), (case, p)


def test_passivity_fails_just_past_its_limit(reduced):
    model = reduced["spine_rc"]
    eg = np.linalg.eigvalsh(model.G)
    for shift, ok in ((1.01, False), (0.99, True)):
        bad = project.Reduced(model.G - (eg.min() + shift * gates.PASSIVITY_TOL * eg.max())
                              * np.eye(model.n), model.C, model.B, model.s0, model.q)
        assert project.passivity(bad).ok(gates.PASSIVITY_TOL) is ok


@pytest.mark.parametrize("case", RC_CASES)
@pytest.mark.parametrize("full_reorth", [True, False], ids=["full-reorth", "band-recurrence"])
def test_pade_from_lanczos_equals_projection(stamped, reduced, case, full_reorth):
    s0, q = _settings(case)
    pade = krylov.sym_lanczos(stamped[case], s0, q, full_reorth=full_reorth)
    assert pade.bandwidth() <= 2 * stamped[case].B.shape[1]   # block tridiagonal: Lanczos
    gates.PADE_AGREEMENT.check_matrix(_Z(pade), _Z(reduced[case]), case)


@pytest.mark.parametrize("case", CASE_NAMES)
def test_pade_of_another_order_differs(stamped, reduced, case):
    s0, q = _settings(case)
    pade = krylov.sym_lanczos(stamped[case], s0, q - 1)
    with pytest.raises(gates.GateError):
        gates.PADE_AGREEMENT.check_matrix(_Z(pade), _Z(reduced[case]))


def _levels(G, B, vdd):
    """Settled non-driver port levels (V) with each net's driver at VDD in turn."""
    ports = B.shape[1]
    return vdd * project.dc_gain(G, B, list(range(0, ports, 2)))


@pytest.mark.parametrize("case", CASE_NAMES)
def test_model_settles_like_the_net(stamped, reduced, case):
    """Drivers held, receivers open: the model's receivers settle where the net's do (at
    their own driver's level), to within the glitch floor."""
    from urcouplingreduce.liberty import header
    vdd = header().nom_voltage
    full = _levels(stamped[case].G, stamped[case].B, vdd)
    nets = stamped[case].B.shape[1] // 2
    # The net itself: each receiver at its own driver's level, nothing elsewhere.
    assert np.abs(full - vdd * np.eye(nets)).max() < 1e-9 * vdd
    model = _levels(reduced[case].G, reduced[case].B, vdd)
    for (i, j), ref in np.ndenumerate(full):
        gates.SETTLED_LEVEL.check(model[i, j], ref, f"{case} receiver {i} driver {j}")


def test_a_model_with_a_path_to_ground_fails_to_settle(reduced):
    """Just past the limit: a conductance to ground on one state of the spine's model, sized
    so the settled level moves just over the gate; just inside it, just under."""
    from urcouplingreduce.liberty import header
    vdd = header().nom_voltage
    red = reduced["spine_rc"]
    ref = _levels(red.G, red.B, vdd)

    def moved(g):
        G = red.G.copy()
        G[0, 0] += g
        return np.abs(_levels(G, red.B, vdd) - ref).max()

    # The level moves linearly in a small leak: find the conductance for the gate's step.
    g = 1e-9 * np.abs(red.G).max()
    g_gate = g * gates.SETTLED_LEVEL.abs / moved(g)
    for factor, fails in ((1.01, True), (0.99, False)):
        G = red.G.copy()
        G[0, 0] += factor * g_gate
        worst = _levels(G, red.B, vdd)
        bad = any(not gates.SETTLED_LEVEL.ok(worst[i, j], ref[i, j])
                  for (i, j) in np.ndindex(ref.shape))
        assert bad is fails, (factor, np.abs(worst - ref).max())
