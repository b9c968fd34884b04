"""The binary raw reader on a real ngspice run (transient and AC in one file) and on a
truncated copy of it."""
import re

import numpy as np
import pytest

from urcouplingreduce import ngspice, raw

R, C = 1e3, 1e-12
TAU = R * C
T_EDGE, RAMP = 1e-9, 1e-12

# Upper-case node names on purpose: ngspice lower-cases them in the raw file.
DECK = f"""* RC low-pass, one transient and one AC plot
V1 IN 0 PULSE(0 1 {T_EDGE} {RAMP} {RAMP} 10n 20n) AC 1
R1 IN OUT {R}
C1 OUT 0 {C}
.save v(IN) v(OUT)
.tran 2p 5n 0 2p
.ac dec 5 1e6 1e10
.end
"""


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    plots = ngspice.run(DECK, folder)
    return folder, {p.plotname: p for p in plots}


def test_both_plots_are_read_with_lower_case_names(rc_run):
    _, plots = rc_run
    assert sorted(plots) == ["AC Analysis", "Transient Analysis"]
    assert list(plots["Transient Analysis"]) == ["time", "v(in)", "v(out)"]
    assert list(plots["AC Analysis"]) == ["frequency", "v(in)", "v(out)"]


def test_header_has_the_padded_point_count_we_read_through(rc_run):
    folder, _ = rc_run
    head = (folder / ngspice.RAW).read_bytes()[:400]
    assert re.search(rb"No\. Points: \d+ +\n", head)


def test_ac_plot_is_complex_and_matches_the_rc_pole(rc_run):
    _, plots = rc_run
    ac = plots["AC Analysis"]
    f = ac["frequency"]
    assert f.dtype == np.float64 and ac["v(out)"].dtype == np.complex128
    h = 1.0 / (1.0 + 2j * np.pi * f * TAU)
    assert np.max(np.abs(ac["v(out)"] - h)) < 1e-9


def test_transient_plot_matches_the_rc_step_response(rc_run):
    _, plots = rc_run
    tr = plots["Transient Analysis"]
    t, v = tr["time"], tr["v(out)"]
    ref = np.where(t > T_EDGE + RAMP / 2, 1.0 - np.exp(-(t - T_EDGE - RAMP / 2) / TAU), 0.0)
    after = t > T_EDGE + 20 * RAMP
    assert np.max(np.abs(v[after] - ref[after])) < 2e-3


def test_truncated_copy_names_the_file_and_the_point_counts(rc_run, tmp_path):
    folder, plots = rc_run
    cut = tmp_path / "cut.raw"
    data = (folder / ngspice.RAW).read_bytes()
    cut.write_bytes(data[:-1000])
    last = raw.read(folder / ngspice.RAW)[-1]
    n = len(last[last.scale])
    row = len(last) * 8 * (2 if np.iscomplexobj(last["v(out)"]) else 1)
    found = n - -(-1000 // row)
    with pytest.raises(raw.RawError, match=rf"{re.escape(str(cut))}.*expected {n} points.*"
                                           rf"found {found}\b"):
        raw.read(cut)


def test_missing_raw_file_is_an_error(tmp_path):
    with pytest.raises(raw.RawError, match="missing"):
        raw.read(tmp_path / "none.raw")
