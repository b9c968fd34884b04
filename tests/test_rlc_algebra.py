"""Freund (DAC'99) on an RLC bundle built here: the SyMPVL Pade model (section 5), the J-form
projection (Theorems 2 and 3), both models' passivity reports, and the state-form realisation
of a non-symmetric G_n; each gate with a case just past its limit that must fail."""
import numpy as np
import pytest
import scipy.linalg as la

from urcouplingreduce import ac, gates, geometry, krylov, mna, nets, project, realise

# One 100 um section of a wide top-metal wire: 3 ohm/mm, 1.4 pH/um, 90 fF/mm to ground and
# 60 fF/mm to each neighbour.  Ten sections: a 1 mm bundle, the victim between two aggressors.
SECTION = dict(R=0.3, L=140e-12, Cg=9e-15, Cc=6e-15)
SECTIONS = 10
PINS = {"victim": (("sg13g2_dfrbp_1", "Q"), ("sg13g2_dfrbp_1", "CLK")),
        "agg1": (("sg13g2_buf_8", "X"), ("sg13g2_dllrq_1", "GATE_N")),
        "agg2": (("sg13g2_inv_4", "Y"), ("sg13g2_slgcp_1", "GATE"))}
SETTINGS = [(3e9, 2), (3e9, 3), (1e10, 2), (1e10, 3)]
IDS = [f"s0={s0:.0e}-q={q}" for s0, q in SETTINGS]
# Five complex frequencies across and beyond the edges' band (rad/s), as for the RC cases.
S_TEST = 2 * np.pi * np.array([1e8j, 1e9j, 3e9 + 3e9j, 1e10j, 2e9 + 3e10j])


def bundle(inductance=True):
    """Each net a ladder driver -> receiver of SECTIONS sections: R then L in series (R
    alone without inductance), half the section's ground C at each end; coupling C, half at
    each end of a section, between the facing nodes of the victim and each aggressor."""
    out, taps = {}, {}
    for name, ((dc, dp), (rc, rp)) in PINS.items():
        d, r = geometry.Pin(f"u_{name}_drv", dc, dp), geometry.Pin(f"u_{name}_rcv", rc, rp)
        net = nets.Net(name, d, r)
        taps[name] = [d.node] + [f"{name}:{j}" for j in range(1, SECTIONS)] + [r.node]
        caps = dict.fromkeys(taps[name], 0.0)
        for j, (a, b) in enumerate(zip(taps[name], taps[name][1:]), 1):
            if inductance:
                net.res.append((a, f"{name}:{j}m", SECTION["R"]))
                net.ind.append((f"{name}:{j}m", b, SECTION["L"]))
            else:
                net.res.append((a, b, SECTION["R"]))
            caps[a] += SECTION["Cg"] / 2
            caps[b] += SECTION["Cg"] / 2
        net.cap = list(caps.items())
        out[name] = net
    ccap = [(v, a, SECTION["Cc"] * (0.5 if j in (0, SECTIONS) else 1.0))
            for agg in ("agg1", "agg2")
            for j, (v, a) in enumerate(zip(taps["victim"], taps[agg]))]
    return nets.CoupledNet("rlc_bundle" if inductance else "rc_bundle", out, ccap)


@pytest.fixture(scope="module")
def rlc():
    return bundle()


@pytest.fixture(scope="module")
def m(rlc):
    return mna.stamp(rlc)


@pytest.fixture(scope="module")
def prima(m):
    """J-form projected models at every setting and one block less."""
    return {(s0, k): project.prima(m, s0, k) for s0 in (3e9, 1e10) for k in (1, 2, 3)}


def _Z(model):
    return np.array([model.Z(s) for s in S_TEST])


def _moment_check(full, G, C, B, s0, k):
    ref = project.moments(full.G, full.C, full.B, s0, k)
    mine = project.moments(G, C, B, s0, k)
    for j, (a, b) in enumerate(zip(ref, mine)):
        gates.MOMENT_MATCH.check_matrix(b, a, f"moment {j}")


