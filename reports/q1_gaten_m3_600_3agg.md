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
| rise opposite delay | 801.75 ps | 801.75 ps | -0.00 ps | 40.09 ps | yes |
| rise opposite wire_delay | 19.73 ps | 19.73 ps | -0.00 ps | 2.00 ps | yes |
| rise opposite slew | 434.58 ps | 434.59 ps | -0.00 ps | 21.73 ps | yes |
| rise same delta delay | -51.75 ps | -51.75 ps | 0.00 ps | 2.59 ps | yes |
| rise opposite delta delay | 299.27 ps | 299.27 ps | -0.00 ps | 14.96 ps | yes |
| fall quiet delay | 425.89 ps | 425.89 ps | -0.00 ps | 21.29 ps | yes |
| fall quiet wire_delay | 19.53 ps | 19.53 ps | -0.00 ps | 2.00 ps | yes |
| fall quiet slew | 322.61 ps | 322.61 ps | -0.00 ps | 16.13 ps | yes |
| fall same delay | 380.24 ps | 380.24 ps | 0.00 ps | 19.01 ps | yes |
| fall same wire_delay | 6.38 ps | 6.38 ps | 0.00 ps | 2.00 ps | yes |
| fall same slew | 132.53 ps | 132.53 ps | -0.00 ps | 6.63 ps | yes |
| fall opposite delay | 662.62 ps | 662.62 ps | -0.00 ps | 33.13 ps | yes |
| fall opposite wire_delay | 19.77 ps | 19.77 ps | -0.00 ps | 2.00 ps | yes |
| fall opposite slew | 334.13 ps | 334.12 ps | 0.00 ps | 16.71 ps | yes |
| fall same delta delay | -45.65 ps | -45.65 ps | 0.00 ps | 2.28 ps | yes |
| fall opposite delta delay | 236.73 ps | 236.73 ps | -0.00 ps | 11.84 ps | yes |
| glitch_low peak | 406.10 mV | 406.10 mV | -0.01 mV | 15.00 mV | yes |
| glitch_low width | 208.51 ps | 208.51 ps | 0.00 ps | 10.43 ps | yes |
| glitch_high peak | -485.87 mV | -485.87 mV | -0.00 mV | 15.00 mV | yes |
| glitch_high width | 258.52 ps | 258.52 ps | -0.00 ps | 12.93 ps | yes |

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

- rise window [-690, +305] ps: from the victim driver pin's departure from its rail (-273 ps) less the aggressor glitch's decay to 10% of its peak (418 ps), to the receiver pin's end of edge (+272 ps) plus the aggressor driver pin's lead (33 ps).
  - same: delay 245.0 ps, delta -257.5 ps (skew 0: -51.7) at (-305.6, -305.6, -305.6) ps, 14 runs (14 for both edges); functional failures: none.
  - opposite: delay 817.5 ps, delta +315.0 ps (skew 0: +299.3) at (+66.5, +106.5, +66.5) ps, 16 runs (16 for both edges); functional failures: +70..+305 ps (receiver pin crosses its 0.60 V threshold 3 times).
- fall window [-814, +233] ps: from the victim driver pin's departure from its rail (-217 ps) less the aggressor glitch's decay to 10% of its peak (597 ps), to the receiver pin's end of edge (+200 ps) plus the aggressor driver pin's lead (33 ps).
  - same: delay 212.4 ps, delta -213.5 ps (skew 0: -45.7) at (-253.7, -253.7, -253.7) ps, 14 runs (14 for both edges); functional failures: none.
  - opposite: delay 676.1 ps, delta +250.2 ps (skew 0: +236.7) at (+63.5, +183.5, +63.5) ps, 16 runs (16 for both edges); functional failures: +73..+103 ps (receiver pin crosses its 0.60 V threshold 3 times).
- glitch_low: peak +409.2 mV (skew 0: +406.1), width 206 ps at relative skews (+0.0, +7.8, +0.0) ps, 16 runs; below the 600 mV threshold.
- glitch_high: peak -488.2 mV (skew 0: -485.9), width 257 ps at relative skews (+0.0, +0.0, +13.8) ps, 16 runs; below the 600 mV threshold.

Model against net at the worst points:

