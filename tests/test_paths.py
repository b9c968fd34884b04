"""Crosstalk in timing: the kit's SDF, read by OpenSTA with no message, against whole timed
paths run at transistor level (paths.py), on the searched sample (conftest.SEARCHED: every
receiver pin kind, both victim drivers, 2 and 3 aggressors).

(a) each SDF entry type (IOPATH, INTERCONNECT; rise, fall; min, max) as OpenSTA annotates it,
    against the independent simulation's runs of the whole path; each planted SDF fault
    (a factor 2, rise and fall swapped, min written for max) fails there by value;
(b) OpenSTA's arrivals, quiet and with the SDF, against the same runs within the
    specification's 10% over whole timed paths; a miss is a row in UNMET.md with its value;
(c) the no-message gate fails on a planted Warning; the path verdict over several paths
    finds one planted failure among passing ones, on each side;
(d) the SDF writer: units from the Liberty header, what it writes reads back, the committed
    samples are what CI writes afresh, no SDF for a case with no valid worst point.
"""
import math
import re
from pathlib import Path

import pytest

from conftest import SEARCHED
from urcouplingreduce import cases, flow, gates, paths, sdf, sta
from urcouplingreduce import independent as ind
from urcouplingreduce.liberty import CHECK_TYPES

UNMET = Path(__file__).resolve().parents[1] / "UNMET.md"
REPORTS = Path(__file__).resolve().parents[1] / "reports"
FAULT_CASE = "spine_rc"      # its IOPATH rise and fall differ by 70 ps: a swap shows


@pytest.fixture(scope="module")
def kit_paths(figs, tmp_path_factory):
    """{case: the model's whole-path runs (playback.path_runs)} of the searched cases whose
    receiver pin clocks its cell."""
    root = tmp_path_factory.mktemp("kit_paths")
    live = [c for c in SEARCHED if paths.capture(c)]
    items = [(c, flow.model(c, root / c / "model")[0], root / c / "play", figs(c, "model"))
             for c in live]
    return {c: r for c, r in zip(live, flow.path_all(items)) if not isinstance(r, Exception)
            or pytest.fail(f"{c}: {r}")}


@pytest.fixture(scope="module")
def timed(figs, kit_paths, tmp_path_factory):
    """timed(case) -> (SDF path, OpenSTA's paths, the independent whole-path runs) of every
    searched case, the runs of all of them in one pool."""
    root = tmp_path_factory.mktemp("paths")
    refs = ind.play_many([paths.reference_item(c, figs(c, "model"), root / c / "ngspice")
                          for c in SEARCHED])
    out = {}
    for c, ref in zip(SEARCHED, refs):
        path = paths.write_sdf(c, figs(c, "model"), root / c / f"{c}.sdf",
                               path_runs=kit_paths.get(c))
        quiet = paths.write_quiet_sdf(c, figs(c, "model"), root / c / f"{c}_quiet.sdf",
                                      path_runs=kit_paths.get(c))
        out[c] = (path, paths.timing(c, path, root / c / "sta", quiet), ref)
    return out.__getitem__


@pytest.fixture(scope="module")
def faulted(figs, kit_paths, tmp_path_factory):
    """{fault: OpenSTA's paths with that SDF fault planted} on FAULT_CASE."""
    root = tmp_path_factory.mktemp("sdf_faults")
    out = {}
    for f in sdf.FAULTS:
        path = paths.write_sdf(FAULT_CASE, figs(FAULT_CASE, "model"), root / f / "f.sdf",
                               faults=(f,), path_runs=kit_paths.get(FAULT_CASE))
        out[f] = paths.timing(FAULT_CASE, path, root / f / "sta")
    return out


ENTRIES = [(c, name) for c in SEARCHED for name in paths.entry_names(c)]


