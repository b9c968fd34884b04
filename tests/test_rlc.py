"""The RLC cases (inductance in SPEF *INDUC): Freund (DAC'99) Theorems 2 and 3 on each, the
SyMPVL Pade model beside the J-form projection, and what the inductance does in playback.

Moments: the J-form projection matches q block moments about s0 (Theorem 2), the Pade model
2q; passivity: the J-form projection is certified (sym(G_n), C_n PSD, no pole with Re s > 0;
Theorem 3), the projection of the symmetric G, C (the Pade model's pencil) is not; the Pade
model's passivity is reported, not required (reports/rlc.md)."""
import numpy as np
import pytest

from urcouplingreduce import cases, flow, gates, krylov, nets, project, realise, report

from conftest import CI_RLC

RLC_CASES = [n for n, c in cases.CASES.items() if c.inductance]
# playback of an RLC case in CI: conftest.CI_RLC (the main job's --all plays them all)
# Ringing: measured (reports/rlc.md) on q2_clk_tm2_2000_rlc, the buf_8 aggressor's receiver
# 5.3 mV further over VDD and 6.2 mV further under ground with its line's inductance than
# without; 3 mV is three times the glitch floor (playback.GLITCH_FLOOR).
RINGING_CASE = "q2_clk_tm2_2000_rlc"
RINGING_ADDED = 3e-3


def _check_moments(mna, model, k, G=None, C=None, B=None):
    """Each of the first k moments of the model (its own G, C, B, or the pencil given)
    within gates.MOMENT_MATCH_RLC of the net's."""
    G, C, B = (model.G, model.C, model.B) if G is None else (G, C, B)
    full = project.moments(mna.G, mna.C, mna.B, model.s0, k)
    mine = project.moments(G, C, B, model.s0, k)
    for j, (a, b) in enumerate(zip(full, mine)):
        gates.MOMENT_MATCH_RLC.check_matrix(b, a, f"moment {j}")


@pytest.fixture(scope="module")
def pade(stamped):
    c = {n: cases.get(n) for n in RLC_CASES}
    return {n: krylov.sym_lanczos(stamped[n], c[n].s0, c[n].q) for n in RLC_CASES}


def test_ci_plays_an_rlc_case_that_every_rlc_check_of_playback_reads():
    from conftest import INDEPENDENT_RLC
    assert CI_RLC and set(CI_RLC) <= set(RLC_CASES)
    assert set(INDEPENDENT_RLC) <= set(CI_RLC) and RINGING_CASE in CI_RLC


def test_the_rlc_cases_are_rlc(stamped, read_back):
    assert len(RLC_CASES) >= 3
    for n in RLC_CASES:
        m = stamped[n]
        assert not m.rc and m.G.shape[0] > m.n_nodes
        assert all(read_back[n].nets[k].ind for k in read_back[n].nets)


@pytest.mark.parametrize("case", RLC_CASES)
def test_j_form_matches_q_moments(stamped, reduced, case):
    _check_moments(stamped[case], reduced[case], reduced[case].q)


@pytest.mark.parametrize("case", RLC_CASES)
def test_j_form_one_block_less_fails_the_q_moment_check(stamped, case):
    c = cases.get(case)
    less = project.prima(stamped[case], c.s0, c.q - 1)
    with pytest.raises(gates.GateError, match=rf"moment {c.q - 1}\b"):
        _check_moments(stamped[case], less, c.q)


@pytest.mark.parametrize("case", RLC_CASES)
def test_j_form_is_passive(reduced, case):
    p = project.passivity(reduced[case])
    assert p.ok(gates.PASSIVITY_TOL), (case, p)


@pytest.mark.parametrize("case", RLC_CASES)
def test_non_j_projection_fails_the_psd_check(stamped, case):
    """The same basis, the symmetric (indefinite) G and C: sym(G_n) is not PSD."""
    c = cases.get(case)
    basis = krylov.block_arnoldi(stamped[case], c.s0, c.q)
    plain = project.congruence(stamped[case], basis.V, basis.q, c.s0, j_form=False)
    p = project.passivity(plain)
    assert p.sym_G_min < -gates.PASSIVITY_TOL and not p.ok(gates.PASSIVITY_TOL), (case, p)


@pytest.mark.parametrize("case", RLC_CASES)
def test_pade_matches_2q_moments_and_is_the_non_j_projection(stamped, pade, case):
    c, p = cases.get(case), pade[case]
    _check_moments(stamped[case], p, 2 * c.q, G=p.G_p, C=p.C_p, B=p.B_p)
    basis = krylov.block_arnoldi(stamped[case], c.s0, c.q)
    plain = project.congruence(stamped[case], basis.V, basis.q, c.s0, j_form=False)
    s = 2j * np.pi * np.array([1e8, 1e9, 1e10, 3e10, 1e11])
    gates.PADE_AGREEMENT.check_matrix([p.Z(x) for x in s], [plain.Z(x) for x in s], case)


