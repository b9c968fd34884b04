# q1_gaten_tm1_1500_3agg_rlc: crosstalk, full net against reduced model

Victim: u_vdrv:Q (sg13g2_dfrbp_1) -> u_vrcv:GATE_N; wire R 74.7 ohm, total C 196.3 fF of which coupling 58.1 fF (30%).
Aggressors: agg1 sg13g2_inv_4/Y -> sg13g2_dfrbp_1/RESET_B (15%), agg2 sg13g2_buf_8/X -> sg13g2_dfrbp_1/CLK (7%), agg3 sg13g2_buf_8/X -> sg13g2_slgcp_1/GATE (7%).
Reduced model: PRIMA, q = 6 blocks, n = 48 states, s0 = 3e+10 rad/s, J-form (RLC).

## Playback (ngspice 45, tt, transistor-level cells), model against full net
Gates: times 5% or 2 ps, glitch peak 15 mV.

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet delay | 765.85 ps | 765.85 ps | 0.00 ps | 38.29 ps | yes |
| rise quiet wire_delay | 7.51 ps | 7.51 ps | 0.00 ps | 2.00 ps | yes |
| rise quiet slew | 813.84 ps | 813.84 ps | 0.00 ps | 40.69 ps | yes |
| rise same delay | 714.44 ps | 714.43 ps | 0.00 ps | 35.72 ps | yes |
| rise same wire_delay | 5.40 ps | 5.36 ps | 0.03 ps | 2.00 ps | yes |
| rise same slew | 433.78 ps | 433.74 ps | 0.03 ps | 21.69 ps | yes |
| rise opposite delay | 1099.56 ps | 1099.57 ps | -0.01 ps | 54.98 ps | yes |
| rise opposite wire_delay | 8.07 ps | 8.07 ps | 0.00 ps | 2.00 ps | yes |
| rise opposite slew | 1148.38 ps | 1148.38 ps | 0.01 ps | 57.42 ps | yes |
| rise same delta delay | -51.41 ps | -51.41 ps | 0.00 ps | 2.57 ps | yes |
| rise opposite delta delay | 333.72 ps | 333.73 ps | -0.01 ps | 16.69 ps | yes |
| fall quiet delay | 635.14 ps | 635.14 ps | 0.00 ps | 31.76 ps | yes |
| fall quiet wire_delay | 7.60 ps | 7.60 ps | -0.00 ps | 2.00 ps | yes |
| fall quiet slew | 604.95 ps | 604.95 ps | 0.00 ps | 30.25 ps | yes |
| fall same delay | 590.84 ps | 590.99 ps | -0.14 ps | 29.55 ps | yes |
| fall same wire_delay | 2.68 ps | 2.78 ps | -0.09 ps | 2.00 ps | yes |
| fall same slew | 333.01 ps | 332.98 ps | 0.03 ps | 16.65 ps | yes |
| fall opposite delay | 891.19 ps | 891.20 ps | -0.01 ps | 44.56 ps | yes |
| fall opposite wire_delay | 7.34 ps | 7.33 ps | 0.01 ps | 2.00 ps | yes |
| fall opposite slew | 867.41 ps | 867.40 ps | 0.00 ps | 43.37 ps | yes |
| fall same delta delay | -44.29 ps | -44.15 ps | -0.14 ps | 2.21 ps | yes |
| fall opposite delta delay | 256.05 ps | 256.06 ps | -0.01 ps | 12.80 ps | yes |
| glitch_low peak | 214.93 mV | 214.99 mV | -0.05 mV | 15.00 mV | yes |
| glitch_low width | 322.56 ps | 322.49 ps | 0.07 ps | 16.12 ps | yes |
| glitch_high peak | -259.35 mV | -259.36 mV | 0.01 mV | 15.00 mV | yes |
| glitch_high width | 419.13 ps | 419.24 ps | -0.11 ps | 20.96 ps | yes |

