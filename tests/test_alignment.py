"""The alignment search on made-up objectives, apart from any simulator: its run budget,
its resolution at a cliff, its stopping rule, failure ranges, and the gates it is judged
by.  The searches on the kit's nets are in tests/test_pipeline.py."""
import pytest

from urcouplingreduce import alignment, gates
from urcouplingreduce.alignment import AlignmentError, Search

PS = 1e-12
WINDOW = (-800 * PS, 350 * PS)


def drive(gen, f):
    """Run a search generator against f(point) -> value or None; returns (Found, asks)."""
    asks = []
    try:
        pts = next(gen)
        while True:
            asks.append(list(pts))
            pts = gen.send([f(p) for p in pts])
    except StopIteration as stop:
        return stop.value, asks


def smooth(p):                     # a smooth maximum at a common skew of +137 ps
    x = sum(p) / len(p)
    return 500 * PS - (x - 137 * PS) ** 2 / (100 * PS)


def cliff(p):                      # rising to a failure edge at +66 ps
    return None if max(p) > 66 * PS else 500 * PS + 2 * max(p)


# A resolution no bisection reaches: the budget alone stops the search at a cliff.
ENDLESS = dict(resolution=1e-21)


@pytest.mark.parametrize("n_aggs", [2, 3])
@pytest.mark.parametrize("f, settings", [(smooth, {}), (cliff, {}), (cliff, ENDLESS)],
                         ids=["smooth", "cliff", "endless"])
def test_delay_search_keeps_its_budget(f, settings, n_aggs):
    """At most Search.budget points an edge, skew 0 (measured before) among them; the
    budget is reached, not passed, where the objective never lets the search stop."""
    s = Search(**settings)
    found, asks = drive(alignment.delay_search(n_aggs, WINDOW, f((0.0,) * n_aggs), s), f)
    assert found.runs <= s.budget
    assert found.runs == 1 + sum(len(a) for a in asks)
    if settings:
        assert found.runs == s.budget


@pytest.mark.parametrize("budget", [12, 16, 17])
def test_budget_is_a_count(budget):
    s = Search(budget=budget, **ENDLESS)
    found, _ = drive(alignment.delay_search(2, WINDOW, cliff((0, 0)), s), cliff)
    assert found.runs == budget           # not budget + 1, not budget - 1


def test_budget_too_small_for_the_grid_is_refused():
    """Skew 0, the grid and one probe an aggressor must fit: one fewer is refused."""
    least = 1 + Search().grid + 2
    with pytest.raises(AlignmentError, match="budget"):
        drive(alignment.delay_search(2, WINDOW, 0.0, Search(budget=least - 1)), smooth)
    found, _ = drive(alignment.delay_search(2, WINDOW, smooth((0, 0)), Search(budget=least)),
                     smooth)
    assert found.runs <= least


@pytest.mark.parametrize("bad", [dict(budget=0), dict(grid=1), dict(step=0.0),
                                 dict(coarse=1e-12),
                                 dict(resolution=-1e-12)])
def test_search_settings_out_of_range(bad):
    with pytest.raises(AlignmentError):
        Search(**bad)


def test_window_must_hold_skew_zero():
    for window in ((10 * PS, 300 * PS), (-300 * PS, -10 * PS)):
        with pytest.raises(AlignmentError, match="does not hold skew 0"):
            drive(alignment.delay_search(2, window, 0.0, Search()), smooth)


def test_smooth_maximum_found():
    found, _ = drive(alignment.delay_search(2, WINDOW, smooth((0, 0)), Search()), smooth)
    x, v = found.best
    assert abs(v - 500 * PS) < Search().delay_tol + 0.01 * PS
    assert all(abs(s - 137 * PS) < 5 * PS for s in x)


