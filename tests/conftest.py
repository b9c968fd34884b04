import pytest

from urcouplingreduce import cases, mna, spef
from urcouplingreduce.kit import kit as _kit


@pytest.fixture(scope="session")
def kit():
    return _kit()


@pytest.fixture(scope="session")
def spine():
    """The spine case as read back from its committed SPEF."""
    return spef.read(cases.spef_path("spine_rc")).coupled()


@pytest.fixture(scope="session")
def spine_mna(spine):
    return mna.stamp(spine)


@pytest.fixture(scope="session")
def spine_reduce():
    return cases.REDUCE["spine_rc"]
