"""The project's limits and the one comparison every gate uses.

Figures marked 'specification' are the user's, and tests/test_spec.py reads them back from
the specification's own text; the others are this project's own, each with its reason.
"""
from dataclasses import dataclass


class GateError(AssertionError):
    """A figure outside its gate."""


@dataclass(frozen=True)
class Gate:
    name: str
    rel: float = 0.0      # fraction of |reference|
    abs: float = 0.0      # in the figure's SI unit

    def bound(self, reference):
        return max(self.rel * abs(reference), self.abs)

    def ok(self, measured, reference):
        return abs(measured - reference) <= self.bound(reference)

    def check_matrix(self, measured, reference, what=""):
        """Matrices (or stacks of them): max|measured - reference| <= rel * max|reference|."""
        import numpy as np
        m, r = np.asarray(measured), np.asarray(reference)
        err = float(np.abs(m - r).max() / np.abs(r).max())
        if not err <= self.rel:
            raise GateError(f"{self.name}{' ' + what if what else ''}: relative error "
                            f"{err:.3g} > {self.rel:.3g}")
        return err

    def check(self, measured, reference, what=""):
        err = measured - reference
        if not self.ok(measured, reference):
            raise GateError(
                f"{self.name}{' ' + what if what else ''}: {measured:.6g} vs reference "
                f"{reference:.6g} (error {err:+.3g}, bound {self.bound(reference):.3g})")
        return err


# specification: "Delay and delta delay must be within 5% or 2 ps"; "Glitch peak must be within 15 mV"
PLAYBACK_DELAY = Gate("playback delay", rel=0.05, abs=2e-12)
PLAYBACK_GLITCH = Gate("playback glitch peak", abs=0.015)
# specification: transistor-level worst error "at most 5% or 2 ps, whichever is larger"
TRANSISTOR_WORST = Gate("transistor-level worst error", rel=0.05, abs=2e-12)
# specification: "10% over whole timed paths"
TIMED_PATH = Gate("timed path", rel=0.10)
# specification: median error against the kit's tables: 10% extracted netlists, 25% plain
MEDIAN_EXTRACTED = 0.10
MEDIAN_PLAIN = 0.25
# specification: each net a file "under 50 KB"; CI "ends within 60 minutes"
CASE_MAX_BYTES = 50 * 1024
CI_MAX_MINUTES = 60