Signs (full net): rise opposite delta > 0: yes, rise same delta < 0: yes, fall opposite delta > 0: yes, fall same delta < 0: yes, glitch_low peak > 0: yes, glitch_high peak < 0: yes

Quiet state: aggressor outputs held low.  Aggressors aligned at skew 0: each aggressor's driver-pin crossing on the quiet victim driver pin's.  Glitch against the receiver pin's input threshold (Liberty header): glitch_low +215.0 mV stays below 600 mV, glitch_high -259.4 mV stays below 600 mV.  Receiver pin crossing its threshold more than once (delay to the last): none.

## OpenSTA quiet wire delay against ngspice (full net)
Delay calculator dmp_ceff_two_pole (closest to ngspice on resistive flop-driven nets); coupling caps grounded at factor 1 (OpenSTA has no crosstalk analysis).  Gate 10% or 4 ps.

| figure | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| rise quiet wire delay | 7.54 ps | 7.51 ps | 0.03 ps | 4.00 ps | yes |
| fall quiet wire delay | 7.53 ps | 7.60 ps | -0.06 ps | 4.00 ps | yes |

## Inductance (RLC net)

*INDUC: each run's partial self-inductance (Grover 1946; return current at infinity), no mutual inductance (SPEF has none).  OpenSTA drops *INDUC: it times the net with each inductor shorted (flow.sta_spef).  omega = 1 / (fastest 20-80% slew at the net's driver pin).  Ringing: the receiver pin past its rails while its net switches and the others are still.

| net | run | L' (nH/mm) | R' (ohm/mm) | C' (fF/mm) | Z0 (ohm) | flight (ps) | slew (ps) | omega L'/R' | overshoot full / model (mV) | undershoot full / model (mV) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| victim | 1528 um | 1.428 | 9.00 | 128.5 | 105 | 20.7 | 606 | 0.26 | 5.0 / 5.0 | 3.8 / 3.8 |
| agg1 | 1559 um | 1.432 | 9.00 | 109.7 | 114 | 19.5 | 134 | 1.19 | 10.0 / 9.9 | 7.6 / 7.5 |
| agg2 | 744 um | 1.284 | 9.00 | 109.7 | 108 | 8.8 | 44 | 3.26 | 28.0 / 28.0 | 23.2 / 23.2 |
| agg3 | 746 um | 1.285 | 9.00 | 109.6 | 108 | 8.9 | 44 | 3.28 | 28.2 / 28.2 | 23.3 / 23.3 |

## Worst-case aggressor alignment (full net)

Quiet state: aggressor outputs held low.  Skew: each aggressor's driver-pin 50% crossing minus the quiet victim driver pin's.  A point where the receiver pin crosses its threshold more than once, or before the victim driver pin leaves its rail, is a functional failure, not a delay.

- rise window [-1201, +550] ps: from the victim driver pin's departure from its rail (-539 ps) less the aggressor glitch's decay to 10% of its peak (662 ps), to the receiver pin's end of edge (+476 ps) plus the aggressor driver pin's lead (75 ps).
  - same: delay 459.3 ps, delta -306.6 ps (skew 0: -51.4) at (-482.3, -482.3, -401.0) ps, 16 runs (16 for both edges); functional failures: none.
  - opposite: delay 1112.6 ps, delta +346.8 ps (skew 0: +333.7) at (+87.6, +127.6, +87.6) ps, 16 runs (16 for both edges); functional failures: +91..+200 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-1301, +415] ps: from the victim driver pin's departure from its rail (-433 ps) less the aggressor glitch's decay to 10% of its peak (983 ps), clipped at -1301 ps to keep the aggressor inputs in the edge's window, to the receiver pin's end of edge (+341 ps) plus the aggressor driver pin's lead (75 ps).
  - same: delay 386.5 ps, delta -248.7 ps (skew 0: -44.2) at (-403.8, -283.8, -403.8) ps, 16 runs (16 for both edges); functional failures: none.
  - opposite: delay 896.3 ps, delta +261.2 ps (skew 0: +256.1) at (+36.7, +36.7, +156.7) ps, 16 runs (16 for both edges); functional failures: none.