# No one-block-less case for the Pade model's 2q moments here: about s0 = 3e10 the scaled
# moments past the 10th are the charge modes' (one pole at 0 a net, which every model has),
# and a Pade model of q - 1 blocks matches the 11th and 12th to 1e-11..4e-9, the rounding of
# the matched ones on q1_gaten_tm1_1500_3agg_rlc.  The gate's past-limit case is the J-form
# one above; tests/test_rlc_algebra.py has the Pade one on a bundle about 3e9 and 1e10.


@pytest.mark.parametrize("case", RLC_CASES)
def test_pade_passivity_is_reported_not_required(pade, reduced, case):
    """The projected model's report passes every test; the Pade model's is what it is
    (reports/rlc.md): on these nets it is neither PSD nor stable."""
    mine = project.passivity_report(reduced[case])
    assert mine.psd() and mine.stable(), mine
    theirs = project.passivity_report(pade[case])
    assert np.isfinite([theirs.sym_G_min, theirs.C_min, theirs.pole_re_max, theirs.pr_min]).all()


def test_moment_counts_reported_are_the_measured_ones(stamped, reduced, pade):
    """reports/rlc.md's moment counts: the projection matches exactly q here (the next is
    off by more than the gate), the Pade model at least 2q."""
    rel = gates.MOMENT_MATCH_RLC.rel
    for n in RLC_CASES:
        m, red, p = stamped[n], reduced[n], pade[n]
        q = red.q
        assert project.matched(project.moment_errors(m, red.G, red.C, red.B, red.s0,
                                                     2 * q + 2), rel) == q, n
        assert project.matched(project.moment_errors(m, p.G_p, p.C_p, p.B_p, p.s0, 2 * q),
                               rel) == 2 * q, n


@pytest.mark.parametrize("case", CI_RLC)
def test_inductance_shows_at_the_edges(case, read_back, figs, kit):
    """The inductance written is each run's partial self-inductance, and on every case an
    aggressor's run is inductive at its own edges: omega L'/R' over 2 (reports/rlc.md has
    every net's)."""
    cn = read_back[case]
    w = report.line_figures(case, cn, figs(case, "full"), kit)
    for net, x in w.items():
        assert abs(cn.inductance(net) / (x["L"] * x["length"]) - 1) < 1e-3, (case, net)
    assert max(x["omega_l_over_r"] for net, x in w.items() if net != "victim") > 2, (case, w)


@pytest.mark.parametrize("case", CI_RLC)
def test_ringing_of_the_model_is_the_nets(case, figs):
    """Each receiver pin's overshoot and undershoot past its rails, model against net,
    within the playback's glitch gate (the figure is a voltage at a pin, as the glitch)."""
    ref, mod = figs(case, "full")["ringing"], figs(case, "model")["ringing"]
    for net in ref:
        for k in ("overshoot", "undershoot"):
            gates.PLAYBACK_GLITCH.check(mod[net][k], ref[net][k], f"{case} {net} {k}")


@pytest.fixture(scope="module")
def no_l(tmp_path_factory):
    """RINGING_CASE's full net with every inductor shorted: playback's first round (the
    quiet and calibration runs), which is all its ringing figures need."""
    from urcouplingreduce import ngspice
    root = tmp_path_factory.mktemp("no_l")
    sub = root / "full.sp"
    sub.write_text(realise.full_subckt(nets.shorted_inductors(cases.net(RINGING_CASE))))
    out = {}
    g = flow.playing(RINGING_CASE, sub, root / "play", out=out)
    g.send(ngspice.run_many(next(g)))       # round 1 measured; round 2 not run
    g.close()
    return out


def test_the_inductance_rings_an_aggressor(figs, no_l):
    """An aggressor's receiver pin goes further past its rails with the line's inductance
    than without it (the same net, inductors shorted), by more than RINGING_ADDED.  Most of
    the overshoot is there without L (the driver's input edge through its output stage's
    gate-drain capacitance): the drivers' output resistance is several times the lines' Z0
    (about 110 ohm), so the lines ring little."""
    added = _added(figs(RINGING_CASE, "full")["ringing"], no_l["ringing"])
    assert added[0] > RINGING_ADDED, added
    # just past the limit: the net without L against itself adds nothing
    assert not _added(no_l["ringing"], no_l["ringing"])[0] > RINGING_ADDED


def _added(with_l, without):
    """(the most an aggressor's receiver goes further past a rail, aggressor, which)."""
    return max((with_l[a][k] - without[a][k], a, k) for a in with_l if a != "victim"
               for k in ("overshoot", "undershoot"))


def test_shorted_inductors_keep_the_rc(read_back):
    """The view OpenSTA times an RLC net with: the same resistance, capacitance and coupling,
    no inductor."""
    for n in RLC_CASES:
        cn = read_back[n]
        rc = nets.shorted_inductors(cn)
        for k in cn.nets:
            assert not rc.nets[k].ind
            assert rc.wire_resistance(k) == pytest.approx(cn.wire_resistance(k), rel=1e-12)
            assert rc.total_cap(k) == pytest.approx(cn.total_cap(k), rel=1e-12)
            assert rc.coupling_total(k) == pytest.approx(cn.coupling_total(k), rel=1e-12)
