"""CPU accounting of a test session, for scripts/ci_budget.py (registered by conftest.py where
$URCOUPLINGREDUCE_BUDGET names the record file).

Each test (setup, call, teardown) and each module- or session-scoped fixture's setup is a
context; a context's CPU is this process's and its waited-for children's (the process pools'
workers and, through them, every ngspice run), less what contexts nested in it took (a fixture
asked for from inside a test).  ngspice runs append to the run log (urcouplingreduce/runlog.py)
and belong to the context running when they end.  One JSON line a context, written as it ends,
so a session that dies leaves a partial record that says so (no 'end' line)."""
import json
import os
import resource
import time

import pytest

from urcouplingreduce import runlog


def _cpu():
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


class Recorder:
    def __init__(self, path):
        self.path = str(path)
        self.runs_path = self.path + ".runs"
        for p in (self.path, self.runs_path):
            if os.path.exists(p):
                os.unlink(p)
        os.environ[runlog.ENV] = self.runs_path      # pool workers inherit it
        self.offset = 0
        self.stack = []       # [record, cpu at entry, cpu of nested contexts]
        self.outcome = {}
        self._write(dict(what="start", time=time.time(), cpu=_cpu()))

    def _write(self, rec):
        with open(self.path, "a") as f:
            f.write(json.dumps(rec) + "\n")

    def _claim(self):
        """Runs logged since the last look belong to the innermost open context."""
        runs, self.offset = runlog.read(self.runs_path, self.offset)
        if self.stack:
            self.stack[-1][0]["runs"].extend(runs)

    def _enter(self, rec):
        self._claim()
        rec["runs"] = []
        self.stack.append([rec, _cpu(), 0.0])

    def _leave(self):
        self._claim()
        rec, start, nested = self.stack.pop()
        spent = _cpu() - start
        rec["cpu"] = round(spent - nested, 4)
        if self.stack:
            self.stack[-1][2] += spent
        self._write(rec)

    @pytest.fixture(scope="session", autouse=True)
    def budget_basetemp(self, tmp_path_factory):
        """The session's tmp folder: the table groups ngspice runs by the folders under it."""
        self._write(dict(what="basetemp", path=str(tmp_path_factory.getbasetemp())))

    @pytest.hookimpl(hookwrapper=True)
    def pytest_fixture_setup(self, fixturedef, request):
        if fixturedef.scope == "function":
            yield                                  # part of its test
            return
        self._enter(dict(what="fixture", name=f"{fixturedef.baseid or '.'}::"
                         f"{fixturedef.argname}", scope=fixturedef.scope))
        yield
        self._leave()

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_protocol(self, item, nextitem):
        self._write(dict(what="begin", name=item.nodeid))
        self._enter(dict(what="test", name=item.nodeid, module=item.nodeid.split("::")[0]))
        yield
        self.stack[-1][0]["outcome"] = self.outcome.pop(item.nodeid, "not run")
        self._leave()

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_makereport(self, item, call):
        out = yield
        rep = out.get_result()
        if rep.failed:
            self.outcome[item.nodeid] = "failed" if call.when == "call" else "error"
        elif call.when == "call" or rep.skipped:
            self.outcome.setdefault(item.nodeid, rep.outcome)

    def pytest_collectreport(self, report):
        if report.failed:
            self._write(dict(what="collect error", name=report.nodeid, cpu=0.0, runs=[]))

    def pytest_sessionfinish(self, session, exitstatus):
        self._claim()
        self._write(dict(what="end", exitstatus=int(exitstatus), collected=session.testscollected,
                         failed=session.testsfailed, time=time.time(), cpu=_cpu()))