def _non_j(m, s0, q):
    basis = krylov.block_arnoldi(m, s0, q)
    return project.congruence(m, basis.V, basis.q, s0, j_form=False)


def test_the_bundle_is_rlc(m):
    """Symmetric indefinite K = G + s0 C: one + a node, one - an inductor (K is
    quasi-definite), and the factor K = M S M^T that SyMPVL runs on."""
    assert not m.rc and m.G.shape[0] == m.n_nodes + 3 * SECTIONS
    K = (m.G + 3e9 * m.C).toarray()
    M, S = krylov.signature_factor(K)
    assert (S > 0).sum() == m.n_nodes and (S < 0).sum() == 3 * SECTIONS
    assert np.abs(M @ np.diag(S) @ M.T - K).max() < 1e-12 * np.abs(K).max()


# (a) The Pade model matches 2q moments (Freund, section 5: the matrix-Pade property).

@pytest.mark.parametrize("full_reorth", [True, False], ids=["full-reorth", "band-recurrence"])
@pytest.mark.parametrize("s0, q", SETTINGS, ids=IDS)
def test_pade_matches_2q_moments(m, prima, s0, q, full_reorth):
    pade = krylov.sym_lanczos(m, s0, q, full_reorth=full_reorth)
    assert pade.n == prima[(s0, q)].n and -1 in pade.delta     # same size; indefinite
    _moment_check(m, pade.G_p, pade.C_p, pade.B_p, s0, 2 * q)


@pytest.mark.parametrize("s0, q", SETTINGS, ids=IDS)
def test_pade_one_block_less_fails_the_2q_moment_check(m, s0, q):
    pade = krylov.sym_lanczos(m, s0, q - 1)
    with pytest.raises(gates.GateError, match=r"moment \d+"):
        _moment_check(m, pade.G_p, pade.C_p, pade.B_p, s0, 2 * q)


@pytest.mark.parametrize("s0, q", SETTINGS, ids=IDS)
def test_lanczos_vectors_are_s_orthonormal(m, s0, q):
    pade = krylov.sym_lanczos(m, s0, q)
    _, S = krylov.signature_factor((m.G + s0 * m.C).toarray())
    assert np.abs(pade.W.T @ (S[:, None] * pade.W) - np.diag(pade.delta)).max() < 1e-10


@pytest.mark.parametrize("s0", [3e9, 1e10])
def test_breakdown_is_raised_just_past_the_margin(m, s0):
    """The smallest |<w, w>_S| / |w|^2 the process met: a breakdown threshold just above it
    stops the process, just below it does not."""
    margin = krylov.sym_lanczos(m, s0, 3).margin
    with pytest.raises(krylov.Breakdown, match="breakdown"):
        krylov.sym_lanczos(m, s0, 3, btol=1.01 * margin)
    krylov.sym_lanczos(m, s0, 3, btol=0.99 * margin)


# (b) The Pade model is the congruence of the symmetric (non-J) G, C onto K_n(A, R).

@pytest.mark.parametrize("full_reorth", [True, False], ids=["full-reorth", "band-recurrence"])
@pytest.mark.parametrize("s0, q", SETTINGS, ids=IDS)
def test_pade_equals_the_non_j_projection(m, s0, q, full_reorth):
    pade = krylov.sym_lanczos(m, s0, q, full_reorth=full_reorth)
    assert pade.bandwidth() <= 2 * m.B.shape[1]                # banded: Lanczos
    assert np.array_equal(pade.G_p, pade.G_p.T) and np.array_equal(pade.C_p, pade.C_p.T)
    ref = _Z(_non_j(m, s0, q))
    gates.PADE_AGREEMENT.check_matrix(_Z(pade), ref, "Z")
    descriptor = project.Reduced(pade.G_p, pade.C_p, pade.B_p, s0, q)
    gates.PADE_AGREEMENT.check_matrix(_Z(descriptor), ref, "descriptor form")


