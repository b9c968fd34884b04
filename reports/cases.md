# The case set: full net against reduced model, OpenSTA against ngspice

ngspice 45, tt, transistor-level cells; aggressor outputs held low when quiet.  Model gates: times 5% or 2 ps, glitch peak 15 mV.  OpenSTA (dmp_ceff_two_pole, coupling grounded): 10% or 4 ps.  Figures in SI: cases.json.  At skew 0 every aggressor's driver-pin 50% crossing is on the quiet victim driver pin's; where the receiver pin crosses its 50% threshold more than once there, delay and slew are taken to its last crossing (the search below counts such points as functional failures).  Error histograms over every case and scenario: cases_errors.png.

| case | victim driver -> receiver | aggressor drivers | layer, run | coupling | q, n | quiet delay rise/fall | worst model error at skew 0: delay, wire, slew, delta (ps), glitch peak (mV), width (ps) | OpenSTA wire delay error rise/fall | worst glitch low/high vs input threshold (skew 0) | receiver crosses 50% more than once at skew 0 |
|---|---|---|---|---|---|---|---|---|---|---|
| spine_rc | dfrbp_1 Q -> dfrbp_1 CLK | buf_8 X, inv_4 Y | Metal3, 430 um | 76% | 2, 12 | 574.3 / 481.4 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | -2.6% / -2.1% | +652 mV **crosses** (+652) / -739 mV **crosses** (-738) | - |
| q1_gaten_m2_50 | dfrbp_1 Q -> dllrq_1 GATE_N | inv_4 Y, buf_8 X | Metal2, 87 um | 45% | 2, 12 | 263.5 / 235.6 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | +0.8% / +2.2% | +163 mV below (+160) / -234 mV below (-230) | - |
| q1_scd_m3_1000_3agg | dfrbp_1 Q -> sdfbbp_1 SCD | buf_8 X, inv_4 Y, buf_8 X | Metal3, 1024 um | 56% | 2, 16 | 685.9 / 572.3 ps | 0.01, 0.02, 0.00, 0.01, 0.01, 0.01 | -2.4% / -1.6% | +493 mV below (+484) / -556 mV below (-542) | - |
| q1_gate_m2_300_low | dfrbp_1 Q -> slgcp_1 GATE | inv_4 Y, buf_8 X | Metal2, 313 um | 10% | 2, 12 | 300.2 / 264.9 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | +0.1% / +1.7% | +54 mV below (+52) / -70 mV below (-68) | - |
| q1_rstb_m3_250 | dfrbp_1 Q -> dfrbp_1 RESET_B | buf_8 X, inv_4 Y | Metal3, 276 um | 68% | 2, 12 | 403.0 / 346.8 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | +2.4% / +2.2% | +514 mV below (+514) / -597 mV below (-595) | - |
| q1_clk_m2_1000 | dfrbp_1 Q -> dfrbp_1 CLK | inv_4 Y, buf_8 X | Metal2, 1039 um | 54% | 2, 12 | 717.8 / 597.0 ps | 0.01, 0.02, 0.00, 0.01, 0.01, 0.02 | -2.8% / -2.2% | +412 mV below (+411) / -488 mV below (-487) | - |
| q1_gaten_m3_600_3agg | dfrbp_1 Q -> dllrq_1 GATE_N | inv_4 Y, buf_8 X, inv_4 Y | Metal3, 634 um | 55% | 2, 16 | 502.5 / 425.9 ps | 0.00, 0.00, 0.02, 0.00, 0.01, 0.00 | -2.2% / -1.4% | +409 mV below (+406) / -488 mV below (-486) | - |
| q1_scd_m2_150 | dfrbp_1 Q -> sdfbbp_1 SCD | buf_8 X, inv_4 Y | Metal2, 155 um | 45% | 2, 12 | 287.3 / 254.5 ps | 0.01, 0.00, 0.01, 0.01, 0.00, 0.00 | +1.4% / +2.1% | +234 mV below (+233) / -309 mV below (-309) | - |
| q2_gaten_m3_600_3agg | dfrbp_2 Q -> dllrq_1 GATE_N | inv_4 Y, buf_8 X, inv_4 Y | Metal3, 628 um | 67% | 2, 16 | 461.1 / 390.8 ps | 0.00, 0.00, 0.00, 0.00, 0.01, 0.00 | -3.0% / -2.1% | +483 mV below (+481) / -588 mV below (-587) | - |
| q2_scd_m2_80 | dfrbp_2 Q -> sdfbbp_1 SCD | inv_4 Y, buf_8 X | Metal2, 114 um | 70% | 2, 12 | 310.7 / 270.1 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | +1.1% / +1.9% | +288 mV below (+285) / -415 mV below (-410) | - |
| q2_gate_m3_1200 | dfrbp_2 Q -> slgcp_1 GATE | buf_8 X, inv_4 Y | Metal3, 1233 um | 56% | 2, 12 | 555.9 / 466.8 ps | 0.02, 0.05, 0.01, 0.02, 0.03, 0.03 | -3.9% / -2.6% | +355 mV below (+355) / -446 mV below (-446) | - |
| q2_clk_m2_300_3agg | dfrbp_2 Q -> dfrbp_1 CLK | buf_8 X, inv_4 Y, inv_4 Y | Metal2, 339 um | 51% | 2, 16 | 345.3 / 298.4 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | -1.4% / -0.9% | +266 mV below (+266) / -355 mV below (-355) | - |
| q2_rstb_m3_200_low | dfrbp_2 Q -> dfrbp_1 RESET_B | buf_8 X, inv_4 Y | Metal3, 208 um | 8% | 2, 12 | 292.1 / 255.2 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | +19.0% / +9.8% | +22 mV below (+22) / -33 mV below (-33) | - |
| q2_clk_m3_400_3agg | dfrbp_2 Q -> dfrbp_1 CLK | inv_4 Y, buf_8 X, buf_8 X | Metal3, 442 um | 68% | 2, 16 | 402.8 / 343.5 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | -3.2% / -1.9% | +387 mV below (+385) / -523 mV below (-503) | - |
| q2_rstb_m2_1000 | dfrbp_2 Q -> dfrbp_1 RESET_B | inv_4 Y, buf_8 X | Metal2, 1029 um | 49% | 2, 12 | 493.3 / 417.3 ps | 0.01, 0.01, 0.00, 0.01, 0.01, 0.02 | -1.2% / -0.8% | +270 mV below (+269) / -352 mV below (-349) | - |
| q2_gate_m2_60 | dfrbp_2 Q -> slgcp_1 GATE | buf_8 X, inv_4 Y | Metal2, 91 um | 63% | 2, 12 | 296.0 / 257.9 ps | 0.00, 0.00, 0.00, 0.00, 0.01, 0.00 | +1.7% / +2.4% | +220 mV below (+219) / -314 mV below (-314) | - |

