"""Step 3: the stamped G, C, B give the port impedance ngspice finds on every full net."""
import numpy as np
import pytest

from urcouplingreduce import ac, cases, gates, mna, realise

CASE_NAMES = list(cases.CASES)


@pytest.fixture(scope="module")
def measured(tmp_path_factory, read_back):
    """ngspice AC of every case's full net, one process pool for all."""
    root = tmp_path_factory.mktemp("ac_full")
    items = []
    for name, cn in read_back.items():
        sub = root / f"{name}.sp"
        sub.write_text(realise.full_subckt(cn))
        items.append((sub, "net_full", len(cn.ports()), root / name))
    return dict(zip(read_back, ac.admittances(items)))


@pytest.mark.parametrize("case", CASE_NAMES)
def test_stamp_shapes(read_back, stamped, case):
    cn, m = read_back[case], stamped[case]
    nodes = sum(len(net.nodes()) for net in cn.nets.values())
    inductors = sum(len(net.ind) for net in cn.nets.values())
    n = nodes + inductors
    assert m.G.shape == m.C.shape == (n, n) and m.n_nodes == nodes
    assert m.B.shape == (n, 2 * len(cn.nets))
    assert m.rc == (inductors == 0) == (not cases.get(case).inductance)
    # J = diag(I, -I): +1 on node rows, -1 on inductor currents (Freund eq. (8))
    assert np.array_equal(m.J.toarray(), np.diag(np.r_[np.ones(nodes), -np.ones(inductors)]))
    # G and C symmetric (indefinite once inductors are in: C's inductor block is -L)
    assert abs(m.G - m.G.T).max() == 0 and abs(m.C - m.C.T).max() == 0
    if inductors:
        assert m.C.diagonal()[nodes:].max() < 0
    # No DC path to ground: G is singular, one null vector a net (each net's nodes at one
    # potential, no inductor current).
    assert np.linalg.matrix_rank(m.G.toarray()) == n - len(cn.nets)


@pytest.mark.parametrize("case", CASE_NAMES)
def test_Z_equals_ngspice_ac_of_full_net(measured, stamped, ok, case):
    f, Y = ok(measured[case])
    assert len(f) >= 5
    Yref = [np.linalg.inv(stamped[case].Z(2j * np.pi * fk)) for fk in f]
    gates.AC_MATCH.check_matrix(Y, Yref, f"{case} full net")


def test_ac_check_catches_a_wrong_stamp(measured, spine, ok):
    """The same comparison fails when one resistor is stamped 1% off."""
    f, Y = ok(measured["spine_rc"])
    bad = mna.stamp(spine)
    G = bad.G.tolil()
    G[0, 0] *= 1.01
    bad.G = G.tocsc()
    Yref = [np.linalg.inv(bad.Z(2j * np.pi * fk)) for fk in f]
    with pytest.raises(gates.GateError):
        gates.AC_MATCH.check_matrix(Y, Yref)
