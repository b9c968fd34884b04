"""Bad input never crashes: a corpus of broken inputs, each made here from a good one (the
committed tests/cases/spine_rc.spef, a tiny RC deck, the raw file of its run, a ramp),
each raising the kit's own error class with a message that names where (SPEF file and
line, ngspice run folder) or what (raw file, measurement) is wrong, and losing nothing
already written (the SPEF read is untouched, a failed run keeps its deck and log, --reports
keeps its files).

The table's ids start with the kind (spef-, ngspice-, raw-, measure-, cli-).
"""
import re
import struct
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np
import pytest

from urcouplingreduce import __main__ as cli
from urcouplingreduce import cases, flow, measure, ngspice, raw, spef

GOOD_SPEF = cases.spef_path("spine_rc").read_text()
RC = ("* rc\nV1 a 0 PULSE(0 1 0.1n 10p 10p 1n 2n)\nR1 a b 1k\nC1 b 0 1p\n.save v(b)\n"
      ".tran 1p 1n\n.end\n")
AC = "* rc ac\nV1 a 0 dc 0 ac 1\nR1 a b 1k\nC1 b 0 1p\n.save v(b)\n.ac dec 5 1e6 1e10\n.end\n"


@dataclass
class Entry:
    id: str                      # kind-name
    make: Callable               # tmp_path -> (call, {placeholder: value}, check after)
    error: type                  # the exact class raised
    says: str                    # regex; {placeholders} are filled with re.escape'd values


def _fill(says, where):
    return says.format(**{k: re.escape(str(v)) for k, v in where.items()})


# -- SPEF: each a text edit of spine_rc.spef; {path} and {line} name the line at fault ----

def _spef(tmp, text):
    p = tmp / "broken.spef"
    if isinstance(text, bytes):
        p.write_bytes(text)
    else:
        p.write_text(text)
    return p


def _unchanged(p):
    before = p.read_bytes()
    return lambda: p.read_bytes() == before


def spef_edit(name, old, new, says, at=None, coupled=False):
    """Replace the first `old` by `new`; the error names the line of `at` (default: the
    first line of `new`) in the edited file."""
    def make(tmp):
        assert old in GOOD_SPEF, old
        i = GOOD_SPEF.index(old)
        text = GOOD_SPEF[:i] + new + GOOD_SPEF[i + len(old):]
        mark = at if at is not None else new.split("\n")[0]
        j = text.index(mark, i) if mark in text[i:] else text.index(mark)
        p = _spef(tmp, text)
        call = (lambda: spef.read(p).coupled()) if coupled else (lambda: spef.read(p))
        return call, dict(path=p, line=text.count("\n", 0, j) + 1), _unchanged(p)
    return Entry(f"spef-{name}", make, spef.SpefError, "^{path}:{line}: " + says)


def spef_bytes(name, line, junk, says):
    """Bytes put at the start of a line of the file."""
    def make(tmp):
        lines = GOOD_SPEF.encode().split(b"\n")
        lines[line - 1] = junk + lines[line - 1]
        p = _spef(tmp, b"\n".join(lines))
        return (lambda: spef.read(p)), dict(path=p, line=line), _unchanged(p)
    return Entry(f"spef-{name}", make, spef.SpefError, "^{path}:{line}: " + says)


R1 = "1 u_vdrv:Q victim:1 20"          # the victim's first resistor
C1 = "1 victim:1 0.379436"             # its first ground cap
CC = "32 victim:3 agg1:5 0.384162"     # its first coupling cap
RCV = "*I u_vrcv:CLK I *D sg13g2_dfrbp_1"
POS = "must be a positive finite number"