# ---------------------------------------------------------------- (a) SDF entries
@pytest.mark.parametrize("case,entry", ENTRIES, ids=[f"{c}-{n}" for c, n in ENTRIES])
def test_sdf_entry_against_independent_simulation(timed, case, entry):
    _, st, ref = timed(case)
    name, got, want, err, bound, ok, gate = next(r for r in paths.entry_rows(case, st, ref)
                                                 if r[0] == entry)
    gate.check(got, want, f"{case} {name}")


@pytest.mark.parametrize("case", SEARCHED)
def test_absolute_sdf_entries_against_independent_simulation(timed, case):
    """Each ABSOLUTE entry (the kit's quiet delays) as OpenSTA annotates it, against the
    quiet whole-path run: the driver's CLK -> Q and the wire on both edges, and the
    receiving cell's pin -> Q where the path goes on through it."""
    _, st, ref = timed(case)
    rows = paths.absolute_rows(case, st, ref)
    assert len(rows) == 4 * len(sdf.EDGES) + (2 if paths.capture(case) else 0)
    for name, got, want, err, bound, ok, gate in rows:
        gate.check(got, want, f"{case} {name}")


def test_every_receiver_kind_has_its_entries():
    """The receiving cell's IOPATH where the receiver pin clocks its cell (CLK, GATE_N):
    both Q edges, the one the victim's edge makes against its measured change, the other
    against none; no such entry elsewhere."""
    for c in SEARCHED:
        extra = [n for n in paths.entry_names(c) if "receiving cell" in n]
        assert len(extra) == (4 if paths.capture(c) else 0), c


def test_kit_and_independent_path_wire_the_receiver_alike(kit):
    """The kit's live receiver rule (cells.LIVE, by pin function) and the independent
    path's (by cell and pin), written apart, name the same Q edge for every case."""
    for c in cases.CASES:
        _, _, (_, cell, pin) = cases.get(c).roles()[0]
        theirs = ind.CAPTURE.get((cell, pin))
        assert paths.capture(c) == ((theirs[1], "rise" if theirs[2] else "fall")
                                    if theirs else None), c


@pytest.mark.parametrize("fault", sorted(sdf.FAULTS))
def test_planted_sdf_fault_fails_on_its_entries(timed, faulted, fault):
    """Every entry the fault moves by more than twice the gate's bound fails, by value, and
    there is at least one."""
    _, st, ref = timed(FAULT_CASE)
    good = {r[0]: r[1] for r in paths.entry_rows(FAULT_CASE, st, ref)}
    rows = paths.entry_rows(FAULT_CASE, faulted[fault], ref)
    moved = [r for r in rows if abs(r[1] - good[r[0]]) > 2 * r[4]]
    assert moved, f"{fault} moved no entry past the gate"
    assert all(not r[5] for r in moved), [r[0] for r in moved if r[5]]


def test_sdf_entries_are_split_where_playback_measured_them(figs):
    """IOPATH + INTERCONNECT is the stage delta of each edge and slot, and IOPATH is the
    change at the driver pin."""
    f = figs(FAULT_CASE, "model")
    inc = sdf.increments(FAULT_CASE, f)
    assert not any(a == sdf.RECEIVER for a, _ in inc)
    for e in sdf.EDGES:
        for k, d in enumerate(sdf.DIRECTIONS):
            w = f["worst"][e][d]
            stage = w["delay"] - f[e]["quiet"]["delay"]
            assert math.isclose(inc[("iopath", e)][k] + inc[("interconnect", e)][k], stage,
                                rel_tol=1e-12, abs_tol=1e-18)
            assert inc[("interconnect", e)][k] == pytest.approx(
                w["wire_delay"] - f[e]["quiet"]["wire_delay"], abs=1e-18)


