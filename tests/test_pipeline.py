"""Steps 6-8 on every case CI plays: the reduced model against the full net in transistor-level
playback, the signs physics demands, OpenSTA against ngspice, and the planted faults."""
import re
from pathlib import Path

import pytest

from urcouplingreduce import cases, flow, gates

from conftest import PLAYED

# the cases CI plays (conftest.PLAYED: every RC case and CI_RLC; --all plays the rest)
CASE_NAMES = PLAYED
UNMET = Path(__file__).resolve().parents[1] / "UNMET.md"

# Step 6: every playback figure of the model within its gate of the full net's.
ROWS = [f"{e} {s} {f}" for e in flow.EDGES for s in flow.SCENARIOS for f in flow.TIME_FIGURES] \
    + [f"{e} {s} delta delay" for e in flow.EDGES for s in ("same", "opposite")] \
    + [f"{g} {f}" for g in ("glitch_low", "glitch_high") for f in ("peak", "width")]


@pytest.mark.parametrize("figure", ROWS)
@pytest.mark.parametrize("case", CASE_NAMES)
def test_model_against_full_net(figs, case, figure):
    row = next(r for r in flow.compare(figs(case, "model"), figs(case, "full"))
               if r[0] == figure)
    name, m, r, err, bound, ok, gate = row
    gate.check(m, r, f"{case} {name}")


@pytest.mark.parametrize("case", CASE_NAMES)
def test_compare_covers_every_figure(figs, case):
    assert sorted(r[0] for r in flow.compare(figs(case, "model"), figs(case, "full"))) \
        == sorted(ROWS)


SIGNS = ["rise opposite delta > 0", "rise same delta < 0", "fall opposite delta > 0",
         "fall same delta < 0", "glitch_low peak > 0", "glitch_high peak < 0"]


@pytest.mark.parametrize("sign", SIGNS)
@pytest.mark.parametrize("which", ["full", "model"])
@pytest.mark.parametrize("case", CASE_NAMES)
def test_physics_signs(figs, case, which, sign):
    assert flow.signs(figs(case, which))[sign]


def test_most_glitches_stay_below_the_receiver_threshold(figs):
    """A lecture needs ordinary nets: on most cases neither glitch takes the receiver pin
    across its input threshold (Liberty header), while the spine's do."""
    quiet = [n for n in CASE_NAMES
             if not any(figs(n, "full")[g]["crosses"] for g in ("glitch_low", "glitch_high"))]
    assert len(quiet) > len(CASE_NAMES) / 2, quiet
    assert all(figs("spine_rc", "full")[g]["crosses"] for g in ("glitch_low", "glitch_high"))


def test_coupling_matters_on_the_spine(figs):
    """The spine is a crosstalk case: each delta delay and glitch is outside the gates, so a
    fault that removes coupling cannot pass them."""
    ref = figs("spine_rc", "full")
    for e in flow.EDGES:
        for s in ("same", "opposite"):
            d = ref[e]["delta"][s]
            assert abs(d) > gates.PLAYBACK_DELAY.bound(ref[e]["quiet"]["delay"])
    for g in ("glitch_low", "glitch_high"):
        assert abs(ref[g]["peak"]) > 10 * gates.PLAYBACK_GLITCH.abs


# Step 7: OpenSTA's quiet wire delay against ngspice's, full net, on every case.
@pytest.fixture(scope="module")
def sta_rows(figs, tmp_path_factory):
    """sta_rows(case): OpenSTA against ngspice, one OpenSTA run a case for the module."""
    root, done = tmp_path_factory.mktemp("sta"), {}

    def get(case):
        if case not in done:
            done[case] = flow.sta_compare(case, figs(case, "full"), root / case)
        return done[case]
    return get


