"""The kit's playback figures against an independent simulation path (independent.py: its
own SPEF reader, deck, ngspice runner, ASCII raw reader and measurements), on the searched
sample (conftest.SEARCHED) at skew 0 and at the kit's worst skews, and on an RLC case
(conftest.INDEPENDENT_RLC) at skew 0 at its own step, both placing the aggressors from a
calibration run (the same physical alignment).  Each figure is gated
(gates.INDEPENDENT_*); then the gates are shown to catch what they must: a factor of 2, a
rise/fall swap, same taken for opposite (min for max), a wrong aggressor sense."""
import re

import numpy as np
import pytest

from conftest import INDEPENDENT_RLC, SEARCHED
from urcouplingreduce import cases, gates
from urcouplingreduce import independent as ind
from urcouplingreduce.kit import kit as _kit

GATE = {"time": gates.INDEPENDENT_TIME, "wire": gates.INDEPENDENT_WIRE,
        "glitch": gates.INDEPENDENT_GLITCH}
SENSE_CASE = "q2_scd_m2_80"     # one inv_4 and one buf_8 aggressor, the shortest run


def _names(case):
    """The figure names ind.figures gives for a case (known before any run)."""
    x = dict(delay=0.0, wire_delay=0.0, slew=0.0, delta=0.0)
    g = dict(peak=0.0, width=0.0)
    f = {e: {**{s: x for s in ("quiet",) + ind.DIRECTIONS},
             "delta": {d: 0.0 for d in ind.DIRECTIONS}} for e in ind.EDGES}
    f.update({k: g for k in ind.GLITCHES})
    f["aggressor_delay"] = {f"{net}_{e}": 0.0 for net, *_ in cases.get(case).roles()[1:]
                            for e in ind.EDGES}
    f["worst"] = {**{e: {d: x for d in ind.DIRECTIONS} for e in ind.EDGES},
                  **{k: g for k in ind.GLITCHES}}
    return list(ind.figures(f))


def _swap(figure, a, b):
    """The figure's name with token a (alone or as a '_a' suffix) and b exchanged."""
    return re.sub(rf"(?<![^\s_])({a}|{b})\b", lambda m: b if m.group(1) == a else a, figure)


FIGURES = [(c, f) for c in SEARCHED for f in _names(c)] \
    + [(c, f) for c in INDEPENDENT_RLC for f in _names(c) if not f.startswith("worst")]
EDGE_PAIRS = [(c, f) for c, f in FIGURES if _swap(f, "rise", "fall") != f]
DIRECTION_PAIRS = [(c, f) for c, f in FIGURES if _swap(f, "same", "opposite") != f
                   or _swap(f, "glitch_low", "glitch_high") != f]
SENSE = [(net, f) for net, *_ in cases.get(SENSE_CASE).roles()[1:] for f in _names(SENSE_CASE)
         if not f.startswith(("worst", "aggressor_delay")) and " quiet " not in f]


def _ids(pairs):
    return [f"{a}-{b}" for a, b in pairs]


@pytest.fixture(scope="module")
def pair(figs, independent):
    """pair(case): ({figure: the kit's value}, {figure: the independent path's value})."""
    cache = {}

    def get(case):
        if case not in cache:
            cache[case] = (ind.figures(figs(case, "full")),
                           ind.figures(independent(case, worst=case in SEARCHED)))
        return cache[case]
    return get


@pytest.fixture(scope="module")
def flipped(independent, tmp_path_factory):
    """The sense case played by the independent path with one aggressor switching the wrong
    way (what a wrong timing sense does), for each aggressor: {net: figures}."""
    base = independent(SENSE_CASE)
    nets = [net for net, *_ in cases.get(SENSE_CASE).roles()[1:]]
    root = tmp_path_factory.mktemp("independent_sense")
    out = ind.play_many([dict(case_name=SENSE_CASE, workdir=root / n, base=base, flip=(n,),
                              corrections=0) for n in nets])
    return {n: ind.figures(r, worst=False) for n, r in zip(nets, out)}