# ---------------------------------------------------------------- (b) timed paths
def unmet_path_rows(text):
    """{case: {path row name: error %}} of UNMET.md's rows for timed-path misses: '| N |
    Whole timed path within 10%: CASE | NAME +11.9% (...); NAME ... |'."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"\|\s*\d+\w*\s*\|\s*Whole timed path within 10%: (\w+)\s*\|(.*)\|\s*$", line)
        if m:
            out[m.group(1)] = {name.strip(): float(pct) for name, pct in
                               re.findall(r"([^;|]+? arrival) ([+-]\d+\.\d+)%", m.group(2))}
    return out


@pytest.mark.parametrize("case", SEARCHED)
def test_timed_paths_against_ngspice(timed, case):
    """OpenSTA with the kit's SDF (and without it, quiet) within 10% of the whole path at
    transistor level, or listed in UNMET.md with its measured error: never both, never
    neither.  The bound is not widened for a miss."""
    _, st, ref = timed(case)
    rows = paths.path_rows(case, st, ref)
    assert all(math.isfinite(r[2]) for r in rows), [r[0] for r in rows if not math.isfinite(r[2])]
    misses = {name: 100 * err / r for name, s, r, err, bound, ok, gate in rows if not ok}
    listed = unmet_path_rows(UNMET.read_text()).get(case)
    if not misses:
        assert listed is None, f"{case} meets the timed-path gate: drop its row from UNMET.md"
        return
    assert listed is not None, f"{case} misses the timed-path gate ({misses}); UNMET.md has no row"
    assert set(listed) == set(misses), (listed, misses)
    for name, pct in misses.items():
        assert abs(listed[name] - pct) <= 0.15, (name, listed[name], pct)


@pytest.mark.parametrize("case", SEARCHED)
def test_kit_quiet_and_crosstalk_sdf_give_the_whole_path(timed, case):
    """OpenSTA with the kit's ABSOLUTE SDF (its quiet delays in place of the Liberty's) and
    the crosstalk SDF on top: every arrival within gates.SDF_PATH of the whole path in
    ngspice: what the timed-path gate misses is OpenSTA's own quiet delay calculation."""
    _, st, ref = timed(case)
    rows = paths.path_rows(case, st, ref, gates.SDF_PATH, paths.KIT_TAGS)
    assert {r[0] for r in rows} == {r[0] for r in paths.path_rows(case, st, ref)}
    for name, s_, r, err, bound, ok, gate in rows:
        gate.check(s_, r, f"{case} {name}")


def test_unmet_path_rows_are_read():
    text = ("| 9 | Whole timed path within 10%: some_case | u_vrcv/CLK fall min arrival "
            "+11.85% (213.5 ps against 190.9 ps); u_vrcv/Q rise (victim rise) min arrival "
            "+23.50% (565.2 against 457.6 ps) |")
    assert unmet_path_rows(text) == {"some_case": {
        "u_vrcv/CLK fall min arrival": 11.85, "u_vrcv/Q rise (victim rise) min arrival": 23.5}}


@pytest.mark.parametrize("case", SEARCHED)
def test_every_path_of_the_case_is_timed(timed, case):
    """Both edges at the receiver pin, and the receiving cell's Q where the pin clocks it;
    the checks the receiving cell's Liberty has at that pin."""
    _, st, ref = timed(case)
    names = {r[0] for r in paths.path_rows(case, st, ref)}
    pin = st["receiver_pin"]
    want = {f"{pin} {e} {k} arrival" for e in sdf.EDGES for k in ("quiet max", "quiet min",
                                                                   "min", "max")}
    cap = paths.capture(case)
    if cap:
        want |= {f"{st['q_pin']} {cap[1]} (victim {cap[0]}) {k} arrival"
                 for k in ("quiet max", "quiet min", "min", "max")}
    assert names == want
    checks = paths.slacks(case, st)
    assert bool(checks) == (cap is None)


@pytest.mark.parametrize("case", SEARCHED)
def test_crosstalk_moves_slack_by_the_sdf(timed, case):
    """Setup and recovery slack fall by the max delta, hold and removal by minus the min
    delta (the SDF moves the arrival only; the checks' own times see the same slews)."""
    _, st, _ = timed(case)
    for (kind, rf), (quiet, with_sdf) in paths.slacks(case, st).items():
        lo_q, hi_q = paths.sta_arrival(st, "quiet", st["receiver_pin"], rf)
        lo_s, hi_s = paths.sta_arrival(st, "sdf", st["receiver_pin"], rf)
        moved = -(hi_s - hi_q) if CHECK_TYPES[kind] == "max" else (lo_s - lo_q)
        assert with_sdf - quiet == pytest.approx(moved, abs=0.01e-12), (kind, rf)