SPEF_CORPUS = [
    spef_edit("r-negative", R1, "1 u_vdrv:Q victim:1 -20", f"resistance -20 {POS}"),
    spef_edit("r-zero", R1, "1 u_vdrv:Q victim:1 0", f"resistance 0 {POS}"),
    spef_edit("r-nan", R1, "1 u_vdrv:Q victim:1 NaN", f"resistance NaN {POS}"),
    spef_edit("r-inf", R1, "1 u_vdrv:Q victim:1 inf", f"resistance inf {POS}"),
    spef_edit("c-negative", C1, "1 victim:1 -0.379436", f"cap -0.379436 {POS}"),
    spef_edit("c-zero", C1, "1 victim:1 0", f"cap 0 {POS}"),
    spef_edit("c-nan", C1, "1 victim:1 nan", f"cap nan {POS}"),
    spef_edit("c-inf", C1, "1 victim:1 1e999", f"cap 1e999 {POS}"),
    spef_edit("cc-negative", CC, "32 victim:3 agg1:5 -0.384162", f"coupling cap -0.384162 {POS}"),
    spef_edit("cc-zero", CC, "32 victim:3 agg1:5 0.0", f"coupling cap 0.0 {POS}"),
    spef_edit("cc-nan", CC, "32 victim:3 agg1:5 NAN", f"coupling cap NAN {POS}"),
    spef_edit("cc-inf", CC, "32 victim:3 agg1:5 -inf", f"coupling cap -inf {POS}"),
    spef_edit("c-unit-zero", "*C_UNIT 1 FF", "*C_UNIT 0 FF", rf"\*C_UNIT scale 0 {POS}"),
    spef_edit("c-unit-negative", "*C_UNIT 1 FF", "*C_UNIT -1 FF", rf"\*C_UNIT scale -1 {POS}"),
    spef_edit("r-unit-zero", "*R_UNIT 1 OHM", "*R_UNIT 0.0 OHM", rf"\*R_UNIT scale 0.0 {POS}"),
    spef_edit("r-unit-negative", "*R_UNIT 1 OHM", "*R_UNIT -1e3 OHM",
              rf"\*R_UNIT scale -1e3 {POS}"),
    spef_edit("name-map-undefined", "5 victim:4 victim:5", "5 victim:4 *9:5",
              r"\*9:5: index \*9 is not defined in \*NAME_MAP"),
    spef_edit("name-map-entry-short", "*D_NET victim", "*NAME_MAP\n*1\n*D_NET victim",
              r"\*NAME_MAP entry needs an index and a name", at="*1\n"),
    spef_edit("conn-pin-not-in-res", RCV, "*I u_vrcv:CLKB I *D sg13g2_dfrbp_1",
              r"\*CONN pin u_vrcv:CLKB of D_NET victim never appears in \*RES"),
    spef_edit("cap-node-without-resistor", C1, "1 victim:99 0.379436",
              r"node victim:99 of D_NET victim has a cap but no \*RES ties it to the driver"),
    spef_edit("coupling-to-net-not-in-file", CC, "32 victim:3 agg9:5 0.384162",
              r"coupling to agg9:5, a node of no \*D_NET in this file"),
    spef_edit("coupling-floating", CC, "32 victim:77 agg1:5 0.384162",
              r"coupling victim:77 agg1:5: neither node is on net victim's resistor tree"),
    spef_edit("two-nets-share-a-node", "32 agg1:31 agg1:32 5.7112",
              "32 agg1:31 agg1:32 5.7112\n33 agg1:32 victim:31 1", r"node victim:31 of net "
              r"agg1 is on net victim too \(line 51\)", at="33 agg1:32"),
    spef_edit("conn-short", RCV, "*I u_vrcv:CLK", r"short \*CONN line"),
    spef_edit("conn-no-direction", RCV, "*I u_vrcv:CLK *D sg13g2_dfrbp_1",
              r"\*CONN direction '\*D' of u_vrcv:CLK: I, O or B"),
    spef_edit("conn-direction-x", RCV, "*I u_vrcv:CLK X *D sg13g2_dfrbp_1",
              r"\*CONN direction 'X' of u_vrcv:CLK: I, O or B"),
    spef_edit("conn-cell-missing", RCV, "*I u_vrcv:CLK I *D",
              r"\*CONN attribute \*D needs 1 value"),
    spef_edit("conn-pin-not-inst-pin", RCV, "*I u_vrcv I *D sg13g2_dfrbp_1",
              r"\*I pin u_vrcv is not instance:pin"),
    spef_edit("conn-unknown-attribute", RCV, "*I u_vrcv:CLK I *Q sg13g2_dfrbp_1",
              r"unknown \*CONN attribute '\*Q'"),
    spef_edit("c-unit-after-dnet", "*END\n\n*D_NET agg1", "*END\n*C_UNIT 1 PF\n*D_NET agg1",
              r"\*C_UNIT after the first \*D_NET \(line 16\)", at="*C_UNIT 1 PF"),
    spef_edit("c-unit-twice-in-header", "*C_UNIT 1 FF", "*C_UNIT 1 FF\n*C_UNIT 1 PF",
              r"second \*C_UNIT \(first on line 12\)", at="*C_UNIT 1 PF"),
    spef_edit("delimiter-not-colon", "*DELIMITER :", "*DELIMITER .",
              r"\*DELIMITER \.: this reader takes ':' only"),
    spef_edit("dnet-total-off", "*D_NET victim 126.886", "*D_NET victim 127.1",
              r"\*D_NET victim total 127\.1 but its \*CAP lines sum to 126\.886"),
    spef_edit("dnet-no-total", "*D_NET victim 126.886", "*D_NET victim",
              r"\*D_NET needs a net name and a total capacitance"),
    spef_edit("open-net", "11 victim:10 victim:11 8.12539\n", "", r"open net: \*RES of D_NET "
              r"victim do not connect u_vrcv:CLK to the driver u_vdrv:Q", at=RCV),
    spef_edit("resistor-loop-on-itself", R1, "1 victim:1 victim:1 20",
              r"resistance from victim:1 to itself"),
    spef_edit("induc-zero", "*RES\n1 u_vdrv:Q", "*INDUC\n1 victim:30 victim:31 0\n*RES\n"
              "1 u_vdrv:Q", f"inductance 0 {POS}", at="1 victim:30"),
    spef_edit("triplet-short", C1, "1 victim:1 0.3:0.4", r"not a number or a triplet"),
    spef_edit("no-end", "*END\n\n*D_NET agg1", "\n*D_NET agg1",
              r"\*D_NET agg1 starts before \*END of victim", at="*D_NET agg1"),
    spef_edit("two-drivers", RCV, "*I u_vrcv:CLK O *D sg13g2_dfrbp_1",
              r"D_NET victim needs one driver and one receiver in \*CONN, has 2 and 0",
              at="*D_NET victim", coupled=True),
    spef_edit("receiver-without-cell", RCV, "*I u_vrcv:CLK I",
              r"\*CONN pin u_vrcv:CLK of D_NET victim has no cell \(\*D\)", coupled=True),
    spef_bytes("binary-garbage", 21, b"\xff\xfe\x00\x9c", r"not text: byte 0xff at offset"),
    spef_bytes("nul-bytes", 30, b"\x00\x01\x02", r"control byte 0x00 in column 1"),
]


