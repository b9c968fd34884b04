"""Each case's transient is only as long as the case needs: its playback lead, settle and
final (cases.py) are the ones scripts/settle.py measured (reports/settle.md), no longer than
the long timing every case used before (lead 1 ns, settle and final 3 ns, the first CLK
edge at 1 ns, both glitch runs in the second window), the search's windows on the CI
sample are the nets' own (the lead clips neither), and the figures at the case's own
timing are those at the long timing: skew 0 on the searched sample, and the worst points
where the search puts them."""
import dataclasses
import re
from pathlib import Path

import pytest

from conftest import SEARCHED
from urcouplingreduce import cases, flow, gates, ngspice, playback

LONG = playback.Timing(lead=1e-9, settle=3e-9, final=3e-9, start=0.0, glitch_low_first=False)
REPORT = Path(__file__).resolve().parents[1] / "reports" / "settle.md"
# Worst points replayed at the long timing (each costs a skew-0 round and a replay at 8 ns):
# the spine (the default case, a cliff at its worst) and the case whose transient is cut most.
WORST_CASES = ("spine_rc", "q2_scd_m2_80")


def reported():
    """{case: (lead, settle, final)} chosen in reports/settle.md (seconds)."""
    out = {}
    for line in REPORT.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 10 and cells[0] in cases.CASES:
            out[cells[0]] = tuple(float(cells[k]) * 1e-9 for k in (2, 5, 8))
    return out


def test_cases_hold_the_measured_lead_settle_and_final():
    got = reported()
    assert set(got) == set(cases.CASES)
    for name, chosen in got.items():
        c = cases.get(name)
        assert (c.lead, c.settle, c.final) == pytest.approx(chosen, abs=1e-15), name
        assert 0 < c.lead <= LONG.lead and 0 < c.settle <= LONG.settle
        assert 0 < c.final <= LONG.final


@pytest.mark.parametrize("case", SEARCHED)
def test_the_lead_clips_no_search_window(figs, case):
    for which in ("full", "model"):
        s = figs(case, which)["search"]
        assert not s["clipped"] and s["lead_needed"] <= cases.get(case).lead, which
        assert not any("clipped" in why for why in s["window_reason"].values())


def _long(case):
    return dataclasses.replace(flow.timing(case), lead=LONG.lead, settle=LONG.settle,
                               final=LONG.final, start=LONG.start,
                               glitch_low_first=LONG.glitch_low_first)


def _moved(placement, case):
    """A placement at the case's own timing moved to the long timing: each aim as far from
    its CLK edge as before, so a replay's aggressor inputs switch where they did, relative
    to the victim's CLK (a worst point beside a cliff keeps its side of it)."""
    own, long = flow.timing(case), _long(case)
    shift = {e: long.window(e)[0] + long.lead - own.window(e)[0] - own.lead
             for e in flow.EDGES}
    return dict(placement, **{k: {e: placement[k][e] + shift[e] for e in flow.EDGES}
                              for k in ("target", "onset")})


@pytest.fixture(scope="module")
def at_long(figs, tmp_path_factory):
    """The CI sample's full nets at the long timing: {case: skew-0 figures}, and for
    WORST_CASES {(case, 'worst'): the worst points replayed at the long timing, placed as
    at the case's own.  A worst same-direction point lies where the search bisected it, on
    the edge of a functional failure (the receiver pin crossing as the victim driver pin
    leaves its rail: q2_scd_m2_80's fall, 0.0 ps apart), and the figures' own movement may
    put it either side; the replay measures the point's figures, not which side it is on."""
    root = tmp_path_factory.mktemp("long")
    subs = {c: flow.reference(c, root / c / "full") for c in SEARCHED}
    out = dict(zip(SEARCHED, ngspice.run_rounds(
        [playback.scenarios(subs[c], cases.get(c).roles(), root / c / "play", _long(c))
         for c in SEARCHED])))
    gens = []
    for c in WORST_CASES:
        d, g = flow.worst_skews(figs(c, "full"))
        gens.append(playback.replay(subs[c], cases.get(c).roles(), root / c / "replay",
                                    _moved(figs(c, "full")["placement"], c), d, g, _long(c),
                                    operating_points=out[c]["operating_points"],
                                    onset=False))
    out.update({(c, "worst"): r for c, r in zip(WORST_CASES, ngspice.run_rounds(gens))})
    return out


def _zero_rows(f):
    rows = {f"{e} {s} {x}": f[e][s][x] for e in flow.EDGES for s in flow.SCENARIOS
            for x in flow.TIME_FIGURES}
    rows.update({f"aggressor delay {k}": v for k, v in f["aggressor_delay"].items()})
    rows.update({f"{g} {x}": f[g][x] for g in playback.GLITCHES for x in ("peak", "width")})
    return rows


def _worst_rows(w):
    """Figures at the worst points: the search's ('worst' of a searched result) or a
    replay's ({direction: {edge: ...}, kind: ...})."""
    rows = {}
    for e in flow.EDGES:
        for d in playback.DIRECTIONS:
            x = w[e][d] if e in w else w[d][e]
            rows.update({f"worst {e} {d} {k}": x[k] for k in flow.TIME_FIGURES})
    rows.update({f"worst {g} {k}": w[g][k] for g in playback.GLITCHES
                 for k in ("peak", "width")})
    return rows


def _gate(row):
    return gates.SETTLE_GLITCH if row.endswith("peak") else gates.SETTLE_TIME


ZERO = [(c, r) for c in SEARCHED for r in _zero_rows(
    {**{e: {s: dict.fromkeys(flow.TIME_FIGURES) for s in flow.SCENARIOS} for e in flow.EDGES},
     **{g: {"peak": 0, "width": 0} for g in playback.GLITCHES},
     "aggressor_delay": {f"agg{k}_{e}": 0 for k in range(1, len(cases.get(c).aggressors) + 1)
                         for e in flow.EDGES}})]
WORST = [(c, r) for c in WORST_CASES for r in _worst_rows(
    {**{d: {e: dict.fromkeys(flow.TIME_FIGURES) for e in flow.EDGES}
        for d in playback.DIRECTIONS},
     **{g: {"peak": 0, "width": 0} for g in playback.GLITCHES}})]


@pytest.mark.parametrize("case,row", ZERO, ids=[f"{c}-{r}" for c, r in ZERO])
def test_skew0_figures_do_not_move(figs, at_long, ok, case, row):
    mine, ref = _zero_rows(figs(case, "full"))[row], _zero_rows(ok(at_long[case]))[row]
    _gate(row).check(mine, ref, f"{case} {row}")


@pytest.mark.parametrize("case,row", WORST, ids=[f"{c}-{r}" for c, r in WORST])
def test_worst_figures_do_not_move(figs, at_long, ok, case, row):
    mine = _worst_rows(figs(case, "full")["worst"])[row]
    ref = _worst_rows(ok(at_long[(case, "worst")]))[row]
    _gate(row).check(mine, ref, f"{case} {row}")


def test_report_rows_are_read():
    assert re.search(r"\| case \| lead needed", REPORT.read_text())