## Worst-case aggressor alignment (full net)

Skew: an aggressor's driver-pin 50% crossing minus the quiet victim driver pin's, one an aggressor.  The search (alignment.py, at most 16 runs a (case, edge, direction) and a glitch kind) takes the largest opposite-direction and the smallest same-direction stage delay (victim CLK 50% to receiver pin 50%) where the receiver pin crosses its threshold once; a point where it crosses more than once, or before the victim driver pin leaves its rail (the aggressors alone drove it across), is a functional failure, listed by its common-skew range, never a delay.  Window: from the victim driver pin leaving its rail less the aggressor glitch's decay to 10% of its peak, to the receiver pin's end of edge plus the aggressor driver pin's lead (each case's in cases.json).  Model against net: the reduced model's worst points against the full net played at the model's skews, and against the full net's own worst.

| case | edge | quiet delay | same: skew 0 / worst delta, skews, runs | opposite: skew 0 / worst delta, skews, runs | functional failures (same; opposite) | model vs net |
|---|---|---|---|---|---|---|
| spine_rc | rise | 574.3 ps | -56.0 / **-362.3** ps at (-361.5, -361.5) ps, 16 runs (17 for both edges) | +513.1 / **+557.4** ps at (+296.9, +56.9) ps, 16 runs (17 for both edges) | -909..-363 ps (aggressors alone drive the receiver pin across 0.60 V; receiver pin crosses its 0.60 V threshold 3 times); +71..+369 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.01 of bound) |
| spine_rc | fall | 481.4 ps | -52.7 / **-290.4** ps at (-286.0, -286.0) ps, 16 runs (17 for both edges) | +408.0 / **+434.9** ps at (+229.0, +60.7) ps, 16 runs (17 for both edges) | -1068..-287 ps (aggressors alone drive the receiver pin across 0.60 V; receiver pin crosses its 0.60 V threshold 3 times); +69..+277 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.01 of bound) |
| q1_gaten_m2_50 | rise | 263.5 ps | -11.7 / **-31.6** ps at (-59.4, -59.4) ps, 10 runs (11 for both edges) | +37.3 / **+38.1** ps at (+11.6, +11.6) ps, 13 runs (13 for both edges) | none; none | ok (0.00 of bound) |
| q1_gaten_m2_50 | fall | 235.6 ps | -10.2 / **-27.1** ps at (-50.4, -50.4) ps, 11 runs (11 for both edges) | +27.3 / **+27.7** ps at (-10.5, -10.5) ps, 10 runs (13 for both edges) | none; none | ok (0.00 of bound) |
| q1_scd_m3_1000_3agg | rise | 685.9 ps | -65.9 / **-442.8** ps at (-484.0, -484.0, -459.0) ps, 16 runs (16 for both edges) | +501.8 / **+528.8** ps at (+191.0, +71.0, +71.0) ps, 16 runs (16 for both edges) | none; +81..+481 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.01 of bound) |
| q1_scd_m3_1000_3agg | fall | 572.3 ps | -62.5 / **-366.2** ps at (-397.4, -397.4, -362.1) ps, 16 runs (16 for both edges) | +398.5 / **+419.4** ps at (+201.0, +81.0, +81.0) ps, 16 runs (16 for both edges) | none; +91..+364 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.01 of bound) |
| q1_gate_m2_300_low | rise | 300.2 ps | -6.8 / **-14.2** ps at (-65.2, -43.3) ps, 14 runs (15 for both edges) | +14.7 / **+15.2** ps at (-8.1, -8.1) ps, 12 runs (13 for both edges) | none; none | ok (0.01 of bound) |
| q1_gate_m2_300_low | fall | 264.9 ps | -5.6 / **-11.5** ps at (-37.7, -37.7) ps, 14 runs (15 for both edges) | +9.9 / **+11.4** ps at (-47.1, -7.1) ps, 12 runs (13 for both edges) | none; none | ok (0.01 of bound) |
| q1_rstb_m3_250 | rise | 403.0 ps | -30.6 / **-192.3** ps at (-205.9, -205.9) ps, 14 runs (16 for both edges) | +234.4 / **+254.3** ps at (+103.0, +33.0) ps, 16 runs (16 for both edges) | -218..-207 ps (aggressors alone drive the receiver pin across 0.60 V); +41..+198 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q1_rstb_m3_250 | fall | 346.8 ps | -29.0 / **-156.9** ps at (-167.3, -167.3) ps, 15 runs (16 for both edges) | +186.2 / **+192.0** ps at (+37.5, +37.5) ps, 15 runs (16 for both edges) | -198..-168 ps (aggressors alone drive the receiver pin across 0.60 V); +39..+150 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q1_clk_m2_1000 | rise | 717.8 ps | -79.5 / **-437.1** ps at (-512.9, -512.9) ps, 13 runs (16 for both edges) | +522.8 / **+566.0** ps at (+93.0, +293.0) ps, 16 runs (16 for both edges) | none; +105..+541 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.02 of bound) |
| q1_clk_m2_1000 | fall | 597.0 ps | -71.9 / **-360.9** ps at (-429.3, -429.3) ps, 16 runs (16 for both edges) | +413.0 / **+440.3** ps at (+109.7, +229.7) ps, 16 runs (16 for both edges) | none; +118..+206 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.02 of bound) |
| q1_gaten_m3_600_3agg | rise | 502.5 ps | -51.7 / **-257.5** ps at (-305.6, -305.6, -305.6) ps, 14 runs (14 for both edges) | +299.3 / **+315.0** ps at (+66.5, +106.5, +66.5) ps, 16 runs (16 for both edges) | none; +70..+305 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q1_gaten_m3_600_3agg | fall | 425.9 ps | -45.6 / **-213.5** ps at (-253.7, -253.7, -253.7) ps, 14 runs (14 for both edges) | +236.7 / **+250.2** ps at (+63.5, +183.5, +63.5) ps, 16 runs (16 for both edges) | none; +73..+103 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q1_scd_m2_150 | rise | 287.3 ps | -14.7 / **-54.0** ps at (-81.5, -81.5) ps, 13 runs (13 for both edges) | +60.1 / **+64.9** ps at (+24.8, +24.8) ps, 14 runs (14 for both edges) | none; +26..+34 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q1_scd_m2_150 | fall | 254.5 ps | -13.2 / **-45.0** ps at (-68.4, -68.4) ps, 12 runs (13 for both edges) | +46.9 / **+47.6** ps at (+13.2, +13.2) ps, 13 runs (14 for both edges) | none; +26 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q2_gaten_m3_600_3agg | rise | 461.1 ps | -57.5 / **-213.3** ps at (-228.4, -228.4, -228.4) ps, 16 runs (16 for both edges) | +250.2 / **+282.1** ps at (+66.3, +240.7, +66.3) ps, 15 runs (16 for both edges) | -232..-230 ps (aggressors alone drive the receiver pin across 0.60 V); +77..+241 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q2_gaten_m3_600_3agg | fall | 390.8 ps | -51.9 / **-175.0** ps at (-171.5, -171.5, -171.5) ps, 16 runs (16 for both edges) | +197.5 / **+217.4** ps at (+60.2, +189.0, +60.2) ps, 16 runs (16 for both edges) | -198..-174 ps (aggressors alone drive the receiver pin across 0.60 V); +70..+189 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q2_scd_m2_80 | rise | 310.7 ps | -19.5 / **-60.2** ps at (-80.7, -80.7) ps, 14 runs (14 for both edges) | +64.2 / **+70.2** ps at (+24.2, +24.2) ps, 13 runs (15 for both edges) | none; +26..+30 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q2_scd_m2_80 | fall | 270.1 ps | -17.7 / **-56.5** ps at (-74.1, -74.1) ps, 11 runs (14 for both edges) | +49.4 / **+50.1** ps at (+12.1, +12.1) ps, 14 runs (15 for both edges) | none; +24 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q2_gate_m3_1200 | rise | 555.9 ps | -80.4 / **-240.9** ps at (-292.4, -292.4) ps, 14 runs (16 for both edges) | +310.3 / **+351.7** ps at (+217.6, +97.6) ps, 16 runs (16 for both edges) | none; +106..+383 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.01 of bound) |
| q2_gate_m3_1200 | fall | 466.8 ps | -71.9 / **-202.6** ps at (-254.5, -254.5) ps, 16 runs (16 for both edges) | +240.6 / **+250.8** ps at (+107.3, +107.3) ps, 16 runs (16 for both edges) | none; +113..+154 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.01 of bound) |
| q2_clk_m2_300_3agg | rise | 345.3 ps | -22.2 / **-69.8** ps at (-99.2, -99.2, -99.2) ps, 13 runs (14 for both edges) | +78.9 / **+86.1** ps at (+34.5, +34.5, +34.5) ps, 15 runs (16 for both edges) | none; +36..+42 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q2_clk_m2_300_3agg | fall | 298.4 ps | -19.9 / **-60.2** ps at (-87.9, -87.9, -87.9) ps, 14 runs (14 for both edges) | +61.8 / **+63.1** ps at (+22.4, +22.4, +22.4) ps, 16 runs (16 for both edges) | none; none | ok (0.00 of bound) |
| q2_rstb_m3_200_low | rise | 292.1 ps | -2.1 / **-3.5** ps at (-23.9, -23.9) ps, 12 runs (12 for both edges) | +2.7 / **+3.7** ps at (-18.2, -18.2) ps, 13 runs (13 for both edges) | none; none | ok (0.00 of bound) |
| q2_rstb_m3_200_low | fall | 255.2 ps | -1.8 / **-3.1** ps at (-19.6, -19.6) ps, 12 runs (12 for both edges) | +2.1 / **+2.9** ps at (-19.6, -19.6) ps, 12 runs (13 for both edges) | none; none | ok (0.00 of bound) |
| q2_clk_m3_400_3agg | rise | 402.8 ps | -46.8 / **-142.4** ps at (-171.4, -171.4, -171.4) ps, 16 runs (16 for both edges) | +185.5 / **+197.5** ps at (+40.9, +40.9, +80.9) ps, 16 runs (16 for both edges) | none; +46..+184 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.01 of bound) |
| q2_clk_m3_400_3agg | fall | 343.5 ps | -40.3 / **-127.9** ps at (-145.7, -145.7, -145.7) ps, 16 runs (16 for both edges) | +140.4 / **+151.8** ps at (+34.7, +74.7, +144.2) ps, 16 runs (16 for both edges) | -151..-147 ps (aggressors alone drive the receiver pin across 0.60 V); +46..+69 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.01 of bound) |
| q2_rstb_m2_1000 | rise | 493.3 ps | -62.3 / **-164.3** ps at (-226.7, -226.7) ps, 13 runs (13 for both edges) | +211.2 / **+235.9** ps at (+82.8, +172.8) ps, 16 runs (16 for both edges) | none; +97..+110 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q2_rstb_m2_1000 | fall | 417.3 ps | -53.6 / **-137.6** ps at (-193.3, -193.3) ps, 13 runs (13 for both edges) | +156.5 / **+159.1** ps at (+0.0, +75.2) ps, 16 runs (16 for both edges) | none; none | ok (0.00 of bound) |
| q2_gate_m2_60 | rise | 296.0 ps | -12.4 / **-38.7** ps at (-58.0, -58.0) ps, 11 runs (11 for both edges) | +38.9 / **+42.2** ps at (+19.0, +19.0) ps, 12 runs (14 for both edges) | none; +20..+22 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q2_gate_m2_60 | fall | 257.9 ps | -11.6 / **-34.8** ps at (-53.3, -53.3) ps, 11 runs (11 for both edges) | +30.4 / **+30.4** ps at (+0.0, +0.0) ps, 14 runs (14 for both edges) | none; none | ok (0.00 of bound) |

