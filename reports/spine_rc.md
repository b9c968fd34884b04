# spine_rc: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_1) -> u_vrcv:CLK; wire R 278.2 ohm, total C 126.9 fF of which coupling 95.9 fF (76%).
Aggressors: agg1 sg13g2_buf_8/X -> sg13g2_dllrq_1/GATE_N (39%), agg2 sg13g2_inv_4/Y -> sg13g2_slgcp_1/GATE (37%).
Reduced model: PRIMA, q = 2 blocks, n = 12 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 574.34 ps | 574.34 ps | 0.00 ps | 28.72 ps | yes |
| rise quiet wire_delay | 18.91 ps | 18.91 ps | 0.00 ps | 2.00 ps | yes |
| rise quiet slew | 550.45 ps | 550.45 ps | 0.00 ps | 27.52 ps | yes |
| rise same delay | 518.37 ps | 518.37 ps | -0.00 ps | 25.92 ps | yes |
| rise same wire_delay | 6.58 ps | 6.58 ps | -0.00 ps | 2.00 ps | yes |
| rise same slew | 208.09 ps | 208.09 ps | 0.00 ps | 10.40 ps | yes |
| rise opposite delay | 1087.43 ps | 1087.42 ps | 0.00 ps | 54.37 ps | yes |
| rise opposite wire_delay | 18.91 ps | 18.91 ps | 0.00 ps | 2.00 ps | yes |
| rise opposite slew | 550.52 ps | 550.52 ps | 0.00 ps | 27.53 ps | yes |
| rise same delta delay | -55.97 ps | -55.97 ps | -0.00 ps | 2.80 ps | yes |
| rise opposite delta delay | 513.09 ps | 513.09 ps | 0.00 ps | 25.65 ps | yes |
| fall quiet delay | 481.40 ps | 481.40 ps | 0.00 ps | 24.07 ps | yes |
| fall quiet wire_delay | 18.78 ps | 18.78 ps | 0.00 ps | 2.00 ps | yes |
| fall quiet slew | 409.64 ps | 409.64 ps | 0.00 ps | 20.48 ps | yes |
| fall same delay | 428.69 ps | 428.69 ps | -0.00 ps | 21.43 ps | yes |
| fall same wire_delay | 6.35 ps | 6.35 ps | -0.00 ps | 2.00 ps | yes |
| fall same slew | 163.32 ps | 163.32 ps | 0.00 ps | 8.17 ps | yes |
| fall opposite delay | 889.39 ps | 889.39 ps | 0.00 ps | 44.47 ps | yes |
| fall opposite wire_delay | 18.86 ps | 18.86 ps | 0.00 ps | 2.00 ps | yes |
| fall opposite slew | 412.20 ps | 412.20 ps | 0.00 ps | 20.61 ps | yes |
| fall same delta delay | -52.71 ps | -52.71 ps | -0.00 ps | 2.64 ps | yes |
| fall opposite delta delay | 407.99 ps | 407.99 ps | 0.00 ps | 20.40 ps | yes |
| glitch_low peak | 651.77 mV | 651.77 mV | 0.00 mV | 15.00 mV | yes |
| glitch_low width | 276.93 ps | 276.93 ps | 0.00 ps | 13.85 ps | yes |
| glitch_high peak | -738.46 mV | -738.45 mV | -0.00 mV | 15.00 mV | yes |
| glitch_high width | 343.70 ps | 343.70 ps | -0.00 ps | 17.18 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +651.8 mV **crosses** 600 mV, glitch_high -738.5 mV **crosses** 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 18.42 ps | 18.91 ps | -0.50 ps | 4.00 ps | yes |
| fall quiet wire delay | 18.39 ps | 18.78 ps | -0.39 ps | 4.00 ps | yes |

Wall time 115 s.
