# The RLC cases: inductance, the J-form projection, the Pade model, playback

Written by scripts/rlc_report.py.  Each net's inductance is its run's partial self-inductance (Grover 1946, the return current at infinity), written as SPEF *INDUC in series with each section's resistor; SPEF has no mutual inductance.  Moments about s0 scaled by s0^j, matched where within 1e-09 relative (gates.MOMENT_MATCH_RLC).  Passivity: smallest eigenvalue of sym(G) and of C (relative to the largest), poles with Re s > 0 and the largest Re, the smallest eigenvalue of the Hermitian part of Z(j omega) over 1 MHz..1 THz relative to |Z| (project.passivity_report).  Playback gates: times 5% or 2 ps, glitch peak 15 mV; error/bound is the worst figure's error over its bound (1 = at the gate); the worst skews, model against net, 2 ps (gates.WORST_SKEW).  Ringing: each receiver pin past its rails while its net switches and the others are still; 'no L' is the same net with every inductor shorted: what it still shows is the driver's own overshoot (its input edge through the output stage's gate-drain capacitance), the difference is the line's.  The drivers' output resistance is several times the lines' Z0, so the lines ring little.

## q2_clk_tm2_2000_rlc

TopMetal2, 3 um wide, victim run 2000 um; 3 nets, 81 inductors; n = 36 states, q = 6 blocks about s0 = 3e+10 rad/s.

| net | run | L' (nH/mm) | R' (ohm/mm) | C' (fF/mm) | Z0 (ohm) | flight (ps) | fastest driver slew (ps) | omega L'/R' | overshoot full / model / no L (mV) | undershoot full / model / no L (mV) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| victim | 2039 um | 1.404 | 3.67 | 138.1 | 101 | 28.4 | 439 | 0.87 | 6.1 / 6.1 / 4.3 | 4.5 / 4.6 / 3.3 |
| agg1 | 2071 um | 1.408 | 3.67 | 112.9 | 112 | 26.1 | 103 | 3.73 | 16.6 / 16.8 / 11.3 | 15.7 / 15.6 / 9.5 |
| agg2 | 2005 um | 1.401 | 3.67 | 112.1 | 112 | 25.1 | 174 | 2.19 | 9.1 / 8.9 / 7.2 | 6.7 / 6.7 / 5.4 |

- Moments matched: J-form projection 6 of 14 (first miss 8.6e-07; Theorem 2 asks q = 6); Pade 14 of 14 (2q = 12).
- ngspice AC of the realised model (block-modal form) against Z_n(s) at 5 frequencies: 2.7e-11 relative (gate 1e-06).
- Playback, model against full net: skew 0 worst 0.13 of its bound (rise same wire_delay); at the worst points, figures 0.09 (worst rise opposite wire_delay at model skews), the worst skews 1.23 (worst fall same skew).  Misses: worst fall same skew: model -336.82 ps, net -339.28 ps; worst glitch_low skew: model 10.33 ps, net 8.24 ps.
- OpenSTA quiet wire delay (dmp_ceff_two_pole, the net with its inductors shorted) against ngspice: rise 8.75 ps against 8.77 ps on the RLC net (ok), 8.86 ps on it without L (ok); fall 8.75 ps against 9.69 ps on the RLC net (ok), 8.83 ps on it without L (ok).

```
model              sym(G) min  C min       RHP  max Re pole (rad/s, rel)     min eig He Z(jw)/|Z|
J-form projection  -6.935e-16  +4.644e-06    0  -2.426e-02 (-2.25e-14)  +1.545e-05 at 1e+06 Hz
Pade (SyMPVL)      -3.792e-01  -1.000e+00   15  +8.852e+11 (+7.62e-01)  -9.141e-01 at 1.58e+11 Hz
```

## q1_gaten_tm1_1500_3agg_rlc

TopMetal1, 2 um wide, victim run 1500 um; 4 nets, 86 inductors; n = 48 states, q = 6 blocks about s0 = 3e+10 rad/s.

| net | run | L' (nH/mm) | R' (ohm/mm) | C' (fF/mm) | Z0 (ohm) | flight (ps) | fastest driver slew (ps) | omega L'/R' | overshoot full / model / no L (mV) | undershoot full / model / no L (mV) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| victim | 1528 um | 1.428 | 9.00 | 128.5 | 105 | 20.7 | 606 | 0.26 | 5.0 / 5.0 / 3.6 | 3.8 / 3.8 / 3.0 |
| agg1 | 1559 um | 1.432 | 9.00 | 109.7 | 114 | 19.5 | 134 | 1.19 | 10.0 / 9.9 / 8.5 | 7.6 / 7.5 / 6.3 |
| agg2 | 744 um | 1.284 | 9.00 | 109.7 | 108 | 8.8 | 44 | 3.26 | 28.0 / 28.0 / 25.5 | 23.2 / 23.2 / 20.2 |
| agg3 | 746 um | 1.285 | 9.00 | 109.6 | 108 | 8.9 | 44 | 3.28 | 28.2 / 28.2 / 25.5 | 23.3 / 23.3 / 20.2 |

