# The case set: full net against reduced model, OpenSTA against ngspice

ngspice 45, tt, transistor-level cells; aggressor outputs held low when quiet; aggressors at skew 0.  Model gates: times 5% or 2 ps, glitch peak 15 mV.  OpenSTA (dmp_ceff_two_pole, coupling grounded): 10% or 4 ps.  Figures in SI: cases.json.  Where the receiver pin crosses its 50% threshold more than once (an opposite-direction aggressor pulls it back), delay and slew are taken to its last crossing; issue 6's alignment search is to treat those as functional failures.  Error histograms over every case and scenario: cases_errors.png.

| case | victim driver -> receiver | aggressor drivers | layer, run | coupling | q, n | quiet delay rise/fall | worst model error: delay, wire, slew, delta (ps), glitch peak (mV), width (ps) | OpenSTA wire delay error rise/fall | glitch low/high vs input threshold | receiver crosses 50% more than once |
|---|---|---|---|---|---|---|---|---|---|---|
| spine_rc | dfrbp_1 Q -> dfrbp_1 CLK | buf_8 X, inv_4 Y | Metal3, 430 um | 76% | 2, 12 | 574.3 / 481.4 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | -2.6% / -2.1% | +652 mV **crosses** / -738 mV **crosses** | - |
| q1_gaten_m2_50 | dfrbp_1 Q -> dllrq_1 GATE_N | inv_4 Y, buf_8 X | Metal2, 87 um | 45% | 2, 12 | 263.5 / 235.6 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | +0.8% / +2.2% | +160 mV below / -230 mV below | - |
| q1_scd_m3_1000_3agg | dfrbp_1 Q -> sdfbbp_1 SCD | buf_8 X, inv_4 Y, buf_8 X | Metal3, 1024 um | 56% | 2, 16 | 685.9 / 572.3 ps | 0.01, 0.02, 0.00, 0.01, 0.01, 0.01 | -2.4% / -1.6% | +484 mV below / -542 mV below | - |
| q1_gate_m2_300_low | dfrbp_1 Q -> slgcp_1 GATE | inv_4 Y, buf_8 X | Metal2, 313 um | 10% | 2, 12 | 300.2 / 264.9 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | +0.1% / +1.7% | +52 mV below / -68 mV below | - |
| q1_rstb_m3_250 | dfrbp_1 Q -> dfrbp_1 RESET_B | buf_8 X, inv_4 Y | Metal3, 276 um | 68% | 2, 12 | 403.0 / 346.8 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | +2.4% / +2.2% | +514 mV below / -595 mV below | - |
| q1_clk_m2_1000 | dfrbp_1 Q -> dfrbp_1 CLK | inv_4 Y, buf_8 X | Metal2, 1039 um | 54% | 2, 12 | 717.8 / 597.0 ps | 0.01, 0.02, 0.00, 0.01, 0.01, 0.02 | -2.8% / -2.2% | +411 mV below / -487 mV below | - |
| q1_gaten_m3_600_3agg | dfrbp_1 Q -> dllrq_1 GATE_N | inv_4 Y, buf_8 X, inv_4 Y | Metal3, 634 um | 55% | 2, 16 | 502.5 / 425.9 ps | 0.00, 0.00, 0.02, 0.00, 0.01, 0.00 | -2.2% / -1.4% | +406 mV below / -486 mV below | - |
| q1_scd_m2_150 | dfrbp_1 Q -> sdfbbp_1 SCD | buf_8 X, inv_4 Y | Metal2, 155 um | 45% | 2, 12 | 287.3 / 254.5 ps | 0.01, 0.00, 0.01, 0.01, 0.00, 0.00 | +1.4% / +2.1% | +233 mV below / -309 mV below | - |
| q2_gaten_m3_600_3agg | dfrbp_2 Q -> dllrq_1 GATE_N | inv_4 Y, buf_8 X, inv_4 Y | Metal3, 628 um | 67% | 2, 16 | 461.1 / 390.8 ps | 0.00, 0.00, 0.00, 0.00, 0.01, 0.00 | -3.0% / -2.1% | +481 mV below / -587 mV below | - |
| q2_scd_m2_80 | dfrbp_2 Q -> sdfbbp_1 SCD | inv_4 Y, buf_8 X | Metal2, 114 um | 70% | 2, 12 | 310.7 / 270.1 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | +1.1% / +1.9% | +285 mV below / -410 mV below | - |
| q2_gate_m3_1200 | dfrbp_2 Q -> slgcp_1 GATE | buf_8 X, inv_4 Y | Metal3, 1233 um | 56% | 2, 12 | 555.9 / 466.8 ps | 0.02, 0.05, 0.01, 0.02, 0.03, 0.03 | -3.9% / -2.6% | +355 mV below / -446 mV below | - |
| q2_clk_m2_300_3agg | dfrbp_2 Q -> dfrbp_1 CLK | buf_8 X, inv_4 Y, inv_4 Y | Metal2, 339 um | 51% | 2, 16 | 345.3 / 298.4 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | -1.4% / -0.9% | +266 mV below / -355 mV below | - |
| q2_rstb_m3_200_low | dfrbp_2 Q -> dfrbp_1 RESET_B | buf_8 X, inv_4 Y | Metal3, 208 um | 8% | 2, 12 | 292.1 / 255.2 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | +19.0% / +9.8% | +22 mV below / -33 mV below | - |
| q2_clk_m3_400_3agg | dfrbp_2 Q -> dfrbp_1 CLK | inv_4 Y, buf_8 X, buf_8 X | Metal3, 442 um | 68% | 2, 16 | 402.8 / 343.5 ps | 0.00, 0.00, 0.00, 0.00, 0.00, 0.00 | -3.2% / -1.9% | +385 mV below / -503 mV below | - |
| q2_rstb_m2_1000 | dfrbp_2 Q -> dfrbp_1 RESET_B | inv_4 Y, buf_8 X | Metal2, 1029 um | 49% | 2, 12 | 493.3 / 417.3 ps | 0.01, 0.01, 0.00, 0.01, 0.01, 0.02 | -1.2% / -0.8% | +269 mV below / -349 mV below | - |
| q2_gate_m2_60 | dfrbp_2 Q -> slgcp_1 GATE | buf_8 X, inv_4 Y | Metal2, 91 um | 63% | 2, 12 | 296.0 / 257.9 ps | 0.00, 0.00, 0.00, 0.00, 0.01, 0.00 | +1.7% / +2.4% | +219 mV below / -314 mV below | - |
