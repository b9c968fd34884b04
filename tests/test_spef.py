"""SPEF reader: round trip, and bad input named by file and line."""
import re

import pytest

from urcouplingreduce import cases, spef


def test_round_trip(tmp_path, kit):
    cn = cases.net("spine_rc", kit)
    back = spef.read(spef.write(cn, tmp_path / "x.spef")).coupled()
    for n in cn.nets:
        assert back.wire_resistance(n) == pytest.approx(cn.wire_resistance(n), rel=1e-5)
        assert back.total_cap(n) == pytest.approx(cn.total_cap(n), rel=1e-5)
    assert len(back.ccap) == len(cn.ccap)
    assert back.ports() == cn.ports()


def _broken(tmp_path, old, new):
    text = cases.spef_path("spine_rc").read_text()
    assert old in text
    p = tmp_path / "broken.spef"
    p.write_text(text.replace(old, new, 1))
    return p


@pytest.mark.parametrize("old,new,says", [
    ("*C_UNIT 1 FF", "*C_UNIT 1 AF", r"broken.spef:12: unknown unit 'AF'"),
    ("*DIVIDER /\n", "", r"broken.spef:\d+: header lacks \*DIVIDER"),
    ("*RES\n1 u_vdrv:Q", "*RES\n1 u_vdrv:Q victim:1", r"broken.spef:\d+: \*RES line needs 4 fields"),
    ("*END", "", r"broken.spef:\d+: \*D_NET agg1 starts before \*END of victim"),
    ("1 victim:1 0.", "1 victim:1 x0.", r"broken.spef:\d+: not a number"),
    ("*CONN\n*I u_vdrv:Q O *D sg13g2_dfrbp_1\n*I u_vrcv:CLK I *D sg13g2_dfrbp_1\n", "",
     r"broken.spef:16: D_NET victim has an empty \*CONN"),
])
def test_bad_input_names_file_and_line(tmp_path, old, new, says):
    with pytest.raises(spef.SpefError, match=says):
        spef.read(_broken(tmp_path, old, new))


def test_missing_file_is_named(tmp_path):
    with pytest.raises(spef.SpefError, match="nofile.spef"):
        spef.read(tmp_path / "nofile.spef")


# -- *D_NET total against its *CAP lines (spef.DNET_TOTAL): just past and just inside ----

EPS = 1e-3


def _victim_cap_sum_ff():
    n = spef.read(cases.spef_path("spine_rc")).nets["victim"]
    return (sum(c for _, c in n.cap) + sum(c for *_, c in n.ccap)) / 1e-15


def _with_total(tmp_path, total_ff, pin_cap="NONE"):
    text = cases.spef_path("spine_rc").read_text()
    assert "*D_NET victim 126.886\n" in text and '"PIN_CAP NONE"' in text
    p = tmp_path / "total.spef"
    p.write_text(text.replace("*D_NET victim 126.886\n", f"*D_NET victim {total_ff!r}\n")
                 .replace('"PIN_CAP NONE"', f'"PIN_CAP {pin_cap}"'))
    return p


@pytest.mark.parametrize("side", (+1, -1), ids=("sum-over", "sum-under"))
@pytest.mark.parametrize("k,ok", [(1 - EPS, True), (1 + EPS, False)], ids=("inside", "past"))
def test_dnet_total_gate_edges(tmp_path, side, k, ok):
    """The caps' sum S against the written total T: |S - T| <= rel * T reads, past it not."""
    s = _victim_cap_sum_ff()
    total = s / (1 + side * spef.DNET_TOTAL.rel * k)        # S - T = side * rel * k * T
    p = _with_total(tmp_path, total)
    if ok:
        spef.read(p)
    else:
        with pytest.raises(spef.SpefError, match=r"total.spef:16: \*D_NET victim total .* "
                                                 r"but its \*CAP lines sum to 126\.886"):
            spef.read(p)
    assert spef.DNET_TOTAL.ok(s, total) == ok


@pytest.mark.parametrize("k,ok", [(1 - EPS, True), (1 + EPS, False), (-500.0, True)],
                         ids=("sum-over-inside", "sum-over-past", "pin-caps-in-total"))
def test_dnet_total_may_hold_pin_caps_when_pin_cap_is_not_none(tmp_path, k, ok):
    """With PIN_CAP INPUT_OUTPUT the total also holds pin caps the file does not list: a
    total above the sum (here by 100%) reads; a sum above the total past the gate does not."""
    s = _victim_cap_sum_ff()
    p = _with_total(tmp_path, s / (1 + spef.DNET_TOTAL.rel * k), "INPUT_OUTPUT")
    if ok:
        spef.read(p)
    else:
        with pytest.raises(spef.SpefError, match=r"total.spef:16: .*sum to 126\.886"):
            spef.read(p)


