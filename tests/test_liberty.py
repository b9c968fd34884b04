"""The Liberty header the decks and measurements take supply, temperature, thresholds and
units from, in SI units; errors name file and line."""
import pytest

from urcouplingreduce import liberty


def test_liberty_header_in_si_units():
    h = liberty.header()
    assert h.time_unit == 1e-9 and h.capacitive_load_unit == 1e-12 and h.voltage_unit == 1.0
    assert h.nom_voltage == 1.2 and h.nom_temperature == 25.0
    assert h.threshold("input", True) == 0.5 and h.threshold("output", False) == 0.5
    assert (h.threshold("slew_lower", True), h.threshold("slew_upper", False)) == (0.2, 0.8)
    (oc,) = h.operating_conditions.values()
    assert (oc.temperature, oc.voltage) == (25.0, 1.2)


def test_liberty_pin_capacitance_in_farads():
    assert abs(liberty.pin_capacitance("sg13g2_dfrbp_1", "CLK") - 2.79631e-15) < 1e-21


def test_liberty_errors_name_file_and_line(tmp_path):
    with pytest.raises(liberty.LibertyError, match=r"sg13g2_stdcell_typ_1p20V_25C\.lib:\d+: "
                                                   r"cell 'sg13g2_dfrbp_1' has no pin 'Z'"):
        liberty.pin_capacitance("sg13g2_dfrbp_1", "Z")
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) {\n  time_unit : \"1ns\";\n  nom_voltage 1.2;\n}\n")
    with pytest.raises(liberty.LibertyError, match=rf"{bad}:3: after 'nom_voltage'"):
        liberty.header(bad)


def test_pin_functions_from_the_cells_groups():
    """Pin roles come from each cell's ff/latch/test_cell groups and pin attributes."""
    assert liberty.pin_functions("sg13g2_dfrbp_1") == {
        "Q": "output", "Q_N": "output", "CLK": "clock", "D": "data", "RESET_B": "reset_n"}
    assert liberty.pin_functions("sg13g2_dllrq_1") == {
        "Q": "output", "D": "data", "GATE_N": "gate_n", "RESET_B": "reset_n"}
    f = liberty.pin_functions("sg13g2_sdfbbp_1")
    assert (f["SCD"], f["SCE"], f["SET_B"], f["RESET_B"]) == ("scan_in", "scan_enable",
                                                              "set_n", "reset_n")
    assert liberty.pin_functions("sg13g2_slgcp_1") == {
        "GCLK": "output", "CLK": "clock", "GATE": "clock_gate_enable",
        "SCE": "clock_gate_test"}


def test_timing_sense_of_the_aggressor_drivers():
    assert liberty.timing_sense("sg13g2_buf_8", "X", "A") == "positive_unate"
    assert liberty.timing_sense("sg13g2_inv_4", "Y", "A") == "negative_unate"
    with pytest.raises(liberty.LibertyError, match=r"sg13g2_inv_4/Y has 0 timing senses from 'B'"):
        liberty.timing_sense("sg13g2_inv_4", "Y", "B")
