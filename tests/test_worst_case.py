"""Worst-case aggressor alignment on the searched sample of cases (conftest.SEARCHED): the
run budget, the model's worst against the net's, the search against a coarse skew grid,
functional failures kept apart from delays, and functional glitches named."""
import copy
import json
import math

import pytest

from conftest import SEARCHED
from urcouplingreduce import alignment, cases, flow, ngspice, playback, report

BUDGET = alignment.Search().budget
KEYS = [(e, d) for e in flow.EDGES for d in playback.DIRECTIONS]
# The coarse grid CI sweeps (the benchmark, scripts/alignment_sweep.py, sweeps densely).
GRID_CASE, GRID_STEP = "q2_gate_m2_60", 20e-12


def test_sample_covers_receivers_and_aggressor_counts():
    c = [cases.get(n) for n in SEARCHED]
    assert {x.receiver.pin for x in c} == {x.receiver.pin for x in cases.CASES.values()}
    assert {len(x.aggressors) for x in c} == {2, 3}


@pytest.mark.parametrize("which", ["full", "model"])
@pytest.mark.parametrize("case", SEARCHED)
def test_search_keeps_its_run_budget(figs, case, which):
    """At most BUDGET transient runs carry the points of each (case, edge, direction) (a run
    carries one rise and one fall point), and at most BUDGET each glitch kind."""
    w = figs(case, which)["worst"]
    for e, d in KEYS:
        pts = w[e][d]["points"]
        assert 1 <= w[e][d]["evaluated"] == len(pts) <= BUDGET, (e, d)
        assert len({p.get("run", "skew 0") for p in pts}) == len(pts)
    for g in playback.GLITCHES:
        assert 1 <= w[g]["evaluated"] <= w[g]["runs"] <= BUDGET


@pytest.mark.parametrize("case", SEARCHED)
def test_worst_model_against_net(figs, at_model, case):
    """The reduced model finds the net's worst case: its worst figures against the full
    net played at its skews, and against the full net's own worst; skews within the
    search's resolution."""
    rows = flow.worst_compare(figs(case, "model"), figs(case, "full"), at_model(case))
    misses = [f"{name}: {m:.6g} vs {r:.6g} (bound {b:.3g})"
              for name, m, r, err, b, good, gate in rows if not good]
    assert not misses, misses
    assert len(rows) == len(KEYS) * 6 + len(playback.GLITCHES) * 4


@pytest.mark.parametrize("which", ["full", "model"])
@pytest.mark.parametrize("case", SEARCHED)
def test_failures_are_not_delays(figs, case, which):
    """A functional failure carries no delay; the worst point is never one, and it is at
    least as bad as skew 0 wherever skew 0 is a delay."""
    f = figs(case, which)
    for e, d in KEYS:
        w = f["worst"][e][d]
        assert w["failure"] is None
        for p in w["points"]:
            assert ("delay" in p) == (p["failure"] is None)
        zero = w["points"][0]
        assert zero["skews"] == (0.0,) * len(zero["skews"])
        if zero["failure"] is None:
            worse = w["delay"] - zero["delay"]
            assert (worse >= 0) if d == "opposite" else (worse <= 0), (e, d)
    for g in playback.GLITCHES:
        assert abs(f["worst"][g]["peak"]) >= abs(f[g]["peak"])


@pytest.mark.parametrize("case", SEARCHED)
def test_worst_signs(figs, case):
    w = figs(case, "full")["worst"]
    for e in flow.EDGES:
        assert w[e]["opposite"]["delta"] > 0 and w[e]["same"]["delta"] < 0
    assert w["glitch_low"]["peak"] > 0 > w["glitch_high"]["peak"]


def test_spine_failures_are_named(figs):
    """The spine's aggressors pull the flop's CLK pin back across 50% when they switch late
    against it, and alone drive it across when they switch early with it: both are listed
    as failing ranges, next to the worst point.  Opposite: inv_4 stays at the last valid
    common skew before the failing range (a cliff, found to the search's coarse
    resolution), buf_8 alone goes on past it."""
    w = figs("spine_rc", "full")["worst"]
    for e in flow.EDGES:
        opp, same = w[e]["opposite"], w[e]["same"]
        assert any("more than once" in k or "times" in k for k in opp["failure_kinds"])
        f = opp["failures"][0]
        assert f["first"] - f["valid_before"] <= alignment.Search().coarse
        buf_8, inv_4 = opp["skews"]
        assert inv_4 == f["valid_before"] and buf_8 > f["first"] + 100e-12
        assert same["failures"] and any("alone" in k for k in same["failure_kinds"])


