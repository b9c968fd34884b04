# q1_rstb_m3_250: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_1) -> u_vrcv:RESET_B; wire R 210.2 ohm, total C 63.6 fF of which coupling 43.2 fF (68%).
Aggressors: agg1 sg13g2_buf_8/X -> sg13g2_sdfbbp_1/SCD (50%), agg2 sg13g2_inv_4/Y -> sg13g2_dllrq_1/GATE_N (18%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 403.04 ps | 403.04 ps | -0.00 ps | 20.15 ps | yes |
| rise quiet wire_delay | 7.84 ps | 7.84 ps | 0.00 ps | 2.00 ps | yes |
| rise quiet slew | 285.45 ps | 285.45 ps | -0.00 ps | 14.27 ps | yes |
| rise same delay | 372.48 ps | 372.48 ps | -0.00 ps | 18.62 ps | yes |
| rise same wire_delay | 2.40 ps | 2.40 ps | 0.00 ps | 2.00 ps | yes |
| rise same slew | 113.91 ps | 113.91 ps | -0.00 ps | 5.70 ps | yes |
| rise opposite delay | 637.45 ps | 637.45 ps | -0.00 ps | 31.87 ps | yes |
| rise opposite wire_delay | 7.81 ps | 7.81 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite slew | 285.16 ps | 285.16 ps | 0.00 ps | 14.26 ps | yes |
| rise same delta delay | -30.56 ps | -30.56 ps | 0.00 ps | 2.00 ps | yes |
| rise opposite delta delay | 234.41 ps | 234.41 ps | -0.00 ps | 11.72 ps | yes |
| fall quiet delay | 346.77 ps | 346.77 ps | 0.00 ps | 17.34 ps | yes |
| fall quiet wire_delay | 7.61 ps | 7.61 ps | 0.00 ps | 2.00 ps | yes |
| fall quiet slew | 212.25 ps | 212.25 ps | 0.00 ps | 10.61 ps | yes |
| fall same delay | 317.81 ps | 317.81 ps | 0.00 ps | 15.89 ps | yes |
| fall same wire_delay | 2.48 ps | 2.48 ps | 0.00 ps | 2.00 ps | yes |
| fall same slew | 89.10 ps | 89.10 ps | -0.00 ps | 4.46 ps | yes |
| fall opposite delay | 532.92 ps | 532.92 ps | -0.00 ps | 26.65 ps | yes |
| fall opposite wire_delay | 7.63 ps | 7.63 ps | 0.00 ps | 2.00 ps | yes |
| fall opposite slew | 213.28 ps | 213.28 ps | 0.00 ps | 10.66 ps | yes |
| fall same delta delay | -28.96 ps | -28.96 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite delta delay | 186.16 ps | 186.16 ps | -0.00 ps | 9.31 ps | yes |
| glitch_low peak | 513.68 mV | 513.68 mV | -0.00 mV | 15.00 mV | yes |
| glitch_low width | 140.39 ps | 140.39 ps | -0.00 ps | 7.02 ps | yes |
| glitch_high peak | -595.50 mV | -595.50 mV | -0.00 mV | 15.00 mV | yes |
| glitch_high width | 175.72 ps | 175.72 ps | -0.00 ps | 8.79 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +513.7 mV stays below 600 mV, glitch_high -595.5 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 8.02 ps | 7.84 ps | 0.18 ps | 4.00 ps | yes |
| fall quiet wire delay | 7.78 ps | 7.61 ps | 0.17 ps | 4.00 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-463, +198] ps: from the victim driver pin's departure from its rail (-185 ps) less the aggressor glitch's decay to 10% of its peak (278 ps), to the receiver pin's end of edge (+172 ps) plus the aggressor driver pin's lead (26 ps).
  - same: delay 210.8 ps, delta -192.3 ps (skew 0: -30.6) at (-205.9, -205.9) ps, 14 runs (16 for both edges); functional failures: -218..-207 ps (aggressors alone drive the receiver pin across 0.60 V).
  - opposite: delay 657.4 ps, delta +254.3 ps (skew 0: +234.4) at (+103.0, +33.0) ps, 16 runs (16 for both edges); functional failures: +41..+198 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-551, +150] ps: from the victim driver pin's departure from its rail (-149 ps) less the aggressor glitch's decay to 10% of its peak (402 ps), to the receiver pin's end of edge (+124 ps) plus the aggressor driver pin's lead (26 ps).
  - same: delay 189.9 ps, delta -156.9 ps (skew 0: -29.0) at (-167.3, -167.3) ps, 15 runs (16 for both edges); functional failures: -198..-168 ps (aggressors alone drive the receiver pin across 0.60 V).
  - opposite: delay 538.8 ps, delta +192.0 ps (skew 0: +186.2) at (+37.5, +37.5) ps, 15 runs (16 for both edges); functional failures: +39..+150 ps (receiver pin crosses its 0.60 V threshold 3 times).
