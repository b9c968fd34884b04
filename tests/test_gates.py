"""Step 9: every gate fails just past its limit and passes just inside, on each side
(over and under) and for each kind it has (relative and absolute)."""
import numpy as np
import pytest

from urcouplingreduce import gates

GATES = [g for g in vars(gates).values() if isinstance(g, gates.Gate)]
EPS = 1e-3


def _kinds(g):
    """Reference values where each of the gate's bounds is the larger one."""
    out = []
    if g.rel > 0:
        out.append(("relative", 1.0 if g.abs == 0 else 100 * g.abs / g.rel))
    if g.abs > 0:
        out.append(("absolute", 0.0 if g.rel == 0 else 0.01 * g.abs / g.rel))
    return out


CASES = [(g, kind, ref, side) for g in GATES for kind, ref in _kinds(g) for side in (+1, -1)]


@pytest.mark.parametrize("gate,kind,ref,side", CASES,
                         ids=[f"{g.name}-{k}-{'over' if s > 0 else 'under'}" for g, k, _, s in CASES])
def test_gate_edges(gate, kind, ref, side):
    b = gate.bound(ref)
    assert b == (gate.rel * abs(ref) if kind == "relative" else gate.abs)
    gate.check(ref + side * b * (1 - EPS), ref)
    with pytest.raises(gates.GateError):
        gate.check(ref + side * b * (1 + EPS), ref)


@pytest.mark.parametrize("gate", [g for g in GATES if g.rel > 0], ids=lambda g: g.name)
@pytest.mark.parametrize("side", (+1, -1), ids=("over", "under"))
def test_matrix_gate_edges(gate, side):
    ref = np.array([[2.0, -1.0], [-1.0, 4.0]])
    d = np.zeros_like(ref)
    d[0, 1] = side * gate.rel * 4.0
    gate.check_matrix(ref + d * (1 - EPS), ref)
    with pytest.raises(gates.GateError):
        gate.check_matrix(ref + d * (1 + EPS), ref)


def test_every_gate_has_a_bound():
    assert GATES and all(g.rel > 0 or g.abs > 0 for g in GATES)
