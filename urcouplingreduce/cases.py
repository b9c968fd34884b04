"""The kit's own test inputs.  A case is data: the victim's driver and receiver, two or three
aggressors (driver, receiver, side, spacing, span), the run's layer and length, and the
reduction settings.  geometry.coupled_runs lays it out, nets.build extracts it, spef writes
it to tests/cases (one net file a case).  `python -m urcouplingreduce.cases` rewrites them;
tests/test_cases.py checks the committed files equal a fresh write.
"""
from dataclasses import dataclass, replace
from pathlib import Path

from . import cells, geometry, nets, spef
from .kit import kit as _kit

CASES_DIR = Path(__file__).resolve().parent.parent / "tests" / "cases"


class CaseError(ValueError):
    pass


# One reduction setting for every case.  s0 inside the band of the victim's edges at its
# receiver (20-80% slews of 0.2-0.6 ns: 1/slew = 1.7e9-5e9 rad/s).  At 1e10 the q = 2 models
# of the 1000 um nets kept fewer charge states than nets (G_n positive definite on 1 to 3
# nets: a path to ground the net lacks, through about 1e10 ohm); at 3e9 every case keeps one
# a net.  q = 2, the fewest blocks that pass playback on every case: with q = 1, 11 of 16
# cases failed (9 did not settle: G_n gains a path to ground).
S0, Q = 3e9, 2


@dataclass(frozen=True)
class End:
    """A cell pin at one end of a net."""
    cell: str
    pin: str


@dataclass(frozen=True)
class Aggressor:
    driver: End
    receiver: End
    side: int = 1                  # +1 above the victim, -1 below
    spacing: float = 0.21          # um, edge to edge (0.21 = Metal2/3 minimum)
    span: tuple = (0.0, 1.0)       # fraction of the victim's run it runs beside


@dataclass(frozen=True)
class Case:
    name: str
    driver: End                    # victim driver: a flop's output (CLK -> Q)
    receiver: End                  # victim receiver pin
    aggressors: tuple
    layer: str = "Metal3"
    run_um: float = 400.0
    width: float = 0.20
    inductance: bool = False       # RLC: the runs' partial self-inductance in series
    couple_within_um: float = 1.0  # neighbours further apart (edge to edge) do not couple
    sections: int = 25             # pi sections over the longest run
    s0: float = S0                 # rad/s, expansion point of the reduced model
    q: int = Q                     # block count of the reduced model
    # s, playback's window about each victim CLK edge (playback.Timing): `lead` before it
    # holds the earliest aggressor the search places; after it, the case's own, how long its
    # nets take to come to rest after the edge and the latest aggressor: `settle` where
    # another edge follows, `final` where the run ends (scripts/settle.py measures both;
    # tests/test_settle.py shows the figures do not move).
    lead: float = 1e-9
    settle: float = 3e-9
    final: float = 3e-9
    # s, playback's .tran step and TMAX (playback.Timing.tstep).  5 ps resolves the RC nets
    # (tests/test_playback.py); a line's flight time and ringing need less (RLC_TSTEP).
    tstep: float = 5e-12

    @property
    def period(self):
        """The victim's CLK period in playback."""
        return self.lead + self.settle

    def roles(self):
        """[(net, (driver inst, cell, pin), (receiver inst, cell, pin))], victim first."""
        out = [("victim", ("u_vdrv", self.driver.cell, self.driver.pin),
                ("u_vrcv", self.receiver.cell, self.receiver.pin))]
        for k, a in enumerate(self.aggressors, 1):
            out.append((f"agg{k}", (f"u_agg{k}", a.driver.cell, a.driver.pin),
                        (f"u_a{k}rcv", a.receiver.cell, a.receiver.pin)))
        return out


DFRBP1_Q, DFRBP2_Q = End("sg13g2_dfrbp_1", "Q"), End("sg13g2_dfrbp_2", "Q")
BUF8_X, INV4_Y = End("sg13g2_buf_8", "X"), End("sg13g2_inv_4", "Y")
GATE_N = End("sg13g2_dllrq_1", "GATE_N")
SCD = End("sg13g2_sdfbbp_1", "SCD")
GATE = End("sg13g2_slgcp_1", "GATE")
CLK = End("sg13g2_dfrbp_1", "CLK")
RESET_B = End("sg13g2_dfrbp_1", "RESET_B")


