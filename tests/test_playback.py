"""Playback machinery on a hand-made net of three 25-segment RC ladders (10 ohm, 2 fF to
ground a segment, 1 fF coupling a segment between the victim and each aggressor), apart
from any net the kit extracts; plus the runner's failure modes.  The kit's own nets are
played in tests/test_pipeline.py."""
import dataclasses

import pytest

from urcouplingreduce import alignment, cases, liberty, ngspice, playback
from urcouplingreduce.kit import kit

# The spine's cells around the hand-made net.
ROLES = cases.get("spine_rc").roles()
PORTS = [f"{e}_{net}" for net, *_ in ROLES for e in "dr"]

SEGMENTS, R_SEG, CG_SEG, CC_SEG = 25, 10.0, 2e-15, 1e-15
# The ladders' own transient, measured as scripts/settle.py measures a case (with the
# search, at lead 1 ns and settle 3 ns): every pin within 1 mV of rest 2.19 ns after an
# edge, a lead of 0.60 ns clips no window; chosen with the script's margins.
LADDER_TIMING = dataclasses.replace(playback.Timing(), lead=0.7e-9, settle=2.4e-9,
                                    final=2.4e-9)
STEP_CONVERGED = 0.2e-12     # halving the step moves a delay by less than 0.2 ps


def write_ladders(path, n=SEGMENTS, r=R_SEG, cg=CG_SEG, cc=CC_SEG):
    lines = [f".subckt ladders {' '.join(PORTS)}"]
    node = {net: [f"d_{net}"] + [f"{net}_{k}" for k in range(1, n)] + [f"r_{net}"]
            for net in ("victim", "agg1", "agg2")}
    for net, nodes in node.items():
        for k in range(n):
            lines.append(f"R_{net}_{k} {nodes[k]} {nodes[k + 1]} {r}")
            lines.append(f"C_{net}_{k} {nodes[k + 1]} 0 {cg}")
    for agg in ("agg1", "agg2"):
        for k in range(n):
            lines.append(f"CC_{agg}_{k} {node['victim'][k + 1]} {node[agg][k + 1]} {cc}")
    lines.append(".ends ladders")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def net(tmp_path_factory):
    return write_ladders(tmp_path_factory.mktemp("net") / "ladders.sp")


@pytest.fixture(scope="module")
def play_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("play")


@pytest.fixture(scope="module")
def played(net, play_dir):
    return playback.play(net, ROLES, play_dir, timing=LADDER_TIMING)


@pytest.fixture(scope="module")
def played_half_step(net, tmp_path_factory):
    t = dataclasses.replace(LADDER_TIMING, tstep=LADDER_TIMING.tstep / 2)
    return playback.play(net, ROLES, tmp_path_factory.mktemp("play_half"), timing=t)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_opposite_aggressors_slow_the_victim(played, edge):
    assert played[edge]["delta"]["opposite"] > 0.0


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_same_direction_aggressors_speed_the_victim(played, edge):
    assert played[edge]["delta"]["same"] < 0.0


def test_glitch_on_a_low_victim_is_positive(played):
    assert played["glitch_low"]["peak"] > 0.0
    assert played["glitch_low"]["width"] > 0.0


def test_glitch_on_a_high_victim_is_negative(played):
    assert played["glitch_high"]["peak"] < 0.0
    assert played["glitch_high"]["width"] > 0.0


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("scenario", ["quiet", "same", "opposite"])
@pytest.mark.parametrize("figure", ["delay", "wire_delay"])
def test_halving_the_step_moves_delays_less_than_0p2_ps(played, played_half_step, edge,
                                                         scenario, figure):
    a = played[edge][scenario][figure]
    b = played_half_step[edge][scenario][figure]
    assert abs(a - b) < STEP_CONVERGED


def test_bad_include_raises_naming_the_run_folder(net, tmp_path):
    hdr = liberty.header()
    deck = playback.render("quiet", net, ROLES, playback.Timing(), hdr, kit(),
                           agg={"agg1": "0 0", "agg2": "0 1.2"})
    deck = deck.replace(str(net), str(tmp_path / "no_such_net.sp"))
    folder = tmp_path / "bad_include"
    with pytest.raises(ngspice.RunError, match=str(folder)) as e:
        ngspice.run(deck, folder)
    assert e.value.folder == folder


def test_run_cut_short_raises_naming_the_run_folder(tmp_path):
    deck = "* rc\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1p\n.save v(b)\n.tran 1p 1n\n.end\n"
    folder = tmp_path / "short"
    with pytest.raises(ngspice.RunError, match=rf"{folder}.*ends at"):
        ngspice.run(deck, folder, scale_end=2e-9)