| figure | model | reference | error | bound | ok |
|---|---|---|---|---|---|
| worst rise same delay at model skews | 244.98 ps | 244.98 ps | -0.00 ps | 12.25 ps | yes |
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
| worst fall same delay at model skews | 212.39 ps | 212.39 ps | -0.00 ps | 10.62 ps | yes |
| worst fall same wire_delay at model skews | 8.98 ps | 8.98 ps | 0.00 ps | 2.00 ps | yes |
| worst fall same slew at model skews | 225.94 ps | 225.94 ps | 0.00 ps | 11.30 ps | yes |
| worst fall same delta delay at model skews | -213.51 ps | -213.51 ps | -0.00 ps | 10.68 ps | yes |
| worst fall same delta delay | -213.51 ps | -213.51 ps | -0.00 ps | 10.68 ps | yes |
| worst fall same skew | -253.74 ps | -253.73 ps | -0.01 ps | 2.00 ps | yes |
| worst fall opposite delay at model skews | 676.08 ps | 676.08 ps | -0.00 ps | 33.80 ps | yes |
| worst fall opposite wire_delay at model skews | 19.61 ps | 19.61 ps | -0.00 ps | 2.00 ps | yes |
| worst fall opposite slew at model skews | 573.85 ps | 573.85 ps | -0.00 ps | 28.69 ps | yes |
| worst fall opposite delta delay at model skews | 250.19 ps | 250.19 ps | -0.00 ps | 12.51 ps | yes |
| worst fall opposite delta delay | 250.19 ps | 250.19 ps | -0.00 ps | 12.51 ps | yes |
| worst fall opposite skew | 63.47 ps | 63.47 ps | -0.00 ps | 2.00 ps | yes |
| worst glitch_low peak at model skews | 409.23 mV | 409.23 mV | -0.01 mV | 15.00 mV | yes |
| worst glitch_low width at model skews | 205.76 ps | 205.76 ps | -0.00 ps | 10.29 ps | yes |
| worst glitch_low peak | 409.23 mV | 409.23 mV | -0.01 mV | 15.00 mV | yes |
| worst glitch_low skew | 7.82 ps | 7.82 ps | 0.00 ps | 2.00 ps | yes |
| worst glitch_high peak at model skews | -488.20 mV | -488.20 mV | -0.00 mV | 15.00 mV | yes |
| worst glitch_high width at model skews | 257.21 ps | 257.21 ps | -0.00 ps | 12.86 ps | yes |
| worst glitch_high peak | -488.20 mV | -488.20 mV | 0.00 mV | 15.00 mV | yes |
| worst glitch_high skew | 13.72 ps | 13.76 ps | -0.03 ps | 2.00 ps | yes |

## The kit's shipped timing tables against ngspice (full net)

Liberty NLDM cell_rise/cell_fall of each arc (timing sense from the Liberty), bilinear in the stimulus slew (SDC, 20-80%) and the net's total capacitance (ground + coupling grounded + receiver pin); ngspice: the victim's quiet CLK->Q at its driver pin, each aggressor's input -> driver pin with the victim still.  Error = (ngspice - table) / table; the cells' spice netlists have no layout parasitics (plain: median gate 25%).

| case | net | arc | cell | sense | slew ps | load fF | table ps | ngspice ps | error % |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| q1_gaten_m3_600_3agg | victim | CLK rise -> Q rise (cell_rise, line 8729) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 101.37 | 503.29 | 482.76 | -4.08 |
| q1_gaten_m3_600_3agg | victim | CLK rise -> Q fall (cell_fall, line 8755) | sg13g2_dfrbp_1 | rising_edge non_unate | 100.0 | 101.37 | 435.07 | 406.36 | -6.60 |
| q1_gaten_m3_600_3agg | agg1 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 77.72 | 111.67 | 86.94 | -22.15 |
| q1_gaten_m3_600_3agg | agg1 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 77.72 | 104.28 | 80.08 | -23.20 |
| q1_gaten_m3_600_3agg | agg2 | A rise -> X rise (cell_rise, line 8558) | sg13g2_buf_8 | positive_unate | 100.0 | 30.81 | 106.62 | 91.24 | -14.43 |
| q1_gaten_m3_600_3agg | agg2 | A fall -> X fall (cell_fall, line 8584) | sg13g2_buf_8 | positive_unate | 100.0 | 30.81 | 111.99 | 97.53 | -12.91 |
| q1_gaten_m3_600_3agg | agg3 | A fall -> Y rise (cell_rise, line 16756) | sg13g2_inv_4 | negative_unate | 100.0 | 44.10 | 76.48 | 73.35 | -4.09 |
| q1_gaten_m3_600_3agg | agg3 | A rise -> Y fall (cell_fall, line 16782) | sg13g2_inv_4 | negative_unate | 100.0 | 44.10 | 72.75 | 68.56 | -5.75 |