@pytest.mark.parametrize("s0, q", SETTINGS, ids=IDS)
def test_pade_of_another_order_differs(m, s0, q):
    pade = krylov.sym_lanczos(m, s0, q - 1)
    with pytest.raises(gates.GateError):
        gates.PADE_AGREEMENT.check_matrix(_Z(pade), _Z(_non_j(m, s0, q)))


# (c) The J-form projection is passive (Theorem 3) and matches q moments (Theorem 2).

@pytest.mark.parametrize("s0, q", SETTINGS, ids=IDS)
def test_j_form_model_is_passive(prima, s0, q):
    p = project.passivity(prima[(s0, q)])
    assert p.ok(gates.PASSIVITY_TOL), p


@pytest.mark.parametrize("s0, q", SETTINGS, ids=IDS)
def test_j_form_passivity_fails_just_past_its_limit(prima, s0, q):
    """sym(G_n) shifted so its smallest eigenvalue sits just past (and just inside) the
    tolerance below zero.  Only that figure is read: the shift also moves the charge poles
    (at s = 0 to rounding for q = 3) into Re s > 0 by 1e-7 of the largest |pole|, which
    the pole figure of the same gate catches first."""
    red = prima[(s0, q)]
    eg = np.linalg.eigvalsh((red.G + red.G.T) / 2)
    for shift, ok in ((1.01, False), (0.99, True)):
        bad = project.Reduced(red.G - (eg.min() + shift * gates.PASSIVITY_TOL * eg.max())
                              * np.eye(red.n), red.C, red.B, s0, q)
        assert (project.passivity(bad).sym_G_min >= -gates.PASSIVITY_TOL) is ok


@pytest.mark.parametrize("s0, q", SETTINGS, ids=IDS)
def test_j_form_model_matches_q_moments(m, prima, s0, q):
    red = prima[(s0, q)]
    _moment_check(m, red.G, red.C, red.B, s0, q)


@pytest.mark.parametrize("s0, q", SETTINGS, ids=IDS)
def test_j_form_one_block_less_fails_the_q_moment_check(m, prima, s0, q):
    less = prima[(s0, q - 1)]
    with pytest.raises(gates.GateError, match=r"moment \d+"):
        _moment_check(m, less.G, less.C, less.B, s0, q)


# (d) Without J the projection of an RLC net loses the PSD symmetric part of G_n.

@pytest.mark.parametrize("s0, q", SETTINGS, ids=IDS)
def test_non_j_projection_fails_the_psd_check(m, s0, q):
    p = project.passivity(_non_j(m, s0, q))
    assert p.sym_G_min < -gates.PASSIVITY_TOL, p


@pytest.mark.parametrize("s0, q", SETTINGS, ids=IDS)
def test_j_form_of_the_same_basis_passes_the_psd_check(m, s0, q):
    basis = krylov.block_arnoldi(m, s0, q)
    p = project.passivity(project.congruence(m, basis.V, basis.q, s0))
    assert p.sym_G_min >= -gates.PASSIVITY_TOL, p


# (e) Passivity reports of both models, side by side.

