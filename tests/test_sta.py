"""OpenSTA reads every case with coupling kept, and reports its quiet wire delay."""
import re
from pathlib import Path

import pytest

from urcouplingreduce import cases, flow, sta
from urcouplingreduce.spef import read as read_spef

CASE = Path(__file__).parent / "cases" / "spine_rc.spef"
ROLES = cases.get("spine_rc").roles()
PROBLEM = re.compile(r"^\s*(Warning|Error)\b", re.M)
# OpenSTA keeps times and capacitances as C floats: a value read back differs from the SI
# constant by its single-precision rounding, at most half an ulp (2**-24 relative).
FLOAT32_REL = 2.0 ** -24
# report_edges -digits 3 in ps: the printed value is within half its last digit.
REPORT_EDGES_PS = 0.0005


@pytest.fixture(scope="module")
def case_log(tmp_path_factory):
    return sta.read(CASE, tmp_path_factory.mktemp("sta") / "read", ROLES)


@pytest.fixture(scope="module")
def wire_runs(tmp_path_factory):
    run = tmp_path_factory.mktemp("sta") / "wire"
    return run, sta.wire_delays(CASE, run, ROLES, sta.CALCULATORS)


def _faulty(tmp_path, edit):
    path = tmp_path / "faulty.spef"
    path.write_text(edit(CASE.read_text()))
    return path


def test_spine_case_reads_without_warning_or_error(case_log):
    assert not PROBLEM.findall(case_log)


def test_coupled_drivers_annotated(case_log):
    unannotated = sta.unannotated_drivers(case_log)
    design = sta.Design(ROLES)
    assert design.coupled_drivers() == {"u_vdrv/Q", "u_agg1/X", "u_agg2/Y"}
    assert not unannotated & design.coupled_drivers()
    # The list was read: the input ports have no SPEF net and are listed.
    assert set(design.inputs) <= unannotated


RLC_CASES = [n for n, c in cases.CASES.items() if c.inductance]


@pytest.fixture(scope="module")
def every_case(tmp_path_factory):
    """Every case's SPEF read by OpenSTA on its own design, coupling kept: the case's own
    file, and for an RLC case the view OpenSTA times it with (flow.sta_spef)."""
    root = tmp_path_factory.mktemp("sta_cases")
    out = {}
    for name, case in cases.CASES.items():
        try:
            spef = flow.sta_spef(name, root / name / "view")
            out[name] = (sta.read(spef, root / name, case.roles()), root / name, spef)
        except sta.StaError as e:
            out[name] = e
        if case.inductance:
            try:
                out[name, "rlc"] = sta.read(cases.spef_path(name), root / name / "rlc",
                                            case.roles(), annotated=False)
            except sta.StaError as e:
                out[name, "rlc"] = e
    return out


@pytest.mark.parametrize("case", list(cases.CASES))
def test_every_case_reads_clean_with_every_driver_annotated(every_case, case):
    """sta.read raises on any Warning/Error line and on an unannotated coupled driver."""
    if isinstance(every_case[case], Exception):
        raise every_case[case]
    log, folder, spef = every_case[case]
    assert not PROBLEM.findall(log)
    design = sta.Design(cases.get(case).roles())
    assert len(design.coupled_drivers()) == len(cases.get(case).aggressors) + 1
    assert not sta.unannotated_drivers(log) & design.coupled_drivers()
    script = (folder / "read.tcl").read_text()
    assert f"read_spef -keep_capacitive_coupling {{{Path(spef).resolve()}}}" in script
    if not cases.get(case).inductance:
        assert Path(spef) == cases.spef_path(case)


@pytest.mark.parametrize("case", RLC_CASES)
def test_rlc_case_reads_clean_and_drops_its_inductors(every_case, case):
    """The RLC file itself: no Warning/Error line, coupling kept, and (as measured) every
    net's driver partially unannotated, the receiver beyond its first series inductor: OpenSTA
    parses *INDUC and drops it, and the resistor path with it.  Its view with the inductors
    shorted (above) is fully annotated: the nets' RC is read whole."""
    log = every_case[case, "rlc"]
    if isinstance(log, Exception):
        raise log
    assert not PROBLEM.findall(log)
    design = sta.Design(cases.get(case).roles())
    assert sta.unannotated_drivers(log) & design.coupled_drivers() == design.coupled_drivers()
    script = (Path(every_case[case][1]) / "rlc" / "read.tcl").read_text()
    assert f"read_spef -keep_capacitive_coupling {{{cases.spef_path(case).resolve()}}}" in script


