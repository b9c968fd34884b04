"""Partial self-inductance of a straight wire: Grover's closed form against the Neumann
integral, the gate's edges, planted faults, and physics it must obey."""
import math

import pytest

from urcouplingreduce import gates, inductance
from urcouplingreduce.inductance import MU0, neumann, partial_self, per_metre

UM = 1e-6
GATE = gates.INDUCTANCE_FORMULA
# (thickness, width) of TopMetal1 and TopMetal2 at their narrowest, middle and widest, and
# run lengths over the kit's range: every point has l/(w+t) >= 10.
SECTIONS = [(2.0, 1.64), (2.0, 5.0), (2.0, 10.0), (3.0, 2.0), (3.0, 6.0), (3.0, 10.0)]
LENGTHS = [200.0, 1000.0, 5000.0]
GRID = [(l * UM, w * UM, t * UM) for t, w in SECTIONS for l in LENGTHS]
IDS = [f"t{t}-w{w}-l{l:g}" for t, w in SECTIONS for l in LENGTHS]


@pytest.fixture(scope="module")
def reference():
    return {g: neumann(*g) for g in GRID}


def test_grid_is_long_bars():
    assert all(l / (w + t) >= 10 for l, w, t in GRID)


@pytest.mark.parametrize("geom", GRID, ids=IDS)
def test_closed_form_against_neumann(geom, reference):
    GATE.check(partial_self(*geom), reference[geom], what=f"l, w, t = {geom}")


@pytest.mark.parametrize("side", [+1, -1], ids=["over", "under"])
def test_gate_past_limit(side):
    geom = (200 * UM, 10 * UM, 2 * UM)
    m = partial_self(*geom)
    for k, passes in ((1.01, False), (0.99, True)):
        # |m - r| = k * rel * r with m over (side +1) or under (side -1) the reference r
        r = m / (1 + side * k * GATE.rel)
        assert math.isclose(abs(m - r), k * GATE.bound(r), rel_tol=1e-9)
        assert GATE.ok(m, r) is passes
        if not passes:
            with pytest.raises(gates.GateError):
                GATE.check(m, r)


def _width_only(l, w, t):
    return MU0 * l / (2 * math.pi) * (math.log(2 * l / w) + 0.5 + 0.2235 * w / l)


def _no_factor_two(l, w, t):
    s = w + t
    return MU0 * l / (2 * math.pi) * (math.log(l / s) + 0.5 + 0.2235 * s / l)


@pytest.mark.parametrize("fault", [_width_only, _no_factor_two])
def test_planted_fault_fails_everywhere(fault, reference):
    for geom in GRID:
        assert not GATE.ok(fault(*geom), reference[geom]), geom


@pytest.mark.parametrize("t,w", SECTIONS)
def test_grows_like_l_ln_l(t, w):
    lengths = [x * UM for x in (200, 500, 1000, 2000, 5000)]
    pm = [per_metre(l, w * UM, t * UM) for l in lengths]
    nm = [neumann(l, w * UM, t * UM) / l for l in lengths]
    assert all(b > a for a, b in zip(pm, pm[1:]))
    assert all(b > a for a, b in zip(nm, nm[1:]))
    # Per metre, the Neumann integral gains mu0/2pi per e-fold of length, less the
    # cross-section's 1/l terms (under 1% here).
    slope = (nm[-1] - nm[2]) / math.log(lengths[-1] / lengths[2])
    assert slope == pytest.approx(MU0 / (2 * math.pi), rel=0.01)


def _gmd_formula(l, gmd):
    return MU0 * l / (2 * math.pi) * (math.log(2 * l / gmd) - 1)


def test_neumann_square_gmd():
    # The geometric mean distance of a square of side a from itself is 0.44705 a.
    a = 1 * UM
    l = 1000 * a
    GATE.check(neumann(l, a, a), _gmd_formula(l, 0.44705 * a), what="square bar")


def test_neumann_thin_strip_gmd():
    # A strip of width a and no thickness: GMD a exp(-3/2).
    a = 1 * UM
    l = 1000 * a
    GATE.check(neumann(l, a, 1e-4 * a), _gmd_formula(l, a * math.exp(-1.5)), what="thin strip")


def test_per_metre_is_the_whole_run_over_its_length():
    l, w, t = 1000 * UM, 5 * UM, 2 * UM
    assert per_metre(l, w, t) * l == pytest.approx(partial_self(l, w, t), rel=1e-15)
    # The run's value is not the sum of its sections' self terms: the mutual partials
    # between sections make the whole more than the parts.
    assert partial_self(l, w, t) > 10 * partial_self(l / 10, w, t)


def test_mu0_is_the_pre_2019_value():
    assert inductance.MU0 == pytest.approx(1.25663706212e-6, rel=1e-9)
