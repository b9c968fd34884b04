# q2_gaten_m3_600_3agg: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_2) -> u_vrcv:GATE_N; wire R 365.7 ohm, total C 136.6 fF of which coupling 92.0 fF (67%).
Aggressors: agg1 sg13g2_inv_4/Y -> sg13g2_dfrbp_1/CLK (21%), agg2 sg13g2_buf_8/X -> sg13g2_sdfbbp_1/SCD (19%), agg3 sg13g2_inv_4/Y -> sg13g2_slgcp_1/GATE (28%).
Reduced model: PRIMA, q = 2 blocks, n = 16 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 461.06 ps | 461.06 ps | 0.00 ps | 23.05 ps | yes |
| rise quiet wire_delay | 26.93 ps | 26.93 ps | 0.00 ps | 2.00 ps | yes |
| rise quiet slew | 307.83 ps | 307.83 ps | 0.00 ps | 15.39 ps | yes |
| rise same delay | 403.59 ps | 403.59 ps | 0.00 ps | 20.18 ps | yes |
| rise same wire_delay | 7.63 ps | 7.63 ps | 0.00 ps | 2.00 ps | yes |
| rise same slew | 103.66 ps | 103.66 ps | 0.00 ps | 5.18 ps | yes |
| rise opposite delay | 711.23 ps | 711.23 ps | 0.00 ps | 35.56 ps | yes |
| rise opposite wire_delay | 26.98 ps | 26.98 ps | 0.00 ps | 2.00 ps | yes |
| rise opposite slew | 308.54 ps | 308.54 ps | 0.00 ps | 15.43 ps | yes |
| rise same delta delay | -57.47 ps | -57.47 ps | 0.00 ps | 2.87 ps | yes |
| rise opposite delta delay | 250.17 ps | 250.17 ps | 0.00 ps | 12.51 ps | yes |
| fall quiet delay | 390.80 ps | 390.80 ps | 0.00 ps | 19.54 ps | yes |
| fall quiet wire_delay | 26.66 ps | 26.66 ps | -0.00 ps | 2.00 ps | yes |
| fall quiet slew | 230.20 ps | 230.20 ps | 0.00 ps | 11.51 ps | yes |
| fall same delay | 338.88 ps | 338.88 ps | 0.00 ps | 16.94 ps | yes |
| fall same wire_delay | 7.96 ps | 7.96 ps | -0.00 ps | 2.00 ps | yes |
| fall same slew | 80.16 ps | 80.16 ps | 0.00 ps | 4.01 ps | yes |
| fall opposite delay | 588.29 ps | 588.29 ps | 0.00 ps | 29.41 ps | yes |
| fall opposite wire_delay | 27.28 ps | 27.28 ps | 0.00 ps | 2.00 ps | yes |
| fall opposite slew | 237.17 ps | 237.17 ps | -0.00 ps | 11.86 ps | yes |
| fall same delta delay | -51.92 ps | -51.92 ps | 0.00 ps | 2.60 ps | yes |
| fall opposite delta delay | 197.49 ps | 197.49 ps | 0.00 ps | 9.87 ps | yes |
| glitch_low peak | 480.74 mV | 480.75 mV | -0.01 mV | 15.00 mV | yes |
| glitch_low width | 169.12 ps | 169.11 ps | 0.00 ps | 8.46 ps | yes |
| glitch_high peak | -587.47 mV | -587.48 mV | 0.01 mV | 15.00 mV | yes |
| glitch_high width | 203.10 ps | 203.10 ps | 0.00 ps | 10.16 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +480.8 mV stays below 600 mV, glitch_high -587.5 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 26.12 ps | 26.93 ps | -0.81 ps | 4.00 ps | yes |
| fall quiet wire delay | 26.09 ps | 26.66 ps | -0.57 ps | 4.00 ps | yes |

Wall time 126 s.