@pytest.mark.parametrize("s0, q", SETTINGS, ids=IDS)
def test_passivity_reports_are_consistent(m, prima, s0, q):
    pade = krylov.sym_lanczos(m, s0, q)
    tol = gates.PASSIVITY_TOL
    rj = project.passivity_report(prima[(s0, q)], tol)
    rp = project.passivity_report(pade, tol)
    rn = project.passivity_report(_non_j(m, s0, q), tol)
    table = project.passivity_table({"J-form projection": rj, "Pade (SyMPVL)": rp})
    assert len(table.splitlines()) == 3
    # PSD sym(G_n) and C_n imply no pole in Re s > 0 and He Z >= 0 (proof of Theorem 3).
    assert rj.psd() and rj.stable() and rj.positive_real(), rj
    # Pade model and non-J projection: one function (Theorem 1), congruent pencils
    # (Sylvester: same signs of the smallest eigenvalues).
    assert rp.rhp_poles == rn.rhp_poles
    assert abs(rp.pole_re_max - rn.pole_re_max) <= 1e-6 * abs(rn.pole_re_max)
    assert abs(rp.pr_min - rn.pr_min) <= rp.pr_tol
    assert np.sign(rp.sym_G_min) == np.sign(rn.sym_G_min)
    assert np.sign(rp.C_min) == np.sign(rn.C_min)
    # The poles again, from the Lanczos form: Delta + sigma T singular at sigma = -1/mu,
    # mu an eigenvalue of Delta T.
    mu = la.eigvals(np.diag(pade.delta) @ pade.T)
    poles = s0 - 1 / mu[np.abs(mu) > 0]
    assert (poles.real > tol * np.abs(poles).max()).sum() == rp.rhp_poles
    # He Z(j w) = Y^H sym(G) Y, Y = (G + j w C)^-1 B, for symmetric C: a negative figure of
    # the direct check needs an indefinite sym(G).
    s = 2j * np.pi * rp.pr_hz
    Y = np.linalg.solve(pade.G_p + s * pade.C_p, pade.B_p.astype(complex))
    H = Y.conj().T @ ((pade.G_p + pade.G_p.T) / 2) @ Y
    assert abs(np.linalg.eigvalsh(H).min() / np.linalg.norm(pade.Z(s), 2) - rp.pr_min) \
        <= rp.pr_tol
    assert rp.positive_real() or rp.sym_G_min < -tol
    # On this bundle the Pade model is not passive: poles in Re s > 0, indefinite pencil.
    assert not rp.stable() and not rp.psd(), rp


# (f) The state-form realisation of the J-form model in ngspice.

@pytest.fixture(scope="module")
def measured(tmp_path_factory, rlc, prima):
    root = tmp_path_factory.mktemp("ac_rlc")
    items = []
    for s0, q in prima:
        key = f"s0_{s0:.0e}_q{q}".replace("+", "")
        sub = root / f"{key}.sp"
        sub.write_text(realise.subckt(prima[(s0, q)], rlc.ports()))
        items.append((sub, "net_reduced", len(rlc.ports()), root / key))
    return dict(zip(prima, ac.admittances(items)))


def _Y(red, f):
    return [np.linalg.inv(red.Z(2j * np.pi * fk)) for fk in f]


@pytest.mark.parametrize("s0, q", SETTINGS, ids=IDS)
def test_state_form_is_the_same_function(prima, s0, q):
    red = prima[(s0, q)]
    assert realise.form(red) == "block-modal"
    c0, Gz, P = realise.state_form(red)
    for s in 2j * np.pi * np.array([1e8, 1e9, 1e10]):
        gates.AC_MATCH.check_matrix(P.T @ np.linalg.solve(Gz + s * c0 * np.eye(red.n), P),
                                    red.Z(s))


@pytest.mark.parametrize("s0, q", SETTINGS, ids=IDS)
def test_subckt_equals_Zn(measured, prima, ok, s0, q):
    f, Y = ok(measured[(s0, q)])
    assert len(f) >= 5
    gates.AC_MATCH.check_matrix(Y, _Y(prima[(s0, q)], f), f"s0 {s0:g} q {q}")


@pytest.mark.parametrize("s0, q", SETTINGS, ids=IDS)
def test_subckt_of_one_block_less_fails(measured, prima, ok, s0, q):
    f, Y = ok(measured[(s0, q - 1)])
    with pytest.raises(gates.GateError):
        gates.AC_MATCH.check_matrix(Y, _Y(prima[(s0, q)], f))


# (g) The dispatcher keeps the modal form for RC.

def test_dispatcher_picks_the_modal_form_on_rc():
    rc = bundle(inductance=False)
    red = project.prima(mna.stamp(rc), 3e9, 2)
    assert realise.form(red) == "modal"
    assert realise.subckt(red, rc.ports()) == realise.reduced_subckt(red, rc.ports())


def test_dispatcher_picks_the_block_modal_form_on_rlc(rlc, prima):
    red = prima[(3e9, 2)]
    assert realise.form(red) == "block-modal"
    assert realise.subckt(red, rlc.ports()) == realise.general_subckt(red, rlc.ports())
