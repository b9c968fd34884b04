# The case set: full net against reduced model, OpenSTA against ngspice

ngspice 45, tt, transistor-level cells; aggressor outputs held low when quiet.  Model gates: times 5% or 2 ps, glitch peak 15 mV.  OpenSTA (dmp_ceff_two_pole, coupling grounded): 10% or 4 ps.  Figures in SI: cases.json.  At skew 0 every aggressor's driver-pin 50% crossing is on the quiet victim driver pin's; where the receiver pin crosses its 50% threshold more than once there, delay and slew are taken to its last crossing (the search below counts such points as functional failures).  Error histograms over every case and scenario: cases_errors.png.

| case | victim driver -> receiver | aggressor drivers | layer, run | coupling | q, n | quiet delay rise/fall | worst model error at skew 0: delay, wire, slew, delta (ps), glitch peak (mV), width (ps) | OpenSTA wire delay error rise/fall | worst glitch low/high vs input threshold (skew 0) | receiver crosses 50% more than once at skew 0 |
|---|---|---|---|---|---|---|---|---|---|---|
| spine_rc | dfrbp_1 Q -> dfrbp_1 CLK | buf_8 X, inv_4 Y | Metal3, 430 um | 76% | 2, 12 | 574.3 / 481.4 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | -2.6% / -2.1% | +652 mV **crosses** (+652) / -739 mV **crosses** (-738) | - |
| q1_gaten_m2_50 | dfrbp_1 Q -> dllrq_1 GATE_N | inv_4 Y, buf_8 X | Metal2, 87 um | 45% | 2, 12 | 263.5 / 235.6 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | +0.8% / +2.3% | +163 mV below (+160) / -234 mV below (-230) | - |
| q1_scd_m3_1000_3agg | dfrbp_1 Q -> sdfbbp_1 SCD | buf_8 X, inv_4 Y, buf_8 X | Metal3, 1024 um | 56% | 2, 16 | 685.9 / 572.3 ps | 0.01, 0.02, 0.00, 0.01, 0.01, 0.01 | -2.4% / -1.6% | +493 mV below (+484) / -556 mV below (-542) | - |
| q1_gate_m2_300_low | dfrbp_1 Q -> slgcp_1 GATE | inv_4 Y, buf_8 X | Metal2, 313 um | 10% | 2, 12 | 300.2 / 264.9 ps | 0.00, 0.00, 0.00, 0.00, 0.01, 0.01 | +0.1% / +1.7% | +54 mV below (+52) / -70 mV below (-68) | - |
| q1_rstb_m3_250 | dfrbp_1 Q -> dfrbp_1 RESET_B | buf_8 X, inv_4 Y | Metal3, 276 um | 68% | 2, 12 | 403.0 / 346.8 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | +2.4% / +2.2% | +514 mV below (+514) / -597 mV below (-595) | - |
| q1_clk_m2_1000 | dfrbp_1 Q -> dfrbp_1 CLK | inv_4 Y, buf_8 X | Metal2, 1039 um | 54% | 2, 12 | 717.8 / 597.0 ps | 0.01, 0.02, 0.00, 0.01, 0.01, 0.02 | -2.8% / -2.2% | +412 mV below (+411) / -488 mV below (-487) | - |
| q1_gaten_m3_600_3agg | dfrbp_1 Q -> dllrq_1 GATE_N | inv_4 Y, buf_8 X, inv_4 Y | Metal3, 634 um | 55% | 2, 16 | 502.5 / 425.9 ps | 0.00, 0.00, 0.00, 0.00, 0.01, 0.00 | -2.2% / -1.4% | +409 mV below (+406) / -488 mV below (-486) | - |
| q1_scd_m2_150 | dfrbp_1 Q -> sdfbbp_1 SCD | buf_8 X, inv_4 Y | Metal2, 155 um | 45% | 2, 12 | 287.3 / 254.5 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | +1.4% / +2.1% | +234 mV below (+233) / -309 mV below (-309) | - |
| q2_gaten_m3_600_3agg | dfrbp_2 Q -> dllrq_1 GATE_N | inv_4 Y, buf_8 X, inv_4 Y | Metal3, 628 um | 67% | 2, 16 | 461.1 / 390.8 ps | 0.00, 0.00, 0.00, 0.00, 0.01, 0.00 | -3.0% / -2.1% | +483 mV below (+481) / -588 mV below (-587) | - |
| q2_scd_m2_80 | dfrbp_2 Q -> sdfbbp_1 SCD | inv_4 Y, buf_8 X | Metal2, 114 um | 70% | 2, 12 | 310.7 / 270.2 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | +1.1% / +1.9% | +288 mV below (+285) / -415 mV below (-410) | - |
| q2_gate_m3_1200 | dfrbp_2 Q -> slgcp_1 GATE | buf_8 X, inv_4 Y | Metal3, 1233 um | 56% | 2, 12 | 555.9 / 466.8 ps | 0.02, 0.05, 0.01, 0.02, 0.03, 0.03 | -3.9% / -2.6% | +355 mV below (+355) / -446 mV below (-446) | - |
| q2_clk_m2_300_3agg | dfrbp_2 Q -> dfrbp_1 CLK | buf_8 X, inv_4 Y, inv_4 Y | Metal2, 339 um | 51% | 2, 16 | 345.3 / 298.5 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | -1.4% / -0.9% | +266 mV below (+266) / -355 mV below (-355) | - |
| q2_rstb_m3_200_low | dfrbp_2 Q -> dfrbp_1 RESET_B | buf_8 X, inv_4 Y | Metal3, 208 um | 8% | 2, 12 | 292.1 / 255.3 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | +18.9% / +9.8% | +22 mV below (+22) / -33 mV below (-33) | - |
| q2_clk_m3_400_3agg | dfrbp_2 Q -> dfrbp_1 CLK | inv_4 Y, buf_8 X, buf_8 X | Metal3, 442 um | 68% | 2, 16 | 402.8 / 343.5 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | -3.2% / -1.9% | +387 mV below (+385) / -522 mV below (-502) | - |
| q2_rstb_m2_1000 | dfrbp_2 Q -> dfrbp_1 RESET_B | inv_4 Y, buf_8 X | Metal2, 1029 um | 49% | 2, 12 | 493.3 / 417.3 ps | 0.01, 0.01, 0.00, 0.01, 0.01, 0.02 | -1.2% / -0.8% | +270 mV below (+269) / -352 mV below (-349) | - |
| q2_gate_m2_60 | dfrbp_2 Q -> slgcp_1 GATE | buf_8 X, inv_4 Y | Metal2, 91 um | 63% | 2, 12 | 296.0 / 258.0 ps | 0.00, 0.00, 0.00, 0.00, 0.01, 0.00 | +1.7% / +2.4% | +220 mV below (+219) / -314 mV below (-314) | - |
| q2_clk_tm2_2000_rlc | dfrbp_2 Q -> dfrbp_1 CLK | buf_8 X, inv_4 Y | TopMetal2, 2039 um | 37% | 6, 36 | 654.0 / 544.2 ps | 0.19, 0.25, 0.12, 0.19, 0.37, 0.96 | -0.2% / -9.8% | +204 mV below (+203) / -286 mV below (-279) | - |
| q1_gaten_tm1_1500_3agg_rlc | dfrbp_1 Q -> dllrq_1 GATE_N | inv_4 Y, buf_8 X, buf_8 X | TopMetal1, 1528 um | 30% | 6, 48 | 765.8 / 635.1 ps | 0.14, 0.09, 0.03, 0.14, 0.05, 0.11 | +0.4% / -0.8% | +215 mV below (+215) / -264 mV below (-259) | - |
| q2_scd_tm2_2500_rlc | dfrbp_2 Q -> sdfbbp_1 SCD | buf_8 X, inv_4 Y | TopMetal2, 2530 um | 37% | 6, 36 | 760.3 / 629.2 ps | 0.10, 0.25, 0.08, 0.11, 0.77, 1.38 | +1.7% / -13.4% | +207 mV below (+204) / -289 mV below (-285) | - |