# ---------------------------------------------------------------- (c) gates over paths
def test_path_gate_catches_a_factor_of_two_and_min_for_max(timed):
    _, st, ref = timed(FAULT_CASE)
    rows = paths.path_rows(FAULT_CASE, st, ref)
    for name, s, r, *_, gate in rows:
        for wrong in (2 * r, r / 2):
            assert not gate.ok(wrong, r), name
    by = {name: r for name, s, r, *_ in rows}
    pin = st["receiver_pin"]
    for e in sdf.EDGES:
        lo, hi = by[f"{pin} {e} min arrival"], by[f"{pin} {e} max arrival"]
        assert not gates.TIMED_PATH.ok(lo, hi) and not gates.TIMED_PATH.ok(hi, lo), e


@pytest.mark.parametrize("side", (+1, -1), ids=("over", "under"))
@pytest.mark.parametrize("term", ("quiet max", "quiet min", "min", "max"))
def test_one_planted_path_fails_among_passing_ones(timed, term, side):
    """Every path of the sample set just inside the gate, one of them (this term, this side)
    just past it: the verdict names that one alone."""
    rows = []
    for c in SEARCHED:
        _, st, ref = timed(c)
        rows += [(f"{c} {r[0]}",) + r[1:] for r in paths.path_rows(c, st, ref)]
    gate = gates.TIMED_PATH
    planted = next(r for r in rows if r[0].endswith(f" {term} arrival")
                   and (term.startswith("quiet") or " quiet " not in r[0]))
    made = []
    for name, s, r, *_ in rows:
        f = 1.001 if name == planted[0] else 0.999
        m = r + side * f * gate.bound(r)
        made.append((name, m, r, m - r, gate.bound(r), gate.ok(m, r), gate))
    assert [r[0] for r in paths.misses(made)] == [planted[0]]


def test_a_warning_fails_the_sta_run(figs, tmp_path):
    """An SDF naming a pin the design lacks: OpenSTA warns (it reads the rest), and the run
    fails naming its folder."""
    good = paths.write_sdf(FAULT_CASE, figs(FAULT_CASE, "model"), tmp_path / "good.sdf")
    bad = tmp_path / "bad.sdf"
    bad.write_text(good.read_text().replace("u_vrcv/CLK", "u_vrcv/NOPIN"))
    with pytest.raises(sta.StaError, match=r"OpenSTA run in \S+path.*Warning"):
        paths.timing(FAULT_CASE, bad, tmp_path / "sta")


# ---------------------------------------------------------------- (d) the writer
@pytest.mark.parametrize("case", SEARCHED)
def test_sdf_reads_back(timed, figs, kit_paths, case):
    path, *_ = timed(case)
    got = sdf.read(path)
    inc = sdf.increments(case, figs(case, "model"), kit_paths.get(case))
    _, (di, dc, dp), (ri, _, rp) = cases.get(case).roles()[0]
    want = {("INCREMENT", "IOPATH", f"{di}/posedge CLK", f"{di}/{dp}"): "iopath",
            ("INCREMENT", "INTERCONNECT", f"{di}/{dp}", f"{ri}/{rp}"): "interconnect"}
    cap = paths.capture(case)
    if cap:
        edge = "posedge" if cap[0] == "rise" else "negedge"
        want[("INCREMENT", "IOPATH", f"{ri}/{edge} {rp}", f"{ri}/Q")] = sdf.RECEIVER
    assert set(got) == set(want)
    for key, arc in want.items():
        for e in sdf.EDGES:
            lo, typ, hi = got[key][e]
            assert typ is None
            if (arc, e) in inc:
                assert (lo, hi) == pytest.approx(inc[(arc, e)], abs=0.6e-15)
            else:
                assert (lo, hi) == (None, None)