# ---------------------------------------------------------------- (a) agreement
@pytest.mark.parametrize("case,figure", FIGURES, ids=_ids(FIGURES))
def test_kit_agrees_with_independent_path(pair, case, figure):
    kit, ref = pair(case)
    GATE[ind.kind(figure)].check(kit[figure], ref[figure], f"{case} {figure}")


# ---------------------------------------------------------------- (b) what the gates catch
def _caught(gate, kit_value, right, wrong, what):
    """The kit reporting `kit_value` (its figure for `right`) where the figure `wrong`
    belongs: caught wherever right and wrong differ by more than the bound plus the kit's
    own distance from right (within the bound: test (a)); where they do not, the mistake
    moves the figure by less than two bounds (invisible and harmless).  The kit's distance
    counts: q2_gaten_m3_600_3agg's rise and fall opposite wire delays are 0.304 ps apart,
    the bound 0.3 ps, and the kit's rise 0.005 ps nearer the fall than the path's is."""
    if abs(right - wrong) > gate.bound(wrong) + abs(kit_value - right):
        assert not gate.ok(kit_value, wrong), (
            f"{what}: the kit's {kit_value:.6g} passes against {wrong:.6g} (right figure "
            f"{right:.6g}, bound {gate.bound(wrong):.3g})")
        return True
    assert abs(kit_value - wrong) <= 2 * gate.bound(wrong), what
    return False


@pytest.mark.parametrize("case,figure", FIGURES, ids=_ids(FIGURES))
def test_factor_two_is_caught(pair, case, figure):
    kit, ref = pair(case)
    gate = GATE[ind.kind(figure)]
    assert not gate.ok(2 * kit[figure], ref[figure]), (
        f"{case} {figure}: 2 x {kit[figure]:.6g} passes against {ref[figure]:.6g}")


@pytest.mark.parametrize("case,figure", EDGE_PAIRS, ids=_ids(EDGE_PAIRS))
def test_rise_fall_swap_is_caught(pair, case, figure):
    kit, ref = pair(case)
    other = _swap(figure, "rise", "fall")
    _caught(GATE[ind.kind(figure)], kit[figure], ref[figure], ref[other],
            f"{case} {figure} for {other}")


@pytest.mark.parametrize("case,figure", DIRECTION_PAIRS, ids=_ids(DIRECTION_PAIRS))
def test_same_for_opposite_is_caught(pair, case, figure):
    """Same-direction figures for opposite ones (the smallest delay for the largest) and
    the other way; a glitch of one kind for the other."""
    kit, ref = pair(case)
    other = _swap(_swap(figure, "same", "opposite"), "glitch_low", "glitch_high")
    _caught(GATE[ind.kind(figure)], kit[figure], ref[figure], ref[other],
            f"{case} {figure} for {other}")


@pytest.mark.parametrize("net,figure", SENSE, ids=_ids(SENSE))
def test_wrong_sense_is_caught(pair, flipped, net, figure):
    """The kit's figure against the independent path's with aggressor `net` switching the
    wrong way round (a buffer taken for an inverter or back)."""
    kit, ref = pair(SENSE_CASE)
    _caught(GATE[ind.kind(figure)], kit[figure], ref[figure], flipped[net][figure],
            f"{SENSE_CASE} {figure} with {net}'s sense wrong")


@pytest.mark.parametrize("case", SEARCHED + INDEPENDENT_RLC)
def test_every_catch_bites(pair, flipped, case):
    """Each kind of mistake is caught on some figure of every case (none is vacuous)."""
    kit, ref = pair(case)
    bites = {"rise/fall": (EDGE_PAIRS, lambda f: _swap(f, "rise", "fall")),
             "same/opposite": (DIRECTION_PAIRS, lambda f: _swap(_swap(f, "same", "opposite"),
                                                                "glitch_low", "glitch_high"))}
    for what, (pairs, other) in bites.items():
        assert any(_caught(GATE[ind.kind(f)], kit[f], ref[f], ref[other(f)], f)
                   for c, f in pairs if c == case), f"{case}: no {what} mistake is caught"
    if case == SENSE_CASE:
        for net, fl in flipped.items():
            assert any(_caught(GATE[ind.kind(f)], kit[f], ref[f], fl[f], f)
                       for n, f in SENSE if n == net), f"{case}: {net}'s wrong sense uncaught"


