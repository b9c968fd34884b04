"""Main job: one case from wires to crosstalk numbers, printed and written to reports/.

    python -m urcouplingreduce [CASE] [--kit KIT] [--work DIR]
"""
import argparse
import sys
import time
from pathlib import Path

from . import cases, flow, plots, report
from .kit import KitError, kit as get_kit

REPO = Path(__file__).resolve().parent.parent


def main(argv=None):
    ap = argparse.ArgumentParser(prog="urcouplingreduce", description=__doc__.splitlines()[0])
    ap.add_argument("case", nargs="?", default="spine_rc", choices=sorted(cases.CASES))
    ap.add_argument("--kit", default="sg13g2")
    ap.add_argument("--work", default=str(REPO / "build" / "main"))
    ap.add_argument("--reports", default=str(REPO / "reports"))
    a = ap.parse_args(argv)
    try:
        kit = get_kit(a.kit)
    except KitError as e:
        ap.exit(2, f"urcouplingreduce: {e}\n")
    t0 = time.perf_counter()
    work = Path(a.work) / a.case
    ref_sub = flow.reference(a.case, work / "full", kit)
    mod_sub, red, cn = flow.model(a.case, work / "model", kit=kit)
    ref = flow.play(ref_sub, work / "play_full", kit)
    mod = flow.play(mod_sub, work / "play_model", kit)
    rows = flow.compare(mod, ref)
    sta_rows = flow.sta_compare(a.case, ref, work / "sta")
    text = report.render(a.case, cn, red, ref, mod, rows, sta_rows, time.perf_counter() - t0)
    out = Path(a.reports)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{a.case}.md").write_text(text)
    plots.waveforms(work, out / f"{a.case}_waveforms.png")
    plots.bode(cn, red, out / f"{a.case}_bode.png")
    print(text)
    ok = all(r[5] for r in rows + sta_rows) and all(flow.signs(ref).values())
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
