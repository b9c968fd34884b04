"""The spine layout through OpenRCX, against the kit's own closed-form extraction (nets.py).

OpenRCX is the independent check: it reads the same wires as DEF and extracts them from the
kit's pattern rules, so a unit, length or geometry error in either path shows up here.
"""
import dataclasses
import re

import pytest

from urcouplingreduce import cases, rcx, spef
from urcouplingreduce.gates import RCX_COUPLING_C, RCX_TOTAL_C, RCX_WIRE_R
from urcouplingreduce.kit import kit
from urcouplingreduce.layout import DBU, def_text
from urcouplingreduce.nets import build

NETS = ("victim", "agg1", "agg2")
OFF_PIN_UM = 3.0   # a few um: well clear of any pin shape's half width (<= 0.35 um here)


@pytest.fixture(scope="module")
def k():
    return kit()


def three_runs(k, **change):
    """The spine's layout, or that of a spine with some fields changed."""
    case = dataclasses.replace(cases.get("spine_rc"), **change)
    return cases.layout(case.name, k, case)


@pytest.fixture(scope="module")
def layout(k):
    return three_runs(k)


@pytest.fixture(scope="module")
def ours(layout, k):
    return build(layout, k)


@pytest.fixture(scope="module")
def run(layout, k, tmp_path_factory):
    return rcx.extract(layout, tmp_path_factory.mktemp("rcx") / "spine", k)


@pytest.fixture(scope="module")
def theirs(run):
    return spef.read(run).coupled()


def _shift_stub(layout, net, end, dx):
    """Move one end's Via1, riser and Via2 by dx (um) along the run, keeping the route
    connected: the Metal3 run follows, so only the landing on the pin is wrong."""
    path = layout.route(net).path
    stub = range(0, 3) if end == "driver" else range(len(path) - 3, len(path))
    for i in stub:
        item = path[i]
        if hasattr(item, "x"):
            path[i] = dataclasses.replace(item, x=round(item.x + dx, 3))
        else:
            path[i] = dataclasses.replace(item, x0=round(item.x0 + dx, 3),
                                          x1=round(item.x1 + dx, 3))
    run_i = 3
    w = path[run_i]
    path[run_i] = (dataclasses.replace(w, x0=round(w.x0 + dx, 3)) if end == "driver"
                   else dataclasses.replace(w, x1=round(w.x1 + dx, 3)))
    return layout


def test_def_units_are_the_lefs(k, layout):
    lef = re.search(r"DATABASE MICRONS (\d+)", k.tech_lef.read_text())
    assert int(lef.group(1)) == DBU
    assert f"UNITS DISTANCE MICRONS {DBU} ;" in def_text(layout)


def test_rcx_run_is_clean_and_lands_every_pin(run, layout):
    log = run.with_name(rcx.LOG).read_text()
    assert [l for l in log.splitlines() if rcx.BAD_LINE.search(l)] == []
    nets = spef.read(run).nets
    for r in layout.routes:
        assert sorted((n, d) for n, d, _ in nets[r.net].conn) == sorted(
            [(r.driver.node, "O"), (r.receiver.node, "I")])


def test_rcx_wire_r(theirs, ours):
    measured, reference = theirs.wire_resistance("victim"), ours.wire_resistance("victim")
    RCX_WIRE_R.check(measured, reference, "victim")
    # Just past the limit: one Via2 (20 ohm, 7% of the net) lost on our side would fail.
    assert not RCX_WIRE_R.ok(measured, reference - 20.0)


@pytest.mark.parametrize("net", NETS)
def test_rcx_total_c(theirs, ours, net):
    measured, reference = theirs.total_cap(net), ours.total_cap(net)
    RCX_TOTAL_C.check(measured, reference, net)
    # A factor-2 error (eps, a unit, a missed neighbour) is outside the bound either way.
    assert not RCX_TOTAL_C.ok(measured, 2 * reference)
    assert not RCX_TOTAL_C.ok(measured, reference / 2)


@pytest.mark.parametrize("agg", ("agg1", "agg2"))
def test_rcx_coupling_c(theirs, ours, agg):
    measured, reference = theirs.coupling_cap("victim", agg), ours.coupling_cap("victim", agg)
    RCX_COUPLING_C.check(measured, reference, f"victim-{agg}")
    assert not RCX_COUPLING_C.ok(measured, 2 * reference)
    assert not RCX_COUPLING_C.ok(measured, reference / 2)


def test_driver_off_pin_raises_rcx_0114(k, tmp_path):
    bad = _shift_stub(three_runs(k), "victim", "driver", -OFF_PIN_UM)
    folder = tmp_path / "driver_off_pin"
    with pytest.raises(rcx.RcxError) as e:
        rcx.extract(bad, folder, k)
    assert str(folder) in str(e.value)
    assert "RCX-0114" in str(e.value)


def test_receiver_off_pin_raises(k, tmp_path):
    # OpenRCX is silent here (no RCX-0114): the pin just drops out of *CONN.
    bad = _shift_stub(three_runs(k), "victim", "receiver", OFF_PIN_UM)
    folder = tmp_path / "receiver_off_pin"
    with pytest.raises(rcx.RcxError) as e:
        rcx.extract(bad, folder, k)
    assert str(folder) in str(e.value)
    assert "u_vrcv:CLK" in str(e.value)


def test_wire_off_lef_width_raises(k, tmp_path):
    # DEF regular wiring has no width: a 0.3 um Wire would be drawn at 0.2 um unnoticed.
    bad = three_runs(k, width=0.3)
    folder = tmp_path / "wide"
    with pytest.raises(rcx.RcxError, match="LEF WIDTH") as e:
        rcx.extract(bad, folder, k)
    assert str(folder) in str(e.value)


def test_run_folder_is_used_once(k, layout, run):
    with pytest.raises(rcx.RcxError, match=re.escape(str(run.parent))):
        rcx.extract(layout, run.parent, k)
