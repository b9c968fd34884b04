import os

import pytest

import cpu_budget
from urcouplingreduce import alignment, cases, flow, mna, ngspice, project, spef
from urcouplingreduce.kit import kit as _kit

CASE_NAMES = list(cases.CASES)
# Faults planted (one at a time) on a case's model, played with every case (flow.FAULT_CHECKS
# says on which case each, and what catches it).
FAULT_CASES = {fault: case for fault, (case, _) in flow.FAULT_CHECKS.items()}
# Cases whose worst-case alignment is searched in CI (full net and model): both victim
# drivers (dfrbp_1: spine_rc; dfrbp_2: the rest), 2- and 3-aggressor nets, every victim
# receiver pin kind (CLK, GATE_N, SCD, GATE, RESET_B).  A searched case plays about 100
# runs, so each is the one with the shortest transient (cases.PLAYBACK_TIMING) of what it
# stands for: spine_rc (the default case, the most coupled) for CLK and dfrbp_1,
# q2_gaten_m3_600_3agg for GATE_N and three aggressors, the others for their pin.  `--all`
# searches every case; scripts/rlc_report.py the RLC ones (their 1 ps step makes a search
# about 20 CPU minutes a case).
SEARCHED = ("spine_rc", "q2_gaten_m3_600_3agg", "q2_scd_m2_80", "q2_gate_m2_60",
            "q2_rstb_m3_200_low")
# RLC cases checked against the independent path at skew 0 (the shortest transient).
INDEPENDENT_RLC = ("q2_clk_tm2_2000_rlc",)
# The RLC cases CI plays (full net and model at skew 0): the one that aborted at a source
# corner (tests/test_decks.py) and the independent path checks.  A run at their 1 ps step is
# about 23 CPU-seconds, and the three cost 15 of CI's 88 CPU minutes on 2 cores; the other
# two are played by the main job's --all, which gates them the same way.
CI_RLC = ("q2_clk_tm2_2000_rlc",)
# RC cases CI plays at skew 0 besides the searched ones: with SEARCHED, every (victim
# driver, receiver pin) pair, both layers, two and three aggressors, and the two longest RC
# nets (1000 and 1233 um).  The other five RC cases (q1_clk_m2_1000, q1_gaten_m3_600_3agg,
# q1_scd_m2_150, q2_clk_m3_400_3agg, q2_rstb_m2_1000: 5 CPU minutes) are played and gated by
# the main job's --all; CI on 2 cores stays under 40 minutes (README, CI time).
SKEW0 = ("q1_gaten_m2_50", "q1_gate_m2_300_low", "q1_rstb_m3_250", "q1_scd_m3_1000_3agg",
         "q2_gate_m3_1200", "q2_clk_m2_300_3agg")
# Every case CI plays, in case order.
PLAYED = [n for n in CASE_NAMES if n in SEARCHED + SKEW0 + CI_RLC]


def pytest_configure(config):
    """$URCOUPLINGREDUCE_BUDGET: record each test's and fixture's CPU and ngspice runs there
    (scripts/ci_budget.py reads it)."""
    out = os.environ.get("URCOUPLINGREDUCE_BUDGET")
    if out and not config.pluginmanager.has_plugin("cpu_budget"):
        config.pluginmanager.register(cpu_budget.Recorder(out), "cpu_budget")


@pytest.fixture(scope="session", autouse=True)
def shared_runs(tmp_path_factory):
    """One session, each deck simulated once: a run of a deck already run takes its results
    (ngspice.SHARED)."""
    old = os.environ.get(ngspice.SHARED)
    os.environ[ngspice.SHARED] = str(tmp_path_factory.mktemp("shared_runs"))
    yield
    if old is None:
        os.environ.pop(ngspice.SHARED)
    else:
        os.environ[ngspice.SHARED] = old


@pytest.fixture(scope="session")
def kit():
    return _kit()


@pytest.fixture(scope="session")
def read_back():
    """Every case as read back from its committed SPEF."""
    return {name: spef.read(cases.spef_path(name)).coupled() for name in CASE_NAMES}


@pytest.fixture(scope="session")
def stamped(read_back):
    return {name: mna.stamp(cn) for name, cn in read_back.items()}


@pytest.fixture(scope="session")
def reduced(stamped):
    """Each case's PRIMA model at its own (s0, q)."""
    return {name: project.prima(m, cases.get(name).s0, cases.get(name).q)
            for name, m in stamped.items()}