| arc kind | arcs | median error % | median abs % | worst % | worst case |
|---|---:|---:|---:|---:|---|
| sg13g2_buf_8 A->X fall | 1 | -12.91 | 12.91 | -12.91 | q1_gaten_m3_600_3agg |
| sg13g2_buf_8 A->X rise | 1 | -14.43 | 14.43 | -14.43 | q1_gaten_m3_600_3agg |
| sg13g2_dfrbp_1 CLK->Q fall | 1 | -6.60 | 6.60 | -6.60 | q1_gaten_m3_600_3agg |
| sg13g2_dfrbp_1 CLK->Q rise | 1 | -4.08 | 4.08 | -4.08 | q1_gaten_m3_600_3agg |
| sg13g2_inv_4 A->Y fall | 2 | -14.48 | 14.48 | -23.20 | q1_gaten_m3_600_3agg |
| sg13g2_inv_4 A->Y rise | 2 | -13.12 | 13.12 | -22.15 | q1_gaten_m3_600_3agg |
| all | 8 | -9.75 | 9.75 | -23.20 | q1_gaten_m3_600_3agg |

Median |error| over 8 arcs: 9.75% (gate: at most 25%, plain netlists; met).

## Crosstalk in timing: OpenSTA with the kit's SDF against the whole path

The SDF (q1_gaten_m3_600_3agg.sdf beside this report) adds the reduced model's worst-case crosstalk to OpenSTA's own delays: INCREMENT IOPATH on the victim driver's CLK -> Q (the change at its driver pin) and INCREMENT INTERCONNECT on the wire (the change of the wire delay), (min::max) = (worst same-direction :: worst opposite-direction delta); OpenSTA ignores the typ slot.  ngspice: the independent simulation's whole-path runs (full net, receiving cell live, its Q loaded by the SDC's output load), quiet and at the model's worst skews.  Arrivals from the launching clock edge; OpenSTA's quiet rows are without the SDF.  Gate 10% (the specification's, over whole timed paths).

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/GATE_N rise quiet max arrival | 513.83 ps | 502.49 ps | 11.34 ps | 50.25 ps | yes |
| u_vrcv/GATE_N rise quiet min arrival | 512.41 ps | 502.49 ps | 9.92 ps | 50.25 ps | yes |
| u_vrcv/GATE_N rise min arrival | 254.90 ps | 244.95 ps | 9.95 ps | 24.50 ps | yes |
| u_vrcv/GATE_N rise max arrival | 828.81 ps | 817.47 ps | 11.34 ps | 81.75 ps | yes |
| u_vrcv/GATE_N fall quiet max arrival | 444.05 ps | 425.83 ps | 18.22 ps | 42.58 ps | yes |
| u_vrcv/GATE_N fall quiet min arrival | 442.29 ps | 425.83 ps | 16.46 ps | 42.58 ps | yes |
| u_vrcv/GATE_N fall min arrival | 228.78 ps | 212.28 ps | 16.50 ps | 21.23 ps | yes |
| u_vrcv/GATE_N fall max arrival | 694.23 ps | 676.01 ps | 18.22 ps | 67.60 ps | yes |
| u_vrcv/Q fall (victim fall) quiet max arrival | 710.31 ps | 691.61 ps | 18.70 ps | 69.16 ps | yes |
| u_vrcv/Q fall (victim fall) quiet min arrival | 707.98 ps | 691.61 ps | 16.37 ps | 69.16 ps | yes |
| u_vrcv/Q fall (victim fall) min arrival | 484.99 ps | 468.63 ps | 16.36 ps | 46.86 ps | yes |
| u_vrcv/Q fall (victim fall) max arrival | 960.68 ps | 941.99 ps | 18.69 ps | 94.20 ps | yes |

The receiver pin clocks its cell: the victim net is a generated clock (divide by 2 at the victim driver pin, propagated) so that OpenSTA goes on through it to u_vrcv/Q, which the victim's fall moves (fall).  SDF carries no slew, so OpenSTA would time the receiving cell with its quiet slew at the pin; the move crosstalk makes there (the model's whole-path runs: pin to Q against quiet) goes as INCREMENT IOPATH on the receiving cell, for that Q edge (the other left without an entry).

Each SDF entry as OpenSTA annotates it (arc delay with the SDF minus without) against the same share of the stage delta in the ngspice runs:

| entry | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| SDF IOPATH rise min | -246.84 ps | -246.89 ps | 0.05 ps | 2.47 ps | yes |
| SDF IOPATH rise max | 314.96 ps | 314.96 ps | -0.00 ps | 3.15 ps | yes |
| SDF IOPATH fall min | -202.96 ps | -203.01 ps | 0.05 ps | 2.03 ps | yes |
| SDF IOPATH fall max | 250.11 ps | 250.11 ps | -0.00 ps | 2.50 ps | yes |
| SDF INTERCONNECT rise min | -10.67 ps | -10.65 ps | -0.02 ps | 0.50 ps | yes |
| SDF INTERCONNECT rise max | 0.02 ps | 0.02 ps | 0.00 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall min | -10.55 ps | -10.54 ps | -0.01 ps | 0.50 ps | yes |
| SDF INTERCONNECT fall max | 0.08 ps | 0.08 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell rise min | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell rise max | 0.00 ps | 0.00 ps | 0.00 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall min | -9.48 ps | -9.44 ps | -0.05 ps | 0.50 ps | yes |
| SDF IOPATH receiving cell fall max | 0.18 ps | 0.19 ps | -0.01 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH rise min | 482.76 ps | 482.75 ps | 0.01 ps | 4.83 ps | yes |
| SDF ABSOLUTE IOPATH rise max | 482.76 ps | 482.75 ps | 0.01 ps | 4.83 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise min | 19.72 ps | 19.74 ps | -0.02 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT rise max | 19.72 ps | 19.74 ps | -0.02 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH fall min | 406.36 ps | 406.30 ps | 0.06 ps | 4.06 ps | yes |
| SDF ABSOLUTE IOPATH fall max | 406.36 ps | 406.30 ps | 0.06 ps | 4.06 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall min | 19.53 ps | 19.53 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE INTERCONNECT fall max | 19.53 ps | 19.53 ps | 0.00 ps | 0.50 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell fall min | 265.87 ps | 265.79 ps | 0.08 ps | 2.66 ps | yes |
| SDF ABSOLUTE IOPATH receiving cell fall max | 265.87 ps | 265.79 ps | 0.08 ps | 2.66 ps | yes |

OpenSTA with the kit's quiet delays in place of its own (q1_gaten_m3_600_3agg_quiet.sdf, the ABSOLUTE variant: the model's quiet CLK -> Q, wire and receiving-cell delays) and the crosstalk SDF on top: what is left when OpenSTA's own delay calculation (the shipped Liberty) is taken out.  Gate 0.5% or 1 ps.

| path | OpenSTA | ngspice | error | bound | ok |
|---|---|---|---|---|---|
| u_vrcv/GATE_N rise quiet max arrival | 502.48 ps | 502.49 ps | -0.01 ps | 2.51 ps | yes |
| u_vrcv/GATE_N rise quiet min arrival | 502.48 ps | 502.49 ps | -0.01 ps | 2.51 ps | yes |
| u_vrcv/GATE_N rise min arrival | 244.98 ps | 244.95 ps | 0.02 ps | 1.22 ps | yes |
| u_vrcv/GATE_N rise max arrival | 817.46 ps | 817.47 ps | -0.01 ps | 4.09 ps | yes |
| u_vrcv/GATE_N fall quiet max arrival | 425.89 ps | 425.83 ps | 0.07 ps | 2.13 ps | yes |
| u_vrcv/GATE_N fall quiet min arrival | 425.89 ps | 425.83 ps | 0.07 ps | 2.13 ps | yes |
| u_vrcv/GATE_N fall min arrival | 212.38 ps | 212.28 ps | 0.11 ps | 1.06 ps | yes |
| u_vrcv/GATE_N fall max arrival | 676.08 ps | 676.01 ps | 0.07 ps | 3.38 ps | yes |
| u_vrcv/Q fall (victim fall) quiet max arrival | 691.76 ps | 691.61 ps | 0.15 ps | 3.46 ps | yes |
| u_vrcv/Q fall (victim fall) quiet min arrival | 691.76 ps | 691.61 ps | 0.15 ps | 3.46 ps | yes |
| u_vrcv/Q fall (victim fall) min arrival | 468.77 ps | 468.63 ps | 0.14 ps | 2.34 ps | yes |
| u_vrcv/Q fall (victim fall) max arrival | 942.13 ps | 941.99 ps | 0.14 ps | 4.71 ps | yes |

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

Pictures, written beside this report by the main job (README: only the default case's are committed): q1_gaten_m3_600_3agg_bode.png (Z(s), full net and model), q1_gaten_m3_600_3agg_waveforms.png (receiver pins, full net against model), q1_gaten_m3_600_3agg_path.png (the whole timed path, OpenSTA's arrivals marked).

Wall time 279 s.