- glitch_low: peak +215.0 mV (skew 0: +215.0), width 322 ps at relative skews (+0.0, +0.0, +0.0) ps, 16 runs; below the 600 mV threshold.
- glitch_high: peak -264.3 mV (skew 0: -259.4), width 406 ps at relative skews (+0.0, +18.9, +15.4) ps, 16 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 459.32 ps | 459.28 ps | 0.04 ps | 22.96 ps | yes |
| worst rise same wire_delay at model skews | 2.84 ps | 2.74 ps | 0.10 ps | 2.00 ps | yes |
| worst rise same slew at model skews | 623.49 ps | 623.46 ps | 0.03 ps | 31.17 ps | yes |
| worst rise same delta delay at model skews | -306.53 ps | -306.57 ps | 0.04 ps | 15.33 ps | yes |
| worst rise same delta delay | -306.53 ps | -306.55 ps | 0.02 ps | 15.33 ps | yes |
| worst rise same skew | -401.31 ps | -401.01 ps | -0.31 ps | 2.00 ps | yes |
| worst rise opposite delay at model skews: the full net fails (receiver pin crosses its 0.60 V threshold 3 times (2 up)) | 1112.91 ps | - | - | 55.65 ps | **NO** |
| worst rise opposite delta delay | 347.06 ps | 346.75 ps | 0.30 ps | 17.34 ps | yes |
| worst rise opposite skew | 127.60 ps | 87.56 ps | 40.03 ps | 2.00 ps | **NO** |
| worst fall same delay at model skews | 386.51 ps | 386.48 ps | 0.04 ps | 19.32 ps | yes |
| worst fall same wire_delay at model skews | -0.44 ps | -0.53 ps | 0.09 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 468.29 ps | 468.38 ps | -0.09 ps | 23.42 ps | yes |
| worst fall same delta delay at model skews | -248.62 ps | -248.66 ps | 0.04 ps | 12.43 ps | yes |
| worst fall same delta delay | -248.62 ps | -248.66 ps | 0.04 ps | 12.43 ps | yes |
| worst fall same skew | -403.73 ps | -403.77 ps | 0.05 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 893.62 ps | 893.60 ps | 0.02 ps | 44.68 ps | yes |
| worst fall opposite wire_delay at model skews | 10.38 ps | 10.45 ps | -0.07 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 875.70 ps | 875.70 ps | 0.01 ps | 43.78 ps | yes |
| worst fall opposite delta delay at model skews | 258.48 ps | 258.46 ps | 0.02 ps | 12.92 ps | yes |
| worst fall opposite delta delay | 258.48 ps | 261.17 ps | -2.69 ps | 13.06 ps | yes |
| worst fall opposite skew | 112.17 ps | 156.66 ps | -44.49 ps | 2.00 ps | **NO** |
| worst glitch_low peak at model skews | 214.93 mV | 214.99 mV | -0.05 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 322.56 ps | 322.49 ps | 0.07 ps | 16.12 ps | yes |
| worst glitch_low peak | 214.93 mV | 214.99 mV | -0.05 mV | 15.00 mV | yes |
| worst glitch_low skew | 0.00 ps | 0.00 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -264.27 mV | -264.36 mV | 0.09 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 405.59 ps | 405.46 ps | 0.12 ps | 20.27 ps | yes |
| worst glitch_high peak | -264.27 mV | -264.34 mV | 0.08 mV | 15.00 mV | yes |
| worst glitch_high skew | 15.47 ps | 15.38 ps | 0.09 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q1_gaten_tm1_1500_3agg_rlc | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 198.50 | 772.60 | 758.34 | -1.85 |
| q1_gaten_tm1_1500_3agg_rlc | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 198.50 | 649.65 | 627.54 | -3.40 |
| q1_gaten_tm1_1500_3agg_rlc | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 176.18 | 187.74 | 159.84 | -14.86 |
| q1_gaten_tm1_1500_3agg_rlc | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 176.18 | 168.93 | 138.15 | -18.22 |
| q1_gaten_tm1_1500_3agg_rlc | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 84.39 | 127.94 | 111.12 | -13.15 |
| q1_gaten_tm1_1500_3agg_rlc | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 84.39 | 131.22 | 115.47 | -12.00 |
| q1_gaten_tm1_1500_3agg_rlc | agg3 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 83.73 | 127.68 | 110.95 | -13.11 |
| q1_gaten_tm1_1500_3agg_rlc | agg3 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 83.73 | 130.98 | 115.39 | -11.90 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 2 | -11.95 | 11.95 | -12.00 | q1_gaten_tm1_1500_3agg_rlc |
| sg13g2_buf_8 A->X rise | 2 | -13.13 | 13.13 | -13.15 | q1_gaten_tm1_1500_3agg_rlc |
| sg13g2_dfrbp_1 CLK->Q fall | 1 | -3.40 | 3.40 | -3.40 | q1_gaten_tm1_1500_3agg_rlc |
| sg13g2_dfrbp_1 CLK->Q rise | 1 | -1.85 | 1.85 | -1.85 | q1_gaten_tm1_1500_3agg_rlc |
| sg13g2_inv_4 A->Y fall | 1 | -18.22 | 18.22 | -18.22 | q1_gaten_tm1_1500_3agg_rlc |
| sg13g2_inv_4 A->Y rise | 1 | -14.86 | 14.86 | -14.86 | q1_gaten_tm1_1500_3agg_rlc |
| all | 8 | -12.55 | 12.55 | -18.22 | q1_gaten_tm1_1500_3agg_rlc |

