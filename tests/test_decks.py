"""The playback deck's step control: the run that aborted stays fixed.

ngspice 45 aborted q2_clk_tm2_2000_rlc's reduced model at its search point
play_model/search/opposite_10 ("Timestep too small; time = 3.0167e-09, timestep = 1.25e-24:
trouble with node b.xnet.be2#branch"): after the aggressor corner at 1770.2 ps its 1 ps steps
ran on a grid half a step off that corner, the CLK corner at 3016.7 ps lay on that grid,
and the run of equal steps reached it 1.15e-22 s short, just past ngspice's own MINBREAK
(1e-22 s, 10 x its smallest step), so the leftover step of 1.15e-22 s was forced and did not
converge.  The deck sets MINBREAK (playback.MINBREAK).  Here that very deck is rendered
again (the same aggressor inputs, the model's DC operating point as .nodeset as the search
had it): with the kit's setting it runs to the end; with ngspice's own MINBREAK it must
abort at that corner, or the deck would not be the one that aborted; and up to the corner both runs take
the same time points and values: the setting changes nothing else.
"""
import numpy as np
import pytest

from urcouplingreduce import cases, flow, liberty, ngspice, playback

CASE = "q2_clk_tm2_2000_rlc"
# The aggressor inputs of play_model/search/opposite_10, as that deck had them (aggressor
# driver-pin crossings at its search skews, placed from the model's calibration run).
AGG = {"agg1": "0 1.2 1.6036e-09 1.2 1.7702e-09 0 5.241e-09 0 5.4076e-09 1.2",
       "agg2": "0 0 1.5893e-09 0 1.756e-09 1.2 5.1979e-09 1.2 5.3646e-09 0"}
CORNER = 3.0167e-9            # where it aborted: the victim's second CLK edge starts
NGSPICE_MINBREAK = 1e-22      # ngspice 45's own at a 1 ps step: 10 x 1e-11 x TMAX


@pytest.fixture(scope="module")
def aborted(tmp_path_factory, kit, figs):
    """(runs with the kit's deck, the same deck at ngspice's own MINBREAK): each
    plots or RunError, run side by side."""
    root = tmp_path_factory.mktemp("decks")
    sub, _, _ = flow.model(CASE, root / "model", kit=kit)
    hdr = liberty.header(kit.liberty)
    T = flow.timing(CASE, kit)
    roles = cases.get(CASE).roles()

    def deck(nodeset=None):
        return playback.render("search/opposite_10", sub, roles, T, hdr, kit, AGG,
                               nodeset=nodeset)

    # the search's runs start from the DC operating point of the net's first run from the
    # same source levels (playback._Bench.job): the model's skew-0 opposite run, whose
    # playback CI has (conftest.CI_RLC) and keeps by those levels
    op = figs(CASE, "model")["operating_points"].get(playback.initial_state(deck()))
    assert op, "no DC operating point of the model from these source levels"
    text = deck(op)
    line = f".options minbreak={playback._num(playback.MINBREAK)}"
    assert line in text.splitlines()
    variants = {"kit": text,
                "ngspice": text.replace(line, f".options minbreak={NGSPICE_MINBREAK:g}")}
    runs = ngspice.run_many([(t, root / name, dict(kit=kit, scale_end=T.tstop))
                             for name, t in variants.items()], return_exceptions=True)
    return dict(zip(variants, runs)), root, T


def test_the_aborting_search_point_runs_to_the_end(aborted):
    out, _, T = aborted
    assert not isinstance(out["kit"], Exception), out["kit"]
    assert out["kit"][-1]["time"][-1] >= T.tstop


def test_at_ngspices_own_minbreak_the_same_deck_aborts_at_the_corner(aborted):
    out, root, _ = aborted
    e = out["ngspice"]
    assert isinstance(e, ngspice.RunError), "the deck no longer aborts: it tests nothing"
    log = (root / "ngspice" / ngspice.LOG).read_text()
    assert f"Timestep too small; time = {CORNER:.5g}" in log


def test_up_to_the_corner_both_runs_are_the_same(aborted):
    """ngspice writes the raw file as it goes: the aborted run's points before the corner
    are there to compare."""
    from urcouplingreduce import raw
    _, root, _ = aborted
    a = raw.read(root / "ngspice" / ngspice.RAW)[-1]
    b = raw.read(root / "kit" / ngspice.RAW)[-1]
    n = len(a["time"])
    assert a["time"][-1] > CORNER - 2e-12 and len(b["time"]) > n
    assert np.array_equal(a["time"], b["time"][:n])
    for v in ("v(r_victim)", "v(d_victim)", "v(r_agg1)", "v(r_agg2)"):
        assert np.array_equal(a[v], b[v][:n]), v


def test_the_setting_is_in_every_deck_template():
    from pathlib import Path
    decks = Path(__file__).resolve().parent.parent / "decks"
    for name in ("playback.sp", "independent.sp"):
        assert ".options minbreak=$minbreak" in (decks / name).read_text(), name