# ---------------------------------------------------------------- its own step
STEP_CASE = "q2_scd_m2_80"     # its narrow glitches move most with the step
STEP_SHARE = 0.5               # of a figure's gate bound that halving the step may move it


@pytest.fixture(scope="module")
def halved(tmp_path_factory):
    """STEP_CASE at skew 0 by the independent path at half its step (its own calibration)."""
    (out,) = ind.play_many([dict(case_name=STEP_CASE, tstep=ind.TSTEP / 2, corrections=0,
                                 workdir=tmp_path_factory.mktemp("independent_half_step"))])
    return ind.figures(out, worst=False)


STEP_FIGURES = [f for f in _names(STEP_CASE) if not f.startswith("worst")]


@pytest.mark.parametrize("figure", STEP_FIGURES)
def test_step_is_converged(independent, halved, figure):
    """The independent path's step (independent.TSTEP) is its own convergence test's:
    halving it moves none of its figures by more than half the bound the figure is gated
    with against the kit (1.5 times the step moves a glitch peak past it)."""
    mine = ind.figures(independent(STEP_CASE), worst=False)[figure]
    assert _converged(GATE[ind.kind(figure)], mine, halved[figure]), figure


def _converged(gate, at_step, at_half):
    return abs(at_step - at_half) <= STEP_SHARE * gate.bound(at_half)


STEP_EDGES = [(k, kind, side) for k, g in GATE.items()
              for kind in (("relative", "absolute") if g.rel else ("absolute",))
              for side in (+1, -1)]


@pytest.mark.parametrize("kind_of_figure,kind,side", STEP_EDGES,
                         ids=[f"{a}-{b}-{'over' if c > 0 else 'under'}" for a, b, c in STEP_EDGES])
def test_step_convergence_edges(kind_of_figure, kind, side):
    gate = GATE[kind_of_figure]
    ref = 100 * gate.abs / gate.rel if kind == "relative" else 0.0
    b = STEP_SHARE * gate.bound(ref)
    assert _converged(gate, ref + side * b * (1 - 1e-3), ref)
    assert not _converged(gate, ref + side * b * (1 + 1e-3), ref)


# ---------------------------------------------------------------- the path's own parts
def test_spef_reader_units_name_map_and_coupling_once(tmp_path):
    p = tmp_path / "t.spef"
    p.write_text("*SPEF \"IEEE 1481-1998\"\n*C_UNIT 1 PF\n*R_UNIT 1 KOHM\n*NAME_MAP\n"
                 "*1 victim\n*2 agg1\n\n*D_NET *1 0.003\n*CONN\n*I u_d:Q O *D c1\n*CAP\n"
                 "1 *1:1 0.001\n2 *1:1 *2:1 0.002\n*RES\n1 u_d:Q *1:1 0.02\n*END\n\n"
                 "*D_NET *2 0.002\n*CONN\n*I u_a:X O *D c2\n*CAP\n1 *2:1 *1:1 0.002\n"
                 "*RES\n1 u_a:X *2:1 0.01\n*END\n")
    nets, cc = ind.read_spef(p)
    assert nets["victim"]["cap"] == [("victim:1", pytest.approx(1e-15))]
    assert nets["victim"]["res"] == [("u_d:Q", "victim:1", pytest.approx(20.0))]
    assert cc == [("agg1:1", "victim:1", pytest.approx(2e-15))]
    p.write_text(p.read_text().replace("*2:1 *1:1 0.002", "*2:1 *1:1 0.004"))
    with pytest.raises(ind.IndependentError, match="coupling"):
        ind.read_spef(p)


@pytest.mark.parametrize("case", list(cases.CASES))
def test_spef_reader_against_dnet_totals(case):
    """Ground plus coupling caps of each net, as read, against the *D_NET totals (fF)."""
    path = cases.spef_path(case)
    totals = dict(re.findall(r"^\*D_NET (\S+) (\S+)", path.read_text(), re.M))
    nets, cc = ind.read_spef(path)
    for net, t in totals.items():
        c = sum(x for _, x in nets[net]["cap"]) \
            + sum(x for a, b, x in cc if net in (a.split(":")[0], b.split(":")[0]))
        gates.DNET_TOTAL.check(c, float(t) * 1e-15, f"{case} {net}")


