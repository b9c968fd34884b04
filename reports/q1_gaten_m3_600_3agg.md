# q1_gaten_m3_600_3agg: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_1) -> u_vrcv:GATE_N; wire R 368.0 ohm, total C 99.2 fF of which coupling 54.3 fF (55%).
Aggressors: agg1 sg13g2_inv_4/Y -> sg13g2_sdfbbp_1/SCD (29%), agg2 sg13g2_buf_8/X -> sg13g2_dfrbp_1/CLK (11%), agg3 sg13g2_inv_4/Y -> sg13g2_dfrbp_1/RESET_B (15%).
Reduced model: PRIMA, q = 2 blocks, n = 16 states, s0 = 3e+09 rad/s.

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 502.48 ps | 502.48 ps | -0.00 ps | 25.12 ps | yes |
| rise quiet wire_delay | 19.72 ps | 19.72 ps | -0.00 ps | 2.00 ps | yes |
| rise quiet slew | 433.20 ps | 433.20 ps | -0.00 ps | 21.66 ps | yes |
| rise same delay | 450.73 ps | 450.73 ps | 0.00 ps | 22.54 ps | yes |
| rise same wire_delay | 5.95 ps | 5.95 ps | 0.00 ps | 2.00 ps | yes |
| rise same slew | 172.04 ps | 172.04 ps | 0.00 ps | 8.60 ps | yes |
| rise opposite delay | 801.74 ps | 801.74 ps | -0.00 ps | 40.09 ps | yes |
| rise opposite wire_delay | 19.73 ps | 19.73 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite slew | 434.58 ps | 434.59 ps | -0.00 ps | 21.73 ps | yes |
| rise same delta delay | -51.75 ps | -51.75 ps | 0.00 ps | 2.59 ps | yes |
| rise opposite delta delay | 299.27 ps | 299.27 ps | -0.00 ps | 14.96 ps | yes |
| fall quiet delay | 425.88 ps | 425.88 ps | -0.00 ps | 21.29 ps | yes |
| fall quiet wire_delay | 19.53 ps | 19.53 ps | -0.00 ps | 2.00 ps | yes |
| fall quiet slew | 322.61 ps | 322.61 ps | -0.00 ps | 16.13 ps | yes |
| fall same delay | 380.24 ps | 380.24 ps | 0.00 ps | 19.01 ps | yes |
| fall same wire_delay | 6.38 ps | 6.38 ps | 0.00 ps | 2.00 ps | yes |
| fall same slew | 132.53 ps | 132.54 ps | -0.00 ps | 6.63 ps | yes |
| fall opposite delay | 662.62 ps | 662.61 ps | 0.00 ps | 33.13 ps | yes |
| fall opposite wire_delay | 19.77 ps | 19.77 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite slew | 334.13 ps | 334.10 ps | 0.02 ps | 16.71 ps | yes |
| fall same delta delay | -45.65 ps | -45.65 ps | 0.00 ps | 2.28 ps | yes |
| fall opposite delta delay | 236.73 ps | 236.73 ps | 0.00 ps | 11.84 ps | yes |
| glitch_low peak | 406.10 mV | 406.10 mV | -0.01 mV | 15.00 mV | yes |
| glitch_low width | 208.51 ps | 208.51 ps | 0.00 ps | 10.43 ps | yes |
| glitch_high peak | -485.91 mV | -485.90 mV | -0.00 mV | 15.00 mV | yes |
| glitch_high width | 258.54 ps | 258.54 ps | -0.00 ps | 12.93 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +406.1 mV stays below 600 mV, glitch_high -485.9 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 19.28 ps | 19.72 ps | -0.44 ps | 4.00 ps | yes |
| fall quiet wire delay | 19.25 ps | 19.53 ps | -0.28 ps | 4.00 ps | yes |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-690, +305] ps: from the victim driver pin's departure from its rail (-273 ps) less the aggressor glitch's decay to 10% of its peak (417 ps), to the receiver pin's end of edge (+272 ps) plus the aggressor driver pin's lead (33 ps).
  - same: delay 245.0 ps, delta -257.5 ps (skew 0: -51.7) at (-305.6, -305.6, -305.6) ps, 14 runs (14 for both edges); functional failures: none.
  - opposite: delay 817.5 ps, delta +315.0 ps (skew 0: +299.3) at (+66.5, +106.5, +66.5) ps, 16 runs (16 for both edges); functional failures: +70..+305 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-814, +233] ps: from the victim driver pin's departure from its rail (-217 ps) less the aggressor glitch's decay to 10% of its peak (597 ps), to the receiver pin's end of edge (+200 ps) plus the aggressor driver pin's lead (33 ps).
  - same: delay 212.4 ps, delta -213.5 ps (skew 0: -45.6) at (-253.7, -253.7, -253.7) ps, 14 runs (14 for both edges); functional failures: none.
  - opposite: delay 676.1 ps, delta +250.2 ps (skew 0: +236.7) at (+63.5, +183.5, +63.5) ps, 16 runs (16 for both edges); functional failures: +73..+103 ps (receiver pin crosses its 0.60 V threshold 3 times).