Median |error| over 8 arcs: 12.55% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q1_gaten_tm1_1500_3agg_rlc.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/GATE_N rise quiet max arrival | 776.68 ps | 765.90 ps | 10.79 ps | 76.59 ps | yes |
| u_vrcv/GATE_N rise quiet min arrival | 775.33 ps | 765.90 ps | 9.44 ps | 76.59 ps | yes |
| u_vrcv/GATE_N rise min arrival | 468.80 ps | 459.32 ps | 9.49 ps | 45.93 ps | yes |
| u_vrcv/GATE_N rise max arrival | 1123.74 ps | 1112.96 ps | 10.78 ps | 111.30 ps | yes |
| u_vrcv/GATE_N fall quiet max arrival | 652.67 ps | 635.15 ps | 17.53 ps | 63.51 ps | yes |
| u_vrcv/GATE_N fall quiet min arrival | 651.01 ps | 635.15 ps | 15.86 ps | 63.51 ps | yes |
| u_vrcv/GATE_N fall min arrival | 402.39 ps | 386.49 ps | 15.90 ps | 38.65 ps | yes |
| u_vrcv/GATE_N fall max arrival | 911.15 ps | 893.61 ps | 17.54 ps | 89.36 ps | yes |
| u_vrcv/Q fall (victim fall) quiet max arrival | 972.48 ps | 951.57 ps | 20.91 ps | 95.16 ps | yes |
| u_vrcv/Q fall (victim fall) quiet min arrival | 970.41 ps | 951.57 ps | 18.84 ps | 95.16 ps | yes |
| u_vrcv/Q fall (victim fall) min arrival | 720.42 ps | 701.58 ps | 18.84 ps | 70.16 ps | yes |
| u_vrcv/Q fall (victim fall) max arrival | 1236.98 ps | 1216.07 ps | 20.90 ps | 121.61 ps | yes |

