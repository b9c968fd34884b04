"""The CPU budget of the test suite: CPU-seconds per test module and per module- or
session-scoped fixture, with the ngspice runs each made and their CPU, and decks simulated
more than once.

    .venv/bin/python scripts/ci_budget.py [pytest args...]   run the README's test command
                                                               (args added) and print the table
    .venv/bin/python scripts/ci_budget.py --table RECORD      print the table of a record
                                                               (.ci/run does, after its tests)

CPU is this process's and its waited-for children's (rusage), so the process pools' workers
and every ngspice run under them count; ngspice's own CPU comes from each run's rusage
(urcouplingreduce/runlog.py).  A suite that fails or stops early gets its failures listed and
the table marked partial above and below; a table without that mark covers a whole session.
Exit status: pytest's (run), or 1 where the record is partial or failed (--table).
"""
import json
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

TOP = Path(__file__).resolve().parent.parent
RECORD_ENV = "URCOUPLINGREDUCE_BUDGET"


def test_command(readme=TOP / "README.md"):
    """The README's test command (the first indented `.venv/bin/python -m pytest` line),
    as .ci/run takes it."""
    m = re.search(r"^    (\.venv/bin/python -m pytest.*)$", readme.read_text(), re.M)
    if not m:
        raise SystemExit(f"{readme}: no test command (an indented '.venv/bin/python -m "
                         f"pytest ...' line)")
    return m.group(1)


def load(path):
    """The records of a record file; a torn last line is dropped."""
    recs = []
    for line in Path(path).read_text().splitlines():
        try:
            recs.append(json.loads(line))
        except json.JSONDecodeError:
            break
    return recs


def table(path):
    """(text, complete): the budget table of a record file."""
    recs = load(path)
    start = next((r for r in recs if r["what"] == "start"), None)
    end = next((r for r in recs if r["what"] == "end"), None)
    rows = defaultdict(lambda: dict(kind="", tests=0, cpu=0.0, runs=0, ngspice=0.0,
                                    independent=0, shared=0))
    bad, runs, running = [], [], {}
    for r in recs:
        if r["what"] == "begin":
            running[r["name"]] = True
            continue
        if r["what"] == "test":
            running.pop(r["name"], None)
            row = rows[r["module"]]
            row["kind"], row["tests"] = "tests", row["tests"] + 1
            if r.get("outcome") in ("failed", "error", "not run"):
                bad.append(f"{r['outcome']}: {r['name']}")
        elif r["what"] == "fixture":
            row = rows[r["name"]]
            row["kind"] = f"{r['scope']} fixture"
        elif r["what"] == "collect error":
            bad.append(f"collection error: {r['name']}")
            continue
        else:
            continue
        row["cpu"] += r["cpu"]
        for run in r["runs"]:
            if run.get("shared"):
                row["shared"] += 1
                continue
            row["runs"] += 1
            row["ngspice"] += run["cpu"]
            row["independent"] += run["path"] == "independent"
            runs.append(run)

    complete = end is not None and end["exitstatus"] == 0 and not bad
    why = []
    if start is None:
        why.append("no start record")
    if end is None:
        why.append("the session ended before pytest finished it (no end record): only what "
                   "had ended is counted")
        bad += [f"running when the session ended: {name}" for name in running]
    elif end["exitstatus"] != 0:
        why.append(f"pytest exit status {end['exitstatus']}, {end['failed']} failed of "
                   f"{end['collected']} collected")
    mark = ("PARTIAL TABLE: " + "; ".join(why)) if not complete else ""

    total = dict(cpu=sum(r["cpu"] for r in rows.values()), runs=len(runs),
                 ngspice=sum(r["cpu"] for r in runs))
    rest = (end["cpu"] - start["cpu"] - total["cpu"]) if start and end else None
    if rest is not None:
        total["cpu"] += rest
    out = []
    if mark:
        out.append(mark)
    out += ["| where | kind | tests | CPU s | share | ngspice runs (independent) | "
            "ngspice CPU s | runs shared |", "|---|---|---:|---:|---:|---:|---:|---:|"]
    for name, r in sorted(rows.items(), key=lambda kv: -kv[1]["cpu"]):
        share = r["cpu"] / total["cpu"] if total["cpu"] else 0.0
        out.append(f"| {name} | {r['kind']} | {r['tests'] or ''} | {r['cpu']:.1f} | "
                   f"{share:.1%} | {r['runs']} ({r['independent']}) | {r['ngspice']:.1f} | "
                   f"{r['shared'] or ''} |")
    if rest is not None:
        out.append(f"| (collection, between tests) | | | {rest:.1f} | | | | |")
    label = "total" if complete else "total so far (PARTIAL)"
    out.append(f"| {label} | | {sum(r['tests'] for r in rows.values())} | {total['cpu']:.1f} "
               f"| | {total['runs']} | {total['ngspice']:.1f} | "
               f"{sum(r['shared'] for r in rows.values())} |")
    if start and end:
        out.append(f"\nsession: {end['cpu'] - start['cpu']:.1f} CPU s "
                   f"({(end['cpu'] - start['cpu']) / 60:.1f} CPU min) in "
                   f"{end['time'] - start['time']:.0f} s wall")
    base = next((r["path"] for r in recs if r["what"] == "basetemp"), None)
    out.append(by_folder(runs, base))
    out.append(duplicates(runs))
    if bad:
        out.append(f"\nfailed or not finished ({len(bad)}):")
        out += [f"  {b}" for b in bad[:50]] + ([f"  ... {len(bad) - 50} more"]
                                              if len(bad) > 50 else [])
    if mark:
        out.append(mark)
    return "\n".join(out), complete


