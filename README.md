# urcouplingreduce

A Python kit that teaches how coupled wires become crosstalk numbers in timing.  It writes
small coupled RC and RLC nets as SPEF, stamps their MNA matrices, reduces them by block Krylov
projection (PRIMA; Freund, "Passive reduced-order models for interconnect simulation and
their computation via Krylov-subspace algorithms", DAC'99), realises the reduced model as
an ngspice subcircuit and plays full net and model back between transistor-level IHP
SG13G2 cells, measuring quiet, same- and opposite-direction delay, slew, delta delay and
glitch peak and width.  OpenSTA reads every SPEF beside it; OpenRCX extracts the same
wires from a DEF as an independent check of the kit's own extraction.

## Two commands

Set up and run the main job on the default case (`spine_rc`); it prints the figures and
writes `reports/spine_rc.md` with a Bode and a waveform plot:

    bash scripts/setup.sh && .venv/bin/python -m urcouplingreduce spine_rc

Run the tests:

    .venv/bin/python -m pytest -q -W error tests

`.ci/run` runs the setup, the test command above (read from this file), prints where the
tests' CPU went (see CI time below), `UNMET.md` (the one list of the specification's
figures not met yet, with their measured values) and its wall time.

## The main job

`scripts/setup.sh` also installs the package in place (`pip install -e .`, pyproject.toml),
so `.venv/bin/urcouplingreduce` is the same command as `python -m urcouplingreduce`, from
any folder.  `--help` describes every argument; `--list` names the cases with their kind
(RC, RLC), victim driver and receiver pin, aggressors, transient length and step, and the
most ngspice runs the job may take for each; `--version` prints the kit's version.  Any
case runs by name (`urcouplingreduce q2_gate_m3_1200`); `--all` plays the whole set (it
takes no case name) and writes `reports/cases.md` (one row a case), `reports/cases.json`
(the same figures in SI units), `reports/paths.md` and `reports/cases_errors.png`.
ngspice runs one thread a run, `-j N` runs at once (default `$URCOUPLINGREDUCE_JOBS`, else
one for each core the job may use).

- **Progress.**  On a terminal, a bar counts the runs done against the most the job can
  still take (known before the first run: the skew-0 runs and each search's budget, the
  replays and the whole-path runs; the count shrinks as a search ends short of its
  budget), marks reused runs and shows elapsed and remaining time.  Where stderr is not a
  terminal (CI) the job prints its stage lines and failures only.
- **The verdict.**  The job ends with each gate it missed (the first figure and how many),
  the UNMET.md row that stands for it where there is one, the files it wrote, and its exit
  status: 0 every figure within its gate; 1 a figure missed its gate; 2 bad input (an
  unknown case or kit, `--all` with a name, a folder that cannot be written, a case file
  that does not read), found before any run; 3 a run failed; 130 or 143 stopped by SIGINT
  or SIGTERM.  The default case exits 1 today: its whole timed path misses the
  specification's 10% on one arrival (UNMET.md row 4a).