The receiver pin clocks its cell: the victim net is a generated clock (divide by 2 at the victim driver pin, propagated) so that OpenSTA goes on through it to u_vrcv/Q, which the victim's fall moves (fall).  SDF carries no slew, so OpenSTA would time the receiving cell with its quiet slew at the pin; the move crosstalk makes there (the model's whole-path runs: pin to Q against quiet) goes as INCREMENT IOPATH on the receiving cell, for that Q edge (the other left without an entry).

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -301.86 ps | -301.80 ps | -0.06 ps | 3.02 ps | yes |
| SDF IOPATH rise max | 346.75 ps | 346.77 ps | -0.01 ps | 3.47 ps | yes |
| SDF IOPATH fall min | -240.59 ps | -240.54 ps | -0.05 ps | 2.41 ps | yes |
| SDF IOPATH fall max | 255.70 ps | 255.61 ps | 0.09 ps | 2.56 ps | yes |
| SDF INTERCONNECT rise min | -4.67 ps | -4.78 ps | 0.11 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | 0.31 ps | 0.29 ps | 0.01 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -8.03 ps | -8.12 ps | 0.09 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 2.78 ps | 2.85 ps | -0.07 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell rise min | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell rise max | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall min | -1.37 ps | -1.33 ps | -0.04 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall max | 6.02 ps | 6.04 ps | -0.02 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 758.34 ps | 758.37 ps | -0.04 ps | 7.58 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 758.34 ps | 758.37 ps | -0.04 ps | 7.58 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 7.51 ps | 7.52 ps | -0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 7.51 ps | 7.52 ps | -0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 627.54 ps | 627.55 ps | -0.01 ps | 6.28 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 627.54 ps | 627.55 ps | -0.01 ps | 6.28 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 7.59 ps | 7.59 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 7.59 ps | 7.59 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell fall min | 316.42 ps | 316.42 ps | 0.00 ps | 3.16 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell fall max | 316.42 ps | 316.42 ps | 0.00 ps | 3.16 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q1_gaten_tm1_1500_3agg_rlc_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/GATE_N rise quiet max arrival | 765.85 ps | 765.90 ps | -0.05 ps | 3.83 ps | yes |
| u_vrcv/GATE_N rise quiet min arrival | 765.85 ps | 765.90 ps | -0.05 ps | 3.83 ps | yes |
| u_vrcv/GATE_N rise min arrival | 459.32 ps | 459.32 ps | 0.00 ps | 2.30 ps | yes |
| u_vrcv/GATE_N rise max arrival | 1112.91 ps | 1112.96 ps | -0.05 ps | 5.56 ps | yes |
| u_vrcv/GATE_N fall quiet max arrival | 635.14 ps | 635.15 ps | -0.01 ps | 3.18 ps | yes |
| u_vrcv/GATE_N fall quiet min arrival | 635.14 ps | 635.15 ps | -0.01 ps | 3.18 ps | yes |
| u_vrcv/GATE_N fall min arrival | 386.51 ps | 386.49 ps | 0.03 ps | 1.93 ps | yes |
| u_vrcv/GATE_N fall max arrival | 893.62 ps | 893.61 ps | 0.01 ps | 4.47 ps | yes |
| u_vrcv/Q fall (victim fall) quiet max arrival | 951.56 ps | 951.57 ps | -0.01 ps | 4.76 ps | yes |
| u_vrcv/Q fall (victim fall) quiet min arrival | 951.56 ps | 951.57 ps | -0.01 ps | 4.76 ps | yes |
| u_vrcv/Q fall (victim fall) min arrival | 701.57 ps | 701.58 ps | -0.01 ps | 3.51 ps | yes |
| u_vrcv/Q fall (victim fall) max arrival | 1216.06 ps | 1216.07 ps | -0.01 ps | 6.08 ps | yes |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q1_gaten_tm1_1500_3agg_rlc_bode.png (Z(s), full net and model), q1_gaten_tm1_1500_3agg_rlc_waveforms.png (receiver pins, full net against model), q1_gaten_tm1_1500_3agg_rlc_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 330 s.
