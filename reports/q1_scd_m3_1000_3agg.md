# q1_scd_m3_1000_3agg: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_1) -> u_vrcv:SCD; wire R 539.3 ohm, total C 162.8 fF of which coupling 91.3 fF (56%).
Aggressors: agg1 sg13g2_buf_8/X -> sg13g2_dfrbp_1/RESET_B (28%), agg2 sg13g2_inv_4/Y -> sg13g2_slgcp_1/GATE (14%), agg3 sg13g2_buf_8/X -> sg13g2_dllrq_1/GATE_N (14%).
Reduced model: PRIMA, q = 2 blocks, n = 16 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 685.91 ps | 685.91 ps | -0.00 ps | 34.30 ps | yes |
| rise quiet wire_delay | 46.16 ps | 46.16 ps | 0.00 ps | 2.31 ps | yes |
| rise quiet slew | 695.37 ps | 695.37 ps | -0.00 ps | 34.77 ps | yes |
| rise same delay | 620.00 ps | 620.00 ps | 0.01 ps | 31.00 ps | yes |
| rise same wire_delay | 14.10 ps | 14.08 ps | 0.02 ps | 2.00 ps | yes |
| rise same slew | 263.93 ps | 263.93 ps | 0.00 ps | 13.20 ps | yes |
| rise opposite delay | 1187.75 ps | 1187.75 ps | -0.00 ps | 59.39 ps | yes |
| rise opposite wire_delay | 45.85 ps | 45.85 ps | 0.00 ps | 2.29 ps | yes |
| rise opposite slew | 695.46 ps | 695.46 ps | -0.00 ps | 34.77 ps | yes |
| rise same delta delay | -65.91 ps | -65.92 ps | 0.01 ps | 3.30 ps | yes |
| rise opposite delta delay | 501.84 ps | 501.84 ps | -0.00 ps | 25.09 ps | yes |
| fall quiet delay | 572.34 ps | 572.34 ps | 0.00 ps | 28.62 ps | yes |
| fall quiet wire_delay | 45.78 ps | 45.78 ps | -0.00 ps | 2.29 ps | yes |
| fall quiet slew | 516.22 ps | 516.22 ps | -0.00 ps | 25.81 ps | yes |
| fall same delay | 509.87 ps | 509.87 ps | 0.00 ps | 25.49 ps | yes |
| fall same wire_delay | 13.75 ps | 13.74 ps | 0.01 ps | 2.00 ps | yes |
| fall same slew | 202.55 ps | 202.55 ps | 0.00 ps | 10.13 ps | yes |
| fall opposite delay | 970.87 ps | 970.87 ps | 0.00 ps | 48.54 ps | yes |
| fall opposite wire_delay | 45.76 ps | 45.76 ps | 0.00 ps | 2.29 ps | yes |
| fall opposite slew | 519.47 ps | 519.47 ps | -0.00 ps | 25.97 ps | yes |
| fall same delta delay | -62.47 ps | -62.47 ps | 0.00 ps | 3.12 ps | yes |
| fall opposite delta delay | 398.53 ps | 398.53 ps | 0.00 ps | 19.93 ps | yes |
| glitch_low peak | 484.35 mV | 484.35 mV | 0.00 mV | 15.00 mV | yes |
| glitch_low width | 325.69 ps | 325.69 ps | -0.00 ps | 16.28 ps | yes |
| glitch_high peak | -542.10 mV | -542.09 mV | -0.01 mV | 15.00 mV | yes |
| glitch_high width | 410.87 ps | 410.88 ps | -0.01 ps | 20.54 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +484.3 mV stays below 600 mV, glitch_high -542.1 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 45.05 ps | 46.16 ps | -1.11 ps | 4.62 ps | yes |
| fall quiet wire delay | 45.02 ps | 45.78 ps | -0.75 ps | 4.58 ps | yes |

Wall time 118 s.
