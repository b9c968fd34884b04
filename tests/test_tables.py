"""The kit's shipped timing tables as a second reference: NLDM lookup, arc and table choice,
units, and the specification's median gate (plain netlists) on every case's ngspice figures."""
import dataclasses
import re

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from urcouplingreduce import cases, gates, liberty, spef, sta, tables

from conftest import PLAYED

CASE_NAMES = PLAYED      # the cases CI plays (conftest.PLAYED)


def _table(idx1, idx2, values, variables=(tables.SLEW, tables.LOAD)):
    return liberty.Table("made", 1, "cell_rise", "made", variables,
                         (tuple(idx1), tuple(idx2)), tuple(tuple(r) for r in values))


def _lookup(t, slew, load):
    return tables.interpolate(t, **{tables.SLEW: slew, tables.LOAD: load})


def _mini(tmp_path, name="mini.lib", time_unit="1ns", cap_unit="pf", scale=1.0,
          swapped=False, derate=1, arc_tables=("cell_rise", "cell_fall"), values=None):
    """A small Liberty: cell 'mini_inv' (A -> Y, negative_unate) with a 2x3 delay table
    whose values are in `time_unit` and loads in `cap_unit`; `scale` multiplies both (1000
    for ps and fF).  swapped: the template lists the load as variable_1."""
    v1, v2 = ((tables.LOAD, tables.SLEW) if swapped else (tables.SLEW, tables.LOAD))
    slews, loads = ("0.01, 0.1" if not swapped else "0.001, 0.01, 0.1",
                    "0.001, 0.01, 0.1" if not swapped else "0.01, 0.1")
    slews = ", ".join(f"{float(x) * scale:g}" for x in slews.split(","))
    loads = ", ".join(f"{float(x) * scale:g}" for x in loads.split(","))
    if values is None:
        rows = ([[0.1, 0.2, 0.5], [0.15, 0.3, 0.7]] if not swapped
                else [[0.1, 0.15], [0.2, 0.3], [0.5, 0.7]])
        values = ", ".join('"' + ", ".join(f"{x * scale:g}" for x in r) + '"' for r in rows)
    body = "\n".join(f"""        {t} (DELAY_2x3) {{
          index_1 ("{slews}");
          index_2 ("{loads}");
          values ({values});
        }}""" for t in arc_tables)
    text = f"""library (mini) {{
  time_unit : "{time_unit}";
  voltage_unit : "1V";
  capacitive_load_unit (1,{cap_unit});
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : {derate};
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (DELAY_2x3) {{
    variable_1 : {v1};
    variable_2 : {v2};
  }}
  cell (mini_inv) {{
    pin (A) {{
      direction : input;
      capacitance : {0.002 * scale:g};
    }}
    pin (Y) {{
      direction : output;
      function : "!A";
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
{body}
      }}
    }}
  }}
}}
"""
    p = tmp_path / name
    p.write_text(text)
    return p


# --- interpolation ---------------------------------------------------------------------------

def test_interpolation_exact_at_grid_points(kit):
    t = liberty.timing_table("sg13g2_dfrbp_1", "Q", "CLK", "cell_rise", "rising_edge",
                             kit.liberty)
    for i, s in enumerate(t.index[0]):
        for j, c in enumerate(t.index[1]):
            assert _lookup(t, s, c) == pytest.approx(t.values[i][j], rel=1e-12)


def test_interpolation_reproduces_a_bilinear_function_inside_and_outside():
    def f(x, y):
        return 3e-11 + 0.7 * x + 2.5e3 * y + 4e12 * x * y

    xs, ys = (2e-11, 1e-10, 3.5e-10, 1.2e-9), (1e-15, 2e-14, 9e-14, 3e-13)
    t = _table(xs, ys, [[f(x, y) for y in ys] for x in xs])
    rng = np.random.default_rng(7)
    # inside, and up to half the span past every edge (linear extrapolation)
    for x, y in zip(rng.uniform(-5e-10, 1.8e-9, 200), rng.uniform(-1.5e-13, 4.5e-13, 200)):
        assert _lookup(t, x, y) == pytest.approx(f(x, y), rel=1e-10, abs=1e-22)