def test_functional_glitches_named(figs):
    s = report.worst_alignment("spine_rc", figs("spine_rc", "full"))
    for g in playback.GLITCHES:
        x = s["glitch"][g]
        assert x["functional"] and x["pin_function"] == "clock" and "clock edge" in x["effect"]
    quiet = report.worst_alignment("q2_gate_m2_60", figs("q2_gate_m2_60", "full"))
    for g in playback.GLITCHES:
        assert not quiet["glitch"][g]["functional"] and quiet["glitch"][g]["effect"] is None


@pytest.fixture(scope="module")
def grid(tmp_path_factory):
    """The full net of GRID_CASE swept on a common-skew grid (and the glitch's relative skew)
    every GRID_STEP over the search's own windows."""
    root = tmp_path_factory.mktemp("grid")
    sub = flow.reference(GRID_CASE, root / "full")
    (out,) = ngspice.run_rounds([flow.playing(GRID_CASE, sub, root / "play",
                                              search=alignment.grid_plan(GRID_STEP,
                                                                         GRID_STEP))])
    if isinstance(out, Exception):
        raise out
    return out


@pytest.mark.parametrize("key", KEYS + [(g,) for g in playback.GLITCHES],
                         ids=lambda k: " ".join(k))
def test_search_not_worse_than_a_coarse_grid(figs, grid, key):
    """The search's worst is at most 1 ps (gates.SEARCH_VS_GRID) short of the grid's best
    point; a glitch's peak at most 1 mV (the glitch floor)."""
    mine = figs(GRID_CASE, "full")
    assert grid["search"]["window"] == mine["search"]["window"]
    if len(key) == 2:
        e, d = key
        sign = 1 if d == "opposite" else -1
        g = grid["worst"][e][d]
        assert g["evaluated"] >= 5
        alignment.short_of_grid(sign * mine["worst"][e][d]["delay"], sign * g["delay"],
                                f"{GRID_CASE} {e} {d}")
    else:
        (g,) = key
        short = abs(grid["worst"][g]["peak"]) - abs(mine["worst"][g]["peak"])
        assert short <= playback.GLITCH_FLOOR, short


def test_alignment_summary_is_si_json_and_table_rows(figs, at_model, read_back, reduced,
                                                     tmp_path):
    case = "q2_scd_m2_80"
    ref, mod = figs(case, "full"), figs(case, "model")
    worst_rows = flow.worst_compare(mod, ref, at_model(case))
    s = report.summary(case, read_back[case], reduced[case], ref, mod, flow.compare(mod, ref),
                       flow.sta_compare(case, ref, tmp_path), 1e-4, worst_rows)
    back = json.loads(json.dumps(s))
    assert back["delta_delay"]["rise"]["opposite"] == ref["worst"]["rise"]["opposite"]["delta"]
    assert back["delta_delay_skew0"]["rise"]["opposite"] == ref["rise"]["delta"]["opposite"]
    a = back["alignment"]
    assert a["delay"]["fall"]["same"]["points"] <= BUDGET
    assert a["window"]["rise"][0] < 0 < a["window"]["rise"][1]
    assert a["model_vs_net"]["ok"]
    table = report.cases_table([s])
    assert table.count(f"| {case} | rise |") == 1 and table.count(f"| {case} | fall |") == 1
    assert table.count(f"| {case} | glitch_low |") == 1


def test_net_failing_at_model_skews_is_a_miss_with_no_figure(figs, at_model, read_back,
                                                             reduced, tmp_path):
    """Where the full net fails at the model's worst skews (a cliff the model puts past the
    net's), the row has no net figure and misses; the case's report and JSON are still
    written (strict JSON: no NaN)."""
    case = "q2_scd_m2_80"
    ref, mod = figs(case, "full"), figs(case, "model")
    at = copy.deepcopy(at_model(case))
    at["opposite"]["rise"]["failure"] = "receiver pin crosses its 0.60 V threshold 3 times"
    rows = flow.worst_compare(mod, ref, at)
    bad = [r for r in rows if not r[5]]
    assert len(bad) == 1 and "full net fails" in bad[0][0] and math.isnan(bad[0][2])
    assert bad[0][1] == mod["worst"]["rise"]["opposite"]["delay"]
    s = report.summary(case, read_back[case], reduced[case], ref, mod, flow.compare(mod, ref),
                       flow.sta_compare(case, ref, tmp_path), 1e-4, rows)
    back = json.loads(json.dumps(s, allow_nan=False))
    assert back["worst_ok"] is False and back["alignment"]["model_vs_net"]["ok"] is False
    assert "| - | - |" in report.table(bad)
    assert f"| {case} | rise |" in report.cases_table([s]) and "**MISS**" in \
        report.cases_table([s])