| case | glitch | skew 0 peak | worst peak, width, relative skews, runs | vs input threshold | what the receiver pin does |
|---|---|---|---|---|---|
| spine_rc | glitch_low | +651.8 mV | **+651.8 mV**, 277 ps, (+0.0, +0.0) ps, 10 | **functional glitch**, crosses 600 mV | clock: a false rising clock edge: the flop captures D |
| spine_rc | glitch_high | -738.5 mV | **-738.6 mV**, 344 ps, (+0.0, +1.4) ps, 12 | **functional glitch**, crosses 600 mV | clock: a falling then rising clock edge: the flop captures D on the return |
| q1_gaten_m2_50 | glitch_low | +160.1 mV | **+163.0 mV**, 47 ps, (+0.0, +5.8) ps, 9 | below 600 mV | gate_n |
| q1_gaten_m2_50 | glitch_high | -229.5 mV | **-234.1 mV**, 55 ps, (+0.0, +6.0) ps, 9 | below 600 mV | gate_n |
| q1_scd_m3_1000_3agg | glitch_low | +484.3 mV | **+493.1 mV**, 311 ps, (+0.0, +0.0, +38.6) ps, 16 | below 600 mV | scan_in |
| q1_scd_m3_1000_3agg | glitch_high | -542.1 mV | **-555.5 mV**, 392 ps, (+0.0, +0.0, +45.2) ps, 16 | below 600 mV | scan_in |
| q1_gate_m2_300_low | glitch_low | +52.5 mV | **+53.8 mV**, 53 ps, (+0.0, +6.3) ps, 10 | below 600 mV | clock_gate_enable |
| q1_gate_m2_300_low | glitch_high | -68.3 mV | **-69.6 mV**, 67 ps, (+0.0, +4.2) ps, 9 | below 600 mV | clock_gate_enable |
| q1_rstb_m3_250 | glitch_low | +513.7 mV | **+514.4 mV**, 141 ps, (+0.0, +4.3) ps, 11 | below 600 mV | reset_n |
| q1_rstb_m3_250 | glitch_high | -595.5 mV | **-596.7 mV**, 176 ps, (+0.0, +4.5) ps, 11 | below 600 mV | reset_n |
| q1_clk_m2_1000 | glitch_low | +411.3 mV | **+411.9 mV**, 379 ps, (+0.0, +12.5) ps, 10 | below 600 mV | clock |
| q1_clk_m2_1000 | glitch_high | -486.7 mV | **-488.0 mV**, 461 ps, (+0.0, +22.1) ps, 12 | below 600 mV | clock |
| q1_gaten_m3_600_3agg | glitch_low | +406.1 mV | **+409.2 mV**, 206 ps, (+0.0, +7.8, +0.0) ps, 16 | below 600 mV | gate_n |
| q1_gaten_m3_600_3agg | glitch_high | -485.9 mV | **-488.2 mV**, 257 ps, (+0.0, +0.0, +13.8) ps, 16 | below 600 mV | gate_n |
| q1_scd_m2_150 | glitch_low | +232.6 mV | **+233.6 mV**, 60 ps, (+0.0, -3.7) ps, 10 | below 600 mV | scan_in |
| q1_scd_m2_150 | glitch_high | -308.9 mV | **-309.2 mV**, 72 ps, (+0.0, -1.3) ps, 9 | below 600 mV | scan_in |
| q2_gaten_m3_600_3agg | glitch_low | +480.8 mV | **+483.1 mV**, 167 ps, (+0.0, +10.5, +0.0) ps, 16 | below 600 mV | gate_n |
| q2_gaten_m3_600_3agg | glitch_high | -587.5 mV | **-588.5 mV**, 202 ps, (+0.0, +2.2, +0.0) ps, 16 | below 600 mV | gate_n |
| q2_scd_m2_80 | glitch_low | +284.8 mV | **+288.2 mV**, 55 ps, (+0.0, +6.8) ps, 10 | below 600 mV | scan_in |
| q2_scd_m2_80 | glitch_high | -409.9 mV | **-414.6 mV**, 64 ps, (+0.0, +4.8) ps, 11 | below 600 mV | scan_in |
| q2_gate_m3_1200 | glitch_low | +354.6 mV | **+354.7 mV**, 292 ps, (+0.0, -5.7) ps, 9 | below 600 mV | clock_gate_enable |
| q2_gate_m3_1200 | glitch_high | -445.7 mV | **-446.2 mV**, 333 ps, (+0.0, -12.9) ps, 10 | below 600 mV | clock_gate_enable |
| q2_clk_m2_300_3agg | glitch_low | +266.1 mV | **+266.1 mV**, 80 ps, (+0.0, +0.0, +0.0) ps, 16 | below 600 mV | clock |
| q2_clk_m2_300_3agg | glitch_high | -355.2 mV | **-355.2 mV**, 91 ps, (+0.0, +0.0, +0.0) ps, 16 | below 600 mV | clock |
| q2_rstb_m3_200_low | glitch_low | +22.2 mV | **+22.5 mV**, 35 ps, (+0.0, -3.4) ps, 8 | below 600 mV | reset_n |
| q2_rstb_m3_200_low | glitch_high | -32.5 mV | **-32.8 mV**, 38 ps, (+0.0, -3.0) ps, 8 | below 600 mV | reset_n |
| q2_clk_m3_400_3agg | glitch_low | +384.7 mV | **+387.3 mV**, 134 ps, (+0.0, +0.0, +12.2) ps, 16 | below 600 mV | clock |
| q2_clk_m3_400_3agg | glitch_high | -502.5 mV | **-522.5 mV**, 154 ps, (+0.0, +21.1, +21.9) ps, 16 | below 600 mV | clock |
| q2_rstb_m2_1000 | glitch_low | +269.3 mV | **+270.1 mV**, 240 ps, (+0.0, +14.7) ps, 12 | below 600 mV | reset_n |
| q2_rstb_m2_1000 | glitch_high | -349.4 mV | **-352.0 mV**, 269 ps, (+0.0, +23.0) ps, 11 | below 600 mV | reset_n |
| q2_gate_m2_60 | glitch_low | +219.4 mV | **+219.8 mV**, 44 ps, (+0.0, -1.9) ps, 9 | below 600 mV | clock_gate_enable |
| q2_gate_m2_60 | glitch_high | -314.0 mV | **-314.3 mV**, 50 ps, (+0.0, -1.6) ps, 9 | below 600 mV | clock_gate_enable |
