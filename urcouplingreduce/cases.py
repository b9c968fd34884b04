"""The kit's own test inputs: each case a Layout, extracted by nets.build and written as
SPEF (one net file each) to tests/cases.  `python -m urcouplingreduce.cases` rewrites them;
tests/test_cases.py checks the committed files equal a fresh write."""
from pathlib import Path

from . import geometry, nets, spef
from .kit import kit as _kit

CASES_DIR = Path(__file__).resolve().parent.parent / "tests" / "cases"

# name: (layout function, its arguments)
CASES = {
    "spine_rc": (geometry.three_runs, dict(run_um=400.0)),
}

# Expansion point (rad/s) and block count of each case's reduced model.  s0 near the
# edges' band (1.6 GHz); q the fewest blocks whose playback meets the mission's gates.
REDUCE = {
    "spine_rc": dict(s0=1e10, q=2),
}


def layout(name, kit=None):
    kit = kit or _kit()
    try:
        make, args = CASES[name]
    except KeyError:
        raise KeyError(f"unknown case {name!r}; known: {', '.join(CASES)}") from None
    return make(kit.cells_lef, name=name, **args)


def net(name, kit=None):
    kit = kit or _kit()
    return nets.build(layout(name, kit), kit)


def spef_path(name):
    return CASES_DIR / f"{name}.spef"


def write(name, folder=CASES_DIR, kit=None, faults=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return spef.write(net(name, kit), folder / f"{name}.spef", faults=faults)


if __name__ == "__main__":
    for name in CASES:
        print(write(name))