# -- ngspice: each a tiny RC deck; {folder} is the run folder, {deck} its deck ------------

def ngspice_deck(name, old, new, says, run_kw=None, ran=True):
    """RC (or AC, if `old` is in it) with `old` replaced by `new`.  ran: ngspice was run
    (its log is kept); else the deck was refused before running."""
    def make(tmp):
        base = RC if old in RC else AC
        assert old in base, old
        deck = base.replace(old, new, 1)
        folder = (tmp / "run").resolve()

        def kept():
            return (folder / ngspice.DECK).read_text() == deck and \
                (folder / ngspice.LOG).is_file() == ran

        return (lambda: ngspice.run(deck, folder, **(run_kw or {}))), \
            dict(folder=folder, deck=folder / ngspice.DECK), kept
    return Entry(f"ngspice-{name}", make, ngspice.RunError, "^ngspice run {folder}: " + says)


def ngspice_folder_is_a_file():
    def make(tmp):
        f = tmp / "a_file"
        f.write_text("keep me\n")
        return (lambda: ngspice.run(RC, f / "run")), dict(folder=(f / "run").resolve()), \
            lambda: f.read_text() == "keep me\n"
    return Entry("ngspice-folder-under-a-file", make, ngspice.RunError,
                 "^ngspice run {folder}: cannot write the run folder")


