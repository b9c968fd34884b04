# q2_gate_m3_1200: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_2) -> u_vrcv:GATE; wire R 631.8 ohm, total C 196.5 fF of which coupling 110.6 fF (56%).
Aggressors: agg1 sg13g2_buf_8/X -> sg13g2_dfrbp_1/CLK (28%), agg2 sg13g2_inv_4/Y -> sg13g2_sdfbbp_1/SCD (28%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 555.88 ps | 555.88 ps | 0.00 ps | 27.79 ps | yes |
| rise quiet wire_delay | 66.06 ps | 66.06 ps | -0.00 ps | 3.30 ps | yes |
| rise quiet slew | 450.25 ps | 450.25 ps | -0.00 ps | 22.51 ps | yes |
| rise same delay | 475.51 ps | 475.49 ps | 0.02 ps | 23.77 ps | yes |
| rise same wire_delay | 24.70 ps | 24.64 ps | 0.05 ps | 2.00 ps | yes |
| rise same slew | 160.48 ps | 160.48 ps | -0.00 ps | 8.02 ps | yes |
| rise opposite delay | 866.18 ps | 866.18 ps | 0.00 ps | 43.31 ps | yes |
| rise opposite wire_delay | 67.19 ps | 67.19 ps | -0.00 ps | 3.36 ps | yes |
| rise opposite slew | 462.17 ps | 462.17 ps | -0.00 ps | 23.11 ps | yes |
| rise same delta delay | -80.37 ps | -80.39 ps | 0.02 ps | 4.02 ps | yes |
| rise opposite delta delay | 310.30 ps | 310.30 ps | 0.00 ps | 15.51 ps | yes |
| fall quiet delay | 466.82 ps | 466.82 ps | 0.00 ps | 23.34 ps | yes |
| fall quiet wire_delay | 65.04 ps | 65.04 ps | 0.00 ps | 3.25 ps | yes |
| fall quiet slew | 335.32 ps | 335.32 ps | 0.00 ps | 16.77 ps | yes |
| fall same delay | 394.98 ps | 394.96 ps | 0.02 ps | 19.75 ps | yes |
| fall same wire_delay | 25.32 ps | 25.28 ps | 0.04 ps | 2.00 ps | yes |
| fall same slew | 120.24 ps | 120.24 ps | -0.00 ps | 6.01 ps | yes |
| fall opposite delay | 707.41 ps | 707.41 ps | 0.00 ps | 35.37 ps | yes |
| fall opposite wire_delay | 72.67 ps | 72.67 ps | -0.00 ps | 3.63 ps | yes |
| fall opposite slew | 379.41 ps | 379.43 ps | -0.01 ps | 18.97 ps | yes |
| fall same delta delay | -71.84 ps | -71.86 ps | 0.02 ps | 3.59 ps | yes |
| fall opposite delta delay | 240.59 ps | 240.59 ps | -0.00 ps | 12.03 ps | yes |
| glitch_low peak | 354.66 mV | 354.64 mV | 0.02 mV | 15.00 mV | yes |
| glitch_low width | 293.38 ps | 293.41 ps | -0.03 ps | 14.67 ps | yes |
| glitch_high peak | -445.77 mV | -445.74 mV | -0.03 mV | 15.00 mV | yes |
| glitch_high width | 334.82 ps | 334.86 ps | -0.03 ps | 16.74 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +354.6 mV stays below 600 mV, glitch_high -445.7 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 63.48 ps | 66.06 ps | -2.59 ps | 6.61 ps | yes |
| fall quiet wire delay | 63.36 ps | 65.04 ps | -1.68 ps | 6.50 ps | yes |

Wall time 129 s.