def test_reader_keeps_rlc_inductors(tmp_path, kit):
    """*INDUC: read in henry, and a part of the net's tree (an inductor in series joins
    the driver to the rest of the net)."""
    import dataclasses
    cn = cases.net("spine_rc", kit)
    v = cn.nets["victim"]
    a, b, r = v.res[0]
    v2 = dataclasses.replace(v, res=[(a, "victim:m", r)] + v.res[1:],
                             ind=[("victim:m", b, 2e-9)])
    back = spef.read(spef.write(dataclasses.replace(cn, nets={**cn.nets, "victim": v2}),
                                tmp_path / "rlc.spef")).coupled()
    assert back.nets["victim"].ind == [("victim:m", b, 2e-9)]


@pytest.mark.parametrize("fault", sorted(spef.FAULTS))
def test_planted_writer_faults_still_read(tmp_path, kit, fault):
    """A planted fault must fail on the arc's value, not in the reader."""
    cn = cases.net("spine_rc", kit)
    spef.read(spef.write(cn, tmp_path / "f.spef", faults=(fault,))).coupled()


def test_openrcx_style_file_reads(tmp_path):
    """*NAME_MAP, PF units, couplings listed in the other net's node order, pin caps on
    *CONN nodes: as OpenRCX writes them (seen on this machine)."""
    text = """*SPEF "ieee 1481-1999"
*DESIGN "two"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 a
*2 b
*3 u1
*4 u2
*5 u3
*6 u4

*D_NET *1 0.0035
*CONN
*I *4:A I *D sg13g2_inv_4
*I *3:Y O *D sg13g2_inv_4
*CAP
1 *4:A 0.0005
2 *1:1 0.001
3 *1:1 *2:1 0.002
*RES
1 *3:Y *1:1 10
2 *1:1 *4:A 20
*END

*D_NET *2 0.0027
*CONN
*I *5:Y O *D sg13g2_inv_4
*I *6:A I *D sg13g2_inv_4
*CAP
1 *2:1 0.0007
2 *1:1 *2:1 0.002
*RES
1 *5:Y *2:1 10
2 *2:1 *6:A 20
*END
"""
    p = tmp_path / "rcx.spef"
    p.write_text(text)
    cn = spef.read(p).coupled()
    assert cn.ccap == [("a:1", "b:1", pytest.approx(2e-15))]
    assert cn.nets["a"].driver.node == "u1:Y" and cn.nets["b"].receiver.node == "u4:A"


@pytest.mark.parametrize("case", [n for n, c in cases.CASES.items() if c.inductance])
def test_rlc_round_trip_keeps_every_inductor(tmp_path, kit, case):
    """*INDUC and *L_UNIT written and read back: every inductor, its nodes and its value (6
    significant digits), and each net's R, C and L."""
    cn = cases.net(case, kit)
    path = spef.write(cn, tmp_path / "x.spef")
    text = path.read_text()
    assert "*L_UNIT 1 HENRY" in text and text.count("*INDUC") == len(cn.nets)
    back = spef.read(path).coupled()
    for n in cn.nets:
        a, b = cn.nets[n].ind, back.nets[n].ind
        assert [x[:2] for x in a] == [x[:2] for x in b]
        assert [x[2] for x in b] == pytest.approx([x[2] for x in a], rel=5e-6)
        assert back.inductance(n) == pytest.approx(cn.inductance(n), rel=5e-6)
        assert back.wire_resistance(n) == pytest.approx(cn.wire_resistance(n), rel=1e-5)
        assert back.total_cap(n) == pytest.approx(cn.total_cap(n), rel=1e-5)


def test_inductance_in_microhenry_reads_the_same(tmp_path):
    case = next(n for n, c in cases.CASES.items() if c.inductance)
    text = cases.spef_path(case).read_text()
    uh = re.sub(r"(?ms)(^\*INDUC\n)(.*?)(?=^\*)", lambda m: m.group(1) + "".join(
        f"{k} {a} {b} {float(v) * 1e6:.9g}\n" for k, a, b, v in
        (ln.split() for ln in m.group(2).splitlines())), text)
    p = tmp_path / "uh.spef"
    p.write_text(uh.replace("*L_UNIT 1 HENRY", "*L_UNIT 1 UH"))
    a, b = spef.read(cases.spef_path(case)).coupled(), spef.read(p).coupled()
    for n in a.nets:
        assert b.inductance(n) == pytest.approx(a.inductance(n), rel=1e-9)
