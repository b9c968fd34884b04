"""The CPU budget (scripts/ci_budget.py, tests/cpu_budget.py): CPU and ngspice runs land on
the test module or fixture that spent them, decks run twice are counted, and a suite that
fails or dies gets its failures listed and a table marked partial, never one that looks
complete."""
import importlib.util
import json
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

TOP = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ci_budget", TOP / "scripts" / "ci_budget.py")
ci_budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ci_budget)

RC = "* rc\nV1 a 0 PULSE(0 1 0 10p 10p 1n 2n)\nR1 a b 1k\nC1 b 0 1p\n.save v(b)\n" \
     ".tran 1p 1n\n.end\n"

CONFTEST = f"""
import os, sys
sys.path.insert(0, {str(TOP / "tests")!r})
sys.path.insert(0, {str(TOP)!r})
import pytest
import cpu_budget
from urcouplingreduce import ngspice

def pytest_configure(config):
    config.pluginmanager.register(cpu_budget.Recorder(os.environ["URCOUPLINGREDUCE_BUDGET"]),
                                  "cpu_budget")

@pytest.fixture(scope="session")
def two_runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("two")
    return [ngspice.run({RC!r}, root / k) for k in ("a", "b")]
"""

TESTS = {
    "test_runs.py": """
        from urcouplingreduce import ngspice
        RC = {RC!r}
        def test_uses_the_fixture(two_runs):
            assert len(two_runs) == 2
        def test_runs_its_own(tmp_path):
            ngspice.run(RC.replace("1k", "2k"), tmp_path / "own")
        """,
    "test_other.py": """
        import time
        def test_spends_cpu():
            t = time.process_time()
            while time.process_time() - t < 0.2:
                pass
        """,
}


def _suite(tmp_path, extra=None, env=None):
    """Run a small suite with the recorder; returns (exit status, table text, complete)."""
    d = tmp_path / "suite"
    d.mkdir()
    (d / "conftest.py").write_text(CONFTEST)
    for name, text in {**TESTS, **(extra or {})}.items():
        (d / name).write_text(textwrap.dedent(text.format(RC=RC)))
    record = tmp_path / "record.jsonl"
    run_env = dict(os.environ, URCOUPLINGREDUCE_BUDGET=str(record), **(env or {}))
    for k in ("URCOUPLINGREDUCE_RUNLOG", "URCOUPLINGREDUCE_SHARED"):
        run_env.pop(k, None)
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "--basetemp", str(tmp_path / "bt"), str(d)],
                          cwd=d, env=run_env, capture_output=True, text=True)
    text, complete = ci_budget.table(record)
    return proc.returncode, text, complete


def _row(text, name):
    """The cells of the table row whose first cell ends with `name`."""
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if cells and cells[0].endswith(name):
            return cells
    raise AssertionError(f"no row {name!r} in\n{text}")


def test_runs_and_cpu_land_where_they_were_spent(tmp_path):
    status, text, complete = _suite(tmp_path)
    assert status == 0 and complete, text
    assert "PARTIAL" not in text
    fixture = _row(text, "::two_runs")
    assert fixture[1] == "session fixture" and fixture[5].startswith("2 (0)")
    runs = _row(text, "test_runs.py")
    assert runs[2] == "2" and runs[5].startswith("1 (0)")
    other = _row(text, "test_other.py")
    assert other[5].startswith("0 (0)") and float(other[3]) >= 0.2
    total = _row(text, "total")
    assert total[2] == "3" and total[5] == "3"
    assert "duplicate decks: 1 simulated more than once, 1 extra runs" in text
    # by folder: the session fixture's two runs under two/, the test's own under its tmp_path
    assert _row(text, "two/a")[1] == "1" and _row(text, "two/b")[1] == "1"
    assert _row(text, "test_runs_its_own/own")[1] == "1"


def test_runs_by_folder_fold_small_ones_into_the_rest():
    base = "/tmp/pytest-of-x/pytest-7"
    runs = [dict(folder=f"{base}/played0/{case}/play_full/quiet", cpu=cpu)
            for case, cpu in (("spine_rc", 9.0), ("spine_rc", 9.0), ("q2_scd_m2_80", 1.5),
                              ("q2_gate_m2_60", 0.1))]
    runs.append(dict(folder="/scratch/deck", cpu=0.4))
    text = ci_budget.by_folder(runs, base, floor=0.05)
    assert _row(text, "played/spine_rc")[1:3] == ["2", "18.0"]
    assert _row(text, "played/q2_scd_m2_80")[1] == "1"
    assert _row(text, "(the rest)")[1:3] == ["2", "0.5"]      # 0.1 and 0.4 of 20 s: under 5%
    assert "q2_gate_m2_60" not in text and "(elsewhere)" not in text     # in the rest


def test_a_failing_suite_gives_a_partial_table_naming_the_failure(tmp_path):
    status, text, complete = _suite(tmp_path, {"test_bad.py": """
        def test_fails():
            assert 1 == 2
        """})
    assert status == 1 and not complete
    lines = text.splitlines()
    assert lines[0].startswith("PARTIAL TABLE") and lines[-1] == lines[0]
    assert "failed: test_bad.py::test_fails" in text
    assert "1 failed of 4 collected" in text
    assert _row(text, "total so far (PARTIAL)")


def test_a_suite_that_dies_gives_a_partial_table(tmp_path):
    status, text, complete = _suite(tmp_path, {"test_zz_dies.py": """
        import os
        def test_dies():
            os._exit(3)
        """})
    assert status == 3 and not complete
    assert text.splitlines()[0].startswith("PARTIAL TABLE")
    assert "ended before pytest finished" in text
    assert "running when the session ended: test_zz_dies.py::test_dies" in text


def test_a_torn_record_reads_up_to_the_tear(tmp_path):
    rec = tmp_path / "r.jsonl"
    lines = [dict(what="start", time=0.0, cpu=0.0),
             dict(what="test", name="t.py::a", module="t.py", cpu=1.5, runs=[],
                  outcome="passed")]
    rec.write_text("".join(json.dumps(x) + "\n" for x in lines) + '{"what": "test", "na')
    text, complete = ci_budget.table(rec)
    assert not complete and "PARTIAL" in text and _row(text, "t.py")[3] == "1.5"


@pytest.mark.parametrize("args", [["--table"], ["--table", "a", "b"]])
def test_table_usage(args):
    with pytest.raises(SystemExit, match="usage"):
        ci_budget.main(args)
