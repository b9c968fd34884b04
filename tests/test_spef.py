"""SPEF reader: round trip, and bad input named by file and line."""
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