@pytest.mark.parametrize("edge_ps", [66.0, -17.3, 201.9])
def test_cliff_bisected_to_the_resolution(edge_ps):
    """The best valid point lies within the resolution of the failure edge, on its valid
    side; the failing neighbour found is past the edge."""
    def f(p):
        return None if p[0] > edge_ps * PS else 500 * PS + 2 * p[0]
    s = Search()
    found, _ = drive(alignment.delay_search(1, WINDOW, f((0.0,)), s), f)
    x, _ = found.best
    assert edge_ps * PS - s.resolution <= x[0] <= edge_ps * PS
    fails = [p[0] for p, v in found.points if v is None]
    assert min(fails) - x[0] <= s.resolution


def test_resolution_is_the_stop_on_either_side():
    """A coarser resolution stops the bisection sooner: the gap to the failing point stays
    within the setting and above half of it (the last halving)."""
    for res in (2 * PS, 8 * PS):
        s = Search(resolution=res)
        found, _ = drive(alignment.delay_search(1, WINDOW, cliff((0.0,)), s), cliff)
        common = found.common()
        best = max(x for x, v in common if v is not None and v == max(
            u for _, u in common if u is not None))
        gap = min(x for x, v in common if v is None) - best
        assert res / 2 < gap <= res, (res, gap)


def test_tolerance_stops_parabolic_refinement():
    """On a smooth maximum the common skew stops once the parabola predicts less than the
    tolerance on a bracket it trusts, leaving points to the aggressors; a tolerance no
    prediction gets under spends the whole budget on the common skew."""
    s = Search()
    found, _ = drive(alignment.delay_search(1, WINDOW, smooth((0.0,)), s), smooth)
    common = found.common()
    assert len(common) < s.budget
    best = max(v for _, v in common)
    assert 500 * PS - best <= s.delay_tol
    xs = sorted(x for x, _ in common)
    i = xs.index(next(x for x, v in common if v == best))
    assert xs[i + 1] - xs[i - 1] <= alignment.TRUST_BRACKET * s.resolution
    never, _ = drive(alignment.delay_search(1, WINDOW, smooth((0.0,)), Search(delay_tol=0.0)),
                     smooth)
    assert len(never.common()) > len(common)


@pytest.mark.parametrize("shape", ["cusp", "band"])
def test_cusp_and_narrow_failing_band(shape):
    """Where a parabola through grid points misleads (a V-shaped optimum; a narrow failing
    band between two grid points, the worst at its edge), golden-section steps still reach
    the worst within 0.5 ps."""
    if shape == "cusp":
        def f(p):
            return -(245 * PS + 0.7 * abs(p[0] + 304 * PS))
        window, worst = (-690 * PS, 305 * PS), -245 * PS
    else:
        def f(p):
            x = p[0]
            if 72 * PS < x < 180 * PS:
                return None
            return 672 * PS - 0.8 * abs(x - 72 * PS) if x <= 72 * PS else 400 * PS
        window, worst = (-814 * PS, 233 * PS), 672 * PS
    found, _ = drive(alignment.delay_search(3, window, f((0, 0, 0)), Search()),
                     lambda p: f((sum(p) / 3,)))
    assert worst - found.best[1] <= 0.5 * PS


def test_search_is_deterministic():
    a, asks_a = drive(alignment.delay_search(3, WINDOW, cliff((0, 0, 0)), Search()), cliff)
    b, asks_b = drive(alignment.delay_search(3, WINDOW, cliff((0, 0, 0)), Search()), cliff)
    assert asks_a == asks_b and a.points == b.points


def test_per_aggressor_phase_moves_one_aggressor():
    """After the common skew, each later aggressor alone: points differ from the common best
    in that aggressor's skew only."""
    def f(p):                        # the second aggressor is best 60 ps later
        return 500 * PS - (p[0] - 50 * PS) ** 2 / (100 * PS) - (p[1] - 110 * PS) ** 2 / (
            100 * PS)
    found, _ = drive(alignment.delay_search(2, WINDOW, f((0, 0)), Search()), f)
    x, v = found.best
    assert x[1] - x[0] > 5 * PS
    first = [p for (p, _), ph in zip(found.points, found.phase) if ph == "aggressor 2"]
    assert first and len({p[0] for p in first}) == 1


