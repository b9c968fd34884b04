# Figures of the mission not met yet

The one list of what the mission asks that the kit does not yet meet, each with its
measured value ("not built" where nothing measures it yet).  CI prints this file.  No
release is cut while it has a row.

| # | mission figure | measured now |
|---|---|---|
| 1 | RLC nets (inductance in SPEF `*INDUC`): moment matching of at least q moments | not built: no RLC case in tests/cases |
| 2 | Passivity of the J-form projected RLC model (PSD sym(G_n), PSD C_n, no pole with Re s > 0) on an RLC net; the Pade model's passivity reported | not built: checked on the RC spine only (sym(G_n) and C_n PSD, poles Re <= 0) |
| 3 | Order chosen on some nets and slews, tested on others | not built: one net (spine_rc), one slew; q = 2 chosen and tested on it |
| 4 | Aggressor alignment: search for the worst-case skew | not built: aggressors aligned at the victim driver's 50% crossing only |
| 5 | Victim drivers sg13g2_dfrbp_2 Q; receivers sg13g2_dllrq_1 GATE_N, sg13g2_sdfbbp_1 scan input, sg13g2_slgcp_1 GATE and sg13g2_dfrbp_1 RESET_B as victim receivers | not built: victim dfrbp_1 Q -> dfrbp_1 CLK only (dllrq_1 and slgcp_1 are aggressor receivers) |
| 6 | Error histograms (model against full, over nets and scenarios) | not built: one net gives no distribution |
| 7 | Liberty / SDF written by the kit, read by OpenSTA and mapped by Yosys; median error against the kit's shipped tables at most 10% (extracted) / 25% (plain) | not built: the kit writes no Liberty or SDF yet |
| 8 | Whole timed paths within 10% | not built |
| 9 | CI faults on characterised arcs: rise/fall swapped, unit off by 1000, wrong timing sense, one transistor's length doubled | not built: no characterised arcs yet |
| 10 | Next release: inductively coupled RLC bundles where Pade loses passivity; multiple expansion points; glitch propagation through the latch to Q; a sky130_fd_sc_hd twin | not built |