def test_interpolation_against_an_independent_evaluation(kit):
    for cell, pin, rel, tt in (("sg13g2_buf_8", "X", "A", "combinational"),
                               ("sg13g2_dfrbp_2", "Q", "CLK", "rising_edge")):
        for name in ("cell_rise", "cell_fall"):
            t = liberty.timing_table(cell, pin, rel, name, tt, kit.liberty)
            ref = RegularGridInterpolator(t.index, np.array(t.values), method="linear",
                                          bounds_error=False, fill_value=None)
            rng = np.random.default_rng(11)
            lo = [a[0] - 0.2 * (a[-1] - a[0]) for a in t.index]
            hi = [a[-1] + 0.2 * (a[-1] - a[0]) for a in t.index]
            for x, y in rng.uniform(lo, hi, (300, 2)):
                assert _lookup(t, x, y) == pytest.approx(float(ref([[x, y]])[0]), rel=1e-12)


def test_extrapolation_is_linear_past_each_edge():
    t = _table((1.0, 2.0), (10.0, 20.0), [[1.0, 2.0], [3.0, 5.0]])
    assert _lookup(t, 0.0, 10.0) == pytest.approx(-1.0)     # slope 2 along slew at load 10
    assert _lookup(t, 3.0, 20.0) == pytest.approx(8.0)      # slope 3 at load 20
    assert _lookup(t, 1.0, 30.0) == pytest.approx(3.0)      # slope 0.1 along load
    # past a corner: the border cell's bilinear surface,
    # f = 1 + 2(s-1) + 0.1(c-10) + 0.1(s-1)(c-10) = 1 + 4 + 2 + 4
    assert _lookup(t, 3.0, 30.0) == pytest.approx(11.0)


def test_axes_are_taken_by_variable_name_not_position(tmp_path):
    a = liberty.timing_table("mini_inv", "Y", "A", "cell_rise", path=_mini(tmp_path, "a.lib"))
    b = liberty.timing_table("mini_inv", "Y", "A", "cell_rise",
                             path=_mini(tmp_path, "b.lib", swapped=True))
    assert a.variables == (tables.SLEW, tables.LOAD)
    assert b.variables == (tables.LOAD, tables.SLEW)
    for s, c in ((2e-11, 3e-15), (6e-11, 4e-14), (1.5e-10, 2e-13)):
        assert _lookup(a, s, c) == pytest.approx(_lookup(b, s, c), rel=1e-12)
    with pytest.raises(tables.TablesError, match=r"is indexed by"):
        tables.interpolate(a, slew=1e-10, load=1e-14)


# --- arcs and tables -------------------------------------------------------------------------

def _line(path, n):
    return path.read_text().splitlines()[n - 1]