# Project's own.  OpenSTA against ngspice on the quiet wire delay driver pin -> receiver pin.
# Bound: twice the specification's 5% / 2 ps, the most it allows for a class of arcs.
# Measured reason: the Liberty's CLK->Q (and hence the driver waveform OpenSTA's delay
# calculator assumes) is 3-7% off the schematic cells, and a reduced-order driver model
# (Ceff with a ramp) cannot match a transistor waveform on a resistive net better than a
# few percent (KIT_FACTS: -2..-3% dmp_ceff_two_pole on 1 kohm / 80 fF).
STA_WIRE_DELAY = Gate("OpenSTA quiet wire delay", rel=0.10, abs=4e-12)
# OpenRCX against the kit's closed-form extraction (Sakurai-Tamaru 1983, one ground plane).
RCX_WIRE_R = Gate("OpenRCX victim wire R", rel=0.02)
RCX_TOTAL_C = Gate("OpenRCX total C", rel=0.25)
RCX_COUPLING_C = Gate("OpenRCX coupling C", rel=0.25)
# Linear algebra identities: these are exact in exact arithmetic, so the bound is numerics.
AC_MATCH = Gate("ngspice AC vs Z(s)", rel=1e-6)
BASIS_INDEPENDENCE = Gate("basis independence", rel=1e-9)
MOMENT_MATCH = Gate("moment matching", rel=1e-6)
# RC: the Pade model from the symmetric Lanczos process equals the projected model
# (Freund section 5); the bound is the Cholesky factor's rounding on this size of net.
PADE_AGREEMENT = Gate("Pade equals projection", rel=1e-8)
# A reduced model settles like its net: drivers held, receivers open, each receiver's level
# within the glitch floor (playback.GLITCH_FLOOR, 1 mV: deviations under it are drift) of the
# net's.  A low-order model about s0 > 0 can gain a path to ground the net lacks (KIT_FACTS:
# q = 1 on a 1 kohm / 80 fF net, 28.5 kohm); moments and passivity pass such a model.
SETTLED_LEVEL = Gate("reduced model settled level", abs=1e-3)
# Worst-case alignment (issue 6).  The model's worst skews against the net's own: within
# the search's resolution (alignment.Search.resolution, the gap a cliff is bisected to).
WORST_SKEW = Gate("worst skew, model against net", abs=2e-12)
# The search against a coarse common-skew grid of the same net: the search's worst may be
# worse than the grid's best point by at most this (one-sided: better is fine).
SEARCH_VS_GRID = Gate("alignment search against a skew grid", abs=1e-12)
# Passivity (Theorem 3): eigenvalues of sym(G_n) and C_n, and Re of poles, relative to
# the largest magnitude, may fall below zero by rounding only.
PASSIVITY_TOL = 1e-9
# The *D_NET total against the sum of its *CAP lines (ground and coupling), relative to the
# total.  Writers round each value to 6 significant digits (the kit, OpenRCX): at most 5e-6
# of the total from the values and 5e-6 from the total itself, so 1e-3 is 100x that rounding
# and still catches the smallest cap line of spine_rc's victim lost (0.15% of its net).
DNET_TOTAL = Gate("SPEF *D_NET total against its *CAP lines", rel=1e-3)
# Project's own.  The independent simulation path (independent.py: its own SPEF reader, deck,
# ASCII raw reader and measurements, a 2 ps step) against the kit's playback of the full net,
# at the same physical alignment (both place the aggressors from a calibration run), on
# conftest.SEARCHED at skew 0 and at the kit's worst skews (302 figures).  Measured
# (December 2026, each case's own playback timing): time figures within 0.42 ps (glitch
# width; slews 0.33 ps) and 0.045% where over 250 ps; wire delays within 0.24 ps; glitch
# peaks within 2.47 mV / 0.66%.  Most of it is the kit's 5 ps step: at 5 ps the independent
# path gives the kit's q2_scd_m2_80 glitch peak to 0.03 mV, 2.8 mV under its 1 ps value.
# Tight enough for a factor 2 on every figure (the smallest wire delay is 0.34 ps, the
# smallest glitch 22 mV), a rise/fall or same/opposite swap and a wrong aggressor sense
# wherever the two figures differ by more than the bound.
INDEPENDENT_TIME = Gate("independent simulation, time figures", rel=0.002, abs=0.5e-12)
INDEPENDENT_WIRE = Gate("independent simulation, wire delay", abs=0.3e-12)
INDEPENDENT_GLITCH = Gate("independent simulation, glitch peak", rel=0.01, abs=1e-3)
# Project's own.  A case's own playback timing (cases.PLAYBACK_TIMING: a transient only as
# long as the case needs: its lead, settle and final; the first window opened early;
# glitch_low in the first window) against the long timing every case used before (lead 1 ns,
# settle and final 3 ns, the first CLK edge at 1 ns), the full net's figures at skew 0 and
# at its worst points (tests/test_settle.py).  Measured (December 2026) on the CI sample:
# time figures within 0.065 ps at skew 0, where each timing places the aggressors from its
# own calibration run, and 0.051 ps at the worst points, placed alike; glitch peaks within
# 0.051 mV.  Bound: 1.5x and 2x that, 20x under the playback gate's 2 ps and 150x under its
# 15 mV.
SETTLE_TIME = Gate("own timing against the long timing, time figures", abs=0.1e-12)
SETTLE_GLITCH = Gate("own timing against the long timing, glitch peak", abs=0.1e-3)
# Project's own.  Grover's closed-form partial self-inductance of a bar (inductance.py)
# against the Neumann integral for the same bar with uniform current (inductance.neumann,
# quad at 1e-11 relative: it agrees with an independent dblquad to 2e-12).  Measured on the
# kit's wires with l/(w+t) >= 10: TopMetal1 (t 2 um, w 1.64..10 um) and TopMetal2 (t 3 um,
# w 2..10 um), l 200..5000 um, 600 bars: worst 3.68e-4 (TopMetal1, w 10 um, l 200 um), mostly
# a floor set by Grover's GMD 0.2235 (w + t), not by length (3.0e-4 at l = 10 mm).  Bound:
# 5e-4, 1.36x the measured, as the worst sits on the grid's corner (shortest, widest run)
# and needs no more; a lost thickness (w for w + t) is 2.5% or more off and fails it.
# Shorter bars (the 5..30 um risers, l/(w+t) 0.4..8) are outside it: up to 3.1% off.
INDUCTANCE_FORMULA = Gate("partial self-inductance, closed form against the Neumann integral",
                          rel=5e-4)