def by_folder(runs, base=None, floor=0.01):
    """ngspice runs by the folder they ran in under the session's tmp folder `base`, to two
    levels (a fixture's folder, its number dropped, and a case, mostly): a session fixture
    that plays on demand (tests::independent) charges its runs to the test that first asks,
    and this shows where they belong."""
    groups = defaultdict(lambda: [0, 0.0])
    for r in runs:
        try:
            parts = Path(r["folder"]).relative_to(base).parts if base else ()
        except ValueError:
            parts = ()
        key = (re.sub(r"\d+$", "", parts[0]),) + parts[1:2] if parts else ("(elsewhere)",)
        groups[key][0] += 1
        groups[key][1] += r["cpu"]
    total = sum(c for _, c in groups.values()) or 1.0
    lines = ["\nngspice runs by folder (each at least "
             f"{floor:.0%} of the ngspice CPU; the rest in the last row)",
             "| folder | runs | ngspice CPU s | share |", "|---|---:|---:|---:|"]
    rest = [0, 0.0]
    for key, (n, cpu) in sorted(groups.items(), key=lambda kv: -kv[1][1]):
        if cpu < floor * total:
            rest[0] += n
            rest[1] += cpu
            continue
        lines.append(f"| {'/'.join(key)} | {n} | {cpu:.1f} | {cpu / total:.1%} |")
    if rest[0]:
        lines.append(f"| (the rest) | {rest[0]} | {rest[1]:.1f} | {rest[1] / total:.1%} |")
    return "\n".join(lines)


def duplicates(runs):
    """Decks simulated more than once in the session (same deck_key)."""
    by_key = defaultdict(list)
    for r in runs:
        by_key[(r["path"], r["key"])].append(r)
    dup = {k: v for k, v in by_key.items() if len(v) > 1}
    extra = sum(len(v) - 1 for v in dup.values())
    cpu = sum(x["cpu"] for v in dup.values() for x in v[1:])
    lines = [f"\nduplicate decks: {len(dup)} simulated more than once, {extra} extra runs, "
             f"{cpu:.1f} CPU s"]
    for (path, key), v in sorted(dup.items(), key=lambda kv: -len(kv[1]))[:20]:
        lines.append(f"  {path} {key} x{len(v)}: " + ", ".join(
            "/".join(Path(x["folder"]).parts[-3:]) for x in v[:4]))
    return "\n".join(lines)


def main(argv):
    if argv[:1] == ["--table"]:
        if len(argv) != 2:
            raise SystemExit("usage: ci_budget.py --table RECORD")
        text, complete = table(argv[1])
        print(text)
        return 0 if complete else 1
    record = TOP / "build" / "ci_budget" / "record.jsonl"
    record.parent.mkdir(parents=True, exist_ok=True)
    cmd = " ".join([test_command()] + [f"'{a}'" for a in argv])
    print(f"ci_budget: {cmd}", flush=True)
    status = subprocess.call(["bash", "-c", cmd], cwd=TOP,
                             env=dict(os.environ, **{RECORD_ENV: str(record)}))
    if not record.is_file():
        print(f"ci_budget: the suite wrote no record ({record}); pytest exit {status}")
        return status or 1
    text, complete = table(record)
    print("\n== CPU budget of the tests ==\n" + text)
    return status if status else (0 if complete else 1)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