def test_lookup_picks_the_arc_and_table(kit):
    lib = kit.liberty
    got = {}
    for cell, pin, rel, tt in (("sg13g2_dfrbp_1", "Q", "CLK", "rising_edge"),
                               ("sg13g2_dfrbp_2", "Q", "CLK", "rising_edge"),
                               ("sg13g2_buf_8", "X", "A", "combinational"),
                               ("sg13g2_inv_4", "Y", "A", "combinational")):
        # a load where the cell's rise and fall differ: the 5th of its table's 7 loads (at
        # light loads buf_8 and inv_4 rise and fall within 1% of each other)
        load = liberty.timing_table(cell, pin, rel, "cell_rise", tt, lib).index[1][4]
        for e in tables.EDGES:
            d, arc, t = tables.arc_delay(cell, pin, rel, e, sta.INPUT_TRANSITION, load, tt, lib)
            got[(cell, e)] = (d, arc)
            # the table is the one of its name inside the right timing group of the file
            assert _line(lib, t.line).strip().startswith(f"{tables.DELAY_TABLE[e]} (")
            assert arc.line < t.line
            assert f'related_pin : "{rel}"' in _line(lib, arc.line + 1)
            assert 0 < d < 1e-9
        r, f = got[(cell, "rise")][0], got[(cell, "fall")][0]
        assert abs(r - f) > 0.05 * min(r, f), cell
    senses = {c: got[(c, "rise")][1] for c in ("sg13g2_dfrbp_1", "sg13g2_buf_8", "sg13g2_inv_4")}
    assert senses["sg13g2_buf_8"].timing_sense == "positive_unate"
    assert senses["sg13g2_inv_4"].timing_sense == "negative_unate"
    assert senses["sg13g2_dfrbp_1"].timing_type == "rising_edge"
    # which input edge drives which output edge
    assert [tables.input_edge(senses["sg13g2_inv_4"], e) for e in tables.EDGES] == \
        ["fall", "rise"]
    assert [tables.input_edge(senses["sg13g2_buf_8"], e) for e in tables.EDGES] == \
        ["rise", "fall"]
    assert [tables.input_edge(senses["sg13g2_dfrbp_1"], e) for e in tables.EDGES] == \
        ["rise", "rise"]
    # the kit's own sense reader agrees
    assert liberty.timing_sense("sg13g2_inv_4", "Y", "A", lib) == "negative_unate"


def test_a_non_unate_combinational_arc_has_no_input_edge():
    arc = liberty.Arc("made", 3, "c", "Y", "A", "combinational", "non_unate", {})
    with pytest.raises(tables.TablesError, match=r"^made:3: .*non_unate"):
        tables.input_edge(arc, "rise")


def test_units_ns_pf_and_ps_ff_give_the_same_si(tmp_path):
    a = liberty.timing_table("mini_inv", "Y", "A", "cell_fall", path=_mini(tmp_path, "ns.lib"))
    b = liberty.timing_table("mini_inv", "Y", "A", "cell_fall",
                             path=_mini(tmp_path, "ps.lib", "1ps", "ff", scale=1000.0))
    assert a.index[0] == pytest.approx((1e-11, 1e-10), rel=1e-12)          # 0.01 ns
    assert a.index[1] == pytest.approx((1e-15, 1e-14, 1e-13), rel=1e-12)   # 0.001 pF
    assert a.values[1][2] == pytest.approx(7e-10, rel=1e-12)              # 0.7 ns
    for u, v in zip(a.index + (np.ravel(a.values),), b.index + (np.ravel(b.values),)):
        assert np.allclose(u, v, rtol=1e-12, atol=0)
    pa = liberty.pin_capacitance("mini_inv", "A", _mini(tmp_path, "ns.lib"))
    assert pa == pytest.approx(2e-15, rel=1e-12)


def test_slew_derate_divides_the_measured_slew(tmp_path, kit):
    h = liberty.header(kit.liberty)
    assert h.slew_derate_from_library == 1
    assert tables.table_slew(sta.CLOCK_TRANSITION, h) == sta.CLOCK_TRANSITION
    h2 = liberty.header(_mini(tmp_path, derate=0.5))
    assert tables.table_slew(100e-12, h2) == pytest.approx(200e-12)
    with pytest.raises(tables.TablesError, match="not positive"):
        tables.table_slew(1e-10, dataclasses.replace(h, slew_derate_from_library=0.0))


@pytest.mark.parametrize("args, what", [
    (("nocell", "Y", "A"), "no cell 'nocell'"),
    (("mini_inv", "Z", "A"), "has no pin 'Z'"),
    (("mini_inv", "Y", "B"), "no combinational arc from 'B'"),
    (("mini_inv", "Y", "A", "rising_edge"), "no rising_edge arc from 'A'"),
])
def test_a_missing_cell_pin_or_arc_names_file_and_line(tmp_path, args, what):
    p = _mini(tmp_path)
    with pytest.raises(liberty.LibertyError, match=rf"^{re.escape(str(p))}:\d+: .*{what}"):
        liberty.timing_arc(*args, path=p)


