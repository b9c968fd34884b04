"""Self inductance of a straight wire (a rectangular bar), SI units: metres, henries.

Closed form: the partial self-inductance of a bar of length l, width w and thickness t,
F. W. Grover, "Inductance Calculations: Working Formulas and Tables" (Van Nostrand, 1946);
partial inductance of integrated-circuit wiring as in A. E. Ruehli, "Inductance calculations
in a complex integrated circuit environment", IBM J. Res. Develop. 16(5):470-481, 1972:

    L = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l]

It is the long-bar expansion (mu0 l / 2 pi)[ln(2 l / GMD) - 1 + ...] with Grover's
approximation GMD = 0.2235 (w + t) for the geometric mean distance of a rectangle from
itself (ln(1 / 0.2235) - 1 = 0.498, the 1/2), so it holds for bars long against their cross
section: on the kit's top-metal runs (l/(w+t) >= 10) it is within 4e-4 of neumann() below
(gates.INDUCTANCE_FORMULA); on the short risers (l/(w+t) < 10) up to 3.1% off.

Return path.  This is a *partial* inductance: the loop inductance of the bar with its return
current at infinity.  SPEF (IEEE 1481) carries only a self inductance to the ideal ground
and no mutual inductance, so the kit writes this and drops the mutual partial inductances
between nets.  The mutual partials between the sections of one wire are kept: the sum of
the sections' self and mutual partials is the whole bar's partial self-inductance, so the
kit divides the whole run's value over its length (per_metre) rather than summing
per-section values.  With a return conductor alongside, carrying the current back, the
wire's share of the loop inductance is its partial self-inductance less the mutual partial
to the return (L11 - M12, M12 > 0), so this is an upper bound on that share; the whole loop
adds the return's share (L22 - M12), which the ideal ground of SPEF does not carry.

neumann() is an independent numeric evaluation of the same quantity: the Neumann double
integral over the bar with uniform current, reduced to a 2-D integral of the closed-form
mutual inductance of two parallel filaments.
"""
import math

from scipy import integrate

# The pre-2019 exact value; the CODATA value since the SI redefinition is within 1e-9 of it.
MU0 = 4e-7 * math.pi   # H/m


def partial_self(length, width, thickness):
    """Partial self-inductance (H) of a bar, Grover's closed form."""
    s = width + thickness
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / s) + 0.5 + 0.2235 * s / length)


def per_metre(length, width, thickness):
    """The whole run's partial self-inductance per unit length (H/m)."""
    return partial_self(length, width, thickness) / length


def _filaments(length, d):
    """Mutual inductance of two parallel filaments of the same length, side by side at
    distance d, divided by mu0 l / 2 pi."""
    # sqrt(l^2 + d^2) - d written as l^2 / (sqrt(l^2 + d^2) + d): no cancellation when d >> l.
    r = d / length
    return math.asinh(1 / r) - 1 / (math.hypot(1, r) + r)


def neumann(length, width, thickness):
    """Partial self-inductance (H) of a bar with uniform current, by numeric integration.

    The mean of the filament mutual inductance over pairs of cross-section points depends
    only on their offsets (u, v), whose densities on [0, w] x [0, t] are 2(w-u)/w^2 and
    2(t-v)/t^2; in units of w and t the weight is 4 (1-x)(1-y) on the unit square.  The
    filaments' log singularity sits at the origin only, where quad's endpoint extrapolation
    copes with it."""
    def inner(x):
        return integrate.quad(
            lambda y: (1 - y) * _filaments(length, math.hypot(width * x, thickness * y)),
            0, 1, epsabs=0, epsrel=1e-12, limit=200)[0]

    outer = integrate.quad(lambda x: (1 - x) * inner(x), 0, 1, epsabs=0, epsrel=1e-11,
                           limit=200)[0]
    return MU0 * length / (2 * math.pi) * 4 * outer