- glitch_low: peak +514.4 mV (skew 0: +513.7), width 141 ps at relative skews (+0.0, +4.3) ps, 11 runs; below the 600 mV threshold.
- glitch_high: peak -596.7 mV (skew 0: -595.5), width 176 ps at relative skews (+0.0, +4.5) ps, 11 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 210.77 ps | 210.77 ps | 0.00 ps | 10.54 ps | yes |
| worst rise same wire_delay at model skews | 0.94 ps | 0.94 ps | -0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 140.34 ps | 140.34 ps | -0.00 ps | 7.02 ps | yes |
| worst rise same delta delay at model skews | -192.26 ps | -192.26 ps | 0.00 ps | 9.61 ps | yes |
| worst rise same delta delay | -192.26 ps | -192.26 ps | 0.00 ps | 9.61 ps | yes |
| worst rise same skew | -205.95 ps | -205.95 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 657.37 ps | 657.37 ps | -0.00 ps | 32.87 ps | yes |
| worst rise opposite wire_delay at model skews | 7.64 ps | 7.64 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite slew at model skews | 541.00 ps | 541.00 ps | -0.00 ps | 27.05 ps | yes |
| worst rise opposite delta delay at model skews | 254.34 ps | 254.34 ps | -0.00 ps | 12.72 ps | yes |
| worst rise opposite delta delay | 254.34 ps | 254.34 ps | -0.00 ps | 12.72 ps | yes |
| worst rise opposite skew | 103.00 ps | 103.00 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 189.89 ps | 189.89 ps | -0.00 ps | 9.49 ps | yes |
| worst fall same wire_delay at model skews | 0.84 ps | 0.84 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 105.75 ps | 105.75 ps | 0.00 ps | 5.29 ps | yes |
| worst fall same delta delay at model skews | -156.88 ps | -156.88 ps | -0.00 ps | 7.84 ps | yes |
| worst fall same delta delay | -156.88 ps | -156.88 ps | -0.00 ps | 7.84 ps | yes |
| worst fall same skew | -167.28 ps | -167.28 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 538.75 ps | 538.75 ps | -0.00 ps | 26.94 ps | yes |
| worst fall opposite wire_delay at model skews | 7.63 ps | 7.63 ps | 0.00 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 216.03 ps | 216.03 ps | -0.00 ps | 10.80 ps | yes |
| worst fall opposite delta delay at model skews | 191.98 ps | 191.98 ps | -0.00 ps | 9.60 ps | yes |
| worst fall opposite delta delay | 191.98 ps | 191.98 ps | -0.00 ps | 9.60 ps | yes |
| worst fall opposite skew | 37.47 ps | 37.47 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 514.44 mV | 514.44 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 140.72 ps | 140.72 ps | -0.00 ps | 7.04 ps | yes |
| worst glitch_low peak | 514.44 mV | 514.44 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_low skew | 4.32 ps | 4.32 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -596.66 mV | -596.66 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 175.69 ps | 175.69 ps | -0.00 ps | 8.78 ps | yes |
| worst glitch_high peak | -596.66 mV | -596.66 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_high skew | 4.54 ps | 4.53 ps | 0.00 ps | 2.00 ps | yes |

Wall time 313 s.