@pytest.mark.parametrize("gain, moves", [(0.049 * PS, False), (0.051 * PS, True),
                                         (-0.051 * PS, False)])
def test_best_moves_only_for_a_gain_over_the_tolerance(gain, moves):
    """A later point replaces the best only by beating it by more than the search's
    tolerance (0.05 ps): an aggressor that barely couples keeps its skew."""
    tol = Search().delay_tol
    assert tol == 0.05 * PS
    found = alignment.Found([((0.0, 0.0), 400 * PS), ((0.0, 10 * PS), 400 * PS + gain)],
                            ["common", "aggressor 2"], tol)
    assert found.best[0] == ((0.0, 10 * PS) if moves else (0.0, 0.0))


def test_flat_aggressor_keeps_the_common_skew():
    """The second aggressor's skew moves the objective by 0.01 ps per 10 ps: the worst stays
    on the common skew."""
    def f(p):
        return 500 * PS - (p[0] - 50 * PS) ** 2 / (100 * PS) + 1e-3 * p[1]
    found, _ = drive(alignment.delay_search(2, WINDOW, f((0, 0)), Search()), f)
    x, _ = found.best
    assert x[0] == x[1]


def test_glitch_search_budget_and_relative_skews():
    def g(p):
        return 0.6 - ((p[1] - 40 * PS) / (300 * PS)) ** 2 - ((p[2] + 70 * PS) / (300 * PS)) ** 2
    s = Search()
    found, _ = drive(alignment.glitch_search(3, 300 * PS, g((0, 0, 0)), s), g)
    assert found.runs <= s.budget
    assert all(p[0] == 0.0 for p, _ in found.points)      # the first aggressor is the origin
    x, v = found.best
    assert abs(x[1] - 40 * PS) < 10 * PS and abs(x[2] + 70 * PS) < 10 * PS


def test_no_valid_point_has_no_best():
    found, _ = drive(alignment.delay_search(2, WINDOW, None, Search()), lambda p: None)
    assert found.best == (None, None)


def test_failure_ranges():
    common = [(-3, None), (-2, None), (-1, 1.0), (0, 2.0), (1, None), (2, 1.0), (3, None)]
    assert alignment.failure_ranges(common) == [(-3, -2, None, -1), (1, 1, 0, 2),
                                                (3, 3, 2, None)]
    assert alignment.failure_ranges([(0, 1.0)]) == []


def test_lockstep_runs_searches_side_by_side():
    gens = {"a": alignment.grid_search([(1,), (2,)]), "b": alignment.grid_search([(5,)])}
    steps = alignment.lockstep(gens)
    asked = next(steps)
    assert asked == {"a": [(1,), (2,)], "b": [(5,)]}
    with pytest.raises(StopIteration) as stop:
        steps.send({"a": [1.0, 3.0], "b": [None]})
    out = stop.value.value
    assert out["a"].best == ((2,), 3.0) and out["b"].best == (None, None)


@pytest.mark.parametrize("short, ok", [(0.999 * PS, True), (1.001 * PS, False),
                                       (-50 * PS, True)])
def test_search_against_grid_gate_is_one_sided(short, ok):
    """The grid's best may beat the search by at most 1 ps; a search better than the grid
    by any amount passes."""
    if ok:
        assert alignment.short_of_grid(500 * PS, 500 * PS + short) == pytest.approx(short)
    else:
        with pytest.raises(gates.GateError):
            alignment.short_of_grid(500 * PS, 500 * PS + short)


@pytest.mark.parametrize("sign", [1, -1], ids=["over", "under"])
def test_worst_skew_gate_edges(sign):
    g = gates.WORST_SKEW
    g.check(40 * PS + sign * 0.999 * g.abs, 40 * PS)
    with pytest.raises(gates.GateError):
        g.check(40 * PS + sign * 1.001 * g.abs, 40 * PS)
    assert g.rel == 0.0


