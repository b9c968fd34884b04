"""Step 5: the reduced model as an ngspice subcircuit reproduces Z_n(s)."""
import numpy as np
import pytest

from urcouplingreduce import ac, gates, project, realise


def _measured(tmp_path, red, ports, tag):
    sub = tmp_path / f"{tag}.sp"
    sub.write_text(realise.reduced_subckt(red, ports))
    return ac.admittance(sub, "net_reduced", len(ports), tmp_path / f"ac_{tag}")


def test_subckt_equals_Zn(tmp_path, spine, spine_mna, spine_reduce):
    red = project.prima(spine_mna, **spine_reduce)
    f, Y = _measured(tmp_path, red, spine.ports(), "q")
    assert len(f) >= 5
    gates.AC_MATCH.check_matrix(Y, [np.linalg.inv(red.Z(2j * np.pi * fk)) for fk in f])


def test_subckt_of_another_model_fails(tmp_path, spine, spine_mna, spine_reduce):
    red = project.prima(spine_mna, **spine_reduce)
    less = project.prima(spine_mna, spine_reduce["s0"], spine_reduce["q"] - 1)
    f, Y = _measured(tmp_path, less, spine.ports(), "less")
    with pytest.raises(gates.GateError):
        gates.AC_MATCH.check_matrix(Y, [np.linalg.inv(red.Z(2j * np.pi * fk)) for fk in f])


def test_modal_form_is_the_same_function(spine_mna, spine_reduce):
    red = project.prima(spine_mna, **spine_reduce)
    c0, lam, P = realise.modal(red)
    for s in 2j * np.pi * np.array([1e8, 1e9, 1e10]):
        gates.BASIS_INDEPENDENCE.check_matrix(P.T @ np.diag(1 / (lam + s * c0)) @ P, red.Z(s))
    # One charge state a net: G_n's null space, no resistor in the realisation.
    assert (lam < 1e-9 * lam.max()).sum() == 3
