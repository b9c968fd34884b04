"""Step 5: every case's reduced model as an ngspice subcircuit reproduces Z_n(s)."""
import numpy as np
import pytest

from urcouplingreduce import ac, cases, gates, project, realise

CASE_NAMES = list(cases.CASES)
RC_CASES = [n for n in CASE_NAMES if not cases.get(n).inductance]
RLC_CASES = [n for n in CASE_NAMES if cases.get(n).inductance]


@pytest.fixture(scope="module")
def measured(tmp_path_factory, read_back, reduced, stamped):
    """ngspice AC of every case's reduced subckt, and of the spine's one-block-less model,
    in one process pool."""
    root = tmp_path_factory.mktemp("ac_reduced")
    models = dict(reduced)
    s = cases.get("spine_rc")
    models["spine_rc less"] = project.prima(stamped["spine_rc"], s.s0, s.q - 1)
    items = []
    for key, red in models.items():
        ports = read_back[key.split()[0]].ports()
        sub = root / f"{key.replace(' ', '_')}.sp"
        sub.write_text(realise.subckt(red, ports))
        items.append((sub, "net_reduced", len(ports), root / key.replace(" ", "_")))
    return dict(zip(models, ac.admittances(items)))


@pytest.mark.parametrize("case", CASE_NAMES)
def test_subckt_equals_Zn(measured, reduced, ok, case):
    f, Y = ok(measured[case])
    assert len(f) >= 5
    gates.AC_MATCH.check_matrix(Y, [np.linalg.inv(reduced[case].Z(2j * np.pi * fk))
                                    for fk in f], case)


def test_subckt_of_another_model_fails(measured, reduced, ok):
    f, Y = ok(measured["spine_rc less"])
    with pytest.raises(gates.GateError):
        gates.AC_MATCH.check_matrix(Y, [np.linalg.inv(reduced["spine_rc"].Z(2j * np.pi * fk))
                                        for fk in f])


@pytest.mark.parametrize("case", CASE_NAMES)
def test_each_case_gets_the_form_its_G_n_allows(reduced, case):
    """RC: the modal form (G_n symmetric); RLC: the state form (the J-form G_n is not)."""
    assert realise.form(reduced[case]) == ("block-modal" if cases.get(case).inductance else "modal")


@pytest.mark.parametrize("case", RLC_CASES)
def test_block_modal_form_is_the_same_function(reduced, read_back, case):
    """What the RLC subckt realises: the state form and its real block-diagonal form, each
    Z_n; Lambda's blocks 1 x 1 or 2 x 2; one charge state (no resistor) a net."""
    red = reduced[case]
    c0, Gz, P = realise.state_form(red)
    _, Lam, Pin, Pout = realise.blocks(red)
    n = len(Gz)
    for s in 2j * np.pi * np.array([1e8, 1e9, 1e10, 3e10]):
        gates.AC_MATCH.check_matrix(P.T @ np.linalg.solve(Gz + s * c0 * np.eye(n), P),
                                    red.Z(s), case)
        gates.AC_MATCH.check_matrix(Pout.T @ np.linalg.solve(Lam + s * c0 * np.eye(n), Pin),
                                    red.Z(s), case)
    i, j = np.nonzero(Lam)
    assert np.abs(i - j).max() <= 1
    assert (np.diag(Lam) == 0).sum() == len(read_back[case].nets)
    assert np.diag(Lam).min() >= 0


@pytest.mark.parametrize("case", RC_CASES)
def test_modal_form_is_the_same_function(reduced, read_back, case):
    red = reduced[case]
    c0, lam, P = realise.modal(red)
    # The modal form is what the subckt realises: its rounding (eps times the condition of
    # C_n, up to 1.3e-9 here on the low-coupling nets) counts against the realisation's gate.
    for s in 2j * np.pi * np.array([1e8, 1e9, 1e10]):
        gates.AC_MATCH.check_matrix(P.T @ np.diag(1 / (lam + s * c0)) @ P, red.Z(s), case)
    # One charge state a net: G_n's null space, no resistor in the realisation.
    assert (lam < 1e-9 * lam.max()).sum() == len(read_back[case].nets)
