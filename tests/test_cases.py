"""The committed cases are what the kit writes, small, and shaped as the mission asks."""
from urcouplingreduce import cases, gates


def test_committed_cases_equal_a_fresh_write(tmp_path):
    for name in cases.CASES:
        fresh = cases.write(name, folder=tmp_path)
        assert fresh.read_bytes() == cases.spef_path(name).read_bytes(), \
            f"{cases.spef_path(name)} is stale: run python -m urcouplingreduce.cases"


def test_case_size_under_limit():
    for name in cases.CASES:
        size = cases.spef_path(name).stat().st_size
        assert size < gates.CASE_MAX_BYTES, f"{name}: {size} bytes"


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