TRAN = ".tran 1p 1n"
REFUSED = "not run: {deck}:"
NGSPICE_CORPUS = [
    ngspice_deck("stop-typed-1-for-1n", TRAN, ".tran 5p 1", REFUSED + r"6: .tran step 5e-12 s, "
                 r"stop 1 s: 2e\+11 time points, more than the kit's limit of 10000", ran=False),
    ngspice_deck("points-just-past-limit", TRAN, ".tran 1p 10.001n",
                 REFUSED + r"6: .*10001 time points", ran=False),
    ngspice_deck("step-typed-5f-for-5p", TRAN, ".tran 5f 9n",
                 REFUSED + r"6: .*1\.8e\+06 time points", ran=False),
    ngspice_deck("tmax-too-small", TRAN, ".tran 1p 1n 0 1e-16",
                 REFUSED + r"6: .*1e\+07 time points", ran=False),
    ngspice_deck("control-tran-typo", TRAN, ".control\ntran 1p 1\nquit\n.endc",
                 REFUSED + r"7: .*1e\+12 time points", ran=False),
    ngspice_deck("tran-no-stop", TRAN, ".tran 1p", REFUSED + r"6: a .tran needs a positive "
                 r"step and stop time", ran=False),
    ngspice_deck("tran-negative-step", TRAN, ".tran -1p 1n", REFUSED + r"6: a .tran needs a "
                 r"positive step and stop time", ran=False),
    ngspice_deck("value-5q", "R1 a b 1k", "R1 a b 5q", REFUSED + r"3: '5q' is not a SPICE "
                 r"number: ngspice reads it as 5 without a word", ran=False),
    ngspice_deck("value-in-pulse", "0.1n", "0.1q", REFUSED + r"2: '0.1q' is not a SPICE number",
                 ran=False),
    ngspice_deck("value-1e-typed-without-exponent", "C1 b 0 1p", "C1 b 0 1e",
                 REFUSED + r"4: '1e' is not a SPICE number", ran=False),
    ngspice_deck("resistor-with-one-node", "R1 a b 1k", "R1 a b 1k\nR2 y",
                 r"log says \"Warning: 'r2 y' is not a valid resistor instance line, "
                 r"ignored!\"; see {folder}/ngspice.log"),
    ngspice_deck("capacitor-with-one-node", "C1 b 0 1p", "C1 b 0 1p\nC2 b",
                 r"log says \"Warning: 'c2 b' is not a valid capacitor instance line"),
    ngspice_deck("capacitor-value-a-name", "C1 b 0 1p", "C1 b 0 onep",
                 r"exit code 1; see {folder}/ngspice.log: warning, can't find model 'onep' from "
                 r"line c1 b 0 onep"),
    ngspice_deck("resistor-atto-ohm", "R1 a b 1k", "R1 a b 5a",
                 r"log says 'Warning: Value of resistor r1 is too small, set to 1\.0+e-12'"),
    ngspice_deck("unknown-subckt", "C1 b 0 1p", "C1 b 0 1p\nX1 b 0 nosuch",
                 r"exit code 1; see {folder}/ngspice.log: Error: unknown subckt"),
    ngspice_deck("save-unknown-node", ".save v(b)", ".save v(zz)",
                 r"exit code 1; .*no data saved"),
    ngspice_deck("complex-plot-where-time-expected", ".ac dec 5", ".ac dec 5",
                 r".*plot 'AC Analysis' is complex over 'frequency'; expected a real plot "
                 r"over 'time'", run_kw=dict(expect="time")),
    ngspice_deck("time-plot-where-frequency-expected", TRAN, TRAN,
                 r".*plot 'Transient Analysis' is real over 'time'; expected a complex plot "
                 r"over 'frequency'", run_kw=dict(expect="frequency")),
    ngspice_deck("cut-short", TRAN, TRAN, r"Transient Analysis ends at 1e-09, expected 2e-09",
                 run_kw=dict(scale_end=2e-9)),
    ngspice_folder_is_a_file(),
]


# -- raw: the raw file of the RC deck's run, its bytes edited; {path} is the file --------

@pytest.fixture(scope="module")
def good_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("good_raw")
    ngspice.run(RC, folder / "tran", expect="time")
    ngspice.run(AC, folder / "ac", expect="frequency")
    return {k: (folder / k / ngspice.RAW).read_bytes() for k in ("tran", "ac")}


def raw_edit(name, edit, says, expect=None, base="tran"):
    """`edit(data) -> data` on the good raw file's bytes."""
    def make(tmp, good):
        p = tmp / "broken.raw"
        p.write_bytes(edit(good[base]))
        return (lambda: raw.read(p, expect)), dict(path=p), _unchanged(p)
    return Entry(f"raw-{name}", make, raw.RawError, "^{path}: " + says)


def _header(field, value):
    def edit(data):
        new, n = re.subn(rb"(?m)^" + field + rb": *[^\n]*$", field + b": " + value, data, 1)
        assert n == 1
        return new
    return edit


def _value(k, i, x):
    """Overwrite vector i of point k (real plot of 2 vectors) with x."""
    def edit(data):
        start = data.index(b"Binary:\n") + len(b"Binary:\n")
        at = start + (k * 2 + i) * 8
        return data[:at] + struct.pack("<d", x) + data[at + 8:]
    return edit