def _above(drv, rcv, spacing=0.21):
    return Aggressor(drv, rcv, +1, spacing)


def _below(drv, rcv, spacing=0.21, span=(0.0, 1.0)):
    return Aggressor(drv, rcv, -1, spacing, span)


S1, S2, S3 = 0.21, 0.42, 0.63      # 1x, 2x, 3x the Metal2/Metal3 minimum spacing (um)

CASE_LIST = [
    # The spine: both neighbours at minimum spacing over 400 um, the extreme case.
    Case("spine_rc", DFRBP1_Q, CLK, (_above(BUF8_X, GATE_N), _below(INV4_Y, GATE))),
    # Every victim driver x receiver pin; lengths, layers, spacings and shares spread.
    Case("q1_gaten_m2_50", DFRBP1_Q, GATE_N,
         (_above(INV4_Y, CLK, S2), _below(BUF8_X, SCD, S2)), layer="Metal2", run_um=50),
    Case("q1_scd_m3_1000_3agg", DFRBP1_Q, SCD,
         (_above(BUF8_X, RESET_B, S2), _below(INV4_Y, GATE, S2, (0.0, 0.5)),
          _below(BUF8_X, GATE_N, S2, (0.5, 1.0))), run_um=1000),
    Case("q1_gate_m2_300_low", DFRBP1_Q, GATE,
         (_below(INV4_Y, GATE_N, S3, (0.0, 0.2)), _below(BUF8_X, CLK, S3, (0.6, 0.8))),
         layer="Metal2", run_um=300),
    Case("q1_rstb_m3_250", DFRBP1_Q, RESET_B,
         (_above(BUF8_X, SCD, S1), _below(INV4_Y, GATE_N, S2)), run_um=250),
    Case("q1_clk_m2_1000", DFRBP1_Q, CLK,
         (_above(INV4_Y, GATE, S2), _below(BUF8_X, RESET_B, S2)), layer="Metal2",
         run_um=1000),
    Case("q1_gaten_m3_600_3agg", DFRBP1_Q, GATE_N,
         (_above(INV4_Y, SCD, S2), _below(BUF8_X, CLK, S2, (0.0, 0.4)),
          _below(INV4_Y, RESET_B, S2, (0.45, 1.0))), run_um=600),
    Case("q1_scd_m2_150", DFRBP1_Q, SCD,
         (_above(BUF8_X, GATE, S2), _below(INV4_Y, CLK, S2, (0.2, 0.8))), layer="Metal2",
         run_um=150),
    Case("q2_gaten_m3_600_3agg", DFRBP2_Q, GATE_N,
         (_above(INV4_Y, CLK, S2), _below(BUF8_X, SCD, S1, (0.0, 0.4)),
          _below(INV4_Y, GATE, S1, (0.45, 1.0))), run_um=600),
    Case("q2_scd_m2_80", DFRBP2_Q, SCD,
         (_above(INV4_Y, GATE_N, S1), _below(BUF8_X, RESET_B, S1)), layer="Metal2",
         run_um=80),
    Case("q2_gate_m3_1200", DFRBP2_Q, GATE,
         (_above(BUF8_X, CLK, S2), _below(INV4_Y, SCD, S2)), run_um=1200),
    Case("q2_clk_m2_300_3agg", DFRBP2_Q, CLK,
         (_above(BUF8_X, GATE_N, S2), _below(INV4_Y, RESET_B, S2, (0.0, 0.5)),
          _below(INV4_Y, SCD, S2, (0.55, 1.0))), layer="Metal2", run_um=300),
    Case("q2_rstb_m3_200_low", DFRBP2_Q, RESET_B,
         (_below(BUF8_X, GATE, S3, (0.1, 0.3)), _below(INV4_Y, CLK, S3, (0.5, 0.7))),
         run_um=200),
    Case("q2_clk_m3_400_3agg", DFRBP2_Q, CLK,
         (_above(INV4_Y, RESET_B, S1), _below(BUF8_X, GATE_N, S2, (0.0, 0.4)),
          _below(BUF8_X, SCD, S2, (0.45, 1.0))), run_um=400),
    Case("q2_rstb_m2_1000", DFRBP2_Q, RESET_B,
         (_above(INV4_Y, GATE, S2), _below(BUF8_X, GATE_N, S3)), layer="Metal2",
         run_um=1000),
    Case("q2_gate_m2_60", DFRBP2_Q, GATE,
         (_above(BUF8_X, SCD, S1), _below(INV4_Y, CLK, S2)), layer="Metal2", run_um=60),
]
# RLC nets: wide, thick top-metal runs, 1.5 to 2.5 mm, where the wire's inductance shows at
# the edges' frequencies (omega L several times R per unit length: reports/rlc.md), each
# with one sg13g2_inv_4 and one or two sg13g2_buf_8 aggressors (buf_8 the strongest driver
# the case set has).  Spacing twice each
# layer's minimum (tech LEF SPACING): at the minimum, coupling (Sakurai-Tamaru, tall wires)
# pulls the dfrbp victims back so far that they do not settle in the 3 ns after an edge.
TM1_S, TM2_S = 3.28, 4.0
# Their reduction: q = 2 about 3e9 rad/s misses the lines' flight time (wire delays 12 to
# 26 ps off on the TopMetal2 nets at skew 0); about 3e10 rad/s, the edges' band of the
# aggressors, q = 6 is the fewest blocks within the playback gates on all three (q2_scd_tm2:
# 1.0 ps at q = 6, 6.2 ps at q = 4), and still short of the point where a block more
# matches no moment the model lacks (tests/test_rlc.py).
RLC_S0, RLC_Q = 3e10, 6
# Their playback step.  On q2_clk_tm2_2000_rlc (full net, skew 0) against a 1 ps step, a 5 ps
# step moved delays and delta delays up to 3.3 ps and a 2 ps step up to 1.5 ps (glitch
# widths; wire delays 0.9 ps), where on the RC nets 5 ps is within 0.2 ps of half of it.
RLC_TSTEP = 1e-12
CASE_LIST += [
    Case("q2_clk_tm2_2000_rlc", DFRBP2_Q, CLK,
         (_above(BUF8_X, GATE_N, TM2_S), _below(INV4_Y, SCD, TM2_S)), layer="TopMetal2",
         run_um=2000, width=3.0, inductance=True, couple_within_um=5.0, s0=RLC_S0,
         q=RLC_Q, tstep=RLC_TSTEP),
    Case("q1_gaten_tm1_1500_3agg_rlc", DFRBP1_Q, GATE_N,
         (_above(INV4_Y, RESET_B, TM1_S), _below(BUF8_X, CLK, TM1_S, (0.0, 0.5)),
          _below(BUF8_X, GATE, TM1_S, (0.5, 1.0))), layer="TopMetal1", run_um=1500,
         width=2.0, inductance=True, couple_within_um=5.0, s0=RLC_S0, q=RLC_Q,
         tstep=RLC_TSTEP),
    Case("q2_scd_tm2_2500_rlc", DFRBP2_Q, SCD,
         (_above(BUF8_X, GATE, TM2_S), _below(INV4_Y, RESET_B, TM2_S)),
         layer="TopMetal2", run_um=2500, width=4.0, inductance=True, couple_within_um=5.0,
         s0=RLC_S0, q=RLC_Q, tstep=RLC_TSTEP),
]
# Each case's playback (lead, settle, final) in seconds, measured by scripts/settle.py at the
# long timing (1, 3, 3 ns) and chosen with their margins (reports/settle.md;
# tests/test_settle.py checks the two agree and that the figures at these are those at the
# long timing).  Where the search needs a longer lead than 1 ns (q1_scd_m3_1000_3agg,
# q1_clk_m2_1000) its window is clipped, as it was at the long timing.
PLAYBACK_TIMING = {
    "spine_rc": (1.0e-9, 3.0e-9, 2.3e-9),
    "q1_gaten_m2_50": (0.3e-9, 0.7e-9, 0.5e-9),
    "q1_scd_m3_1000_3agg": (1.0e-9, 3.0e-9, 2.8e-9),
    "q1_gate_m2_300_low": (0.3e-9, 0.9e-9, 0.7e-9),
    "q1_rstb_m3_250": (0.6e-9, 1.8e-9, 1.3e-9),
    "q1_clk_m2_1000": (1.0e-9, 3.0e-9, 3.0e-9),
    "q1_gaten_m3_600_3agg": (0.8e-9, 2.5e-9, 1.8e-9),
    "q1_scd_m2_150": (0.3e-9, 0.9e-9, 0.7e-9),
    "q2_gaten_m3_600_3agg": (0.6e-9, 2.0e-9, 1.5e-9),
    "q2_scd_m2_80": (0.3e-9, 0.8e-9, 0.6e-9),
    "q2_gate_m3_1200": (0.9e-9, 2.9e-9, 2.2e-9),
    "q2_clk_m2_300_3agg": (0.4e-9, 1.0e-9, 0.8e-9),
    "q2_rstb_m3_200_low": (0.3e-9, 0.6e-9, 0.5e-9),
    "q2_clk_m3_400_3agg": (0.5e-9, 1.6e-9, 1.3e-9),
    "q2_rstb_m2_1000": (0.7e-9, 2.3e-9, 1.8e-9),
    "q2_gate_m2_60": (0.3e-9, 0.7e-9, 0.7e-9),
    # the RLC nets: their dfrbp victims drive 0.2 to 0.4 pF, and opposite-direction
    # aggressors at their worst hold them back for most of the long timing's 3 ns
    "q2_clk_tm2_2000_rlc": (1.0e-9, 3.0e-9, 2.3e-9),
    "q1_gaten_tm1_1500_3agg_rlc": (1.0e-9, 3.0e-9, 2.8e-9),
    "q2_scd_tm2_2500_rlc": (1.0e-9, 3.0e-9, 2.8e-9),
}
CASE_LIST = [replace(c, **dict(zip(("lead", "settle", "final"),
                                   PLAYBACK_TIMING[c.name])))
             for c in CASE_LIST]
