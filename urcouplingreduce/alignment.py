"""Worst-case aggressor alignment: a search over aggressor skews, limited by a count of runs.

A delay point is one skew an aggressor: its driver pin's 50% crossing minus the quiet victim
driver pin's 50% crossing on the same edge.  A glitch point (victim still) has only relative
skews: each aggressor's crossing minus the first aggressor's.

The searches are generators, measurement apart: they yield a list of points (tuples of
skews, seconds) and receive the list of objective values, None where the point is a
functional failure (no delay there).  They maximise; a caller that wants the smallest delay
hands in -delay.  No randomness: the same values give the same points.

  1. common skew: skew 0 (measured already), a grid over the window, then refinement about
     the best valid point to `coarse`: beside a failure, bisection towards it (a cliff: the
     worst delay sits at the edge of the failing range); between two valid points, the
     vertex of the parabola through the three (where it cannot be trusted, the apex of a V
     through them, or a golden-section step), until its predicted gain is below `tol` on a
     bracket of TRUST_BRACKET resolutions;
  2. one probe an aggressor, `step` from the best common skew, towards the failing side
     where there is one: an aggressor alone pushes less than all at once and may go on
     past the common cliff (on spine_rc the weaker one, 240 ps past it, adds 30 ps);
  3. the aggressors whose probe gained more than refining the common skew still may (at
     a cliff, the chord slope carried on to the failing point), the largest gain first,
     each alone along its own
     skew with what is left of the budget: geometric steps outwards while the best is the
     outermost point, then the same refinement to `resolution`;
  4. where no probe gained, the rest of the budget refines the common skew to
     `resolution`.
Every skew stays in the window.
"""
import math
from dataclasses import dataclass, field

from . import gates


class AlignmentError(ValueError):
    pass


@dataclass(frozen=True)
class Search:
    budget: int = 16          # transient runs a (case, edge, direction) and a glitch kind
    grid: int = 6             # common-skew grid points besides skew 0
    step: float = 40e-12      # an aggressor's probe from the best common skew
    coarse: float = 16e-12    # the common skew's resolution before the probes
    resolution: float = gates.WORST_SKEW.abs   # a cliff is bisected down to this gap
    delay_tol: float = 0.05e-12   # parabolic refinement stops below this predicted gain
    glitch_tol: float = 0.05e-3

    def __post_init__(self):
        if self.budget < 1 or self.grid < 2 or self.step <= 0 or self.resolution <= 0 \
                or self.coarse < self.resolution:
            raise AlignmentError(f"search settings out of range: {self}")


@dataclass
class Found:
    """A search's outcome: the best valid point and every point measured, in order."""
    points: list = field(default_factory=list)     # [(skews tuple, value or None)]
    phase: list = field(default_factory=list)      # 'common' / 'aggressor k' each point
    tol: float = 0.0          # a gain the search does not resolve

    @property
    def runs(self):
        return len(self.points)

    @property
    def best(self):
        """The best valid point: a later point replaces it only by beating it by more than
        `tol`; a smaller gain would move the worst skew along a direction the objective
        hardly feels (an aggressor that barely couples), and differently on two nets whose
        values differ by less than that."""
        xb = vb = None
        for x, v in self.points:
            if v is not None and (vb is None or v > vb + self.tol):
                xb, vb = x, v
        return xb, vb

    def common(self):
        """(skew, value) of the common-skew points, sorted by skew."""
        return sorted(((x[0], v) for (x, v), p in zip(self.points, self.phase)
                       if p == "common"), key=lambda xv: xv[0])


# The parabola's prediction is trusted to stop the search only once the bracket about the
# best point is this many resolutions wide: a cusp (a V-shaped minimum, a narrow failing
# band between two grid points) fools a parabola through far-apart points.
TRUST_BRACKET = 8
GOLDEN = 0.381966