RAW_CORPUS = [
    raw_edit("points-not-a-number", _header(b"No. Points", b"abc"),
             r"plot 'Transient Analysis' at byte 0: 'No. Points: abc' is not a whole number"),
    raw_edit("variables-zero", _header(b"No. Variables", b"0"),
             r".*'No. Variables: 0' is not a whole number >= 1"),
    raw_edit("points-negative", _header(b"No. Points", b"-5"),
             r".*'No. Points: -5' is not a whole number >= 1"),
    raw_edit("points-zero", _header(b"No. Points", b"0"), r".*'No. Points: 0' is not a whole "
             r"number >= 1"),
    raw_edit("points-short", _header(b"No. Points", b"1000"),
             r"expected 'Title:' at byte \d+ after 1 plot\(s\)"),
    raw_edit("points-over", _header(b"No. Points", b"1015"),
             r"plot 'Transient Analysis' truncated: expected 1015 points"),
    raw_edit("flags-unknown", _header(b"Flags", b"real forward"),
             r"plot 'Transient Analysis': unknown Flags 'real forward'"),
    raw_edit("flags-unpadded", _header(b"Flags", b"real unpadded"),
             r".*unknown Flags 'real unpadded'"),
    raw_edit("flags-none", _header(b"Flags", b""), r".*unknown Flags ''"),
    raw_edit("nan-value", _value(500, 1, float("nan")),
             r"plot 'Transient Analysis': nan in vector 'v\(b\)' at point 500 of 1014"),
    raw_edit("inf-time", _value(7, 0, float("inf")),
             r".*: inf in vector 'time' at point 7 of 1014"),
    raw_edit("garbage-after-last-plot", lambda d: d + b"garbage\n",
             r"expected 'Title:' at byte \d+ after 1 plot\(s\); found b'garbage"),
    raw_edit("truncated-header", lambda d: d[:d.index(b"Binary:")],
             r"no 'Binary:' line after byte 0"),
    raw_edit("vector-listed-twice", lambda d: d.replace(b"v(b)", b"time", 1),
             r"bad variable line|vector 'time' listed twice"),
    raw_edit("complex-where-time-expected", lambda d: d,
             r"plot 'AC Analysis' is complex over 'frequency'; expected a real plot over "
             r"'time'", expect="time", base="ac"),
    raw_edit("real-where-frequency-expected", lambda d: d,
             r"plot 'Transient Analysis' is real over 'time'; expected a complex plot over "
             r"'frequency'", expect="frequency"),
    raw_edit("expect-unknown", lambda d: d, r"expect must be one of", expect="voltage"),
]


# -- measure: a ramp with one sample spoiled; the message names what is wrong ------------

def _ramp():
    t = np.linspace(0.0, 1e-9, 101)
    return t, np.clip((t - 0.3e-9) / 0.2e-9, 0.0, 1.0) * 1.2


def measure_entry(name, call, says):
    def make(tmp):
        return call, {}, lambda: True
    return Entry(f"measure-{name}", make, measure.MeasureError, says)


def _spoil(which, k, x):
    t, v = _ramp()
    (t if which == "t" else v)[k] = x
    return t, v


MEASURE_CORPUS = [
    measure_entry("nan-voltage", lambda: measure.crossing(*_spoil("v", 40, np.nan), 0.6, True),
                  r"^voltage sample 40 of 101 is nan"),
    measure_entry("inf-voltage", lambda: measure.slew(*_spoil("v", 3, np.inf), 0.24, 0.96, True),
                  r"^voltage sample 3 of 101 is inf"),
    measure_entry("nan-time", lambda: measure.crossing(*_spoil("t", 0, np.nan), 0.6, True),
                  r"^time sample 0 of 101 is nan"),
    measure_entry("time-repeats", lambda: measure.crossing(*_spoil("t", 50, 0.49e-9), 0.6, True),
                  r"^time axis not strictly increasing: sample 50 is 4\.9e-10 s after "
                  r"4\.9e-10 s"),
    measure_entry("time-steps-back", lambda: measure.glitch(*_spoil("t", 60, 0.1e-9), 0.0),
                  r"^time axis not strictly increasing: sample 60 is 1e-10 s after 5\.9e-10 s"),
    measure_entry("nan-level", lambda: measure.crossing(*_ramp(), np.nan, True),
                  r"^level is nan"),
    measure_entry("inf-quiet", lambda: measure.glitch(*_ramp(), np.inf), r"^quiet is inf"),
    measure_entry("nan-in-delay-target", lambda: measure.delay(
        _ramp()[0], _ramp()[1], 0.6, True, _spoil("v", 99, np.nan)[1], 0.6, True),
        r"^voltage sample 99 of 101 is nan"),
    measure_entry("nan-at-level-at", lambda: measure.level_at(*_spoil("v", 10, np.nan), 0.5e-9),
                  r"^voltage sample 10 of 101 is nan"),
    measure_entry("nan-window", lambda: measure.crossing(*_ramp(), 0.6, True, after=np.nan),
                  r"^after is nan"),
    measure_entry("nan-glitch-span", lambda: measure.glitch_span(*_spoil("v", 5, np.nan), 0.0,
                                                                 0.5),
                  r"^voltage sample 5 of 101 is nan"),
]


