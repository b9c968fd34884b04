# q1_gate_m2_300_low: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_1) -> u_vrcv:GATE; wire R 266.4 ohm, total C 27.4 fF of which coupling 2.6 fF (10%).
Aggressors: agg1 sg13g2_inv_4/Y -> sg13g2_dllrq_1/GATE_N (5%), agg2 sg13g2_buf_8/X -> sg13g2_dfrbp_1/CLK (4%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 300.16 ps | 300.16 ps | 0.00 ps | 15.01 ps | yes |
| rise quiet wire_delay | 4.26 ps | 4.26 ps | 0.00 ps | 2.00 ps | yes |
| rise quiet slew | 132.47 ps | 132.47 ps | 0.00 ps | 6.62 ps | yes |
| rise same delay | 293.40 ps | 293.40 ps | -0.00 ps | 14.67 ps | yes |
| rise same wire_delay | 3.00 ps | 3.00 ps | -0.00 ps | 2.00 ps | yes |
| rise same slew | 115.08 ps | 115.08 ps | -0.00 ps | 5.75 ps | yes |
| rise opposite delay | 314.85 ps | 314.85 ps | -0.00 ps | 15.74 ps | yes |
| rise opposite wire_delay | 5.45 ps | 5.45 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite slew | 148.64 ps | 148.64 ps | -0.00 ps | 7.43 ps | yes |
| rise same delta delay | -6.76 ps | -6.76 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite delta delay | 14.70 ps | 14.70 ps | -0.00 ps | 2.00 ps | yes |
| fall quiet delay | 264.87 ps | 264.87 ps | 0.00 ps | 13.24 ps | yes |
| fall quiet wire_delay | 4.18 ps | 4.18 ps | 0.00 ps | 2.00 ps | yes |
| fall quiet slew | 97.41 ps | 97.41 ps | 0.00 ps | 4.87 ps | yes |
| fall same delay | 259.23 ps | 259.23 ps | -0.00 ps | 12.96 ps | yes |
| fall same wire_delay | 3.13 ps | 3.13 ps | 0.00 ps | 2.00 ps | yes |
| fall same slew | 84.52 ps | 84.52 ps | 0.00 ps | 4.23 ps | yes |
| fall opposite delay | 274.77 ps | 274.77 ps | -0.00 ps | 13.74 ps | yes |
| fall opposite wire_delay | 5.52 ps | 5.52 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite slew | 109.77 ps | 109.77 ps | 0.00 ps | 5.49 ps | yes |
| fall same delta delay | -5.64 ps | -5.64 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite delta delay | 9.90 ps | 9.90 ps | -0.00 ps | 2.00 ps | yes |
| glitch_low peak | 52.48 mV | 52.48 mV | -0.00 mV | 15.00 mV | yes |
| glitch_low width | 55.81 ps | 55.81 ps | 0.00 ps | 2.79 ps | yes |
| glitch_high peak | -68.34 mV | -68.34 mV | 0.00 mV | 15.00 mV | yes |
| glitch_high width | 68.85 ps | 68.85 ps | -0.00 ps | 3.44 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +52.5 mV stays below 600 mV, glitch_high -68.3 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 4.27 ps | 4.26 ps | 0.00 ps | 4.00 ps | yes |
| fall quiet wire delay | 4.25 ps | 4.18 ps | 0.07 ps | 4.00 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-191, +99] ps: from the victim driver pin's departure from its rail (-89 ps) less the aggressor glitch's decay to 10% of its peak (102 ps), to the receiver pin's end of edge (+82 ps) plus the aggressor driver pin's lead (18 ps).
  - same: delay 285.9 ps, delta -14.2 ps (skew 0: -6.8) at (-65.2, -43.3) ps, 14 runs (15 for both edges); functional failures: none.
  - opposite: delay 315.3 ps, delta +15.2 ps (skew 0: +14.7) at (-8.1, -8.1) ps, 12 runs (13 for both edges); functional failures: none.
- fall window [-231, +75] ps: from the victim driver pin's departure from its rail (-73 ps) less the aggressor glitch's decay to 10% of its peak (158 ps), to the receiver pin's end of edge (+58 ps) plus the aggressor driver pin's lead (18 ps).
  - same: delay 253.4 ps, delta -11.5 ps (skew 0: -5.6) at (-37.7, -37.7) ps, 14 runs (15 for both edges); functional failures: none.
  - opposite: delay 276.2 ps, delta +11.4 ps (skew 0: +9.9) at (-47.1, -7.1) ps, 12 runs (13 for both edges); functional failures: none.
- glitch_low: peak +53.8 mV (skew 0: +52.5), width 53 ps at relative skews (+0.0, +6.3) ps, 10 runs; below the 600 mV threshold.
- glitch_high: peak -69.6 mV (skew 0: -68.3), width 67 ps at relative skews (+0.0, +4.2) ps, 9 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 285.91 ps | 285.91 ps | 0.00 ps | 14.30 ps | yes |
| worst rise same wire_delay at model skews | 4.19 ps | 4.19 ps | -0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 123.79 ps | 123.79 ps | 0.00 ps | 6.19 ps | yes |
| worst rise same delta delay at model skews | -14.25 ps | -14.25 ps | -0.00 ps | 2.00 ps | yes |
| worst rise same delta delay | -14.25 ps | -14.25 ps | -0.00 ps | 2.00 ps | yes |
| worst rise same skew | -43.35 ps | -43.34 ps | -0.01 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 315.32 ps | 315.32 ps | -0.00 ps | 15.77 ps | yes |
| worst rise opposite wire_delay at model skews | 4.44 ps | 4.44 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite slew at model skews | 148.22 ps | 148.22 ps | -0.00 ps | 7.41 ps | yes |
| worst rise opposite delta delay at model skews | 15.16 ps | 15.16 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite delta delay | 15.16 ps | 15.16 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite skew | -8.15 ps | -8.14 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 253.39 ps | 253.39 ps | 0.00 ps | 12.67 ps | yes |
| worst fall same wire_delay at model skews | 4.12 ps | 4.12 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 89.65 ps | 89.65 ps | -0.00 ps | 4.48 ps | yes |
| worst fall same delta delay at model skews | -11.48 ps | -11.48 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same delta delay | -11.48 ps | -11.48 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same skew | -37.65 ps | -37.65 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 276.24 ps | 276.24 ps | -0.00 ps | 13.81 ps | yes |
| worst fall opposite wire_delay at model skews | 4.34 ps | 4.34 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 104.72 ps | 104.72 ps | 0.00 ps | 5.24 ps | yes |
| worst fall opposite delta delay at model skews | 11.37 ps | 11.37 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite delta delay | 11.37 ps | 11.37 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite skew | -47.12 ps | -47.12 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 53.78 mV | 53.78 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 53.33 ps | 53.33 ps | 0.00 ps | 2.67 ps | yes |
| worst glitch_low peak | 53.78 mV | 53.78 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_low skew | 6.33 ps | 6.33 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -69.59 mV | -69.59 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 66.88 ps | 66.88 ps | 0.00 ps | 3.34 ps | yes |
| worst glitch_high peak | -69.59 mV | -69.59 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_high skew | 4.23 ps | 4.23 ps | -0.00 ps | 2.00 ps | yes |

Wall time 312 s.
