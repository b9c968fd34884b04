"""Step 3: the stamped G, C, B give the port impedance ngspice finds on the full net."""
import numpy as np

from urcouplingreduce import ac, gates, mna, realise


def test_stamp_shapes(spine, spine_mna):
    n = sum(len(net.nodes()) for net in spine.nets.values())
    assert spine_mna.G.shape == spine_mna.C.shape == (n, n)
    assert spine_mna.B.shape == (n, 6)
    assert spine_mna.rc and np.array_equal(spine_mna.J.toarray(), np.eye(n))
    # No DC path to ground: G is singular, one null vector a net.
    assert np.linalg.matrix_rank(spine_mna.G.toarray()) == n - 3


def test_Z_equals_ngspice_ac_of_full_net(tmp_path, spine, spine_mna):
    sub = tmp_path / "full.sp"
    sub.write_text(realise.full_subckt(spine))
    f, Y = ac.admittance(sub, "net_full", 6, tmp_path / "ac")
    assert len(f) >= 5
    Yref = [np.linalg.inv(spine_mna.Z(2j * np.pi * fk)) for fk in f]
    gates.AC_MATCH.check_matrix(Y, Yref, "full net")


def test_ac_check_catches_a_wrong_stamp(tmp_path, spine, spine_mna):
    """The same comparison fails when one resistor is stamped 1% off."""
    sub = tmp_path / "full.sp"
    sub.write_text(realise.full_subckt(spine))
    f, Y = ac.admittance(sub, "net_full", 6, tmp_path / "ac")
    bad = mna.stamp(spine)
    G = bad.G.tolil()
    G[0, 0] *= 1.01
    bad.G = G.tocsc()
    Yref = [np.linalg.inv(bad.Z(2j * np.pi * fk)) for fk in f]
    try:
        gates.AC_MATCH.check_matrix(Y, Yref)
    except gates.GateError:
        return
    raise AssertionError("a 1% stamp error passed the AC gate")