@pytest.mark.parametrize("noise", [-1e-22, 0.0, 1e-22])
@pytest.mark.parametrize("better", ["left", "right"])
def test_golden_step_on_equal_gaps_follows_the_better_neighbour(noise, better):
    """Gaps equal within the resolution (a grid's) send the golden step towards the better
    neighbour whatever the rounding of the gaps: a model and its net agreeing to a float's
    last digits must take the same path."""
    res, tol = Search().resolution, Search().delay_tol
    fl, fr = (-1.0, -1.000001) if better == "left" else (-1.000001, -1.0)
    # nearly symmetric: the parabola's vertex and the V's apex both sit on the best point,
    # so a golden-section step
    seen = {-100 * PS: fl * PS, 0.0: 0.0, 100 * PS + noise: fr * PS}
    x = alignment._next(seen, -200 * PS, 200 * PS, res, tol)
    assert abs(abs(x) - alignment.GOLDEN * 100 * PS) < 1e-15
    assert (x > 0) == (better == "right"), x


def test_apex_of_a_v_is_found_in_one_step():
    """A V-shaped optimum (slope 0.7 each side) between three grid points: the next point is
    its apex, where a parabola through them falls short."""
    def f(x):
        return -0.7 * abs(x + 304 * PS)
    xs = (-491 * PS, -292 * PS, -93 * PS)
    x = alignment._next({x: f(x) for x in xs}, -690 * PS, 305 * PS, Search().resolution,
                        Search().delay_tol)
    assert abs(x + 304 * PS) < 1e-3 * PS


def staggered(p, slope=0.1):
    """The second aggressor sets a cliff at +66 ps, adding `slope` ps a ps up to it; the
    first, weaker, adds 0.15 ps a ps up to its own cliff at +300 ps (spine_rc's
    opposite-direction rise, in shape)."""
    if p[1] > 66 * PS or p[0] > 300 * PS:
        return None
    return 500 * PS + slope * p[1] + 0.15 * p[0]


def test_weaker_aggressor_goes_past_the_common_cliff():
    """The first aggressor's probe gains more than the common cliff's chord promises, so
    it is pursued alone past the common cliff: well beyond every common skew, short of the
    staggered worst by what the budget leaves (the benchmark measures it on spine_rc); the
    second's probe fails at once."""
    found, _ = drive(alignment.delay_search(2, (-900 * PS, 400 * PS), staggered((0, 0)),
                                            Search()), staggered)
    x, v = found.best
    assert v - staggered((66 * PS, 66 * PS)) > 20 * PS, (x, v)
    assert staggered((300 * PS, 66 * PS)) - v < 10 * PS, (x, v)
    assert found.runs <= Search().budget
    assert "aggressor 1" in found.phase and x[0] > 200 * PS


def test_steep_common_cliff_is_refined_before_an_aggressor_alone():
    """Where the chord to the common cliff promises more than an aggressor's probe gained
    (common slope 2.15 ps a ps, the probe 6 ps), the rest of the budget goes to the
    common cliff."""
    def f(p):
        return staggered(p, slope=2.0)
    found, _ = drive(alignment.delay_search(2, (-900 * PS, 400 * PS), f((0, 0)), Search()),
                     f)
    x, v = found.best
    assert x[0] == x[1] and 66 * PS - x[0] <= Search().resolution


def test_every_skew_stays_in_the_window():
    lo, hi = -900 * PS, 150 * PS
    found, _ = drive(alignment.delay_search(2, (lo, hi), staggered((0, 0)), Search()),
                     staggered)
    assert all(lo <= s <= hi for x, _ in found.points for s in x)


def test_no_probe_gains_the_common_skew_gets_the_rest():
    """Where every aggressor alone fails past the common cliff, the rest of the budget
    bisects the common cliff to the resolution."""
    found, _ = drive(alignment.delay_search(2, WINDOW, cliff((0, 0)), Search()), cliff)
    x, v = found.best
    assert x[0] == x[1] and 66 * PS - x[0] <= Search().resolution