@pytest.mark.parametrize("suffix", ("", "_quiet"))
@pytest.mark.parametrize("case", SEARCHED)
def test_committed_sample_is_what_ci_writes(timed, case, suffix):
    """reports/CASE.sdf and CASE_quiet.sdf (written by the main job) against this run's
    fresh ones."""
    fresh, *_ = timed(case)
    committed = sdf.read(REPORTS / f"{case}{suffix}.sdf")
    new = sdf.read(fresh.with_name(f"{case}{suffix}.sdf"))
    assert set(committed) == set(new)
    for key in new:
        for e in sdf.EDGES:
            for a, b in zip(new[key][e], committed[key][e]):
                if a is not None or b is not None:
                    gates.SDF_SAMPLE.check(a, b, f"{case} {key} {e}")


@pytest.mark.parametrize("unit,text", [(1e-9, "1ns"), (1e-12, "1ps"), (10e-12, "10ps"),
                                       (100e-9, "100ns"), (1e-15, "1fs")])
def test_timescale_from_the_liberty_unit(unit, text):
    assert sdf.timescale(unit) == (text, pytest.approx(unit))


def test_timescale_refuses_a_unit_sdf_has_not():
    with pytest.raises(sdf.SdfError, match="3e-09 s has no SDF TIMESCALE"):
        sdf.timescale(3e-9)


@pytest.mark.parametrize("case", SEARCHED)
def test_quiet_sdf_holds_the_kits_quiet_delays(timed, figs, kit_paths, case):
    """The ABSOLUTE variant: each arc's quiet delay as playback measured it (CLK -> driver
    pin, the wire, the receiving cell's pin -> Q), min and max alike."""
    path, *_ = timed(case)
    got = sdf.read(path.with_name(f"{case}_quiet.sdf"))
    assert {k[0] for k in got} == {"ABSOLUTE"}
    q = sdf.quiet(case, figs(case, "model"), kit_paths.get(case))
    f = figs(case, "model")
    for e in sdf.EDGES:
        assert q[("iopath", e)][0] == pytest.approx(
            f[e]["quiet"]["delay"] - f[e]["quiet"]["wire_delay"], abs=1e-18)
        assert q[("interconnect", e)][1] == f[e]["quiet"]["wire_delay"]
    for key, slots in got.items():
        for e, (lo, typ, hi) in slots.items():
            assert lo == hi and typ is None


def test_timescale_is_the_liberty_headers(timed):
    from urcouplingreduce import liberty
    path, *_ = timed(FAULT_CASE)
    ts, _ = sdf.timescale(liberty.header().time_unit)
    assert f"(TIMESCALE {ts})" in path.read_text()


def _one_edge_failing(figs, edge, direction):
    import copy
    f = copy.deepcopy(figs(FAULT_CASE, "model"))
    f["worst"][edge][direction]["failure"] = "receiver pin crosses its 0.60 V threshold 3 times"
    return f


@pytest.mark.parametrize("edge", sdf.EDGES)
@pytest.mark.parametrize("direction", sdf.DIRECTIONS)
def test_no_sdf_without_a_valid_worst_point(figs, tmp_path, edge, direction):
    f = _one_edge_failing(figs, edge, direction)
    out = tmp_path / "x.sdf"
    with pytest.raises(sdf.SdfError, match=rf"case {FAULT_CASE}: {edge} {direction}: no valid "
                                           r"worst point"):
        paths.write_sdf(FAULT_CASE, f, out)
    assert not out.exists()


def test_no_sdf_without_a_search(figs, tmp_path):
    f = {k: v for k, v in figs(FAULT_CASE, "model").items() if k != "worst"}
    with pytest.raises(sdf.SdfError, match="no worst-case alignment searched"):
        paths.write_sdf(FAULT_CASE, f, tmp_path / "x.sdf")


