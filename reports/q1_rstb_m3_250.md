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

Wall time 121 s.
