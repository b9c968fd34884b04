# q2_clk_m3_400_3agg: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_2) -> u_vrcv:CLK; wire R 283.8 ohm, total C 99.4 fF of which coupling 67.5 fF (68%).
Aggressors: agg1 sg13g2_inv_4/Y -> sg13g2_dfrbp_1/RESET_B (51%), agg2 sg13g2_buf_8/X -> sg13g2_dllrq_1/GATE_N (7%), agg3 sg13g2_buf_8/X -> sg13g2_sdfbbp_1/SCD (10%).
Reduced model: PRIMA, q = 2 blocks, n = 16 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 402.78 ps | 402.78 ps | 0.00 ps | 20.14 ps | yes |
| rise quiet wire_delay | 15.46 ps | 15.46 ps | -0.00 ps | 2.00 ps | yes |
| rise quiet slew | 229.67 ps | 229.67 ps | 0.00 ps | 11.48 ps | yes |
| rise same delay | 355.97 ps | 355.97 ps | 0.00 ps | 17.80 ps | yes |
| rise same wire_delay | 6.75 ps | 6.75 ps | 0.00 ps | 2.00 ps | yes |
| rise same slew | 82.37 ps | 82.37 ps | -0.00 ps | 4.12 ps | yes |
| rise opposite delay | 588.24 ps | 588.24 ps | 0.00 ps | 29.41 ps | yes |
| rise opposite wire_delay | 15.62 ps | 15.62 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite slew | 235.53 ps | 235.53 ps | 0.00 ps | 11.78 ps | yes |
| rise same delta delay | -46.82 ps | -46.82 ps | -0.00 ps | 2.34 ps | yes |
| rise opposite delta delay | 185.46 ps | 185.46 ps | 0.00 ps | 9.27 ps | yes |
| fall quiet delay | 343.50 ps | 343.50 ps | 0.00 ps | 17.17 ps | yes |
| fall quiet wire_delay | 15.23 ps | 15.23 ps | 0.00 ps | 2.00 ps | yes |
| fall quiet slew | 171.14 ps | 171.14 ps | 0.00 ps | 8.56 ps | yes |
| fall same delay | 303.24 ps | 303.24 ps | -0.00 ps | 15.16 ps | yes |
| fall same wire_delay | 6.27 ps | 6.27 ps | -0.00 ps | 2.00 ps | yes |
| fall same slew | 64.22 ps | 64.22 ps | -0.00 ps | 3.21 ps | yes |
| fall opposite delay | 483.89 ps | 483.89 ps | 0.00 ps | 24.19 ps | yes |
| fall opposite wire_delay | 17.58 ps | 17.58 ps | 0.00 ps | 2.00 ps | yes |
| fall opposite slew | 207.68 ps | 207.68 ps | 0.00 ps | 10.38 ps | yes |
| fall same delta delay | -40.26 ps | -40.26 ps | -0.00 ps | 2.01 ps | yes |
| fall opposite delta delay | 140.39 ps | 140.39 ps | 0.00 ps | 7.02 ps | yes |
| glitch_low peak | 384.67 mV | 384.67 mV | 0.00 mV | 15.00 mV | yes |
| glitch_low width | 137.00 ps | 137.00 ps | -0.00 ps | 6.85 ps | yes |
| glitch_high peak | -502.50 mV | -502.50 mV | 0.00 mV | 15.00 mV | yes |
| glitch_high width | 165.63 ps | 165.63 ps | 0.00 ps | 8.28 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +384.7 mV stays below 600 mV, glitch_high -502.5 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 14.96 ps | 15.46 ps | -0.50 ps | 4.00 ps | yes |
| fall quiet wire delay | 14.94 ps | 15.23 ps | -0.29 ps | 4.00 ps | yes |

Wall time 133 s.