@pytest.mark.parametrize("text,why", [
    ("(DELAYFILE (TIMESCALE 1ns) (CELL (INSTANCE u) (DELAY (INCREMENT (IOPATH A Y (1:2)))))",
     r"1 '\(' left open"),
    ("(DELAYFILE (TIMESCALE 3ns))", r":1: TIMESCALE '3ns'"),
    ("(DELAYFILE\n(CELL (INSTANCE u) (DELAY (INCREMENT (IOPATH A Y (1:x:2))))))",
     r":2: '1:x:2' is not a number triple"),
    ("(DELAYFILE\n(CELL (INSTANCE u) (DELAY (PATHPULSE (IOPATH A Y (1))))))",
     r":2: PATHPULSE delays are not read"),
])
def test_bad_sdf_names_file_and_line(tmp_path, text, why):
    p = tmp_path / "bad.sdf"
    p.write_text(text)
    with pytest.raises(sdf.SdfError, match=why):
        sdf.read(p)


# ---------------------------------------------------------------- (e) the user's script
USER_SCRIPT = Path(__file__).resolve().parents[1] / "tcl" / "report_case.tcl"


def _report_arrivals(text):
    """{(section, 'min'|'max'): data arrival time in seconds} of tcl/report_case.tcl's
    output."""
    out, section, kind = {}, None, None
    for line in text.splitlines():
        if line.startswith("== "):
            section = "quiet" if ": quiet" in line else "sdf"
        m = re.match(r"Path Type: (min|max)", line.strip())
        if m:
            kind = m.group(1)
        m = re.match(r"^\s*(-?\d+\.\d+)\s+data arrival time", line)
        if m and (section, kind) not in out:
            out[(section, kind)] = float(m.group(1)) * 1e-9
    return out


@pytest.mark.parametrize("case", SEARCHED)
def test_the_users_opensta_script_reports_the_jobs_arrivals(timed, case):
    """tcl/report_case.tcl on the job's files: no Warning or Error line, a quiet and an SDF
    section, and each arrival it reports is one of those the job's own OpenSTA run read
    (min or max of an edge, within its 4 printed digits; at the receiver pin, or at the
    receiving cell's Q where the path goes on through it, there counted from the edge of
    the victim's generated clock that launched it)."""
    import os
    import subprocess
    sdf_path, st, _ = timed(case)
    run = sdf_path.parent / "sta" / "path"
    env = dict(os.environ, CASE=case, RUN=str(run), SDF=str(sdf_path))
    p = subprocess.run([sta.STA, "-no_init", "-no_splash", "-exit", str(USER_SCRIPT)],
                       env=env, capture_output=True, text=True)
    text = p.stdout + p.stderr
    assert p.returncode == 0, text[-2000:]
    assert not re.search(r"^\s*(Warning|Error)\b", text, re.M), text[-2000:]
    got = _report_arrivals(text)
    assert set(got) == {(s, k) for s in ("quiet", "sdf") for k in ("min", "max")}, got
    pin = st["q_pin"] or st["receiver_pin"]
    # the generated clock's edges: every launch clock period (it divides by two)
    edges = (0.0, sta.CLOCK_PERIOD) if st["q_pin"] else (0.0,)
    for tag in ("quiet", "sdf"):
        for k, i in (("min", 0), ("max", 1)):
            have = [v[i] + e for v in st["arrival"][tag][pin].values() for e in edges]
            assert min(abs(got[(tag, k)] - h) for h in have) < 0.06e-12, (tag, k, got, have)


def test_the_users_opensta_script_names_a_missing_file(tmp_path):
    import os
    import subprocess
    env = dict(os.environ, CASE="spine_rc", RUN=str(tmp_path), SDF=str(tmp_path / "x.sdf"))
    p = subprocess.run([sta.STA, "-no_init", "-no_splash", "-exit", str(USER_SCRIPT)],
                       env=env, capture_output=True, text=True)
    assert p.returncode != 0
    assert f"Error: {tmp_path}/read.tcl: no such file" in p.stdout + p.stderr