# -- CLI: python -m urcouplingreduce with bad arguments: exit 2 before any run ------------

def cli_entry(name, args, says, setup=None):
    """args: a function (tmp_path) -> argv; --reports (if not in argv) is a folder holding
    a report that must survive."""
    def make(tmp, monkeypatch):
        reports = tmp / "reports"
        reports.mkdir()
        (reports / "old.md").write_text("an old report\n")
        argv = args(tmp)
        if "--reports" not in argv:
            argv += ["--reports", str(reports)]
        if "--work" not in argv:
            argv += ["--work", str(tmp / "work")]
        where = setup(tmp, monkeypatch) if setup else {}
        return (lambda: cli.main(argv)), dict(tmp=tmp, **where), \
            lambda: (reports / "old.md").read_text() == "an old report\n"
    return Entry(f"cli-{name}", make, SystemExit, says)


def _a_file(tmp):
    f = tmp / "a_file"
    f.write_text("not a folder\n")
    return f


def _broken_case(tmp, monkeypatch):
    p = tmp / "spine_rc.spef"
    p.write_text(GOOD_SPEF.replace(R1, "1 u_vdrv:Q victim:1 -20"))
    monkeypatch.setattr(cases, "spef_path", lambda name: p)
    return dict(path=p)


def _bad_jobs(tmp, monkeypatch):
    monkeypatch.setenv("URCOUPLINGREDUCE_JOBS", "two")
    return {}


CLI_CORPUS = [
    cli_entry("work-is-a-file", lambda tmp: ["--work", str(_a_file(tmp))],
              r"--work {tmp}/a_file: cannot write there \(File exists\)"),
    cli_entry("work-under-a-file", lambda tmp: ["--work", str(_a_file(tmp) / "w")],
              r"--work {tmp}/a_file/w: cannot write there \(Not a directory\)"),
    cli_entry("reports-is-a-file", lambda tmp: ["--reports", str(_a_file(tmp))],
              r"--reports {tmp}/a_file: cannot write there \(File exists\)"),
    cli_entry("reports-under-a-file", lambda tmp: ["--reports", str(_a_file(tmp) / "r")],
              r"--reports {tmp}/a_file/r: cannot write there \(Not a directory\)"),
    cli_entry("unknown-case", lambda tmp: ["no_such_case"], r"no_such_case"),
    cli_entry("unknown-kit", lambda tmp: ["--kit", "nokit"], r"unknown kit 'nokit'"),
    cli_entry("jobs-not-a-count", lambda tmp: [], r"URCOUPLINGREDUCE_JOBS='two'",
              setup=_bad_jobs),
    cli_entry("case-spef-broken", lambda tmp: ["spine_rc"],
              r"{path}:104: resistance -20 must be a positive finite number",
              setup=_broken_case),
]

CORPUS = SPEF_CORPUS + NGSPICE_CORPUS + RAW_CORPUS + MEASURE_CORPUS + CLI_CORPUS


@pytest.mark.parametrize("entry", CORPUS, ids=[e.id for e in CORPUS])
def test_bad_input_gives_the_kits_error(entry, tmp_path, good_raw, monkeypatch, capsys):
    kind = entry.id.split("-")[0]
    if kind == "raw":
        call, where, kept = entry.make(tmp_path, good_raw)
    elif kind == "cli":
        call, where, kept = entry.make(tmp_path, monkeypatch)
    else:
        call, where, kept = entry.make(tmp_path)
    with pytest.raises(BaseException) as e:
        call()
    assert type(e.value) is entry.error, repr(e.value)     # no raw traceback
    if kind == "cli":
        assert e.value.code == 2
        message = capsys.readouterr().err
    else:
        message = str(e.value)
    assert re.search(_fill(entry.says, where), message, re.M), message
    assert kept(), "something already written was lost"


