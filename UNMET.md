# Figures of the specification not met yet

The one list of what the specification asks that the kit does not yet meet, each with its
measured value ("not built" where nothing measures it yet).  CI prints this file.  No
release is cut while it has a row.  tests/test_pipeline.py reads the OpenSTA rows (a case
that misses the OpenSTA wire-delay gate must have one, with its measured error), and
tests/test_paths.py the timed-path rows of the CI sample in the same way.

| # | figure of the specification | measured now |
|---|---|---|
| 1 | Order chosen on some nets and slews, tested on others | not met: one setting for the RC nets (s0 = 3e9 rad/s, q = 2) chosen and tested on the same 16 nets at one input slew (100 ps), worst model error 0.05 ps; one for the RLC nets (s0 = 3e10 rad/s, q = 6) chosen and tested on the same 3 nets at that slew |
| 2 | Worst-case aggressor alignment: the search (16 runs a case, edge and direction) within 1 ps of a dense sweep | met against a common-skew sweep every 2 ps (spine_rc and q1_gaten_m3_600_3agg: the search at most 0.41 ps short, and 1.4 to 30 ps beyond it where an aggressor alone goes past the common cliff); **not met** against the per-aggressor grid (spine_rc, every 10 ps, each aggressor over -100..+400 ps about the common worst) on the opposite direction: the grid's worst, with buf_8 250 ps past the common cliff (inv_4 at it), is 2.73 ps (rise: 1134.51 against 1131.78 ps) and 3.53 ps (fall: 919.80 against 916.27 ps) beyond the search's; same direction within 0.62 ps (reports/alignment_sweep.md) |
| 3 | Liberty written by the kit, read by OpenSTA and mapped by Yosys; median error against the kit's shipped tables at most 10% (extracted) / 25% (plain) | not built: the kit writes no Liberty yet.  (SDF is built: OpenSTA reads every SDF the kit writes, INCREMENT and ABSOLUTE, with no Warning or Error line; each entry as it annotates it is within 0.31 ps of the independent simulation's whole-path runs over all 19 cases, reports/paths.md) |
| 4 | Whole timed paths within 10% (OpenSTA with the kit's SDF against the whole path at transistor level; reports/paths.md) | not met on 4 of 188 arrivals (47 paths of 19 cases, quiet / min / max): every quiet and max arrival within 7.5% and every arrival at a receiving cell's Q within 4.7%, but OpenSTA's quiet CLK->Q from the shipped Liberty (characterised on layout-extracted cells) is 15 to 28 ps slower than the schematic cell netlists ngspice runs, and on a fall-edge min arrival that same-direction crosstalk has cut by up to 60% that offset is over 10% on four cases.  With the kit's own quiet delays in place of the Liberty's (its ABSOLUTE SDF) every arrival is within 0.11%: the misses are the shipped Liberty's, not the crosstalk SDF's.  Rows by case below |
| 4a | Whole timed path within 10%: spine_rc | u_vrcv/CLK fall min arrival +11.85% (213.5 against 190.9 ps) |
| 4b | Whole timed path within 10%: q2_gaten_m3_600_3agg | u_vrcv/GATE_N fall min arrival +10.35% (238.0 against 215.6 ps) |
| 4c | Whole timed path within 10%: q2_gate_m3_1200 | u_vrcv/GATE fall min arrival +10.28% (291.3 against 264.2 ps) |
| 4d | Whole timed path within 10%: q2_clk_m3_400_3agg | u_vrcv/CLK fall min arrival +11.20% (239.8 against 215.6 ps) |
| 5 | CI faults on characterised arcs: rise/fall swapped, unit off by 1000, wrong timing sense, one transistor's length doubled | not met on characterised arcs: the kit writes no Liberty yet (row 3).  Planted on the playback arcs instead and caught there by value (tests/test_faults.py): rise/fall swapped (spine_rc quiet delay), resistances in kOhm under *R_UNIT 1 OHM (spine_rc quiet wire delay), sg13g2_inv_4's timing_sense flipped (spine_rc delta delays), the victim driver's Q pull-up at twice its length (q2_gate_m2_60 CLK->Q rise) |
| 6 | Next release: inductively coupled RLC bundles where Pade loses passivity; multiple expansion points; glitch propagation through the latch to Q; a sky130_fd_sc_hd twin | not built |
| 7 | Aggressor alignment as reported: each aggressor's driver pin crossing at the skew the reports name (skew 0, the worst skews) | not met: the kit places aggressors from one calibration run with the victim still and never corrects; with the victim switching, coupling moves each aggressor driver's delay, so they land 1.2 to 17.3 ps off their aim (largest error a case on the searched sample: q2_gaten_m3_600_3agg 17.3, spine_rc 15.7, q2_scd_m2_80 13.8, q2_gate_m2_60 5.7, q2_rstb_m3_200_low 1.2 ps; same-direction aggressors early, opposite late).  Played exactly at skew 0 (independent.py, 3 secant rounds, 0.18 ps): spine_rc same delta -47.6 / -43.7 ps (rise/fall) against the reported -56.0 / -52.7; q2_scd_m2_80 fall opposite slew 71.4 ps against 112.5 (a pull-back across 80% the late aggressor misses); reports/independent.md.  The independent check compares both paths at the same physical placement (agree within 0.1 ps) |
| 8 | Playback at the worst-alignment points on the RLC nets, model against net (scripts/rlc_report.py, reports/rlc.md; the CI search sample is RC) | not met: every figure within its gate (at most 0.21 of its bound), but the model's worst skews 2.1 to 44.5 ps from the net's (gate 2 ps) where the worst is flat: q2_clk_tm2_2000_rlc fall same (-336.8 against -339.3 ps) and glitch_low (10.3 against 8.2 ps), q2_scd_tm2_2500_rlc fall same (-432.8 against -436.8 ps), q1_gaten_tm1_1500_3agg_rlc rise opposite (127.6 against 87.6 ps) and fall opposite (112.2 against 156.7 ps); and at q1_gaten_tm1_1500_3agg_rlc's rise opposite worst (the model's delay 1112.9 ps) the net fails: its receiver crosses 0.6 V three times |