@pytest.mark.parametrize("case", list(cases.CASES))
def test_verilog_nets_match_spef(case):
    """Every *CONN pin of the case sits on the Verilog net of the same name."""
    conns = sta.Design(cases.get(case).roles()).conns
    nets = read_spef(cases.spef_path(case)).nets
    assert set(nets) == {net for net, *_ in cases.get(case).roles()}
    for name, net in nets.items():
        for node, _, cell in net.conn:
            inst, pin = node.split(":")
            assert conns[inst][0] == cell
            assert conns[inst][1][pin] == name


def test_sdc_reaches_opensta_in_si(case_log):
    """The SI constants survive the Liberty-unit SDC: a unit slip (x1000) shows here."""
    held = sta.sdc_as_read(case_log)
    want = sta.sdc_values()
    assert set(held) == set(want)
    for name, values in held.items():
        for v in values:
            assert abs(v - want[name]) <= FLOAT32_REL * want[name], name


def test_missing_divider_fails_naming_run_folder(tmp_path):
    spef = _faulty(tmp_path, lambda t: re.sub(r"^\*DIVIDER .*\n", "", t, flags=re.M))
    run = tmp_path / "run"
    with pytest.raises(sta.StaError, match=re.escape(str(run.resolve()))):
        sta.read(spef, run, ROLES)


def test_unknown_unit_warning_fails_naming_run_folder(tmp_path):
    # OpenSTA only warns on an unknown unit and then scales values wildly (KIT_FACTS).
    spef = _faulty(tmp_path, lambda t: re.sub(r"^\*C_UNIT 1 \w+$", "*C_UNIT 1 AF", t, flags=re.M))
    run = tmp_path / "run"
    with pytest.raises(sta.StaError, match=re.escape(str(run.resolve())) + ".*Warning"):
        sta.read(spef, run, ROLES)


def test_missing_aggressor_net_fails_as_unannotated(tmp_path):
    spef = _faulty(tmp_path, lambda t: re.sub(r"\*D_NET agg2 .*?\*END\n", "", t, flags=re.S))
    run = tmp_path / "run"
    with pytest.raises(sta.StaError, match=re.escape(str(run.resolve())) + ".*u_agg2/Y"):
        sta.read(spef, run, ROLES)


def test_calculators_that_fall_back_are_refused(tmp_path):
    # prima needs CCS tables and silently runs dmp_ceff_elmore on this Liberty (KIT_FACTS).
    with pytest.raises(ValueError, match="prima"):
        sta.wire_delays(CASE, tmp_path, ROLES, ("prima",))


@pytest.mark.parametrize("calc", sta.CALCULATORS)
def test_wire_delay_is_max_of_report_edges(wire_runs, calc):
    """The returned rise/fall are report_edges' max column for the same edge, in seconds."""
    run, delays = wire_runs
    edges = sta.report_edges_ps((run / calc / "sta.log").read_text())
    for key, edge in (("rise", ("^", "^")), ("fall", ("v", "v"))):
        lo, hi = edges[edge]
        # The Liberty's capacitance_range makes min and max differ by more than the print
        # resolution, so this check tells max from min.
        assert hi - lo > 2 * REPORT_EDGES_PS
        assert abs(delays[calc][key] * 1e12 - hi) <= REPORT_EDGES_PS, key
    assert delays[calc]["slew_rise"] > 0 and delays[calc]["slew_fall"] > 0


def test_partially_unannotated_drivers_are_parsed_without_their_loads():
    log = ("Found 1 unannotated drivers.\n clk\n"
           "Found 2 partially unannotated drivers.\n u_agg1/X\n  u_a1rcv/GATE_N\n"
           " u_vdrv/Q\n  u_vrcv/CLK\n")
    assert sta.unannotated_drivers(log) == {"clk", "u_agg1/X", "u_vdrv/Q"}
    with pytest.raises(ValueError, match="2 announced, 1 listed"):
        sta.unannotated_drivers(log.replace(" u_vdrv/Q\n", "  u_vdrv/Q\n"))