CASES = {c.name: c for c in CASE_LIST}


def get(name):
    try:
        return CASES[name]
    except KeyError:
        raise CaseError(f"unknown case {name!r}; known: {', '.join(CASES)}") from None


def check(case, kit=None):
    """Every cell and pin of the case exists with the right direction, the victim driver is
    a flop (clock, data, active-low reset), each aggressor driver has one input, and every
    other input of every cell has a tie-off rule.  Errors name the case and the pin."""
    kit = kit or _kit()
    where = f"case {case.name}: "
    if not 2 <= len(case.aggressors) <= 3:
        raise CaseError(f"{where}{len(case.aggressors)} aggressors; a case has 2 or 3")
    try:
        for _, d, r in case.roles():
            cells.check_pin(kit, d[1], d[2], "output", where)
            cells.check_pin(kit, r[1], r[2], "input", where)
        cells.instances(kit, case.roles(), where)
    except cells.CellError as e:
        raise CaseError(str(e)) from None
    return case


def layout(name, kit=None, case=None):
    kit = kit or _kit()
    case = case or get(name)
    check(case, kit)
    (_, vd, vr), *aggs = case.roles()
    tracks = [geometry.Track(net, d, r, a.side, a.spacing, tuple(a.span))
              for (net, d, r), a in zip(aggs, case.aggressors)]
    try:
        return geometry.coupled_runs(kit.cells_lef, case.name, (vd, vr), tracks,
                                     run_um=case.run_um, layer=case.layer, width=case.width)
    except KeyError as e:
        raise CaseError(f"case {case.name}: {e.args[0]}") from None


def net(name, kit=None, case=None):
    kit = kit or _kit()
    case = case or get(name)
    return nets.build(layout(name, kit, case), kit, sections=case.sections,
                      inductance=case.inductance, couple_within_um=case.couple_within_um)


def spef_path(name):
    return CASES_DIR / f"{name}.spef"


def write(name, folder=CASES_DIR, kit=None, faults=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return spef.write(net(name, kit), folder / f"{name}.spef", faults=faults)


if __name__ == "__main__":
    for name in CASES:
        print(write(name))
