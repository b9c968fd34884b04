"""Steps 6-8 on the spine net: the reduced model against the full net in transistor-level
playback, OpenSTA against ngspice, and the planted faults."""
import pytest

from urcouplingreduce import flow, gates

CASE = "spine_rc"


@pytest.fixture(scope="module")
def ref(tmp_path_factory):
    w = tmp_path_factory.mktemp("ref")
    return flow.play(flow.reference(CASE, w), w / "play")


def _model(tmp_path_factory, faults=()):
    w = tmp_path_factory.mktemp("model_" + "_".join(faults))
    sub, red, _ = flow.model(CASE, w, faults=faults)
    return flow.play(sub, w / "play", faults=faults)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return _model(tmp_path_factory)


# Step 6: every playback figure of the model within its gate of the full net's.
ROWS = [f"{e} {s} {f}" for e in flow.EDGES for s in flow.SCENARIOS for f in flow.TIME_FIGURES] \
    + [f"{e} {s} delta delay" for e in flow.EDGES for s in ("same", "opposite")] \
    + [f"{g} {f}" for g in ("glitch_low", "glitch_high") for f in ("peak", "width")]


@pytest.mark.parametrize("figure", ROWS)
def test_model_against_full_net(model, ref, figure):
    row = next(r for r in flow.compare(model, ref) if r[0] == figure)
    name, m, r, err, bound, ok, gate = row
    gate.check(m, r, name)


def test_compare_covers_every_figure(model, ref):
    assert sorted(r[0] for r in flow.compare(model, ref)) == sorted(ROWS)


@pytest.mark.parametrize("sign", ["rise opposite delta > 0", "rise same delta < 0",
                                  "fall opposite delta > 0", "fall same delta < 0",
                                  "glitch_low peak > 0", "glitch_high peak < 0"])
@pytest.mark.parametrize("which", ["ref", "model"])
def test_physics_signs(ref, model, which, sign):
    assert flow.signs(ref if which == "ref" else model)[sign]


def test_coupling_matters_here(ref):
    """The case is a crosstalk case: each delta delay and glitch is outside the gates, so a
    fault that removes coupling cannot pass them."""
    for e in flow.EDGES:
        for s in ("same", "opposite"):
            d = ref[e]["delta"][s]
            assert abs(d) > gates.PLAYBACK_DELAY.bound(ref[e]["quiet"]["delay"])
    for g in ("glitch_low", "glitch_high"):
        assert abs(ref[g]["peak"]) > 10 * gates.PLAYBACK_GLITCH.abs


# Step 7: OpenSTA's quiet wire delay against ngspice's, full net.
def test_sta_wire_delay_against_ngspice(ref, tmp_path):
    for name, d_sta, d_ng, err, bound, ok, gate in flow.sta_compare(CASE, ref, tmp_path):
        gate.check(d_sta, d_ng, name)


def test_sta_check_catches_a_factor_of_two(ref, tmp_path):
    for name, d_sta, d_ng, *_ , gate in flow.sta_compare(CASE, ref, tmp_path):
        for wrong in (2 * d_sta, d_sta / 2):
            with pytest.raises(gates.GateError):
                gate.check(wrong, d_ng, name)


def test_sta_rise_and_fall_are_not_swapped(ref, tmp_path):
    """Rise and fall differ in ngspice by less than the gate here, so swapping cannot be
    caught on this net; what is checked is that each edge is compared with its own."""
    rows = flow.sta_compare(CASE, ref, tmp_path)
    assert [r[0] for r in rows] == ["rise quiet wire delay", "fall quiet wire delay"]
    assert rows[0][2] == ref["rise"]["quiet"]["wire_delay"]
    assert rows[1][2] == ref["fall"]["quiet"]["wire_delay"]


# Step 8: planted faults fail on the arc's value, outside its tolerance.
@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    """Model figures with one planted fault, each fault played once for the module."""
    runs = {}

    def get(fault):
        if fault not in runs:
            runs[fault] = _model(tmp_path_factory, (fault,))
        return runs[fault]
    return get


@pytest.mark.parametrize("edge", flow.EDGES)
@pytest.mark.parametrize("fault", ["cc_pf_as_ff", "aggressor_swapped"])
def test_fault_fails_on_delta_delay(faulted, ref, fault, edge):
    figs = faulted(fault)
    for s in ("same", "opposite"):
        with pytest.raises(gates.GateError):
            gates.PLAYBACK_DELAY.check(figs[edge]["delta"][s], ref[edge]["delta"][s])


@pytest.mark.parametrize("edge", flow.EDGES)
def test_fault_aggressor_swapped_leaves_quiet_alone(faulted, ref, edge):
    """The quiet deck does not pass through the fault: it still agrees."""
    gates.PLAYBACK_DELAY.check(faulted("aggressor_swapped")[edge]["quiet"]["delay"],
                               ref[edge]["quiet"]["delay"])


def test_fault_cc_pf_as_ff_fails_on_glitch(faulted, ref):
    for g in ("glitch_low", "glitch_high"):
        with pytest.raises(gates.GateError):
            gates.PLAYBACK_GLITCH.check(faulted("cc_pf_as_ff")[g]["peak"], ref[g]["peak"])


def test_fault_cc_to_ground_kills_the_glitch(faulted, ref):
    for g in ("glitch_low", "glitch_high"):
        peak = faulted("cc_to_ground")[g]["peak"]
        assert abs(peak) < gates.PLAYBACK_GLITCH.abs
        with pytest.raises(gates.GateError):
            gates.PLAYBACK_GLITCH.check(peak, ref[g]["peak"])


def test_unknown_fault_is_refused(tmp_path):
    with pytest.raises(ValueError, match="unknown fault"):
        flow.model(CASE, tmp_path, faults=("nofault",))