def test_corpus_is_large_and_every_kind_is_there():
    kinds = [e.id.split("-")[0] for e in CORPUS]
    assert len(CORPUS) >= 40 and len(set(e.id for e in CORPUS)) == len(CORPUS)
    assert {k: kinds.count(k) for k in ("spef", "ngspice", "raw", "measure", "cli")} == {
        "spef": len(SPEF_CORPUS), "ngspice": len(NGSPICE_CORPUS), "raw": len(RAW_CORPUS),
        "measure": len(MEASURE_CORPUS), "cli": len(CLI_CORPUS)}


# -- the edges of the point-count limit, and the good inputs beside the bad --------------

def test_point_count_just_inside_the_limit_runs(tmp_path):
    """10 ns at 1 ps: exactly MAX_POINTS; just past it (10.001 ns) is in the corpus."""
    assert ngspice.MAX_POINTS == 10_000
    plots = ngspice.run(RC.replace(TRAN, ".tran 1p 10n"), tmp_path / "run", expect="time",
                        scale_end=10e-9)
    assert len(plots) == 1 and plots[0]["time"][-1] >= 10e-9 * (1 - 1e-9)


@pytest.mark.parametrize("stop,ok", [("10n", True), ("10.001n", False), ("9.999n", True)])
def test_point_count_limit_edges_without_running(stop, ok):
    problem = ngspice.deck_problem(RC.replace(TRAN, f".tran 1p {stop}"))
    assert (problem is None) == ok, problem


@pytest.mark.parametrize("tok,value", [("5", 5.0), ("1k", 1e3), ("1meg", 1e6), ("1MEG", 1e6),
                                       ("5M", 5e-3), ("2.5e-12", 2.5e-12), ("1e3k", 1e6),
                                       (".5u", 0.5e-6), ("-3n", -3e-9), ("1mil", 25.4e-6),
                                       ("2a", 2e-18), ("5q", None), ("1e", None),
                                       ("1pF", None), ("1.2.3", None)])
def test_spice_numbers_as_ngspice_reads_them(tok, value):
    got = ngspice.spice_number(tok)
    assert got == pytest.approx(value, rel=1e-12) if value is not None else got is None


def test_the_kits_own_decks_pass_the_deck_check(tmp_path):
    from urcouplingreduce import ac, liberty, playback
    from urcouplingreduce.kit import kit
    roles = cases.get("spine_rc").roles()
    sub = flow.reference("spine_rc", tmp_path / "full")
    for scenario in ("quiet", "calibrate"):
        deck = playback.render(scenario, sub, roles, playback.Timing(), liberty.header(),
                               kit(), agg={r[0]: "0 0" for r in roles[1:]})
        assert ngspice.deck_problem(deck) is None
    assert ngspice.deck_problem(ac.deck(sub, "net_full", 6)) is None


def test_failing_cli_run_keeps_what_reports_holds(tmp_path, monkeypatch, capsys):
    """Every net's runs fail: exit 1, and the earlier reports (the set's summary too) stay."""
    reports = tmp_path / "reports"
    reports.mkdir()
    old = {"cases.md": "old table\n", "cases.json": "{}\n", "spine_rc.md": "old spine\n"}
    for f, text in old.items():
        (reports / f).write_text(text)
    monkeypatch.setattr(cases, "CASES", {"spine_rc": cases.CASES["spine_rc"]})
    monkeypatch.setattr(flow, "model", lambda name, w, kit=None: (Path(w) / "x.sp", None, None))
    monkeypatch.setattr(flow, "reference", lambda name, w, kit=None: Path(w) / "y.sp")
    monkeypatch.setattr(flow, "play_all", lambda items, kit=None, **kw:
                        [ngspice.RunError(tmp_path / "run", "planted failure")] * len(items))
    assert cli.main(["--all", "--work", str(tmp_path / "work"),
                     "--reports", str(reports)]) == 1
    assert {f: (reports / f).read_text() for f in old} == old
    assert sorted(p.name for p in reports.iterdir()) == sorted(old)
    err = capsys.readouterr().err
    assert "planted failure" in err and "left as they were" in err