def test_net_with_wrong_port_count_is_refused(tmp_path):
    f = tmp_path / "four.sp"
    f.write_text(".subckt four a b c d\nR1 a b 1\n.ends\n")
    with pytest.raises(playback.PlaybackError, match="4 ports, the case needs 6"):
        playback.subckt_name(f, 6)


def _run_with(level, tmp_path, node="r_victim"):
    from urcouplingreduce import raw
    import numpy as np
    t = np.array([0.0, 1e-9, 2e-9])
    plot = raw.Plot({"time": t, f"v({node})": np.full(3, level)}, "Transient Analysis",
                    "real", "", tmp_path / "x.raw")
    return playback._Run([plot], tmp_path, liberty.header())


@pytest.mark.parametrize("high", [True, False], ids=["high", "low"])
def test_settled_check_edges(tmp_path, high):
    """A net within SETTLED of its rail has settled; just past it has not."""
    vdd = liberty.header().nom_voltage
    rail = vdd if high else 0.0
    away = -1 if high else 1
    for factor, ok in ((0.999, True), (1.001, False)):
        run = _run_with(rail + away * factor * playback.SETTLED * vdd, tmp_path)
        if ok:
            run.settled("r_victim", 1e-9, high)
        else:
            with pytest.raises(playback.PlaybackError, match="not settled"):
                run.settled("r_victim", 1e-9, high)


@pytest.mark.parametrize("window", ["settle", "final"])
def test_a_long_net_does_not_settle_in_a_short_settle(tmp_path, window):
    """The settle and final are a case's own, checked in every run: the 1000 um
    dfrbp_1-driven case rests within 2% of VDD some 2.5 ns after its edge, so with 1 ns
    after its rise (settle) or its fall (final) its quiet run fails naming its folder."""
    from urcouplingreduce import flow
    case = "q1_clk_m2_1000"
    sub = flow.reference(case, tmp_path / "full")
    t = dataclasses.replace(flow.timing(case), **{window: 1e-9})
    with pytest.raises(playback.PlaybackError, match=rf"{tmp_path}.*not settled"):
        playback.play(sub, cases.get(case).roles(), tmp_path / "play", timing=t)


def test_aggressor_that_never_switches_cannot_be_placed(tmp_path):
    """An aggressor driver pin held at ground (1 ohm) never crosses: its delay, and so any
    skew, cannot be placed; the error names the calibrate run's folder."""
    net = write_ladders(tmp_path / "held.sp")
    text = net.read_text().replace(".ends ladders", "R_hold d_agg1 0 1\n.ends ladders")
    net.write_text(text)
    with pytest.raises(playback.PlaybackError,
                       match=rf"{tmp_path / 'play' / 'calibrate'}: d_agg1 crossing"):
        playback.play(net, ROLES, tmp_path / "play", timing=LADDER_TIMING,
                      search=alignment.Search())


def test_later_runs_start_from_the_operating_point_of_the_first(played, play_dir):
    """Runs that start from the same source levels (playback.initial_state) share their DC
    operating point: the first of them finds it with ngspice's gmin stepping, the later
    ones are given it (.nodeset) and land on the same solution without stepping."""
    runs = {name: play_dir / name for name in ("quiet", "calibrate", "same", "opposite",
                                               "glitch_low", "glitch_high")}
    decks = {n: (f / ngspice.DECK).read_text() for n, f in runs.items()}
    logs = {n: (f / ngspice.LOG).read_text() for n, f in runs.items()}
    states = {n: playback.initial_state(d) for n, d in decks.items()}
    assert states["quiet"] == states["calibrate"] == states["same"] == states["glitch_low"]
    assert states["opposite"] == states["glitch_high"] != states["quiet"]
    for n in runs:
        first = n in ("quiet", "calibrate", "opposite", "glitch_high")
        assert (".nodeset" in decks[n]) != first, n
        assert ("gmin stepping" in logs[n]) == first, n
    for later, first in (("same", "quiet"), ("glitch_low", "quiet"),
                         ("glitch_high", "opposite")):
        a, b = (ngspice.initial_solution(runs[x]) for x in (later, first))
        assert a.keys() == b.keys() and len(a) > 100
        for k in a:
            if k.startswith(("d_", "r_", "xnet.")):      # the nets: as printed, 6 digits
                assert a[k] == pytest.approx(b[k], rel=1e-5, abs=1e-9), (later, k)
            else:       # inside the cells: within twice ngspice's DC tolerance (reltol, vntol)
                assert abs(a[k] - b[k]) <= 2 * (1e-3 * abs(b[k]) + 1e-6), (later, k)
