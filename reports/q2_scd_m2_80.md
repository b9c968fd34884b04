# q2_scd_m2_80: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_2) -> u_vrcv:SCD; wire R 179.2 ohm, total C 33.4 fF of which coupling 23.4 fF (70%).
Aggressors: agg1 sg13g2_inv_4/Y -> sg13g2_dllrq_1/GATE_N (40%), agg2 sg13g2_buf_8/X -> sg13g2_dfrbp_1/RESET_B (31%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 310.68 ps | 310.68 ps | 0.00 ps | 15.53 ps | yes |
| rise quiet wire_delay | 3.33 ps | 3.33 ps | -0.00 ps | 2.00 ps | yes |
| rise quiet slew | 83.46 ps | 83.46 ps | -0.00 ps | 4.17 ps | yes |
| rise same delay | 291.16 ps | 291.16 ps | -0.00 ps | 14.56 ps | yes |
| rise same wire_delay | 1.37 ps | 1.37 ps | -0.00 ps | 2.00 ps | yes |
| rise same slew | 36.94 ps | 36.94 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite delay | 374.89 ps | 374.89 ps | 0.00 ps | 18.74 ps | yes |
| rise opposite wire_delay | 3.43 ps | 3.43 ps | 0.00 ps | 2.00 ps | yes |
| rise opposite slew | 85.54 ps | 85.54 ps | 0.00 ps | 4.28 ps | yes |
| rise same delta delay | -19.52 ps | -19.52 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite delta delay | 64.22 ps | 64.22 ps | 0.00 ps | 3.21 ps | yes |
| fall quiet delay | 270.13 ps | 270.13 ps | -0.00 ps | 13.51 ps | yes |
| fall quiet wire_delay | 3.30 ps | 3.30 ps | -0.00 ps | 2.00 ps | yes |
| fall quiet slew | 65.63 ps | 65.63 ps | 0.00 ps | 3.28 ps | yes |
| fall same delay | 252.46 ps | 252.46 ps | -0.00 ps | 12.62 ps | yes |
| fall same wire_delay | 1.31 ps | 1.31 ps | -0.00 ps | 2.00 ps | yes |
| fall same slew | 31.09 ps | 31.09 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite delay | 319.52 ps | 319.52 ps | -0.00 ps | 15.98 ps | yes |
| fall opposite wire_delay | 3.73 ps | 3.73 ps | 0.00 ps | 2.00 ps | yes |
| fall opposite slew | 112.51 ps | 112.51 ps | -0.00 ps | 5.63 ps | yes |
| fall same delta delay | -17.67 ps | -17.66 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite delta delay | 49.40 ps | 49.40 ps | -0.00 ps | 2.47 ps | yes |
| glitch_low peak | 284.76 mV | 284.76 mV | -0.00 mV | 15.00 mV | yes |
| glitch_low width | 57.32 ps | 57.32 ps | -0.00 ps | 2.87 ps | yes |
| glitch_high peak | -409.88 mV | -409.88 mV | 0.00 mV | 15.00 mV | yes |
| glitch_high width | 65.95 ps | 65.95 ps | 0.00 ps | 3.30 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +284.8 mV stays below 600 mV, glitch_high -409.9 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 3.37 ps | 3.33 ps | 0.04 ps | 4.00 ps | yes |
| fall quiet wire delay | 3.36 ps | 3.30 ps | 0.06 ps | 4.00 ps | yes |

Wall time 127 s.