def test_liberty_header_and_senses():
    k = _kit()
    h = ind.liberty_header(k.liberty)
    assert (h["input_threshold_pct_rise"], h["slew_lower_threshold_pct_fall"],
            h["slew_upper_threshold_pct_rise"], h["nom_voltage"], h["nom_temperature"]) \
        == (0.5, 0.2, 0.8, 1.2, 25.0)
    assert ind.inverts(k.liberty, "sg13g2_buf_8", "X") == (False, "A")
    assert ind.inverts(k.liberty, "sg13g2_inv_4", "Y") == (True, "A")
    assert ind.subckt_ports(k.cells_spice)["sg13g2_sdfbbp_1"] == \
        "Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS".split()


@pytest.mark.parametrize("side", (+1, -1), ids=("over", "under"))
def test_deck_point_limit(side):
    """A deck of more than MAX_POINTS steps is refused; one just inside is written."""
    b = ind.Bench("spine_rc")
    rest = {a: (int(b.inv[a]), []) for a in b.aggs}
    tstep = (b.tstop + ind.RUN_PAST) / (ind.MAX_POINTS * (1 + side * 1e-3))
    if side > 0:
        with pytest.raises(ind.IndependentError, match="points"):
            b.deck("quiet", "toggle", rest, tstep)
    else:
        assert ".tran" in b.deck("quiet", "toggle", rest, tstep)


RC = "* rc\nV1 a 0 PWL(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n.save v(b)\n.tran 10p 5n\n.end\n"


@pytest.mark.parametrize("deck,tstop,why", [
    (RC.replace("C1 b 0 1p", "X1 b 0 nosuch"), 5e-9, "unknown subckt"),
    (RC.replace(".tran 10p 5n\n", ""), 5e-9, "no out.raw"),
    (RC, 6e-9, "ends at"),
], ids=("error in log", "no raw file", "raw file short"))
def test_failed_run_names_its_folder(tmp_path, deck, tstop, why):
    with pytest.raises(ind.IndependentError, match=why) as e:
        ind.simulate(deck, tmp_path / "run", {"b": "b"}, tstop)
    assert str(tmp_path / "run") in str(e.value)


def test_truncated_raw_file(tmp_path):
    ind.simulate(RC, tmp_path, {"b": "b"}, 5e-9)
    raw = tmp_path / "out.raw"
    raw.write_text(raw.read_text()[:-200])
    with pytest.raises(ind.IndependentError, match="values for"):
        ind.read_raw(raw)


def test_measurements_on_known_waves():
    b = ind.Bench("spine_rc")
    t = np.linspace(0, b.tstop, round(b.tstop / 1e-12) + 1)      # 1 ps: the peak a sample
    ramp = np.clip((t - 1.5e-9) / 1e-9, 0, 1) * b.vdd           # 0 -> VDD over 1 ns
    tri = 0.3 * np.clip(1 - np.abs(t - b.t_glitch - 0.5e-9) / 100e-12, 0, None)  # 0.3 V,
    # 100 ps half base, inside the glitch window
    w = dict(time=t, folder="synthetic", clk=ramp, d_victim=ramp, r_victim=tri)
    assert b.cross(w, "clk", 0.5, True, 0, 5e-9) == pytest.approx(2e-9, abs=1e-15)
    assert not len(ind.crossings(t, ramp, 0.6, False, 0, 5e-9))
    g = b.glitch(w)
    assert g["peak"] == pytest.approx(0.3) and g["width"] == pytest.approx(100e-12, rel=1e-6)


def test_workers_from_environment(monkeypatch):
    monkeypatch.setenv("URCOUPLINGREDUCE_JOBS", "3")
    assert ind.workers_default() == 3
    monkeypatch.setenv("URCOUPLINGREDUCE_JOBS", "0")
    with pytest.raises(ind.IndependentError):
        ind.workers_default()
