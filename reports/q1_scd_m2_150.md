# q1_scd_m2_150: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_1) -> u_vrcv:SCD; wire R 197.2 ohm, total C 23.7 fF of which coupling 10.7 fF (45%).
Aggressors: agg1 sg13g2_buf_8/X -> sg13g2_slgcp_1/GATE (30%), agg2 sg13g2_inv_4/Y -> sg13g2_dfrbp_1/CLK (15%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 287.30 ps | 287.30 ps | -0.00 ps | 14.36 ps | yes |
| rise quiet wire_delay | 2.73 ps | 2.73 ps | -0.00 ps | 2.00 ps | yes |
| rise quiet slew | 113.31 ps | 113.31 ps | -0.00 ps | 5.67 ps | yes |
| rise same delay | 272.62 ps | 272.62 ps | -0.00 ps | 13.63 ps | yes |
| rise same wire_delay | 1.19 ps | 1.19 ps | -0.00 ps | 2.00 ps | yes |
| rise same slew | 55.33 ps | 55.33 ps | -0.00 ps | 2.77 ps | yes |
| rise opposite delay | 347.44 ps | 347.44 ps | -0.00 ps | 17.37 ps | yes |
| rise opposite wire_delay | 2.73 ps | 2.73 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite slew | 174.92 ps | 174.92 ps | -0.00 ps | 8.75 ps | yes |
| rise same delta delay | -14.68 ps | -14.68 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite delta delay | 60.14 ps | 60.14 ps | -0.00 ps | 3.01 ps | yes |
| fall quiet delay | 254.48 ps | 254.48 ps | -0.00 ps | 12.72 ps | yes |
| fall quiet wire_delay | 2.70 ps | 2.70 ps | 0.00 ps | 2.00 ps | yes |
| fall quiet slew | 85.57 ps | 85.57 ps | -0.00 ps | 4.28 ps | yes |
| fall same delay | 241.26 ps | 241.25 ps | 0.01 ps | 12.06 ps | yes |
| fall same wire_delay | 1.26 ps | 1.26 ps | 0.00 ps | 2.00 ps | yes |
| fall same slew | 44.30 ps | 44.29 ps | 0.01 ps | 2.21 ps | yes |
| fall opposite delay | 301.43 ps | 301.43 ps | -0.00 ps | 15.07 ps | yes |
| fall opposite wire_delay | 2.86 ps | 2.86 ps | 0.00 ps | 2.00 ps | yes |
| fall opposite slew | 133.66 ps | 133.66 ps | -0.00 ps | 6.68 ps | yes |
| fall same delta delay | -13.22 ps | -13.23 ps | 0.01 ps | 2.00 ps | yes |
| fall opposite delta delay | 46.95 ps | 46.95 ps | 0.00 ps | 2.35 ps | yes |
| glitch_low peak | 232.64 mV | 232.64 mV | -0.00 mV | 15.00 mV | yes |
| glitch_low width | 60.27 ps | 60.27 ps | -0.00 ps | 3.01 ps | yes |
| glitch_high peak | -308.90 mV | -308.90 mV | 0.00 mV | 15.00 mV | yes |
| glitch_high width | 71.88 ps | 71.88 ps | -0.00 ps | 3.59 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +232.6 mV stays below 600 mV, glitch_high -308.9 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 2.76 ps | 2.73 ps | 0.04 ps | 4.00 ps | yes |
| fall quiet wire delay | 2.75 ps | 2.70 ps | 0.06 ps | 4.00 ps | yes |

Wall time 125 s.
