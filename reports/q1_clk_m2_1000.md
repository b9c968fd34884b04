# q1_clk_m2_1000: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_1) -> u_vrcv:CLK; wire R 586.2 ohm, total C 173.5 fF of which coupling 94.3 fF (54%).
Aggressors: agg1 sg13g2_inv_4/Y -> sg13g2_slgcp_1/GATE (28%), agg2 sg13g2_buf_8/X -> sg13g2_dfrbp_1/RESET_B (27%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 717.83 ps | 717.83 ps | 0.00 ps | 35.89 ps | yes |
| rise quiet wire_delay | 54.08 ps | 54.08 ps | 0.00 ps | 2.70 ps | yes |
| rise quiet slew | 754.31 ps | 754.31 ps | -0.00 ps | 37.72 ps | yes |
| rise same delay | 638.36 ps | 638.36 ps | 0.00 ps | 31.92 ps | yes |
| rise same wire_delay | 18.84 ps | 18.82 ps | 0.02 ps | 2.00 ps | yes |
| rise same slew | 297.65 ps | 297.65 ps | -0.00 ps | 14.88 ps | yes |
| rise opposite delay | 1240.63 ps | 1240.63 ps | -0.00 ps | 62.03 ps | yes |
| rise opposite wire_delay | 54.12 ps | 54.12 ps | -0.00 ps | 2.71 ps | yes |
| rise opposite slew | 757.27 ps | 757.27 ps | -0.00 ps | 37.86 ps | yes |
| rise same delta delay | -79.47 ps | -79.47 ps | 0.00 ps | 3.97 ps | yes |
| rise opposite delta delay | 522.79 ps | 522.80 ps | -0.00 ps | 26.14 ps | yes |
| fall quiet delay | 596.96 ps | 596.96 ps | 0.00 ps | 29.85 ps | yes |
| fall quiet wire_delay | 53.72 ps | 53.72 ps | 0.00 ps | 2.69 ps | yes |
| fall quiet slew | 560.40 ps | 560.40 ps | -0.00 ps | 28.02 ps | yes |
| fall same delay | 525.08 ps | 525.08 ps | 0.01 ps | 26.25 ps | yes |
| fall same wire_delay | 18.79 ps | 18.77 ps | 0.02 ps | 2.00 ps | yes |
| fall same slew | 228.44 ps | 228.44 ps | -0.00 ps | 11.42 ps | yes |
| fall opposite delay | 1010.01 ps | 1010.00 ps | 0.00 ps | 50.50 ps | yes |
| fall opposite wire_delay | 54.42 ps | 54.42 ps | -0.00 ps | 2.72 ps | yes |
| fall opposite slew | 579.09 ps | 579.09 ps | 0.00 ps | 28.95 ps | yes |
| fall same delta delay | -71.88 ps | -71.88 ps | 0.01 ps | 3.59 ps | yes |
| fall opposite delta delay | 413.04 ps | 413.04 ps | 0.00 ps | 20.65 ps | yes |
| glitch_low peak | 411.32 mV | 411.31 mV | 0.01 mV | 15.00 mV | yes |
| glitch_low width | 382.17 ps | 382.18 ps | -0.01 ps | 19.11 ps | yes |
| glitch_high peak | -486.70 mV | -486.69 mV | -0.01 mV | 15.00 mV | yes |
| glitch_high width | 466.21 ps | 466.22 ps | -0.02 ps | 23.31 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +411.3 mV stays below 600 mV, glitch_high -486.7 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 52.59 ps | 54.08 ps | -1.49 ps | 5.41 ps | yes |
| fall quiet wire delay | 52.53 ps | 53.72 ps | -1.19 ps | 5.37 ps | yes |

Wall time 122 s.