- glitch_low: peak +409.2 mV (skew 0: +406.1), width 206 ps at relative skews (+0.0, +7.8, +0.0) ps, 16 runs; below the 600 mV threshold.
- glitch_high: peak -488.2 mV (skew 0: -485.9), width 257 ps at relative skews (+0.0, +0.0, +13.8) ps, 16 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 244.97 ps | 244.97 ps | -0.00 ps | 12.25 ps | yes |
| worst rise same wire_delay at model skews | 9.05 ps | 9.05 ps | -0.00 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 288.89 ps | 288.89 ps | -0.00 ps | 14.44 ps | yes |
| worst rise same delta delay at model skews | -257.50 ps | -257.50 ps | -0.00 ps | 12.88 ps | yes |
| worst rise same delta delay | -257.50 ps | -257.50 ps | -0.00 ps | 12.88 ps | yes |
| worst rise same skew | -305.56 ps | -305.56 ps | -0.00 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews | 817.46 ps | 817.46 ps | -0.00 ps | 40.87 ps | yes |
| worst rise opposite wire_delay at model skews | 19.74 ps | 19.74 ps | 0.00 ps | 2.00 ps | yes |
| worst rise opposite slew at model skews | 444.89 ps | 444.90 ps | -0.01 ps | 22.25 ps | yes |
| worst rise opposite delta delay at model skews | 314.98 ps | 314.98 ps | -0.00 ps | 15.75 ps | yes |
| worst rise opposite delta delay | 314.98 ps | 314.98 ps | -0.00 ps | 15.75 ps | yes |
| worst rise opposite skew | 66.47 ps | 66.47 ps | -0.00 ps | 2.00 ps | yes |
| worst fall same delay at model skews | 212.38 ps | 212.38 ps | -0.00 ps | 10.62 ps | yes |
| worst fall same wire_delay at model skews | 8.98 ps | 8.98 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 225.93 ps | 225.93 ps | 0.00 ps | 11.30 ps | yes |
| worst fall same delta delay at model skews | -213.51 ps | -213.51 ps | -0.00 ps | 10.68 ps | yes |
| worst fall same delta delay | -213.51 ps | -213.51 ps | -0.00 ps | 10.68 ps | yes |
| worst fall same skew | -253.72 ps | -253.72 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 676.07 ps | 676.07 ps | -0.00 ps | 33.80 ps | yes |
| worst fall opposite wire_delay at model skews | 19.61 ps | 19.61 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 573.85 ps | 573.85 ps | 0.00 ps | 28.69 ps | yes |
| worst fall opposite delta delay at model skews | 250.19 ps | 250.19 ps | -0.00 ps | 12.51 ps | yes |
| worst fall opposite delta delay | 250.19 ps | 250.19 ps | -0.01 ps | 12.51 ps | yes |
| worst fall opposite skew | 63.47 ps | 63.47 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 409.24 mV | 409.24 mV | -0.01 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 205.75 ps | 205.75 ps | -0.00 ps | 10.29 ps | yes |
| worst glitch_low peak | 409.24 mV | 409.24 mV | -0.01 mV | 15.00 mV | yes |
| worst glitch_low skew | 7.83 ps | 7.83 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -488.25 mV | -488.25 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 257.22 ps | 257.23 ps | -0.00 ps | 12.86 ps | yes |
| worst glitch_high peak | -488.25 mV | -488.25 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_high skew | 13.81 ps | 13.82 ps | -0.01 ps | 2.00 ps | yes |

Wall time 315 s.