def _next(seen, lo, hi, res, tol):
    """The next point of a 1-D maximisation, or None when done: bisection towards a failure
    beside the best point, geometric steps outwards from a best point at the edge of what
    is measured, else the parabola's vertex through the best point and its neighbours, or,
    where the parabola cannot be trusted, the apex of a V through them or a golden-section
    step into the wider side."""
    valid = {x: f for x, f in seen.items() if f is not None}
    if not valid:
        return None
    b = max(valid, key=lambda x: (valid[x], -abs(x)))
    xs = sorted(seen)
    i = xs.index(b)
    left = xs[i - 1] if i > 0 else None
    right = xs[i + 1] if i + 1 < len(xs) else None
    # a failure beside the best point: bisect towards it
    cliffs = [nb for nb in (left, right) if nb is not None and seen[nb] is None]
    for nb in cliffs:
        if abs(nb - b) > res:
            return (nb + b) / 2
    if cliffs:
        return None
    # best is the outermost point: step outwards, twice the last gap, inside the window
    if left is None or right is None:
        nb = right if left is None else left
        edge = lo if left is None else hi
        if nb is None or abs(edge - b) <= res:
            return None
        x = b + 2 * (b - nb)
        return max(lo, x) if left is None else min(hi, x)
    gl, gr = b - left, right - b
    if max(gl, gr) <= res:
        return None
    fl, fb, fr = seen[left], seen[b], seen[right]
    a = ((fr - fb) / gr - (fb - fl) / gl) / (right - left)   # the parabola's curvature
    v = gain = None
    if a < 0:
        v = _vertex(left, b, right, fl, fb, fr)
        gain = -a * (v - b) ** 2
        if gain < tol and right - left <= TRUST_BRACKET * res:
            return None
    if v is None or gain < tol or abs(v - b) < 0.1 * max(gl, gr):
        # the apex of a V through the three points (a cusp: two aggressors' pushes
        # meeting) where the parabola leans the same way but too timidly to trust
        x = _apex(left, b, right, fl, fb, fr)
        if x is None or v is None or (x - b) * (v - b) <= 0 or abs(x - b) < res / 2 \
                or any(abs(x - y) < res / 4 for y in seen):
            # else golden section into the wider side; sides as wide as each other within
            # the resolution (a grid's) by the better neighbour, not by the rounding of the
            # gaps: two nets that differ by a float's last digits must take the same path
            right_wider = gr - gl > res / 4 or (abs(gr - gl) <= res / 4 and fr >= fl)
            x = b + GOLDEN * gr if right_wider else b - GOLDEN * gl
    else:
        x = v if abs(v - b) >= res / 2 else b + (res / 2 if v > b else -res / 2)
    if any(abs(x - y) < res / 4 for y in seen) or not left < x < right:
        return None
    return x


def _apex(l, b, r, fl, fb, fr):
    """Abscissa of the apex of a V with the same slope each side through three points (b
    the best), or None: the apex lies on the side whose chord is the shallower, at the
    steeper chord's slope."""
    sl, sr = (fb - fl) / (b - l), (fb - fr) / (r - b)
    if sl <= 0 or sr <= 0:
        return None
    if sl < sr:
        return (l + b) / 2 + (fb - fl) / (2 * sr)
    return (b + r) / 2 - (fb - fr) / (2 * sl)


def _vertex(l, b, r, fl, fb, fr):
    """Abscissa of the parabola's vertex through three points."""
    p = (b - l) * (fb - fr)
    q = (b - r) * (fb - fl)
    return b - 0.5 * ((b - l) * p - (b - r) * q) / (p - q)


def spaced(lo, hi, n):
    """n points evenly over [lo, hi], both ends included."""
    return [lo + (hi - lo) * k / (n - 1) for k in range(n)] if n > 1 else [(lo + hi) / 2]


def line(lo, hi, grid, budget, res, tol, known=()):
    """Generator: maximise f(x) on [lo, hi] with at most `budget` new points, the `grid`
    first; `known` are (x, f) measured already.  Returns {x: f}."""
    seen = dict(known)
    used = 0
    grid = [x for x in grid if all(abs(x - k) > res for k in seen)][:budget]
    if grid:
        vals = yield grid
        seen.update(zip(grid, vals))
        used += len(grid)
    while used < budget:
        x = _next(seen, lo, hi, res, tol)
        if x is None:
            break
        (v,) = yield [x]
        seen[x] = v
        used += 1
    return seen


