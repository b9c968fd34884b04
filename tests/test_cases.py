"""The committed cases are what the kit writes, small, and cover what the specification asks; a
case naming a cell or pin the kit lacks, or a pin with no tie-off rule, is a clear error."""
import dataclasses

import pytest

from urcouplingreduce import cases, cells, gates, geometry, report
from urcouplingreduce.cases import (BUF8_X, CLK, DFRBP1_Q, DFRBP2_Q, GATE, GATE_N, INV4_Y,
                                    RESET_B, SCD, Aggressor, CaseError, End)

CASE_NAMES = list(cases.CASES)
# The case set the issue asks for (issue 5): counts and ranges.
MIN_CASES, MIN_THREE_AGGRESSOR_NETS, MIN_AGGRESSOR_SHARE = 15, 4, 0.05
MIN_RLC_CASES = 3      # issue 14
SHORT_UM, LONG_UM = 100.0, 1000.0
LOW_SHARE, HIGH_SHARE = 0.15, 0.60


@pytest.mark.parametrize("case", CASE_NAMES)
def test_committed_case_equals_a_fresh_write(tmp_path, case):
    fresh = cases.write(case, folder=tmp_path)
    assert fresh.read_bytes() == cases.spef_path(case).read_bytes(), \
        f"{cases.spef_path(case)} is stale: run python -m urcouplingreduce.cases"


@pytest.mark.parametrize("case", CASE_NAMES)
def test_case_size_under_limit(case):
    size = cases.spef_path(case).stat().st_size
    assert size < gates.CASE_MAX_BYTES, f"{case}: {size} bytes"


def test_every_case_file_is_a_case():
    assert sorted(p.stem for p in cases.CASES_DIR.glob("*.spef")) == sorted(CASE_NAMES)


def test_spine_shape(spine):
    assert list(spine.nets) == ["victim", "agg1", "agg2"]
    assert spine.instances() == {
        "u_vdrv": "sg13g2_dfrbp_1", "u_vrcv": "sg13g2_dfrbp_1",
        "u_agg1": "sg13g2_buf_8", "u_a1rcv": "sg13g2_dllrq_1",
        "u_agg2": "sg13g2_inv_4", "u_a2rcv": "sg13g2_slgcp_1"}
    # A real ladder: at least 20 sections on each run (vias and risers aside).
    for net in spine.nets.values():
        assert len(net.res) >= 20 + 4
        assert min(r for *_, r in net.res) > 0
    # Coupling at least 30% of the victim's total capacitance.
    cc = spine.coupling_cap("victim", "agg1") + spine.coupling_cap("victim", "agg2")
    assert cc >= 0.30 * spine.total_cap("victim")


def _share(cn, agg=None):
    aggs = [agg] if agg else [n for n in cn.nets if n != "victim"]
    return sum(cn.coupling_cap("victim", a) for a in aggs) / cn.total_cap("victim")


def test_case_set_covers_the_specification(read_back, kit):
    assert len(CASE_NAMES) >= MIN_CASES
    cs = cases.CASES.values()
    pairs = {(c.driver, c.receiver) for c in cs}
    for d in (DFRBP1_Q, DFRBP2_Q):
        for r in (GATE_N, SCD, GATE, CLK, RESET_B):
            assert (d, r) in pairs, (d, r)
    assert {a.driver for c in cs for a in c.aggressors} == {BUF8_X, INV4_Y}
    three = [c.name for c in cs if len(c.aggressors) == 3
             and all(_share(read_back[c.name], a) >= MIN_AGGRESSOR_SHARE
                     for a in read_back[c.name].nets if a != "victim")]
    assert len(three) >= MIN_THREE_AGGRESSOR_NETS, three
    runs = [report.victim_run(cases.layout(n)) * 1e6 for n in CASE_NAMES]
    assert min(runs) < SHORT_UM and max(runs) >= LONG_UM
    assert {c.layer for c in cs} == {"Metal2", "Metal3", "TopMetal1", "TopMetal2"}
    # RLC nets: the specification's "a few", on the top metals only, each in its roles
    rlc = [c for c in cs if c.inductance]
    assert len(rlc) >= MIN_RLC_CASES
    assert {c.layer for c in rlc} == {"TopMetal1", "TopMetal2"}
    assert all(read_back[c.name].inductance(n) > 0 for c in rlc for n in read_back[c.name].nets)
    assert not any(read_back[c.name].inductance(n) for c in cs if not c.inductance
                   for n in read_back[c.name].nets)
    smin = {c.layer: cells_smin(kit, c.layer) for c in cs}
    spacings = {round(a.spacing / smin[c.layer], 6) for c in cs for a in c.aggressors}
    assert {1.0, 2.0} <= spacings
    shares = [_share(cn) for cn in read_back.values()]
    assert min(shares) <= LOW_SHARE and max(shares) >= HIGH_SHARE


def test_ci_sample_covers_every_pin_both_drivers_and_aggressor_counts():
    """The cases CI searches and checks against the independent path (conftest.SEARCHED)."""
    from conftest import SEARCHED
    cs = [cases.get(n) for n in SEARCHED]
    assert {c.receiver for c in cs} == {GATE_N, SCD, GATE, CLK, RESET_B}
    assert {c.driver for c in cs} == {DFRBP1_Q, DFRBP2_Q}
    assert {len(c.aggressors) for c in cs} == {2, 3}
    assert {a.driver for c in cs for a in c.aggressors} == {BUF8_X, INV4_Y}