# Project's own.  Moment matching on the RLC nets, about their s0 = 3e10 rad/s (cases.RLC_S0,
# q = 6).  There the moments, scaled by s0^j, fall off so fast past the q-th that the 1e-6
# bound does not tell a model one block short from a full one: the q = 5 models match the
# 6th moment to 1.0e-6 (q1_gaten_tm1_1500_3agg_rlc).  Measured (December 2026): the q
# matched moments agree to 6e-12; the first one a q = 6 model does not match is off by 5e-8
# (q1_gaten_tm1_1500_3agg_rlc) to 1e-5, and a q = 5 model's 6th by 1e-6 to 1e-4.  Bound
# 1e-9: 150x the matched ones' rounding, 50x under the closest unmatched.
MOMENT_MATCH_RLC = Gate("moment matching, RLC nets", rel=1e-9)
# Project's own.  Each SDF entry as OpenSTA annotates it (its arc delay with the kit's SDF
# minus without) against the same share of the stage delta in the independent simulation's
# whole-path runs (full net, receiving cell live, the model's worst skews, its 2 ps step).
# Measured (December 2026) on the CI sample, 40 entries from -344 to +557 ps: within 0.26 ps
# (q2_gate_m2_60 INTERCONNECT rise max, 1.47 against 1.22 ps; the model's 5 ps step and its
# 0.05 ps model error against the net), 0.09 ps where over 50 ps.  Bound: about twice that.
# Tight enough for a factor 2 on every entry over 1 ps, min written for max on every entry
# (the two slots differ in sign), and a rise/fall swap wherever the two differ by more than
# twice the bound (spine_rc IOPATH min: -344 against -272 ps).
SDF_ENTRY = Gate("SDF entry against the independent simulation", rel=0.01, abs=0.5e-12)
# Project's own.  A committed SDF sample against a fresh write from CI's own runs: the same
# decks on the same ngspice give the same waveforms, so only the file's last digit (1 fs)
# may move.
SDF_SAMPLE = Gate("committed SDF sample against a fresh write", abs=0.01e-12)
# Project's own.  OpenSTA with the kit's ABSOLUTE SDF (its quiet delays, in place of the
# shipped Liberty's) and the INCREMENT SDF on top, against the whole path in the independent
# simulation: the SDF chain alone, without OpenSTA's own delay calculation.  Measured
# (December 2026) on the CI sample: within 0.08% (0.2 ps), the model against the net and
# the two simulation paths' steps.  Bound: 0.5% or 1 ps, five times that; a factor 2, a
# swapped edge or min for max in any entry moves some arrival by more.
SDF_PATH = Gate("OpenSTA with the kit's quiet and crosstalk SDF against the whole path",
                rel=0.005, abs=1e-12)