## Worst-case aggressor alignment (full net)

Skew: an aggressor's driver-pin 50% crossing minus the quiet victim driver pin's, one an aggressor.  The search (alignment.py, at most 16 runs a (case, edge, direction) and a glitch kind) takes the largest opposite-direction and the smallest same-direction stage delay (victim CLK 50% to receiver pin 50%) where the receiver pin crosses its threshold once; a point where it crosses more than once, or before the victim driver pin leaves its rail (the aggressors alone drove it across), is a functional failure, listed by its common-skew range, never a delay.  Window: from the victim driver pin leaving its rail less the aggressor glitch's decay to 10% of its peak, to the receiver pin's end of edge plus the aggressor driver pin's lead (each case's in cases.json).  Model against net: the reduced model's worst points against the full net played at the model's skews, and against the full net's own worst.

| case | edge | quiet delay | same: skew 0 / worst delta, skews, runs | opposite: skew 0 / worst delta, skews, runs | functional failures (same; opposite) | model vs net |
|---|---|---|---|---|---|---|
| spine_rc | rise | 574.3 ps | -56.0 / **-362.3** ps at (-361.5, -361.5) ps, 16 runs (17 for both edges) | +513.1 / **+557.4** ps at (+296.9, +56.9) ps, 16 runs (17 for both edges) | -909..-363 ps (aggressors alone drive the receiver pin across 0.60 V; receiver pin crosses its 0.60 V threshold 3 times); +71..+369 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.01 of bound) |
| spine_rc | fall | 481.4 ps | -52.7 / **-290.4** ps at (-286.0, -286.0) ps, 16 runs (17 for both edges) | +408.0 / **+434.9** ps at (+229.0, +60.7) ps, 16 runs (17 for both edges) | -1068..-287 ps (aggressors alone drive the receiver pin across 0.60 V; receiver pin crosses its 0.60 V threshold 3 times); +69..+277 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.01 of bound) |
| q1_gaten_m2_50 | rise | 263.5 ps | -11.7 / **-31.6** ps at (-59.4, -59.4) ps, 10 runs (11 for both edges) | +37.3 / **+38.1** ps at (+11.6, +11.6) ps, 13 runs (13 for both edges) | none; none | ok (0.00 of bound) |
| q1_gaten_m2_50 | fall | 235.6 ps | -10.2 / **-27.1** ps at (-50.4, -50.4) ps, 11 runs (11 for both edges) | +27.3 / **+27.7** ps at (-10.4, -10.4) ps, 10 runs (13 for both edges) | none; none | ok (0.00 of bound) |
| q1_scd_m3_1000_3agg | rise | 685.9 ps | -65.9 / **-442.8** ps at (-484.0, -484.0, -459.0) ps, 16 runs (16 for both edges) | +501.8 / **+528.8** ps at (+191.0, +71.0, +71.0) ps, 16 runs (16 for both edges) | none; +81..+481 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q1_scd_m3_1000_3agg | fall | 572.3 ps | -62.5 / **-366.2** ps at (-397.4, -397.4, -362.1) ps, 16 runs (16 for both edges) | +398.5 / **+419.4** ps at (+201.0, +81.0, +81.0) ps, 16 runs (16 for both edges) | none; +91..+364 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q1_gate_m2_300_low | rise | 300.2 ps | -6.8 / **-14.2** ps at (-65.2, -43.4) ps, 14 runs (15 for both edges) | +14.7 / **+15.2** ps at (-8.2, -8.2) ps, 12 runs (13 for both edges) | none; none | ok (0.01 of bound) |
| q1_gate_m2_300_low | fall | 264.9 ps | -5.6 / **-11.5** ps at (-37.7, -37.7) ps, 14 runs (15 for both edges) | +9.9 / **+11.4** ps at (-47.1, -7.1) ps, 12 runs (13 for both edges) | none; none | ok (0.01 of bound) |
| q1_rstb_m3_250 | rise | 403.0 ps | -30.6 / **-192.3** ps at (-205.9, -205.9) ps, 14 runs (16 for both edges) | +234.4 / **+254.3** ps at (+103.0, +33.0) ps, 16 runs (16 for both edges) | -218..-207 ps (aggressors alone drive the receiver pin across 0.60 V); +41..+198 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q1_rstb_m3_250 | fall | 346.8 ps | -29.0 / **-156.9** ps at (-167.3, -167.3) ps, 15 runs (16 for both edges) | +186.2 / **+192.0** ps at (+37.5, +37.5) ps, 15 runs (16 for both edges) | -198..-168 ps (aggressors alone drive the receiver pin across 0.60 V); +39..+150 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q1_clk_m2_1000 | rise | 717.8 ps | -79.5 / **-437.1** ps at (-512.9, -512.9) ps, 13 runs (16 for both edges) | +522.8 / **+566.0** ps at (+93.0, +293.0) ps, 16 runs (16 for both edges) | none; +105..+541 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.02 of bound) |
| q1_clk_m2_1000 | fall | 597.0 ps | -71.9 / **-360.9** ps at (-429.3, -429.3) ps, 16 runs (16 for both edges) | +413.0 / **+440.3** ps at (+109.7, +229.7) ps, 16 runs (16 for both edges) | none; +118..+206 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.02 of bound) |
| q1_gaten_m3_600_3agg | rise | 502.5 ps | -51.7 / **-257.5** ps at (-305.6, -305.6, -305.6) ps, 14 runs (14 for both edges) | +299.3 / **+315.0** ps at (+66.5, +106.5, +66.5) ps, 16 runs (16 for both edges) | none; +70..+305 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.02 of bound) |
| q1_gaten_m3_600_3agg | fall | 425.9 ps | -45.7 / **-213.5** ps at (-253.7, -253.7, -253.7) ps, 14 runs (14 for both edges) | +236.7 / **+250.2** ps at (+63.5, +183.5, +63.5) ps, 16 runs (16 for both edges) | none; +73..+103 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.02 of bound) |
| q1_scd_m2_150 | rise | 287.3 ps | -14.7 / **-54.0** ps at (-83.9, -83.9) ps, 13 runs (13 for both edges) | +60.1 / **+64.9** ps at (+24.8, +24.8) ps, 14 runs (14 for both edges) | none; +26..+34 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.02 of bound) |
| q1_scd_m2_150 | fall | 254.5 ps | -13.2 / **-45.0** ps at (-68.4, -68.4) ps, 12 runs (13 for both edges) | +46.9 / **+47.6** ps at (+13.2, +13.2) ps, 13 runs (14 for both edges) | none; +26 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.02 of bound) |
| q2_gaten_m3_600_3agg | rise | 461.1 ps | -57.5 / **-213.3** ps at (-228.4, -228.4, -228.4) ps, 16 runs (16 for both edges) | +250.2 / **+282.1** ps at (+66.3, +240.7, +66.3) ps, 15 runs (16 for both edges) | -232..-230 ps (aggressors alone drive the receiver pin across 0.60 V); +77..+241 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.03 of bound) |
| q2_gaten_m3_600_3agg | fall | 390.8 ps | -51.9 / **-175.0** ps at (-171.5, -171.5, -171.5) ps, 16 runs (16 for both edges) | +197.5 / **+217.4** ps at (+60.2, +189.0, +60.2) ps, 16 runs (16 for both edges) | -198..-174 ps (aggressors alone drive the receiver pin across 0.60 V); +70..+189 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.03 of bound) |
| q2_scd_m2_80 | rise | 310.7 ps | -19.5 / **-60.2** ps at (-80.7, -80.7) ps, 14 runs (14 for both edges) | +64.2 / **+70.2** ps at (+24.2, +24.2) ps, 13 runs (15 for both edges) | none; +26..+30 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q2_scd_m2_80 | fall | 270.2 ps | -17.6 / **-56.5** ps at (-74.2, -74.2) ps, 11 runs (14 for both edges) | +49.4 / **+50.1** ps at (+12.1, +12.1) ps, 14 runs (15 for both edges) | none; +24 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q2_gate_m3_1200 | rise | 555.9 ps | -80.4 / **-240.9** ps at (-292.4, -292.4) ps, 14 runs (16 for both edges) | +310.3 / **+351.7** ps at (+217.6, +97.6) ps, 16 runs (16 for both edges) | none; +106..+383 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.01 of bound) |
| q2_gate_m3_1200 | fall | 466.8 ps | -71.9 / **-202.6** ps at (-254.5, -254.5) ps, 16 runs (16 for both edges) | +240.6 / **+250.8** ps at (+107.3, +107.3) ps, 16 runs (16 for both edges) | none; +113..+154 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.01 of bound) |
| q2_clk_m2_300_3agg | rise | 345.3 ps | -22.2 / **-69.8** ps at (-99.2, -99.2, -99.2) ps, 13 runs (14 for both edges) | +78.9 / **+86.1** ps at (+34.5, +34.5, +34.5) ps, 15 runs (16 for both edges) | none; +36..+42 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q2_clk_m2_300_3agg | fall | 298.5 ps | -19.9 / **-60.2** ps at (-87.9, -87.9, -87.9) ps, 14 runs (14 for both edges) | +61.8 / **+63.1** ps at (+22.4, +22.4, +22.4) ps, 16 runs (16 for both edges) | none; none | ok (0.00 of bound) |
| q2_rstb_m3_200_low | rise | 292.1 ps | -2.1 / **-3.5** ps at (-23.9, -23.9) ps, 12 runs (12 for both edges) | +2.7 / **+3.7** ps at (-18.3, -18.3) ps, 13 runs (13 for both edges) | none; none | ok (0.00 of bound) |
| q2_rstb_m3_200_low | fall | 255.3 ps | -1.8 / **-3.1** ps at (-19.6, -19.6) ps, 12 runs (12 for both edges) | +2.1 / **+2.9** ps at (-19.6, -19.6) ps, 12 runs (13 for both edges) | none; none | ok (0.00 of bound) |
| q2_clk_m3_400_3agg | rise | 402.8 ps | -46.8 / **-142.4** ps at (-171.4, -171.4, -171.4) ps, 16 runs (16 for both edges) | +185.5 / **+197.4** ps at (+40.9, +40.9, +80.9) ps, 16 runs (16 for both edges) | none; +46..+184 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q2_clk_m3_400_3agg | fall | 343.5 ps | -40.3 / **-127.9** ps at (-145.7, -145.7, -145.7) ps, 16 runs (16 for both edges) | +140.4 / **+151.8** ps at (+34.7, +74.7, +144.2) ps, 16 runs (16 for both edges) | -151..-147 ps (aggressors alone drive the receiver pin across 0.60 V); +46..+69 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q2_rstb_m2_1000 | rise | 493.3 ps | -62.3 / **-164.3** ps at (-226.7, -226.7) ps, 13 runs (14 for both edges) | +211.2 / **+235.9** ps at (+82.8, +172.8) ps, 16 runs (16 for both edges) | none; +97..+110 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.01 of bound) |
| q2_rstb_m2_1000 | fall | 417.3 ps | -53.6 / **-137.6** ps at (-193.3, -193.3) ps, 14 runs (14 for both edges) | +156.5 / **+159.1** ps at (+0.0, +75.2) ps, 16 runs (16 for both edges) | none; none | ok (0.01 of bound) |
| q2_gate_m2_60 | rise | 296.0 ps | -12.4 / **-38.7** ps at (-58.0, -58.0) ps, 11 runs (11 for both edges) | +38.9 / **+42.2** ps at (+19.0, +19.0) ps, 12 runs (14 for both edges) | none; +20..+22 ps (receiver pin crosses its 0.60 V threshold 3 times) | ok (0.00 of bound) |
| q2_gate_m2_60 | fall | 258.0 ps | -11.6 / **-34.8** ps at (-53.3, -53.3) ps, 11 runs (11 for both edges) | +30.4 / **+30.4** ps at (+0.0, +0.0) ps, 14 runs (14 for both edges) | none; none | ok (0.00 of bound) |
| q2_clk_tm2_2000_rlc | rise | 654.0 ps | -71.3 / **-248.5** ps at (-370.1, -370.1) ps, 15 runs (15 for both edges) | +293.0 / **+307.6** ps at (+98.5, +98.5) ps, 16 runs (16 for both edges) | none; +100..+164 ps (receiver pin crosses its 0.60 V threshold 3 times) | **MISS** |
| q2_clk_tm2_2000_rlc | fall | 544.2 ps | -58.3 / **-209.6** ps at (-339.3, -339.3) ps, 14 runs (15 for both edges) | +207.7 / **+218.8** ps at (-147.3, -107.3) ps, 16 runs (16 for both edges) | none; none | **MISS** |
| q1_gaten_tm1_1500_3agg_rlc | rise | 765.8 ps | -51.4 / **-306.6** ps at (-482.3, -482.3, -401.0) ps, 16 runs (16 for both edges) | +333.7 / **+346.8** ps at (+87.6, +127.6, +87.6) ps, 16 runs (16 for both edges) | none; +91..+200 ps (receiver pin crosses its 0.60 V threshold 3 times) | **MISS** |
| q1_gaten_tm1_1500_3agg_rlc | fall | 635.1 ps | -44.2 / **-248.7** ps at (-403.8, -283.8, -403.8) ps, 16 runs (16 for both edges) | +256.1 / **+261.2** ps at (+36.7, +36.7, +156.7) ps, 16 runs (16 for both edges) | none; none | **MISS** |
| q2_scd_tm2_2500_rlc | rise | 760.3 ps | -88.4 / **-314.3** ps at (-472.8, -472.8) ps, 15 runs (16 for both edges) | +366.6 / **+388.1** ps at (+120.2, +120.2) ps, 16 runs (16 for both edges) | none; +122..+205 ps (receiver pin crosses its 0.60 V threshold 3 times; receiver pin crosses its 0.60 V threshold 5 times) | **MISS** |
| q2_scd_tm2_2500_rlc | fall | 629.2 ps | -71.4 / **-265.6** ps at (-436.8, -436.8) ps, 16 runs (16 for both edges) | +258.6 / **+276.8** ps at (-191.6, -191.6) ps, 14 runs (16 for both edges) | -441 ps (receiver pin crosses its 0.60 V threshold 5 times); +111 ps (receiver pin crosses its 0.60 V threshold 3 times) | **MISS** |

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
| q1_rstb_m3_250 | glitch_high | -595.5 mV | **-596.6 mV**, 176 ps, (+0.0, +4.5) ps, 11 | below 600 mV | reset_n |
| q1_clk_m2_1000 | glitch_low | +411.3 mV | **+411.9 mV**, 379 ps, (+0.0, +12.5) ps, 10 | below 600 mV | clock |
| q1_clk_m2_1000 | glitch_high | -486.7 mV | **-488.0 mV**, 461 ps, (+0.0, +22.1) ps, 12 | below 600 mV | clock |
| q1_gaten_m3_600_3agg | glitch_low | +406.1 mV | **+409.2 mV**, 206 ps, (+0.0, +7.8, +0.0) ps, 16 | below 600 mV | gate_n |
| q1_gaten_m3_600_3agg | glitch_high | -485.9 mV | **-488.2 mV**, 257 ps, (+0.0, +0.0, +13.8) ps, 16 | below 600 mV | gate_n |
| q1_scd_m2_150 | glitch_low | +232.6 mV | **+233.6 mV**, 60 ps, (+0.0, -3.7) ps, 10 | below 600 mV | scan_in |
| q1_scd_m2_150 | glitch_high | -308.8 mV | **-309.2 mV**, 72 ps, (+0.0, -1.3) ps, 9 | below 600 mV | scan_in |
| q2_gaten_m3_600_3agg | glitch_low | +480.8 mV | **+483.4 mV**, 167 ps, (+0.0, +10.5, +7.2) ps, 16 | below 600 mV | gate_n |
| q2_gaten_m3_600_3agg | glitch_high | -587.4 mV | **-588.4 mV**, 202 ps, (+0.0, +2.2, +0.0) ps, 16 | below 600 mV | gate_n |
| q2_scd_m2_80 | glitch_low | +284.8 mV | **+288.2 mV**, 55 ps, (+0.0, +6.8) ps, 10 | below 600 mV | scan_in |
| q2_scd_m2_80 | glitch_high | -409.8 mV | **-414.5 mV**, 64 ps, (+0.0, +4.8) ps, 11 | below 600 mV | scan_in |
| q2_gate_m3_1200 | glitch_low | +354.6 mV | **+354.7 mV**, 292 ps, (+0.0, -5.7) ps, 9 | below 600 mV | clock_gate_enable |
| q2_gate_m3_1200 | glitch_high | -445.7 mV | **-446.2 mV**, 333 ps, (+0.0, -12.9) ps, 10 | below 600 mV | clock_gate_enable |
| q2_clk_m2_300_3agg | glitch_low | +266.1 mV | **+266.1 mV**, 80 ps, (+0.0, +0.0, +0.0) ps, 16 | below 600 mV | clock |
| q2_clk_m2_300_3agg | glitch_high | -355.1 mV | **-355.1 mV**, 91 ps, (+0.0, +0.0, +0.0) ps, 16 | below 600 mV | clock |
| q2_rstb_m3_200_low | glitch_low | +22.2 mV | **+22.5 mV**, 35 ps, (+0.0, -3.4) ps, 8 | below 600 mV | reset_n |
| q2_rstb_m3_200_low | glitch_high | -32.5 mV | **-32.8 mV**, 38 ps, (+0.0, -3.0) ps, 8 | below 600 mV | reset_n |
| q2_clk_m3_400_3agg | glitch_low | +384.7 mV | **+387.3 mV**, 134 ps, (+0.0, +0.0, +12.3) ps, 16 | below 600 mV | clock |
| q2_clk_m3_400_3agg | glitch_high | -502.5 mV | **-522.5 mV**, 154 ps, (+0.0, +21.1, +21.9) ps, 16 | below 600 mV | clock |
| q2_rstb_m2_1000 | glitch_low | +269.3 mV | **+270.1 mV**, 240 ps, (+0.0, +14.7) ps, 11 | below 600 mV | reset_n |
| q2_rstb_m2_1000 | glitch_high | -349.4 mV | **-352.0 mV**, 269 ps, (+0.0, +23.0) ps, 11 | below 600 mV | reset_n |
| q2_gate_m2_60 | glitch_low | +219.4 mV | **+219.8 mV**, 44 ps, (+0.0, -1.9) ps, 9 | below 600 mV | clock_gate_enable |
| q2_gate_m2_60 | glitch_high | -314.0 mV | **-314.3 mV**, 50 ps, (+0.0, -1.6) ps, 9 | below 600 mV | clock_gate_enable |
| q2_clk_tm2_2000_rlc | glitch_low | +202.9 mV | **+203.9 mV**, 307 ps, (+0.0, +8.2) ps, 11 | below 600 mV | clock |
| q2_clk_tm2_2000_rlc | glitch_high | -279.3 mV | **-285.9 mV**, 367 ps, (+0.0, -52.0) ps, 11 | below 600 mV | clock |
| q1_gaten_tm1_1500_3agg_rlc | glitch_low | +215.0 mV | **+215.0 mV**, 322 ps, (+0.0, +0.0, +0.0) ps, 16 | below 600 mV | gate_n |
| q1_gaten_tm1_1500_3agg_rlc | glitch_high | -259.4 mV | **-264.3 mV**, 406 ps, (+0.0, +18.9, +15.4) ps, 16 | below 600 mV | gate_n |
| q2_scd_tm2_2500_rlc | glitch_low | +204.0 mV | **+206.7 mV**, 410 ps, (+0.0, -29.0) ps, 11 | below 600 mV | scan_in |
| q2_scd_tm2_2500_rlc | glitch_high | -285.1 mV | **-289.2 mV**, 466 ps, (+0.0, -59.7) ps, 13 | below 600 mV | scan_in |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| spine_rc | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 129.68 | 581.79 | 555.42 | -4.53 |
| spine_rc | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 129.68 | 497.61 | 462.62 | -7.03 |
| spine_rc | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 84.70 | 128.07 | 97.58 | -23.81 |
| spine_rc | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 84.70 | 131.33 | 103.03 | -21.55 |
| spine_rc | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 77.72 | 111.68 | 84.84 | -24.03 |
| spine_rc | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 77.72 | 104.28 | 80.12 | -23.17 |
| q1_gaten_m2_50 | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 16.64 | 270.03 | 261.83 | -3.04 |
| q1_gaten_m2_50 | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 16.64 | 247.14 | 234.03 | -5.31 |
| q1_gaten_m2_50 | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 17.43 | 48.57 | 54.41 | +12.04 |
| q1_gaten_m2_50 | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 17.43 | 47.74 | 51.81 | +8.54 |
| q1_gaten_m2_50 | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 10.03 | 98.35 | 84.10 | -14.49 |
| q1_gaten_m2_50 | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 10.03 | 104.52 | 90.64 | -13.29 |
| q1_scd_m3_1000_3agg | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 164.81 | 679.32 | 639.75 | -5.82 |
| q1_scd_m3_1000_3agg | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 164.81 | 575.23 | 526.56 | -8.46 |
| q1_scd_m3_1000_3agg | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 126.03 | 144.52 | 103.25 | -28.56 |
| q1_scd_m3_1000_3agg | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 126.03 | 146.17 | 108.05 | -26.08 |
| q1_scd_m3_1000_3agg | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 59.51 | 92.61 | 83.42 | -9.92 |
| q1_scd_m3_1000_3agg | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 59.51 | 87.20 | 77.41 | -11.22 |
| q1_scd_m3_1000_3agg | agg3 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 60.05 | 118.26 | 97.65 | -17.43 |
| q1_scd_m3_1000_3agg | agg3 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 60.05 | 122.49 | 103.50 | -15.50 |
| q1_gate_m2_300_low | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 29.34 | 304.21 | 295.91 | -2.73 |
| q1_gate_m2_300_low | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 29.34 | 275.85 | 260.73 | -5.48 |
| q1_gate_m2_300_low | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 8.98 | 39.72 | 44.01 | +10.79 |
| q1_gate_m2_300_low | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 8.98 | 39.81 | 42.89 | +7.73 |
| q1_gate_m2_300_low | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 8.51 | 97.75 | 83.60 | -14.47 |
| q1_gate_m2_300_low | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 8.51 | 103.98 | 90.06 | -13.39 |
| q1_rstb_m3_250 | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 68.74 | 413.18 | 395.20 | -4.35 |
| q1_rstb_m3_250 | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 68.74 | 363.01 | 339.18 | -6.56 |
| q1_rstb_m3_250 | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 56.40 | 116.81 | 94.86 | -18.79 |
| q1_rstb_m3_250 | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 56.40 | 121.18 | 101.47 | -16.26 |
| q1_rstb_m3_250 | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 32.72 | 64.58 | 68.21 | +5.63 |
| q1_rstb_m3_250 | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 32.72 | 62.08 | 64.14 | +3.31 |
| q1_clk_m2_1000 | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 176.31 | 711.27 | 663.74 | -6.68 |
| q1_clk_m2_1000 | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 176.31 | 600.66 | 543.24 | -9.56 |
| q1_clk_m2_1000 | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 131.43 | 155.77 | 106.77 | -31.46 |
| q1_clk_m2_1000 | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 131.43 | 142.32 | 93.16 | -34.54 |
| q1_clk_m2_1000 | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 128.32 | 145.43 | 104.41 | -28.21 |
| q1_clk_m2_1000 | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 128.32 | 146.99 | 108.69 | -26.06 |
| q1_gaten_m3_600_3agg | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 101.37 | 503.29 | 482.76 | -4.08 |
| q1_gaten_m3_600_3agg | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 101.37 | 435.07 | 406.36 | -6.60 |
| q1_gaten_m3_600_3agg | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 77.72 | 111.67 | 86.94 | -22.15 |
| q1_gaten_m3_600_3agg | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 77.72 | 104.28 | 80.08 | -23.20 |
| q1_gaten_m3_600_3agg | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 30.81 | 106.62 | 91.24 | -14.43 |
| q1_gaten_m3_600_3agg | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 30.81 | 111.99 | 97.53 | -12.91 |
| q1_gaten_m3_600_3agg | agg3 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 44.10 | 76.48 | 73.35 | -4.09 |
| q1_gaten_m3_600_3agg | agg3 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 44.10 | 72.75 | 68.56 | -5.75 |
| q1_scd_m2_150 | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 25.66 | 294.02 | 284.59 | -3.21 |
| q1_scd_m2_150 | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 25.66 | 267.68 | 251.82 | -5.92 |
| q1_scd_m2_150 | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 25.14 | 104.37 | 89.90 | -13.86 |
| q1_scd_m2_150 | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 25.14 | 109.95 | 96.50 | -12.23 |
| q1_scd_m2_150 | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 13.36 | 44.30 | 49.65 | +12.06 |
| q1_scd_m2_150 | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 13.36 | 43.92 | 47.66 | +8.52 |
| q2_gaten_m3_600_3agg | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 138.78 | 462.92 | 434.14 | -6.22 |
| q2_gaten_m3_600_3agg | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 138.78 | 402.58 | 364.17 | -9.54 |
| q2_gaten_m3_600_3agg | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 78.35 | 112.33 | 86.58 | -22.92 |
| q2_gaten_m3_600_3agg | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 78.35 | 104.86 | 80.07 | -23.65 |
| q2_gaten_m3_600_3agg | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 44.60 | 112.11 | 93.13 | -16.93 |
| q2_gaten_m3_600_3agg | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 44.60 | 116.94 | 99.21 | -15.16 |
| q2_gaten_m3_600_3agg | agg3 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 63.65 | 96.95 | 80.32 | -17.16 |
| q2_gaten_m3_600_3agg | agg3 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 63.65 | 91.09 | 74.85 | -17.83 |
| q2_scd_m2_80 | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 35.34 | 323.11 | 307.38 | -4.87 |
| q2_scd_m2_80 | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 35.34 | 287.47 | 266.88 | -7.16 |
| q2_scd_m2_80 | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 28.38 | 60.03 | 63.91 | +6.46 |
| q2_scd_m2_80 | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 28.38 | 58.01 | 60.22 | +3.81 |
| q2_scd_m2_80 | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 23.19 | 103.59 | 88.19 | -14.87 |
| q2_scd_m2_80 | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 23.19 | 109.25 | 95.16 | -12.90 |
| q2_gate_m3_1200 | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 198.44 | 545.96 | 489.82 | -10.28 |
| q2_gate_m3_1200 | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 198.44 | 468.77 | 401.78 | -14.29 |
| q2_gate_m3_1200 | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 147.23 | 152.96 | 105.88 | -30.78 |
| q2_gate_m3_1200 | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 147.23 | 153.78 | 109.84 | -28.58 |
| q2_gate_m3_1200 | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 140.55 | 162.40 | 110.56 | -31.92 |
| q2_gate_m3_1200 | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 140.55 | 147.90 | 95.84 | -35.20 |
| q2_clk_m2_300_3agg | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 57.79 | 351.52 | 336.70 | -4.21 |
| q2_clk_m2_300_3agg | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 57.79 | 312.63 | 289.96 | -7.25 |
| q2_clk_m2_300_3agg | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 47.02 | 113.07 | 95.39 | -15.64 |
| q2_clk_m2_300_3agg | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 47.02 | 117.80 | 101.95 | -13.46 |
| q2_clk_m2_300_3agg | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 23.30 | 54.71 | 58.64 | +7.18 |
| q2_clk_m2_300_3agg | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 23.30 | 53.24 | 55.86 | +4.92 |
| q2_clk_m2_300_3agg | agg3 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 19.40 | 50.63 | 55.82 | +10.26 |
| q2_clk_m2_300_3agg | agg3 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 19.40 | 49.59 | 53.10 | +7.09 |
| q2_rstb_m3_200_low | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 22.23 | 307.63 | 289.83 | -5.78 |
| q2_rstb_m3_200_low | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 22.23 | 272.62 | 253.02 | -7.19 |
| q2_rstb_m3_200_low | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 5.59 | 96.59 | 82.13 | -14.97 |
| q2_rstb_m3_200_low | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 5.59 | 102.93 | 88.59 | -13.94 |
| q2_rstb_m3_200_low | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 6.72 | 37.36 | 40.13 | +7.42 |
| q2_rstb_m3_200_low | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 6.72 | 37.69 | 39.35 | +4.38 |
| q2_clk_m3_400_3agg | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 102.15 | 412.22 | 387.31 | -6.04 |
| q2_clk_m3_400_3agg | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 102.15 | 361.86 | 328.30 | -9.27 |
| q2_clk_m3_400_3agg | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 89.97 | 124.49 | 88.47 | -28.94 |
| q2_clk_m3_400_3agg | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 89.97 | 115.76 | 83.05 | -28.25 |
| q2_clk_m3_400_3agg | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 21.18 | 102.79 | 88.43 | -13.97 |
| q2_clk_m3_400_3agg | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 21.18 | 108.53 | 94.88 | -12.57 |
| q2_clk_m3_400_3agg | agg3 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 27.93 | 105.48 | 90.18 | -14.51 |
| q2_clk_m3_400_3agg | agg3 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 27.93 | 110.95 | 96.54 | -12.99 |
| q2_rstb_m2_1000 | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 157.95 | 489.61 | 444.49 | -9.22 |
| q2_rstb_m2_1000 | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 157.95 | 423.85 | 369.47 | -12.83 |
| q2_rstb_m2_1000 | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 130.52 | 155.11 | 108.30 | -30.18 |
| q2_rstb_m2_1000 | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 130.52 | 141.76 | 93.56 | -34.01 |
| q2_rstb_m2_1000 | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 105.77 | 136.46 | 103.16 | -24.40 |
| q2_rstb_m2_1000 | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 105.77 | 138.90 | 107.88 | -22.33 |
| q2_gate_m2_60 | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 23.98 | 309.69 | 293.78 | -5.14 |
| q2_gate_m2_60 | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 23.98 | 274.59 | 255.78 | -6.85 |
| q2_gate_m2_60 | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 23.05 | 103.53 | 88.75 | -14.28 |
| q2_gate_m2_60 | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 23.05 | 109.20 | 95.37 | -12.67 |
| q2_gate_m2_60 | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 12.78 | 43.70 | 49.02 | +12.20 |
| q2_gate_m2_60 | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 12.78 | 43.37 | 47.10 | +8.60 |
| q2_clk_tm2_2000_rlc | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 284.35 | 665.93 | 645.25 | -3.11 |
| q2_clk_tm2_2000_rlc | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 284.35 | 564.31 | 534.53 | -5.28 |
| q2_clk_tm2_2000_rlc | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 235.87 | 185.91 | 155.71 | -16.25 |
| q2_clk_tm2_2000_rlc | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 235.87 | 182.09 | 150.51 | -17.34 |
| q2_clk_tm2_2000_rlc | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 226.73 | 223.09 | 198.90 | -10.84 |
| q2_clk_tm2_2000_rlc | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 226.73 | 197.91 | 164.68 | -16.79 |
| q1_gaten_tm1_1500_3agg_rlc | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 198.50 | 772.60 | 758.34 | -1.85 |
| q1_gaten_tm1_1500_3agg_rlc | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 198.50 | 649.65 | 627.54 | -3.40 |
| q1_gaten_tm1_1500_3agg_rlc | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 176.18 | 187.74 | 159.84 | -14.86 |
| q1_gaten_tm1_1500_3agg_rlc | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 176.18 | 168.93 | 138.15 | -18.22 |
| q1_gaten_tm1_1500_3agg_rlc | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 84.39 | 127.94 | 111.12 | -13.15 |
| q1_gaten_tm1_1500_3agg_rlc | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 84.39 | 131.22 | 115.47 | -12.00 |
| q1_gaten_tm1_1500_3agg_rlc | agg3 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 83.73 | 127.68 | 110.95 | -13.11 |
| q1_gaten_tm1_1500_3agg_rlc | agg3 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 83.73 | 130.98 | 115.39 | -11.90 |
| q2_scd_tm2_2500_rlc | victim | CLK rise -> Q rise (cell_rise, line 9449) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 362.39 | 774.99 | 749.49 | -3.29 |
| q2_scd_tm2_2500_rlc | victim | CLK rise -> Q fall (cell_fall, line 9475) | sg13g2_dfrbp_2 | rising_edge non_unate | 100.0 | 362.39 | 651.14 | 616.55 | -5.31 |
| q2_scd_tm2_2500_rlc | agg1 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 301.65 | 208.95 | 173.82 | -16.81 |
| q2_scd_tm2_2500_rlc | agg1 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 301.65 | 200.94 | 164.87 | -17.95 |
| q2_scd_tm2_2500_rlc | agg2 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 295.82 | 271.23 | 241.83 | -10.84 |
| q2_scd_tm2_2500_rlc | agg2 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 295.82 | 236.99 | 195.13 | -17.66 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 22 | -13.70 | 13.70 | -28.58 | q2_gate_m3_1200 |
| sg13g2_buf_8 A->X rise | 22 | -15.30 | 15.30 | -30.78 | q2_gate_m3_1200 |
| sg13g2_dfrbp_1 CLK->Q fall | 9 | -6.56 | 6.56 | -9.56 | q1_clk_m2_1000 |
| sg13g2_dfrbp_1 CLK->Q rise | 9 | -4.08 | 4.08 | -6.68 | q1_clk_m2_1000 |
| sg13g2_dfrbp_2 CLK->Q fall | 10 | -7.22 | 7.22 | -14.29 | q2_gate_m3_1200 |
| sg13g2_dfrbp_2 CLK->Q rise | 10 | -5.46 | 5.46 | -10.28 | q2_gate_m3_1200 |
| sg13g2_inv_4 A->Y fall | 22 | -14.01 | 14.01 | -35.20 | q2_gate_m3_1200 |
| sg13g2_inv_4 A->Y rise | 22 | -10.38 | 12.05 | -31.92 | q2_gate_m3_1200 |
| all | 126 | -12.40 | 12.40 | -35.20 | q2_gate_m3_1200 |