def test_ci_plays_a_sample_that_covers_the_set():
    """conftest.PLAYED: every victim driver and receiver pin pair of the set, both RC
    layers, two and three aggressors, the longest RC net, and an RLC case."""
    from conftest import PLAYED
    played = [cases.get(n) for n in PLAYED]

    def pairs(cs):
        return {(c.driver, c.receiver) for c in cs}
    assert pairs(played) == pairs(cases.CASES.values())
    rc = [c for c in played if not c.inductance]
    assert {c.layer for c in rc} == {c.layer for c in cases.CASES.values() if not c.inductance}
    assert {len(c.aggressors) for c in played} == {2, 3}
    assert max(c.run_um for c in rc) == max(c.run_um for c in cases.CASES.values()
                                            if not c.inductance)
    assert any(c.inductance for c in played)


def cells_smin(kit, layer):
    from urcouplingreduce.stack import read_itf
    return read_itf(str(kit.itf)).conductors[layer].smin


@pytest.mark.parametrize("case", CASE_NAMES)
def test_each_aggressor_couples_to_the_victim(read_back, case):
    assert 2 <= len(cases.get(case).aggressors) <= 3
    for a in read_back[case].nets:
        if a != "victim":
            assert read_back[case].coupling_cap("victim", a) > 0, a


def test_tie_rules_put_the_spine_receivers_in_their_old_state(kit):
    """The rule table reproduces the spine's hand-tied receivers: dfrbp_1 D low, RESET_B
    high; dllrq_1 D low, RESET_B high; slgcp_1 CLK and SCE low."""
    lines = cells.instances(kit, cases.get("spine_rc").roles())
    assert "Xu_vrcv u_vrcv_q u_vrcv_q_n r_victim 0 vdd vdd 0 sg13g2_dfrbp_1" in lines
    assert "Xu_a1rcv u_a1rcv_q 0 r_agg1 vdd vdd 0 sg13g2_dllrq_1" in lines
    assert "Xu_a2rcv u_a2rcv_gclk 0 r_agg2 0 vdd 0 sg13g2_slgcp_1" in lines
    assert "Xu_vdrv d_victim u_vdrv_q_n clk d_vdrv rst_vdrv vdd 0 sg13g2_dfrbp_1" in lines


def test_scan_receiver_is_in_scan_mode(kit):
    """sdfbbp_1 on SCD: SCE high (SCD is the live data input), SET_B and RESET_B high."""
    roles = cases.get("q2_scd_m2_80").roles()
    line = next(l for l in cells.instances(kit, roles) if l.startswith("Xu_vrcv "))
    # Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS
    assert line.split()[1:-1] == ["u_vrcv_q", "u_vrcv_q_n", "0", "0", "vdd", "r_victim",
                                  "vdd", "vdd", "vdd", "0"]


def _bad(**change):
    return dataclasses.replace(cases.get("spine_rc"), name="bad_case", **change)


@pytest.mark.parametrize("change,says", [
    (dict(receiver=End("sg13g2_nocell_1", "CLK")),
     r"case bad_case: cell 'sg13g2_nocell_1' is not in .*sg13g2_stdcell\.spice"),
    (dict(receiver=End("sg13g2_dfrbp_1", "CLKX")),
     r"case bad_case: cell sg13g2_dfrbp_1 has no pin 'CLKX'"),
    (dict(receiver=End("sg13g2_dfrbp_1", "Q")),
     r"case bad_case: pin sg13g2_dfrbp_1/Q is not an input"),
    (dict(driver=End("sg13g2_dfrbp_1", "D")),
     r"case bad_case: pin sg13g2_dfrbp_1/D is not an output"),
    (dict(receiver=End("sg13g2_dlhq_1", "D")),
     r"case bad_case: pin sg13g2_dlhq_1/GATE \(function 'gate'\) has no tie-off rule"),
    (dict(driver=End("sg13g2_buf_8", "X")),
     r"case bad_case: cell sg13g2_buf_8 has 0 'clock' pins"),
    (dict(aggressors=(Aggressor(BUF8_X, GATE_N),)),
     r"case bad_case: 1 aggressors; a case has 2 or 3"),
    (dict(aggressors=(Aggressor(BUF8_X, GATE_N), Aggressor(End("sg13g2_nand2_1", "Y"), CLK, -1))),
     r"case bad_case: aggressor driver sg13g2_nand2_1 has inputs \['A', 'B'\]"),
])
def test_bad_case_is_a_clear_error(kit, change, says):
    with pytest.raises(CaseError, match=says):
        cases.layout("bad_case", kit, _bad(**change))


def test_unknown_case_is_an_error():
    with pytest.raises(CaseError, match="unknown case 'nocase'"):
        cases.get("nocase")


def test_geometry_refuses_overlapping_spans(kit):
    bad = _bad(aggressors=(Aggressor(BUF8_X, GATE_N, -1, 0.42, (0.0, 0.6)),
                           Aggressor(INV4_Y, GATE, -1, 0.42, (0.5, 1.0))))
    with pytest.raises(geometry.GeometryError, match="bad_case: agg1 and agg2 share the track"):
        cases.layout("bad_case", kit, bad)


def test_case_roles_name_every_instance_once():
    for c in cases.CASES.values():
        insts = [i for _, d, r in c.roles() for i in (d[0], r[0])]
        assert len(insts) == len(set(insts)), c.name