def test_a_missing_table_or_bad_values_name_file_and_line(tmp_path):
    p = _mini(tmp_path, "rise_only.lib", arc_tables=("cell_rise",))
    with pytest.raises(tables.TablesError, match=rf"^{re.escape(str(p))}:\d+: .*no cell_fall"):
        tables.arc_delay("mini_inv", "Y", "A", "fall", 1e-10, 1e-14, path=p)
    p = _mini(tmp_path, "short.lib", values='"0.1, 0.2", "0.3, 0.4"')
    with pytest.raises(liberty.LibertyError, match=rf"^{re.escape(str(p))}:\d+: .*values"):
        liberty.timing_arc("mini_inv", "Y", "A", path=p)
    text = _mini(tmp_path, "t.lib").read_text().replace("cell_rise (DELAY_2x3)",
                                                         "cell_rise (NO_SUCH)")
    p = tmp_path / "notemplate.lib"
    p.write_text(text)
    with pytest.raises(liberty.LibertyError,
                       match=rf"^{re.escape(str(p))}:\d+: lu_table_template 'NO_SUCH'"):
        liberty.timing_arc("mini_inv", "Y", "A", path=p)


# --- the load a driver sees ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["spine_rc", "q1_scd_m3_1000_3agg"])
def test_net_load_is_the_spef_total_plus_the_receiver_pin(kit, name):
    s = spef.read(cases.spef_path(name))
    cn = s.coupled()
    for net, _, (_, rcell, rpin) in cases.get(name).roles():
        ld = tables.net_load(cn, net, kit.liberty)
        # the D_NET line's total (the kit writes ground + every coupling of the net)
        assert ld.ground + ld.coupling == pytest.approx(s.nets[net].total, rel=1e-5)
        assert ld.coupling > 0
        assert ld.pin == liberty.pin_capacitance(rcell, rpin, kit.liberty)
        assert ld.total == ld.ground + ld.coupling + ld.pin


# --- the specification's gate ------------------------------------------------------------

LIMIT = gates.MEDIAN_PLAIN


@pytest.mark.parametrize("sign", [+1, -1], ids=["over", "under"])
@pytest.mark.parametrize("errors", [
    lambda e: [e, e, e],
    lambda e: [0.0, e, 0.9 * np.sign(e)],          # the median is the middle one
    lambda e: [-0.01, 0.02, e, e * 3, -e * 4],
])
def test_median_gate_edges(sign, errors):
    past = errors(sign * LIMIT * (1 + 1e-3))
    inside = errors(sign * LIMIT * (1 - 1e-3))
    with pytest.raises(gates.GateError, match="median"):
        tables.gate(past)
    assert tables.gate(inside) == pytest.approx(LIMIT * (1 - 1e-3))


def test_median_gate_on_every_case_against_the_liberty_tables(figs, kit):
    """The specification: median error at most 25% against the kit's shipped timing tables for
    plain netlists (the cells' spice has no layout parasitics)."""
    rows = [r for name in CASE_NAMES for r in tables.rows(name, figs(name, "full"), kit)]
    print("\n" + tables.render(rows))
    n_aggs = sum(len(cases.get(n).aggressors) for n in CASE_NAMES)
    assert len(rows) == 2 * (len(CASE_NAMES) + n_aggs)
    kinds = {r.kind for r in rows}
    for cell, arc in (("sg13g2_dfrbp_1", "CLK->Q"), ("sg13g2_dfrbp_2", "CLK->Q"),
                      ("sg13g2_buf_8", "A->X"), ("sg13g2_inv_4", "A->Y")):
        for e in tables.EDGES:
            assert f"{cell} {arc} {e}" in kinds
    tables.check(rows)