def _along(found, gen, to_point, phase):
    """Drive a 1-D search `gen` through points to_point(x), recording them in `found`."""
    try:
        xs = next(gen)
        while True:
            pts = [to_point(x) for x in xs]
            vals = yield pts
            found.points += list(zip(pts, vals))
            found.phase += [phase] * len(pts)
            xs = gen.send(vals)
    except StopIteration as stop:
        return stop.value


def _moved(base, k, offset):
    """`base` with aggressor k's skew moved by `offset`."""
    return tuple(x + (offset if j == k else 0.0) for j, x in enumerate(base))


def delay_search(n_aggs, window, start, settings):
    """Generator over skew tuples: the common skew on `window` (lo, hi) to `coarse`, one
    probe an aggressor, the aggressors whose probe gained pursued (the largest gain first),
    and what is left of the budget on the common skew to `resolution` where none gained.
    `start`: the value at skew 0, measured already (it counts against the budget).  Returns
    a Found."""
    s = settings
    tol = s.delay_tol
    lo, hi = window
    if not lo < 0 < hi:
        raise AlignmentError(f"skew window [{lo:.4g}, {hi:.4g}] s does not hold skew 0")
    found = Found([((0.0,) * n_aggs, start)], ["common"], tol)
    common_budget = s.budget - 1 - n_aggs
    if common_budget < s.grid:
        raise AlignmentError(f"budget {s.budget} leaves {common_budget} common points for a "
                             f"grid of {s.grid} and {n_aggs} aggressor probes")

    def common(x):
        return (x,) * n_aggs

    def left():
        return s.budget - found.runs

    seen = yield from _along(found, line(lo, hi, spaced(lo, hi, s.grid), common_budget,
                                         s.coarse, tol, [(0.0, start)]), common, "common")
    base, vb = found.best
    if base is None:
        return found
    sign, potential = _cliff(seen, base[0])
    probe = sign * s.step
    probes = []
    for k in range(n_aggs):
        if not lo < base[k] + probe < hi:       # every skew stays in the window
            continue
        got = yield from _along(found, line(lo - base[k], hi - base[k], [probe], 1,
                                            s.resolution, tol, [(0.0, vb)]),
                                lambda o, k=k: _moved(base, k, o), f"aggressor {k + 1}")
        v = got.get(probe)
        if v is not None and v > vb + max(tol, potential):
            probes.append((-(v - vb), k, got))
    for n, (_, k, got) in enumerate(sorted(probes)):
        if left() <= 0:
            break
        if n == 0:          # from the common best, its probe known
            origin, known, grid = base, list(got.items()), []
        else:               # from where the last one left the best: probe again
            origin, vo = found.best
            known, grid = [(0.0, vo)], [probe] if lo < origin[k] + probe < hi else []
        yield from _along(found, line(lo - origin[k], hi - origin[k], grid, left(),
                                      s.resolution, tol, known),
                          lambda o, k=k, origin=origin: _moved(origin, k, o),
                          f"aggressor {k + 1}")
    if not probes and left() > 0:
        yield from _along(found, line(lo, hi, [], left(), s.resolution, tol,
                                      list(seen.items())), common, "common")
    return found


def _cliff(seen, b):
    """About the best common skew b: the side to probe (towards a failing neighbour, else
    later) and what refining the common skew may still gain there (the chord from the
    valid neighbour carried on to the failing one; 0 with no failing neighbour, infinite
    with no valid one)."""
    xs = sorted(seen)
    i = xs.index(b)
    nbs = [xs[j] for j in (i - 1, i + 1) if 0 <= j < len(xs)]
    fail = [x for x in nbs if seen[x] is None]
    valid = [x for x in nbs if seen[x] is not None]
    if not fail:
        return 1.0, 0.0
    sign = 1.0 if fail[-1] > b else -1.0
    if not valid:
        return sign, math.inf
    slope = (seen[b] - seen[valid[0]]) / abs(b - valid[0])
    return sign, max(0.0, slope) * abs(fail[-1] - b)


