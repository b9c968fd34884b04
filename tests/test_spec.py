"""Step 10: the project's limits, SDC and corner equal what the specification says, read
from the specification's own text (shared/reference/specification.md beside the checkout),
not retyped."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from urcouplingreduce import cases, gates, sta
from urcouplingreduce.kit import KitError, kit as get_kit
from urcouplingreduce.liberty import header

TOP = Path(__file__).resolve().parents[1]
SPEC = Path("shared") / "reference" / "specification.md"


def specification_path():
    """The specification: $URCOUPLINGREDUCE_SPECIFICATION, else shared/reference/ beside
    this checkout, else beside the checkout it was cloned from (a clone in a scratch
    folder)."""
    if os.environ.get("URCOUPLINGREDUCE_SPECIFICATION"):
        return Path(os.environ["URCOUPLINGREDUCE_SPECIFICATION"])
    places = [TOP.parent]
    origin = subprocess.run(["git", "-C", str(TOP), "config", "--get", "remote.origin.url"],
                            capture_output=True, text=True).stdout.strip()
    if origin and Path(origin).is_dir():
        places.append(Path(origin).resolve().parent)
    for p in places:
        if (p / SPEC).is_file():
            return p / SPEC
    return places[0] / SPEC


@pytest.fixture(scope="module")
def spec():
    path = specification_path()
    assert path.is_file(), f"{path} missing: the limits are read from the specification"
    return " ".join(path.read_text().split())


def _find(text, pattern):
    m = re.search(pattern, text)
    assert m, f"the specification no longer says {pattern!r}"
    return m.groups()


def test_playback_limits(spec):
    rel, ps = _find(spec, r"Delay and delta delay must be within (\d+)% or (\d+) ps")
    assert gates.PLAYBACK_DELAY.rel == float(rel) / 100
    assert gates.PLAYBACK_DELAY.abs == float(ps) * 1e-12
    mv, = _find(spec, r"Glitch peak must be within (\d+) mV")
    assert gates.PLAYBACK_GLITCH.abs == float(mv) * 1e-3 and gates.PLAYBACK_GLITCH.rel == 0


def test_transistor_level_and_path_limits(spec):
    rel, ps = _find(spec, r"worst error, not the median, is at most (\d+)% or (\d+) ps")
    assert (gates.TRANSISTOR_WORST.rel, gates.TRANSISTOR_WORST.abs) == (float(rel) / 100, float(ps) * 1e-12)
    path, = _find(spec, r"and (\d+)% over whole timed paths")
    assert gates.TIMED_PATH.rel == float(path) / 100
    ext, plain = _find(spec, r"median error at most (\d+)% \(extracted netlists\) or (\d+)% \(plain\)")
    assert (gates.MEDIAN_EXTRACTED, gates.MEDIAN_PLAIN) == (float(ext) / 100, float(plain) / 100)


def test_sta_bound_is_at_most_twice_the_specifications(spec):
    _find(spec, r"one figure for a class of arcs, (twice) this \w+'s at most")
    assert gates.STA_WIRE_DELAY.rel <= 2 * gates.TRANSISTOR_WORST.rel
    assert gates.STA_WIRE_DELAY.abs <= 2 * gates.TRANSISTOR_WORST.abs


def test_case_size_and_ci_time(spec):
    kb, = _find(spec, r"each under (\d+) KB")
    assert gates.CASE_MAX_BYTES == int(kb) * 1024
    minutes, = _find(spec, r"ends within (\d+) minutes")
    assert gates.CI_MAX_MINUTES == int(minutes)
    ci = (Path(__file__).resolve().parents[1] / ".ci" / "run").read_text()
    assert f"CI_MAX_MINUTES={minutes}" in ci


def test_corner_rc_pair(spec, kit):
    corner, = _find(spec, r"at the (\w+) corner from cornerMOSlv")
    assert kit.corner_lib == "cornerMOSlv.lib" and kit.corner == f"mos_{corner}"
    pdk, = _find(spec, r"PDK=([\w-]+)")
    assert kit.pdk == pdk
    # The typical RC stack goes with the typical Liberty: 1.2 V, 25 C.
    assert kit.itf.name == "sg13g2_typ.itf"
    h = header(kit.liberty)
    assert kit.liberty.name == f"sg13g2_stdcell_typ_{str(h.nom_voltage).replace('.', 'p')}0V_{h.nom_temperature:.0f}C.lib"
    assert (h.nom_voltage, h.nom_temperature) == (1.2, 25.0)


def test_decks_run_at_the_liberty_corner():
    deck = (Path(__file__).resolve().parents[1] / "decks" / "playback.sp").read_text()
    assert ".lib $corner_lib $corner" in deck and ".temp $temp" in deck


def test_sdc_carries_the_project_constraints_and_no_derate(tmp_path):
    text = sta.sdc(sta.Design(cases.get("spine_rc").roles()), get_kit().liberty)
    assert not re.search(r"set_timing_derate|set_clock_uncertainty|set_max_|derate", text)
    h = header()
    t, c = h.time_unit, h.capacitive_load_unit
    assert re.search(rf"-period {sta.CLOCK_PERIOD / t:g}\b", text)
    assert re.search(rf"set_clock_transition {sta.CLOCK_TRANSITION / t:g}\b", text)
    assert re.search(rf"set_input_transition {sta.INPUT_TRANSITION / t:g}\b", text)
    assert re.search(rf"set_load {sta.OUTPUT_LOAD / c:g}\b", text)


def test_unknown_kit_is_an_error():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        get_kit("nokit")


def test_main_job_refuses_an_unknown_kit(capsys):
    from urcouplingreduce.__main__ import main
    with pytest.raises(SystemExit) as e:
        main(["--kit", "nokit"])
    assert e.value.code == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_main_job_refuses_an_unknown_case(capsys):
    from urcouplingreduce.__main__ import main
    with pytest.raises(SystemExit) as e:
        main(["nocase"])
    assert e.value.code == 2
    assert "unknown case 'nocase'" in capsys.readouterr().err
