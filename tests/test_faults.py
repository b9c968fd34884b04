"""The CI fault list of the specification, each planted one at a time (conftest.FAULT_CASES) and
caught by a value outside its tolerance on that arc, never by a simulator error (the
faulted net plays to the end and `figs` returns its figures), against a reference that does
not pass through the faulted step.  The unfaulted kit passes the same check on the same arc,
so what fails is the fault.  SPEF-writer and reduction faults are also in test_pipeline.py."""
import pytest

from urcouplingreduce import flow, gates

from conftest import FAULT_CASES

EDGES = flow.EDGES


def test_every_fault_is_planted_in_ci():
    assert set(FAULT_CASES) == set(flow.FAULTS) == set(flow.FAULT_CHECKS)


def _caught(gate, bad, good, ref, what):
    """The unfaulted figure passes, the faulted one fails, on the same arc and reference."""
    gate.check(good, ref, f"unfaulted {what}")
    with pytest.raises(gates.GateError):
        gate.check(bad, ref, f"faulted {what}")


def clk_to_q(f, edge):
    """Victim CLK 50% -> driver pin 50%: the stage delay less the wire delay."""
    return f[edge]["quiet"]["delay"] - f[edge]["quiet"]["wire_delay"]


# Rise and fall swapped (reported under each other's edge).  Reference: the independent
# simulation, which measures each edge with its own code.
@pytest.mark.parametrize("edge", EDGES)
def test_rise_fall_swapped_fails_on_the_quiet_delay(figs, independent, edge):
    ref = independent("spine_rc")
    gate = gates.INDEPENDENT_TIME
    # on this arc rise and fall differ by more than the tolerance: a swap is visible
    r, f = ref["rise"]["quiet"]["delay"], ref["fall"]["quiet"]["delay"]
    assert abs(r - f) > 2 * max(gate.bound(r), gate.bound(f))
    _caught(gate, figs("spine_rc", "rise_fall_swapped")[edge]["quiet"]["delay"],
            figs("spine_rc", "model")[edge]["quiet"]["delay"], ref[edge]["quiet"]["delay"],
            f"spine_rc {edge} quiet delay")


# A unit off by 1000: resistances in kOhm under *R_UNIT 1 OHM.  Reference: the full net
# built from the geometry, which never passes through the SPEF writer.
@pytest.mark.parametrize("edge", EDGES)
def test_r_kohm_as_ohm_fails_on_the_wire_delay(figs, edge):
    ref = figs("spine_rc", "full")[edge]["quiet"]["wire_delay"]
    _caught(gates.PLAYBACK_DELAY, figs("spine_rc", "r_kohm_as_ohm")[edge]["quiet"]["wire_delay"],
            figs("spine_rc", "model")[edge]["quiet"]["wire_delay"], ref,
            f"spine_rc {edge} quiet wire delay")


# A wrong timing sense: sg13g2_inv_4's read flipped where the kit reads it
# (liberty.timing_sense).  Reference: the independent simulation, which takes each
# aggressor's sense from the Liberty's `function` with its own reader.
@pytest.mark.parametrize("direction", ("same", "opposite"))
@pytest.mark.parametrize("edge", EDGES)
def test_timing_sense_flipped_fails_on_the_delta_delay(figs, independent, edge, direction):
    ref = independent("spine_rc")[edge]["delta"][direction]
    _caught(gates.INDEPENDENT_TIME,
            figs("spine_rc", "timing_sense_flipped")[edge]["delta"][direction],
            figs("spine_rc", "model")[edge]["delta"][direction], ref,
            f"spine_rc {edge} {direction} delta delay")


# One transistor's length doubled: the victim driver's Q pull-up (XP16 of sg13g2_dfrbp_2,
# l 130 -> 260 nm) in a copy of the cell netlist.  Reference: the independent simulation
# with the kit's shipped netlist.  The slower pull-up shows on the rising arc.
def test_cell_l_doubled_fails_on_clk_to_q_rise(figs, independent):
    name = FAULT_CASES["cell_l_doubled"]
    ref = independent(name)
    _caught(gates.INDEPENDENT_TIME, clk_to_q(figs(name, "cell_l_doubled"), "rise"),
            clk_to_q(figs(name, "model"), "rise"), clk_to_q(ref, "rise"),
            f"{name} CLK->Q rise at the driver pin")