@pytest.fixture(scope="session")
def spine(read_back):
    return read_back["spine_rc"]


@pytest.fixture(scope="session")
def spine_mna(stamped):
    return stamped["spine_rc"]


@pytest.fixture(scope="session")
def spine_reduce():
    c = cases.get("spine_rc")
    return dict(s0=c.s0, q=c.q)


@pytest.fixture(scope="session")
def played(tmp_path_factory):
    """Full net and reduced model of every case CI plays (PLAYED), and a case's model with each planted
    fault (FAULT_CASES), played back together: rounds of one process pool for all of them.
    {(case, 'full' | 'model' | fault): figures, or the exception that stopped that net}."""
    root = tmp_path_factory.mktemp("played")
    items, keys = [], []
    for name in PLAYED:
        w = root / name
        search = alignment.Search() if name in SEARCHED else None
        items.append((name, flow.reference(name, w / "full"), w / "play_full", (), search))
        keys.append((name, "full"))
        sub, _, _ = flow.model(name, w / "model")
        items.append((name, sub, w / "play_model", (), search))
        keys.append((name, "model"))
    for fault, name in FAULT_CASES.items():
        w = root / f"{name}_{fault}"
        sub, _, _ = flow.model(name, w / "model", faults=(fault,))
        items.append((name, sub, w / "play", (fault,)))
        keys.append((name, fault))
    out = dict(zip(keys, flow.play_all(items)))
    # the full net at the model's worst skews
    redo = []
    for name in SEARCHED:
        full, model = out[(name, "full")], out[(name, "model")]
        bad = next((r for r in (full, model) if isinstance(r, Exception)), None)
        if bad is not None:
            out[(name, "full at model skews")] = bad
        else:
            redo.append((name, items[keys.index((name, "full"))][1],
                         root / name / "replay_full", full, model))
    for item, r in zip(redo, flow.replay_all(redo)):
        out[(item[0], "full at model skews")] = r
    return out


def _ok(out):
    """A result of a batch of runs; a run that failed fails the test with its own error
    (naming its run folder)."""
    if isinstance(out, Exception):
        raise out
    return out


@pytest.fixture(scope="session")
def ok():
    return _ok


@pytest.fixture(scope="session")
def figs(played):
    """figs(case, variant): one net's figures."""
    return lambda name, variant: _ok(played[(name, variant)])


@pytest.fixture(scope="session")
def at_model(played):
    """at_model(case): the full net of a searched case played at the model's worst skews."""
    return lambda name: _ok(played[(name, "full at model skews")])


def _step(case):
    """The independent path's step: its own 2 ps, or the case's where finer (RLC): the
    check is of the kit's reading, decks and measuring, at one step, not of the step."""
    from urcouplingreduce import independent as ind
    return min(ind.TSTEP, cases.get(case).tstep)


@pytest.fixture(scope="session")
def independent(request, tmp_path_factory):
    """independent(case, worst=False): the independent simulation path's figures of a case
    (urcouplingreduce.independent.play's layout; aggressors placed from its own calibration
    run, as the kit places them) at skew 0; worst=True adds r['worst'], played at the kit's
    worst skews (searched cases only; asks for `figs`, the kit's own runs).  The SEARCHED
    sample is played together on first use, any other case alone."""
    from urcouplingreduce import independent as ind
    root = tmp_path_factory.mktemp("independent")
    zero, at_worst = {}, {}

    def get(name, worst=False):
        if name not in zero:
            names = [n for n in SEARCHED if n not in zero] if name in SEARCHED else [name]
            out = ind.play_many([dict(case_name=n, workdir=root / n, corrections=0,
                                      tstep=_step(n)) for n in names])
            zero.update(zip(names, out))
        if not worst:
            return zero[name]
        if name not in SEARCHED:
            raise KeyError(f"{name}: no worst skews (not in conftest.SEARCHED)")
        if name not in at_worst:
            kit_figs = request.getfixturevalue("figs")
            for n in SEARCHED:
                get(n)
            out = ind.play_many([dict(case_name=n, workdir=root / f"{n}_worst", base=zero[n],
                                      skews=ind.worst_skews(kit_figs(n, "full")),
                                      corrections=0, tstep=_step(n)) for n in SEARCHED])
            at_worst.update(zip(SEARCHED, out))
        return at_worst[name]

    return get