Median |error| over 126 arcs: 12.40% (gate: at most 25%, plain netlists; met).

## Planted faults (CI, one at a time)

Each is caught by a value outside its tolerance on that arc, never by a simulator error, against a reference that does not pass through the faulted step.

- `cc_pf_as_ff` (SPEF writer: coupling caps written as their value in pF under *C_UNIT 1 FF): spine_rc: model's delta delays and glitch peaks against the full net (built from the geometry, not read from SPEF).
- `r_kohm_as_ohm` (SPEF writer: resistances written as their value in kOhm under *R_UNIT 1 OHM (a unit off by 1000)): spine_rc: model's quiet wire delay against the full net (built from the geometry, not read from SPEF).
- `cc_to_ground` (reduction: each coupling cap lumped to ground at both its nodes): spine_rc: model's glitch peak against the full net (the glitch dies).
- `aggressor_swapped` (playback: the same-direction deck drives the aggressors the opposite way and the opposite-direction deck the same way): spine_rc: delta delays against the full net's unfaulted playback.
- `rise_fall_swapped` (playback: the victim's rise figures reported as its fall figures and the fall as the rise): spine_rc: quiet stage delay of each edge against the independent simulation (urcouplingreduce/independent.py).
- `timing_sense_flipped` (playback: sg13g2_inv_4's timing_sense read flipped from the Liberty: the inverting aggressor rests high and switches the wrong way): spine_rc: same- and opposite-direction delta delays against the independent simulation (sense from the Liberty's function).
- `cell_l_doubled` (playback: in a copy of the kit's cell netlist, the victim driver's Q pull-up transistor at twice its length): q2_gate_m2_60: victim CLK->Q rise at the driver pin against the independent simulation (the kit's shipped cell netlist).
- `sdf_factor_2` (SDF writer: every increment written at twice its value): spine_rc: each SDF entry as OpenSTA annotates it against the independent simulation's whole-path runs (tests/test_paths.py).
- `sdf_edge_swapped` (SDF writer: the rise and fall slots of every entry swapped): spine_rc: each SDF entry as OpenSTA annotates it against the independent simulation's whole-path runs (tests/test_paths.py).
- `sdf_min_max_swapped` (SDF writer: the min and max slots of every entry swapped (the same-direction delta written for max analysis)): spine_rc: each SDF entry as OpenSTA annotates it against the independent simulation's whole-path runs (tests/test_paths.py).