- Moments matched: J-form projection 6 of 14 (first miss 4.8e-08; Theorem 2 asks q = 6); Pade 14 of 14 (2q = 12).
- ngspice AC of the realised model (block-modal form) against Z_n(s) at 5 frequencies: 3.4e-11 relative (gate 1e-06).
- Playback, model against full net: skew 0 worst 0.06 of its bound (fall same delta delay); at the worst points, figures 0.21 (worst fall opposite delta delay), the worst skews 22.25 (worst fall opposite skew).  Misses: worst rise opposite delay at model skews: the full net fails (receiver pin crosses its 0.60 V threshold 3 times (2 up)): model 1112.91 ps, net nan ps; worst rise opposite skew: model 127.60 ps, net 87.56 ps; worst fall opposite skew: model 112.17 ps, net 156.66 ps.
- OpenSTA quiet wire delay (dmp_ceff_two_pole, the net with its inductors shorted) against ngspice: rise 7.54 ps against 7.51 ps on the RLC net (ok), 7.65 ps on it without L (ok); fall 7.53 ps against 7.60 ps on the RLC net (ok), 7.60 ps on it without L (ok).

```
model              sym(G) min  C min       RHP  max Re pole (rad/s, rel)     min eig He Z(jw)/|Z|
J-form projection  -2.349e-16  +4.877e-06    0  +8.777e-03 (+4.02e-15)  +7.140e-06 at 1e+06 Hz
Pade (SyMPVL)      -5.187e-01  -1.000e+00   28  +1.556e+12 (+6.81e-01)  -9.793e-01 at 3.16e+11 Hz
```

## q2_scd_tm2_2500_rlc

TopMetal2, 4 um wide, victim run 2500 um; 3 nets, 81 inductors; n = 36 states, q = 6 blocks about s0 = 3e+10 rad/s.

| net | run | L' (nH/mm) | R' (ohm/mm) | C' (fF/mm) | Z0 (ohm) | flight (ps) | fastest driver slew (ps) | omega L'/R' | overshoot full / model / no L (mV) | undershoot full / model / no L (mV) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| victim | 2530 um | 1.417 | 2.75 | 142.5 | 100 | 35.9 | 552 | 0.93 | 5.4 / 5.4 / 3.4 | 4.0 / 4.0 / 2.7 |
| agg1 | 2570 um | 1.420 | 2.75 | 116.6 | 110 | 33.1 | 132 | 3.90 | 15.9 / 15.8 / 9.4 | 14.8 / 14.7 / 7.9 |
| agg2 | 2507 um | 1.415 | 2.75 | 115.9 | 110 | 32.1 | 218 | 2.36 | 6.4 / 6.3 / 5.8 | 4.9 / 4.8 / 4.5 |

- Moments matched: J-form projection 6 of 14 (first miss 3.5e-06; Theorem 2 asks q = 6); Pade 14 of 14 (2q = 12).
- ngspice AC of the realised model (block-modal form) against Z_n(s) at 5 frequencies: 3.8e-11 relative (gate 1e-06).
- Playback, model against full net: skew 0 worst 0.12 of its bound (rise opposite wire_delay); at the worst points, figures 0.12 (worst fall opposite wire_delay at model skews), the worst skews 1.98 (worst fall same skew).  Misses: worst fall same skew: model -432.83 ps, net -436.79 ps.
- OpenSTA quiet wire delay (dmp_ceff_two_pole, the net with its inductors shorted) against ngspice: rise 11.00 ps against 10.81 ps on the RLC net (ok), 11.10 ps on it without L (ok); fall 10.99 ps against 12.69 ps on the RLC net (ok), 11.06 ps on it without L (ok).

```
model              sym(G) min  C min       RHP  max Re pole (rad/s, rel)     min eig He Z(jw)/|Z|
J-form projection  -4.790e-16  +4.572e-06    0  -7.592e-02 (-8.89e-14)  +1.995e-05 at 1e+06 Hz
Pade (SyMPVL)      -3.197e-01  -1.000e+00   13  +8.523e+11 (+9.06e-01)  -9.896e-01 at 1.26e+11 Hz
```