- **A failed run** ends the job's scheduling at once: no queued run starts, the running
  ones are ended, and what was measured before it (each net's skew-0 figures where that
  round finished, the search's points so far) goes to `reports/CASE_partial.md`
  (`cases_partial.md` with `--all`), naming the failed run folder and ngspice's message.
  No figure of a failed run is used, and no report already in `--reports` is touched.
- **Ctrl-C or SIGTERM** ends the job within seconds: the pool's workers each lead a
  process group with their ngspice, and the job kills those groups, so nothing is left
  running (`urcouplingreduce/jobs.py`).  A run is finished only once its log is written
  after ngspice exits, so a run cut short is never kept as finished; the job prints the
  command that resumes it with `--reuse`, which keeps every finished run whose deck,
  `.spiceinit` and included files are unchanged.  Reports are written to a `.part` file and
  renamed, so a signal mid-write leaves the previous report.  `tests/test_main_job.py`
  sends each signal to a running job, checks that no process is left and no run was cut
  short as finished, and resumes it to the end.

Wall time of a case, by kind, measured at commit 131dd5a on a clean clone with an empty
HOME on this machine (8 shared vCPUs; `/usr/bin/time`, ngspice included):

| case (kind) | runs | all 8 cores (`-j 8`, machine otherwise idle) | one core (`-j 1`) |
|---|---:|---|---|
| spine_rc (RC, the default; 7.4 ns at 5 ps) | 131 | 2 min 28 s, 11.1 CPU-min | 11 min 27 s, 11.2 CPU-min (`taskset -c 7`, the other cores busy) |
| q2_clk_tm2_2000_rlc (RLC; 7.4 ns at 1 ps) | 127 | 9 min 42 s, 49.4 CPU-min | not run; its CPU time, about 49 min, is what one core takes |
| `--all` (16 RC, 3 RLC) | 2305 | 71 min 15 s on 5 cores (`-j 5`, `.ci/run` on two other cores beside it), 330 CPU-min | about 5.5 hours (its CPU time) |

The RC cases' runs are 1.9 to 8.1 ns long (`--list`), so spine_rc is one of the costlier;
q2_clk_tm2_2000_rlc's runs took 23 CPU-seconds each on average, spine_rc's 5.  Under `--all`
each round of runs waits for its slowest (an RLC run), so on few cores the RC cases finish
early and the RLC ones set the wall time.  The `--all` run above wrote exactly the
committed `reports/` (cases.json byte for byte; every report and SDF but its "Wall time"
line).

## Worst-case aggressor alignment

Every case is played at skew 0 (each aggressor's driver-pin 50% crossing on the quiet
victim driver pin's) and then searched for its worst alignment (`alignment.py`): each
aggressor its own skew, the largest opposite-direction and the smallest same-direction stage
delay (victim CLK 50% to receiver pin 50%) on each edge, and the largest glitch over the
aggressors' relative skews, on the full net and on the reduced model alike; the full net is
then played at the model's worst skews.  At most 16 transient runs a (case, edge, direction)
and a glitch kind: the common skew first, then one probe an aggressor past the best common
skew; an aggressor alone pushes less than all at once, so at a cliff (the receiver pin
pulled back across its threshold) the weaker one may go on well past it (spine_rc: 240 ps,
+30 ps of delay), and is pursued where its probe gains more than the common cliff still
may.  A point where the receiver pin crosses its threshold more than once, or
before the victim driver pin has left its rail (the aggressors alone drove it across), is a
functional failure: reported as a skew range, never as a delay.  A glitch across the
receiver pin's input threshold is a functional glitch, named by what the pin does.  The
headline delta delays and glitches in `reports/cases.md` are the worst-case ones, skew 0
beside them.  CI searches five cases (both victim drivers, 2 and 3 aggressors, every
receiver pin kind: spine_rc, q2_gaten_m3_600_3agg, q2_scd_m2_80, q2_gate_m2_60,
q2_rstb_m3_200_low; the full net and the model, the net replayed at the model's skews) and
sweeps q2_gate_m2_60 on a 20 ps grid; `--all` searches all 16.  The benchmark against dense
sweeps (a few thousand runs; not a test) writes `reports/alignment_sweep.md`:

    .venv/bin/python scripts/alignment_sweep.py

## The cases

19 coupled nets in `tests/cases/`, written by the kit, 16 RC and 3 RLC: every victim driver
(sg13g2_dfrbp_1 Q, sg13g2_dfrbp_2 Q) into every victim receiver pin (sg13g2_dllrq_1
GATE_N, sg13g2_sdfbbp_1 SCD, sg13g2_slgcp_1 GATE, sg13g2_dfrbp_1 CLK and RESET_B); buf_8
and inv_4 aggressors, two or three a net; Metal2 and Metal3 runs of 87 to 1233 um at 1x,
2x and 3x minimum spacing; coupling from 8% to 76% of the victim's capacitance.  A case is
data (`cases.py`); the deck template renders any case, each cell's ports in its `.subckt`
order and every idle input tied by its Liberty pin function (`cells.py`).

The RLC nets (`*_rlc`) run 1.5 to 2.5 mm on TopMetal1 and TopMetal2, 2 to 4 um wide, each
with one sg13g2_inv_4 and one or two sg13g2_buf_8 aggressors.  Each run carries its partial self-inductance (Grover's closed form,
`inductance.py`, checked against the Neumann integral; the return current at infinity) as
SPEF `*INDUC` in series with each section's resistor; SPEF has no mutual inductance.  Their
models are the J-form projection (passive by construction: Freund's Theorem 3) at s0 = 3e10
rad/s, q = 6, realised in real block-modal form; the SyMPVL Pade model of the same size is
built and its passivity reported, not required.  OpenSTA reads the RLC files with no
warning and coupling kept but drops `*INDUC`, and with it the resistor path through each
series inductor (its drivers partially unannotated); it times an RLC net on the same net
with every inductor shorted (`flow.sta_spef`).  `scripts/rlc_report.py` writes
`reports/rlc.md`: each net as a line (L', R', C', Z0, flight time, omega L'/R' at its
edges), moments matched, both models' passivity, the realisation's AC error, playback at
skew 0 and at the worst points, and the ringing at each receiver with and without L.

## Crosstalk in timing: SDF and whole timed paths

OpenSTA 3.1 has no crosstalk analysis: it grounds the coupling.  The kit hands it the
crosstalk as SDF (`sdf.py`, written to `reports/CASE.sdf` by the main job; SDF 3.0,
TIMESCALE from the Liberty header): per case, the reduced model's worst-case deltas as
`INCREMENT` entries that OpenSTA adds to its own delays, `(min::max)` = (worst
same-direction :: worst opposite-direction delta), rise and fall (typ is left empty: OpenSTA
ignores it).  The stage delta (victim CLK to receiver pin) is split where playback measured
it: `IOPATH (posedge CLK) Q` on the victim driver, the move of its driver pin's crossing
(the driver's output sees the coupled aggressors), and `INTERCONNECT` on the wire, the move
of the wire delay; the two add up to the stage delta.

The main job's OpenSTA run (`sta.py` fills the templates `tcl/sta_read.tcl`,
`tcl/sta_setup.tcl` and `tcl/sta_path.tcl` into the case's run folder) reads the shipped
Liberty, the case's Verilog, SDC and SPEF, then the SDF, with no Warning or Error line, and reports the victim path quiet and with crosstalk:
the arrival at the receiver pin and the slack of the receiving cell's checks there (scan
setup/hold with SCE high, recovery/removal, clock-gating setup/hold).  Where the receiver
pin clocks its cell (a flop's CLK, a latch's GATE_N) the victim net is made a generated
clock (divide by 2 at the victim driver pin, propagated) and the path goes on to the
receiving cell's Q.  The reference is the whole path at transistor level: the independent
simulation path's runs (full net, receiving cell live, its Q loaded as in the SDC), quiet
and at the model's worst skews (`paths.py`).  Each arrival is gated at the
specification's 10%; each SDF entry, as OpenSTA annotates it, against the same runs
(`tests/test_paths.py`, on the CI sample).  `reports/paths.md` has every case;
`reports/CASE_path.png` the waveforms with OpenSTA's arrivals marked.  SDF carries no slew,
so OpenSTA would time a receiving flop or latch with its quiet slew where crosstalk left
another (spine_rc: 131 ps against 550 ps, its CLK->Q 93 ps faster): the kit plays its
model once more with the receiving cell live (`playback.path_runs`) and writes that move as
`INCREMENT IOPATH` on the receiving cell, for the Q edge the victim's edge makes.  The
ABSOLUTE variant (`reports/CASE_quiet.sdf`) holds the kit's own quiet delays of the same
arcs; read before the crosstalk SDF, in place of OpenSTA's delay calculation, it leaves
every arrival within 0.11% of ngspice, so what the 10% gate misses (UNMET.md) is the shipped
Liberty's quiet CLK->Q (15 to 28 ps slower than the schematic netlists), not the SDF.

To time a case yourself after the main job has played it, `tcl/report_case.tcl` (a script,
not a template) sources the job's `read.tcl` and `setup.tcl` from the case's run folder and
reports the victim path with `report_checks -path_delay min_max`, quiet and then with
`reports/CASE.sdf` read on top (quiet first: OpenSTA adds an INCREMENT to the delays
annotated when it reads the file, and before a timing update there are none):

    CASE=spine_rc sta -no_init -no_splash -exit tcl/report_case.tcl

(`RUN` and `SDF` name other folders and files; `tests/test_paths.py` runs it on the CI
sample and finds the arrivals the job's own OpenSTA run read.)

## What is where

    urcouplingreduce/
      kit.py        where the process kit's files are (sg13g2; anything else, e.g. nokit, is an error)
      cases.py      the cases as data: roles, geometry, reduction settings; writes tests/cases
      cells.py      cells as ngspice instances: .subckt port order, tie-offs by pin function
      geometry.py   wires and cells of a case, in microns (one description for SPEF and DEF)
      stack.py      R and C per unit length: ITF layer stack, Sakurai-Tamaru (1983), LEF vias
      nets.py       the kit's extraction: pi sections, coupling between facing sections
      spef.py       IEEE 1481 writer and reader (errors name file and line; values, units,
                    *NAME_MAP, *CONN, connectivity and *D_NET totals checked)
      mna.py        G, C, B, J (Freund eqs. (3)-(8)); Z(s) = B^T (G + sC)^-1 B
      inductance.py partial self-inductance of a bar (Grover), and the Neumann integral
      krylov.py     block Arnoldi with deflation; symmetric band Lanczos, J-symmetric on
                    RLC nets (SyMPVL: the Pade model)
      project.py    congruence projection (J-form), moments, passivity and its report, PRIMA
      realise.py    full net and reduced model as ngspice .subckt: modal (RC), real
                    block-modal (RLC)
      ac.py         port admittance by ngspice AC, against Z(s)
      liberty.py    the Liberty header: units, thresholds, operating conditions; pin functions,
                    timing arcs and their NLDM tables
      tables.py     the kit's shipped NLDM tables against ngspice: lookup, per-arc errors
      ngspice.py    runner: one folder and one thread a run, rounds of many nets in the pool;
                    refuses decks over a point count, and runs whose log warns
      jobs.py       the process pool: each worker a process group with its ngspice, killed
                    as one on a signal or a failed run
      raw.py        ngspice binary raw reader
      measure.py    crossings, delay, slew, glitch peak and width (NumPy only)
      playback.py   scenarios (quiet, same, opposite, glitch) and their figures
      alignment.py  the worst-case skew search (by count of runs), grids for sweeps
      layout.py, rcx.py   DEF writer; OpenROAD/OpenRCX extraction
      sta.py        a case's Verilog top, SDC, OpenSTA runs (read with coupling, wire delays,
                    the victim's timed path quiet and with an SDF)
      sdf.py        SDF 3.0 of a case's crosstalk (INCREMENT IOPATH, INTERCONNECT); reader
      paths.py      whole timed paths: OpenSTA with the kit's SDF against ngspice
      flow.py       one case end to end: reference (full net) against model
      report.py, plots.py, progress.py, __main__.py   the main job (one case or --all):
                    reports, pictures, the progress bar, the command line and verdict
      independent.py  a second simulation path written apart from playback, measure, raw
                    and the deck templates: its own SPEF reader, deck, ASCII raw reader
    decks/   ngspice deck templates (independent.sp is the second path's own)
    tcl/     OpenSTA / OpenROAD templates and SDC; report_case.tcl, a script to run by hand
    scripts/ setup.sh; alignment_sweep.py and independent_check.py (benchmarks, not tests);
             settle.py (each case's playback timing), rlc_report.py (reports/rlc.md)
    tests/cases/   SPEF the kit writes (regenerate: .venv/bin/python -m urcouplingreduce.cases)

## Trust: a second simulation path, the kit's tables, planted faults, bad input

- **An independent simulation path** (`independent.py`, `decks/independent.sp`) imports
  none of playback, measure, raw, ngspice or the deck templates: it reads each case's SPEF
  with its own reader, takes each aggressor's sense from the Liberty's `function`, writes
  PWL stimulus with its own alignment arithmetic, runs ngspice at a 2 ps step into an ASCII
  raw file and measures crossings, slews and glitches its own way.  On the searched sample
  (every receiver pin kind, both victim drivers, both aggressor cells) every figure class
  the kit reports, at skew 0 and at the kit's worst skews, is gated against it
  (`tests/test_independent.py`): time figures within 0.2% or 0.5 ps, wire delays 0.3 ps,
  glitch peaks 1% or 1 mV (measured: 0.42 ps, 0.24 ps and 2.5 mV, the last the kit's 5 ps
  step on 60 ps wide glitches).  The bounds catch a factor of 2 on every figure, every
  rise/fall and same/opposite swap where the two differ by more than the bound, and a
  wrong aggressor sense.  `scripts/independent_check.py` writes `reports/independent.md`.
- **The kit's shipped timing tables** (`tables.py`): the victim's quiet CLK->Q at its
  driver pin and each aggressor driver's delay, against the Liberty's cell_rise/cell_fall
  of the arc (timing sense from the Liberty) at the SDC slew and the net's total
  capacitance; median |error| 12.4% over 106 arcs (gate 25%, plain netlists); per-arc rows
  in each case's report and in `reports/cases.md`.
- **The fault list**, planted one at a time in CI, each caught by a value outside its
  tolerance on its arc, against a reference that does not pass through the faulted step
  (`tests/test_pipeline.py`, `tests/test_faults.py`; listed in every report): coupling caps
  in pF written as fF, resistances in kOhm under `*R_UNIT 1 OHM`, coupling lumped to
  ground, aggressor direction swapped, rise and fall swapped, sg13g2_inv_4's
  `timing_sense` read flipped, and the victim driver's Q pull-up at twice its length.
- **Bad input** (`tests/test_bad_input.py`, 99 broken inputs: SPEF 43, ngspice 20, raw 17,
  measure 11, CLI 8): each ends in the kit's own error naming the file and line, the run
  folder or the real cause; nothing already written is lost.  ngspice decks over 10,000
  transient points are refused before they run (a stop time typed 1 instead of 1n), and a
  run whose log warns (a line ngspice dropped) or whose deck holds a value ngspice would
  misread (`5q` reads as 5) is a failed run.

## CI time

`.ci/run` ends with a table of where the tests' CPU went (`scripts/ci_budget.py`, from the
record a test session writes where `URCOUPLINGREDUCE_BUDGET` names a file): CPU-seconds per
test module and per module or session fixture, the ngspice runs each made and their CPU
(each run's own rusage), the runs by folder (a fixture's, by case), and any deck simulated
twice.  A suite that fails or dies gets its failures listed and the table marked partial.
The same table for a suite run alone:

    .venv/bin/python scripts/ci_budget.py

Nearly all of the time is ngspice: transient runs of transistor-level cells at a 5 ps step
(about 0.3 s of CPU a simulated ns, and 0.3 s a run to start; the RLC nets at 1 ps, about
four times that).  What keeps it short, each
checked by a test:

- **A transient only as long as the case needs.**  Each case has its own lead (before a CLK
  edge, for the earliest aggressor the search places), settle (after an edge another
  follows) and final (after a run's last edge), measured by `scripts/settle.py` at the long
  timing every case used before (lead 1 ns, settle 3 ns: a 9 ns run) and written to
  `reports/settle.md`: from 1.9 ns (q2_rstb_m3_200_low) to 8.1 ns (q1_clk_m2_1000) a run.
  A glitch_low run (the victim still and low from reset) has the first window alone.
  `tests/test_settle.py`: the CI sample's figures at skew 0 and at the worst points within
  0.1 ps and 0.1 mV of the long timing's (measured 0.065 ps, 0.051 mV).
- **Each deck simulated once a session.**  A finished run is kept under its deck's key (the
  deck's text, `.spiceinit` and the content of each file it includes) and a later run of the
  same deck takes its results (`URCOUPLINGREDUCE_SHARED`, set by `tests/conftest.py`).
- **No gmin stepping after a net's first run.**  Later runs of a net that start from the
  same source levels get the first run's DC operating point as `.nodeset`: the same
  solution to ngspice's DC tolerance, about 0.4 s of CPU a run less
  (`tests/test_playback.py`).
- **The search on a sample of the cheapest cases that cover what CI must**: both victim
  drivers, every receiver pin, 2 and 3 aggressors (`tests/conftest.py` SEARCHED, checked by
  `tests/test_cases.py`); the search's behaviours (cliffs, an aggressor past the common
  cliff, budgets) on small synthetic objectives in `tests/test_alignment.py`.
- **A sample of the cases in CI.**  CI plays at skew 0 the five searched cases, six more RC
  cases that with them hold every (victim driver, receiver pin) pair of the set, both
  layers, two and three aggressors and the two longest RC nets, and q2_clk_tm2_2000_rlc (the
  RLC case that aborted, and the one the independent path and the ringing checks read)
  (`tests/conftest.py` PLAYED, checked by `tests/test_cases.py`).  The other five RC cases
  (5 CPU minutes) and two RLC cases (10 CPU minutes at their 1 ps step) are played and gated
  by `--all`.  Moments, passivity and basis checks stay in CI on every case.  The ringing
  without inductance takes only playback's first round (the quiet and calibration runs).
- **The independent path's step from its own convergence test**
  (`tests/test_independent.py`: halving it moves no figure by more than half its gate):
  2 ps; at 3 ps a glitch peak is 1.0 mV off its 1 ps value, against a 1 mV gate.

Measured in December 2026 on this machine (8 shared vCPUs): `.ci/run` on a clean clone
with an empty HOME at commit 131dd5a, pinned to 2 cores (`taskset -c 0,1`) while `--all`
ran on five others and a one-core main job on the last, took 51.3 min and 97.1 CPU
minutes (`/usr/bin/time`, ngspice included; 3479 tests): with every core busy each ngspice
run took about twice its CPU time on an idle machine (spine_rc's runs 5 s against 2.5 s),
so that figure is the crowded machine's, not the suite's.  The main job's tests
(`tests/test_main_job.py`: the stopped and resumed job, the failed run, 94 runs) are 4.4
CPU minutes of it and the aborting RLC deck (`tests/test_decks.py`, 3 runs at 1 ps) 1.0.
In an earlier session (3450 tests, before these) `.ci/run` on 2 cores took 25.0 min and
47.9 CPU minutes with the other cores mostly idle.  CPU seconds of one session against
another's on a shared machine differ by up to 40%, and more when its other cores are
busy, so only sessions run side by side are compared.  Nearly all of it is ngspice runs,
one thread each, dealt out by a process pool in rounds, so the wall time is about the CPU
time over the cores plus a minute or two (setup, STA, the rounds' last runs).

`--all` runs what CI leaves out: the playback of five RC and two RLC cases, the search on
the other 14 cases, the three RLC ones among them (full net and model, about 120 runs a case) and their replays, every figure of
every case into the reports (wall time and CPU above); `scripts/rlc_report.py` what
`reports/rlc.md` holds.  Not
in CI either, as benchmarks: `scripts/settle.py` (every case at the long timing, about 1800
runs), `scripts/independent_check.py` (170 runs at 2 ps) and `scripts/alignment_sweep.py`
(a few thousand).

## Tools and packages

The EDA tools are the machine's own: ngspice 45, OpenSTA 3.1 (`sta`), OpenROAD 26Q2
(OpenRCX), with the IHP SG13G2 kit under `$PDK_ROOT`.  Debian serves only ngspice 44.2,
so `scripts/setup.sh` checks for ngspice 45 on PATH rather than installing it.  Python
packages (numpy, scipy, matplotlib, tqdm for the progress bar, pytest, pinned in
`requirements.txt` with setuptools, the build backend `pip install -e .` uses) come from
PyPI into `.venv`; every package the specification names is served, none is substituted.

## Conventions

SI units inside Python; units are converted only where a file is read or written (SPEF,
Liberty, SDC, SDF).  Every number comes from the kit's own runs; a failed or cut-short run raises
an error naming its run folder.  No `.measure`: waveforms are read from ngspice's binary raw
files.  Thresholds (50% delay, 20-80% slew), VDD and temperature come from the shipped
`sg13g2_stdcell_typ_1p20V_25C.lib` header at run time.  Every transient sets ngspice's `minbreak`
to 1e-16 s (`playback.MINBREAK`, `independent.MINBREAK`): ngspice 45's own, 1e-10 of the
step, is less than the round-off by which a run of equal steps can fall short of a source
corner, and the leftover step of about 1e-22 s does not converge.  q2_clk_tm2_2000_rlc's
model aborted so at its search point `play_model/search/opposite_10` ("Timestep too small;
time = 3.0167e-09"); `tests/test_decks.py` plays that deck with the kit's setting (it runs
to the end), with ngspice's own (it aborts at that corner) and checks that up to the corner
the two take the same time points and values.