def glitch_search(n_aggs, half_width, start, settings):
    """Generator over relative skew tuples (first aggressor at 0): each later aggressor in
    turn over [-half_width, half_width], the budget shared.  Returns a Found."""
    s = settings
    found = Found([((0.0,) * n_aggs, start)], ["common"], s.glitch_tol)
    if n_aggs < 2:
        return found
    left = s.budget - 1
    for k in range(1, n_aggs):
        share = left // (n_aggs - k)
        left -= share
        base, v0 = found.best
        yield from _along(found, line(-half_width, half_width,
                                      spaced(-half_width, half_width, min(s.grid + 1, share)),
                                      share, s.resolution, s.glitch_tol, [(0.0, v0)]),
                          lambda o, base=base, k=k: _moved(base, k, o), f"aggressor {k + 1}")
    return found


def grid_search(points):
    """Generator: every point at once (a sweep).  Returns a Found."""
    found = Found()
    if points:
        vals = yield list(points)
        found.points = list(zip(points, vals))
        found.phase = ["common"] * len(points)
    return found


def short_of_grid(search_value, grid_value, what=""):
    """How much the best point of a grid beats the search (objective values, maximised);
    more than gates.SEARCH_VS_GRID is a GateError.  One-sided: a search better than the
    grid passes."""
    short = grid_value - search_value
    if not short <= gates.SEARCH_VS_GRID.abs:
        raise gates.GateError(f"{gates.SEARCH_VS_GRID.name}{' ' + what if what else ''}: the "
                              f"grid's best beats the search by {short:.3g} > "
                              f"{gates.SEARCH_VS_GRID.abs:.3g}")
    return short


def plan(settings):
    """The searches of one net: plan(n_aggs, windows {edge: (lo, hi)}, starts {key: value
    at skew 0}, glitch half width) -> {(direction, edge) | (glitch kind,): generator}."""
    def make(n_aggs, windows, starts, half_width):
        out = {}
        for key, start in starts.items():
            if len(key) == 2:
                out[key] = delay_search(n_aggs, windows[key[1]], start, settings)
            else:
                out[key] = glitch_search(n_aggs, half_width, start, settings)
        return out
    return make


def steps(lo, hi, h):
    """Multiples of h within [lo, hi] (skew 0 among them when the window holds it)."""
    return [k * h for k in range(math.ceil(lo / h - 1e-9), math.floor(hi / h + 1e-9) + 1)]


def grid_plan(step, glitch_step=None):
    """A sweep instead of a search: every common skew at `step` over each edge's window and,
    with `glitch_step`, every relative skew of the second aggressor (2-aggressor nets)."""
    def make(n_aggs, windows, starts, half_width):
        out = {}
        for key in starts:
            if len(key) == 2:
                out[key] = grid_search([(x,) * n_aggs for x in steps(*windows[key[1]], step)])
            elif glitch_step and n_aggs == 2:
                out[key] = grid_search([(0.0, x) for x in steps(-half_width, half_width,
                                                                glitch_step)])
        return out
    return make


def failure_ranges(common, reasons=None):
    """Contiguous failing stretches of a common-skew scan [(skew, value or None)] sorted by
    skew: [(first failing skew, last failing skew, last valid skew before or None, first
    valid skew after or None)]."""
    out, run = [], None
    for i, (x, v) in enumerate(common):
        if v is None:
            if run is None:
                run = [x, x, common[i - 1][0] if i > 0 else None, None]
            run[1] = x
        elif run is not None:
            run[3] = x
            out.append(tuple(run))
            run = None
    if run is not None:
        out.append(tuple(run))
    return out


def lockstep(searches):
    """Generator running several searches side by side: yields {key: points}, receives
    {key: values}; returns {key: Found}.  A search that is done drops out."""
    out, pending = {}, {}
    for key, g in searches.items():
        try:
            pending[key] = (g, next(g))
        except StopIteration as stop:
            out[key] = stop.value
    while pending:
        vals = yield {k: pts for k, (g, pts) in pending.items()}
        nxt = {}
        for k, (g, pts) in pending.items():
            try:
                nxt[k] = (g, g.send(vals[k]))
            except StopIteration as stop:
                out[k] = stop.value
        pending = nxt
    return out
