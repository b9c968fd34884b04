import pytest

from urcouplingreduce import cases, flow, mna, project, spef
from urcouplingreduce.kit import kit as _kit

CASE_NAMES = list(cases.CASES)
# Faults planted on the spine's model (one at a time), played with every case.
SPINE_FAULTS = ("cc_pf_as_ff", "cc_to_ground", "aggressor_swapped")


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
    """Full net and reduced model of every case, and the spine's model with each planted
    fault, played back together: two rounds of one process pool for all of them.
    {(case, 'full' | 'model' | fault): figures, or the exception that stopped that net}."""
    root = tmp_path_factory.mktemp("played")
    items, keys = [], []
    for name in CASE_NAMES:
        w = root / name
        items.append((name, flow.reference(name, w / "full"), w / "play_full"))
        keys.append((name, "full"))
        sub, _, _ = flow.model(name, w / "model")
        items.append((name, sub, w / "play_model"))
        keys.append((name, "model"))
    for fault in SPINE_FAULTS:
        w = root / f"spine_rc_{fault}"
        sub, _, _ = flow.model("spine_rc", w / "model", faults=(fault,))
        items.append(("spine_rc", sub, w / "play", (fault,)))
        keys.append(("spine_rc", fault))
    return dict(zip(keys, flow.play_all(items)))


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