def unmet_sta_rows(text):
    """{case: {edge: error %}} of UNMET.md's rows for OpenSTA wire-delay misses."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"\|\s*\d+\s*\|\s*OpenSTA quiet wire delay .*?: (\w+)\s*\|(.*)\|\s*$",
                     line)
        if m:
            out[m.group(1)] = {e: float(v) for e, v in
                               re.findall(r"\b(rise|fall) ([+-]\d+\.\d)%", m.group(2))}
    return out


@pytest.mark.parametrize("case", CASE_NAMES)
def test_sta_wire_delay_against_ngspice(sta_rows, case):
    """Within the gate, or listed in UNMET.md with its measured error: never both, never
    neither.  The gate is not widened for a miss."""
    rows = sta_rows(case)
    misses = {name.split()[0]: 100 * err / d_ng
              for name, d_sta, d_ng, err, bound, ok, gate in rows if not ok}
    listed = unmet_sta_rows(UNMET.read_text()).get(case)
    if not misses:
        assert listed is None, f"{case} meets the OpenSTA gate: drop its row from UNMET.md"
        return
    assert listed is not None, (f"{case} misses the OpenSTA gate ({misses}) and UNMET.md "
                                f"has no row for it")
    assert set(listed) == set(misses), (listed, misses)
    for edge, pct in misses.items():
        assert abs(listed[edge] - pct) <= 0.15, (edge, listed[edge], pct)


def test_unmet_sta_rows_are_read():
    text = ("| 11 | OpenSTA quiet wire delay within 10% or 4 ps: some_case | rise -12.3%, "
            "fall +10.1% (58.0 ps vs 66.1 ps) |")
    assert unmet_sta_rows(text) == {"some_case": {"rise": -12.3, "fall": 10.1}}


def test_sta_check_catches_a_factor_of_two(sta_rows):
    for name, d_sta, d_ng, *_, gate in sta_rows("spine_rc"):
        for wrong in (2 * d_sta, d_sta / 2):
            with pytest.raises(gates.GateError):
                gate.check(wrong, d_ng, name)


def test_sta_rise_and_fall_are_not_swapped(sta_rows, figs):
    """Rise and fall differ in ngspice by less than the gate on the spine, so swapping cannot
    be caught there; what is checked is that each edge is compared with its own."""
    rows = sta_rows("spine_rc")
    ref = figs("spine_rc", "full")
    assert [r[0] for r in rows] == ["rise quiet wire delay", "fall quiet wire delay"]
    assert rows[0][2] == ref["rise"]["quiet"]["wire_delay"]
    assert rows[1][2] == ref["fall"]["quiet"]["wire_delay"]


# Step 8: planted faults fail on the arc's value, outside its tolerance.
@pytest.mark.parametrize("edge", flow.EDGES)
@pytest.mark.parametrize("fault", ["cc_pf_as_ff", "aggressor_swapped"])
def test_fault_fails_on_delta_delay(figs, fault, edge):
    ref = figs("spine_rc", "full")
    bad = figs("spine_rc", fault)
    for s in ("same", "opposite"):
        with pytest.raises(gates.GateError):
            gates.PLAYBACK_DELAY.check(bad[edge]["delta"][s], ref[edge]["delta"][s])


@pytest.mark.parametrize("edge", flow.EDGES)
def test_fault_aggressor_swapped_leaves_quiet_alone(figs, edge):
    """The quiet deck does not pass through the fault: it still agrees."""
    gates.PLAYBACK_DELAY.check(figs("spine_rc", "aggressor_swapped")[edge]["quiet"]["delay"],
                               figs("spine_rc", "full")[edge]["quiet"]["delay"])


def test_fault_cc_pf_as_ff_fails_on_glitch(figs):
    for g in ("glitch_low", "glitch_high"):
        with pytest.raises(gates.GateError):
            gates.PLAYBACK_GLITCH.check(figs("spine_rc", "cc_pf_as_ff")[g]["peak"],
                                        figs("spine_rc", "full")[g]["peak"])


def test_fault_cc_to_ground_kills_the_glitch(figs):
    for g in ("glitch_low", "glitch_high"):
        peak = figs("spine_rc", "cc_to_ground")[g]["peak"]
        assert abs(peak) < gates.PLAYBACK_GLITCH.abs
        with pytest.raises(gates.GateError):
            gates.PLAYBACK_GLITCH.check(peak, figs("spine_rc", "full")[g]["peak"])


def test_unknown_fault_is_refused(tmp_path):
    with pytest.raises(ValueError, match="unknown fault"):
        flow.model("spine_rc", tmp_path, faults=("nofault",))


@pytest.mark.parametrize("case", CASE_NAMES)
def test_model_crosses_the_threshold_as_often_as_the_net(figs, case):
    """Where an aggressor pulls the receiver pin back across 50%, the model must too."""
    full, model = figs(case, "full"), figs(case, "model")
    for e in flow.EDGES:
        for s in flow.SCENARIOS:
            assert model[e][s]["crossings"] == full[e][s]["crossings"], (e, s)


def test_figure_classes_partition_the_figures(figs, tmp_path):
    """Every compared figure falls in exactly one class of the summary and histograms."""
    from urcouplingreduce import plots, report
    rows = {n: flow.compare(figs(n, "model"), figs(n, "full")) for n in CASE_NAMES}
    for rs in rows.values():
        for r in rs:
            assert sum(takes(r[0]) for takes in report.CLASSES.values()) == 1, r[0]
    assert plots.error_histograms(rows, tmp_path / "e.png", report.CLASSES).stat().st_size


def test_summary_is_si_json_and_a_table_row(figs, read_back, reduced, tmp_path):
    import json
    from urcouplingreduce import report
    ref, mod = figs("q1_scd_m3_1000_3agg", "full"), figs("q1_scd_m3_1000_3agg", "model")
    rows = flow.compare(mod, ref)
    sta = flow.sta_compare("q1_scd_m3_1000_3agg", ref, tmp_path)
    s = report.summary("q1_scd_m3_1000_3agg", read_back["q1_scd_m3_1000_3agg"],
                       reduced["q1_scd_m3_1000_3agg"], ref, mod, rows, sta,
                       report.victim_run(cases.layout("q1_scd_m3_1000_3agg")))
    back = json.loads(json.dumps(s))
    assert back["quiet_delay"]["rise"] == ref["rise"]["quiet"]["delay"]     # seconds
    assert 1e-3 < back["victim_run"] < 2e-3                                  # metres
    assert len(back["aggressors"]) == 3 and back["q"] == 2
    assert back["model_error"]["glitch_peak"]["error"] < gates.PLAYBACK_GLITCH.abs
    table = report.cases_table([s])
    assert table.count("| q1_scd_m3_1000_3agg |") == 1
